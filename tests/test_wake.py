from pathlib import Path

import numpy as np
import pytest

from lofsweep import sim, swing, wake

OFFSET = 0.15
GAIN = 2.4e5          # rate x swing per volt of DATA above the offset


def window(code):
    return 0.08 * swing.TRIM_STEP ** code


def setting():
    return sim.Setting(Path("."), ".temp 27\n", Path("cells.spice"), "x", 1.2, 27.0, 1.2)


def law(asked, gain=GAIN):
    """A stand-in for the sub-carrier runs, with a known DATA law."""
    def run(_setting, _tune, segments, _expected, _name):
        for segment in segments:
            asked.append((segment.code, segment.data))
            segment.swing = window(segment.code)
            segment.rate = gain * (segment.data - OFFSET) / segment.swing
        return segments
    return run


def test_data_level_and_last_window_from_one_run(monkeypatch):
    asked = []
    monkeypatch.setattr(swing, "run", law(asked))
    level, last = wake.data_level(setting(), 0.55)
    assert level == pytest.approx(OFFSET + 2e6 * window(wake.CODE) / GAIN, rel=1e-9)
    assert last == pytest.approx(window(wake.LAST_CODE), rel=1e-12)
    assert [code for code, _ in asked] == [wake.CODE]


def test_a_rate_that_falls_with_data_is_refused(monkeypatch):
    monkeypatch.setattr(swing, "run", law([], gain=-GAIN))
    with pytest.raises(swing.SwingError, match="does not rise"):
        wake.data_level(setting(), 0.55)


def cw_run(tau, stop):
    t = np.linspace(0, stop, int(stop / 5e-12))
    on = (t - 200e-9).clip(0)
    hertz = 3.25e9 * (1 + 0.05 * np.exp(-on / tau))
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * hertz[:-1] * np.diff(t))))
    return {"time": t, "v(en)": 1.2 * (t > 200e-9), "v(load)": 0.1 * np.sin(phase)}


@pytest.mark.parametrize("tau, runs", [(20e-9, ["cw"]), (250e-9, ["cw", "cw_whole"])])
def test_an_unsettled_cw_wake_is_run_over_the_whole_allowance(tau, runs):
    asked = []

    def wake_run(name, timing):
        asked.append(name)
        return cw_run(tau, timing["tstop"])

    assert wake.upset_wake(wake_run, (3.25e9, 0.1)) == runs[-1]
    assert asked == runs
