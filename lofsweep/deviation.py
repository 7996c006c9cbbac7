"""Deviation bench: VCO gain from a transistor tune sweep, tune-node swing from the subcarrier, one trim code."""

import os
import sys
import tomllib

from . import post, sim, swing, trim
from .sim import ROOT
from .trim import TuneCurve

LIMITS = ROOT / "signoff" / "lofsweep.limits.toml"
TUNE_BENCH = "benches/vco_tune.sp"
TUNE_STEPS = 9
TUNE_STEP_TIME = "30n"
DATA_2MHZ = 0.48      # code 3 at tt, the first guess
DATA_OFFSET = 0.15


def temperatures(setting):
    """The corner's own temperature, then those of the other corners of the same process and supply.

    The trim bits are static, so one code must serve a die at every temperature it meets.
    """
    process = os.environ.get("SIGNOFF_PROCESS")
    if not process:
        raise sim.SimulationError("SIGNOFF_PROCESS is unset")
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    others = [float(corner["temp"]) for corner in corners
              if corner.get("process") == process and abs(float(corner["vdd"]) - setting.vdd) < 1e-6]
    return [setting.temp] + sorted({temp for temp in others if abs(temp - setting.temp) > 0.5})


def tune_curve(setting):
    """Carrier against VCTRL from the vco_tune deck, over the window and the triangle's reach above it."""
    low, high = 0.30, min(setting.vdd - 0.05, 1.10)
    name = f"tune_{setting.temp:g}C"
    columns, _ = sim.run_waves(setting, name, TUNE_BENCH, "vco_tune.txt", ["v(vtune)", "v(out)", "i(vddr)", "i(vddb)", "i(vddf)"],
                               {"vlo": low, "vhi": f"{high:.3f}", "nstep": TUNE_STEPS, "tstep": TUNE_STEP_TIME})
    steps = post.tune_steps(columns, skip_quiet=True)
    return TuneCurve([step[0] for step in steps], [step[1] for step in steps])


def cases(setting, curve_of):
    """(temperature, tune curve, tune voltage, swing table) at each temperature the code must serve."""
    found = []
    for temp in temperatures(setting):
        at = setting.at(temp)
        curve = curve_of(at)
        tune = curve.tune_for()
        found.append((temp, curve, tune, swing.table(at, tune, DATA_2MHZ, DATA_OFFSET)))
    return found


def main():
    setting = sim.Setting.from_environment()
    found = cases(setting, tune_curve)
    code, deviations = trim.choose([(curve, table.swings) for _, curve, _, table in found])
    report = post.report
    report("code", code)
    for index, (temp, curve, tune, table) in enumerate(found):
        report(f"temp{index}_c", temp)
        report(f"vtune{index}_v", tune)
        report(f"kvco{index}_ghz_per_v", curve.gain(tune) / 1e9)
        report(f"comparator_delay{index}_ns", table.delay * 1e9)
        report(f"mean_offset{index}_mv", max(abs(point.offset) for point in table.points) * 1e3)
        for rate, label in ((0.5e6, "05"), (2e6, "2")):
            report(f"dev{label}_mhz", deviations[index][rate] / 1e6)
            report(f"swing{label}_{index}_mv", table.swings[code][rate] * 1e3)
            report(f"data{label}_{index}_v", table.levels[code][rate])
            for edge in (0, 7):
                report(f"dev{label}_code{edge}_{index}_mhz", trim.deviation(curve, table.swings[edge][rate]) / 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(sim.command(main, "deviation"))
