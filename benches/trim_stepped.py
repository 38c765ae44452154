"""Output at all 16 codes, stepped one after another while the part runs, 2.5 mA."""
import sys

import rail


def main():
    sys.path.insert(0, str(rail.ROOT))
    from measure.trim import trim_range

    corner = rail.corner()
    print(f"stepping through the codes while running at {corner['name']}, {corner['vdd']} V, {corner['temp']} C",
          flush=True)
    found = rail.stepped(list(rail.CODES), corner["vdd"], corner["temp"], "codes")
    outputs = [found[code] for code in rail.CODES]
    for code, vout in enumerate(outputs):
        print(f"  code {code:2d}: {vout:.5f} V")
    figures = trim_range(outputs)
    print(f"step_mv = {figures.step_min_mv:.4f}")
    print(f"step_mv = {figures.step_max_mv:.4f}")


rail.run(main)
