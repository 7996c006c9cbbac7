"""The deviation equations and the trim search shared by the deviation and tx_main benches."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from .waves import BenchError

CARRIER_HZ = 3.25e9
DEVIATION_LOW_HZ = 500e6
DEVIATION_HIGH_HZ = 700e6
DEVIATION_TARGET_HZ = 0.5 * (DEVIATION_LOW_HZ + DEVIATION_HIGH_HZ)
CODES = range(8)


class TrimError(BenchError):
    """A tune curve or swing table that the equations cannot use."""


@dataclass
class TuneCurve:
    """Carrier frequency against the tune node, from transistor runs at one corner and temperature."""

    volts: np.ndarray
    hertz: np.ndarray

    def __post_init__(self):
        order = np.argsort(self.volts)
        self.volts, self.hertz = np.asarray(self.volts, float)[order], np.asarray(self.hertz, float)[order]
        if len(self.volts) < 3 or np.any(np.diff(self.volts) <= 0):
            raise TrimError("a tune curve needs three or more distinct tune voltages")
        if np.any(np.diff(self.hertz) <= 0):
            raise TrimError("the tune curve is not monotonic rising")
        self._curve = PchipInterpolator(self.volts, self.hertz, extrapolate=False)

    def frequency(self, volts):
        value = self._curve(volts)
        if np.any(np.isnan(value)):
            raise TrimError(f"{np.min(volts):.3f} to {np.max(volts):.3f} V leaves the measured tune range "
                            f"{self.volts[0]:.3f} to {self.volts[-1]:.3f} V")
        return value

    def tune_for(self, hertz=CARRIER_HZ):
        """The tune voltage that gives this carrier."""
        if not self.hertz[0] <= hertz <= self.hertz[-1]:
            raise TrimError(f"{hertz / 1e9:.3f} GHz is outside the measured {self.hertz[0] / 1e9:.3f} "
                            f"to {self.hertz[-1] / 1e9:.3f} GHz")
        inverse = PchipInterpolator(self.hertz, self.volts)
        return float(inverse(hertz))

    def gain(self, volts):
        """VCO gain in Hz/V at a tune voltage."""
        return float(self._curve.derivative()(volts))


def deviation(curve, swing, centre=None):
    """Peak-to-peak carrier deviation for a triangle of this peak-to-peak swing about the tune voltage."""
    centre = curve.tune_for() if centre is None else centre
    return float(curve.frequency(centre + swing / 2) - curve.frequency(centre - swing / 2))


def deviations(cases, code):
    """{case index: {rate: deviation}} at a code, from each case's tune curve and swings."""
    return {index: {rate: deviation(curve, swing) for rate, swing in table.swings(code).items()}
            for index, (curve, table) in enumerate(cases)}


def distance(found):
    """Worst distance of the deviations from the middle of the window."""
    return max(abs(value - DEVIATION_TARGET_HZ) for each in found.values() for value in each.values())


def search(cases, first):
    """The trim code whose worst deviation over every case lies nearest the middle of the window.

    cases is a list of (curve, table), one for each temperature of the same die and supply. A table gives
    swings(code) at every code, from its own runs or carried from them by its laws, and measure(code) runs
    a code. Deviation rises with the code in every case, so the worst distance falls and then rises: one
    run at the first code, one at the code that its laws predict, then a run of the neighbour on the side
    that the worst case points to, until that neighbour is no better. Returns (code, deviations).
    """
    if not cases:
        raise TrimError("no case to choose a code from")

    def predicted(code):
        try:
            return distance(deviations(cases, code))
        except TrimError:
            return float("inf")

    for _, table in cases:
        table.measure(first)
    code = min(CODES, key=predicted)
    for _ in CODES:
        for _, table in cases:
            table.measure(code)
        found = deviations(cases, code)
        values = [value for each in found.values() for value in each.values()]
        neighbour = code - 1 if max(values) - DEVIATION_TARGET_HZ >= DEVIATION_TARGET_HZ - min(values) else code + 1
        if neighbour not in CODES:
            break
        for _, table in cases:
            table.measure(neighbour)
        if distance(deviations(cases, neighbour)) >= distance(found):
            break
        code = neighbour
    return code, deviations(cases, code)


def bits(code):
    """TRIM2, TRIM1, TRIM0 of a code."""
    if code not in CODES:
        raise TrimError(f"no trim code {code}")
    return (code >> 2) & 1, (code >> 1) & 1, code & 1
