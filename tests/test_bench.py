from pathlib import Path

import pytest

from lofsweep import deviation, sim
from lofsweep.waves import WaveformError


def setting(temp, vdd):
    return sim.Setting(Path("."), f".param vdd={vdd}\n.temp {temp}\n", Path("cells.spice"), "x", vdd, temp, vdd)


@pytest.mark.parametrize("process, temp, vdd, expected", [
    ("ss", 85.0, 1.08, [85.0, -20.0]),
    ("ss", -20.0, 1.08, [-20.0, 85.0]),
    ("tt", 27.0, 1.2, [27.0]),
    ("ff", 85.0, 1.32, [85.0]),
])
def test_one_code_serves_every_corner_of_a_process(monkeypatch, process, temp, vdd, expected):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    assert deviation.temperatures(setting(temp, vdd)) == expected


def test_temperatures_need_the_process(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(sim.SimulationError, match="SIGNOFF_PROCESS"):
        deviation.temperatures(setting(27.0, 1.2))


def test_same_die_at_another_temperature():
    other = setting(85.0, 1.08).at(-20.0)
    assert other.temp == -20.0
    assert ".temp -20\n" in other.header and ".temp 85" not in other.header


def test_outside_signoff_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sim.SimulationError, match="not run by signoff"):
        sim.Setting.from_environment()


def test_a_failed_bench_exits_one_with_its_reason(capsys):
    def broken():
        raise WaveformError("no such waveform file")

    assert sim.command(broken, "tx_main") == 1
    assert capsys.readouterr().err.strip() == "error: tx_main: no such waveform file"
    assert sim.command(lambda: 0, "tx_main") == 0


def test_analysis_time_must_be_in_the_log():
    assert sim.cpu_seconds("Total analysis time (seconds) = 12.5\n") == 12.5
    with pytest.raises(sim.SimulationError):
        sim.cpu_seconds("nothing here")


def test_every_run_is_simulated_and_kept_under_its_name(tmp_path, monkeypatch):
    made = []

    def fake_run(at, name, bench, params=None, extra=(), timeout=3600):
        made.append(name)
        rows = "".join(f"{index * 1e-9:.3e} {index % 2}\n" for index in range(20))
        (at.folder / "vco_tune.txt").write_text("time v(out)\n" + rows)
        return "Total analysis time (seconds) = 2.5\n"

    monkeypatch.setattr(sim, "run", fake_run)
    at = sim.Setting(tmp_path, ".temp 27\n", tmp_path / "cells.spice", "tt", 1.2, 27.0, 1.2)
    for name in ("first", "second", "first"):
        columns, _ = sim.run_waves(at, name, "benches/vco_tune.sp", "vco_tune.txt", ["v(out)"])
        assert len(columns["time"]) == 20
    assert made == ["first", "second", "first"]
    assert (tmp_path / "first.txt").is_file() and not (tmp_path / "vco_tune.txt").exists()
    assert not (tmp_path.parent / "runs").exists()


def test_a_missing_waveform_after_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "run", lambda *args, **kwargs: "")
    at = sim.Setting(tmp_path, ".temp 27\n", tmp_path / "cells.spice", "tt", 1.2, 27.0, 1.2)
    with pytest.raises(WaveformError, match="no such waveform file"):
        sim.run_waves(at, "tune", "benches/vco_tune.sp", "vco_tune.txt", ["v(out)"])


def test_ci_runs_the_own_temperature_and_crossings_the_process():
    ci = deviation.arguments([])
    assert not ci.process and ci.codes == []
    crossings = deviation.arguments(["--process", "--codes", "7"])
    assert crossings.process and crossings.codes == [7]
    with pytest.raises(SystemExit):
        deviation.arguments(["--codes", "last"])
