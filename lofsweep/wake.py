"""Wake bench: the whole transmitter on its corner's own 3.25 GHz channel, from an upset park."""

import sys

from . import deviation, post, sim, swing, trim

BODY = "benches/tx_wake.sp"
NAMES = ["v(en)", "v(load)", "v(xtx.vctrl)"]
CODE = 3                  # the datasheet's code for the wake figures
LAST_CODE = 7
REFERENCE = {"ten": 20e-9, "tstop": 270e-9}
UPSET = {"ten": 200e-9, "tstop": 730e-9}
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
    for name, timing, extra in (("ref", REFERENCE, {}), ("cw", UPSET, {"upset": f"{last_swing / 2:.5f}"}),
                                ("fm", SWEPT, {"upset": f"{last_swing / 2:.5f}", "swept": 1})):
        params = common | extra | {key: f"{value:.4e}" for key, value in timing.items()}
        sim.run_waves(setting, f"tx_wake_{name}", BODY, "tx_wake.txt", NAMES, params, until=timing["tstop"])
    post.tx_wake(setting.folder)
    return 0


if __name__ == "__main__":
    sys.exit(sim.command(main, "tx_wake"))
