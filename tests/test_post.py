import numpy as np
import pytest

from conftest import jittered_time, write_waves
from lofsweep import post


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(float(value))
    return {name: values[-1] for name, values in found.items()}


def staircase_case(folder, swap=False):
    t = jittered_time(160e-9, 10e-12)
    step = np.floor(t / 40e-9).clip(max=3)
    vtune = 0.4 + 0.1 * step
    hertz = 2.5e9 + 4e9 * (vtune - 0.4)
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * hertz[:-1] * np.diff(t))))
    ring, bias = -300e-6 * (1 + vtune), -9e-6 + 0 * t
    if swap:
        ring, bias = bias, ring
    write_waves(folder / "vco_tune.txt", {"time": t, "v(vtune)": vtune, "v(out)": 0.6 + 0.6 * np.sin(phase),
                                         "i(vddr)": ring, "i(vddb)": bias, "i(vddf)": -200e-6 + 0 * t})


def test_vco_tune_figures(tmp_path, capsys):
    staircase_case(tmp_path)
    post.vco_tune(tmp_path)
    found = figures(capsys)
    assert found["fmin_ghz"] == pytest.approx(2.5, rel=2e-3)
    assert found["fmax_ghz"] == pytest.approx(3.7, rel=2e-3)
    assert found["bias_ratio_pct"] == pytest.approx(100 * 9 / 420, rel=1e-3)
    assert found["tune2_ring_ua"] == pytest.approx(480, rel=1e-3)


def test_vco_tune_swapped_supplies_show(tmp_path, capsys):
    staircase_case(tmp_path, swap=True)
    post.vco_tune(tmp_path)
    assert figures(capsys)["bias_ratio_pct"] > 1000


def start_case(folder, edge=100e-9, tau=50e-9, delay=10e-9):
    t = np.linspace(0, 1e-6, 20001)
    en = 1.2 * (t > edge)
    current = -1e-3 * (1 - np.exp(-(t - edge - delay).clip(0) / tau))
    write_waves(folder / "pa_start.txt", {"time": t, "v(en)": en, "i(vpa)": current})


def test_pa_start_time(tmp_path, capsys):
    start_case(tmp_path)
    post.pa_start(tmp_path)
    found = figures(capsys)
    assert found["start_ns"] == pytest.approx(10 + 50 * np.log(10), abs=0.2)
    assert found["ibias_final_ua"] == pytest.approx(1000, rel=1e-3)


def carrier(t, hertz, amplitude):
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * hertz[:-1] * np.diff(t))))
    return amplitude * np.sin(phase)


def wake_case(folder, fm_offset=0.0):
    t = jittered_time(900e-9, 5e-12)
    en = 1.2 * (t > 200e-9)
    on = (t - 200e-9).clip(0)
    steady = 3.25e9 + 0 * t
    write_waves(folder / "tx_wake_ref.txt", {"time": t, "v(en)": en, "v(load)": carrier(t, steady, 0.1)})
    hertz = 3.25e9 * (1 + 0.05 * np.exp(-on / 40e-9))
    amplitude = 0.1 * (1 - 0.9 * np.exp(-on / 60e-9))
    write_waves(folder / "tx_wake_cw.txt", {"time": t, "v(en)": en, "v(load)": carrier(t, hertz, amplitude)})
    phase = (on * 2e6) % 1.0
    shape = np.where(phase < 0.25, phase, np.where(phase < 0.75, 0.5 - phase, phase - 1.0)) * 4
    vctrl = 0.65 + 0.075 * shape
    hertz = 3.25e9 * (1 + fm_offset) + 300e6 * shape
    write_waves(folder / "tx_wake_fm.txt", {"time": t, "v(en)": en, "v(load)": carrier(t, hertz, 0.1), "v(xtx.vctrl)": vctrl})


def test_wake_times(tmp_path, capsys):
    wake_case(tmp_path)
    post.tx_wake(tmp_path)
    found = figures(capsys)
    assert found["final_ghz"] == pytest.approx(3.25, rel=1e-4)
    assert found["settle_cw_freq_ns"] == pytest.approx(40 * np.log(5), abs=2)
    assert found["settle_cw_amp_ns"] == pytest.approx(60 * np.log(0.9 / (1 - 10 ** (-1 / 20))), abs=2)
    assert found["settle_fm_ns"] == 0
    assert found["settle_ns"] == pytest.approx(found["settle_cw_amp_ns"])


def test_wake_off_centre_sweep_fails(tmp_path, capsys):
    wake_case(tmp_path, fm_offset=0.02)
    with pytest.raises(post.WaveformError, match="within 1% of final"):
        post.tx_wake(tmp_path)


@pytest.mark.parametrize("bench", ["vco_tune", "tx_wake", "pa_start"])
def test_missing_waveform_fails_with_a_message(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_truncated_waveform_fails(tmp_path, monkeypatch, capsys, cases):
    (tmp_path / "pa_start.txt").write_text((cases / "wave_truncated.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pa_start"]) == 1
    assert "columns" in capsys.readouterr().err


def test_unknown_bench_is_a_usage_error(capsys):
    assert post.main(["nobench"]) == 2
