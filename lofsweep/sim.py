"""ngspice runs for the command benches, inside the run folder that signoff gives."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import waves
from .waves import BenchError

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|"
                    r"is not a valid .* line|no such command|could not find", re.I | re.M)


class SimulationError(BenchError):
    """An ngspice run that failed or printed an error."""


@dataclass
class Setting:
    """Where and at what corner a command bench runs, from the variables that signoff sets."""

    folder: Path
    header: str
    netlist: Path
    corner: str
    vdd: float
    temp: float
    vdd_pa: float

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                     "SIGNOFF_VDD_PA")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        header = Path(os.environ["SIGNOFF_HEADER"])
        return cls(Path(os.environ["SIGNOFF_DIR"]), header.read_text(), Path(os.environ["SIGNOFF_NETLIST"]),
                   os.environ.get("SIGNOFF_CORNER", "?"), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                   float(os.environ["SIGNOFF_VDD_PA"]))

    def at(self, temp):
        """The same die and supply at another temperature."""
        header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp:g}", self.header)
        if count != 1:
            raise SimulationError("the header has no single .temp line to change")
        return Setting(self.folder, header, self.netlist, self.corner, self.vdd, temp, self.vdd_pa)


def body(path):
    """A bench file as a deck body: a signoff deck loses its title line, an include body keeps all."""
    text = (ROOT / path).read_text()
    first, _, rest = text.partition("\n")
    text = text if first.startswith("*") or first.startswith(".") else rest
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    return text.replace("$ROOT", str(ROOT))


def deck_text(setting, name, bench, params=None, extra=()):
    overrides = "\n".join(f".param {key}={value}" for key, value in (params or {}).items())
    return (f"* {name} at {setting.corner}, {setting.temp:g} C\n"
            f'.include "{name}.header.spice"\n.include "{setting.netlist}"\n'
            f"{body(bench)}\n" + "".join(f"{line}\n" for line in extra) + f"{overrides}\n.end\n")


def run(setting, name, bench, params=None, extra=(), timeout=3600):
    """Run a bench body with more netlist lines and parameter overrides; returns the log text.
    The deck and log stay in the folder."""
    folder = setting.folder
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.header.spice").write_text(setting.header)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(setting, name, bench, params, extra))
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {timeout} s") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or (found := ERRORS.search(text)):
        reason = found.group(0).strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}); see {log}")
    return text


def run_waves(setting, name, bench, written, names, params=None, until=None):
    """Run a bench body and read the waveform file that it writes, kept in the folder under the run's name.

    Returns (columns, log text).
    """
    text = run(setting, name, bench, params)
    path = setting.folder / written
    columns = waves.read(path, names, until=until)
    path.rename(setting.folder / f"{name}.txt")
    return columns, text


def cpu_seconds(log):
    """ngspice's own count of analysis time in a run's log."""
    found = re.findall(r"Total analysis time \(seconds\) = (\S+)", log)
    if not found:
        raise SimulationError("the log gives no analysis time")
    return float(found[-1])


def command(main, name):
    """Run a command bench, turning a bench failure into one line on stderr and exit code 1."""
    try:
        return main()
    except BenchError as error:
        print(f"error: {name}: {error}", file=sys.stderr)
        return 1
