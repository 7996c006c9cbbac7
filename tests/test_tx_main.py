import numpy as np
import pytest

from conftest import jittered_time
from lofsweep import tx_main


def main_run(span=600e6, amplitude=0.05, rising=True):
    t = jittered_time(tx_main.MAIN_STOP, 10e-12)
    on = (t - 290e-9).clip(0)
    phase = (on * 2e6) % 1.0
    shape = np.where(phase < 0.25, phase, np.where(phase < 0.75, 0.5 - phase, phase - 1.0)) * 4 * (1 if rising else -1)
    shape[t < 290e-9] = 0
    hertz = 3.25e9 + span / 2 * shape
    carrier = np.concatenate(([0.0], np.cumsum(2 * np.pi * hertz[:-1] * np.diff(t))))
    return {"time": t, "v(en)": 1.2 + 0 * t, "v(load)": amplitude * np.sin(carrier),
            "v(xtx.vctrl)": 0.55 + 0.06 * shape, "i(vosc)": -0.8e-3 + 0 * t, "i(vpa)": -1.0e-3 + 0 * t}


@pytest.mark.parametrize("rising", [True, False])
def test_figures_of_a_known_sweep(rising):
    found = tx_main.figures(main_run(rising=rising), 1.2, 1.1)
    assert found["pout_dbm"] == pytest.approx(-16.02, abs=0.05)
    assert found["span_mhz"] == pytest.approx(600, rel=0.02)
    assert found["fsweep_min_ghz"] == pytest.approx(2.95, rel=0.002)
    assert found["pmin_dbm"] == pytest.approx(-16.02, abs=0.1)
    assert found["ptot_mw"] == pytest.approx(0.96 + 1.1, rel=1e-3)
    assert found["rate_mhz"] == pytest.approx(2.0, rel=0.01)


def test_span_follows_the_sweep():
    assert tx_main.figures(main_run(span=300e6), 1.2, 1.2)["span_mhz"] == pytest.approx(300, rel=0.02)
