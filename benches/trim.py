"""Output at all 16 codes, 2.5 mA, at the corner's temperature and supply."""
import sys

import rail


def main():
    sys.path.insert(0, str(rail.ROOT))
    from measure.trim import trim_range

    corner = rail.corner()
    print(f"powering up at each code at {corner['name']}, {corner['vdd']} V, {corner['temp']} C", flush=True)
    found = rail.outputs(list(rail.CODES), corner["vdd"], corner["temp"], "codes")
    outputs = [found[code] for code in rail.CODES]
    for code, vout in enumerate(outputs):
        print(f"  code {code:2d}: {vout:.5f} V")
    figures = trim_range(outputs)
    print(f"step_mv = {figures.step_min_mv:.4f}")
    print(f"step_mv = {figures.step_max_mv:.4f}")
    print(f"span_down_pct = {figures.span_down_pct:.4f}")
    print(f"span_up_pct = {figures.span_up_pct:.4f}")


rail.run(main)
