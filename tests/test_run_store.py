from pathlib import Path

import pytest

from lofsweep import sim
from lofsweep.waves import WaveformError

WAVES = "time v(out)\n" + "".join(f"{index * 1e-9:.3e} {index % 2}\n" for index in range(20))


def setting(folder, temp=27.0, comment="* tt"):
    netlist = folder / f"cells_{comment[2:]}.spice"
    if not netlist.exists():
        netlist.write_text(f"* The cells of bench {comment[2:]}\n.subckt core A B\nR1 A B 1k\n.ends core\n")
    return sim.Setting(folder / f"run_{comment[2:]}", f"{comment}\n.temp {temp:g}\n.param vdd=1.2\n", netlist,
                       comment[2:], 1.2, temp, 1.2)


@pytest.fixture
def runs(monkeypatch):
    made = []

    def fake_run(at, name, bench, params=None, extra=(), timeout=3600):
        made.append((at.corner, name, dict(params or {})))
        (at.folder / "vco_tune.txt").write_text(WAVES)
        (at.folder / f"{name}.log").write_text("Total analysis time (seconds) = 2.5\n")
        return "Total analysis time (seconds) = 2.5\n"

    monkeypatch.setattr(sim, "run", fake_run)
    return made


def waves_of(at, store, name="tune", params=None):
    return sim.run_waves(at, name, "benches/vco_tune.sp", "vco_tune.txt", ["v(out)"], params or {"vlo": 0.3}, store=store)


def test_the_same_deck_runs_once_and_is_copied_after(tmp_path, runs):
    store = tmp_path / "store"
    first, text = waves_of(setting(tmp_path), store)
    again, copied = waves_of(setting(tmp_path), store, name="tune_again")
    assert len(runs) == 1
    assert (first["v(out)"] == again["v(out)"]).all()
    assert sim.cpu_seconds(copied) == 2.5
    assert (tmp_path / "run_tt" / "tune_again.txt").is_file()
    assert "copied from the run store" in (tmp_path / "run_tt" / "tune_again.log").read_text()


def test_another_corner_or_bench_at_the_same_temperature_shares_the_run(tmp_path, runs):
    store = tmp_path / "store"
    waves_of(setting(tmp_path, 85.0, "* ss_cold"), store)
    waves_of(setting(tmp_path, 85.0, "* ss_hot"), store)
    assert len(runs) == 1


@pytest.mark.parametrize("change", ["temperature", "parameter", "netlist"])
def test_any_change_makes_a_new_run(tmp_path, runs, change):
    store = tmp_path / "store"
    waves_of(setting(tmp_path), store)
    at = setting(tmp_path, 85.0 if change == "temperature" else 27.0)
    if change == "netlist":
        at.netlist.write_text(".subckt core A B\nR1 A B 2k\n.ends core\n")
    waves_of(at, store, params={"vlo": 0.31} if change == "parameter" else None)
    assert len(runs) == 2


def test_an_included_file_is_part_of_the_key(tmp_path):
    part = tmp_path / "part.spice"
    at = setting(tmp_path)
    at.folder.mkdir(parents=True)
    deck = f'* x\n.include "h"\n.include "n"\n.include "{part}"\nX1 a b core\n'
    part.write_text("R1 a b 1k\n")
    before = sim.run_key(at, deck)
    part.write_text("R1 a b 1.1k\n")
    assert sim.run_key(at, deck) != before
    part.unlink()
    with pytest.raises(sim.SimulationError, match="missing"):
        sim.run_key(at, deck)


def test_a_garbled_run_is_not_kept(tmp_path, monkeypatch):
    def garbled(at, name, bench, params=None, extra=(), timeout=3600):
        (at.folder / "vco_tune.txt").write_text("time v(out)\n1 2 3\n")
        (at.folder / f"{name}.log").write_text("")
        return ""

    monkeypatch.setattr(sim, "run", garbled)
    store = tmp_path / "store"
    with pytest.raises(WaveformError):
        waves_of(setting(tmp_path), store)
    assert not list(store.glob("*.txt"))
