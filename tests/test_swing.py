from pathlib import Path

import numpy as np
import pytest

from lofsweep import deviation, sim, swing, trim

GAIN = 2.4e5          # rate x swing per volt of DATA above the offset
OFFSET = 0.17
DELAY = 8e-9
BASE = 0.06           # window at code 0


def window(code):
    return BASE * swing.TRIM_STEP ** code


def law(asked, gain=GAIN):
    """A stand-in for the sub-carrier runs, with known DATA, delay and trim laws."""
    def run(_setting, _tune, segments, _expected, _name):
        for segment in segments:
            asked.append((segment.code, round(segment.data, 6)))
            product = gain * (segment.data - OFFSET)
            width = window(segment.code)
            segment.rate = (-width + np.sqrt(width ** 2 + 4 * width * DELAY * product)) / (2 * width * DELAY)
            segment.swing = width * (1 + DELAY * segment.rate)
        return segments
    return run


def table():
    at = sim.Setting(Path("."), ".temp 27\n", Path("cells.spice"), "tt", 1.2, 27.0, 1.2)
    return swing.Table(at, 0.55, deviation.DATA_2MHZ, deviation.DATA_OFFSET)


def test_laws_from_two_codes_and_a_slow_run(monkeypatch):
    asked = []
    monkeypatch.setattr(swing, "run", law(asked))
    found = table()
    found.measure(3)
    found.measure(5)
    found.measure_slow(5)
    gain, offset = found.law()
    assert gain == pytest.approx(GAIN, rel=1e-6)
    assert offset == pytest.approx(OFFSET, abs=1e-6)
    assert found.delay == pytest.approx(DELAY, rel=1e-6)
    for code in (3, 5, 0, 7):
        assert found.swings(code)[2e6] == pytest.approx(window(code) * (1 + DELAY * 2e6), rel=1e-6)
        assert found.swings(code)[0.5e6] == pytest.approx(window(code) * (1 + DELAY * 0.5e6), rel=1e-6)
    level = found.levels(5)[0.5e6]
    assert 0.5e6 * window(5) * (1 + DELAY * 0.5e6) == pytest.approx(GAIN * (level - OFFSET), rel=1e-6)
    assert [code for code, _ in asked] == [3, 5, 5]


def test_a_code_is_run_once(monkeypatch):
    asked = []
    monkeypatch.setattr(swing, "run", law(asked))
    found = table()
    for code in (4, 4, 2, 4):
        found.measure(code)
    assert [code for code, _ in asked] == [4, 2]


def test_the_nearest_run_code_carries_the_window(monkeypatch):
    monkeypatch.setattr(swing, "run", law([]))
    found = table()
    found.measure(2)
    found.measure(6)
    found.fast[6].swing *= 1.1
    # Code 5 is carried from code 6, code 3 from code 2, each with its own error.
    assert found.window(5) == pytest.approx(1.1 * window(5) * (1 + DELAY * found.fast[6].rate), rel=1e-9)
    assert found.window(3) == pytest.approx(window(3) * (1 + DELAY * found.fast[2].rate), rel=1e-9)


def test_a_table_without_runs_fails():
    with pytest.raises(swing.SwingError, match="no sub-carrier run"):
        table().window(3)
    with pytest.raises(swing.SwingError, match="no sub-carrier run"):
        table().law()


def test_a_rate_that_falls_with_data_is_refused(monkeypatch):
    monkeypatch.setattr(swing, "run", law([], gain=-GAIN))
    found = table()
    found.measure(3)
    with pytest.raises(swing.SwingError, match="does not rise"):
        found.law()


def test_search_on_a_table_runs_few_codes(monkeypatch):
    asked = []
    monkeypatch.setattr(swing, "run", law(asked))
    volts = np.linspace(0.3, 1.0, 8)
    curve = trim.TuneCurve(volts, trim.CARRIER_HZ + 4e9 * (volts - 0.55))
    found = [(27.0, curve, 0.55, table())]
    code, deviations = deviation.trimmed(found)
    # 600 MHz at 4 GHz/V needs 0.15 V, nearest at code 5 (0.143 and 0.147 V at the two rates)
    assert code == 5
    assert len(asked) <= 4
    assert found[0][3].slow.code == code


def test_staircase_parameters():
    params = deviation.STAIRCASE.params(1.2)
    assert float(params["vhi"]) == pytest.approx(1.10)
    assert float(deviation.STAIRCASE.params(1.08)["vhi"]) == pytest.approx(1.03)
    revised = deviation.Staircase(low=0.15, headroom=0.15, ceiling=9.0, count=7, step=100e-9, lead=150e-9)
    params = revised.params(1.08)
    assert (float(params["vlo"]), float(params["vhi"]), float(params["tlead"])) == pytest.approx((0.15, 0.93, 150e-9))
    with pytest.raises(trim.TrimError, match="no staircase"):
        deviation.Staircase(low=0.9, headroom=0.15, ceiling=9.0, count=7, step=100e-9).params(1.0)
    with pytest.raises(trim.TrimError, match="no staircase"):
        deviation.Staircase(low=0.15, headroom=0.15, ceiling=9.0, count=7, step=100e-9, spread=1.0).params(1.2)
