from pathlib import Path

import numpy as np
import pytest

CASES = Path(__file__).parent / "cases"


def write_waves(path, columns):
    """A file in the form that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" " + "  ".join(f"{name:<16}" for name in names)]
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in zip(*columns.values())]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def jittered_time(stop, step, seed=7):
    """Simulator-like time points: uneven steps between 0.5 and 1.5 times step."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step * 1.2) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


@pytest.fixture
def cases():
    return CASES
