#!/usr/bin/env python3
"""CTAT diode's inversion level against curvature and process spread"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "design" / "ctat_inversion"

# process with the resistor corner that signoff pairs with it, and the rppd sheet
CORNERS = [("tt", "res_typ", 260.0), ("ss", "res_wcs", 286.0), ("ff", "res_bcs", 234.0)]

# diode, and its feed: rppd length from 1.2 V, or a fraction of IPTAT
VARIANTS = [
    ("200u/4u, 720 um feed", "200u", "4u", 10, "resistor", "720u"),
    ("40u/4u, 720 um feed", "40u", "4u", 2, "resistor", "720u"),
    ("20u/8u, 360 um feed", "20u", "8u", 2, "resistor", "360u"),
    ("4u/8u, 720 um feed", "4u", "8u", 1, "resistor", "720u"),
    ("200u/4u, 0.7 IPTAT", "200u", "4u", 10, "current", "0.7"),
    ("20u/8u, 0.5 IPTAT", "20u", "8u", 2, "current", "0.5"),
    ("20u/8u, 0.7 IPTAT", "20u", "8u", 2, "current", "0.7"),
]

DECK = """CTAT diode variants against temperature
.lib cornerMOShv.lib mos_{process}
.lib cornerRES.lib {resistor}
.lib cornerCAP.lib cap_typ
.include {ptat}

* PTAT source at 3.3 V, sinking from a tap held at 0.45 V
Vdd vdd 0 3.3
Vtap tap 0 0.45
Vsink tap iptat 0
Xptat vdd 0 iptat ibamp ptat_source
Vbias ibamp 0 2.5
Vfeed feed 0 1.2

{variants}
.control
set num_threads=1
dc temp -40 105 5
wrdata {data} {vectors} i(Vsink)
.endc
.end
"""


def deck(process, resistor, data):
    lines = []
    for index, (_, width, length, fingers, feed, value) in enumerate(VARIANTS):
        if feed == "resistor":
            lines.append(f"XRF{index} feed g{index} 0 rppd w=1u l={value} b=0")
        else:
            lines.append(f"FF{index} 0 g{index} Vsink {value}")
        lines.append(f"XMD{index} g{index} g{index} 0 0 sg13_hv_nmos w={width} l={length} ng={fingers}")
    vectors = " ".join(f"v(g{index})" for index in range(len(VARIANTS)))
    return DECK.format(process=process, resistor=resistor, ptat=ROOT / "build/xschem/ptat_source.spice",
                       variants="\n".join(lines), data=data, vectors=vectors)


def simulate():
    FOLDER.mkdir(parents=True, exist_ok=True)
    init = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (FOLDER / ".spiceinit").write_text(init.read_text())
    runs = {}
    for process, resistor, sheet in CORNERS:
        print(f"simulating the variants at {process} with {resistor}", flush=True)
        path = FOLDER / f"{process}.sp"
        path.write_text(deck(process, resistor, f"{process}.txt"))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=FOLDER, capture_output=True, text=True,
                                env={**os.environ, "PDK": "ihp-sg13g2"})
        data = FOLDER / f"{process}.txt"
        if result.returncode != 0 or not data.exists():
            sys.exit(f"ngspice failed at {process}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        table = np.loadtxt(data)
        if table.shape != (30, 2 * (len(VARIANTS) + 1)):
            sys.exit(f"unexpected data shape {table.shape} at {process}")
        # R2 scales with its own corner, so R2·IPTAT is judged at the typical sheet
        runs[process] = (table[:, 0], table[:, 1:-1:2], table[:, -1] * sheet / CORNERS[0][2])
    return runs


def flat_weights(vgs, iptat, index):
    """Weights a·VGS + R2·IPTAT with 1.20 V at 27 C and the least box range over temperature."""
    def spread(a):
        r2 = (1.2 - a * vgs[index]) / iptat[index]
        out = a * vgs + r2 * iptat
        return out.max() - out.min()
    a = minimize_scalar(spread, bounds=(0.5, 4.0), method="bounded").x
    return a, (1.2 - a * vgs[index]) / iptat[index]


def main():
    runs = simulate()
    temps = runs["tt"][0]
    index = int(np.argmin(abs(temps - 27)))
    print("variant | VGS 27 C | a | R2 | tt range | ss untrimmed, ends | ff untrimmed, ends")
    for column, (name, *_) in enumerate(VARIANTS):
        a, r2 = flat_weights(runs["tt"][1][:, column], runs["tt"][2], index)
        cells = []
        for process in ("tt", "ss", "ff"):
            out = a * runs[process][1][:, column] + r2 * runs[process][2]

            # trim back to 1.20 V at 27 C by R2 with R1 parallel R2 held
            untrimmed = out[index] - 1.2
            out = out * 1.2 / out[index]
            cells.append((untrimmed, out.max() - out.min(), out[0] - 1.2, out[-1] - 1.2))
        tt, ss, ff = cells
        print(f"{name} | {runs['tt'][1][index, column]:.3f} V | {a:.3f} | {r2 / 1e3:.1f} k | {tt[1] * 1e3:.2f} mV"
              f" | {ss[0] * 1e3:+.1f} mV, {ss[2] * 1e3:+.1f} / {ss[3] * 1e3:+.1f} mV"
              f" | {ff[0] * 1e3:+.1f} mV, {ff[2] * 1e3:+.1f} / {ff[3] * 1e3:+.1f} mV")


if __name__ == "__main__":
    main()
