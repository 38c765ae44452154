# cuneo-rail

cuneo-rail is a buffered 1.20 V reference on IHP SG13G2 for the synthesizer supply of a low-power radio. It sources 0 to 5 mA straight into a VCO and divider from a 1.6 to 3.6 V supply over -40 to 105 C, so that no LDO is needed behind a bandgap. One closed loop sets the output as

    Vout = (1 + R2/R1)·VCTAT + R2·IPTAT

where a CTAT generator referenced to a bipolar emitter, supplied from the output, holds the error amplifier's inverting input, and a weak-inversion PTAT source sinks its current at the selected ladder tap and also biases the amplifier. R1‖R2 sets the temperature coefficient and R2 the level. A 4-bit trim moves the tap along one resistor string in graded steps of about 17.2 mV at and below code 8 and 18.4 mV above it. The error amplifier is a current-mirror OTA with a push-pull output referenced to VDD, Miller-compensated across a PMOS pass device, with a 200 pF on-chip output capacitor. The technique follows the buffered PTAT-plus-CTAT reference letter (section "Proposed architecture").

The core (rail_core) is drawn and extracted. It holds the five analog blocks inside the frame below. The output capacitor, the level shifters and the trim logic sit outside it and are simulated as schematics.

```
 VDD 1.6-3.6 V ──┬──────────────────┬──────────────────────┐      DVDD 1.2 V   TRIM[3:0] RST_N
                 │                  │                      │          │            │
 ┌ rail_core ────┼──────────────────┼──────────────────────┼───┐  ┌───┴────────────┴─────┐
 │ (drawn and    │                  │                      │   │  │ trim_decoder (logic) │
 │  extracted)   │                  │                      │   │  └──────────┬───────────┘
 │ ┌─────────────┴┐ ib ┌────────────┴─┐ gate ┌─────────────┴─┐ │             │ tap_sel[15:0]
 │ │ ptat_source  ├───►│  error_amp   ├─────►│ pass_device   │ │     ┌───────┴───────┐
 │ └──────┬───────┘    │ inn      inp │      └──────┬────────┘ │     │ level_shifter │ x16
 │        │ iptat      └──┬────────┬──┘             │ vout     │     └───────┬───────┘
 │        │ (sink)   vctat│        │sense           ├──────────┼──┐          │ tap_on[15:0]
 │        │        ┌──────┴─────┐  │                │ fb       │  │          │ (VDD levels)
 │        │        │  ctat_gen  │◄─┼────────────────┘ (strap)  │  │          │
 │        │        │ (from fb)  │  │                           │  │          │
 │        │        └────────────┘  │                           │  │          │
 │        │  force ┌───────────────┴──────────────────┐  taps  │  │          │
 │        └───────►│ trim_ladder   fb-R2-taps-R1-VSS  │◄───────┼──┼──────────┘
 │                 └──────────────────────────────────┘        │  │
 └─────────────────────────────────────────────────────────────┘  ├──────── VOUT
                                                                  │
                                                          ┌───────┴─────┐
                                                          │ output_cap  │ 200 pF
                                                          └─────────────┘
```

In the product vout and fb are one net, joined by a short strap where the two pins sit side by side at the core's output edge. The loop benches instantiate cuneo_rail_open, which keeps them apart, and place the loop probe between them.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.6 to 3.6 V | Main supply |
| DVDD | supply | 1.08 to 1.32 V | Supply of the trim inputs and the trim logic |
| VSS | ground | 0 V | Ground and substrate |
| VOUT | output | 1.20 V, 0 to 5 mA | Regulated output with 200 pF on chip. At most 100 pF of external capacitance may be added. |
| TRIM[3:0] | input | DVDD | Trim code. Code 8 is the default. Each code moves VOUT by about 17 to 18 mV. |
| RST_N | input | DVDD | Low holds code 8 whatever TRIM is. DVDD absent gives code 8 too. |

## Results

Every figure below comes from the CI sign-off, `.ci/run` on a clean clone of commit 1aa2728 with an empty HOME (`signoff run signoff/cuneo_rail.toml` and `signoff run signoff/rail_core.toml`). The corners are tt (3.3 V, 27 C), ss_cold (ss, 1.6 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 3.6 V, 105 C, bcs). A single figure is the worst over the codes, loads and supplies that the row runs at that corner, and a range gives the least and the greatest. The view says what the core was simulated as. The extracted core is rail_core from the drawn layout, and the schematic is rail_core_schematic. The output capacitor, the level shifters and the trim logic are their schematics in every row.

| Row | Limit | View | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Output trimmed at the corner, 0 and 5 mA | 1.170 to 1.230 V | extracted | 1.1954 to 1.1993 V | 1.2047 to 1.2123 V | 1.1993 to 1.2040 V |
| Output after one trim at 27 C and 3.3 V, held over -40 to 105 C, 1.6 to 3.6 V, 0 to 5 mA, mean - 3 sigma of 20 samples | at least 1.170 V | extracted | 1.1758 V | 1.1769 V | 1.1788 V |
| The same, mean + 3 sigma | at most 1.230 V | extracted | 1.2186 V | 1.2229 V | 1.2198 V |
| Trim step, each code from a power-up | 12 to 20 mV | extracted | 16.90 to 17.99 mV | 16.80 to 17.90 mV | 17.00 to 18.07 mV |
| Trim step, codes stepped while the part runs | 12 to 20 mV | extracted | 16.90 to 17.99 mV | 16.80 to 17.90 mV | 17.00 to 18.07 mV |
| Trim span below and above code 8 | at least 10 % | extracted | 11.53 / 10.39 % | 11.58 / 10.42 % | 11.60 / 10.35 % |
| PSRR at 100 kHz, 5 mA, 1.8 to 3.6 V | at least 20 dB | extracted | 25.89 dB | 25.07 dB | 26.68 dB |
| Load step 0.5 to 5 mA, undershoot | at most 100 mV | extracted | 30.39 mV | 31.19 mV | 33.69 mV |
| Load step, settling to 0.1 % | at most 10 us | extracted | 3.21 us | 3.85 us | 2.49 us |
| Output at 1.6 V against 3.3 V, 5 mA | at most 1 % | extracted | | 0.434 % | |
| Phase margin at 0, 0.1 and 5 mA, codes 0, 8 and 15, 0 and 100 pF external | at least 45 degrees | extracted | 50.04 degrees | 56.08 degrees | 47.07 degrees |
| The same | at least 45 degrees | schematic | 50.03 degrees | 56.05 degrees | 47.07 degrees |
| Start-up from a 10 us ramp and from a dip, settling to 1 %, 0 and 5 mA, 0 and 100 pF | at most 100 us | extracted | 7.30 us | 29.13 us | 0.83 us |
| Start-up overshoot, first ramp and dip recovery | at most 5 % | extracted | 2.68 % | 0.88 % | 2.34 % |
| Start-up, output at the end of each record against the operating point | at most 1 % | extracted | 0.0001 % | 0.0003 % | 0.0004 % |
| Line step, deviation after each supply edge, 0.1 and 5 mA, 0 and 100 pF | at most 100 mV | extracted | 101.4 mV (not met) | 164.1 mV (not met) | 72.3 mV |
| Line step, settling to 1 % from the start of each edge | at most 100 us | extracted | 11.08 us | 11.26 us | 10.48 us |
| Start-up of the PTAT source and CTAT generator | at most 100 us | schematic of the two blocks | 1.73 us | 2.17 us | 1.23 us |
| Temperature coefficient after trim, box method | at most 150 ppm/C (stretch 100) | schematic | 2.9 ppm/C | | |
| Quiescent current, no load | at most 120 uA | schematic | 95.0 uA | | |
| Output noise, 10 Hz to 100 kHz (stretch) | at most 80 uVrms | extracted | 156.2 uVrms (not met) | | |
| Core alone, tap 8, 5 mA and 200 pF | 1.170 to 1.230 V | extracted | 1.1954 V | 1.1869 V | 1.1993 V |
| Farthest N+ outside a well from a substrate tie | at most 20 um | drawn layout | 11.1 um | | |
| Spacings beside wide metal below the rule | 0 | drawn layout | 0 | | |

The line step misses on the falling 1 us edge (2.85 to 2.35 V) at 0.1 mA, at ss_cold with and without 100 pF and at tt with 100 pF, because a falling supply can only take away the pull-up's own current while the Miller capacitance needs more to follow 0.5 V/us. The noise stretch row is not met, and the largest contributors are the PTAT source's PMOS mirror and its degeneration resistors (doc/design_notes.md, Noise ranking). The kit's mismatch library gives the CTAT generator's pnpMPA no device mismatch, so the mismatch samples of the accuracy rows carry no spread from the emitter. The Verilog-A model, the logic bench and the flow of the trim logic are not built yet. Each of these stands in signoff/pending with its reason, and CI prints that list. The sign-off of the whole IP therefore ends with SIGNOFF OPEN, 24 of 31 items passed, and the drawn core's own sign-off ends with SIGNOFF PASS.

The start-up and the loop were also run with 20 mismatch samples at ss_cold outside CI (doc/mismatch.md), and each block's shortest bench at the crossings of the specification's ranges (doc/crossings.md).

## Getting started

The project needs the tools of this machine image: ngspice 45, xschem, Yosys with read_slang, KLayout with its Python module, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, and the project is not signed off while it does.

Run the whole IP at the typical corner. This sets up build/venv (numpy, scipy, pytest, matplotlib), netlists the cells, synthesises the trim logic and draws the core, then prints the chosen code and VOUT at 0 and 5 mA:

    make run

Run the tests (this also does the set-up and the build):

    make check

Then run the sign-off on every configuration, as CI does:

    signoff run signoff/rail_core.toml
    signoff run signoff/cuneo_rail.toml

To run one bench at one corner while you work, use `signoff sim signoff/cuneo_rail.toml BENCH --corner tt`. `--schematic` simulates the core's schematic in place of its extraction.

`.ci/run` installs what the build uses, calls `make check`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. On 8 cores the whole run took 1332 s (22 minutes) on a clean clone of 1aa2728 with an empty HOME. The set-up, build and tests took 31 s, the sign-off of the whole IP 1280 s and that of the drawn core 21 s. Most of the time goes into the accuracy bench's 60 mismatch runs.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | The seven leaf cells as xschem schematics, and the xschemrc |
| spice/ | rail_core (the core's level, with estimated wire loads for its schematic) and cuneo_rail (the whole IP, and cuneo_rail_open with vout and fb apart) |
| layout/ | The KLayout script that draws rail_core from the kit's PCells (rail_core.py, with one part file each for the references, the ladder and pass device, and the amplifier), the layout rules check (rules.py) and the picture script |
| rtl/ | trim_decoder in SystemVerilog, its Yosys script and the netlist-to-SPICE converter |
| benches/ | The benches that signoff runs, the crossing corners (crossings.toml), the DVDD-loss bench (dvdd_loss.py), and design runs in benches/design/ (alpha.sp for the threshold slope, ctat.toml for the CTAT generator alone over temperature and feed, trim_edge.py for one trim edge at four time steps, headroom.py for the operating point of every core transistor) |
| measure/ | Settling, overshoot, phase margin, box-method TC, PSRR, trim and operating-point figures |
| tests/ | Tests of measure/ and of the layout rules, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The configurations, the locked limits and signoff/pending |
| doc/ | The design review table, the design notes, the crossing runs, the mismatch runs and the layout picture |

The leaf schematics were typed out as xschem files by short scripts during the design runs, and have been edited as schematic files since, so they are the sources. xschem/trim_ladder.sch is the exception: it is generated by xschem/trim_ladder_gen.py from the design point and says so. `make netlist` writes each cell's SPICE netlist under build/xschem/. The kit's sg13_hv subcircuits compute every MOS's junction areas and perimeters from w, l and ng when none is given, so the netlists are simulated with junction areas. spice/cuneo_rail.spice was typed once by a shell loop and is maintained by hand since. The decoder's SPICE is generated at build time by rtl/netlist_to_spice.py from Yosys' netlist of sg13g2 standard cells.

## Layout

`make layout` runs layout/rail_core.py, which places the kit's PCells and joins them with explicit paths, and writes build/gds/rail_core.gds. No GDS is committed. The ladder's R1 and R2 units are interleaved common-centroid with dummies at the ends, the PTAT pair is common-centroid with its single unit at the centre of its eight, and the amplifier's input pair and mirrors are each drawn as A B B A rows. `signoff run signoff/rail_core.toml` runs the kit's DRC, LVS against the leaf netlists and rail_core's level without wire loads (build/lvs/rail_core.spice), and extraction, and then the core's own bench on the extracted netlist. layout/rules.py checks the substrate-tie distance and the wide-metal spacing on the drawn GDS.

![rail_core layout](doc/rail_core_layout.png)

The core measures 336 by 266 um (89,258 um² from signoff's LVS). In the CI sign-off the kit's DRC gives zero errors, LVS matches, and the extraction feeds every row of the whole IP that the specification judges on the extracted layout.

## How the benches work

A DC solve of the whole IP often leaves the working branch at the start-up paths, so every bench that needs an operating point first simulates a power-up of the same circuit and seeds the solve with its final node voltages, the trim logic and level shifters included (benches/poweron.py). A power-up that Gear integration stops at 200 ns steps is run once more at 50 ns, and the log says so. Every bench that reads an operating point (psrr, noise, loop, iq) prints VOUT and the load current there and fails unless VOUT is within 1 % of the output at the end of its own power-up with the load's whole current flowing (measure/operating.py).

Each trim code needs its own power-up for the locked trim rows, because a DC solve seldom flips the level shifters' latches. The trim bench therefore applies each code before the supply comes up, as strapped pins are, and reads VOUT at the end of the power-up. The trim_stepped bench drives the codes from 0 to 15 through the pins while the part runs, as a tester does, and reads each code's settled output. The trim search starts at code 8, jumps by the nominal step and walks until the nearest code tried has both neighbours tried. The accuracy, regulation and TC benches then hold that code and read VOUT from one transient for each temperature, which powers up at 3.6 V, steps the supply down to 3.3 and 1.6 V and the load between 0 and 5 mA, and fails if VOUT still moves by more than 0.1 mV at the end of a dwell. The startup bench powers up from a 10 us ramp and recovers from a dip to 1.0 V at code 8 with RST_N low, at 0 and 5 mA with 0 and 100 pF, and at codes 15 and 0 strapped on the pins with RST_N high, at no load, where those codes overshoot most after the dip. Supply steps in both directions are the line_step bench's matter. It holds the output at 1.6 V with its load, fails unless VOUT is within 1 % of its operating point before the first edge, then steps the supply to 3.6 V and back in 10 us and from 2.35 to 2.85 V and back in 1 us. The VCO load is a current that falls away below 0.3 V, and its decoupling is the external capacitance. VDD and DVDD each have their pad and 10 pF of local decoupling.

The loop gain is measured by Middlebrook's double injection in cuneo_rail_open, between the pass device's drain (vout) and the feedback input (fb). The loop bench runs on the extracted core, and loop_schematic runs the same deck on the core's schematic for phase_margin_schematic. The tc and iq rows are judged on the schematic too, so those benches take rail_core_schematic, a copy of the core's schematic under its own name that the Makefile writes, while the other benches of the whole IP take the extracted rail_core.

Noise is estimated with .noise at 5 mA from 10 Hz to 100 kHz. ngspice has no periodic noise analysis, and the trim logic is static in use. ngspice's per-instance totals are wrong for the kit's compiled devices, so the bench ranks every device by the root-sum-square of its own noise sources and fails unless the ranking adds up to the total.
