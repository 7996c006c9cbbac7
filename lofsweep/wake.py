"""Wake bench: the whole transmitter on its corner's own 3.25 GHz channel, from an upset park."""

import sys

from . import deviation, post, sim, swing, trim, waves

BODY = "benches/tx_wake.sp"
NAMES = ["v(en)", "v(load)", "v(xtx.vctrl)"]
CODE = 3                  # the datasheet's code for the wake figures
LAST_CODE = 7
REFERENCE = {"ten": 20e-9, "tstop": 270e-9}
UPSET = {"ten": 200e-9, "tstop": 500e-9}
UPSET_WHOLE = {"ten": 200e-9, "tstop": 730e-9}     # the whole 500 ns allowance after the edge
SWEPT = {"ten": 200e-9, "tstop": 920e-9}


def data_level(setting, tune):
    """(DATA level of a 2 MHz triangle at CODE, peak-to-peak of the last code's triangle).

    One run at CODE gives the DATA law through the datasheet's offset. The last code's triangle, the largest
    window that a burst can leave on Cc, is carried from it by the trim ratio.
    """
    table = swing.Table(setting, tune, deviation.DATA_2MHZ, deviation.DATA_OFFSET)
    table.label = f"wake_{setting.temp:g}C"
    table.measure(CODE)
    return table.levels(CODE)[2e6], table.swings(LAST_CODE)[2e6]


def upset_wake(wake, final):
    """The CW wake from an upset park, run again over the whole allowance when it has not settled 300 ns
    after the edge. Returns the name of the run that counts."""
    try:
        post.cw_settling(wake("cw", UPSET), *final)
        return "cw"
    except waves.WaveformError:
        wake("cw_whole", UPSET_WHOLE)
        return "cw_whole"


def main():
    setting = sim.Setting.from_environment()
    report = post.report
    curve = deviation.tune_curve(setting)
    tune = curve.tune_for()
    data, last_swing = data_level(setting, tune)
    report("code", CODE)
    report("vtune_v", tune)
    report("data2_v", data)
    report("upset_law_mv", last_swing / 2 * 1e3)

    two, one, zero = trim.bits(CODE)
    common = {"vtune_v": f"{tune:.5f}", "data2_v": f"{data:.5f}", "trim2": two, "trim1": one, "trim0": zero}
    upset = {"upset": f"{last_swing / 2:.5f}"}

    def wake(name, timing, extra):
        params = common | extra | {key: f"{value:.4e}" for key, value in timing.items()}
        columns, _ = sim.run_waves(setting, f"tx_wake_{name}", BODY, "tx_wake.txt", NAMES, params, until=timing["tstop"])
        return columns

    final = post.final_state(wake("ref", REFERENCE, {}))
    counted = upset_wake(lambda name, timing: wake(name, timing, upset), final)
    wake("fm", SWEPT, upset | {"swept": 1})
    post.tx_wake(setting.folder, cw=counted)
    return 0


if __name__ == "__main__":
    sys.exit(sim.command(main, "tx_wake"))
