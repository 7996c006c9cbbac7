import pytest

from lofsweep import waves
from lofsweep.waves import WaveformError


def test_good_file_reads_by_name(cases):
    columns = waves.read(cases / "wave_good.txt", ["v(out)", "I(VDDR)"])
    assert len(columns["time"]) == 40
    assert columns["v(out)"][0] == pytest.approx(0.6)
    assert columns["i(vddr)"][5] == pytest.approx(-1e-4)


@pytest.mark.parametrize("name, message", [
    ("wave_truncated.txt", "columns where the header has"),
    ("wave_garbled.txt", "not a number"),
    ("wave_no_header.txt", "not a header"),
    ("wave_backwards.txt", "time runs backwards"),
])
def test_bad_files_fail(cases, name, message):
    with pytest.raises(WaveformError, match=message):
        waves.read(cases / name)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        waves.read(tmp_path / "absent.txt")


def test_missing_vector_fails(cases):
    with pytest.raises(WaveformError, match=r"no vector v\(load\)"):
        waves.read(cases / "wave_good.txt", ["v(load)"])


def test_short_run_fails(cases):
    with pytest.raises(WaveformError, match="short of"):
        waves.read(cases / "wave_good.txt", until=2e-9)


def test_too_few_samples_fail(cases):
    with pytest.raises(WaveformError, match="fewer than"):
        waves.read(cases / "wave_good.txt", min_rows=100)
