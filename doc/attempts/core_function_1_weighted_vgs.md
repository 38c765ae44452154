# Core function, attempt 1: a weighted difference of PMOS and NMOS gate voltages

The row core_function holds the untrimmed output of the core alone (tap 8, 200 pF, 5 mA) within 1.170 to 1.230 V. With the threshold-referenced CTAT generator (VCTAT at 7/10 of the VGS of a 200u/4u hv NMOS diode fed from the output through 9 rppd units) the schematic core gives the figures below (`signoff sim signoff/rail_core.toml core --corner tt --schematic -j 1 --out build/run/core_tt`, and likewise for ss_cold and ff_hot). The same circuit built from its blocks in benches/design/core_threshold.sp agrees to 0.1 mV and adds the output at 27 C at each corner's process, and the spread over five temperatures from -40 to 105 C (`signoff sim benches/design/core_function.toml core_threshold --corner tt --schematic -j 1`, and likewise).

| Corner | Row figure | Output at 27 C | Spread over -40 to 105 C |
|---|---|---|---|
| tt | 1.1959 V | 1.1959 V | 7.3 mV (42 ppm/C) |
| ss_cold | 1.2405 V | 1.2447 V | 11.4 mV |
| ff_hot | 1.1344 V | 1.1390 V | 9.2 mV |

## Why the output follows the threshold

For a flat output the CTAT term's slope must cancel R2·IPTAT/T, so the output equals (1 + R2/R1) times VCTAT extrapolated linearly to 0 K. If VCTAT is any fixed multiple of one gate voltage, the output therefore moves by Vout·ΔVTH/VGS(0 K), whatever the multiple. For the hv NMOS diode (0.50 V at 27 C, -1.2 mV/K, about 0.86 V at 0 K, -46 mV at ff) that is 5.4 %, or 64 mV at 1.2 V. Resistor ratios, R3 and the divider only move the level and cannot change this ratio.

A weighted combination a·VGSn + b·VSGp changes it only through the two devices' own ratios of shift to 0 K value. From device runs at 1.5 uA (NMOS 0.501 V, -1.20 mV/K, +44/-46 mV at ss/ff; PMOS 0.623 V, -1.40 mV/K, ±50 mV), with u and v the weights referred to the output (u = (1 + R2/R1)·a) and the flat-output condition 0.861·u + 1.043·v = 1.2 V:

| Weights | Shift at ff | Shift at ss |
|---|---|---|
| NMOS alone (u = 1.39) | -65 mV | +61 mV |
| PMOS alone (v = 1.15) | -57 mV | +57 mV |
| u = -11, v = 10.3 | 0 mV | +27 mV |
| u = -14, v = 12.7 | +15 mV | +19 mV |

A sum of the two voltages stays between the single-device figures. Only a difference with the PMOS weighted more helps, because the difference of two voltages whose shift and slope are nearly proportional (37.5 K and 35.7 K) cancels its slope along with its shift. It then needs weights of 5 to 7 inside VCTAT (output weights of 11 to 14): gate voltages multiplied to 2.5 to 5 V, which the 1.6 V supply can't hold, and a threshold mismatch amplified by the same factor. The weighted-ΔVGS reference (K. N. Leung and P. K. T. Mok, "A CMOS Voltage Reference Based on Weighted ΔVGS for CMOS Low-Dropout Linear Regulators", section II) uses its weights to cancel the temperature slope, which is the opposite of what this row needs.

## Circuit run

The largest weight that fits was run: a PMOS VSG multiplier (200u/4u, source and body at x, an rhigh divider of two 500 um units setting VSG to half of x, so x = 2·VSG) fed from the output through 600 um of rppd, and an NMOS source follower (200u/4u) from x to VCTAT, loaded by 210 um of rhigh. VCTAT is zero until the output passes about 0.6 V, so 1000 um of rhigh from the output to VCTAT starts it. The deck is benches/design/core_weighted.sp (`signoff sim benches/design/core_function.toml core_weighted --corner tt --schematic -j 1`, and likewise).

| Corner | Row figure | Output at 27 C | Output at 105 C |
|---|---|---|---|
| tt | 1.6076 V | 1.6076 V | 1.5945 V |
| ss_cold | 0.5436 V | 1.4360 V | 1.4146 V |
| ff_hot | 1.5369 V | 1.5443 V | 1.5369 V |

With the weight of 2 the slope from 27 to 105 C is nearly zero at tt (-0.17 mV/K) only with VCTAT at 0.58 V, so the level is 0.41 V too high, and a divider to bring VCTAT down to 0.375 V takes the slope away again. The process shift at 27 C is -171 mV at ss and -63 mV at ff, larger than with the NMOS diode. At -40 C the generator did not start at any corner (0.54 to 0.57 V), because the start-up resistor can't lift x above the follower's threshold in the cold. The device-run weights above do not carry over to the multiplier, whose PMOS works at about 0.5 uA and whose follower has its body at vss.

Other multiplier ratios (1.4 to 2.3) and divider taps were run on scratch copies of this deck and are not recorded as figures. None came near the row.

## Verdict

Not kept. The difference that would cancel the process shift needs gate voltages multiplied beyond the supply, and the run that fits misses the level, the start-up in the cold and the row.
