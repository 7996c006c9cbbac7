"""Transfer curve of the choked bias generator beside a two-transistor replica."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias_transfer.sp"
WORK = ROOT / "build" / "bias_transfer"
FIGURE = ROOT / "doc" / "bias_transfer.png"
VDD = 1.2


def simulate(work=WORK):
    """Run the deck in the work folder beside a copy of the kit's start-up file."""
    work.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, work / ".spiceinit")
    with open(work / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=work, env=env, capture_output=True, text=True)
    (work / "bias_transfer.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (work / "bias_transfer.txt").exists():
        raise RuntimeError(f"ngspice failed, see {work / 'bias_transfer.log'}")
    return work / "bias_transfer.txt"


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def draw(columns, path=FIGURE):
    vctrl = columns["v-sweep"]
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 4.5), dpi=100)

    left.plot(vctrl, columns["v(vbp)"], label="choked bias_gen")
    left.plot(vctrl, columns["v(vbp_classic)"], label="two-transistor replica")
    left.plot(vctrl, VDD - vctrl, "k:", linewidth=1, label="VDD - VCTRL")
    left.axvspan(0.40, 0.93, color="0.9", zorder=0)
    left.set_xlabel("VCTRL (V)")
    left.set_ylabel("VBP (V)")
    left.set_xlim(0, VDD)
    left.set_ylim(0, VDD + 0.05)
    left.legend(fontsize=8, loc="lower left")

    right.semilogy(vctrl, np.maximum(columns["i_choked"], 1e-12) * 1e6, label="choked bias_gen")
    right.semilogy(vctrl, np.maximum(columns["i_classic"], 1e-12) * 1e6, label="two-transistor replica")
    right.axvspan(0.40, 0.93, color="0.9", zorder=0)
    right.set_xlabel("VCTRL (V)")
    right.set_ylabel("supply current (uA)")
    right.set_xlim(0, VDD)
    right.set_ylim(1e-3, 1e4)
    right.legend(fontsize=8, loc="upper left")

    fig.suptitle("Bias transfer at tt, 1.2 V, 27 C (window shaded)", fontsize=10)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def currents_at(columns, vctrl):
    """Choked and replica currents in amperes at one control voltage."""
    sweep = columns["v-sweep"]
    return float(np.interp(vctrl, sweep, columns["i_choked"])), float(np.interp(vctrl, sweep, columns["i_classic"]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    columns = load(simulate())
    print(f"figure: {draw(columns)}")
    for text in argv:
        choked, classic = currents_at(columns, float(text))
        print(f"VCTRL = {float(text):.3f} V: choked {choked * 1e6:.2f} uA, replica {classic * 1e6:.1f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
