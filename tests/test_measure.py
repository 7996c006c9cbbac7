import numpy as np
import pytest

from conftest import jittered_time
from lofsweep import measure
from lofsweep.waves import WaveformError

F0 = 3.25e9


def sine(t, amplitude=0.05, hertz=F0, offset=0.0, phase=0.0):
    return offset + amplitude * np.sin(2 * np.pi * hertz * t + phase)


def test_frequency_of_a_known_tone():
    t = jittered_time(40e-9, 5e-12)
    assert measure.frequency(t, sine(t), 5e-9, 35e-9) == pytest.approx(F0, rel=1e-4)
    assert measure.frequency(t, sine(t, hertz=F0 / 2), 5e-9, 35e-9) == pytest.approx(F0 / 2, rel=1e-4)


@pytest.mark.parametrize("phase", [0.0, np.pi])
def test_frequency_whatever_edge_comes_first(phase):
    t = jittered_time(20e-9, 5e-12)
    square = 0.6 + 0.6 * np.tanh(5 * np.sin(2 * np.pi * 1e9 * t + phase))
    assert measure.frequency(t, square, 1e-9, 19e-9) == pytest.approx(1e9, rel=1e-4)


def test_rising_and_falling_crossings_are_told_apart():
    t = np.linspace(0, 2, 201)
    v = np.where(t < 1, t, 2 - t)
    assert measure.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25])
    assert measure.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75])


def test_power_of_a_known_tone():
    t = jittered_time(40e-9, 8e-12)
    hertz, amplitude = measure.tone(t, sine(t, 0.05, offset=0.3), 10e-9, 38e-9)
    assert hertz == pytest.approx(F0, rel=1e-3)
    assert amplitude == pytest.approx(0.05, rel=2e-3)
    assert measure.dbm(amplitude) == pytest.approx(-16.02, abs=0.03)
    assert measure.dbm(0.1) - measure.dbm(0.05) == pytest.approx(6.02, abs=0.01)


def test_power_ignores_a_harmonic():
    t = jittered_time(40e-9, 5e-12)
    v = sine(t, 0.05) + sine(t, 0.03, 3 * F0)
    assert measure.tone(t, v, 10e-9, 38e-9)[1] == pytest.approx(0.05, rel=3e-3)


def test_cycle_amplitudes_follow_an_envelope():
    t = jittered_time(40e-9, 5e-12)
    envelope = 0.02 + 0.03 * t / 40e-9
    middle, amplitude = measure.cycle_amplitudes(t, envelope * np.sin(2 * np.pi * F0 * t), 2e-9, 38e-9)
    assert amplitude == pytest.approx(0.02 + 0.03 * middle / 40e-9, rel=0.01)


def test_cycle_frequencies_of_a_chirp():
    t = jittered_time(50e-9, 4e-12)
    rate = 1e16
    v = np.sin(2 * np.pi * (3e9 * t + 0.5 * rate * t ** 2))
    middle, hertz = measure.cycle_frequencies(t, v, 1e-9, 49e-9)
    assert hertz == pytest.approx(3e9 + rate * middle, rel=2e-3)
    assert np.all(np.diff(hertz) > 0)


def test_no_oscillation_fails():
    t = jittered_time(20e-9, 5e-12)
    with pytest.raises(WaveformError, match="no oscillation"):
        measure.frequency(t, 0.6 + 1e-3 * np.sin(2 * np.pi * F0 * t), 1e-9, 19e-9)


def test_too_few_crossings_fail():
    t = jittered_time(20e-9, 5e-12)
    with pytest.raises(WaveformError, match="fewer than 3"):
        measure.frequency(t, sine(t, 0.5, 1e8), 1e-9, 19e-9)


def test_window_outside_the_run_fails():
    t = jittered_time(20e-9, 5e-12)
    with pytest.raises(WaveformError, match="outside the run"):
        measure.frequency(t, sine(t), 10e-9, 30e-9)


def test_no_power_fails():
    with pytest.raises(WaveformError):
        measure.dbm(0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_from_either_side(sign):
    t = np.linspace(0, 100e-9, 10001)
    y = 1.0 + sign * 0.5 * np.exp(-(t - 10e-9).clip(0) / 10e-9)
    expected = 10e-9 * np.log(0.5 / 0.01)
    assert measure.settling(t, y, 1.0, 0.01, 10e-9) == pytest.approx(expected, abs=2e-11)


def test_settling_already_inside_is_zero():
    t = np.linspace(0, 1, 11)
    assert measure.settling(t, np.ones(11), 1.0, 0.1, 0.0) == 0.0


def test_not_settled_fails():
    t = np.linspace(0, 1, 11)
    with pytest.raises(WaveformError, match="not settled"):
        measure.settling(t, t, 0.5, 0.1, 0.0)


@pytest.mark.parametrize("rising", [True, False])
def test_edge_direction(rising):
    t = np.linspace(0, 10e-9, 1001)
    step = (t > 4e-9).astype(float) * 1.2
    v = step if rising else 1.2 - step
    assert measure.edge(t, v, rising) == pytest.approx(4.005e-9, abs=1e-11)
    with pytest.raises(WaveformError, match="no falling edge" if rising else "no rising edge"):
        measure.edge(t, v, not rising)


def test_plateaus_of_a_staircase():
    t = np.linspace(0, 100e-9, 2001)
    levels = 0.4 + 0.1 * np.floor(t / 25e-9).clip(max=3)
    found = measure.plateaus(t, levels, least=10e-9)
    assert [round(level, 6) for _, _, level in found] == [0.4, 0.5, 0.6, 0.7]
    assert found[1][0] == pytest.approx(25e-9, abs=0.1e-9)


def test_average_of_a_known_signal():
    t = np.linspace(0, 1, 1001)
    assert measure.average(t, 2 * t, 0.0, 1.0) == pytest.approx(1.0)


def triangle_wave(t, rate, pp, centre, rising=True, start=20e-9):
    """A triangle that starts at its centre at `start`, going up or down, with a small carrier ripple."""
    phase = ((t - start).clip(0) * rate) % 1.0
    shape = np.where(phase < 0.25, phase, np.where(phase < 0.75, 0.5 - phase, phase - 1.0)) * 2 * pp
    return centre + (shape if rising else -shape) + 1e-3 * np.sin(2 * np.pi * 3.25e9 * t)


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("rate, pp", [(2e6, 0.15), (0.5e6, 0.4)])
def test_triangle_of_known_rate_and_swing(rising, rate, pp):
    t = np.linspace(0, 20e-9 + 3.2 / rate, 200001)
    found_rate, swing, mean = measure.triangle(t, triangle_wave(t, rate, pp, 0.65, rising), 20e-9)
    assert found_rate == pytest.approx(rate, rel=2e-3)
    assert swing == pytest.approx(pp, rel=0.01)
    assert mean == pytest.approx(0.65, abs=1e-3)


def test_triangle_mean_follows_an_offset():
    t = np.linspace(0, 1.7e-6, 100001)
    assert measure.triangle(t, triangle_wave(t, 2e6, 0.2, 0.65) + 0.004, 20e-9)[2] == pytest.approx(0.654, abs=3e-4)


def test_flat_node_is_no_triangle():
    t = np.linspace(0, 2e-6, 20001)
    with pytest.raises(WaveformError, match="does not sweep"):
        measure.triangle(t, 0.65 + 0 * t, 20e-9)


def test_short_triangle_fails():
    t = np.linspace(0, 0.5e-6, 20001)
    with pytest.raises(WaveformError, match="fewer than a whole period"):
        measure.triangle(t, triangle_wave(t, 2e6, 0.2, 0.65), 20e-9)
