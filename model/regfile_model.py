"""Access time and read-failure model of the register file, from block simulations at one corner."""

import math
from dataclasses import dataclass, field

import numpy


@dataclass
class Corner:
    name: str
    vdd: float
    vref: float
    # instants after the clock pin's rise, s
    t_release: float
    t_rwl: float
    t_rwl_end: float
    t_amp: float
    t_le: float
    # read bitline
    i_cell: float
    i_leak: float
    c_rbl: float
    # regeneration after amp, t = a + b ln|step|, for a step above and below vref
    regeneration_one: tuple
    regeneration_zero: tuple
    # output latch and isolation gate, data to rd and gate to rd
    t_dq: dict
    t_gq: dict
    rd_rises_on_one: bool = True
    # residual offset after cancellation, each from the read before, V
    offset_after_one: float = 0.0
    offset_after_zero: float = 0.0
    offset_sigma: float = 0.0
    # input-referred kT/C estimate from .noise, V rms
    noise: float = 0.0
    sources: dict = field(default_factory=dict)


def sense_time(corner):
    """Bitline development from the later of the precharge release and the far wordline to the amplify instant."""
    return corner.t_amp - max(corner.t_rwl, corner.t_release)


def wordline_time(corner, t_sense):
    """The part of the sense time in which the selected cell discharges RBL, which ends when the read wordline closes."""
    return max(0.0, min(t_sense, corner.t_rwl_end - max(corner.t_rwl, corner.t_release)))


def bitline_step(corner, data, t_sense):
    """RBL against VREF at the amplify instant: the precharge level less the discharge of C_RBL by the other cells'
    leakage over the sense time and by the selected cell while its wordline is open."""
    charge = corner.i_leak * t_sense
    if data == 0:
        charge += corner.i_cell * wordline_time(corner, t_sense)
    step = (corner.vdd - corner.vref) - charge / corner.c_rbl
    return max(step, -corner.vref)


def regeneration_time(corner, step):
    a, b = corner.regeneration_one if step > 0 else corner.regeneration_zero
    return a + b * math.log(abs(step))


def access_time(corner, data, t_sense=None):
    """Clock to rd: the later of the sense output through the open latch and the latch opening on settled data."""
    if t_sense is None:
        t_sense = sense_time(corner)
    step = bitline_step(corner, data, t_sense)
    edge = "rise" if (data == 1) == corner.rd_rises_on_one else "fall"
    t_sense_out = corner.t_amp + regeneration_time(corner, step)
    return max(t_sense_out + corner.t_dq[edge], corner.t_le + corner.t_gq[edge])


def worst_access(corner):
    return max(access_time(corner, 0), access_time(corner, 1))


def offset_against(corner, data):
    """The worse of the two memories for each read: the higher offset opposes a 1, the lower a 0."""
    if data == 1:
        return max(corner.offset_after_one, corner.offset_after_zero)
    return min(corner.offset_after_one, corner.offset_after_zero)


def read_margin(corner, t_sense=None, noise_sigmas=3.0):
    """Signal beyond the mean offset at the amplify instant, less a multiple of the kT/C estimate, worse of 1 and 0."""
    if t_sense is None:
        t_sense = sense_time(corner)
    one = bitline_step(corner, 1, t_sense) - offset_against(corner, 1)
    zero = offset_against(corner, 0) - bitline_step(corner, 0, t_sense)
    return min(one, zero) - noise_sigmas * corner.noise


def normal_tail(x):
    """Probability that a standard normal variable exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def failure_probability(corner, t_sense):
    """Probability that one read of random data is wrong, over offset mismatch and kT/C noise."""
    spread = math.hypot(corner.offset_sigma, corner.noise)
    if spread == 0:
        raise ValueError("failure probability needs an offset sigma or a noise figure")
    one = bitline_step(corner, 1, t_sense) - offset_against(corner, 1)
    zero = offset_against(corner, 0) - bitline_step(corner, 0, t_sense)
    return 0.5 * (normal_tail(one / spread) + normal_tail(zero / spread))


def draw_reads(corner, t_sense, count, seed):
    """Reads of random data, each on a slice of random offset with fresh noise; the failures and the least margin."""
    generator = numpy.random.default_rng(seed)
    data = generator.integers(0, 2, count)
    step = numpy.where(data == 1, bitline_step(corner, 1, t_sense), bitline_step(corner, 0, t_sense))
    mean = numpy.where(data == 1, offset_against(corner, 1), offset_against(corner, 0))
    offset = mean + corner.offset_sigma * generator.standard_normal(count)
    noise = corner.noise * generator.standard_normal(count)
    signal = step - offset - noise
    margin = numpy.where(data == 1, signal, -signal)
    return int(numpy.count_nonzero(margin <= 0)), float(margin.min())
