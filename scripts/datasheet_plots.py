#!/usr/bin/env python3
# Datasheet plots

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasurementError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.0, 3.6)


def figure(title, view):
    fig, axes = plt.subplots(figsize=SIZE)
    axes.set_title(f"{title} ({view})", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    print(f"wrote {path}", flush=True)


def table(path):
    """Plain columns of numbers, as wrdata writes them without vector names."""
    if not path.is_file():
        raise MeasurementError(f"missing {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: no usable data")
    return data


def transient(out, name, title, path_of, supply=False):
    """VOUT over time at each corner, with VDD dotted where supply is set."""
    fig, axes = figure(title, "extracted core")
    for corner in CORNERS:
        names = ["v(vout)", "v(vdd)"] if supply else ["v(vout)"]
        data = read_wrdata(path_of(corner), names)
        time = 1e6 * data["time"]
        axes.plot(time, data["v(vout)"], color=COLOURS[corner], label=corner)
        if supply:
            axes.plot(time, data["v(vdd)"], color=COLOURS[corner], linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V (VDD dotted)" if supply else "VOUT (V)")
    axes.legend(fontsize=8)
    save(fig, out / f"datasheet_{name}.png")


def load_step(run, out):
    transient(out, "load_step", "Load step 0.5 to 5 mA and back, 2 us edges",
              lambda corner: run / "spec" / "load_step" / corner / "load_step_0.txt")


def startup(run, out):
    transient(out, "startup", "Start-up from a 10 us ramp and a dip to 1.0 V, no load",
              lambda corner: run / "spec" / "startup" / corner / "case_0" / "startup.txt", supply=True)


def psrr(run, out):
    fig, axes = figure("Supply rejection at 5 mA, VDD 1.8 V", "extracted core")
    for corner in CORNERS:
        data = table(run / "spec" / "psrr" / f"{corner}_vdd_1.8" / "psrr_curve.txt")
        axes.semilogx(data[:, 0], -data[:, 1], color=COLOURS[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend(fontsize=8)
    save(fig, out / "datasheet_psrr.png")


MODEL_POINT = re.compile(r"^\s*(-?\d+) C: model (\S+) V, transistors (\S+) V", re.M)


def model_agreement(run, out):
    fig, axes = figure("VOUT at code 8 and 2.5 mA", "model lines, extracted core dots")
    for corner in CORNERS:
        log = run / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise MeasurementError(f"missing {log}")
        points = np.array([[float(field) for field in match] for match in MODEL_POINT.findall(log.read_text())])
        if points.shape[0] < 5:
            raise MeasurementError(f"{log}: {points.shape[0]} model points, not a temperature sweep")
        axes.plot(points[:, 0], points[:, 1], color=COLOURS[corner], label=corner)
        axes.plot(points[:, 0], points[:, 2], "o", color=COLOURS[corner], markersize=4)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("VOUT (V)")
    axes.legend(fontsize=8)
    save(fig, out / "datasheet_model.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's transistor plots from a sign-off run.")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "cuneo_rail",
                        help="folder of a whole signoff run of signoff/cuneo_rail.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()

    try:
        load_step(args.run, args.out)
        startup(args.run, args.out)
        psrr(args.run, args.out)
        model_agreement(args.run, args.out)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"datasheet plots failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
