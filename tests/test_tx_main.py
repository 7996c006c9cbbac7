from types import SimpleNamespace

import numpy as np
import pytest

from conftest import jittered_time
from lofsweep import tx_main
from lofsweep.waves import WaveformError


def main_run(span=600e6, amplitude=0.05, rising=True, stop=tx_main.MAIN_STOP, start=20e-9):
    t = jittered_time(stop, 10e-12)
    on = (t - start).clip(0)
    phase = (on * 2e6) % 1.0
    shape = np.where(phase < 0.25, phase, np.where(phase < 0.75, 0.5 - phase, phase - 1.0)) * 4 * (1 if rising else -1)
    shape[t < start] = 0
    hertz = 3.25e9 + span / 2 * shape
    carrier = np.concatenate(([0.0], np.cumsum(2 * np.pi * hertz[:-1] * np.diff(t))))
    return {"time": t, "v(en)": 1.2 + 0 * t, "v(load)": amplitude * np.sin(carrier),
            "v(xtx.vctrl)": 0.55 + 0.06 * shape, "i(vosc)": -0.8e-3 + 0 * t, "i(vpa)": -1.0e-3 + 0 * t}


@pytest.mark.parametrize("rising", [True, False])
def test_figures_of_a_known_sweep(rising):
    found = tx_main.figures(main_run(rising=rising), 1.2, 1.1)
    assert found["span_mhz"] == pytest.approx(600, rel=0.02)
    assert found["fsweep_min_ghz"] == pytest.approx(2.95, rel=0.002)
    assert found["pmin_dbm"] == pytest.approx(-16.02, abs=0.1)
    assert found["ptot_mw"] == pytest.approx(0.96 + 1.1, rel=1e-3)
    assert found["rate_mhz"] == pytest.approx(2.0, rel=0.01)
    assert found["sweep_start_ns"] == pytest.approx(145, abs=3)


def test_span_follows_the_sweep():
    assert tx_main.figures(main_run(span=300e6), 1.2, 1.2)["span_mhz"] == pytest.approx(300, rel=0.02)


def test_a_run_that_ends_before_the_second_turn_fails():
    with pytest.raises(WaveformError, match="fewer than half a period"):
        tx_main.figures(main_run(stop=300e-9), 1.2, 1.2)


def cw(amplitudes, stop=tx_main.SEARCH_STOP, hertz=3.25e9):
    """A carrier whose amplitude steps at each 30 ns window before the end of the run."""
    t = jittered_time(stop, 10e-12)
    level = np.where(t < stop - 2 * tx_main.SEARCH_WINDOW, amplitudes[0],
                     np.where(t < stop - tx_main.SEARCH_WINDOW, amplitudes[1], amplitudes[2]))
    return {"time": t, "v(load)": level * np.sin(2 * np.pi * hertz * t)}


def test_power_and_carrier_of_a_settled_run():
    columns = cw([0.05, 0.05, 0.05])
    pout, drift = tx_main.power(columns)
    assert pout == pytest.approx(10 * np.log10(0.05 ** 2 / 100 / 1e-3), abs=0.02)
    assert drift == pytest.approx(0, abs=0.02)
    assert tx_main.carrier(columns) == pytest.approx(3.25e9, rel=1e-4)


@pytest.mark.parametrize("before, last", [(0.04, 0.05), (0.05, 0.04)])
def test_power_drift_has_its_sign(before, last):
    _, drift = tx_main.power(cw([before, before, last]))
    assert drift == pytest.approx(20 * np.log10(last / before), abs=0.05)


def test_power_of_a_silent_run_fails():
    with pytest.raises(WaveformError):
        tx_main.power(cw([0.0, 0.0, 0.0]))


@pytest.mark.parametrize("core_gain, runs", [(5e9, 2), (2e9, 3)])
def test_search_steps_along_the_core_gain(monkeypatch, core_gain, runs):
    # The whole transmitter runs 0.6% fast and 5 GHz/V about the core's own 3.25 GHz point at 0.55 V.
    asked = []

    def cw_run(_setting, tune, _code, stop=tx_main.SEARCH_STOP):
        asked.append(tune)
        return {"hertz": 3.25e9 * 1.006 + 5e9 * (tune - 0.55)}

    monkeypatch.setattr(tx_main, "cw_run", cw_run)
    monkeypatch.setattr(tx_main, "carrier", lambda columns: columns["hertz"])
    tune, hertz, columns = tx_main.search(SimpleNamespace(vdd=1.2), 4, 0.55, core_gain)
    assert abs(hertz / 3.25e9 - 1) <= tx_main.SEARCH_TOLERANCE
    assert len(asked) == runs
    assert columns["hertz"] == hertz


def test_search_without_gain_fails(monkeypatch):
    monkeypatch.setattr(tx_main, "cw_run", lambda *args, **kwargs: {"hertz": 3.4e9})
    monkeypatch.setattr(tx_main, "carrier", lambda columns: columns["hertz"])
    with pytest.raises(tx_main.trim.TrimError, match="no gain"):
        tx_main.search(None, 4, 0.55, 0.0)
