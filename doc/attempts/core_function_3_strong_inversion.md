# Core function, attempt 3: the threshold taken in strong inversion

The letter's generator gives VCTAT = √g·VTH from two MOS of ratio g, with devices in saturation (the buffered PTAT-plus-CTAT reference letter, section "Proposed architecture: implementation"). The baseline figures and the 0 K argument are in attempt 1. By that argument the output moves by Vout·ΔVTH/VCTAT(0 K) for any multiple of VTH, so g sets the level and not the process shift. What the letter's sizing does change is the inversion level. In strong inversion VGS = VTH + Vov, and Vov rises with temperature as the mobility falls, so VGS extrapolates to a higher voltage at 0 K than a weak-inversion diode does. The relative shift falls if the overdrive's own process shift is small. This attempt runs that lever on the existing generator, since the letter's text does not give the two-MOS circuit in enough detail to rebuild it, and its output is a fixed multiple of VTH in any case.

## Circuit run

The CTAT diode becomes a 4u/4u hv NMOS (ng = 1) in place of 200u/4u, fed by the same 9 rppd units from the output. The rhigh divider is re-tapped to 318 and 282 um for the level at 27 C. The deck is benches/design/core_strong.sp (`signoff sim benches/design/core_function.toml core_strong --corner tt --schematic -j 1`, and likewise).

| Corner | Row figure | Output at 27 C | Spread over -40 to 105 C |
|---|---|---|---|
| tt | 1.1421 V | 1.1421 V | 177.7 mV (1069 ppm/C) |
| ss_cold | 1.0891 V | 1.1702 V | 170.5 mV |
| ff_hot | 1.2004 V | 1.1045 V | 180.8 mV |

At 27 C the process shift is +28 mV at ss and -38 mV at ff, about 0.6 times the weak-inversion diode's. The output now rises by 1.23 mV/K at tt, because the diode's slope has fallen with the shift. The CTAT term referred to the output falls by only 0.33 mV/K, against the 1.55 mV/K that R2·IPTAT needs. Restoring a flat output needs R2·IPTAT cut to about 0.1 V and (1 + R2/R1)·VCTAT raised to 1.1 V, and then the 0 K argument returns the shift to 5.6 % of the CTAT term, about 62 mV. The row figures here are met only at ff_hot, and only because the temperature slope and the process shift happen to cancel at 105 C.

## Verdict

Not kept. The shift and the slope fall together, as in attempt 1, and the trade sets the output's process shift at 5 to 6 % of its level for any generator whose output is a multiple of a threshold. The two-MOS √g·VTH circuit itself was not built or run.

## Re-weighted for a flat output

The run above keeps the ladder, so R2·IPTAT stays near 0.46 V and the output is no longer flat. benches/design/ctat_inversion.py takes the other route at block level. It runs diodes at several inversion levels beside the PTAT source at tt, at ss with res wcs and at ff with res bcs, chooses the two weights of the output equation (a·VGS and R2·IPTAT, 1.20 V at 27 C, least box range at tt) for each diode, and then trims each process back to 1.20 V at 27 C (`build/venv/bin/python3 benches/design/ctat_inversion.py`).

| Diode and feed | VGS at 27 C | R2 for a flat output | Untrimmed at ss / ff | Box range at tt |
|---|---|---|---|---|
| 200u/4u, 720 um of rppd from 1.2 V (the product) | 0.546 V | 92.6 kΩ | +49.5 / -51.6 mV | 8.5 mV |
| 20u/8u, 360 um of rppd | 0.769 V | 44.5 kΩ | +37.6 / -38.9 mV | 2.5 mV |
| 4u/8u, 720 um of rppd | 0.863 V | 28.8 kΩ | +30.8 / -31.7 mV | 0.7 mV |
| 20u/8u, fed with 0.7 of IPTAT | 0.738 V | 35.4 kΩ | +52.6 / -54.3 mV | 3.1 mV |

With the weights refitted, a diode fed from the output through a resistor does move less with process in strong inversion. The resistor feed works as a local feedback, because a higher threshold leaves less voltage across the feed and so less current. At 4u/8u the untrimmed spread is about ±31 mV, close to the row's ±30 mV, but the row would still be missed at ff_hot by some 6 mV, since tt sits near 1.196 V. A current feed loses that feedback and moves as much as the weak-inversion diode.

This route was not built, for three reasons that the runs show. The flat output needs R2·IPTAT cut to 0.14 V, so R2 falls to 29 kΩ with the 5 uA sink and the ladder to about 47 kΩ, which adds some 19 uA of quiescent current. The diode sits at about 0.91 V at ss and -40 C, so a feed from an output trimmed to 1.05 V at code 0 has only 0.14 V across it. Already at 20u/8u the generator's line sensitivity is 0.116 V/V at tt (the product cell with MD at 20u/8u and nine 40 um feed units, `signoff sim benches/design/ctat.toml ctat_sweep --corner tt --schematic`), against 0.049 V/V for the product, which would cut the loop's DC feedback factor from 0.46 to about 0.28 and raise the load regulation error by the same ratio.
