"""Deviation bench: VCO gain from a transistor tune sweep, tune-node swing from the subcarrier, one trim code."""

import argparse
import os
import sys
import tomllib
from dataclasses import dataclass

from . import post, sim, swing, trim
from .sim import ROOT
from .trim import TuneCurve

LIMITS = ROOT / "signoff" / "lofsweep.limits.toml"
TUNE_BENCH = "benches/vco_tune.sp"
TUNE_NAMES = ["v(vtune)", "v(out)", "i(vddr)", "i(vddb)", "i(vddf)"]
DATA_2MHZ = 0.48      # code 3 at tt, the first guess
DATA_OFFSET = 0.15


@dataclass(frozen=True)
class Staircase:
    """VTUNE staircase of a tune curve: a first step held for lead, then count steps of step seconds.

    The top step sits headroom below VDD_OSC and never above ceiling. spread widens the steps at both ends
    and narrows those in the middle (0 for even steps, below 1).
    """

    low: float
    headroom: float
    ceiling: float
    count: int
    step: float
    lead: float = 0.0
    spread: float = 0.0

    def params(self, vdd):
        high = min(vdd - self.headroom, self.ceiling)
        if high <= self.low or self.count < 3 or not 0 <= self.spread < 1:
            raise trim.TrimError(f"no staircase from {self.low:.3f} to {high:.3f} V in {self.count} steps, spread {self.spread:g}")
        return {"vlo": f"{self.low:.4f}", "vhi": f"{high:.4f}", "nstep": self.count, "tstep": f"{self.step:.4e}",
                "tlead": f"{self.lead:.4e}", "spread": f"{self.spread:.3f}"}


# The present core settles within 0.1% in 18 ns near 3.25 GHz.
STAIRCASE = Staircase(low=0.30, headroom=0.05, ceiling=1.10, count=7, step=30e-9)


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


def tune_curve(setting, staircase=STAIRCASE):
    """Carrier against VCTRL from the vco_tune deck over a staircase."""
    columns, _ = sim.run_waves(setting, f"tune_{setting.temp:g}C", TUNE_BENCH, "vco_tune.txt", TUNE_NAMES,
                               staircase.params(setting.vdd))
    steps = post.tune_steps(columns, skip_quiet=True)
    return TuneCurve([step[0] for step in steps], [step[1] for step in steps])


def cases(setting, curve_of, temps):
    """(temperature, tune curve, tune voltage, swing table) at each temperature the code must serve."""
    found = []
    for temp in temps:
        at = setting.at(temp) if temp != setting.temp else setting
        curve = curve_of(at)
        tune = curve.tune_for()
        found.append((temp, curve, tune, swing.Table(at, tune, DATA_2MHZ, DATA_OFFSET)))
    return found


def trimmed(found):
    """The trim code and its deviations, with the chosen code run at 0.5 MHz for the comparator delay.

    A delay that moves the choice is measured again at the new code, once.
    """
    pairs = [(curve, table) for _, curve, _, table in found]
    code, deviations = trim.search(pairs, swing.FIRST_CODE)
    for _ in range(2):
        for table in (table for _, table in pairs):
            table.measure_slow(code)
        code, deviations = trim.search(pairs, code)
        if all(table.slow.code == code for _, table in pairs):
            break
    return code, deviations


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m lofsweep.deviation")
    parser.add_argument("--process", action="store_true",
                        help="choose one code for every temperature of the corner's process, not its own alone")
    parser.add_argument("--codes", type=int, nargs="*", default=[], help="codes to run as well, such as the last")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    setting = sim.Setting.from_environment()
    temps = temperatures(setting) if options.process else [setting.temp]
    found = cases(setting, tune_curve, temps)
    code, deviations = trimmed(found)
    report = post.report
    report("code", code)
    for index, (temp, curve, tune, table) in enumerate(found):
        for extra in options.codes:
            table.measure(extra)
        report(f"temp{index}_c", temp)
        report(f"vtune{index}_v", tune)
        report(f"kvco{index}_ghz_per_v", curve.gain(tune) / 1e9)
        report(f"comparator_delay{index}_ns", table.delay * 1e9)
        report(f"mean_offset{index}_mv", max(abs(point.offset) for point in table.points) * 1e3)
        for rate, label in ((0.5e6, "05"), (2e6, "2")):
            report(f"dev{label}_mhz", deviations[index][rate] / 1e6)
            report(f"swing{label}_{index}_mv", table.swings(code)[rate] * 1e3)
            report(f"data{label}_{index}_v", table.levels(code)[rate])
            for run_code in sorted(table.fast):
                report(f"dev{label}_code{run_code}_{index}_mhz", trim.deviation(curve, table.swings(run_code)[rate]) / 1e6)
            # Codes that were not run are carried from the nearest run code by the trim ratio.
            for edge in (trim.CODES[0], trim.CODES[-1]):
                if edge in table.fast:
                    continue
                try:
                    report(f"dev{label}_code{edge}_law_{index}_mhz", trim.deviation(curve, table.swings(edge)[rate]) / 1e6)
                except trim.TrimError as error:
                    print(f"note: deviation gives no dev{label}_code{edge}_law_{index}_mhz ({error})", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(sim.command(main, "deviation"))
