"""Output after DVDD is removed while VDD runs: the level shifters fall back to code 8."""
import re
from pathlib import Path

import poweron
import rail

CODE = 3
LOSS_START = rail.POWER_UP
LOSS_EDGE = 10e-6
AFTER = 60e-6

LOGIC_SOURCE = re.compile(r"(?m)^(Vdvdd dsupply 0|Vreset reset 0|Vtrim(\d) trim\d 0) .*$")


def main():
    corner = rail.corner()
    print(f"code {CODE}, then DVDD removed, at {corner['name']}, {corner['vdd']} V, {corner['temp']} C", flush=True)
    default = rail.outputs([8], corner["vdd"], corner["temp"], "code_8")[8]

    # DVDD, RST_N and the trim pins fall together, as when the logic supply is switched off
    end = LOSS_START + LOSS_EDGE + AFTER

    def falling(level):
        return f"pwl(0 {{{level}}} {LOSS_START:.9g} {{{level}}} {LOSS_START + LOSS_EDGE:.9g} 0)"

    def source(match):
        if match[2] is not None:
            return f"{match[1]} {falling(f'dvdd*{(CODE >> int(match[2])) & 1}')}"
        return f"{match[1]} {falling('dvdd')}"

    text = rail.circuit(f"dc {corner['vdd']} pwl(0 0 20u {corner['vdd']})")
    text, count = LOGIC_SOURCE.subn(source, text)
    if count != 6:
        raise rail.SimulationFailed(f"the fixture has {count} of the 6 logic sources")

    def deck(step):
        lines = [f"* code {CODE}, then DVDD removed", text, ".control", "set num_threads=1",
                 f"tran {step:g} {end:.9g}", *rail.readings(0, LOSS_START), *rail.readings(1, end), ".endc", ".end"]
        return "\n".join(lines) + "\n"

    path = Path(rail.environment("SIGNOFF_DIR")) / "dvdd_loss.sp"
    (before, after), _ = rail.settled_values(poweron.run_stepped(path, deck), 2, path)
    print(f"code {CODE}: {before:.5f} V; DVDD removed: {after:.5f} V; code 8 powered up: {default:.5f} V")
    print(f"fallback_error_pct = {100 * abs(after - default) / default:.4f}")


rail.run(main)
