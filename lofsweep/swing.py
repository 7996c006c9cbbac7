"""Tune-node swing of the sub-carrier at each trim code and rate, from transistor runs of the subcarrier."""

import math

from . import measure, sim, trim, waves

RATES = (0.5e6, 2e6)
RATE_TOLERANCE = 0.03
TRIES = 5
BODY = "benches/subcarrier_tri.sp"
START = 20e-9   # after the bench's enable edge


class SwingError(RuntimeError):
    """A sub-carrier that cannot be brought to a wanted rate."""


def point(setting, tune, code, data, rate_guess):
    """(rate, peak-to-peak at VCTRL, mean of VCTRL less VTUNE) at one DATA level."""
    stop = START + 3.2 / rate_guess
    two, one, zero = trim.bits(code)
    name = f"swing_{setting.temp:g}C_code{code}"
    sim.run(setting, name, BODY, {"vtune_v": f"{tune:.5f}", "data_v": f"{data:.5f}", "trim2": two, "trim1": one,
                                  "trim0": zero, "tstop": f"{stop:.4e}"})
    columns = waves.read(setting.folder / "subcarrier_tri.txt", ["v(vctrl)"], until=stop)
    (setting.folder / "subcarrier_tri.txt").rename(setting.folder / f"{name}_{data:.4f}.txt")
    rate, swing, mean = measure.triangle(columns["time"], columns["v(vctrl)"], START)
    return rate, swing, mean - tune


class Search:
    """DATA levels for each rate, found by secant steps on log(rate), learning the law from code to code."""

    def __init__(self, setting, tune, data_range, guesses):
        self.setting, self.tune, self.low, self.high = setting, tune, *data_range
        self.guesses = dict(guesses)     # rate: DATA level to try first
        self.points = []

    def at_rate(self, code, rate):
        tried = []
        data = self.guesses[rate]
        for _ in range(TRIES):
            found = point(self.setting, self.tune, code, data, rate)
            tried.append((data, found[0]))
            self.points.append((code, data, *found))
            if abs(found[0] / rate - 1) <= RATE_TOLERANCE:
                self.guesses[rate] = data
                return data, found
            data = self._next(tried, rate)
        raise SwingError(f"code {code}: no DATA level within {self.low:.2f} to {self.high:.2f} V gives "
                         f"{rate / 1e6:g} MHz after {TRIES} runs (tried {tried})")

    def _next(self, tried, rate):
        if len(tried) == 1:
            data, found = tried[0]
            step = 0.1 * math.copysign(1, math.log(rate / found))
            return min(self.high, max(self.low, data + step))
        (d0, r0), (d1, r1) = tried[-2:]
        if r1 == r0:
            raise SwingError(f"the rate does not move with DATA between {d0:.3f} and {d1:.3f} V")
        slope = (math.log(r1) - math.log(r0)) / (d1 - d0)
        return min(self.high, max(self.low, d1 + (math.log(rate) - math.log(r1)) / slope))


def table(setting, tune, data_range, guesses):
    """{code: {rate: swing}} and the runs behind it, at the setting's temperature."""
    search = Search(setting, tune, data_range, guesses)
    swings, levels = {}, {}
    for code in trim.CODES:
        swings[code], levels[code] = {}, {}
        for rate in RATES:
            data, (_, swing, _) = search.at_rate(code, rate)
            swings[code][rate], levels[code][rate] = swing, data
    return swings, levels, search.points
