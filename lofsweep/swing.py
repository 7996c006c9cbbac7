"""Tune-node swing of the sub-carrier at each trim code and rate, from transistor runs of the subcarrier.

Nine runs a temperature: the eight codes with DATA near the 2 MHz level of each, then the last code near
0.5 MHz, and once more any run whose triangle came out too slow to measure. Two laws, both first order in
the physics of the relaxation oscillator, carry the measured points to exactly 0.5 and 2 MHz:

- rate x swing = gain x (DATA - offset), the V-to-I of the DATA pin into C_int;
- swing = window x (1 + delay x rate), the overshoot of a comparator with a fixed delay.
"""

from dataclasses import dataclass, field

import numpy as np

from . import measure, sim, trim, waves

RATES = (0.5e6, 2e6)
BODY = "benches/subcarrier_tri.sp"
START = 30e-9     # enable at 10 ns, DATA settled by 22 ns
SETTLE_PERIODS = 0.6
MEASURE_PERIODS = 1.6
TRIM_STEP = 1.19
LONGER = 3.0


class SwingError(waves.BenchError):
    """A sub-carrier run that cannot be read as a triangle at the planned rates."""


@dataclass
class Segment:
    code: int
    data: float
    rate: float = 0.0
    swing: float = 0.0
    offset: float = 0.0


@dataclass
class Table:
    """Swing and DATA level at each code and rate, with the laws and the points behind them."""

    swings: dict
    levels: dict
    gain: float
    data_offset: float
    delay: float
    points: list = field(default_factory=list)


def run(setting, tune, segments, expected, name):
    """One run a segment, from power-up with its code and DATA level held, each long enough for its expected rate.

    A segment that gives too few turns is run once more for LONGER times as long, since the DATA law moves
    with temperature and the first guess can be slow.
    """
    for segment, rate in zip(segments, expected):
        label = f"{name}_code{segment.code}"
        for stretch in (1.0, LONGER):
            stop = START + stretch * (SETTLE_PERIODS + MEASURE_PERIODS) / rate
            two, one, zero = trim.bits(segment.code)
            columns, _ = sim.run_waves(setting, f"{label}_{stretch:g}", BODY, "subcarrier_tri.txt", ["v(vctrl)"],
                                       {"vtune_v": f"{tune:.5f}", "data_v": f"{segment.data:.5f}", "trim2": two,
                                        "trim1": one, "trim0": zero, "tstop": f"{stop:.4e}"}, until=stop)
            try:
                segment.rate, segment.swing, mean = measure.triangle(columns["time"], columns["v(vctrl)"],
                                                                     START + stretch * SETTLE_PERIODS / rate)
                break
            except waves.WaveformError as error:
                failure = f"{label}, DATA {segment.data:.3f} V, {stop * 1e6:.2f} us: {error}"
        else:
            raise SwingError(failure)
        segment.offset = mean - tune
    return segments


def table(setting, tune, data_2mhz, data_offset):
    """Swing and DATA level at every code and rate. data_2mhz and data_offset are the datasheet's first guesses."""
    label = f"{setting.temp:g}C"
    plan = [Segment(code, data_offset + (data_2mhz - data_offset) * TRIM_STEP ** (code - 3)) for code in trim.CODES]
    fast = run(setting, tune, plan, [2e6] * len(plan), f"swing_fast_{label}")

    products = np.array([segment.rate * segment.swing for segment in fast])
    gain, intercept = np.polyfit([segment.data for segment in fast], products, 1)
    if gain <= 0:
        raise SwingError(f"the sub-carrier rate does not rise with DATA at {label}")
    offset = -intercept / gain

    # The last code has the widest triangle, so its two rates give the comparator delay most exactly.
    quick = fast[-1]
    late, = run(setting, tune, [Segment(quick.code, offset + 0.5e6 * quick.swing / gain)], [0.5e6], f"swing_slow_{label}")
    denominator = late.swing * quick.rate - quick.swing * late.rate
    if denominator == 0:
        raise SwingError(f"the 0.5 and 2 MHz runs of code {quick.code} give no comparator delay at {label}")
    delay = (quick.swing - late.swing) / denominator
    slow = [late]

    swings, levels = {}, {}
    for segment in fast:
        window = segment.swing / (1 + delay * segment.rate)
        swings[segment.code] = {rate: window * (1 + delay * rate) for rate in RATES}
        levels[segment.code] = {rate: offset + rate * swings[segment.code][rate] / gain for rate in RATES}
    return Table(swings, levels, gain, offset, delay, fast + slow)
