# Design notes

Each note records a failure met during the first transistor cut, its cause and the fix. Figures name the bench or design run that showed them.

## Design point

The plan assumed hv NMOS thresholds near 0.87 V at ss and -40 C and a slope of 1.4 mV/K. `make alpha` (benches/design/alpha.sp, a 10u/2u hv NMOS at 0.1 V drain, tt) gives 0.588 V at 27 C and 0.701 mV/K, and the same deck at ss and -40 C gives 0.673 V. The CTAT fraction and R2/R1 were therefore set from the CTAT generator's own simulated curve, not from the plan's numbers. The generator gives 375 mV at tt and 27 C with a slope of -0.73 mV/K, and the PTAT source gives 5.06 uA. A box fit of (1 + R2/R1)·VCTAT + R2·IPTAT to 1.20 V over -40 to 105 C gives R2 = 94.1 kΩ and R1 = 101.3 kΩ at code 8, with 8.7 mV of curvature left. Held over supply and load after one trim, that point put the output's peak near 65 C, so -40 C at 1.6 V and 5 mA fell 17 mV below the trimmed value on the nominal tt sample. A more negative slope moves the peak to about 27 C: R2 = 91.69 kΩ and R1 = 95.31 kΩ at code 8 (the defaults of xschem/trim_ladder_gen.py) raise the lowest output of the nominal sample from 1.1800 to 1.1829 V and cut the spread over the whole range from 22.8 to 18.4 mV (`signoff sim signoff/cuneo_rail.toml trimmed --corner tt --samples 0`, before and after). This is the first recorded attempt on the accuracy row (vout_low). After it the CI sign-off gives 1.1691 V at tt and 1.1647 V at ss_cold at mean - 3 sigma of 20 samples, still below 1.170 V. The trim residue, uniform over a 17.5 mV step, spends about 15 mV of the 30 mV at 3 sigma, and 5 mA at 1.6 V costs 4 to 9 mV more, so the amplifier's load regulation is the next lever. After the amplifier's change for the supply steps (see Error amplifier and pass device), which was made for the start-up and line-step faults and not as an attempt on this row, the CI sign-off on the extracted core gives 1.1749 V at tt, 1.1722 V at ss_cold and 1.1689 V at ff_hot at mean - 3 sigma (clean clone of aa772f1), so the row is met at tt and ss_cold and missed by 1.1 mV at ff_hot.

The second recorded attempt on the row works on the loss with load and low supply, and leaves the CTAT generator and the ladder as they are. On the nominal sample the lowest held output comes at 1.6 V and 5 mA, at -40 C for ff_hot (1.1919 V) and at 105 C for ss_cold (1.1792 V), on the schematic and on the extracted core alike (`signoff sim signoff/cuneo_rail.toml trimmed --corner ff_hot --samples 0 --schematic`, likewise for ss_cold and without --schematic). Each cost below is read from the same run with the other two conditions held.

| Cost at the lowest point | ff_hot, -40 C | ss_cold, 105 C |
|---|---|---|
| 5 mA against 0 mA, 1.6 V | 5.9 mV | 8.7 mV |
| 5 mA against 0 mA, 3.3 V | 3.5 mV | 4.4 mV |
| 1.6 V against 3.3 V, 0 mA | 1.3 mV | 2.8 mV |
| End of the range against 27 C, 3.3 V, 0 mA | 10.5 mV | 9.7 mV |

The load term is the amplifier's finite gain. The same transients with sense, vctat and the gate read out show that from 0 to 5 mA at ss_cold and 105 C the input error grows by 2.1 mV at 3.3 V and by 4.1 mV at 1.6 V, while the gate falls by 0.63 and 0.68 V. The gain from the input to the gate is therefore about 300, and about 165 at 1.6 V, where the gate must go down to 0.35 V. The extracted core has no wire resistance between the pass device and fb, so no IR drop takes part. The supply term comes from the PTAT source. Its current, read across the output sink's degeneration, rises by 0.26 to 0.36 % from 3.3 to 3.6 V and falls by 0.3 to 0.4 % at 1.6 V. NMOS cascodes of 200u/2u and PMOS cascodes of 400u/1u left that change as it was at ff_hot, so its cause is not found yet.

One change at a time was tried in the held transients of the nominal sample, at the code that the search had chosen. The figures are the rise of the lowest output.

| Change | ff_hot, -40 C | ss_cold, 105 C |
|---|---|---|
| MP1 and MP1O 128u/2u | +0.7 mV | +0.9 mV |
| NMOS mirrors 80u/4u | +2.5 mV | +3.6 mV |
| NMOS mirrors 80u/8u | +3.7 mV | +4.8 mV |
| NMOS mirrors 40u/4u | +2.8 mV | +2.7 mV |
| NMOS mirrors 40u/8u | +3.8 mV | -6.2 mV |
| Pass device twice as wide | +2.7 mV | +4.6 mV |

The NMOS mirrors' output conductance sets most of the gain at the gate. At 40u/8u the diode voltage is so high that MN1O can't pull the gate down to 0.35 V at ss_cold. Lengthening only MN1 and MN1O gave the two pair loads different gate voltages, which added an input offset of 3.8 mV at 3.3 V and 1.1 mV at 1.6 V (ss_cold, 105 C, no load). Four versions were then run through the whole IP's benches on the schematic.

| Figure on the schematic | Before | Mirrors 80u/4u | Mirrors 40u/4u | Mirrors 40u/4u, tail of 4 units | Pass device twice as wide |
|---|---|---|---|---|---|
| Lowest output, nominal sample, ff_hot (V) | 1.1919 | 1.1944 | not run | not run | not run |
| Lowest output, nominal sample, ss_cold (V) | 1.1792 | 1.1828 | not run | not run | not run |
| Lowest output at mean - 3 sigma of 20 samples, ff_hot (V) | 1.1700 | 1.1694 | not run | not run | not run |
| Least phase margin, ff_hot (degrees) | 48.0 | 46.6 | 48.6 | 44.8 | 51.9 |
| Least phase margin at 5 mA, ff_hot (degrees) | 55.5 | 51.0 | 60.0 | 60.0 | 66.8 |
| Least phase margin, tt (degrees) | 50.2 | 49.0 | not run | not run | not run |
| Load-step undershoot, tt (mV) | 30.3 | 34.0 | 33.1 | not run | 31.3 |
| Line-step deviation, tt (mV) | 97.6 | 111.0 | 109.4 | 79.7 | 159.8 |

The rows come from `signoff sim signoff/cuneo_rail.toml BENCH --corner C --schematic` with BENCH trimmed (with --samples 0 for the nominal sample), load_step and line_step, and from `signoff sim signoff/cuneo_rail.toml loop_schematic --corner C`. At tt the 80u/4u mirrors also kept regulation (1.1975 to 1.1997 V, before 1.1959 to 1.1998 V), psrr (26.07 dB, before 25.86 dB) and start-up (2.84 % and 8.4 us, before 2.76 % and 7.5 us) within their rows. The three versions with the tail as it was, however, made the falling 1 us supply edge worse (2.85 to 2.35 V at 0.1 mA with 100 pF), which the schematic meets at tt by only 2.4 mV. With the 40u/4u mirrors the gate trails VDD by up to 3.6 mV more during that edge (the bench's deck for 100 pF rerun with the gate saved), and because the pass device works in weak inversion at 0.1 mA, that lag lowers the output by a further 12 mV. The longer mirrors lower the pole at n1 and n2, so the pull-down follows the input error more slowly. A tail of 4 units instead of 3 raises that pole again, and with the 40u/4u mirrors the falling edge then gives 79.7 mV at tt, but the least phase margin at ff_hot falls to 44.8 degrees (no load, 100 pF, code 0), below the row's 45 degrees. With the 80u/4u mirrors the 20 samples at ff_hot give 1.1694 V at mean - 3 sigma, against 1.1700 V before on the schematic (1.1689 V in the CI sign-off on the extracted core). The lowest output now lies 12.9 mV below the trimmed value on average instead of 14.5 mV, but in three samples the higher output at 2.5 mA moved the search to the next lower code. That lowered the mean residue from +1.3 to -0.4 mV and took the gain back, because the residue, uniform over a step, sets most of the spread (5.3 and 5.5 mV sigma). No version was kept, so the circuit is as before and the row stays missed at ff_hot. The 40u/4u mirrors with a tail between 3 and 4 units, or with 4 units and more phase margin at ff_hot, have not been tried.

The CTAT generator's change to a bipolar emitter (see CTAT generator), made for the drawn core's row and not as an attempt on this one, then met the row. The output's drift after trim over temperature, supply and load fell from 18 to 23 mV to 10 to 15 mV, because half of VBE follows the PTAT term's curvature better than the NMOS threshold did, and the untrimmed output no longer moves with process, so every sample lands on codes 7 to 9. With 20 mismatch samples at each corner on the extracted core the lowest output at mean - 3 sigma is 1.1758 V at tt, 1.1769 V at ss_cold and 1.1788 V at ff_hot, and the highest at mean + 3 sigma is at most 1.2229 V (ss_cold) (`signoff sim signoff/cuneo_rail.toml trimmed --corner tt,ss_cold,ff_hot --samples 20`). The trim residue, with a sigma of 4.9 to 5.4 mV over the samples, is now the largest term. Note that the kit's mismatch library gives pnpMPA no device mismatch, so these samples carry no spread from the emitter. That generator has since given way to the threshold-referenced one again, and the row's later attempts are in Accuracy after trim.

## Accuracy after trim

With the threshold-referenced generator back (see CTAT generator) and the ladder as graded for the emitter, the accuracy rows were missed at ss_cold. On the extracted core, 20 samples gave 1.1653 V at ss_cold and 1.1747 V at ff_hot at mean - 3 sigma, against 1.170 V, and at most 1.2215 V at mean + 3 sigma (`signoff sim signoff/cuneo_rail.toml trimmed --corner ss_cold --samples 20`, and likewise for ff_hot). The nominal sample shows where the range goes. It lies 15.0 mV (tt), 19.3 mV (ss_cold) and 15.4 mV (ff_hot) below its value at the trim point (27 C, 3.3 V, 2.5 mA), and at most 4.2 mV above it. Three terms make that drop, each about a third of it:

- the curvature, about 8 mV at both ends of the range, tilted towards 105 C at ss_cold and towards -40 C at ff_hot, because the diode's slope moves with process by about 2 %,
- the load, 4 mV from 0 to 5 mA at 3.3 V and 6 to 9 mV at 1.6 V, where the gate must swing low,
- the supply, 1.3 to 2.9 mV from 3.3 to 1.6 V.

On top of that the trim residue is nearly uniform over a step, because the samples' untrimmed outputs spread over two or three codes, so it costs 0.87 of a step at 3 sigma. Three attempts were made with the levers that the drop and the residue leave.

| Attempt | tt | ss_cold | ff_hot | Kept |
|---|---|---|---|---|
| Before (ladder graded for the emitter) | not run | 1.1653 V | 1.1747 V | |
| 1. Steps of 13 mV from code 4 to code 8 | 1.1703 V (16 samples) | 1.1681 V (13 samples) | not run | yes, refined |
| 2. NMOS mirrors of the amplifier at 80u/4u | 1.1749 V | 1.1723 V | 1.1684 V | yes |
| 3. Curvature diode MNQ (120u/4u), more CTAT weight | 1.1776 V | 1.1747 V | 1.1692 V | yes, refined |
| Final: attempt 3 with a 15 mV step between codes 11 and 12 and coarse steps of 18.2 mV | 1.1789 V | 1.1737 V | 1.1743 V | |

Every figure is the lowest output at mean - 3 sigma of 20 samples unless the row says otherwise. Attempt 1 ran on the extracted core and its runs were stopped early, once the trend was clear. Attempt 2 ran on the schematic (`signoff sim signoff/cuneo_rail.toml trimmed --corner C --samples 20 --schematic`), attempt 3 in the whole sign-off on the extracted core (`signoff run signoff/cuneo_rail.toml` on e3db617), and the final design in the CI sign-off on a clean clone of 6270e96.

Attempt 1 grades the steps finest where slow parts land, since the output's process shift puts ss_cold parts on codes 3 to 5, tt parts on codes 7 to 9 and ff_hot parts on codes 10 to 12. The span below code 8 must still reach 10 % with at most eight steps of 20 mV, so the steps from code 0 to code 3 carry the rest. With 19 mV there, the crossing of ss, 105 C and 1.6 V gave 20.29 mV from code 0 to code 1 (`signoff sim benches/crossings.toml trim --corner ss_hot_low`), because the generator's line sensitivity rises at low output. Those steps are 18.6 mV now. Seven steps above code 8 must also span 10 %, so only one of them can be fine.

Attempt 2 works on the load's share. The NMOS mirrors' output conductance sets most of the amplifier's gain at the gate, and mirrors of 80u/4u raise the lowest output of the nominal sample by 2.5 to 3.6 mV (see Design point, second attempt). The drift of each sample fell from 17.8 to 22.2 mV to 14.6 to 18.7 mV at ff_hot, and from 20.8 to 23.8 mV to 17.6 to 21.4 mV at ss_cold. The least phase margin at ff_hot with no load is 47.33 degrees on the schematic (`signoff sim signoff/cuneo_rail.toml loop_schematic --corner ff_hot --at iload=0`). The mirrors' longer channel lowers the pole at n1 and n2, so the falling 1 us supply edge grew from 164.1 to 182.6 mV at ss_cold, a row that stands open for the amplifier's large-signal work. The drawn mirrors take the row of NMOS devices to the right, where the amplifier's cell had room.

Attempt 3 takes the curvature down. A moderate-inversion diode curves less, but it needs a much smaller PTAT share and a ladder of about 75 kΩ, and fed from the output its line sensitivity rises to 0.116 V/V, which would cut the loop's feedback factor by a third (`build/venv/bin/python3 benches/design/ctat_inversion.py`, and doc/attempts/core_function_3_strong_inversion.md). The PTAT source instead holds MNQ, a diode-connected hv NMOS on the force line. It sees only the tap voltage, which is VCTAT, so it runs in deep weak inversion and its current grows exponentially with temperature. The startup_blocks bench reads 5.077 uA of IPTAT at tt and 7.219 uA at ff_hot with MNQ, against 5.056 and 6.946 uA without it, so MNQ carries about 21 nA at 27 C and 273 nA at ff, 105 C (`signoff sim signoff/cuneo_rail.toml startup_blocks --corner tt`, and likewise). R2 turns that current into a term that lifts the hot end, and a CTAT weight raised by about 1 % keeps the output flat, which lifts the cold end as well. With 160u/4u the nominal sample at ff_hot rose 12 mV above its trim point at 105 C, so the diode is 120u/4u. The trim also moves the temperature coefficient unless R1 and R2 are nearly equal at code 8, because moving the tap changes R1‖R2. The drawn ladder interleaves 15 and 16 whole units and needs end pieces shorter than a unit, which holds R1 about 4 kΩ above R2, so the units are 19.6 um long now and the extra CTAT weight comes from the divider (0.710 of VGS, from three 57.1 um units over seven 60 um units). At ff_hot MNQ carries about twice the current that it carries at tt, so that corner's curve now rises towards 105 C. Its parts land on codes 11 and 12, and the final design puts the one fine step above code 8 between them. A further 2 % of CTAT weight, tried to level ff_hot's curve, tilted every corner by about -0.08 mV/K, because the lower R2 that keeps the level takes slope from the PTAT term as well, and the drift at ss_cold rose to 24 to 27 mV (8 of 20 samples run, 1.1658 V at mean - 3 sigma). It was not kept.

The model bench's PTAT block had held its sink at VCTAT from a generator fed at 1.2 V. MNQ's current follows the force line's own voltage, so at ff_hot, whose output sits near 1.14 V at code 8, the model's PTAT term was too steep and the model missed the transistors by 4.68 mV at -40 C. The block now sinks through a copy of the force switch from VCTAT of a generator fed at the IP's own output at the trim load, and the miss at ff_hot fell to 2.44 mV (`signoff sim signoff/cuneo_rail.toml model --corner ff_hot`).

## PTAT source

- The first NMOS self-cascode put the pair in triode (1 to 4 uA, an effective K near 1.3), because the cascodes were too narrow. The cascodes are now wide and short, biased from a string of rppd units.
- The voltage across R3 came out near 1.1·VT·ln K rather than n·VT·ln K, because every pair device has the substrate as body and the unit device is in moderate inversion. R3 was sized from simulation (2.25 units, 11.72 kΩ).
- The core oscillated at ss at every supply (the mirror loop peaked at +3 dB near 5 MHz). A 1.9 pF cap_cmim across the cascode bias string removes the peak.
- With L = 2u units the IPTAT sink moved 1.4 to 1.8 % over a drain range of 0.25 to 0.6 V. L = 4u brings it under 0.9 %.
- The dropout bench first showed IPTAT 3.25 % higher at 1.6 V than at 3.3 V (ss_cold). The DC solve at 1.6 V had failed and ngspice had fallen back to its 10 us transient operating point, in which the weak start-up (1u/4u) had only just started the core. A stronger start-up (10u/1u injector, 8u/4u release mirror, 0.3 pF hold capacitor) starts the core in about 2 us, and the converged change is -0.32 %.
- At ss, -40 C and 1.6 V (and 1.8 V) the PTAT source had a stable zero-current operating point (21 pA, unchanged after 500 us of transient). Once the supply is up, MPR's leakage keeps kick at 1.2 V, so the injector MPS stays off, and a solve of the whole IP at 5 mA found that point and gave 8.5e-12 V. A detector now holds kick low whenever vg carries no current: MPX (0.3u/100u, always on, 40 nA at 1.6 V to 0.4 uA at 3.6 V), MNX (40u/4u at vg, holds sdet under 11 mV while the core runs) and MNK (1u/1u, pulls kick low). The cell alone now solves to 3.66 uA from the zero-current state, and the startup_blocks bench gives 2.17 us at ss_cold (`signoff sim signoff/cuneo_rail.toml startup_blocks --corner ss_cold`). The start-up therefore draws up to 0.4 uA once the core runs.

## CTAT generator

VCTAT is a fixed fraction of the VGS of an hv NMOS diode (MD, 200u/4u, ng = 10), which sits in weak inversion so that its slope is steep and its gate area large. Nine rppd units of 80 um feed it from the output with about 3.6 uA at 27 C, and an rhigh divider of three 57.1 um units over seven 60 um units takes 0.710 of its VGS. The generator is supplied from the output, as in the buffered PTAT-plus-CTAT reference letter (section "Proposed architecture: implementation"), so its line sensitivity is to the output and not to VDD. Every device is its own instance, and the mismatch samples carry the diode's threshold draw and each divider unit's own draw. The cell holds only sg13_hv_nmos, rppd and rhigh, and tests/test_device_list.py fails on any product netlist that holds a device outside the specification's list.

The generator alone gives the figures below over -40 to 105 C, fed at 1.2 V and at 1.12 V (`signoff sim benches/design/ctat.toml ctat_sweep ctat_line --corner tt --schematic`, and likewise for ss_cold and ff_hot). The line sensitivity is dVCTAT/dVOUT at a 1.2 V feed.

| Corner | VCTAT at 27 C | Slope | VCTAT at -40 / 105 C | Line sensitivity | Largest feed current |
|---|---|---|---|---|---|
| tt | 380.7 mV | -0.740 mV/K | 426.0 / 318.7 mV | 50.3 mV/V | 3.99 uA |
| ss_cold | 407.6 mV | -0.757 mV/K | 454.0 / 344.3 mV | 48.3 mV/V | 3.45 uA |
| ff_hot | 352.2 mV | -0.723 mV/K | 396.4 / 291.5 mV | 52.6 mV/V | 4.65 uA |

The threshold's process shift moves VCTAT by +27 and -29 mV at 27 C, so the untrimmed output moves by about 1.4 times that (see The drawn core). The slope itself also moves by about 2 % with process, because the slow diode runs at a lower current density, and that tilts the trimmed output's curve at ss_cold and ff_hot in opposite directions (see Accuracy after trim).

- A resistor-fed diode has no stable zero-current state. The startup_blocks bench settles VCTAT to 1 % within 0.20 us of the ramp's end at every corner and crossing (doc/crossings.md).
- The previous signed-off core took VCTAT from half of a 1u by 2u pnpMPA emitter's VBE, chosen because the untrimmed core then met core_function at every corner. That device is outside the specification's list, and the kit's mismatch library gives it no draw, so the accuracy samples carried no spread from the generator. The threshold-referenced generator is back, and core_function stands open with three recorded attempts (doc/attempts/core_function_*.md).
- The divider's top units are shorter than its bottom ones (57.1 against 60 um), because the curvature diode in the PTAT source needs a little more CTAT weight than 0.7 of VGS gives (see Accuracy after trim). layout/references.py reads the unit lengths from the schematic.

## Error amplifier and pass device

- An unlimited adaptive copy of the pass device let an operating point settle with VOUT at VDD and the tail at milliamps. A series clamp (200u/2u, gate at the bias) holds the copy near 100 uA.
- The input pair left saturation at ff and 105 C with VCTAT at 0.28 V, because the NMOS mirror diodes (8u/2u) were in strong inversion. They are 40u/2u now.
- The amplifier could hold the pass device off against the loop start-up when the sense input stood above VCTAT at low VOUT. The start-up now mutes the push-pull pull-up until VOUT passes about 0.9 V.
- The 10 us ramp first overshot by 35 to 41 % at tt and ff_hot, because the gate can't slew with the supply through 8 pF in weak inversion. An RC timer (kn) holds the pass device off while VDD rises faster than about 0.05 V/us.
- The loop gain at the probe was negative at DC at 0.1 and 5 mA (-1.9e5 at 5 mA, tt, code 0), because the adaptive tail closed a positive loop inside the amplifier. MA adds tail current as the gate falls. The pull-down passes its share on through one NMOS mirror, while the pull-up passes it through MN2O and the 4u/1u mirror MP1/MP1O, whose diode voltage moved with current and shifted both mirror ratios, so more tail current pulled the gate further down. With the amplifier alone at the 5 mA operating point and MA's gate driven on its own, the gain back to the gate was +1.06 (1.0 to 1.4 from 0.1 to 5 mA at every corner). With MA's gate held at 2.168 V, the whole IP gave +1.15e4 at 10 mHz and 73 degrees. MP1 and MP1O are now 64u/1u, so they work in weak inversion and p1 hardly moves, and the NMOS mirrors are 80u/2u, which halves the spread that mirror mismatch adds. The local gain is 0.49 at most over 0 to 5 mA at the three corners on the amplifier's own bench, and 0.88 at most at mean + 3 sigma of 30 mismatch samples. The loop bench gives 58 to 82 degrees at tt and ff_hot (`signoff sim signoff/cuneo_rail.toml loop --corner tt --at iload=0.005`, and likewise for 0 and 0.1 mA and ff_hot). Because the amplifier no longer gains from that loop, VOUT at code 8 falls by 3.8 mV from 0 to 5 mA at tt, where it rose by 0.95 mV before.
- Headroom at ss, -40 C, 1.6 V and 5 mA (dropout bench seed, code 8, VOUT 1.2405 V): the pass device has 0.36 V across it with 1.28 V of gate drive, so it works in triode, and the gate sits 0.32 V above ground at the bottom of the amplifier's swing. The tail source has 0.27 V, the input pair's margin is 415 mV, the PTAT mirror has 0.16 V and vctat is 0.449 V. The loop still regulates (dropout 0.43 %), but its DC gain there falls to 54 dB at code 0, 44 dB at code 8 and 29 dB at code 15, against 80 dB at tt, and its crossover at code 15 drops to 1.9 MHz (loop bench in the CI sign-off). This is why 5 mA at 1.6 V costs 4 to 9 mV in the accuracy bench, and a larger pass device is the lever for the accuracy row. A pass device twice as wide was later tried and not kept, because it made the falling line step worse (see Design point). After the CTAT generator's change the output at code 8 is 1.1870 V there instead of 1.2405 V, so the pass device has 0.41 V across it, 39 mV above its saturation voltage, while the PTAT mirror is 29 mV and the amplifier's tail 137 mV above theirs (`signoff sim benches/crossings.toml headroom --corner ss_cold`, on the schematic). After the dropout clamp MAS went to 8u/1u, the same run gives the same margins (pass device 39.1 mV, PTAT mirror 29.1 mV, tail 137.3 mV), and MAS, MPU, M2S and MSP each carry under 1 nA there, the resolution of the printout (`signoff sim benches/crossings.toml headroom --corner ss_cold`). With the threshold-referenced generator, the curvature diode and the longer mirrors, the output at code 8 is 1.2453 V there, so the pass device is 26.2 mV into triode, while the amplifier's tail is 103.8 mV, the pull-down MN1O 153.6 mV, the PTAT mirror 29.1 mV and the input pair 377.1 mV above their saturation voltages. MNQ carries 2 nA at -40 C, and MAS, MSP0 and M2S carry under 1 nA, while MSH still carries 0.73 uA, the start-up release that the large-signal work will change (`signoff sim benches/crossings.toml headroom --corner ss_cold`, on the schematic of 31310ad). A trimmed part at ss_cold runs at codes 4 and 5, near 1.20 V, with more headroom than code 8.
- The recovery from a dip of VDD to 1.0 V still overshoots (22.8 % at tt in the startup bench, measured from the start of the returning ramp, and 22.0 % after the mirror change above). Attempts so far, each on the amplifier alone unless noted: a rectified boost of the tail by 0.8·(I2 - I1) gave 10.7 % at tt; a capacitive VDD-rate detector driving the timer was too slow; a ratio comparator that pulls the gate up when the sense side carries 1.1 times the other gave 4.4 % at tt and 4.85 % at ff_hot in its own decks, but its on-off action stopped the trim-search transient of the whole IP at tt (timestep too small), so it was not kept. The row stays open in signoff/pending.
- A supply that rose while the output regulated switched the output off (code 8 at tt, 1.8 to 3.6 V in 10 us at 0.1 mA). The kn timer let MPU pull the gate up with about 19 uA against 1 to 2 uA of amplifier drive, the pass device turned off and the start-up mute then restarted the loop. The same step on a reduced deck under build/ (rail_core with tap 8 held on, no trim logic, the line_step waveform at tt and 0.1 mA) took VOUT to -1212 mV from its settled value. With MPU's gate simply tied to VDD the same deck gave +102 and -117 mV on the 10 us edges and +204 and -308 mV on the 1 us edges. The timer (MK at 0.25 uA, CKN) is gone. MK is now one ib unit that holds kn at VDD whenever ib flows, a 0.3u/100u PMOS (MKD) pulls kn low only while ib is absent, and MPU is halved to 2u/1u. MPU therefore holds the pass device off while the amplifier is unbiased and stays off (kn within 50 mV of VDD) through every supply and load edge of the line_step waveform. Note that MKD is weak against the well capacitance of kn, so during a 10 us ramp kn trails VDD by only 0.3 V until ib flows (reduced deck, ff_hot), and MPU holds the gate only weakly there. The feed-forward through CP1 and CP2 lifts the gate with the ramp in that interval.
- Without the timer the supply edges still moved the output by up to 300 mV at 0.1 mA. At light load the pass device works in weak inversion, so a gate that lags the supply by 8 mV raises its current by a third, and VOUT simply follows VDD until the loop reacts. The gate was in fact tracking VDD to within 30 mV, and the loop (185 kHz crossover at no load, tail 1 uA) could not do better within a 1 us edge. A larger tail alone raises the crossover past the no-load output pole, so three changes were made together. The bleed is cut from 12 to 4 rppd units (19 to 58 uA), which moves the no-load pole to about 1.5 MHz, the tail goes from 1 to 3 ib units, and CP1 and CP2 (7 pF in all, p1 to VSS) feed the supply's slope forward. A rising VDD draws C·dV/dt through the diode MP1, which MP1O copies into the gate, and a falling VDD cuts MP1's current, which removes the pull-up. On the reduced deck this gives +21 to +37 mV and -26 to -97 mV at tt and 0.1 mA, and the loop's crossover at no load with 100 pF external rises to 430 to 450 kHz, with 57 degrees at tt (6 pF of feed-forward) and 53 degrees at ff_hot (7 pF), from a Middlebrook probe on the reduced deck. The bleed and the tail add an estimated 45 uA of quiescent current.
- Two other ways to the line step failed on the reduced deck. An 8 pF cap_cmim from VDD to the gate (with the old 1 uA tail) barely moved the figures, because it would need to be about 100 times the Miller capacitance to hold the gate to within a few millivolts of VDD. A 4 pF one beside the feed-forward made the falling edge worse (-107 mV at tt with 100 pF) and cost 6.6 degrees at ff_hot. A tail of 4 units gave -114 mV at ss_cold and 51 degrees at ff_hot, 0 mA, 100 pF. With CP1 and CP2 at 8 pF in all the falling 1 us edge let p1 stay high for about 1 us after the edge, the gate then fell unopposed and VOUT overshot by +82 mV at tt, so 7 pF is kept.
- The falling 1 us edge at 0.1 mA stays the worst case. At ss and -40 C the reduced deck gives -132 mV without and -154 mV with 100 pF, because a falling supply can only remove the pull-up's own current (I2, about 1.5 uA), while the Miller capacitance needs 4 uA to follow 0.5 V/us, and at -40 C each millivolt of gate lag costs 4 % of the pass current. A PMOS from p1 into n1 with its gate at ib (8u/0.5u), meant to turn the charge that CP1 and CP2 hold on p1 into pull-down current, left the figure at -154 mV, because it needs p1 to rise about 0.3 V above its resting level before it conducts. The line_step bench gives the same figures on the whole IP (131.9 and 154.1 mV at ss_cold, 97.0 mV at tt with 100 pF, `signoff sim signoff/cuneo_rail.toml line_step --corner ss_cold`), and the row stays open in signoff/pending. A falling-supply detector was then tried on the reduced deck and not kept: a PMOS diode (q) with a cap_cmim to VSS carries 1 uA from an NMOS bias, its copy is mirrored eight times against six ib units, and only the surplus that a falling supply leaves drives a pull-down on the gate. It reversed the error of the falling 1 us edge at ss_cold with 100 pF to +175 mV with 2 pF on q and +108 mV with 1 pF, because q needs about 1 us to come back down through its 1 uA bias, and the pull-down goes on acting after the edge. Its recovery needs tuning against its gain before it can be adopted.
- With the timer and the rate limit gone, the 10 us ramp overshot by 10.9 % and the dip recovery by 10.1 % at tt on the reduced deck. On the first ramp the pull-up mute (MPK) held p1 at VDD until VOUT passed 0.9 V, CP1 and CP2 then held MP1O off for another microsecond, and VOUT rose through its target at about 1 V/us. On the dip the amplifier had driven the gate to 14 mV while VDD was 1.0 V, so the pass device was fully on, and when VDD came back VOUT followed it to 1.32 V before the starved amplifier (VDD 1.2 to 1.4 V) could lift the gate. Three changes fix it. A soft start (M2S, a third input transistor beside M2A and M2B, so that the amplifier regulates to the lower of VCTAT and ss) lets the output rise only as fast as CSS (4 pF) charges from MSSC, a 1/32 copy of the pull-up current. The clamp MSCL holds ss near one NMOS threshold, at least 0.28 V above VCTAT, so M2S carries nothing in use. A dropout clamp (MAS, 8u/2u, source at VOUT and gate at ib) lifts the gate when VDD comes within a few nVT of VOUT, and its current falls by e per 35 mV of headroom, so it is off (pA) at the 0.36 V of the dropout corner. The pull-up mute (MIP, MIN, MPK, CSNB) is removed, because the soft start already keeps the pull-up from fighting the loop start-up (MSP, still released near VOUT = 0.9 V). On the reduced deck at code 8 the worst overshoot is then 2.8 % at tt, 0.8 % at ss_cold and 2.6 % at ff_hot, and codes 0 and 15 start at every corner. The startup bench on the whole IP agrees (2.77, 0.79 and 2.55 %, settling in 7.5, 30.7 and 0.9 us, `signoff sim signoff/cuneo_rail.toml startup --corner tt` and likewise), and the trim bench powers up at all 16 codes at every corner. Code 15 overshoots by 5.6 % on the dip recovery at tt on that deck, which the startup bench (code 8) does not cover.
- The feed-forward and the faster loop cost phase margin at no load with 100 pF external, where the output pole is lowest. The loop bench gives 50.2 degrees at tt, 55.2 at ss_cold and 48.0 at ff_hot at code 0 (`signoff sim signoff/cuneo_rail.toml loop --corner ff_hot --at iload=0`), against 58.9 degrees at worst before. The row's 45 degrees is met, the design target of 55 degrees is not at tt and ff_hot.
- Headroom at ss, -40 C, 1.6 V and 5 mA after the change (dropout bench, code 8, VOUT 1.2405 V): the tail source has 111 mV beyond saturation, the pull-down MN1O 187 mV, the mirror MN2O 569 mV, the pull-up MP1O 1.14 V and the input pair 414 mV, while the pass device is in triode by 21 mV as before. The start-up devices carry nothing there: MPU a few aA, MAS 2.9 pA, MSP0 3 aA and M2S 0.2 pA, with ss 620 mV above VCTAT. On the reduced deck through the line_step waveform at all three corners, kn stays within 49 mV of VDD, sn below 0.11 V, ss at least 0.28 V above VCTAT and VDD at least 0.35 V above VOUT.
- An anti-windup discharge of ss (an NMOS copy of the pull-down current, 0.7 of MSSC) was tried first to restart the soft start after a dip. It did not reset ss at ff_hot, where the dip left only 27 mV of input error, and a 10 us falling supply edge pulled ss to within 60 mV of VCTAT, so the soft start would have acted while the output regulated. It was removed. After a dip the soft start therefore does not restart, and the dropout clamp alone limits the recovery.
- Codes 15 and 0, strapped on the pins with RST_N high before the supply comes up, were then run through the startup bench's waveform at the three corners, at 0 and 5 mA with 0 and 100 pF. The deck was a copy of the startup bench with `code` set and RST_N high, run as a bench of a configuration outside the repository (`signoff sim CONFIG startup_code15 --corner tt`, and likewise for code 0 and the other corners). Every figure was met except the dip recovery at code 15 and tt, which overshot by 5.36 % at no load (5.35 % with 100 pF). Code 15 reached 3.38 % at ff_hot and 0.78 % at ss_cold, and code 0 at most 2.70 % (tt). The cause is the state that the dip leaves, not the loop gain, which is lowest at code 15, because R1/(R1 + R2) less the CTAT generator's line sensitivity is about 0.42 there against 0.46 at code 8 (the loop bench's crossover at ff_hot with 100 pF falls from 465 kHz at code 8 to 456 kHz at code 15). At VDD = 1.0 V the output sits at 0.997 V at codes 8 and 15, so at code 15 sense lies 106 mV below VCTAT (62 mV at code 8), the amplifier holds the gate at 25 mV, and the 8u/2u clamp MAS keeps the output only 3 mV below VDD. When VDD comes back at 0.23 V/us, the output must climb 330 mV to its target at code 15 against 200 mV at code 8, and the gate stays below 0.1 V for 1.1 us instead of 0.2 us. It then has to rise by about 0.7 V through the Miller capacitors while the output still follows VDD, so VOUT peaks at 1.395 V with VDD at 1.43 V. At code 8 the gate is already at 0.56 V when sense crosses VCTAT, the first peak is only 1.204 V, and the bench's 2.68 % is the tracking error while VDD is still rising (1.229 V, 3 us later). The soft start takes no part in the dip at any code (ss stays at least 0.19 V above VCTAT), and MPU is off throughout, because ib flows at 1.0 V and kn stays within 1 mV of VDD. The waveforms are the bench's deck for each case rerun with the amplifier's nodes saved.
- Three versions of a stronger clamp were run through the whole IP's benches on the extracted core. Each holds the gate off the rail during the dip, so the pass device is no longer fully on, and carries the gate up with VDD on the returning ramp. The output then reaches its target with the gate near its working point, and the dip figure of every code becomes the tracking error of the rising ramp. A 32u/2u clamp gave the same 2.46 % at code 15 and tt as the 16u/2u one (that case's deck rerun with the width changed in the extracted netlist), so no wider clamp was tried.

| Figure | Before | 16u/2u, vout on the outer stripes | 16u/2u, vout on the middle stripe | 8u/1u |
|---|---|---|---|---|
| Dip overshoot at code 15, tt (%) | 5.363 | 2.460 | 2.461 | 2.459 |
| Least phase margin at ff_hot, no load (degrees) | 47.07 | 47.127 | 47.116 | 47.162 |
| Line step, falling 1 us edge at ss_cold, 0.1 mA, 100 pF (mV) | 164.141 | 164.168 | 163.902 | 164.135 |
| Line step, worst at tt (mV) | 101.4 | 101.400 | not run | 101.363 |
| Load-step undershoot at tt (mV) | 30.392 | 30.395 | 30.419 | 30.391 |

The 16u/2u clamp with vout on its two outer stripes doubled the junction between vout and the VDD well, and the falling line-step edge grew by 0.03 mV. With vout on the middle stripe the gate took the outer two, and the load step grew by 0.03 mV instead. The 8u/1u clamp has the old one's junctions and twice its strength, so it is kept. At 1.0 V it holds the gate at 0.40 V and the output 68 mV below VDD (0.932 V at code 15 and tt), and the gate reaches 0.83 V as VDD passes 1.46 V (that case's deck rerun with the length changed in the extracted netlist). The clamp stays off wherever the part regulates. The dropout bench still gives 0.434 % at ss_cold (`signoff sim signoff/cuneo_rail.toml dropout --corner ss_cold`), and the trim bench at ss_cold, where code 15 has the least headroom, still gives 1.31445 V at code 15 and steps of 16.80 to 17.90 mV (`signoff sim signoff/cuneo_rail.toml trim --corner ss_cold`). During a dip to 1.0 V, below the specified supply range, the output at no load is now 11 to 93 mV lower than before. The line-step row stays missed as before. The figures come from `signoff sim signoff/cuneo_rail.toml loop --corner ff_hot --at iload=0`, `signoff sim signoff/cuneo_rail.toml line_step --corner ss_cold` (and tt) and `signoff sim signoff/cuneo_rail.toml load_step --corner tt`, and before the change the line-step edge and the load step come from the same decks rerun on the old extraction, and the phase margin and the worst line step at tt from the CI sign-off on the extracted core.

The startup bench now also runs codes 15 and 0 at no load, where their dip recovery and first-ramp settling are worst, code 15 without and code 0 with 100 pF, because the capacitance moves their figures by less than 0.3 % and 0.5 us. The table gives the worst figures over the cases. After the change they come from `signoff sim signoff/cuneo_rail.toml startup --corner C` for code 8 and from the copied deck with all four cases for codes 15 and 0, and before it from the copied deck, and for code 8 from the CI sign-off on the extracted core.

| Code | Corner | Settling to 1 %, before / after | Overshoot, before / after | Final error, after |
|---|---|---|---|---|
| 0 | tt | 6.83 / 6.83 us | 2.69 / 2.69 % | 0.0004 % |
| 0 | ss_cold | 27.35 / 26.96 us | 1.20 / 1.12 % | 0.0003 % |
| 0 | ff_hot | 0.85 / 0.85 us | 2.44 / 2.44 % | 0.0003 % |
| 8 | tt | 7.30 / 7.30 us | 2.68 / 2.55 % | 0.0001 % |
| 8 | ss_cold | 29.13 / 29.12 us | 0.88 / 0.85 % | 0.0003 % |
| 8 | ff_hot | 0.83 / 0.83 us | 2.34 / 2.34 % | 0.0004 % |
| 15 | tt | 7.51 / 7.51 us | 5.36 / 2.46 % | 0.0003 % |
| 15 | ss_cold | 30.18 / 30.18 us | 0.78 / 0.77 % | 0.0004 % |
| 15 | ff_hot | 0.81 / 0.81 us | 3.38 / 2.27 % | 0.0002 % |

At ss_cold the figures after the change for codes 15 and 0 come from the startup bench's cases 4 and 5 alone, because the four-case runs of the copied deck there were made only before the change and on the 16u/2u clamp (30.19 and 27.35 us, 0.78 and 1.15 %).

## Level shifter

- With the weak reset pull-up's gate on the input, the shifter stayed high at ss and -40 C after DVDD was removed, because an unpowered driver leaves the input near 0.2 V. The gate is on DVDD now.
- With equal cross-coupled PMOS, the output glitched to 1.4 V at power-up at ss. A 4:1 ratio makes the power-up clean.

## Benches

- A DC solve of the whole IP fails often. Source stepping leaves the working branch at the start-up paths, and the transient fallback then stops with "timestep too small" or lands in a dead state. Every bench that needs an operating point now seeds it with .nodeset values taken at the end of a 150 us power-up transient of the same circuit (benches/poweron.py), and every node has a 1e12 Ω path to ground (rshunt). A code change needs its own power-up, because a DC solve seldom flips the level shifters' latches.
- An ideal current-sink load pulled VOUT to -28 V whenever a solve landed with the pass device off, and those points broke convergence for the next one. The VCO load is a current that falls away below 0.3 V.
- Tian's formula, fed with 10-digit wrdata values, flipped sign where |T| exceeds 1e5. The loop bench uses Middlebrook's form with v(vout) and v(fb) written directly.
- The startup bench first measured overshoot from the end of the returning ramp and missed the peak, which comes while VDD is still rising. Overshoot now counts from the start of each ramp.
- The trim search first stepped the TRIM pins through all 16 codes in one transient, with 10 ns edges through 1 kΩ. It stopped with "timestep too small, trouble with node vdd" in 10 of 20 mismatch samples at tt, always a few nanoseconds into a trim edge. The node that moved was DVDD, which the bench fed through 10 Ω with no capacitance, so the decoder's crowbar current at each edge pulled down the gates of all 16 level shifters' weak pull-ups. Every bench now gives DVDD and VDD their pad and local decoupling (10 pF each), and the decoder's select lines and the trim inputs carry estimated wire loads (10 fF and 30 fF). With these, 7 of the 9 sample decks that had stopped ran through (rerun by hand from their run folders), but after the change to the amplifier's mirrors (see Error amplifier and pass device) the nominal tt search stopped again, with Gear and with the trapezoidal rule. The search now applies each code before the supply comes up, as strapped pins are, and reads the output at the end of a power-up (100 us then, 70 us since the decks were shortened, see below). It starts at code 8, jumps by the nominal step and walks until the nearest code tried has both neighbours tried, which takes two or three power-ups, and the trim bench powers up at all 16 codes. No trim edge is integrated, and no latch has to flip in a DC solve.
- The first CI run crashed inside the sign-off because the disk filled. Each power-up seed wrote every node at every time step, up to 2.2 GB for one mismatch sample. A seed now keeps only the last microsecond of its power-up.
- The held points of the accuracy bench were DC solves seeded from one power-up at 27 C and 3.3 V. At -40 C and 1.6 V they failed and each took a power-up of its own, and the 30 solves took longer than the search. The points are now read from one transient for each temperature, which powers up at the highest supply and then steps the supply down and the load across. A point whose output still moves by more than 0.1 mV over the last 5 us of its dwell fails the bench. For mismatch sample 1 at tt both methods give the same lowest and highest output to 1 uV (1.19470 and 1.22259 V). The TC bench holds its code the same way, so the DC method and its per-point fallback are gone.
- At ss_cold every DC solve seeded from a power-up fell back to ngspice's transient operating point. That fallback ends while the amplifier's kn timer is still at 1.0 V, so VOUT read 0 V (psrr, dropout, loop, load_step, startup). The seed left the trim logic, the tap lines and the level shifters at 0 V, and at DVDD 1.08 V and -40 C Newton could not raise them. Every seed is powered up at its deck's own code, so these nodes are now seeded too, and the psrr solve at 2.5 V converges at once (1.2444 V). A singular matrix that ngspice recovers from by gmin stepping no longer fails a bench.
- With the DVDD decoupling and the amplifier's new mirrors, the 1.6 V power-up of the dropout bench stopped at 35.2 us ("timestep too small, trouble with node dvdd"), where the amplifier's start-up mute releases near VOUT = 0.9 V. It runs through at 50 ns steps, so every power-up that stops this way is run once more at 50 ns, and the log says so. At ss_cold the trim bench's power-ups at codes 10 and 14 stopped there even at 50 ns, because the inverter node snb, which drives the mute device MPK, had only its drain capacitance and switched in one step. A 0.1 pF cap_cmim on snb (CSNB) makes the mute let go over tens of nanoseconds, and all 16 codes then run at 200 ns steps (`signoff sim signoff/cuneo_rail.toml trim --corner ss_cold`: 17.75 to 17.94 mV).
- The startup bench solved its 5 mA operating point from the 0 mA seed, which failed at ss_cold. Each load case now has its own power-up seed (`--each case=0,1`).
- On the extracted core the start-up bench took 5.5 minutes for one of its four load cases at tt, and the line-step bench 11 minutes for four, which would have pushed CI past 30 minutes. Their largest time steps went from 20 ns to 100 ns (start-up, line step) and from 10 ns to 50 ns (load step), and the start-up record from 420 to 290 us, with the dip after 130 us instead of 200 us, so that each ramp still has more than 100 us to settle in. Each line-step edge now has a window of at least 105 us, because a window shorter than the 100 us row would pass an output that never settles. At tt the load step gave 30.28 mV and 2.99 us against 30.74 mV and 2.96 us at the finer step, and the start-up bench ran its four cases in 290 s (`signoff sim signoff/cuneo_rail.toml load_step --corner tt`, and likewise startup).
- The last CI run before the drawn core's redesign took about 43 minutes on 8 cores, above the 30 minute target. The accuracy bench runs 20 mismatch samples at each of the three corners, and one sample took 168 s at ss_cold, so those 60 runs were most of the sign-off. Each held transient now powers up in 70 us instead of 100 us, gives each supply step 30 us instead of 40 us, and takes time steps of up to 1 us instead of 200 ns, because the output only settles between edges. A dwell of 12 us after a load step was tried too, but at ss_cold the release from 5 to 0 mA still moved 0.13 mV in its last 5 us and failed the bench, so the load dwell stays at 20 us. At ss_cold the accuracy bench's nominal sample then took 95 s and printed the same 30 outputs to 10 uV, and the regulation, TC and trim benches printed the same figures as before (`signoff sim signoff/cuneo_rail.toml trimmed --corner ss_cold --samples 0`, and likewise regulation, tc and trim, before and after).

## Trim steps and spans

The taps were graded for equal 17.5 mV steps at tt, which puts the span above code 8 at 7 steps, 122.5 mV or 10.2 % of 1.2 V. At the crossing of ss, 105 C and 1.6 V the trim bench gave 9.96 % (`signoff sim benches/crossings.toml trim --corner ss_hot_low`), just below the 10 % row. The seven steps above code 8 were then graded for 17.8 mV (xschem/trim_ladder_gen.py, --up-step), which lengthens the seven tap pieces above tap 8 by 0.06 to 0.08 um and shortens R1's end piece from 14.76 to 14.25 um. The ladder's layout takes the same lengths and still passes DRC and LVS. At ss_cold_high the span above code 8 rose from 10.05 to 10.22 % and the largest step from 18.01 to 18.25 mV. The figures at the other corners are in doc/crossings.md and in the CI sign-off.

Once VCTAT came from the emitter, VCTAT and the output at code 8 no longer moved with process, and the spans above code 8 at the corners came close to the nominal one. With 17.8 mV steps above code 8 the trim bench gave 10.05 % above code 8 at tt, 10.01 % at ff_hot, 9.82 % at ss_hot_low and 9.98 % at tt_rc_wcs. Those steps are now graded for 18.4 mV, which lengthens the seven tap pieces above tap 8 by 0.13 to 0.16 um and shortens R1's end piece from 14.25 to 13.24 um. The ladder's layout takes the same lengths and passes DRC and LVS. Tap 8 and the taps below it are unchanged, so the core row and the output at code 8 are too. The real steps then shrank from code 0 towards code 8, by 0.8 mV at tt and by 2.1 mV at the crossing of ff, -40 C and 3.6 V, where the step from code 0 to code 1 was 19.85 mV against the 20 mV limit (`signoff sim benches/crossings.toml trim --corner ff_cold_high`). At -40 C the emitter sits near 0.85 V, so the code-0 output of 1.05 V leaves only about 0.2 V across the feed string. The generator's line sensitivity there rises from 0.052 V/V with a 1.2 V feed to 0.13 V/V with 1.05 V, against 0.041 and 0.068 V/V at tt (`signoff sim benches/design/ctat.toml ctat_line --corner ff_cold_high --schematic`, and likewise for tt). The steps at and below code 8 are therefore graded for 17.2 mV, which shortens the eight tap pieces below tap 8 by 0.09 to 0.11 um and lengthens R2's end piece from 11.08 to 11.84 um. The ladder's layout takes these lengths too and passes DRC and LVS. The lengths had been typed into layout/ladder.py a second time, so layout/ladder.py now reads the pieces from xschem/trim_ladder.sch, and the drawn GDS came out identical to the typed version. The trim bench now gives the figures below (`signoff sim signoff/cuneo_rail.toml trim --corner tt`, and `signoff sim benches/crossings.toml trim --corner ss_hot_low` for the crossings). The largest step is 19.41 mV, from code 0 to code 1 at ff_cold_high, and the smallest span is 10.15 % above code 8 at ss_hot_low.

| Corner | Steps | Span below / above code 8 |
|---|---|---|
| tt | 16.90 to 17.99 mV | 11.53 / 10.39 % |
| ss_cold | 16.80 to 17.90 mV | 11.58 / 10.42 % |
| ff_hot | 17.00 to 18.07 mV | 11.60 / 10.35 % |
| ss_cold_high | 16.85 to 17.96 mV | 11.56 / 10.42 % |
| ff_hot_low | 16.92 to 18.00 mV | 11.60 / 10.28 % |
| ff_cold_high | 17.43 to 19.41 mV | 12.12 / 10.66 % |
| ss_hot_low | 16.58 to 17.63 mV | 11.41 / 10.15 % |
| tt_rc_wcs | 16.69 to 17.80 mV | 11.43 / 10.32 % |
| tt_rc_bcs | 17.16 to 18.26 mV | 11.71 / 10.50 % |

The table above belongs to the emitter-based generator and its ladder. The ladder is now graded for the threshold-referenced generator (see Accuracy after trim): 18.2 mV from code 0 to code 3, 15.3 mV to code 4, 13.5 mV from code 4 to code 8, 15 mV from code 11 to code 12 and 18.97 mV for the other steps above code 8. The trim bench gives 13.56 to 19.00 mV at tt, 13.81 to 19.41 mV at ss_cold and 13.42 to 18.77 mV at ff_hot, with spans of 10.19 % or more below code 8 and 10.54 % or more above it (`signoff sim signoff/cuneo_rail.toml trim --corner tt`, and likewise), and doc/crossings.md holds the six crossings.

## Trim code changes while the part runs

The review of the first cut recorded that a code step from 2 to 3 at 2.5 mA stopped 4 ns into its edge at ss_cold ("timestep too small", trouble at node vdd). The same step was first run on the landed circuit from the iq bench's ss_cold run folder, at 2.5 mA, with the pins driven through their 1 kohm: with 10 ns and 1 ns edges under Gear, with 1 ns edges under the trapezoidal rule, at 200 ns largest steps, and with a 0.1 ns edge through 1 ohm. All five ran through, and the output moved from 1.1369 to 1.1548 V within 0.15 us, so the stop itself was not reproduced. The trim bench was then changed to drive the codes from 0 to 15 in one transient while the part runs, and its first run at the crossing of ss, -40 C and 3.6 V (`signoff sim benches/crossings.toml trim --corner ss_cold_high`) gave steps of 0.02 and 60.94 mV. Codes 1 to 3 and 9 to 11 gave the same output. Reading the tap lines showed that no tap was on at codes 1 to 3. The decoder's output had risen only to 0.86 V, and the level shifter's latch had not set.

The cause is in the level shifter. When its input rises, MN2 (gate at DVDD) passes the input onto node n, which MNN holds low while nb is high, so the decoder's output sags. MN1 must then pull nb down against MPB, whose gate is at 0 V with 3.6 V across it. At ss and -40 C a standard-cell output at 1.08 V loses that race. On the shifter alone (ss_cold_high models, input through 10 kohm), MN1 at 2u/0.45u and MNN at 0.3u/0.45u left the input at 0.81 V and the latch unset, and a 30 kohm driver failed even with MN1 at 8u. MN1 was widened to 8u/0.45u and MNN lengthened to 0.3u/4u, so MNN loads the rising input little, and the latch set from a 30 kohm driver. In the CI sign-off on a clean clone of aa772f1 the trim bench at tt then stopped at the step from code 8 to code 9 (trouble with node vdd) under Gear at both step sizes, and also with reltol 1e-3. The same deck ran through with MN1 at 4u, at 2u, and with the first cut's shifter, so MN1 is 4u/0.45u now. With MNN at 0.3u/4u that still sets the latch from a 30 kohm driver on the shifter alone, and the trim decks of ss_cold_high and ff_hot_low, rerun from their run folders with MN1 at 4u, give the same outputs to 1 uV as with 8u. The next CI sign-off (clean clone of 8f1b9d4) then stopped the stepped transient at ss_cold, at the edge from code 4 to code 5, again with trouble at node vdd. The locked trim rows are therefore taken from a power-up at each code again (benches/trim.py), and the stepped run is its own bench, trim_stepped, with its own row trim_stepped_step (12 to 20 mV), which stood in signoff/pending until the mend below. Stepping still runs at tt, ff_hot and the six crossings. A power-up per code hid the fault, because the latches then take their state from the inputs while VDD rises. The trim bench now gives 17.90 to 18.01 mV at ss_cold_high, with all 15 trim edges integrated. A latch that does not follow its code at other corners and samples would again show as a step outside 12 to 20 mV.

The stop itself then appeared at the crossing of ff, 105 C and 1.6 V, 7 ns into the step from code 11 to code 12 (`signoff sim benches/crossings.toml trim --corner ff_hot_low`). With the level shifter of the first cut, a shortened deck of that step stopped with "trouble with node vdd", which is the review's case, and with the mended latch it stopped at the same instant with trouble at shifter 12's node weak_source, under Gear and under the trapezoidal rule, at 50 and 10 ns largest steps. It ran through only with reltol relaxed to 1e-3. weak_source is driven by the diode MPD alone, so when nb swings, the coupling through MPW's 100 um channel lifts it above VDD, where the diode is off and nothing holds the node. A 25 fF cap_cmim from weak_source to VDD (CWS) holds it, and the same deck then runs at reltol 1e-4 and gives the same outputs as the relaxed run (1.182576 and 1.199377 V at codes 11 and 12). The trim bench at ff_hot_low now runs all 15 edges at 200 ns steps.

The stop at ss_cold comes from the integration, not from the circuit. The trim_edge bench powers up at code 4, drives code 5 onto the pins at 100 us as the stepped bench does, and runs the edge at 30, 50, 70 and 100 ns largest steps (`signoff sim benches/crossings.toml trim_edge --corner ss_cold`). It stops at 50 ns (timestep too small, trouble with node vdd) and runs through at the other three. At tt it runs through at all four. The last accepted point is 3.96 ns into the edge. There trim_0 has reached 0.42 V, the decoder's first gates are only beginning to conduct, and nothing in the level shifters has moved yet.

| Node at the last accepted point | Shifter 4 | Shifter 5 |
|---|---|---|
| in (tap_sel) | 1.080 V | 0.6 uV |
| n | 1.599 V | 0.6 uV |
| nb | 0 V | 1.599 V |
| weak_source | 1.585 V | 1.585 V |
| out | 1.599 V | 0 V |
| out_b | 0 V | 1.599 V |

VDD is 1.5987 V, DVDD 1.0800 V and VOUT 1.1726 V, and the supply draws 2.646 mA. The tap switches' sources sit near 0.44 V, so the switch of tap 4 has 1.15 V of gate drive. The full stepped deck at 50 ns stops from the same state, 3.29 ns into the edge with trim_0 at 0.35 V.

Where the edge is integrated, it is benign and does not depend on the step. In the 30 ns run, tap_sel_4 falls in 181 ps from 6.59 ns into the edge, tap 5 turns on at 8.40 ns and tap 4 turns off at 11.29 ns. VDD moves by 0.02 mV, the supply current by 47 uA and DVDD by 0.44 mV. The fast select edge couples through MN1's gate and takes nb of shifter 4 to -0.25 V and its unused out_b to -0.15 V, and nb of shifter 5 to 1.687 V, 88 mV above VDD. No junction conducts measurably at these biases and -40 C. Shifter 5 sets 7.61 to 7.64 ns into the edge at every step that runs, and VOUT 1 us after the edge agrees to 0.06 mV (1.189732 to 1.189791 V). The full stepped deck, rerun by hand from the run folder of `signoff sim signoff/cuneo_rail.toml trim_stepped --corner ss_cold` with 30 and 70 ns largest steps, runs all 16 codes and gives steps of 17.88 to 18.17 mV at both. Every latch therefore follows its code at ss_cold.

The 50 ns deck of trim_edge was rerun by hand from its run folder with one change at a time.

| Change to the 50 ns deck | Result |
|---|---|
| none | stops 3.96 ns into the edge, trouble with node vdd |
| 100 Newton iterations a time point (itl4) | stops at the same instant |
| 1e15 ohm resistors that number every node ahead of vdd | stops, trouble with node dvdd |
| as above, with dvdd numbered after vdd | stops, trouble with node rst_n |
| trapezoidal rule | runs through |
| Gear at first order (maxord=1) | runs through |

Whichever node is numbered first is reported, even rst_n, which its 1 kohm holds at DVDD. Newton's iterate is therefore wrong at every node at once, and it stays wrong at steps down to 6e-20 s after a point that was accepted. In the ngspice source, a rejected step is retried from the last Newton iterate, and the kit's compiled PSP devices take their terminal voltages from that iterate, so one failed large step can leave no way back. This mechanism was read, not tested.

Changes to the circuit moved the stop instead of removing it. They were tried on a short deck cut by hand from the stepped bench's run folder (power-up at code 4, code 5 at 100 us), which stops at 50 and 100 ns and runs at 30 and 70 ns as it stands.

| Change to the short deck | Largest steps that stop |
|---|---|
| none | 50 and 100 ns |
| behavioural shifters at codes 4 and 5 | 50 ns (only step run) |
| behavioural shifters at the other 14 codes | none |
| behavioural decoder, select edges of 1.3 ns or 114 ps | none |
| weak pull-up removed from the other 14 shifters | 50 ns |
| CWS removed from the other 14 shifters | 50 and 70 ns |
| 10 fF on every shifter's n and nb | 50 ns |
| 10 fF on every shifter's out and out_b | 50 ns |
| out_b inverter removed from every shifter but tap 8's | 100 ns |
| 1 fF on every net of the decoder | 50 ns (only step run) |
| differential input to every shifter | none |

With the differential input, a standard-cell-sized inverter at DVDD drives MN2, whose source goes to VSS, so the select line drives gates only. The stepped bench then ran at ss_cold on its 50 ns retry (17.88 to 18.17 mV), but trim_edge stopped at 100 ns, 3.80 ns into the edge, so the change was not kept. The stop at ff_hot_low was of another kind. With CWS taken out again, the stepped run there stops at the first edge at 200 and 50 ns, with trouble at shifter 1's weak_source, which is numbered well after vdd (`signoff sim benches/crossings.toml trim_stepped --corner ff_hot_low`), so that mend stands. Whether MN1 at 4u removed the stop at tt or only moved it was not checked. The mend is therefore in the integration. When the stepped deck stops under Gear at both 200 and 50 ns, benches/rail.py reruns it once under the trapezoidal rule at 50 ns steps, with the same reltol of 1e-4, and the log says so. At ss_cold the trim_stepped bench then runs all 16 codes on that rerun and gives steps of 17.88 to 18.17 mV (`signoff sim signoff/cuneo_rail.toml trim_stepped --corner ss_cold`), the same to 0.01 mV as the trim bench, which powers up at each code, and the same as the Gear runs at 30 and 70 ns above. The decks that run under Gear are not rerun, so tt and ff_hot keep their figures.

## Bench operating points

The psrr, noise, loop and iq benches read a figure from an operating point that nothing checked, so a solve that landed with VOUT near 0 V and the VCO load fallen away would pass. Every bench run through benches/run.py now prints VOUT and the load current at its operating point, through an ammeter in series with the VCO load, and fails unless VOUT is within 1 % of the output at the end of its own power-up and the load draws its whole current (measure/operating.py). A power-up that ends outside 0.9 to 1.5 V fails too, so a dead or stuck seed can't pass by agreeing with itself. The iq bench now starts from the same seeded operating point and averages the supply currents over the last 50 us of a 100 us transient, 51.8 uA at tt as before.

## Noise ranking

ngspice's per-instance totals are wrong for the kit's compiled devices (MPM2 read 5,262 uV against a 160 uV total at tt). The noise bench now ranks each device by the root-sum-square of its own sources and fails unless all devices add up to the total within 1 %. At tt they add up to 159.53 uVrms exactly, and the largest are the PTAT source's PMOS mirror MPM1 and MPM2 (80.1 and 80.0 uVrms), its sink degeneration resistors XRD1 and XRD2 (42.4 uVrms each), the pair unit MNU0 (38.9 uVrms), and R3 and the sink's other degeneration resistors (25.7 uVrms each) (`signoff sim signoff/cuneo_rail.toml noise --corner tt`). The stretch row stays open.

## The drawn core

The core is drawn by layout/rail_core.py from the kit's PCells, one part file for each pair of blocks (layout/references.py for the PTAT source and the CTAT generator, layout/ladder.py for the trim ladder and the pass device, layout/amplifier.py for the error amplifier). It measures 336 by 266 um, 0.089 mm² (rail_core.area_um2 = 89,258 from signoff's LVS), and passes the kit's DRC, LVS against build/lvs/rail_core.spice and extraction (`signoff run signoff/rail_core.toml`). Its own core bench holds tap 8 on, which is the untrimmed output, with 5 mA and 200 pF on the output. With VCTAT taken from an NMOS threshold it gave 1.1344 V at ff_hot and 1.2404 V at ss_cold on the extracted core, outside 1.17 to 1.23 V, and met the row at tt. Zero slope over temperature put the output at (1 + R2/R1)·f·(VTH0 + α·T0), so the output moved by about 1.5 times the threshold's process shift, some 50 to 70 mV between tt and the fast or slow corner.

The emitter-based generator that met the row is gone, because the pnpMPA device is outside the specification's list (see CTAT generator). With the threshold-referenced generator restored and the accuracy work above, the drawn core gives the figures below (`signoff run signoff/rail_core.toml`). The row is met at tt and missed at ss_cold and ff_hot, and it stands in signoff/pending. Its three attempts within the technique are in doc/attempts/core_function_1_weighted_vgs.md, core_function_2_tracking_r3.md and core_function_3_strong_inversion.md. They show why any output that is a multiple of one threshold moves by about Vout·ΔVTH/VGS(0 K), some 5 % of its level, and none came closer than the plain diode.

| Corner | Restored first cut | Final design |
|---|---|---|
| tt | 1.1959 V | 1.1963 V |
| ss_cold | 1.2404 V | 1.2452 V |
| ff_hot | 1.1344 V | 1.1426 V |

The final design's figure at ss_cold is the worse of the two, because the CTAT weight went up by about 1 % for the curvature diode and the output's process shift rises with it. The row judges the untrimmed output at tap 8 only. After one trim every corner meets the accuracy rows (see Accuracy after trim).

The changed devices are drawn as follows, and DRC and LVS pass.

- The CTAT generator's diode (200u/4u, ng = 10) sits between two substrate ties with its feed string and divider above it, as in the first cut. The divider's units are read from the schematic, so the three shorter top units are drawn at 57.1 um, and a top join between units of different lengths rises to the taller head. The three top units take the middle of the row and the seven bottom units stand on both sides of them, with one Metal2 jump over the middle, so that the two parts' centroids lie within 0.7 of a pitch of each other (3 units against 7 can't share one exactly). The core's figure came out the same to 1 uV as with the units in string order.
- MNQ (120u/4u, ng = 6) closes the PTAT source's output row on the right, beside the detector, inside the row's thick-oxide region and between its ties. Its gate and drain join the force line's track, which now runs along the whole row.
- The NMOS mirrors of the error amplifier keep their A B B A halves at 40u/4u each, and their row runs further right.
- layout/ladder.py reads the unit length from the schematic (19.6 um now), and the MIM plate's TopMetal1 stub reaches past the plate's top edge, so that a shorter unit row leaves no notch.

