"""ngspice runs for the command benches, inside the run folder that signoff gives."""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import waves
from .waves import BenchError

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "runs"
INCLUDE = re.compile(r'^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?', re.I | re.M)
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


def included(text, folder, seen):
    """Every file that a netlist text includes, depth first, as its path and contents.

    The kit's model files are named by path only, since they do not change under a run.
    """
    kit = str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve())
    for found in INCLUDE.findall(text):
        path = Path(found)
        if not path.is_absolute():
            # ngspice looks beside the including file first, then on the project's source path.
            path = folder / found if (folder / found).is_file() else ROOT / found
        key = str(path.resolve())
        if key in seen:
            continue
        seen.add(key)
        if key.startswith(kit):
            yield key.encode()
            continue
        if not path.is_file():
            raise SimulationError(f"included file {path} is missing")
        content = path.read_text(errors="replace")
        yield key.encode() + b"\0" + content.encode()
        yield from included(content, path.parent, seen)


def uncommented(text):
    return "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("*"))


def run_key(setting, text):
    """Digest of everything that a run's result depends on.

    Comment lines are left out, since the header's names the corner and the netlist's the bench, so the
    same die at the same temperature, reached from two benches or two corners of one process, gives one
    key and one run.
    """
    digest = hashlib.sha256()
    header = uncommented(setting.header)
    deck_body = text.split("\n", 3)[3]
    netlist = uncommented(setting.netlist.read_text(errors="replace"))
    init = setting.folder / ".spiceinit"
    for part in (header, netlist, deck_body, init.read_text() if init.is_file() else ""):
        digest.update(part.encode() + b"\0\1")
    seen = set()
    for text_part, folder in ((header + "\n" + deck_body, setting.folder), (netlist, setting.netlist.parent)):
        for part in included(text_part, folder, seen):
            digest.update(part + b"\0\2")
    return digest.hexdigest()[:32]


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


def run_waves(setting, name, bench, written, names, params=None, until=None, store=RUNS):
    """Run a bench body and read the waveform file that it writes, kept in the folder under the run's name.

    Returns (columns, log text). A run whose deck, header, netlist and included files match one already
    made, by this bench or by another at another corner, is copied from the store instead of being run
    again. A lock on the key holds a second bench back while the first is still running the same deck.
    """
    folder = setting.folder
    folder.mkdir(parents=True, exist_ok=True)
    key = run_key(setting, deck_text(setting, name, bench, params))
    kept_waves, kept_log = store / f"{key}.txt", store / f"{key}.log"
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept_waves.is_file() and kept_log.is_file():
            shutil.copyfile(kept_waves, folder / f"{name}.txt")
            text = kept_log.read_text()
            (folder / f"{name}.log").write_text(f"copied from the run store, key {key}\n{text}")
        else:
            text = run(setting, name, bench, params)
            path = folder / written
            waves.read(path, names, until=until)
            path.rename(folder / f"{name}.txt")
            for source, target in ((folder / f"{name}.txt", kept_waves), (folder / f"{name}.log", kept_log)):
                shutil.copyfile(source, target.with_suffix(".part"))
                os.replace(target.with_suffix(".part"), target)
    return waves.read(folder / f"{name}.txt", names, until=until), text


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
