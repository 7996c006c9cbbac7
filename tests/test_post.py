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


def staircase_case(folder, swap=False, bump=0.009, gain=4e9, columns=None, steps_ghz=None, bottom_out=None,
                   feedback_gap=None):
    t = jittered_time(160e-9, 10e-12)
    step = np.floor(t / 40e-9).clip(max=3)
    vtune = 0.4 + 0.1 * step
    hertz = 2.5e9 + gain * (vtune - 0.4)
    if steps_ghz is not None:
        hertz = 1e9 * np.asarray(steps_ghz)[step.astype(int)]
    phase = np.concatenate(([0.0], np.cumsum(2 * np.pi * hertz[:-1] * np.diff(t))))
    ring, bias = -300e-6 * (1 + vtune), -9e-6 + 0 * t
    if swap:
        ring, bias = bias, ring
    vbp = 1.0 - 0.8 * vtune + bump * (step == 2)
    out = 0.6 + 0.6 * np.sin(phase)
    if bottom_out is not None:
        # (centre, peak) of OUT on the bottom step
        out = np.where(step == 0, bottom_out[0] + bottom_out[1] * np.sin(phase), out)
    waves = {"time": t, "v(vtune)": vtune, "v(out)": out, "v(vddr)": 0.85 + 0 * t,
             "v(xcore.vbp)": vbp, "i(vddr)": ring, "i(vddb)": bias, "i(vddf)": -200e-6 + 0 * t}
    if feedback_gap is not None:
        waves["v(vctrl)"] = vtune - 1e-4
        waves["v(xcore.xconv.fb)"] = vtune - 1e-4 + feedback_gap * (vtune - 0.4) / 0.1
    if columns is not None:
        waves = {name: value for name, value in waves.items() if name in columns}
    write_waves(folder / "vco_tune.txt", waves)


def test_vco_tune_figures(tmp_path, capsys):
    staircase_case(tmp_path)
    post.vco_tune(tmp_path)
    found = figures(capsys)
    assert found["fmin_ghz"] == pytest.approx(2.5, rel=2e-3)
    assert found["fmax_ghz"] == pytest.approx(3.7, rel=2e-3)
    assert found["bias_ratio_pct"] == pytest.approx(100 * 9 / 420, rel=1e-3)
    assert found["tune2_ring_ua"] == pytest.approx(480, rel=1e-3)


def test_vco_tune_curve_figures(tmp_path, capsys):
    # 2.5 GHz at 0.4 V rising 4 GHz/V, supply 0.85 V, so the top step at 0.7 V is VDD - 0.15 V
    staircase_case(tmp_path)
    post.vco_tune(tmp_path)
    found = figures(capsys)
    assert found["vctrl_2g95_v"] == pytest.approx(0.5125, abs=2e-3)
    assert found["vctrl_3g25_v"] == pytest.approx(0.5875, abs=2e-3)
    assert found["vctrl_3g55_v"] == pytest.approx(0.6625, abs=2e-3)
    assert found["kvco_ghz_per_v"] == pytest.approx(4.0, rel=0.02)
    assert found["f_top_ghz"] == pytest.approx(3.7, rel=2e-3)
    assert found["ring_3g25_ua"] == pytest.approx(300 * 1.5875, rel=1e-2)
    assert found["tune1_vbp_v"] == pytest.approx(1.0 - 0.8 * 0.5, abs=1e-4)
    assert found["tune2_vbp_v"] == pytest.approx(1.0 - 0.8 * 0.6 + 0.009, abs=1e-4)


def test_vbp_line_departure(tmp_path, capsys):
    # The window 0.4375 to 0.7375 V holds the steps at 0.5, 0.6 and 0.7 V. A 9 mV rise of the middle one
    # moves the best line up by 3 mV, so the worst departure is 6 mV.
    staircase_case(tmp_path)
    post.vco_tune(tmp_path)
    assert figures(capsys)["vbp_line_mv"] == pytest.approx(6.0, abs=0.1)


def test_vbp_straight_line_departs_nothing(tmp_path, capsys):
    staircase_case(tmp_path, bump=0.0)
    post.vco_tune(tmp_path)
    assert figures(capsys)["vbp_line_mv"] == pytest.approx(0.0, abs=0.05)


def test_vco_tune_swapped_supplies_show(tmp_path, capsys):
    staircase_case(tmp_path, swap=True)
    post.vco_tune(tmp_path)
    assert figures(capsys)["bias_ratio_pct"] > 1000


def test_vco_tune_falling_curve_fails(tmp_path, capsys):
    staircase_case(tmp_path, gain=-1.5e9)
    with pytest.raises(post.WaveformError, match="tune curve"):
        post.vco_tune(tmp_path)
    assert "kvco_ghz_per_v" not in figures(capsys)


def test_vco_tune_short_curve_says_what_it_lacks(tmp_path, capsys):
    # Tops out at 3.1 GHz, so there is no VCTRL of 3.25 or 3.55 GHz to give
    staircase_case(tmp_path, gain=2e9)
    post.vco_tune(tmp_path)
    assert "no vctrl_3g25_v" in capsys.readouterr().err
    post.vco_tune(tmp_path)
    found = figures(capsys)
    assert "vctrl_3g25_v" not in found and "kvco_ghz_per_v" not in found
    assert found["vctrl_2g95_v"] == pytest.approx(0.625, abs=2e-3)
    assert found["f_top_ghz"] == pytest.approx(3.1, rel=2e-3)


def test_flat_floor_is_left_out_of_the_curve(tmp_path, capsys):
    # The bottom step reads above the next, as a floor does; the crossings lie on the rising part
    staircase_case(tmp_path, steps_ghz=[2.2, 2.1, 3.1, 3.7])
    post.vco_tune(tmp_path)
    found = figures(capsys)
    assert found["fmin_ghz"] == pytest.approx(2.1, rel=2e-3)
    assert found["vctrl_3g25_v"] == pytest.approx(0.625, abs=5e-3)


def test_crossing_below_the_rising_part_is_not_given(tmp_path, capsys):
    staircase_case(tmp_path, steps_ghz=[3.3, 2.1, 3.1, 3.7])
    post.vco_tune(tmp_path)
    captured = capsys.readouterr()
    assert "vctrl_3g25_v" in captured.err and "also reached below" in captured.err
    assert "vctrl_3g25_v =" not in captured.out and "fmin_ghz = 2.1" in captured.out


def test_vco_tune_without_vbp_fails(tmp_path, monkeypatch, capsys):
    staircase_case(tmp_path, columns=["time", "v(vtune)", "v(out)", "v(vddr)", "i(vddr)", "i(vddb)", "i(vddf)"])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["vco_tune"]) == 1
    assert "v(xcore.vbp)" in capsys.readouterr().err


def test_vco_tune_garbled_waveform_fails(tmp_path, monkeypatch, capsys):
    staircase_case(tmp_path)
    lines = (tmp_path / "vco_tune.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    (tmp_path / "vco_tune.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["vco_tune"]) == 1
    assert "not a number" in capsys.readouterr().err


def start_case(folder, edge=100e-9, tau=50e-9, delay=10e-9, final=1e-3, running=1e-3):
    t = np.linspace(0, 1e-6, 20001)
    en = 1.2 * (t > edge)
    current = -final * (1 - np.exp(-(t - edge - delay).clip(0) / tau))
    write_waves(folder / "pa_start.txt", {"time": t, "v(en)": en, "i(vpa)": current, "i(vpb)": -running + 0 * t})


def test_pa_start_time(tmp_path, capsys):
    start_case(tmp_path)
    post.pa_start(tmp_path)
    found = figures(capsys)
    assert found["start_ns"] == pytest.approx(10 + 50 * np.log(10), abs=0.2)
    assert found["ibias_final_ua"] == pytest.approx(1000, rel=1e-3)
    assert found["ibias_running_ua"] == pytest.approx(1000, rel=1e-6)
    assert found["overshoot_pct"] == pytest.approx(0, abs=0.1)


def test_pa_start_overshoot_of_the_bias_loop(tmp_path, capsys):
    # A second-order step with a damping of 0.6 peaks exp(-pi 0.6 / 0.8) above its final value, 9.48%.
    t = np.linspace(0, 1e-6, 20001)
    on = (t - 100e-9).clip(0)
    omega, damping = 2 * np.pi * 20e6, 0.6
    shape = 1 - np.exp(-damping * omega * on) * (np.cos(0.8 * omega * on) + damping / 0.8 * np.sin(0.8 * omega * on))
    write_waves(tmp_path / "pa_start.txt", {"time": t, "v(en)": 1.2 * (t > 100e-9), "i(vpa)": -1e-3 * shape,
                                            "i(vpb)": -1e-3 + 0 * t})
    post.pa_start(tmp_path)
    assert figures(capsys)["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.6 / 0.8), abs=0.05)


def test_pa_start_stuck_at_zero_reads_as_the_whole_run(tmp_path, capsys):
    # The reference never leaves the zero-current state: its own final current must not be the target
    start_case(tmp_path, final=1e-7)
    post.pa_start(tmp_path)
    captured = capsys.readouterr()
    assert "never reaches" in captured.err
    assert float(captured.out.split("start_ns = ")[1]) == pytest.approx(900, abs=0.1)


def test_pa_start_against_the_running_current(tmp_path, capsys):
    # Settles at 80% of the running current, so it never passes 90% of it
    start_case(tmp_path, final=0.8e-3)
    post.pa_start(tmp_path)
    assert figures(capsys)["start_ns"] == pytest.approx(900, abs=0.1)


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


def test_wake_reads_the_cw_run_it_is_given(tmp_path, capsys):
    wake_case(tmp_path)
    t = jittered_time(900e-9, 5e-12)
    on = (t - 200e-9).clip(0)
    hertz = 3.25e9 * (1 + 0.05 * np.exp(-on / 80e-9))
    write_waves(tmp_path / "tx_wake_cw_whole.txt", {"time": t, "v(en)": 1.2 * (t > 200e-9), "v(load)": carrier(t, hertz, 0.1)})
    post.tx_wake(tmp_path, cw="cw_whole")
    assert figures(capsys)["settle_cw_freq_ns"] == pytest.approx(80 * np.log(5), abs=3)
    post.tx_wake(tmp_path)
    assert figures(capsys)["settle_cw_freq_ns"] != pytest.approx(80 * np.log(5), abs=3)


def test_wake_off_centre_sweep_fails(tmp_path, capsys):
    wake_case(tmp_path, fm_offset=0.02)
    with pytest.raises(post.WaveformError, match="within 1% of final"):
        post.tx_wake(tmp_path)


@pytest.mark.parametrize("bench", ["vco_tune", "pa_start"])
def test_missing_waveform_fails_with_a_message(tmp_path, monkeypatch, capsys, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main([bench]) == 1
    assert "no such waveform file" in capsys.readouterr().err


def test_missing_wake_waveform_fails(tmp_path):
    with pytest.raises(post.WaveformError, match="no such waveform file"):
        post.tx_wake(tmp_path)


def test_truncated_waveform_fails(tmp_path, monkeypatch, capsys, cases):
    (tmp_path / "pa_start.txt").write_text((cases / "wave_truncated.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["pa_start"]) == 1
    assert "columns" in capsys.readouterr().err


def test_unknown_bench_is_a_usage_error(capsys):
    assert post.main(["nobench"]) == 2


def test_quiet_bottom_step_is_counted_and_left_out(tmp_path, capsys):
    # No carrier on the first step, as at ss_cold at the bottom of the range
    staircase_case(tmp_path, steps_ghz=[0.0, 2.1, 3.1, 3.7])
    post.vco_tune(tmp_path)
    found = figures(capsys)
    assert found["quiet_steps"] == 1
    assert found["fmin_ghz"] == pytest.approx(2.1, rel=2e-3)
    assert found["tune0_v"] == pytest.approx(0.5)
    assert found["tune0_vbp_v"] == pytest.approx(1.0 - 0.8 * 0.5, abs=1e-3)


# TUNE CONVERTER LOOP
def tune_loop_log(folder, margins, drop=None, garble=None):
    lines = ["Circuit: tune_loop"]
    for share, margin in zip(post.TUNE_LOOP_SHARES, margins):
        if share == drop:
            continue
        ugf = "$&ugf_hz" if share == garble else f"{(2 + 10 * share) * 1e6:g}"
        lines.append(f"tune_loop share {share:g} dc_gain 45.5 dB ugf {ugf} Hz margin {margin} deg")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_tune_loop_worst_margin(tmp_path, capsys):
    tune_loop_log(tmp_path, [70, 65, 52.5, 61, 66, 72])
    post.tune_loop(tmp_path)
    found = figures(capsys)
    assert found["pm_deg"] == pytest.approx(52.5)
    assert found["ugf_low_mhz"] == pytest.approx(2)
    assert found["ugf_high_mhz"] == pytest.approx(9.5)
    assert found["level2_pm_deg"] == pytest.approx(52.5)


def test_tune_loop_missing_level_fails(tmp_path):
    tune_loop_log(tmp_path, [70, 65, 52.5, 61, 66, 72], drop=0.1)
    with pytest.raises(post.WaveformError, match="0.1"):
        post.tune_loop(tmp_path)


def test_tune_loop_unmeasured_crossing_fails(tmp_path):
    tune_loop_log(tmp_path, [70, 65, 52.5, 61, 66, 72], garble=0.5)
    with pytest.raises(post.WaveformError, match="unparsed"):
        post.tune_loop(tmp_path)


def test_tune_loop_without_log_fails(tmp_path):
    with pytest.raises(post.WaveformError, match="missing"):
        post.tune_loop(tmp_path)


# CARRIER SHAPE AND THE TUNE CONVERTER
@pytest.mark.parametrize("bottom_out, reason", [((0.425, 0.3), "swing"), ((0.60, 0.45), "duty")])
def test_misshapen_bottom_step_is_no_carrier(tmp_path, capsys, bottom_out, reason):
    # 0.6 V peak-to-peak is 71% of 0.85 V; a sine of 0.45 V centred 0.175 V above half-rail is high 62.7% of the time
    staircase_case(tmp_path, bottom_out=bottom_out)
    post.vco_tune(tmp_path)
    found = figures(capsys)
    assert found["misshapen_steps"] == 1 and found["quiet_steps"] == 1
    assert found["fmin_ghz"] == pytest.approx(2.9, rel=2e-3)
    if reason == "swing":
        assert found["bottom_swing_pct"] == pytest.approx(100 * 0.6 / 0.85, rel=0.01)
        assert found["bottom_duty_pct"] == pytest.approx(50, abs=1)
    else:
        assert found["bottom_duty_pct"] == pytest.approx(100 * (0.5 + np.arcsin(0.175 / 0.45) / np.pi), abs=1)


def test_full_swing_bottom_step_is_a_carrier(tmp_path, capsys):
    staircase_case(tmp_path, bottom_out=(0.425, 0.425))
    post.vco_tune(tmp_path)
    found = figures(capsys)
    assert found["misshapen_steps"] == 0 and found["quiet_steps"] == 0
    assert found["bottom_swing_pct"] == pytest.approx(100, rel=0.01)
    assert found["fmin_ghz"] == pytest.approx(2.5, rel=2e-3)


def test_worst_shape_in_either_order():
    t = np.linspace(0, 20e-9, 20001)
    phase = 2 * np.pi * 1e9 * t
    small, large = 0.5 + 0.3 * np.sin(phase), 0.5 + 0.5 * np.sin(phase)
    for first, second in ((small, large), (large, small)):
        wave = np.where(t < 10e-9, first, second)
        share, duty = post.measure.worst_shape(t, wave, 0, 20e-9, 1.0)
        assert share == pytest.approx(0.6, abs=0.01)
    high, low = (np.sin(phase) > -0.31).astype(float), (np.sin(phase) > 0.59).astype(float)
    for first, second in ((high, low), (low, high)):
        _, duty = post.measure.worst_shape(t, np.where(t < 10e-9, first, second), 0, 20e-9, 1.0)
        assert duty == pytest.approx(0.5 - np.arcsin(0.59) / np.pi, abs=0.01)


def test_worst_shape_outside_the_run_fails():
    t = np.linspace(0, 20e-9, 2001)
    with pytest.raises(post.WaveformError, match="outside the run"):
        post.measure.worst_shape(t, np.sin(t * 1e9), 10e-9, 30e-9, 1.0)


def test_feedback_less_vctrl_at_the_channel(tmp_path, capsys, monkeypatch):
    # FB sits 2 mV a 0.1 V above VCTRL from 0.4 V, so 3.5 mV at 0.5875 V
    staircase_case(tmp_path, feedback_gap=2e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["vco_tune", "--feedback", "xcore.xconv.fb"]) == 0
    captured = capsys.readouterr()
    found = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    assert found["fb_less_vctrl_mv"] == pytest.approx(2.0 * 1.875, abs=0.1)
    assert "no fb_less_vctrl_mv" not in captured.err


def test_named_feedback_node_must_be_saved(tmp_path, monkeypatch, capsys):
    staircase_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["vco_tune", "--feedback", "xcore.xconv.fb"]) == 1
    assert "v(xcore.xconv.fb)" in capsys.readouterr().err


def test_present_core_says_it_has_no_feedback_node(tmp_path, capsys):
    staircase_case(tmp_path)
    post.vco_tune(tmp_path)
    captured = capsys.readouterr()
    assert "no fb_less_vctrl_mv" in captured.err and "fb_less_vctrl_mv =" not in captured.out


def test_vbp_line_near_the_range_end_is_a_note(tmp_path, capsys):
    # 3.25 GHz sits near the bottom step, so only two steps lie within the straight-line window
    staircase_case(tmp_path, steps_ghz=[3.2, 3.5, 3.8, 4.1])
    post.vco_tune(tmp_path)
    captured = capsys.readouterr()
    assert "vbp_line_mv =" not in captured.out and "fewer than 3 for a straight line" in captured.err
    assert "kvco_ghz_per_v =" in captured.out and "fmax_ghz = 4.1" in captured.out
