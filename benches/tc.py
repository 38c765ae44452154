"""Temperature coefficient after trim at 27 C, box method."""
import sys

import rail

TEMPERATURES = list(range(-40, 106, 5))


def main():
    sys.path.insert(0, str(rail.ROOT))
    from measure.tc import box_tc_ppm

    # The specification judges the temperature coefficient on the schematic.
    rail.core = "rail_core_schematic"
    corner = rail.corner()
    print(f"trim search at 27 C and {corner['vdd']} V, core {rail.core}", flush=True)
    code, _ = rail.search(corner["vdd"], 27)
    print(f"chosen code {code}", flush=True)

    sweep = [(corner["vdd"], temp, rail.TRIM_LOAD) for temp in TEMPERATURES]
    held = rail.settled(code, sweep, "sweep")
    for temp, vout in zip(TEMPERATURES, held):
        print(f"  {temp:4d} C: {vout:.5f} V")
    print(f"code = {code}")
    print(f"tc_ppm = {box_tc_ppm(TEMPERATURES, held):.3f}")


rail.run(main)
