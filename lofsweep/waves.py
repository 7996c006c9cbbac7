"""Reading the waveforms that the decks write with ngspice's wrdata."""

from pathlib import Path

import numpy as np


class BenchError(RuntimeError):
    """A bench that could not give its figures: a failed run, a bad waveform, or a law that does not fit."""


class WaveformError(BenchError):
    """A waveform that is missing, garbled or too short to measure."""


def read(path, names=(), until=None, min_rows=16):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name.

    names lists the vectors that must be there; until is the simulated time that the file must reach.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    while lines and lines[0].startswith("#"):
        lines = lines[1:]
    if not lines or not lines[0].split():
        raise WaveformError(f"{path}: empty file")
    header = [word.lower() for word in lines[0].split()]
    if header[0] != "time" or len(set(header)) != len(header):
        raise WaveformError(f"{path}: the first line is not a header of vector names starting with time")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise WaveformError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} samples, fewer than {min_rows}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: a sample is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise WaveformError(f"{path}: ends at {time[-1] * 1e9:.4g} ns, short of {until * 1e9:.4g} ns")
    columns = dict(zip(header, data.T))
    if missing := [name for name in names if name.lower() not in columns]:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} (has {', '.join(header[1:])})")
    return columns
