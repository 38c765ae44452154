"""Verilog-A model of cuneo_rail against the transistors."""
import re
import sys
from pathlib import Path

import numpy as np

import poweron
import rail
from run import inline, split

# The project's model package comes ahead of this script, which has its name.
sys.path.insert(0, str(rail.ROOT))
from measure import MeasurementError  # noqa: E402
from measure.operating import regulated  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model import fit  # noqa: E402

ROOT = rail.ROOT
OSDI = ROOT / "build" / "model" / "cuneo_rail.osdi"
CARD = ROOT / "model" / "cuneo_rail.spice"

TEMPERATURES = [*range(-40, 105, 15), 105]
CODE = rail.DEFAULT_CODE
CODES = range(16)
FEEDS = (1.2, 1.1)
LADDER_TOP = 1.2
HEAVY_LOAD = 5e-3
LIGHT_LOAD = 0.1e-3
# what the IP draws from VOUT itself: the output bleed (58 uA) and the ladder
BLEED = 65e-6
GM_EXPONENT_LIMIT = 0.95
OUTPUT_CAP = 200e-12
HIGHEST_SUPPLY = 3.6
SUPPLY_STEP = 0.2

# orders of the temperature polynomials
CTAT_ORDER = 3
PTAT_ORDER = 3
LADDER_ORDER = 2

PSRR_AT = 100e3
MISFIT_ABOVE = 10e3

HELD = re.compile(r"^held (\d+) (\S+) (\S+) (\S+)$", re.M)
MODEL_POINT = re.compile(r"^model (\d+) (\S+)$", re.M)
LOAD_SOURCE = re.compile(r"(?im)^Vcurrent\s+current\s+0\s+\S+\s*$")

# terms left out one at a time, to show what each is worth
TERMS = {
    "amplifier offset": {"offset": 0.0},
    "CTAT feed from the output": {"feed_slope": 0.0},
    "ladder drift": {"ladder_1": 0.0, "ladder_2": 0.0},
    "cubic terms of VCTAT and IPTAT": {"vctat_3": 0.0, "iptat_3": 0.0},
}


def other_supply(vdd):
    """The second supply of the line terms: 0.2 V up, or down where that leaves the range."""
    return vdd + SUPPLY_STEP if vdd + SUPPLY_STEP <= HIGHEST_SUPPLY + 1e-9 else vdd - SUPPLY_STEP


def blocks(corner, folder, output):
    """CTAT generator, PTAT source and ladder over temperature, as {name: array}.

    The PTAT sources sink from the tap voltage that the IP holds at its own output.
    """
    vdd, other = corner["vdd"], other_supply(corner["vdd"])
    lines = [f"* model blocks at {corner['name']}", f".include {poweron.environment('SIGNOFF_NETLIST')}", "",
             "* CTAT generators at two feeds, each loaded by the amplifier's input gate"]
    for index, feed in enumerate(FEEDS):
        lines += [f"Vfeed{index} feed{index} 0 {feed}", f"Xctat{index} feed{index} 0 vctat{index} ctat_gen",
                  f"XMinput{index} 0 vctat{index} 0 0 sg13_hv_pmos w=40u l=2u ng=1 m=1"]

    # PTAT sources, each biasing an amplifier diode and sinking through a force switch
    # from a node held at VCTAT of a generator fed at the IP's own output. The curvature
    # diode in the PTAT source takes its exponential current from the force line's
    # voltage, so a few millivolts of tap or switch drop move the PTAT term's slope.
    lines += ["", "* PTAT sources at two supplies, sinking through a force switch from VCTAT at the output",
              f"Vfeedtap feedtap 0 {output:.6f}", "Xctattap feedtap 0 vctattap ctat_gen",
              "XMinputtap 0 vctattap 0 0 sg13_hv_pmos w=40u l=2u ng=1 m=1"]
    for index, supply in enumerate((vdd, other)):
        lines += [f"Vsupply{index} vdd{index} 0 {supply}", f"Xptat{index} vdd{index} 0 iptat{index} ibamp{index} ptat_source",
                  f"Ehold{index} hold{index} 0 vctattap 0 1", f"Vsink{index} hold{index} held{index} 0",
                  f"XMforce{index} held{index} vdd{index} iptat{index} 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1",
                  f"XMbias{index} ampbias{index} ampbias{index} vdd{index} vdd{index} sg13_hv_pmos w=20u l=2u ng=1 m=1",
                  f"Vibamp{index} ampbias{index} ibamp{index} 0",
                  f".nodeset v(xptat{index}.vg)=0.65 v(xptat{index}.vgc)=0.85 v(xptat{index}.vp)={supply - 0.9:.3f} "
                  f"v(xptat{index}.kick)={supply}"]

    # one ladder a code, its tap switched on at VDD
    lines += ["", "* ladders, one a code", f"Von on 0 {vdd}"]
    for code in CODES:
        taps = " ".join("on" if tap == code else "0" for tap in CODES)
        lines += [f"Vtop{code} top{code} 0 {LADDER_TOP}", f"Xladder{code} top{code} 0 sense{code} force{code} {taps} trim_ladder"]

    vectors = ["v(vctat0)", "v(vctat1)", "i(vsink0)", "i(vsink1)", "i(vibamp0)", "i(vibamp1)"]
    vectors += [f"v(sense{code})" for code in CODES] + [f"i(vtop{code})" for code in CODES]
    lines += [".option method=gear reltol=1e-4", f".include {poweron.environment('SIGNOFF_HEADER')}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc temp {TEMPERATURES[0]} {TEMPERATURES[-1]} 5", f"wrdata blocks.txt {' '.join(vectors)}", ".endc", ".end"]
    path = folder / "blocks.sp"
    path.write_text("\n".join(lines) + "\n")
    poweron.run(path)
    data = read_wrdata(folder / "blocks.txt")
    temperature = next(iter(data.values()))
    if temperature.size != 30 or abs(temperature[0] + 40) > 1e-6 or abs(temperature[-1] - 105) > 1e-6:
        raise MeasurementError(f"the block sweep has {temperature.size} points from {temperature[0]:g} to {temperature[-1]:g} C")
    names = {name.lower(): values for name, values in data.items()}

    def vector(name):
        for key in (name, name.replace("i(", "").replace(")", "#branch")):
            if key in names:
                return names[key]
        raise MeasurementError(f"blocks.txt has no {name}")

    result = {"temperature": temperature, "vctat": vector("v(vctat0)"), "vctat_low_feed": vector("v(vctat1)"),
              "iptat": vector("i(vsink0)"), "iptat_other": vector("i(vsink1)"),
              "ibias": vector("i(vibamp0)"), "ibias_other": vector("i(vibamp1)")}
    result["r2"], result["r1"] = [], []
    for code in CODES:
        pairs = [fit.divider(LADDER_TOP, tap, -current)
                 for tap, current in zip(vector(f"v(sense{code})"), vector(f"i(vtop{code})"))]
        result["r2"].append(np.array([pair[0] for pair in pairs]))
        result["r1"].append(np.array([pair[1] for pair in pairs]))

    # fail on a dead or stuck block
    for name, low, high in (("vctat", 0.2, 0.6), ("vctat_low_feed", 0.2, 0.6), ("iptat", 1e-6, 20e-6),
                            ("iptat_other", 1e-6, 20e-6), ("ibias", 1e-6, 50e-6), ("ibias_other", 1e-6, 50e-6)):
        values = result[name]
        if not np.all((values > low) & (values < high)):
            raise MeasurementError(f"{name} leaves {low:g} to {high:g} in the block sweep: {values.min():g} to {values.max():g}")
    print(f"blocks: VCTAT {result['vctat'][0]:.4f} to {result['vctat'][-1]:.4f} V, "
          f"IPTAT {result['iptat'][0] * 1e6:.3f} to {result['iptat'][-1] * 1e6:.3f} uA, "
          f"R2 at code {CODE} {result['r2'][CODE][0] / 1e3:.2f} to {result['r2'][CODE][-1] / 1e3:.2f} kohm", flush=True)
    return result


def held_terms(corner, folder):
    """[(vdd, load, vout, supply current)] of the whole IP at the corner's temperature.

    One transient powers up at the highest supply and steps the supply and the
    load as the trim benches do, reading each point at the end of its dwell.
    """
    vdd, temp = corner["vdd"], corner["temp"]
    other = other_supply(vdd)
    states = [(vdd, 0.0), (vdd, rail.TRIM_LOAD), (vdd, HEAVY_LOAD), (other, rail.TRIM_LOAD)]
    states.sort(key=lambda state: (-state[0], -state[1]))
    supply, load = [(0.0, 0.0), (20e-6, states[0][0])], [(0.0, states[0][1])]
    ends, start = [], rail.POWER_UP
    for index, (level, current) in enumerate(states):
        dwell = rail.DWELL
        if index and level != states[index - 1][0]:
            supply += [(start, states[index - 1][0]), (start + rail.SUPPLY_EDGE, level)]
            dwell = rail.SUPPLY_DWELL
        if index and current != states[index - 1][1]:
            load += [(start, states[index - 1][1]), (start + rail.LOAD_EDGE, current)]
        start += dwell
        ends.append(start)
    text = rail.circuit(f"dc {states[0][0]} {rail.pwl(supply)}", rail.pwl(load))

    def deck(step):
        lines = [f"* whole IP terms at {temp} C", text, ".control", "set num_threads=1",
                 f"alterparam code = {CODE}", "reset", f"set temp = {temp}", f"tran {step:g} {ends[-1]:.9g}"]
        for index, end in enumerate(ends):
            at = f"at={end - 0.1e-6:.9g}"
            lines += [f"meas tran vout_{index} find v(vout) {at}", f"meas tran early_{index} find v(vout) at={end - 5e-6:.9g}",
                      f"meas tran supply_{index} find i(vsupply) {at}",
                      f'echo "held {index} $&vout_{index} $&supply_{index} $&early_{index}"']
        return "\n".join(lines + [".endc", ".end"]) + "\n"

    path = folder / "terms.sp"
    log = poweron.run_stepped(path, deck, rail.HELD_STEPS)
    found = {int(match[0]): [float(value) for value in match[1:]] for match in HELD.findall(log)}
    if sorted(found) != list(range(len(states))):
        raise MeasurementError(f"{path.name}: {len(states) - len(found)} of {len(states)} points gave no output")
    points = []
    for index, (level, current) in enumerate(states):
        vout, supply_current, early = found[index]
        if abs(vout - early) > rail.SETTLED:
            raise MeasurementError(f"{path.name}: the output still moves by {abs(vout - early) * 1e3:.3f} mV at point {index}")
        if not 1.0 < vout < 1.4:
            raise MeasurementError(f"{path.name}: point {index} does not regulate (vout {vout:.4f} V)")
        points.append((level, current, vout, -supply_current))
        print(f"  whole IP at {level:g} V, {current * 1e3:g} mA: vout {vout:.5f} V, "
              f"supply current {-supply_current * 1e3:.4f} mA", flush=True)
    return points


def transistor_sweep(corner, folder, held):
    """VOUT of the whole IP at code 8 and 2.5 mA at each of TEMPERATURES.

    A power-up at the corner's own temperature seeds the solve, and two DC
    sweeps go outward from there in 1 C steps, so that each point starts from
    its neighbour and stays on the working branch. The seeded point must agree
    with the held transient at the same temperature, supply and load.
    """
    text = rail.circuit(corner["vdd"])
    seed, _ = poweron.seed(text, folder, "transistors_poweron")
    start = round(corner["temp"])
    lines = [f"* whole IP over temperature from {start} C", text, f".include {seed}", ".control", "set num_threads=1",
             "set wr_singlescale", "set wr_vecnames"]
    for name, stop, step in (("down", TEMPERATURES[0], -1), ("up", TEMPERATURES[-1], 1)):
        lines += [f"dc temp {start} {stop} {step}" if stop != start else f"dc temp {start} {start + step} {step}",
                  f"wrdata transistors_{name}.txt v(vout)", "destroy all"]
    path = folder / "transistors.sp"
    path.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    poweron.run(path)

    found = {}
    for name in ("down", "up"):
        data = read_wrdata(folder / f"transistors_{name}.txt", ["v(vout)"])
        for temp, vout in zip(next(iter(data.values())), data["v(vout)"]):
            found[round(float(temp))] = float(vout)
    missing = [temp for temp in TEMPERATURES if temp not in found]
    if missing:
        raise MeasurementError(f"{path.name}: no solution at {missing} C")
    for temp, vout in found.items():
        if not 1.0 < vout < 1.4:
            raise MeasurementError(f"{path.name}: the output does not regulate at {temp} C (vout {vout:.4f} V)")
    reference = next(vout for level, current, vout, _ in held if level == corner["vdd"] and current == rail.TRIM_LOAD)
    if abs(found[start] - reference) > rail.SETTLED:
        raise MeasurementError(f"{path.name}: the seeded solve gives {found[start]:.5f} V at {start} C, "
                               f"the held transient {reference:.5f} V")
    print(f"  seeded solve at {start} C: {found[start]:.5f} V, held transient {reference:.5f} V", flush=True)
    return [found[temp] for temp in TEMPERATURES]


def ripple_curve(corner, folder, load):
    """(frequency, VOUT/VDD, output impedance) of the whole IP at one load, complex, from a seeded operating point.

    One AC run of the psrr bench's deck with its load set: the supply ripple
    first, then a current into VOUT with the supply's AC source off. The seed
    comes from a power-up at that load.
    """
    title, circuit, _ = split(poweron.with_core(inline(ROOT / "benches" / "psrr.sp"), rail.core))
    circuit, count = LOAD_SOURCE.subn(f"Vcurrent current 0 {load:g}", circuit)
    if count != 1:
        raise MeasurementError("the psrr deck has no single Vcurrent line to set the load")
    name = f"ripple_{load * 1e3:g}mA"
    body = "\n".join([f".include {poweron.environment('SIGNOFF_NETLIST')}", circuit, "Iprobe 0 vout dc 0 ac 0",
                      f".include {poweron.environment('SIGNOFF_HEADER')}"])
    seed, powered_up = poweron.seed(body, folder, f"{name}_poweron")
    control = "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
                         "let op_vout = v(vout)", "let op_iload = i(vload)", "let op_iset = v(current)",
                         'echo "op_vout = $&op_vout"', 'echo "op_iload = $&op_iload"', 'echo "op_iset = $&op_iset"',
                         "ac dec 10 10 10meg", f"wrdata {name}.txt v(vout)",
                         "alter @vsupply[acmag] = 0", "alter @iprobe[acmag] = 1",
                         "ac dec 10 10 10meg", f"wrdata {name}_impedance.txt v(vout)", ".endc"])
    path = folder / f"{name}.sp"
    path.write_text("\n".join([f"* {title} at {load * 1e3:g} mA", body, f".include {seed}", control, ".end"]) + "\n")
    vout, current = regulated(poweron.run(path), powered_up)
    print(f"  ripple run at {load * 1e3:g} mA: operating point {vout:.5f} V at {current * 1e3:.3f} mA", flush=True)
    ripple = read_wrdata(folder / f"{name}.txt", ["v(vout)"])
    impedance = read_wrdata(folder / f"{name}_impedance.txt", ["v(vout)"])
    if not np.array_equal(ripple["frequency"], impedance["frequency"]):
        raise MeasurementError("the ripple and impedance sweeps have different frequencies")
    return ripple["frequency"].real, ripple["v(vout)"], impedance["v(vout)"]


def parameters(corner, block, terms, ripples):
    """The model's parameters at the corner, as {name: value}."""
    temperature, vdd = block["temperature"], corner["vdd"]
    other = other_supply(vdd)
    values = {"vfeed": FEEDS[0], "vdd_ref": vdd, "cout": OUTPUT_CAP}

    # CTAT generator and its feed
    for order, c in enumerate(fit.polynomial(temperature, block["vctat"], CTAT_ORDER)):
        values[f"vctat_{order}"] = c
    values["feed_slope"] = float(np.mean((block["vctat"] - block["vctat_low_feed"]) / (FEEDS[0] - FEEDS[1])))

    # PTAT source and its supply
    for order, c in enumerate(fit.polynomial(temperature, block["iptat"], PTAT_ORDER)):
        values[f"iptat_{order}"] = c
    values["iptat_supply"] = float(np.mean((block["iptat_other"] / block["iptat"] - 1) / (other - vdd)))

    # ladder at 27 C, and its drift from code 8's R2
    for code in CODES:
        values[f"r2_{code}"] = fit.polynomial(temperature, block["r2"][code], LADDER_ORDER)[0]
        values[f"r1_{code}"] = fit.polynomial(temperature, block["r1"][code], LADDER_ORDER)[0]
    ladder = fit.polynomial(temperature, block["r2"][CODE], LADDER_ORDER)
    values["ladder_1"], values["ladder_2"] = ladder[1] / ladder[0], ladder[2] / ladder[0]

    # Whole-IP terms. The offset is what the block equation misses of the
    # whole IP's output at the corner's temperature, referred to the
    # amplifier's input. The output falls faster from 0 to 2.5 mA than from 2.5
    # to 5 mA, so the offset and rout come from the straight line through the
    # trim load and 5 mA, with the offset taken where that line meets no load.
    by_state = {(level, load): rest for level, load, *rest in terms}
    light, trim, heavy = (by_state[(vdd, load)] for load in (0.0, rail.TRIM_LOAD, HEAVY_LOAD))
    moved = by_state[(other, rail.TRIM_LOAD)]
    dt = corner["temp"] - fit.REFERENCE_TEMPERATURE
    drift = 1 + values["ladder_1"] * dt + values["ladder_2"] * dt**2
    gain = 1 + values[f"r2_{CODE}"] / values[f"r1_{CODE}"]
    r2_iptat = values[f"r2_{CODE}"] * drift * fit.evaluate([values[f"iptat_{order}"] for order in range(PTAT_ORDER + 1)],
                                                           corner["temp"])
    vctat = fit.evaluate([values[f"vctat_{order}"] for order in range(CTAT_ORDER + 1)], corner["temp"])
    offsets = [fit.implied_offset(point[0], gain, vctat + values["feed_slope"] * (point[0] - FEEDS[0]), r2_iptat)
               for point in (trim, heavy)]
    values["offset"] = offsets[0] - rail.TRIM_LOAD * fit.slope([rail.TRIM_LOAD, HEAVY_LOAD], offsets)
    values["rout"] = -fit.slope([rail.TRIM_LOAD, HEAVY_LOAD], [trim[0], heavy[0]])
    values["iq"] = light[1]
    line = fit.slope([vdd, other], [trim[0], moved[0]])
    if values["rout"] <= 0:
        raise MeasurementError(f"the output rises with load: rout {values['rout']:g} ohm")
    print(f"  at no load the whole IP lies {(light[0] - trim[0] - values['rout'] * rail.TRIM_LOAD) * 1e3:+.3f} mV "
          f"from the line through {rail.TRIM_LOAD * 1e3:g} and {HEAVY_LOAD * 1e3:g} mA", flush=True)

    # Fit the loop at each load to the output impedance at the curve's own
    # level at the lowest frequency, then move its pole so that the model's
    # loop, whose DC gain follows from rout, keeps the fitted gain-bandwidth.
    # Below that pole the model then sits at rout, not at the curve's level.
    feedback = gain * values["feed_slope"]
    frequency = ripples[HEAVY_LOAD][0]
    loops = {}
    for load, (sweep, ripple_curve, impedance) in ripples.items():
        if not np.array_equal(sweep, frequency):
            raise MeasurementError("the ripple runs at the two loads have different frequencies")
        ropen, fout, own_misfit = fit.fit_impedance(frequency, impedance, OUTPUT_CAP, feedback)
        fout = fit.kept_bandwidth(fout, abs(impedance[0]), values["rout"], ropen, feedback)
        model = fit.output_impedance(frequency, values["rout"], ropen, fout, OUTPUT_CAP, feedback)
        misfit = np.abs(20 * np.log10(np.abs(model / impedance)))
        loops[load] = (ropen, fout, own_misfit, misfit.max(), misfit[frequency >= MISFIT_ABOVE].max())

    # open-loop output and loop pole against the pass device's current
    loads = [HEAVY_LOAD, LIGHT_LOAD]
    heavy, light = loops[HEAVY_LOAD], loops[LIGHT_LOAD]
    values.update(reference_load=HEAVY_LOAD, bleed=BLEED, ropen=heavy[0], fout=heavy[1])
    values["gm_exponent"] = -fit.load_exponent(loads, [heavy[0], light[0]], BLEED)
    values["pole_exponent"] = fit.load_exponent(loads, [heavy[1], light[1]], BLEED)
    if not 0 <= values["gm_exponent"] <= GM_EXPONENT_LIMIT:
        raise MeasurementError(f"the pass device's gm goes as its current to {values['gm_exponent']:.3f}, "
                               f"outside 0 to {GM_EXPONENT_LIMIT}")

    # Fit the supply terms to the ripple at both loads, each curve at its own
    # level at the lowest frequency, with a ripple share for each load.
    curves = [(ripples[load][1], values["rout"], loops[load][0], loops[load][1]) for load in loads]
    shares, fpsrr, feedthrough, ripple_misfits = fit.fit_ripple_at_loads(frequency, curves, OUTPUT_CAP, feedback)
    values.update(ripple=shares[0], ripple_exponent=fit.load_exponent(loads, shares, BLEED), fpsrr=fpsrr,
                  feedthrough=feedthrough)

    # The set point's DC supply term makes the model's DC slope at every
    # load the line of the two supplies.
    values["supply_slope"] = fit.set_point_slope(line, feedback) - r2_iptat * values["iptat_supply"]
    for load, ropen in ((HEAVY_LOAD, heavy[0]), (LIGHT_LOAD, light[0])):
        if fit.loop_gain(values["rout"], ropen, feedback) <= 0:
            raise MeasurementError(f"rout {values['rout']:g} ohm leaves the model no loop gain at {load * 1e3:g} mA "
                                   f"with ropen {ropen:g} ohm")

    no_load = fit.at_load(0.0, values["ropen"], HEAVY_LOAD, -values["gm_exponent"], BLEED)
    print(f"fit: VCTAT {values['vctat_0']:.5f} V at 27 C, {values['vctat_1'] * 1e3:.4f} mV/C; IPTAT {values['iptat_0'] * 1e6:.4f} uA, "
          f"{values['iptat_1'] * 1e9:.3f} nA/C; offset {values['offset'] * 1e3:+.3f} mV; rout {values['rout']:.4f} ohm; "
          f"line {line * 1e3:.3f} mV/V", flush=True)
    print(f"fit: gm of the pass device as its current to {values['gm_exponent']:.3f} and the loop pole to "
          f"{values['pole_exponent']:.3f}, with {BLEED * 1e6:g} uA of bleed; open-loop output {no_load:.1f} ohm at no load "
          f"(output pole {1 / (2 * np.pi * no_load * OUTPUT_CAP) / 1e6:.2f} MHz); PSRR pole {fpsrr / 1e3:.2f} kHz, "
          f"feedthrough {feedthrough:.3f}, ripple share as the current to {values['ripple_exponent']:.3f}", flush=True)

    # compare at each load, and at the PSRR row's frequency
    at = np.argmin(np.abs(frequency - PSRR_AT))
    for load, share, ripple_misfit in zip(loads, shares, ripple_misfits):
        ropen, fout, own_misfit, impedance_misfit, upper_misfit = loops[load]
        _, ripple_curve, impedance = ripples[load]
        set_point = fit.set_point_slope(abs(ripple_curve[0]), feedback)
        model_ripple = fit.ripple_response([frequency[at]], values["rout"], ropen, fout, OUTPUT_CAP, feedback, set_point,
                                           share, fpsrr, feedthrough)[0]
        print(f"fit at {load * 1e3:g} mA: open-loop output {ropen:.2f} ohm, loop pole {fout / 1e3:.3f} kHz, ripple share "
              f"{share:.4f}", flush=True)
        print(f"fit at {load * 1e3:g} mA: worst misfit from {frequency[0]:g} Hz to {frequency[-1] / 1e6:g} MHz "
              f"{impedance_misfit:.2f} dB in the output impedance ({upper_misfit:.2f} dB from {MISFIT_ABOVE / 1e3:g} kHz, "
              f"{own_misfit:.2f} dB at the curve's own {abs(impedance[0]):.3f} ohm at {frequency[0]:g} Hz) and "
              f"{ripple_misfit:.2f} dB in the ripple; "
              f"PSRR at {frequency[at] / 1e3:g} kHz {-20 * np.log10(abs(model_ripple)):.2f} dB in the model against "
              f"{-20 * np.log10(abs(ripple_curve[at])):.2f} dB; the two supplies' line {20 * np.log10(abs(line)):.2f} dB "
              f"against {20 * np.log10(abs(ripple_curve[0])):.2f} dB at {frequency[0]:g} Hz", flush=True)
    return values


def card_names():
    return re.findall(r"\{rail_(\w+)\}", CARD.read_text())


def write_parameters(values, path):
    """The fitted set as .param lines for the model card, which must name exactly these."""
    if sorted(card_names()) != sorted(values):
        missing = set(card_names()) ^ set(values)
        raise MeasurementError(f"the model card and the fit differ in {sorted(missing)}")
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise MeasurementError(f"fitted parameters not finite: {bad}")
    lines = [f"* cuneo_rail model parameters, fitted at {rail.corner()['name']}"]
    lines += [f".param rail_{name}={value:.9g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


def model_outputs(corner, parameter_file, folder, name):
    """Vout of the compiled model at each temperature, code 8 and the trim load."""
    if not OSDI.exists():
        raise MeasurementError(f"{OSDI.relative_to(ROOT)} is missing; run make model")
    fixture = poweron.with_core(inline(ROOT / "benches" / "fixture.spice"), rail.core)
    fixture, count = re.subn(r"(?m)^(Xdut .*) cuneo_rail\s*$", r"\1 cuneo_rail_va", fixture)
    if count != 1:
        raise MeasurementError("the bench fixture has no single Xdut instance of cuneo_rail")
    lines = [f"* model over temperature at {corner['name']}", fixture,
             f".param vdd={corner['vdd']} dvdd={float(poweron.environment('SIGNOFF_DVDD'))}",
             f".include {parameter_file}", f".include {CARD}", "",
             "* supply, and the VCO load falling away below 0.3 V", f"Vsupply supply 0 {corner['vdd']}",
             f"Vcurrent current 0 {rail.TRIM_LOAD}", f"Bload vout 0 i=v(current)*{rail.CLAMP}",
             ".control", f"pre_osdi {OSDI}", "set num_threads=1", f"alterparam code = {CODE}", "reset"]
    for index, temp in enumerate(TEMPERATURES):
        lines += [f"set temp = {temp}", "op", "let point = v(vout)", f'echo "model {index} $&point"']
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    found = {int(index): float(value) for index, value in MODEL_POINT.findall(poweron.run(path))}
    if sorted(found) != list(range(len(TEMPERATURES))):
        raise MeasurementError(f"{path.name}: {len(TEMPERATURES) - len(found)} of {len(TEMPERATURES)} temperatures gave no output")
    return [found[index] for index in range(len(TEMPERATURES))]


def main():
    corner = rail.corner()
    folder = Path(poweron.environment("SIGNOFF_DIR"))
    print(f"model at {corner['name']}: {corner['vdd']} V, {corner['temp']} C, code {CODE}", flush=True)

    # simulate the whole-IP terms, then the blocks at the IP's output
    print(f"whole-IP terms at {corner['temp']} C", flush=True)
    terms = held_terms(corner, folder)
    output = next(vout for level, load, vout, *_ in terms if level == corner["vdd"] and load == rail.TRIM_LOAD)
    block = blocks(corner, folder, output)
    ripples = {load: ripple_curve(corner, folder, load) for load in (HEAVY_LOAD, LIGHT_LOAD)}

    # fit and write the parameters
    values = parameters(corner, block, terms, ripples)
    parameter_file = folder / f"cuneo_rail_{corner['name']}.params"
    write_parameters(values, parameter_file)
    print(f"parameters written to {parameter_file.name}", flush=True)

    # compare the model with the transistors
    model = model_outputs(corner, parameter_file, folder, "model")
    print(f"transistors over temperature, code {CODE} at {rail.TRIM_LOAD * 1e3:g} mA", flush=True)
    transistors = transistor_sweep(corner, folder, terms)
    for temp, ours, theirs in zip(TEMPERATURES, model, transistors):
        print(f"  {temp:4d} C: model {ours:.5f} V, transistors {theirs:.5f} V, difference {(ours - theirs) * 1e3:+.3f} mV")
    error = fit.largest_difference(transistors, model)

    # leave out each term in turn
    print("terms, by the largest change of the model's output over temperature:", flush=True)
    print(f"  output resistance: {values['rout'] * rail.TRIM_LOAD * 1e3:.3f} mV at {rail.TRIM_LOAD * 1e3:g} mA")
    for term, changes in TERMS.items():
        name = "without_" + "_".join(sorted(changes))
        write_parameters({**values, **changes}, folder / f"{name}.params")
        changed = model_outputs(corner, folder / f"{name}.params", folder, name)
        print(f"  {term}: {fit.largest_difference(model, changed) * 1e3:.3f} mV", flush=True)
    print(f"vout_error_mv = {error * 1e3:.4f}")


rail.run(main)
