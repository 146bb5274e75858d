"""Reading ngspice figures and fitting the regeneration law, shared by the model bench and make million."""

import math
import re

SENTINEL = -1e8
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(RuntimeError):
    pass


def parse_figures(text):
    """Every 'name = number' line of a run's output, the last one of a name winning.

    ngspice prints each measure as it is taken, so a name measured in a loop comes back several times, and the
    figures echoed at the end of the control block come last. A line of that shape with no number fails.
    """
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        name, value = found.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"unreadable figure: {line.strip()}") from None
        figures[name] = number
    return figures


def require(figures, *names):
    """The named figures, failing on any that is missing or still at a measure's sentinel."""
    values = []
    for name in names:
        if name not in figures:
            raise MeasureError(f"missing figure: {name}")
        value = figures[name]
        if not math.isfinite(value) or value <= SENTINEL:
            raise MeasureError(f"failed measure: {name} = {value}")
        values.append(value)
    return values if len(values) > 1 else values[0]


def indexed(figures, name, count):
    return [require(figures, f"{name}_{index}") for index in range(count)]


def fit_log(steps, times):
    """Least-squares a and b of t = a + b ln|v| over the given steps, all of one sign."""
    if len(steps) != len(times) or len(steps) < 2:
        raise MeasureError("the regeneration fit needs two or more points")
    signs = {math.copysign(1, step) for step in steps}
    if len(signs) != 1 or any(step == 0 for step in steps):
        raise MeasureError("the regeneration fit takes nonzero steps of one sign")
    logs = [math.log(abs(step)) for step in steps]
    mean_log = sum(logs) / len(logs)
    mean_time = sum(times) / len(times)
    spread = sum((value - mean_log) ** 2 for value in logs)
    if spread == 0:
        raise MeasureError("the regeneration fit needs steps of different size")
    slope = sum((value - mean_log) * (time - mean_time) for value, time in zip(logs, times)) / spread
    return mean_time - slope * mean_log, slope


def worst(values):
    """The largest value and its position."""
    if not values:
        raise MeasureError("nothing to pick the worst of")
    position = max(range(len(values)), key=lambda index: values[index])
    return values[position], position
