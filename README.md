# cuneo-rail

cuneo-rail is a buffered 1.20 V reference on IHP SG13G2 for the synthesizer supply of a low-power radio. It sources 0 to 5 mA straight into a VCO and divider from a 1.6 to 3.6 V supply over -40 to 105 C, so that no LDO is needed behind a bandgap. One closed loop sets the output as

    Vout = (1 + R2/R1)·VCTAT + R2·IPTAT

where a threshold-referenced CTAT generator (0.710 of the gate-source voltage of an hv NMOS diode in weak inversion), supplied from the output, holds the error amplifier's inverting input, and a weak-inversion PTAT source sinks its current at the selected ladder tap and also biases the amplifier. A diode-connected NMOS on that tap adds a current that grows exponentially with temperature and takes out most of the output's curvature. R1‖R2 sets the temperature coefficient and R2 the level. A 4-bit trim moves the tap along one resistor string in graded steps: 13.4 mV from code 4 to code 8 and 15 mV from code 11 to code 12, where most slow and fast parts land, and up to 19 mV elsewhere. The error amplifier is a current-mirror OTA with a push-pull output referenced to VDD, Miller-compensated across a PMOS pass device, with a 200 pF on-chip output capacitor. The technique follows the buffered PTAT-plus-CTAT reference letter (section "Proposed architecture").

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
| TRIM[3:0] | input | DVDD | Trim code. Code 8 is the default. Each code moves VOUT by 13 to 19.4 mV. |
| RST_N | input | DVDD | Low holds code 8 whatever TRIM is. DVDD absent gives code 8 too. |

## Results

The datasheet (doc/datasheet.md) is the user's guide to the IP, with its plots. The tables below are generated from the last CI sign-off by scripts/datasheet_table.py, which writes the same tables into the datasheet. The corners are tt (3.3 V, 27 C), ss_cold (ss, 1.6 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 3.6 V, 105 C, bcs). The two rows of the loop at -40 C run ff_hot's models and supply at -40 C, so their figures stand in the ff_hot column. The view says what the core was simulated as. "extracted" is rail_core, which signoff extracts from the drawn layout with Magic (the header of the run's netlists/rail_core.spice says so), and "schematic" is rail_core_schematic. The output capacitor, the level shifters and the trim logic are their schematics in every row. Note that signoff's own table (spec/table.md of the run) words every simulated row as met or missed "on the schematic", whichever core the bench takes, so the view here is taken from the bench's cells instead.

<!-- results of cuneo_rail: generated by scripts/datasheet_table.py, do not edit by hand -->

Every figure in this table comes from the CI sign-off, `.ci/run` on a clean clone of commit bb96605 with an empty HOME (`signoff run signoff/cuneo_rail.toml`). A figure is the worst at its corner over the codes, loads, supplies and samples that the row runs, the one nearest its limit.

| Row | Limit | View | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Output, lowest, after one trim at 27 C; -40 to 105 C, 0 to 5 mA, mean - 3 sigma | at least 1.17 V | extracted | 1.1746 | 1.1731 | 1.1735 | met |
| Output, highest, after one trim at 27 C; -40 to 105 C, 0 to 5 mA, mean + 3 sigma | at most 1.23 V | extracted | 1.2194 | 1.2151 | 1.221 | met |
| Output trimmed to the nearest code, 0 and 5 mA, typical corner | 1.17 to 1.23 V | extracted | 1.1963 |  |  | met |
| Output trimmed to the nearest code, 0 and 5 mA, every corner | 1.17 to 1.23 V | extracted | 1.1963 | 1.2079 | 1.2025 | met |
| Output step between adjacent trim codes | 12 to 20 mV | extracted | 19 | 19.41 | 18.77 | met |
| Output range below the default code | at least 10 % | extracted | 10.477 | 10.186 | 10.945 | met |
| Output range above the default code | at least 10 % | extracted | 10.707 | 10.544 | 10.988 | met |
| PSRR at 100 kHz, 5 mA load, supply 1.8 to 3.6 V | at least 20 dB | extracted | 26.163 | 25.519 | 26.414 | met |
| Undershoot for a 0.5 to 5 mA load step with 2 us edges | at most 100 mV | extracted | 34.034 | 32.965 | 38.619 | met |
| Settling to 0.1 % after each edge of the 0.5 to 5 mA load step | at most 10 us | extracted | 3.038 | 3.376 | 2.746 | met |
| Output at 1.6 V against 3.3 V supply, 5 mA load, slow and cold | at most 1 % | extracted |  | 0.2935 |  | met |
| Loop phase margin at 0, 0.1 and 5 mA, extracted core | at least 45 deg | extracted | 49.546 | 52.821 | 52.473 | met |
| Loop phase margin at 0, 0.1 and 5 mA, schematic | at least 45 deg | schematic | 49.458 | 53.247 | 52.432 | met |
| Settling to 1 % after a 10 us supply ramp, from the end of the ramp | at most 100 us | extracted | 8.976 | 32.982 | 1.032 | met |
| Overshoot of the final output after a 10 us supply ramp | at most 5 % | extracted | 2.679 | 1.044 | 2.847 | met |
| Latest settling to 1 % of a self-biased block after a 10 us supply ramp | at most 100 us | schematic of the two blocks | 1.737 | 2.0932 | 1.2327 | met |
| Temperature coefficient after trim, box method, -40 to 105 C, schematic | at most 150 ppm/C | schematic | 33.703 |  |  | met |
| Temperature coefficient after trim, stretch goal | at most 100 ppm/C | schematic | 33.703 |  |  | met (stretch) |
| Quiescent current from both supplies, no load, schematic | at most 120 uA | schematic | 95.984 |  |  | met |
| Output noise, 10 Hz to 100 kHz, estimated with .noise | at most 80 uVrms | extracted | 153.99 |  |  | missed (stretch) |
| Model against transistors, output over -40 to 105 C | at most 3 mV | model against extracted | 0.653 | 0.1749 | 2.3548 | met |
| Failures of the self-checking logic bench | at most 0 | RTL and gate netlist | 0 |  |  | met |
| Unknown outputs after reset in Icarus | at most 0 | RTL and gate netlist | 0 |  |  | met |
| Violations after routing the trim logic | at most 0 | routed layout | 0 |  |  | met |
| Worst setup slack, slow corner, 5 % derate | at least 0 ns | routed layout | 10.951 |  |  | met |
| Worst hold slack, fast corner, 5 % derate | at least 0 ns | routed layout | 8.1759 |  |  | met |
| Farthest part of N+ outside a well from a substrate tie (LU.b) | at most 20 um | drawn layout | 11.25 |  |  | met |
| Spacings beside wide Metal1 to Metal5 and TopMetal2 lines below the rule | at most 0 | drawn layout | 0 |  |  | met |
| Output at the end of each start-up record against the regulated operating point | at most 1 % | extracted | 0.0003 | 0.0003 | 0.0004 | met |
| Each self-biased block's output at the end of its record against its operating point | at most 1 % | schematic of the two blocks | 0.00013045 | 0.00010621 | 0.0068706 | met |
| Largest deviation of the output from its settled value after a supply edge (1.6 to 3.6 V and back in 10 us, 2.35 to 2.85 V and back in 1 us), 0.1 and 5 mA, 0 and 100 pF | at most 100 mV | extracted | 112.79 | 173.08 | 82.426 | missed, open |
| Settling to 1 % after each supply edge, from the start of the edge | at most 100 us | extracted | 11.198 | 11.274 | 11.088 | met |
| Loop phase margin at 0, 0.1 and 5 mA, extracted core, ff at -40 C and 3.6 V | at least 45 deg | extracted |  |  | 46.077 | met |
| Loop phase margin at 0, 0.1 and 5 mA, schematic, ff at -40 C and 3.6 V | at least 45 deg | schematic |  |  | 46.329 | met |
| Output step between adjacent codes, the codes changed one after another while the part runs | 12 to 20 mV | extracted | 19 | 19.41 | 18.77 | met |

<!-- end of the generated results of cuneo_rail -->

<!-- results of rail_core: generated by scripts/datasheet_table.py, do not edit by hand -->

Every figure in this table comes from the CI sign-off, `.ci/run` on a clean clone of commit bb96605 with an empty HOME (`signoff run signoff/rail_core.toml`). A figure is the worst at its corner over the codes, loads, supplies and samples that the row runs, the one nearest its limit.

| Row | Limit | View | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Output of the core alone after power-up, tap 8 selected, 200 pF and 5 mA on the output | 1.17 to 1.23 V | extracted | 1.1963 | 1.2452 | 1.1426 | missed, open |

<!-- end of the generated results of rail_core -->

The sign-off of the whole IP ends with SIGNOFF OPEN, because one row stands in signoff/pending: the output's deviation after a supply edge misses its 100 mV on the falling 1 us edge (2.85 to 2.35 V) at 0.1 mA, with 173.1 mV at ss_cold and 112.8 mV at tt with 100 pF external. A falling supply can only take away the pull-up's own current while the Miller capacitance needs more to follow 0.5 V/us. The amplifier's longer NMOS mirrors, taken for the accuracy after trim, made that edge worse (164.1 mV at ss_cold before). Its three recorded attempts are in doc/attempts/, which the row's out_of_reach lists, and the amplifier's large-signal drive is the next work on it. The drawn core's own sign-off ends with SIGNOFF OPEN as well. Its row core_function holds the untrimmed output at tap 8, which moves with the threshold's process shift, and it is missed at ss_cold and ff_hot. It stands in signoff/pending with three recorded attempts (doc/attempts/core_function_*.md), while every accuracy row after one trim is met. The noise stretch row is not met (an estimate from .noise), and the largest contributors are the PTAT source's PMOS mirror and its degeneration resistors (doc/design_notes.md, Noise ranking). The 0.9 V second output level is later work and stands in signoff/pending too. All four planted faults (a substrate tie left out, the Miller capacitance halved, one PTAT unit left open in the schematic, and the reset polarity of the decoder turned round) are caught.

## Getting started

The project needs the tools of this machine image: ngspice 45, OpenVAF, xschem, Yosys with read_slang, Icarus Verilog 13 (/usr/local/bin/iverilog), OpenROAD and its flow scripts, KLayout with its Python module, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, and the project is not signed off while it does.

Run the whole IP at the typical corner. This sets up build/venv (numpy, scipy, pytest, matplotlib), netlists the cells, synthesises the trim logic and draws the core, then prints the chosen code and VOUT at 0 and 5 mA:

    make run

Run the tests (this also does the set-up and the build):

    make check

Then run the sign-off on every configuration, as CI does:

    signoff run signoff/rail_core.toml
    signoff run signoff/cuneo_rail.toml

To run one bench at one corner while you work, use `signoff sim signoff/cuneo_rail.toml BENCH --corner tt`. `--schematic` simulates the core's schematic in place of its extraction. This works from a plain shell once `make run` (or `make setup all`) has built the project, and build/venv need not be on your PATH. signoff starts a command bench with bash in the project's root and passes on the environment of your shell, so every command bench in signoff/cuneo_rail.toml and benches/crossings.toml calls build/venv/bin/python3 by that relative path. A bench run before `make setup` fails at once, because that interpreter is missing. For example:

    signoff sim signoff/cuneo_rail.toml model --corner tt -j 1 --out build/run/model

`.ci/run` installs what the build uses, calls `make check`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. On 8 cores the whole run took 3014 s on a clean clone of bb96605 with an empty HOME: 57 s for the set-up, build and tests, 2915 s for the sign-off of the whole IP (2584 s of rows and 330 s of the four planted faults) and 42 s for that of the drawn core. Most of the time goes into the accuracy bench's 60 mismatch runs, each of about 150 to 240 s in that run. The same configuration took 1797 s on a clean clone of 6270e96 in an earlier session, before the two rows of the loop at -40 C, whose six runs took 639 s of one core's time. Run side by side on this machine, two trimmed samples at tt took 189 s on e47e074, whose circuit is that of 6270e96, and 194 s on bb96605 (`signoff sim signoff/cuneo_rail.toml trimmed --corner tt --samples 2 -j 2`), so the change to the circuit does not slow the runs, and the rest of the difference lies in the machine that ran them. A second run, on a clean clone of 55afb2a, whose changes after bb96605 are documents, a comment and the layout script's reading of the schematic (the same GDS), took 2708 s and printed the same 386 figures. Both runs are well over the 30 minutes that CI aims at.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | The seven leaf cells as xschem schematics, and the xschemrc |
| spice/ | rail_core (the core's level, with estimated wire loads for its schematic) and cuneo_rail (the whole IP, and cuneo_rail_open with vout and fb apart) |
| layout/ | The KLayout script that draws rail_core from the kit's PCells (rail_core.py, with one part file each for the references, the ladder and pass device, and the amplifier), the layout rules check (rules.py) and the picture script |
| rtl/ | trim_decoder in SystemVerilog, its Yosys script and the netlist-to-SPICE converter |
| benches/ | The benches that signoff runs, the trim logic's testbench and reset test (benches/logic/), the crossing corners (crossings.toml), the DVDD-loss bench (dvdd_loss.py), and design runs in benches/design/ (alpha.sp for the threshold slope, ctat.toml for the CTAT generator alone over temperature and feed, trim_edge.py for one trim edge at four time steps, headroom.py for the operating point of every core transistor) |
| measure/ | Settling, overshoot, phase margin, box-method TC, PSRR, trim and operating-point figures |
| model/ | The Verilog-A model (cuneo_rail.va), its model card (cuneo_rail.spice), its parameter fit (fit.py), the long records on the model (records.py) and the typical parameter set (typical.params, generated by `make model_typical`) |
| flow/ | The OpenROAD flow of the trim decoder: its configuration, its constraints and the script that runs it and reads the figures |
| scripts/ | The set-up, and the scripts that write the results tables and the datasheet's plots from a sign-off run |
| tests/ | Tests of measure/, of the model's fit and pins, of the layout rules and of the product netlists' device list, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | The configurations, the locked limits and signoff/pending |
| doc/ | The datasheet and its plots, the design review table, the design notes, the crossing runs, the mismatch runs, the model records and the layout picture |

The leaf schematics were typed out as xschem files by short scripts during the design runs, and have been edited as schematic files since, so they are the sources. xschem/trim_ladder.sch is the exception: it is generated by xschem/trim_ladder_gen.py from the design point and says so. `make netlist` writes each cell's SPICE netlist under build/xschem/. The kit's sg13_hv subcircuits compute every MOS's junction areas and perimeters from w, l and ng when none is given, so the netlists are simulated with junction areas. spice/cuneo_rail.spice was typed once by a shell loop and is maintained by hand since. The decoder's SPICE is generated at build time by rtl/netlist_to_spice.py from Yosys' netlist of sg13g2 standard cells. The results tables in this file and in the datasheet are generated by scripts/datasheet_table.py from a sign-off run, and the datasheet's transistor plots by scripts/datasheet_plots.py from the waveforms of the same run (`make datasheet RUN_COMMIT=<commit of the run>` after the sign-off).

## Layout

`make layout` runs layout/rail_core.py, which places the kit's PCells and joins them with explicit paths, and writes build/gds/rail_core.gds. No GDS is committed. The ladder's R1 and R2 units are interleaved common-centroid with dummies at the ends, the PTAT pair is common-centroid with its single unit at the centre of its eight, and the amplifier's input pair and mirrors are each drawn as A B B A rows. The CTAT generator's divider is one row of rhigh units with dummies at both ends, its three top units in the middle and its seven bottom units on both sides, and the curvature diode closes the PTAT source's output row. `signoff run signoff/rail_core.toml` runs the kit's DRC, LVS against the leaf netlists and rail_core's level without wire loads (build/lvs/rail_core.spice), and extraction, and then the core's own bench on the extracted netlist. layout/rules.py checks the substrate-tie distance and the wide-metal spacing on the drawn GDS.

![rail_core layout](doc/rail_core_layout.png)

The core measures 336 by 266 um (89,258 um² from signoff's LVS). In the CI sign-off the kit's DRC gives zero errors, LVS matches, and the extraction feeds every row of the whole IP that the specification judges on the extracted layout.

## How the benches work

A DC solve of the whole IP often leaves the working branch at the start-up paths, so every bench that needs an operating point first simulates a power-up of the same circuit and seeds the solve with its final node voltages, the trim logic and level shifters included (benches/poweron.py). A power-up that Gear integration stops at 200 ns steps is run once more at 50 ns, and the log says so. Every bench that reads an operating point (psrr, noise, loop, iq) prints VOUT and the load current there and fails unless VOUT is within 1 % of the output at the end of its own power-up with the load's whole current flowing (measure/operating.py).

Each trim code needs its own power-up for the locked trim rows, because a DC solve seldom flips the level shifters' latches. The trim bench therefore applies each code before the supply comes up, as strapped pins are, and reads VOUT at the end of the power-up. The trim_stepped bench drives the codes from 0 to 15 through the pins while the part runs, as a tester does, and reads each code's settled output. The trim search starts at code 8, jumps by the nominal step and walks until the nearest code tried has both neighbours tried. The accuracy, regulation and TC benches then hold that code and read VOUT from one transient for each temperature, which powers up at 3.6 V, steps the supply down to 3.3 and 1.6 V and the load between 0 and 5 mA, and fails if VOUT still moves by more than 0.1 mV at the end of a dwell. Supply steps in both directions are the line_step bench's matter. It holds the output at 1.6 V with its load, fails unless VOUT is within 1 % of its operating point before the first edge, then steps the supply to 3.6 V and back in 10 us and from 2.35 to 2.85 V and back in 1 us. The VCO load is a current that falls away below 0.3 V, and its decoupling is the external capacitance. VDD and DVDD each have their pad and 10 pF of local decoupling.

The loop gain is measured by Middlebrook's double injection in cuneo_rail_open, between the pass device's drain (vout) and the feedback input (fb). The loop bench runs on the extracted core, and loop_schematic runs the same deck on the core's schematic for phase_margin_schematic. The project's rows phase_margin_ff_cold and phase_margin_schematic_ff_cold run both benches once more at ff_hot's corner at -40 C, where the loop crosses highest. The tc and iq rows are judged on the schematic too, so those benches take rail_core_schematic, a copy of the core's schematic under its own name that the Makefile writes, while the other benches of the whole IP take the extracted rail_core.

Noise is estimated with .noise at 5 mA from 10 Hz to 100 kHz. ngspice has no periodic noise analysis, and the trim logic is static in use. ngspice's per-instance totals are wrong for the kit's compiled devices, so the bench ranks every device by the root-sum-square of its own noise sources and fails unless the ranking adds up to the total.

The trim logic is simulated in Icarus by benches/logic_bench.py, which `make logic_bench` also runs. Its testbench walks the 16 codes with RST_N high and then low, and after each settling delay compares tap_sel with a reference model of its own and, in reset, with the all-low code 8. The reset test starts with every input unknown, pulls RST_N low and counts the outputs that read X or Z. Both run on the RTL and on Yosys' netlist of kit cells with the kit's Verilog models, and the script prints failures and reset_unknowns summed over the two. The netlist run matters for the reset test, because a write at an unknown index is dropped in the RTL's simulation, which then shows no X where the gates do. `signoff sim signoff/cuneo_rail.toml logic_bench --corner tt` gives 0 failures and 0 unknown outputs.

flow/run.py takes the decoder through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME, platform ihp-sg13g2) into build/flow, and `make flow` runs it too. The RTL is read through Yosys' slang front end, the die is 100 by 100 um with a 60 um core, so that the stock power grid fits, and the flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries of the kit with CORNERS = slow fast and a fixed seed. The decoder has no clock, so flow/trim_decoder.sdc times the paths from trim and rst_n to tap_sel against a virtual clock of 20 ns with 4 ns of input and output delay, because the pins are set once and held. The script then reads the routed database in OpenROAD with one library loaded at a time, the parasitics that the flow extracted from the routing and a 5 % derate (0.95 early, 1.05 late), and prints the worst setup slack at the slow library, the worst hold slack at the fast one, and the detailed router's violation count, which it checks against the entries of the router's report. A missing report or an unreadable figure makes it fail. One run takes about 40 s on 2 cores. The flow's `make lvs` fails as installed and is not used. The flow's `make drc`, run once outside CI, listed only die-wide density and fill rules (15 items), which a block this small can't meet without fill.

## Behavioural model

model/cuneo_rail.va is a Verilog-A module, cuneo_rail_model, with the IP's pins in the order of the cuneo_rail subcircuit. It follows the design's equation,

    VOUT = (1 + R2/R1)·(VCTAT(T) + offset) + R2(T)·IPTAT(T, VDD) - rout·ILOAD

where VCTAT and IPTAT are cubics in temperature about 27 C, VCTAT moves with its feed from the output, R2 and R1 are those of the selected tap with a common quadratic drift, and the set point has a supply term. The regulation around that set point is one loop, whose amplifier has a single pole (fout, where the output impedance starts to rise) and whose open-loop output resistance (ropen) works into the 200 pF output capacitor. The loop's DC gain follows from ropen and rout, so that the closed-loop output resistance is rout at every load. The supply reaches the output in two ways: through the set point, by supply_slope at DC and by a further share (ripple) above the PSRR pole (fpsrr), and ahead of the loop at the pass device (feedthrough), which the amplifier takes out below its pole, so that the set point alone gives the DC line at every load. The TRIM and RST_N pins are read at DVDD/2 through a 20 mV wide tanh, and RST_N low or DVDD below 0.5 V gives code 8, as in the IP. VDD draws the load current and iq. The model uses continuous-time constructs only, because OpenVAF compiles cross, timer, transition, idtmod and absdelay and gets them wrong.

The loop follows the load. The pass device carries the load and the bleed (the IP's own draw from VOUT, taken as 65 uA), and its gm goes as that current to the power gm_exponent, so that ropen is 1/gm and the output pole moves with it. The fitted ropen, fout and ripple hold at reference_load (5 mA), and fout and ripple follow the same current by pole_exponent and ripple_exponent. The amplifier drives the pass device's own voltage at its present current, and its gain, which is the loop gain that gives rout at that current, acts on the error beyond a fall of rout per ampere. The DC output therefore still falls by exactly rout per ampere, and no DC figure depends on these terms. With the default exponents of 0 the loop does not move with load.

`make model` (part of `make all`) compiles it with OpenVAF into build/model/cuneo_rail.osdi. model/cuneo_rail.spice holds the model card, whose values are .param lines named rail_<parameter>, and the subcircuit cuneo_rail_va with the IP's pins. One compiled model serves every corner, and each corner has its own parameter set. To use it, load the library in the deck's control block and include a parameter set before the card:

    .include cuneo_rail_tt.params
    .include model/cuneo_rail.spice
    Xrail vdd dvdd 0 vout trim_3 trim_2 trim_1 trim_0 rst_n cuneo_rail_va
    .control
    pre_osdi build/model/cuneo_rail.osdi
    ...

Only the model bench's own decks load the library, so that no other bench depends on the model compiling.

### Parameter fit

The model bench (`signoff sim signoff/cuneo_rail.toml model --corner tt`, benches/model.py) fits the parameters at the corner that signoff gives and writes them to its run folder as cuneo_rail_<corner>.params. Only the typical set is committed (see Model records).

| Parameters | Source |
|---|---|
| vctat_0 to vctat_3 | ctat_gen fed at 1.2 V and loaded by an amplifier input gate, -40 to 105 C in 5 C steps, cubic by least squares |
| feed_slope | The same at 1.1 V feed, mean slope over temperature |
| iptat_0 to iptat_3 | ptat_source with its amplifier bias diode, at the corner's supply, sinking through a copy of the force switch from VCTAT of a ctat_gen fed at the whole IP's output at 2.5 mA, because the curvature diode's current follows the force line's voltage |
| iptat_supply | The same 0.2 V higher (lower at 3.6 V), mean relative slope |
| r2_0 to r2_15, r1_0 to r1_15 | trim_ladder at each code with 1.2 V across it, from its current and tap voltage, at 27 C |
| ladder_1, ladder_2 | R2 of code 8 over temperature, quadratic, relative to 27 C |
| rout | Whole IP at the corner's temperature and supply, code 8, output at 2.5 and 5 mA |
| offset | What the block equation misses of the whole IP's output at 2.5 and 5 mA, referred to the amplifier's input and taken where that line meets no load |
| supply_slope | Whole IP at 2.5 mA and the two supplies of iptat_supply, less the part that IPTAT already gives |
| ropen, fout | Output impedance of the whole IP at 5 mA from 10 Hz to 10 MHz, fitted in dB from several starts at the curve's own level at 10 Hz, then fout moved so that the loop's gain-bandwidth is kept with rout |
| reference_load, bleed | Fixed at 5 mA, the load of the first AC run, and 65 uA, the output bleed (58 uA) and the ladder |
| gm_exponent, pole_exponent | The same at 0.1 mA, from a second power-up and AC run at that load, and the power law through the two loads with 65 uA of bleed |
| ripple, fpsrr, feedthrough, ripple_exponent | Ripple from VDD to VOUT in the same AC runs (the deck of the psrr bench, seeded from a power-up at each load, then a current into VOUT), fitted in dB at both loads together with each load's loop, a ripple share for each load and one PSRR pole and feedthrough |
| iq | Whole IP's supply current at no load |

Every block run is checked for a working operating point (VCTAT 0.2 to 0.6 V, IPTAT 1 to 20 uA, the amplifier bias 1 to 50 uA, a ladder current and a tap between its ends), and every whole-IP point must regulate and settle to 0.1 mV. The whole-IP terms come from one transient, which powers up and steps the supply and the load as the trim benches do.

At no load the whole IP lies 0.72, 0.00 and 1.50 mV above the line through 2.5 and 5 mA, so the model's output at no load is that much low, because the model carries one output resistance. The offset is taken at the corner's temperature, where the model therefore meets the transistors, and the figure below shows how well the block runs carry the output over temperature. The values below are from the model bench of the CI sign-off of bb96605, in the order tt, ss_cold, ff_hot.

The pass device's gm goes as its current to 0.528, 0.569 and 0.531, close to the square law, and the loop pole as the current to 1.103, 0.950 and 1.128. At no load the open-loop output is then 751.6, 696.1 and 803.8 ohm, an output pole of 1.06, 1.14 and 0.99 MHz. The bleed is taken as 65 uA at every corner. It sets how the model reaches no load, not the fit at the two loads. From 10 kHz to 10 MHz the output impedance fit is within 1.87, 1.67 and 1.21 dB at 5 mA and within 0.57, 1.24 and 1.16 dB at 0.1 mA. Below the loop pole the model's output impedance is rout at every load, while the transistors give 1.476, 1.486 and 2.826 ohm at 10 Hz and 0.1 mA, so at light load the model is up to 13.72, 4.87 and 15.77 dB low at low frequency. This is the curvature of the output between 0 and 2.5 mA above, which the DC equation does not carry.

The ripple fit shares the PSRR pole (62.36, 60.99 and 61.85 kHz) and the feedthrough (0.576, 0.583 and 0.539) between the loads, and the ripple share falls with the current as its power 0.472, 0.356 and 2.233. At 5 mA the fit misses the notch that the transistors show near 1 MHz by up to 16.58, 5.94 and 12.57 dB, and at 0.1 mA it is within 5.93, 6.33 and 6.10 dB. PSRR at 100 kHz is 29.92, 24.58 and 30.35 dB in the model against the transistors' 27.66, 23.03 and 28.50 dB at 5 mA, and 23.89, 22.88 and 23.22 dB against 25.34, 24.11 and 25.59 dB at 0.1 mA. The model's DC slope against VDD is the line of the two supplies at every load (-49.37, -51.37 and -45.43 dB). The transistors' small-signal ripple at 10 Hz is -52.67, -38.26 and -43.59 dB at 5 mA and -51.02, -59.68 and -40.61 dB at 0.1 mA, because the DC points are at 2.5 mA and 0.2 V apart and the line itself moves with the load.

Because the loop gain and the pass device's curve follow the current in a transient as well, a 0.5 to 5 mA load step with 2 us edges undershoots by 34.97 mV in the model with the typical set (`make model_records`), against 34.03 mV on the transistors at tt.

### Agreement with the transistors

The bench then compares the compiled model with the whole IP (the extracted rail_core) at code 8 and 2.5 mA, from -40 to 105 C every 15 C and at 105 C. The transistor points come from two DC sweeps in 1 C steps, down and up from the corner's own temperature, seeded by a power-up there, so that each solve starts from its neighbour's. The seeded point must agree within 0.1 mV with the held transient of the whole-IP terms at the same supply and load, or the bench fails. vout_error_mv is the largest difference, and the specification's limit is 3 mV.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vout_error_mv (model against extracted) | 0.65 | 0.17 | 2.35 |
| Model minus transistors at -40 C | -0.43 mV | +0.00 mV | -2.35 mV |
| Model minus transistors at 105 C | +0.65 mV | +0.17 mV | -0.01 mV |

At ff_hot the model's slope is about 0.016 mV/C shallower than the transistors'. The curvature diode's current grows exponentially with the force line's voltage, and the PTAT block's sink sits only within a few millivolts of the IP's own force line, because the amplifier's offset, which holds the tap a millivolt or two away from VCTAT, is not in the block run.

The bench also leaves out each term in turn and prints how far the model's output moves at most over temperature. At 2.5 mA the output resistance is worth 0.760, 2.120 and 1.150 mV (tt, ss_cold, ff_hot), the offset 0.580, 1.090 and 1.470 mV, the CTAT feed from the output 0.870, 5.790 and 7.070 mV, the ladder's drift 8.880, 8.890 and 8.820 mV, and the cubic terms of VCTAT and IPTAT 1.060, 0.760 and 1.150 mV.

### Model records

`make model_typical` runs the model bench at tt and writes its parameter set to model/typical.params, which is generated and committed. `make model_records` (outside CI) then runs the compiled model with that set for the ripple from VDD and the output impedance from 10 Hz to 10 MHz at 0.1 and 5 mA, for the load step of the load_step bench, and for VOUT at every code from -40 to 105 C, and writes doc/model_records.md with its pictures. Those records are model figures and carry the limits above.

### Planted fault

The planted fault tests/faults/unit_left_open.patch leaves one of the eight wide units of the PTAT pair open in the PTAT source's schematic. The block run's IPTAT then falls by about 6.5 % while the drawn core is unchanged, and vout_error_mv becomes 7.38, 14.53 and 12.24 mV.
