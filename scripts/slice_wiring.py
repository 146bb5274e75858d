#!/usr/bin/env python3
"""Types out the drawn wiring of the sense slice's sense nodes, and the wired schematic that design runs simulate.

`type` reads the slice's extraction and writes cells/sense_slice_wiring.spice: every capacitor of the
extraction with a terminal on a sense node. `wire` writes build/cells/sense_slice.spice, the schematic of
cells/sense_slice.spice with those capacitors inside it. LVS compares cells/sense_slice.spice alone.
"""

import argparse
import hashlib
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "sense_slice.spice"
WIRING = ROOT / "cells" / "sense_slice_wiring.spice"
EXTRACTED = ROOT / "build" / "extracted" / "sense_slice.spice"
WIRED = ROOT / "build" / "cells" / "sense_slice.spice"
DRAWING = ROOT / "layout" / "sense_slice.py"

SENSE_NODES = ("inl", "inr", "out", "outb", "net4")
SMALLEST_FF = 0.01


def drawing_digest():
    """Digest of the drawing script and the sizes that it reads, which fix the extraction."""
    digest = hashlib.sha256()
    for path in (DRAWING, SCHEMATIC):
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def wiring_capacitors(text, source):
    capacitors = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        if len(fields) != 4:
            raise SystemExit(f"{source}:{number}: a capacitor needs two nodes and a value")
        name, first, second, value = fields
        try:
            farad = float(value)
        except ValueError:
            raise SystemExit(f"{source}:{number}: {value} is not a number") from None
        if first in SENSE_NODES or second in SENSE_NODES:
            capacitors.append((first, second, farad))
    return capacitors


def typed(source):
    text = source.read_text()
    if ".subckt sense_slice " not in text:
        raise SystemExit(f"{source} holds no sense_slice")
    capacitors = [c for c in wiring_capacitors(text, source) if c[2] * 1e15 >= SMALLEST_FF]
    if not capacitors:
        raise SystemExit(f"{source} has no capacitor on a sense node")
    total = {node: 0.0 for node in SENSE_NODES}
    for first, second, farad in capacitors:
        for node in (first, second):
            if node in total:
                total[node] += farad
    lines = [
        "* drawn wiring on the sense nodes, typed out by scripts/slice_wiring.py from the extraction of",
        f"* layout/sense_slice.py with the sizes of cells/sense_slice.spice (digest {drawing_digest()})",
        "* wiring in fF: " + ", ".join(f"{node} {total[node] * 1e15:.2f}" for node in SENSE_NODES),
    ]
    for number, (first, second, farad) in enumerate(sorted(capacitors, key=lambda c: (-c[2], c[0], c[1]))):
        lines.append(f"cwire{number} {first} {second} {farad * 1e15:.3f}f")
    return "\n".join(lines) + "\n"


def wired():
    schematic = SCHEMATIC.read_text()
    wiring = WIRING.read_text()
    if "\n.ends" not in schematic:
        raise SystemExit(f"{SCHEMATIC} has no .ends")
    match = re.search(r"digest ([0-9a-f]{16})", wiring)
    if match is None:
        raise SystemExit(f"{WIRING} names no drawing digest")
    if match.group(1) != drawing_digest():
        print(f"note: {WIRING.name} was typed from another drawing; run make wiring after make layout", file=sys.stderr)
    head, tail = schematic.rsplit("\n.ends", 1)
    body = [line for line in wiring.splitlines() if line.startswith("cwire")]
    return head + "\n\n* drawn wiring, from cells/sense_slice_wiring.spice\n" + "\n".join(body) + "\n.ends" + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=("type", "wire"))
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED)
    parser.add_argument("--out", type=pathlib.Path)
    arguments = parser.parse_args()
    if arguments.action == "type":
        if not arguments.extracted.is_file():
            raise SystemExit(f"missing {arguments.extracted}; run signoff extract signoff/sense_slice.toml first")
        target, text = arguments.out or WIRING, typed(arguments.extracted)
    else:
        target, text = arguments.out or WIRED, wired()
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
