"""Figures of the deck benches, from the waveforms that each deck wrote in its run folder."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, waves
from .trim import TrimError, TuneCurve
from .waves import WaveformError

FREQUENCY_TOLERANCE = 0.01
AMPLITUDE_TOLERANCE_DB = 1.0
SMOOTHING_CYCLES = 4
TOP_MARGIN = 0.15        # VCTRL headroom below VDD_OSC that the triangle needs
LINE_SPAN = 0.15         # half width of the VBP straight-line window around the 3.25 GHz VCTRL
LINE_LEAST_STEPS = 3
SETTLED_FRACTION = 0.6   # each step is measured over its last part
SETTLED_MOST = 60e-9     # a long step, such as the one that holds the wake, is read only at its end
LEAST_SWING_SHARE = 0.8  # OUT peak-to-peak over VDD_OSC that counts as a carrier
DUTY_LIMITS = (0.40, 0.60)


def report(name, value):
    print(f"{name} = {value:.6g}")


def settled_start(start, stop):
    """Start of the part of a tune step that is measured."""
    return stop - min(SETTLED_FRACTION * (stop - start), SETTLED_MOST)


def step_windows(columns):
    """(start, stop, level) of the measured part of each staircase step."""
    steps = measure.plateaus(columns["time"], columns["v(vtune)"], least=10e-9)
    if len(steps) < 2:
        raise WaveformError(f"{len(steps)} tune steps found in v(vtune), fewer than 2")
    return [(settled_start(start, stop), stop, level) for start, stop, level in steps]


def tune_steps(columns, skip_quiet=False, carrier=None):
    """(tune volts, frequency, ring current, bias current, buffer current) of each staircase step.

    With skip_quiet, a step whose carrier is too slow to give three cycles is left out instead of failing.
    carrier, if given, is a list of booleans, one a step, and a step marked False is left out as well.
    """
    t = columns["time"]
    windows = step_windows(columns)
    found = []
    for index, (start, stop, level) in enumerate(windows):
        if carrier is not None and not carrier[index]:
            continue
        try:
            hertz = measure.frequency(t, columns["v(out)"], start, stop)
        except WaveformError:
            if skip_quiet:
                continue
            raise
        ring, bias, buffer = (abs(measure.average(t, columns[name], start, stop)) for name in ("i(vddr)", "i(vddb)", "i(vddf)"))
        found.append((level, hertz, ring, bias, buffer))
    return found


def step_averages(columns, name):
    """Mean of one vector over the same part of each staircase step that tune_steps measures."""
    return [measure.average(columns["time"], columns[name], start, stop) for start, stop, _ in step_windows(columns)]


def step_shapes(columns, vdd):
    """(worst OUT peak-to-peak as a share of VDD_OSC, duty cycle furthest from half) of each staircase step."""
    t, out = columns["time"], columns["v(out)"]
    return [measure.worst_shape(t, out, start, stop, vdd) for start, stop, _ in step_windows(columns)]


def is_carrier(shape):
    share, duty = shape
    return share >= LEAST_SWING_SHARE and DUTY_LIMITS[0] <= duty <= DUTY_LIMITS[1]


def line_departure(volts, values, centre, span=LINE_SPAN):
    """Worst distance of values from their least-squares straight line, over the steps within span of centre."""
    volts, values = np.asarray(volts), np.asarray(values)
    inside = np.abs(volts - centre) <= span + 1e-9
    if np.count_nonzero(inside) < LINE_LEAST_STEPS:
        raise WaveformError(f"{np.count_nonzero(inside)} tune steps within {span:.2f} V of {centre:.3f} V, "
                            f"fewer than {LINE_LEAST_STEPS} for a straight line")
    slope, offset = np.polyfit(volts[inside], values[inside], 1)
    return float(np.max(np.abs(values[inside] - (slope * volts[inside] + offset))))


def rising_tail(hertz):
    """Index of the first step of the longest run that rises to the top step.

    Below the floor of the tune curve the carrier is flat, and a step can read a little above the next.
    """
    first = len(hertz) - 1
    while first > 0 and hertz[first - 1] < hertz[first]:
        first -= 1
    return first


def vco_tune(folder, feedback=None):
    """Tune curve figures. feedback names the tune converter's feedback node, where the deck saves it."""
    names = ["v(vtune)", "v(out)", "i(vddr)", "i(vddb)", "i(vddf)", "v(vddr)", "v(xcore.vbp)"]
    if feedback:
        names += [f"v({feedback})", "v(vctrl)"]
    columns = waves.read(folder / "vco_tune.txt", names)
    vdd = float(np.median(columns["v(vddr)"]))
    shapes = step_shapes(columns, vdd)
    carrier = [is_carrier(shape) for shape in shapes]
    every = tune_steps(columns, skip_quiet=True, carrier=carrier)
    vbp_every = step_averages(columns, "v(xcore.vbp)")
    levels = [level for _, _, level in step_windows(columns)]
    vbp = [vbp_every[levels.index(step[0])] for step in every]
    steps = every
    report("bottom_swing_pct", 100 * shapes[0][0])
    report("bottom_duty_pct", 100 * shapes[0][1])
    report("misshapen_steps", carrier.count(False))
    if len(steps) < 2:
        raise WaveformError(f"{len(steps)} tune steps with a carrier, fewer than 2")
    report("quiet_steps", len(levels) - len(steps))
    for index, (level, hertz, ring, bias, buffer) in enumerate(steps):
        report(f"tune{index}_v", level)
        report(f"tune{index}_ghz", hertz / 1e9)
        report(f"tune{index}_ring_ua", ring * 1e6)
        report(f"tune{index}_buffer_ua", buffer * 1e6)
        report(f"tune{index}_vbp_v", vbp[index])
    report("fmin_ghz", min(step[1] for step in steps) / 1e9)
    report("fmax_ghz", max(step[1] for step in steps) / 1e9)
    report("bias_ratio_pct", max(100 * step[3] / step[2] for step in steps))

    # FIGURES ON THE FITTED CURVE
    volts = np.array([step[0] for step in steps])
    top = vdd - TOP_MARGIN
    if abs(top - volts.max()) < 1e-3:
        top = float(volts.max())
    hertz = np.array([step[1] for step in steps])
    first = rising_tail(hertz)
    try:
        curve = TuneCurve(volts[first:], hertz[first:])
    except TrimError as error:
        raise WaveformError(f"tune curve: {error}") from None
    missing = []
    try:
        report("f_top_ghz", float(curve.frequency(top)) / 1e9)
    except TrimError as error:
        missing.append(f"f_top_ghz ({error})")
    crossings = {}
    for label, target in (("2g95", 2.95e9), ("3g25", 3.25e9), ("3g55", 3.55e9)):
        try:
            tune = curve.tune_for(target)
            if np.any(hertz[:first] >= target):
                raise TrimError(f"{target / 1e9:.2f} GHz is also reached below the rising part of the curve")
            crossings[label] = tune
            report(f"vctrl_{label}_v", crossings[label])
        except TrimError as error:
            missing.append(f"vctrl_{label}_v ({error})")
    if "3g25" in crossings:
        centre = crossings["3g25"]
        report("kvco_ghz_per_v", curve.gain(centre) / 1e9)
        report("ring_3g25_ua", 1e6 * float(np.interp(centre, volts, [step[2] for step in steps])))
        report("buffer_3g25_ua", 1e6 * float(np.interp(centre, volts, [step[4] for step in steps])))
        try:
            report("vbp_line_mv", 1e3 * line_departure(volts, vbp, centre))
        except WaveformError as error:
            missing.append(f"vbp_line_mv ({error})")
        if feedback:
            gap = np.array(step_averages(columns, f"v({feedback})")) - np.array(step_averages(columns, "v(vctrl)"))
            report("fb_less_vctrl_mv", 1e3 * float(np.interp(centre, levels, gap)))
    else:
        missing.append("kvco_ghz_per_v, ring_3g25_ua, buffer_3g25_ua, vbp_line_mv and fb_less_vctrl_mv")
    if not feedback:
        print("note: vco_tune gives no fb_less_vctrl_mv, because the bench names no feedback node", file=sys.stderr)
    # These figures have no row of their own, so a corner whose curve does not reach them says so and goes on.
    for item in missing:
        print(f"note: vco_tune gives no {item}", file=sys.stderr)


def smoothed(times, values, count=SMOOTHING_CYCLES):
    """Running mean over count cycles, which takes the crossing jitter of the timestep out."""
    if len(values) < count:
        raise WaveformError(f"{len(values)} cycles, fewer than {count} to average")
    kernel = np.ones(count) / count
    return np.convolve(times, kernel, "valid"), np.convolve(values, kernel, "valid")


def final_state(columns, stop_window=50e-9):
    """Frequency and amplitude at the end of a reference run."""
    t, load = columns["time"], columns["v(load)"]
    stop = t[-1]
    hertz = measure.frequency(t, load, stop - stop_window, stop, least_swing=1e-3)
    _, amplitudes = measure.cycle_amplitudes(t, load, stop - stop_window, stop)
    return hertz, float(np.mean(amplitudes))


def cw_settling(columns, hertz, amplitude):
    """Enable edge to the carrier within 1% of the final frequency and 1 dB of the final amplitude."""
    t, load = columns["time"], columns["v(load)"]
    start = measure.edge(t, columns["v(en)"])
    times, freqs = smoothed(*measure.cycle_frequencies(t, load, start, t[-1], least_swing=1e-3))
    frequency_time = measure.settling(times, freqs, hertz, FREQUENCY_TOLERANCE * hertz, start)
    times, amps = smoothed(*measure.cycle_amplitudes(t, load, start, t[-1]))
    decibels = 20 * np.log10(amps / amplitude)
    amplitude_time = measure.settling(times, decibels, 0.0, AMPLITUDE_TOLERANCE_DB, start)
    return frequency_time, amplitude_time


def fm_settling(columns, hertz):
    """Enable edge to the first whole sub-carrier period whose mean carrier is within 1% of final.

    Periods are counted from the triangle's own start, a quarter period before its first turn, so the
    first period is the one that the enable edge starts. Returns zero where that first period is good,
    with the mean of the period that was accepted.
    """
    t, load = columns["time"], columns["v(load)"]
    start = measure.edge(t, columns["v(en)"])
    turns, _ = measure.triangle_turns(t, columns["v(xtx.vctrl)"], start)
    if len(turns) < 2:
        raise WaveformError(f"{len(turns)} triangle turns after the edge, fewer than half a period")
    period = 2 * (turns[1] - turns[0])
    first = max(start, turns[0] - period / 4)
    begin, mean = first, None
    if first + period > t[-1]:
        raise WaveformError(f"the run ends {(first + period - t[-1]) * 1e9:.0f} ns before the first whole sub-carrier period does")
    while begin + period <= t[-1]:
        mean = measure.frequency(t, load, begin, begin + period, least_swing=1e-3)
        if abs(mean - hertz) <= FREQUENCY_TOLERANCE * hertz:
            return (0.0 if begin == first else begin - start), mean
        begin += period
    raise WaveformError(f"no whole sub-carrier period of the run has its mean carrier within 1% of final "
                        f"(the first has {mean / 1e9:.4f} GHz against {hertz / 1e9:.4f} GHz)")


def tx_wake(folder, cw="cw"):
    """Wake figures. cw names the CW wake run that counts, the short one or the one over the whole allowance."""
    names = ["v(en)", "v(load)"]
    reference = waves.read(folder / "tx_wake_ref.txt", names)
    hertz, amplitude = final_state(reference)
    report("final_ghz", hertz / 1e9)
    report("final_dbm", measure.dbm(amplitude))

    frequency_time, amplitude_time = cw_settling(waves.read(folder / f"tx_wake_{cw}.txt", names), hertz, amplitude)
    report("settle_cw_freq_ns", frequency_time * 1e9)
    report("settle_cw_amp_ns", amplitude_time * 1e9)

    fm = waves.read(folder / "tx_wake_fm.txt", names + ["v(xtx.vctrl)"])
    fm_time, mean = fm_settling(fm, hertz)
    report("settle_fm_ns", fm_time * 1e9)
    report("fm_mean_ghz", mean / 1e9)
    report("settle_ns", max(frequency_time, amplitude_time, fm_time) * 1e9)


LEAST_START_RUN = 500e-9


def start_time(columns, running, least_run=LEAST_START_RUN):
    """Enable edge to the last rise of the current through 90% of the running current.

    A current that is still below 90% at the end of the run gives the run's length after the edge, the least
    that the start can take, so a reference stuck at zero current reads as a start longer than the run.
    Returns (seconds, started).
    """
    t, current = columns["time"], np.abs(columns["i(vpa)"])
    start = measure.edge(t, columns["v(en)"])
    if t[-1] - start < least_run:
        raise WaveformError(f"the run ends {(t[-1] - start) * 1e9:.0f} ns after the edge, short of {least_run * 1e9:.0f} ns")
    low = np.nonzero((t >= start) & (current < 0.9 * running))[0]
    if len(low) and low[-1] == len(t) - 1:
        return t[-1] - start, False
    return (0.0 if not len(low) else t[low[-1] + 1] - start), True


def pa_start(folder):
    columns = waves.read(folder / "pa_start.txt", ["v(en)", "i(vpa)", "i(vpb)"])
    tail = columns["time"] >= 0.9 * columns["time"][-1]
    running = float(np.mean(np.abs(columns["i(vpb)"][tail])))
    if running <= 0:
        raise WaveformError("the PA draws no current at the end of the run from its running state")
    seconds, started = start_time(columns, running)
    after = columns["time"] >= measure.edge(columns["time"], columns["v(en)"])
    report("overshoot_pct", 100 * (float(np.max(np.abs(columns["i(vpa)"][after]))) / running - 1))
    report("ibias_running_ua", running * 1e6)
    report("ibias_final_ua", float(np.mean(np.abs(columns["i(vpa)"][tail]))) * 1e6)
    if not started:
        print("note: pa_start: the current never reaches 90% of the running current, so start_ns is the "
              "run's length after the edge", file=sys.stderr)
    report("start_ns", seconds * 1e9)


TUNE_LOOP_SHARES = (0, 0.1, 0.2, 0.35, 0.5, 0.75)
TUNE_LOOP_LINE = re.compile(r"^tune_loop share (\S+) dc_gain (\S+) dB ugf (\S+) Hz margin (\S+) deg$")


def tune_loop(folder):
    """Worst phase margin of the opened tune converter loop over the levels where it regulates."""
    log = folder / "run.log"
    if not log.exists():
        raise WaveformError(f"{log} is missing")
    found = {}
    for line in log.read_text().splitlines():
        match = TUNE_LOOP_LINE.match(line.strip())
        if not match:
            continue
        try:
            share, gain, ugf, margin = (float(value) for value in match.groups())
        except ValueError:
            raise WaveformError(f"unparsed tune_loop line: {line.strip()}") from None
        found[share] = (gain, ugf, margin)
    missing = [share for share in TUNE_LOOP_SHARES if share not in found]
    if missing:
        raise WaveformError(f"tune_loop gives no loop figures at range shares {missing}")
    for index, share in enumerate(TUNE_LOOP_SHARES):
        gain, ugf, margin = found[share]
        report(f"level{index}_dc_gain_db", gain)
        report(f"level{index}_ugf_mhz", ugf / 1e6)
        report(f"level{index}_pm_deg", margin)
    report("pm_deg", min(found[share][2] for share in TUNE_LOOP_SHARES))
    report("ugf_low_mhz", min(found[share][1] for share in TUNE_LOOP_SHARES) / 1e6)
    report("ugf_high_mhz", max(found[share][1] for share in TUNE_LOOP_SHARES) / 1e6)


BENCHES = {"vco_tune": vco_tune, "pa_start": pa_start, "tune_loop": tune_loop}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    options = {}
    if len(argv) == 3 and argv[0] == "vco_tune" and argv[1] == "--feedback":
        options["feedback"], argv = argv[2], argv[:1]
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m lofsweep.post {{{','.join(BENCHES)}}} (vco_tune [--feedback NODE])", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[0]](folder, **options)
    except WaveformError as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
