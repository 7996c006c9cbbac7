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
