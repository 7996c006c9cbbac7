"""Tune-node swing of the sub-carrier at the trim codes that the code search visits, from transistor runs.

Each code that the search visits is run once near 2 MHz, and the chosen code once more near 0.5 MHz.
Three laws, each first order in the physics of the relaxation oscillator, carry the measured points to
exactly 0.5 and 2 MHz and to codes that were not run:

- rate x swing = gain x (DATA - offset), the V-to-I of the DATA pin into C_int;
- swing = window x (1 + delay x rate), the overshoot of a comparator with a fixed delay;
- window = TRIM_STEP ** code x a constant, the ratio of the trimmed string.
"""

from dataclasses import dataclass

import numpy as np

from . import measure, sim, trim, waves

RATES = (0.5e6, 2e6)
BODY = "benches/subcarrier_tri.sp"
START = 30e-9          # enable at 10 ns, DATA settled by 22 ns
SKIP_TURNS = 1         # the first excursion leaves the park level while the window still settles
RUN_PERIODS = 1.9      # to the fourth turn and far enough past it to find it
TRIM_STEP = 1.19
FIRST_CODE = 3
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


def run(setting, tune, segments, expected, name):
    """One run a segment, from power-up with its code and DATA level held, each long enough for its expected rate.

    A segment that gives too few turns is run once more for LONGER times as long, since the DATA law moves
    with temperature and the first guess can be slow.
    """
    for segment, rate in zip(segments, expected):
        label = f"{name}_code{segment.code}"
        for stretch in (1.0, LONGER):
            stop = START + stretch * RUN_PERIODS / rate
            two, one, zero = trim.bits(segment.code)
            columns, _ = sim.run_waves(setting, f"{label}_{stretch:g}", BODY, "subcarrier_tri.txt", ["v(vctrl)"],
                                       {"vtune_v": f"{tune:.5f}", "data_v": f"{segment.data:.5f}", "trim2": two,
                                        "trim1": one, "trim0": zero, "tstop": f"{stop:.4e}"}, until=stop)
            try:
                segment.rate, segment.swing, mean = measure.triangle(columns["time"], columns["v(vctrl)"], START,
                                                                     skip=SKIP_TURNS)
                break
            except waves.WaveformError as error:
                failure = f"{label}, DATA {segment.data:.3f} V, {stop * 1e6:.2f} us: {error}"
        else:
            raise SwingError(failure)
        segment.offset = mean - tune
    return segments


class Table:
    """The sub-carrier runs at one temperature and the laws fitted to them.

    data_2mhz and data_offset are the datasheet's first guesses of the DATA law at FIRST_CODE.
    """

    def __init__(self, setting, tune, data_2mhz, data_offset):
        self.setting = setting
        self.tune = tune
        self.first_data = data_2mhz
        self.first_offset = data_offset
        self.fast = {}
        self.slow = None
        self.label = f"{setting.temp:g}C"

    @property
    def points(self):
        return list(self.fast.values()) + ([self.slow] if self.slow else [])

    def law(self):
        """(gain, offset) of rate x swing = gain x (DATA - offset), fitted, or through one point and the guessed offset."""
        points = self.points
        if not points:
            raise SwingError(f"no sub-carrier run at {self.label} to fit the DATA law to")
        if len({round(point.data, 6) for point in points}) >= 2:
            gain, intercept = np.polyfit([point.data for point in points], [point.rate * point.swing for point in points], 1)
            offset = -intercept / gain if gain > 0 else 0.0
        else:
            point, offset = points[0], self.first_offset
            gain = point.rate * point.swing / (point.data - offset) if point.data > offset else 0.0
        if gain <= 0:
            raise SwingError(f"the sub-carrier rate does not rise with DATA at {self.label}")
        return gain, offset

    @property
    def delay(self):
        """Comparator delay from the two rates of the slow run's code, zero before that run."""
        if self.slow is None:
            return 0.0
        fast, slow = self.fast[self.slow.code], self.slow
        denominator = slow.swing * fast.rate - fast.swing * slow.rate
        if denominator == 0:
            raise SwingError(f"the 0.5 and 2 MHz runs of code {slow.code} give no comparator delay at {self.label}")
        return (fast.swing - slow.swing) / denominator

    def window(self, code):
        """Window of a code that was run, or carried by the trim ratio from the nearest code that was."""
        if not self.fast:
            raise SwingError(f"no sub-carrier run at {self.label} to take a window from")
        nearest = min(self.fast, key=lambda run_code: (abs(run_code - code), run_code))
        segment = self.fast[nearest]
        return segment.swing / (1 + self.delay * segment.rate) * TRIM_STEP ** (code - nearest)

    def swings(self, code):
        window = self.window(code)
        return {rate: window * (1 + self.delay * rate) for rate in RATES}

    def levels(self, code):
        gain, offset = self.law()
        return {rate: offset + rate * swing / gain for rate, swing in self.swings(code).items()}

    def data_for(self, code, rate):
        if not self.fast:
            return self.first_offset + (self.first_data - self.first_offset) * TRIM_STEP ** (code - FIRST_CODE)
        return self.levels(code)[rate]

    def measure(self, code):
        """Run a code near 2 MHz, once."""
        if code not in self.fast:
            segment = Segment(code, self.data_for(code, 2e6))
            self.fast[code], = run(self.setting, self.tune, [segment], [2e6], f"swing_fast_{self.label}")

    def measure_slow(self, code):
        """Run a code near 0.5 MHz, which gives the comparator delay with its 2 MHz run."""
        self.measure(code)
        if self.slow is None or self.slow.code != code:
            segment = Segment(code, self.data_for(code, 0.5e6))
            self.slow, = run(self.setting, self.tune, [segment], [0.5e6], f"swing_slow_{self.label}")
