"""Long records of cuneo_rail on the behavioural model."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))
from measure.post import FINAL_WINDOW, STEP_UP  # noqa: E402
from measure.psrr import psrr_db_at  # noqa: E402
from measure.settling import undershoot  # noqa: E402
from measure.tc import box_tc_ppm  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from run import inline  # noqa: E402

OSDI = ROOT / "build" / "model" / "cuneo_rail.osdi"
CARD = ROOT / "model" / "cuneo_rail.spice"
PARAMETERS = ROOT / "model" / "typical.params"
FOLDER = ROOT / "build" / "model" / "records"
DOC = ROOT / "doc"

VDD, DVDD = 3.3, 1.2
LOADS = (0.1e-3, 5e-3)
TRIM_LOAD = 2.5e-3
CODES = range(16)
PSRR_AT = 100e3
PSRR_LIMIT = 20.0
TC_LIMIT = 150.0
LOAD_STEP = "pwl(0 0.5m 20u 0.5m 22u 5m 62u 5m 64u 0.5m 110u 0.5m)"
EXTERNAL_CAPS = (0.0, 100e-12)


def circuit(supply, load):
    """The bench fixture around the model, with its supply and a VCO load."""
    fixture, count = re.subn(r"(?m)^(Xdut .*) cuneo_rail\s*$", r"\1 cuneo_rail_va", inline(ROOT / "benches" / "fixture.spice"))
    if count != 1:
        raise RuntimeError("the bench fixture has no single Xdut instance of cuneo_rail")
    return "\n".join([fixture, f".param vdd={VDD} dvdd={DVDD}", f".include {PARAMETERS}", f".include {CARD}",
                      f"Vsupply supply 0 {supply}", f"Vcurrent current 0 {load}",
                      "Bload vout 0 i=v(current)*min(max(v(vout)/0.3,0),1)"])


def simulate(name, text, control):
    """Run one deck in the records folder and return its log."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / f"{name}.sp"
    path.write_text("\n".join([f"* model record {name}", text, ".control", f"pre_osdi {OSDI}", "set num_threads=1",
                               "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=FOLDER, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (FOLDER / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)\b|singular matrix|Timestep too small", log):
        raise RuntimeError(f"ngspice failed in {path.name}; see {path.with_suffix('.log')}")
    return log


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not PARAMETERS.exists() or not OSDI.exists():
        raise RuntimeError("run make model_typical first")
    rows, failures = [], []

    # ripple and output impedance at each load
    figure, (ripple_axis, impedance_axis) = plt.subplots(1, 2, figsize=(9, 3.4))
    for load in LOADS:
        label = f"{load * 1e3:g} mA"
        print(f"ripple and output impedance at {label}", flush=True)
        simulate(f"ripple_{load * 1e3:g}mA", circuit(f"dc {VDD} ac 1", load),
                 ["op", "ac dec 20 10 10meg", f"wrdata ripple_{load * 1e3:g}mA.txt v(vout)"])
        simulate(f"impedance_{load * 1e3:g}mA", circuit(f"{VDD}", load) + "\nIprobe 0 vout dc 0 ac 1",
                 ["op", "ac dec 20 10 10meg", f"wrdata impedance_{load * 1e3:g}mA.txt v(vout)"])
        ripple = read_wrdata(FOLDER / f"ripple_{load * 1e3:g}mA.txt", ["v(vout)"])
        impedance = read_wrdata(FOLDER / f"impedance_{load * 1e3:g}mA.txt", ["v(vout)"])
        frequency = ripple["frequency"].real
        rejection = psrr_db_at(frequency, ripple["v(vout)"], np.ones(frequency.size), PSRR_AT)
        ohms = np.abs(impedance["v(vout)"])
        rows.append((label, rejection, ohms[0], float(np.interp(np.log10(PSRR_AT), np.log10(frequency), ohms)), ohms.max(),
                     frequency[np.argmax(ohms)]))
        if load == LOADS[-1] and rejection < PSRR_LIMIT:
            failures.append(f"PSRR at 100 kHz and {label} is {rejection:.2f} dB, below {PSRR_LIMIT:g} dB")
        ripple_axis.semilogx(frequency, 20 * np.log10(np.abs(ripple["v(vout)"])), label=label)
        impedance_axis.loglog(impedance["frequency"].real, ohms, label=label)
    ripple_axis.set(xlabel="frequency (Hz)", ylabel="VOUT/VDD (dB)", title="Supply ripple (model)")
    impedance_axis.set(xlabel="frequency (Hz)", ylabel="|Zout| (ohm)", title="Output impedance (model)")
    for axis in (ripple_axis, impedance_axis):
        axis.grid(True, which="both", alpha=0.3)
        axis.legend()
    figure.tight_layout()
    figure.savefig(DOC / "model_ripple_impedance.png", dpi=80)

    # load step of the load_step bench, without and with external capacitance
    print("load step 0.5 to 5 mA", flush=True)
    steps = []
    for cap in EXTERNAL_CAPS:
        name = f"load_step_{cap * 1e12:g}pF"
        simulate(name, circuit(f"{VDD}", LOAD_STEP) + f"\nCext vout 0 {max(cap, 1e-15):g}",
                 ["tran 10n 110u", f"wrdata {name}.txt v(vout)"])
        wave = read_wrdata(FOLDER / f"{name}.txt", ["v(vout)"])
        time, vout = wave["time"].real, wave["v(vout)"].real
        before = float(np.mean(vout[(time >= STEP_UP[0] - FINAL_WINDOW) & (time <= STEP_UP[0])]))
        steps.append((cap, undershoot(time, vout, before, STEP_UP)))

    # every code over a slow temperature sweep
    print("every code over temperature", flush=True)
    control = []
    for code in CODES:
        control += [f"alterparam code = {code}", "reset", "dc temp -40 105 5", f"wrdata code_{code}.txt v(vout)", "destroy all"]
    simulate("codes", circuit(f"{VDD}", TRIM_LOAD), control)
    figure, axis = plt.subplots(figsize=(6, 3.6))
    codes = []
    for code in CODES:
        sweep = read_wrdata(FOLDER / f"code_{code}.txt", ["v(vout)"])
        temperature, vout = next(iter(sweep.values())), sweep["v(vout)"]
        if temperature.size != 30 or abs(temperature[-1] - 105) > 1e-6:
            raise RuntimeError(f"code {code}: the sweep ends at {temperature[-1]:g} C")
        tc = box_tc_ppm(temperature, vout)
        codes.append((code, float(np.interp(27, temperature, vout)), vout.min(), vout.max(), tc))
        if tc > TC_LIMIT:
            failures.append(f"code {code}: {tc:.1f} ppm/C by the box method, above {TC_LIMIT:g} ppm/C")
        axis.plot(temperature, vout * 1e3, label=str(code) if code in (0, 8, 15) else None)
    axis.set(xlabel="temperature (C)", ylabel="VOUT (mV)", title="VOUT at every code, 2.5 mA (model)")
    axis.grid(True, alpha=0.3)
    axis.legend(title="code")
    figure.tight_layout()
    figure.savefig(DOC / "model_codes.png", dpi=80)

    # write the record
    lines = ["# Model records", "",
             "These records come from the behavioural model with the typical parameter set (model/typical.params, "
             "fitted at tt by `make model_typical`), written by `make model_records`. Every figure in the tables is a model figure, and the text names the bench of "
             "each transistor figure that it quotes. "
             f"The supply is {VDD:g} V and DVDD {DVDD:g} V at 27 C unless a sweep says otherwise.", "",
             "## Supply ripple and output impedance", "",
             "![Supply ripple and output impedance (model)](model_ripple_impedance.png)", "",
             "| Load | PSRR at 100 kHz | Zout at 10 Hz | Zout at 100 kHz | Largest Zout | at |", "|---|---|---|---|---|---|"]
    lines += [f"| {label} | {rejection:.2f} dB | {low:.3f} ohm | {middle:.3f} ohm | {high:.2f} ohm | {at / 1e6:.2f} MHz |"
              for label, rejection, low, middle, high, at in rows]
    lines += ["", "The loop, the output pole and the ripple share follow the load through the pass device's current, "
              "fitted at 0.1 and 5 mA. In the model bench's AC runs at tt (`signoff sim signoff/cuneo_rail.toml model "
              "--corner tt`) the transistors give a PSRR at 100 kHz of 25.34 dB at 0.1 mA and 27.66 dB at 5 mA.", "",
              "The model holds its output impedance at rout below its loop pole at every load, while the transistors give "
              "1.476 ohm at 10 Hz and 0.1 mA, so at light load the model is up to 13.7 dB low at low frequency. At 5 mA "
              "it misses the notch that the transistors' ripple shows near 1 MHz by up to 16.6 dB, and its DC line is "
              "the same at every load.", "",
             "## Load step", "",
             "The load steps from 0.5 to 5 mA and back with 2 us edges, as in the load_step bench.", "",
             "| External capacitance | Undershoot |", "|---|---|"]
    lines += [f"| {cap * 1e12:g} pF | {drop * 1e3:.2f} mV |" for cap, drop in steps]
    lines += ["", "The load_step row gives 34.03 mV for the transistors at tt (`signoff sim signoff/cuneo_rail.toml "
              "load_step --corner tt`).", "",
             "## Output at every code over temperature", "",
             "![VOUT at every code (model)](model_codes.png)", "",
             "| Code | VOUT at 27 C | Lowest | Highest | Box TC |", "|---|---|---|---|---|"]
    lines += [f"| {code} | {at27:.4f} V | {low:.4f} V | {high:.4f} V | {tc:.1f} ppm/C |" for code, at27, low, high, tc in codes]
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] or ["None of these records misses its check (PSRR at 100 kHz of at "
                                                          f"least {PSRR_LIMIT:g} dB at 5 mA, a box TC of at most "
                                                          f"{TC_LIMIT:g} ppm/C at every code)."]
    (DOC / "model_records.md").write_text("\n".join(lines) + "\n")
    print(f"records written to doc/model_records.md, {len(failures)} failures", flush=True)


if __name__ == "__main__":
    main()
