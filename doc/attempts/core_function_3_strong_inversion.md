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
