import numpy as np
import pytest

from lofsweep import trim
from lofsweep.trim import TrimError, TuneCurve

GAIN = 4e9


def linear_curve(gain=GAIN, centre=0.65):
    volts = np.linspace(0.3, 1.0, 8)
    return TuneCurve(volts, trim.CARRIER_HZ + gain * (volts - centre))


def test_tune_voltage_and_gain_of_a_linear_curve():
    curve = linear_curve()
    assert curve.tune_for() == pytest.approx(0.65, abs=1e-6)
    assert curve.gain(0.65) == pytest.approx(GAIN, rel=1e-6)


def test_deviation_is_gain_times_swing():
    assert trim.deviation(linear_curve(), 0.15) == pytest.approx(600e6, rel=1e-6)
    assert trim.deviation(linear_curve(2 * GAIN), 0.15) == pytest.approx(1200e6, rel=1e-6)


def test_curve_given_in_any_order():
    volts = np.linspace(0.3, 1.0, 8)[::-1]
    curve = TuneCurve(volts, trim.CARRIER_HZ + GAIN * (volts - 0.65))
    assert curve.tune_for() == pytest.approx(0.65, abs=1e-6)


class LawTable:
    """A stand-in for a swing table: a window that grows by 1.19 a code, and a record of the codes run."""

    def __init__(self, base, step=1.19, ratio=1.02):
        self.base, self.step, self.ratio, self.runs = base, step, ratio, []

    def measure(self, code):
        if code not in self.runs:
            self.runs.append(code)

    def swings(self, code):
        return {0.5e6: self.base * self.step ** code, 2e6: self.base * self.step ** code * self.ratio}


def test_search_lands_nearest_the_middle_in_three_runs():
    table = LawTable(0.15 / 1.19 ** 3)
    code, found = trim.search([(linear_curve(), table)], 3)
    assert code == 3
    assert found[0][0.5e6] == pytest.approx(600e6, rel=1e-6)
    assert len(table.runs) <= 3


@pytest.mark.parametrize("first", [0, 3, 7])
def test_search_from_any_first_code_finds_the_best(first):
    table = LawTable(0.15 / 1.19 ** 5)
    code, _ = trim.search([(linear_curve(), table)], first)
    assert code == 5
    assert len(table.runs) <= 4


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_search_takes_the_worst_case_in_either_order(order):
    # The hot case alone would take code 5, the cold case alone code 2; code 3 or 4 serves both.
    cold = (linear_curve(1.4 * GAIN), LawTable(0.15 / 1.19 ** 2 / 1.4))
    hot = (linear_curve(GAIN / 1.4), LawTable(0.15 / 1.19 ** 5 * 1.4))
    cases = [(cold, hot)[index] for index in order]
    code, found = trim.search(cases, 3)
    worst = trim.distance(found)
    for other in trim.CODES:
        assert worst <= trim.distance(trim.deviations(cases, other)) + 1
    assert code in (3, 4)


def test_search_needs_a_case():
    with pytest.raises(TrimError, match="no case"):
        trim.search([], 3)


def test_out_of_range_fails():
    with pytest.raises(TrimError, match="leaves the measured tune range"):
        trim.deviation(linear_curve(), 0.9)
    with pytest.raises(TrimError, match="outside the measured"):
        linear_curve().tune_for(9e9)


def test_bad_curves_fail():
    with pytest.raises(TrimError, match="not monotonic"):
        TuneCurve([0.4, 0.5, 0.6], [3e9, 3.2e9, 3.1e9])
    with pytest.raises(TrimError, match="three or more"):
        TuneCurve([0.4, 0.5], [3e9, 3.2e9])


def test_bits_of_a_code():
    assert trim.bits(5) == (1, 0, 1)
    assert trim.bits(6) == (1, 1, 0)
    with pytest.raises(TrimError):
        trim.bits(8)
