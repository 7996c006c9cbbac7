import pytest

from lofsweep import wiring


def test_known_loads(cases, capsys):
    loads = wiring.ring_loads((cases / "wiring_ring.spice").read_text())
    ff = {node: {key: round(farad * 1e15, 6) for key, farad in load.items()} for node, load in loads.items()}
    assert ff["xring_out1"] == {"ground": 2.0, "other": 0.5, "xring_out2": 1.2, "ring": 0.3}
    assert ff["xring_out2"] == {"ground": 1.8, "other": 0.0, "xring_out1": 1.2, "ring": 0.4}
    assert ff["ring"] == {"ground": 3.0, "other": 0.25, "xring_out1": 0.3, "xring_out2": 0.4}

    assert wiring.main([str(cases / "wiring_ring.spice"), "--ground-max", "4", "--between-max", "1.5"]) == 0
    out = capsys.readouterr().out
    assert "ring_ground_ff = 3.000" in out
    assert "ring_other_ff = 0.250" in out
    assert "ring_between_max_ff = 1.200" in out


def test_over_budget_fails(cases, capsys):
    assert wiring.main([str(cases / "wiring_ring.spice"), "--between-max", "1.0"]) == 1
    assert "xring_out1 to xring_out2" in capsys.readouterr().err
    assert wiring.main([str(cases / "wiring_ring.spice"), "--ground-max", "2.5"]) == 1
    assert "over budget: ring to ground" in capsys.readouterr().err


def test_missing_node_fails(cases, capsys):
    assert wiring.main([str(cases / "wiring_missing.spice")]) == 2
    assert "ring node not in the netlist: xring_out1" in capsys.readouterr().err


def test_garbled_file_fails(cases, capsys):
    assert wiring.main([str(cases / "wiring_garbled.spice")]) == 2
    assert "wiring_garbled.spice" in capsys.readouterr().err
    with pytest.raises(wiring.NetlistError):
        wiring.couplings((cases / "wiring_garbled.spice").read_text())


def test_unreadable_file_fails(tmp_path, capsys):
    assert wiring.main([str(tmp_path / "absent.spice")]) == 2
    (tmp_path / "binary.spice").write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe")
    assert wiring.main([str(tmp_path / "binary.spice")]) == 2
    assert "cannot read" in capsys.readouterr().err
