# cuneo-rail

cuneo-rail is a buffered 1.20 V reference on IHP SG13G2 for the synthesizer supply of a low-power radio. It sources 0 to 5 mA straight into a VCO and divider from a 1.6 to 3.6 V supply over -40 to 105 C, so that no LDO is needed behind a bandgap. One closed loop sets the output as

    Vout = (1 + R2/R1)·VCTAT + R2·IPTAT

where a CTAT generator referenced to a bipolar emitter, supplied from the output, holds the error amplifier's inverting input, and a weak-inversion PTAT source sinks its current at the selected ladder tap and also biases the amplifier. R1‖R2 sets the temperature coefficient and R2 the level. A 4-bit trim moves the tap along one resistor string in graded steps of about 17.5 mV. The error amplifier is a current-mirror OTA with a push-pull output referenced to VDD, Miller-compensated across a PMOS pass device, with a 200 pF on-chip output capacitor. The technique follows the buffered PTAT-plus-CTAT reference letter (section "Proposed architecture").

```
 VDD 1.6-3.6 V ───┬───────────────────┬──────────────────────┐            DVDD 1.2 V   TRIM[3:0] RST_N
                  │                   │                      │                 │            │
           ┌──────┴──────┐ ib  ┌──────┴───────┐ gate ┌───────┴──────┐   ┌──────┴────────────┴──┐
           │ ptat_source ├────►│  error_amp   ├─────►│ pass_device  │   │ trim_decoder (logic) │
           └──────┬──────┘     │ inn      inp │      └───────┬──────┘   └──────────┬───────────┘
                  │ iptat      └──┬────────┬──┘              │ vout                │ tap_sel[15:0]
                  │ (sink)   vctat│        │sense            │                     │
                  │        ┌──────┴─────┐  │            loop probe         ┌──────┴────────┐
                  │        │  ctat_gen  │◄─┼──── fb ─────────┤              │ level_shifter │ x16
                  │        │ (from fb)  │  │                 ├── VOUT       └──────┬────────┘
                  │        └────────────┘  │         ┌───────┴─────┐               │ tap_on[15:0]
                  │   force   ┌────────────┴─────────┤ output_cap  │               │ (VDD levels)
                  └──────────►│ trim_ladder  fb-R2-taps-R1-VSS   ├◄──────────────────┘
                              └──────────────────────┘  200 pF
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.6 to 3.6 V | Main supply |
| DVDD | supply | 1.08 to 1.32 V | Supply of the trim inputs and the trim logic |
| VSS | ground | 0 V | Ground and substrate |
| VOUT | output | 1.20 V, 0 to 5 mA | Regulated output with 200 pF on chip. At most 100 pF of external capacitance may be added. |
| TRIM[3:0] | input | DVDD | Trim code. Code 8 is the default, each code moves VOUT by about 17.5 mV. |
| RST_N | input | DVDD | Low holds code 8 whatever TRIM is. DVDD absent gives code 8 too. |

## Results

Every figure below was simulated on the schematic netlist with estimated wire loads, because the core is not drawn yet. The corners are tt (3.3 V, 27 C), ss_cold (ss, 1.6 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 3.6 V, 105 C, bcs). A single figure is the worst over the codes, loads and supplies that the row runs at that corner, and a range gives the least and the greatest.

The error amplifier was changed after the last CI sign-off (supply feed-forward, soft start and dropout clamp in place of the rate timer, see doc/design_notes.md). The rows marked (sim) were rerun with the circuit and benches of commit c66bae6, using `signoff sim signoff/cuneo_rail.toml BENCH --corner CORNER`, one bench and corner at a time, with `--at` for the rows that have it. The other rows come from the earlier `signoff run signoff/cuneo_rail.toml`, made by `.ci/run` on clean clones of commits 6f803c7 and bbbf54d with 20 mismatch samples at each corner for the accuracy rows, and were not rerun after the change.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Output trimmed at the corner, 0 and 5 mA (sim) | 1.170 to 1.230 V | 1.1959 to 1.1998 V (code 8) | 1.2049 to 1.2122 V (code 6) | 1.2013 to 1.2065 V (code 12) |
| Output after one trim at 27 C and 3.3 V, held over -40 to 105 C, 1.6 to 3.6 V, 0 to 5 mA, mean - 3 sigma | at least 1.170 V | 1.1691 V (not met) | 1.1647 V (not met) | 1.1711 V |
| The same, mean + 3 sigma | at most 1.230 V | 1.2182 V | 1.2181 V | 1.2213 V |
| Trim step (sim) | 12 to 20 mV | 17.23 to 17.85 mV | 17.73 to 17.94 mV | 16.36 to 17.62 mV |
| Trim span below and above code 8 (sim) | at least 10 % | 11.81 / 10.14 % | 11.51 / 10.02 % | 12.17 / 10.23 % |
| PSRR at 100 kHz, 5 mA, 1.8 to 3.6 V (sim) | at least 20 dB | 25.8 dB | 25.1 dB | 26.5 dB |
| Load step 0.5 to 5 mA, undershoot (sim) | at most 100 mV | 31.3 mV | 31.6 mV | 34.9 mV |
| Load step, settling to 0.1 % (sim) | at most 10 us | 2.99 us | 3.51 us | 2.44 us |
| Output at 1.6 V against 3.3 V, 5 mA (sim) | at most 1 % | | 0.44 % | |
| Phase margin at 0, 0.1 and 5 mA, codes 0, 8 and 15, 0 and 100 pF external (sim) | at least 45 degrees | 50.2 degrees | 55.2 degrees | 48.0 degrees |
| Start-up from a 10 us ramp, settling to 1 %, 0 and 5 mA, 0 and 100 pF (sim) | at most 100 us | 7.45 us | 30.7 us | 0.92 us |
| Start-up overshoot, first ramp and dip recovery, 0 and 5 mA, 0 and 100 pF (sim) | at most 5 % | 2.77 % | 0.79 % | 2.55 % |
| Line step, deviation after each supply edge, 0.1 and 5 mA, 0 and 100 pF (sim) | at most 100 mV | 97.0 mV | 154.1 mV (not met) | 71.7 mV |
| Line step, settling to 1 % from the start of each edge (sim) | at most 100 us | 10.6 us | 10.8 us | 10.6 us |
| Start-up of the PTAT source and CTAT generator (sim) | at most 100 us | 1.73 us | 2.17 us | 1.23 us |
| Temperature coefficient after trim, box method | at most 150 ppm/C | 42.6 ppm/C | | |
| Quiescent current, no load (sim) | at most 120 uA | 96.2 uA | | |
| Output noise, 10 Hz to 100 kHz (stretch, sim) | at most 80 uVrms | 159.6 uVrms (not met) | | |

The line step misses at ss_cold on the falling 1 us edge at 0.1 mA (131.9 mV without and 154.1 mV with 100 pF), because a falling supply can only take away the pull-up's own current. The accuracy row misses by a few millivolts at tt and ss_cold. Trimming to the nearest step of 17.5 mV leaves a residue that is uniform over the step and alone spends about 15 mV at 3 sigma, and 5 mA at 1.6 V lowers VOUT by another 4 to 9 mV. Rows that are not met, and parts of the specification not built yet, stand in signoff/pending with their reasons. CI prints that list.

## Getting started

The project needs the tools of this machine image: ngspice 45, xschem, Yosys with read_slang, KLayout, the IHP SG13G2 kit under $PDK_ROOT (default /opt/pdk), and `signoff`, the project's sign-off command. `signoff run` ends with one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending.

Run the whole IP at the typical corner. This sets up build/venv (numpy, scipy, pytest, matplotlib), netlists the cells and synthesises the trim logic, then prints the chosen code and VOUT at 0 and 5 mA:

    make run

Run the tests (this also does the set-up and the build):

    make check

Then run the sign-off on every configuration, as CI does:

    signoff run signoff/cuneo_rail.toml

`.ci/run` installs what the build uses, calls `make check`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending. On 8 cores the whole run took 1278 s (21 minutes) on a clean clone of bbbf54d with an empty HOME, of which the sign-off took 1260 s.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | The seven leaf cells as xschem schematics, and the xschemrc |
| spice/ | rail_core (the core to be drawn) and cuneo_rail (the whole IP), with the estimated wire loads |
| rtl/ | trim_decoder in SystemVerilog, its Yosys script and the netlist-to-SPICE converter |
| benches/ | The benches that signoff runs, and benches/design/alpha.sp for the threshold slope |
| measure/ | Settling, overshoot, phase margin, box-method TC, PSRR and trim figures, with tests in tests/ |
| signoff/ | The configuration, the locked limits and signoff/pending |
| doc/ | The design review table and the design notes |

The leaf schematics were typed out as xschem files by short scripts during the design runs, and have been edited as schematic files since, so they are the sources. xschem/trim_ladder.sch is the exception: it is generated by xschem/trim_ladder_gen.py from the design point and says so. `make netlist` writes each cell's SPICE netlist under build/xschem/. The kit's sg13_hv subcircuits compute every MOS's junction areas and perimeters from w, l and ng when none is given, so the netlists are simulated with junction areas. spice/cuneo_rail.spice was typed once by a shell loop and is maintained by hand since. The decoder's SPICE is generated at build time by rtl/netlist_to_spice.py from Yosys' netlist of sg13g2 standard cells.

## How the benches work

A DC solve of the whole IP often leaves the working branch at the start-up paths, so every bench that needs an operating point first simulates a 150 us power-up of the same circuit and seeds the solve with its final node voltages, the trim logic and level shifters included (benches/poweron.py). A power-up that Gear integration stops at 200 ns steps is run once more at 50 ns, and the log says so. Each trim code needs its own power-up, because a DC solve seldom flips the level shifters' latches. The trim benches therefore apply each code before the supply comes up, as strapped pins are, and read VOUT at the end of a 100 us power-up. The trim search starts at code 8, jumps by the nominal step and walks until the nearest code tried has both neighbours tried. The accuracy, regulation and TC benches then hold that code and read VOUT from one transient for each temperature, which powers up at 3.6 V, steps the supply down to 3.3 and 1.6 V and the load between 0 and 5 mA, and fails if VOUT still moves by more than 0.1 mV at the end of a dwell. The VCO load is a current that falls away below 0.3 V, and its decoupling is the external capacitance. The line_step bench holds the output at 1.6 V with its load, fails unless VOUT is within 1 % of its operating point before the first edge, then steps the supply to 3.6 V and back in 10 us and from 2.35 to 2.85 V and back in 1 us. VDD and DVDD each have their pad and 10 pF of local decoupling.

The loop gain is measured by Middlebrook's double injection at the loop probe in cuneo_rail, between the pass device's drain (vout) and the feedback input (fb), which rail_core keeps as separate ports so that the probe also fits the extracted core.

Noise is estimated with .noise at 5 mA from 10 Hz to 100 kHz. ngspice has no periodic noise analysis, and the trim logic is static in use.
