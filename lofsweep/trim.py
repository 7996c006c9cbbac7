"""The deviation equations and the trim choice shared by the deviation and tx_main benches."""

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


def choose(cases):
    """The trim code whose worst deviation over every case lies nearest the middle of the window.

    cases is a list of (curve, {code: {rate: swing}}), one for each temperature of the same die and supply.
    Returns (code, {case index: {rate: deviation}}) for the code chosen.
    """
    if not cases:
        raise TrimError("no case to choose a code from")
    best = None
    for code in CODES:
        found = {}
        for index, (curve, swings) in enumerate(cases):
            if code not in swings:
                raise TrimError(f"no swing measured at code {code}")
            found[index] = {rate: deviation(curve, swing) for rate, swing in swings[code].items()}
        worst = max(abs(value - DEVIATION_TARGET_HZ) for each in found.values() for value in each.values())
        if best is None or worst < best[0]:
            best = (worst, code, found)
    return best[1], best[2]


def bits(code):
    """TRIM2, TRIM1, TRIM0 of a code."""
    if code not in CODES:
        raise TrimError(f"no trim code {code}")
    return (code >> 2) & 1, (code >> 1) & 1, code & 1
