"""Frequency, power and settling from simulated waveforms."""

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import find_peaks

from .waves import WaveformError

SAMPLES_PER_CYCLE = 64


def window(t, v, start, stop):
    if stop <= start:
        raise WaveformError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns is empty")
    if t[0] > start + 1e-15 or t[-1] < stop - 1e-15:
        raise WaveformError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns lies outside the run "
                            f"({t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns)")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 4:
        raise WaveformError(f"window {start * 1e9:.4g} to {stop * 1e9:.4g} ns holds fewer than 4 samples")
    return t[inside], v[inside]


def crossings(t, v, level, rising=True):
    """Times at which v passes level, interpolated between samples."""
    below = v < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _oscillation(t, v, start, stop, level, least_swing):
    tw, vw = window(t, v, start, stop)
    swing = vw.max() - vw.min()
    if swing < least_swing:
        raise WaveformError(f"no oscillation from {start * 1e9:.4g} to {stop * 1e9:.4g} ns "
                            f"(swing {swing * 1e3:.3g} mV)")
    level = 0.5 * (vw.max() + vw.min()) if level is None else level
    edges = crossings(tw, vw, level)
    if len(edges) < 3:
        raise WaveformError(f"{len(edges)} rising crossings from {start * 1e9:.4g} to {stop * 1e9:.4g} ns, "
                            "fewer than 3")
    return tw, vw, edges


def frequency(t, v, start, stop, level=None, least_swing=0.05):
    """Mean frequency over whole cycles between the first and last rising crossing in the window."""
    _, _, edges = _oscillation(t, v, start, stop, level, least_swing)
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycle_frequencies(t, v, start, stop, level=None, least_swing=0.05):
    """(middle time, frequency) of each whole cycle in the window."""
    _, _, edges = _oscillation(t, v, start, stop, level, least_swing)
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def _spline(t, v):
    """A cubic through the simulator's own points, which a straight line between them would flatten."""
    keep = np.concatenate(([True], np.diff(t) > 0))
    return CubicSpline(t[keep], v[keep])


def _resampled(curve, first, last, cycles):
    return curve(np.linspace(first, last, cycles * SAMPLES_PER_CYCLE, endpoint=False))


def tone(t, v, start, stop, level=None, least_swing=1e-3):
    """(frequency, peak amplitude) of the fundamental, from an FFT over whole cycles in the window."""
    tw, vw, edges = _oscillation(t, v, start, stop, level, least_swing)
    cycles = len(edges) - 1
    spectrum = np.fft.rfft(_resampled(_spline(tw, vw), edges[0], edges[-1], cycles))
    amplitude = 2 * abs(spectrum[cycles]) / (cycles * SAMPLES_PER_CYCLE)
    return cycles / (edges[-1] - edges[0]), amplitude


def cycle_amplitudes(t, v, start, stop, level=None, least_swing=1e-3):
    """(middle time, fundamental peak amplitude) of each whole cycle in the window."""
    tw, vw, edges = _oscillation(t, v, start, stop, level, least_swing)
    phase = np.exp(-2j * np.pi * np.arange(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE)
    curve = _spline(tw, vw)
    amplitudes = [2 * abs(np.dot(_resampled(curve, a, b, 1), phase)) / SAMPLES_PER_CYCLE
                  for a, b in zip(edges[:-1], edges[1:])]
    return 0.5 * (edges[1:] + edges[:-1]), np.array(amplitudes)


def dbm(amplitude, load=50.0):
    """Power of a sine of this peak amplitude into the load, in dBm."""
    if amplitude <= 0:
        raise WaveformError("no signal to give a power")
    return 10 * np.log10(amplitude ** 2 / (2 * load) / 1e-3)


def edge(t, v, rising=True):
    """First time v crosses the middle of its range in the given direction."""
    level = 0.5 * (v.max() + v.min())
    if v.max() - v.min() <= 0:
        raise WaveformError("the signal has no edge")
    found = crossings(t, v, level, rising)
    if not len(found):
        raise WaveformError(f"the signal has no {'rising' if rising else 'falling'} edge")
    return found[0]


def settling(times, values, final, tolerance, start):
    """Time from start to the last sample outside final +- tolerance; the last sample must be inside."""
    times, values = np.asarray(times), np.asarray(values)
    after = times >= start
    if not np.any(after):
        raise WaveformError("nothing to judge after the start")
    times, values = times[after], values[after]
    outside = np.abs(values - final) > tolerance
    if outside[-1]:
        raise WaveformError(f"not settled by the end of the run: {values[-1]:.6g} against {final:.6g} +- {tolerance:.3g}")
    if not np.any(outside):
        return 0.0
    return times[np.nonzero(outside)[0][-1] + 1] - start


def plateaus(t, v, least=5e-9, tolerance=1e-6):
    """(start, stop, level) of each stretch where v holds still for at least `least` seconds."""
    jumps = np.nonzero(np.abs(np.diff(v)) > tolerance)[0]
    bounds = np.concatenate(([0], jumps + 1, [len(v)]))
    found = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if last - first >= 2 and t[last - 1] - t[first] >= least:
            found.append((t[first], t[last - 1], float(np.mean(v[first:last]))))
    return found


def average(t, v, start, stop):
    """Time average of v over the window, by the trapezoid rule."""
    tw, vw = window(t, v, start, stop)
    return np.trapezoid(vw, tw) / (tw[-1] - tw[0])


def triangle_turns(t, v, start, smoothing=2e-9):
    """(times, levels) of a triangle's turns after start, from the signal smoothed over `smoothing`."""
    step = smoothing / 20
    grid = np.arange(start, t[-1], step)
    if len(grid) < 200:
        raise WaveformError("too little of the run after the start to find a triangle")
    level = np.convolve(np.interp(grid, t, v), np.ones(20) / 20, "valid")
    grid = grid[10:10 + len(level)]
    swing = level.max() - level.min()
    if swing < 5e-3:
        raise WaveformError(f"the node does not sweep after the start (swing {swing * 1e3:.3g} mV)")
    tops, _ = find_peaks(level, prominence=0.2 * swing)
    bottoms, _ = find_peaks(-level, prominence=0.2 * swing)
    turns = np.sort(np.concatenate((tops, bottoms)))
    return grid[turns], level[turns]


def triangle(t, v, start, skip=0):
    """(rate, peak-to-peak, mean) of a triangle over its whole periods from the first turn after start,
    leaving out the first `skip` turns."""
    times, levels = triangle_turns(t, v, start)
    times, levels = times[skip:], levels[skip:]
    if len(times) < 3:
        raise WaveformError(f"{len(times)} triangle turns after the start and {skip} left out, fewer than a whole period")
    periods = (len(times) - 1) // 2
    last = 2 * periods
    rate = periods / (times[last] - times[0])
    swing = float(np.mean(np.abs(np.diff(levels[:last + 1]))))
    return rate, swing, average(t, v, times[0], times[last])


def worst_shape(t, v, start, stop, vdd):
    """(least peak-to-peak over vdd, duty cycle furthest from half) of the whole cycles in the window.

    Cycles run between rising crossings of vdd / 2, and the duty cycle is the share of each above it. A
    window with no whole cycle gives its own peak-to-peak and share above vdd / 2.
    """
    tw, vw = window(t, v, start, stop)
    level = vdd / 2
    rising, falling = crossings(tw, vw, level), crossings(tw, vw, level, rising=False)
    if len(rising) < 2:
        above = average(tw, (vw > level).astype(float), tw[0], tw[-1])
        return float((vw.max() - vw.min()) / vdd), float(above)
    swings, duties = [], []
    for first, last in zip(rising[:-1], rising[1:]):
        inside = (tw >= first) & (tw <= last)
        fall = falling[(falling > first) & (falling < last)]
        swings.append((vw[inside].max() - vw[inside].min()) / vdd if np.any(inside) else 0.0)
        duties.append((fall[0] - first) / (last - first) if len(fall) else 1.0)
    duties = np.array(duties)
    return float(min(swings)), float(duties[np.argmax(np.abs(duties - 0.5))])
