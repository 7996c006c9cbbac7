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
CORNERS = {"tt": ("tt", "typ", 1.2, 27), "ss_cold": ("ss", "wcs", 1.08, -20), "ff_hot": ("ff", "bcs", 1.32, 85)}
RANGE_BOTTOM = 0.25
RANGE_TOP_BELOW_VDD = 0.15


def simulate(corner, work=WORK):
    """Run the deck at one corner in its own folder beside a copy of the kit's start-up file."""
    process, passive, vdd, temp = CORNERS[corner]
    folder = work / corner
    folder.mkdir(parents=True, exist_ok=True)
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    spiceinit = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    header = (f"bias_transfer at {corner}\n.lib cornerMOSlv.lib mos_{process}\n.lib cornerCAP.lib cap_{passive}\n"
              f".lib cornerRES.lib res_{passive}\n.temp {temp}\n.param vdd={vdd}\n")
    body = DECK.read_text().replace("../spice/", f"{ROOT}/spice/")
    (folder / "bias_transfer.sp").write_text(header + body)
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "bias_transfer.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "bias_transfer.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / "bias_transfer.txt").exists():
        raise RuntimeError(f"ngspice failed, see {folder / 'bias_transfer.log'}")
    return folder / "bias_transfer.txt"


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def draw(runs, path=FIGURE):
    """VBP against VCTRL at each corner, and the supply current of the choked and the replica bias."""
    fig, (left, right) = plt.subplots(1, 2, figsize=(7, 4.5), dpi=100)
    for corner, columns in runs.items():
        vctrl, vdd = columns["v-sweep"], CORNERS[corner][2]
        line, = left.plot(vctrl, columns["v(vbp)"], label=f"choked, {corner}")
        left.plot(vctrl, vdd - vctrl, ":", color=line.get_color(), linewidth=1)
        left.axvspan(RANGE_BOTTOM, vdd - RANGE_TOP_BELOW_VDD, color=line.get_color(), alpha=0.06, zorder=0)
        right.semilogy(vctrl, np.maximum(columns["i_choked"], 1e-12) * 1e6, color=line.get_color(),
                       label=f"choked, {corner}")
    typical = runs["tt"]
    left.plot(typical["v-sweep"], typical["v(vbp_classic)"], "k--", linewidth=1, label="replica, tt")
    right.semilogy(typical["v-sweep"], np.maximum(typical["i_classic"], 1e-12) * 1e6, "k--", linewidth=1,
                   label="replica, tt")
    left.set_xlabel("VCTRL (V)")
    left.set_ylabel("VBP (V)")
    left.set_xlim(0, 1.32)
    left.set_ylim(0, 1.37)
    left.legend(fontsize=7, loc="lower left")
    right.set_xlabel("VCTRL (V)")
    right.set_ylabel("bias supply current (uA)")
    right.set_xlim(0, 1.32)
    right.set_ylim(1e-3, 1e4)
    right.legend(fontsize=7, loc="upper left")
    fig.suptitle("Bias transfer, schematic DC sweeps (dotted: VDD - VCTRL, shaded: VTUNE range)", fontsize=9)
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
    runs = {corner: load(simulate(corner)) for corner in CORNERS}
    print(f"figure: {draw(runs)}")
    for text in argv:
        choked, classic = currents_at(runs["tt"], float(text))
        print(f"VCTRL = {float(text):.3f} V at tt: choked {choked * 1e6:.2f} uA, replica {classic * 1e6:.1f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
