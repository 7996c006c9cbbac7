"""Main bench: the whole transmitter on the 3.25 GHz channel, from power-down, with the triangle sweeping."""

import sys

import numpy as np

from . import deviation, measure, post, sim, trim, waves

BODY = "benches/tx_main.sp"
NAMES = ["v(en)", "v(load)", "v(xtx.vctrl)", "i(vosc)", "i(vpa)"]
SEARCH_STOP = 150e-9
SEARCH_WINDOW = 30e-9
SEARCH_TOLERANCE = 0.003
SEARCH_TRIES = 5
POUT_DRIFT_DB = 0.1       # the search run's power is taken only when its last two windows agree
POUT_LONG_STOP = 280e-9
DATA_STEP = 5e-9
MAIN_STOP = 480e-9        # past the second turn, inside one 2 MHz period
SMOOTHING_CYCLES = 8


def run(setting, name, params, stop):
    return sim.run_waves(setting, name, BODY, "tx_main.txt", NAMES, params | {"tstop": f"{stop:.4e}"}, until=stop)


def cw_run(setting, tune, code, stop=SEARCH_STOP):
    """A run from power-down with DATA at 0 V."""
    two, one, zero = trim.bits(code)
    columns, _ = run(setting, f"search_{setting.temp:g}C_{tune:.4f}_{stop * 1e9:.0f}ns",
                     {"vtune_v": f"{tune:.5f}", "data_v": 0, "trim2": two, "trim1": one, "trim0": zero}, stop)
    return columns


def carrier(columns):
    """Carrier frequency over the last 30 ns of a CW run."""
    stop = columns["time"][-1]
    return measure.frequency(columns["time"], columns["v(load)"], stop - SEARCH_WINDOW, stop, least_swing=1e-3)


def power(columns):
    """(power in dBm over the last 30 ns of a CW run, its change from the 30 ns before)."""
    t, load = columns["time"], columns["v(load)"]
    stop = t[-1]
    _, last = measure.tone(t, load, stop - SEARCH_WINDOW, stop)
    _, before = measure.tone(t, load, stop - 2 * SEARCH_WINDOW, stop - SEARCH_WINDOW)
    return measure.dbm(last), measure.dbm(last) - measure.dbm(before)


def search(setting, code, first, gain):
    """VTUNE for a 3.25 GHz carrier of the whole transmitter, by secant steps from the core's own tune curve,
    the first of them along the curve's gain at its 3.25 GHz point.

    Returns (VTUNE, carrier, the CW run at that VTUNE).
    """
    runs = {first: cw_run(setting, first, code)}
    points = {first: carrier(runs[first])}
    if abs(points[first] / trim.CARRIER_HZ - 1) <= SEARCH_TOLERANCE:
        return first, points[first], runs[first]
    if gain <= 0:
        raise trim.TrimError(f"the core's tune curve gives no gain at VTUNE {first:.3f} V")
    tune = float(np.clip(first + (trim.CARRIER_HZ - points[first]) / gain, first - 0.05, first + 0.05))
    for _ in range(SEARCH_TRIES):
        runs[tune] = cw_run(setting, tune, code)
        points[tune] = carrier(runs[tune])
        (v0, f0), (v1, f1) = sorted(points.items(), key=lambda item: abs(item[1] - trim.CARRIER_HZ))[:2]
        if abs(f0 / trim.CARRIER_HZ - 1) <= SEARCH_TOLERANCE:
            return v0, f0, runs[v0]
        if f1 == f0:
            raise trim.TrimError(f"the carrier does not move between VTUNE {v0:.3f} and {v1:.3f} V")
        tune = float(np.clip(v0 + (trim.CARRIER_HZ - f0) * (v1 - v0) / (f1 - f0), 0.2, setting.vdd - 0.05))
    raise trim.TrimError(f"no VTUNE within {SEARCH_TRIES} steps gives 3.25 GHz within 0.3%: {points}")


def figures(columns, vdd, vdd_pa):
    """Span, least power and supply power over the half sub-carrier period from the triangle's first turn
    to its second, which sweeps the carrier over its whole span."""
    found = {}
    t, load = columns["time"], columns["v(load)"]
    turns, _ = measure.triangle_turns(t, columns["v(xtx.vctrl)"], DATA_STEP)
    if len(turns) < 2:
        raise waves.WaveformError(f"{len(turns)} triangle turns after the DATA step, fewer than half a period")
    first, last = turns[0], turns[1]
    found["sweep_start_ns"] = first * 1e9
    found["rate_mhz"] = 0.5e-6 / (last - first)
    _, freqs = post.smoothed(*measure.cycle_frequencies(t, load, first, last, least_swing=1e-3), SMOOTHING_CYCLES)
    found["fsweep_min_ghz"] = freqs.min() / 1e9
    found["fsweep_max_ghz"] = freqs.max() / 1e9
    found["span_mhz"] = (freqs.max() - freqs.min()) / 1e6
    _, amps = post.smoothed(*measure.cycle_amplitudes(t, load, first, last), SMOOTHING_CYCLES)
    found["pmin_dbm"] = measure.dbm(amps.min())
    osc = measure.average(t, np.abs(columns["i(vosc)"]), first, last) * vdd
    pa = measure.average(t, np.abs(columns["i(vpa)"]), first, last) * vdd_pa
    found["posc_mw"] = osc * 1e3
    found["ppa_mw"] = pa * 1e3
    found["ptot_mw"] = (osc + pa) * 1e3
    return found


def main():
    setting = sim.Setting.from_environment()
    report = post.report
    found = deviation.cases(setting, deviation.tune_curve, [setting.temp])
    code, deviations = deviation.trimmed(found)
    _, curve, core_tune, table = found[0]
    tune, hertz, cw = search(setting, code, core_tune, curve.gain(core_tune))
    data = table.levels(code)[2e6]
    report("code", code)
    report("vtune_core_v", core_tune)
    report("vtune_v", tune)
    report("search_ghz", hertz / 1e9)
    report("kvco_ghz_per_v", curve.gain(core_tune) / 1e9)
    report("data2_v", data)
    report("dev2_model_mhz", deviations[0][2e6] / 1e6)

    # The PA can still be starting at the end of a search run, so its power then comes from a longer run.
    pout, drift = power(cw)
    if abs(drift) > POUT_DRIFT_DB:
        pout, drift = power(cw_run(setting, tune, code, POUT_LONG_STOP))
    report("pout_dbm", pout)
    report("pout_drift_db", drift)

    two, one, zero = trim.bits(code)
    columns, text = run(setting, "main", {"vtune_v": f"{tune:.5f}", "data_v": f"{data:.5f}",
                                          "tdata": f"{DATA_STEP:.4e}", "trim2": two, "trim1": one, "trim0": zero}, MAIN_STOP)
    for name, value in figures(columns, setting.vdd, setting.vdd_pa).items():
        report(name, value)
    report("cpu_s_per_ns", sim.cpu_seconds(text) / (MAIN_STOP * 1e9))
    return 0


if __name__ == "__main__":
    sys.exit(sim.command(main, "tx_main"))
