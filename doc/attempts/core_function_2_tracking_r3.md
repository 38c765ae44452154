# Core function, attempt 2: an R3 that tracks the threshold

The baseline figures and the reason that the output follows the threshold are in attempt 1. This attempt leaves VCTAT as it is and lets R2·IPTAT move against it: if R3 falls at ff and rises at ss, IPTAT rises where VCTAT falls. A triode MOS does that. An hv NMOS of 20u/4u with 0.87 V from gate to source at 25 mV across it measures 6.8 kΩ at tt, 8.9 kΩ at ss and 5.3 kΩ at ff (27 C), and changes by less than 2 % from 27 to 105 C, because the mobility's fall offsets the threshold's.

## Circuit run

R3 becomes R3S1 + (R3S2 ∥ MT) + R3P, with MT an hv NMOS of 12u/4u across R3S2 (lengthened to 40 um) and its gate at 3/4 of the output from an rhigh divider of 150 and 450 um. R3S2 keeps the source running while the output is still low. The CTAT generator, the ladder and the amplifier are unchanged. The deck is benches/design/core_tracking_r3.sp (`signoff sim benches/design/core_function.toml core_tracking_r3 --corner tt --schematic -j 1`, and likewise for ss_cold, ff_hot, tt_rc_wcs and tt_rc_bcs).

| Corner | Row figure | Output at 27 C | Spread over -40 to 105 C |
|---|---|---|---|
| tt | 1.1561 V | 1.1561 V | 30.0 mV (180 ppm/C) |
| ss_cold | 1.2079 V | 1.2073 V | 34.6 mV |
| ff_hot | 1.0666 V | 1.0928 V | 27.9 mV |
| tt_rc_wcs | 1.1586 V | 1.1586 V | not read |
| tt_rc_bcs | 1.1529 V | 1.1529 V | not read |

At 27 C the process shift is +51 mV at ss and -63 mV at ff, against +49 and -57 mV with the plain R3 (attempt 1). The output also falls by 180 uV/K at tt, since IPTAT has lost part of its PTAT slope, and the level is 40 mV low.

## Analysis

The only voltages in the core that do not move with the supply are the output and what is derived from it, so the gate must hang from the output. The output itself moves with the threshold by about 1.37·ΔVTH, and a gate at a fraction x of it moves by x·1.37·ΔVTH, which cancels most of the threshold's shift in MT's overdrive. With K = R2·IPTAT times MT's share of R3 divided by its overdrive (per volt), the output's shift becomes

    ΔVout = (1.37 - K)·ΔVTH / (1 - x·K)

which is smaller than 1.37·ΔVTH only while x·1.37 < 1, that is for a gate below 0.73 of the output. At x = 0.75 as run, the tracking is lost and the path through MT is positive feedback on the output, which made the shift larger. A lower gate puts MT in weak inversion, where its resistance moves exponentially with the threshold and the temperature. The same positive feedback gives the core a second state with MT off: a larger MT (24u/4u, start-up path of 200 um) settled at 0.91 V at tt on a scratch copy of this deck. Other sizings (MT of 10u to 40u, gate from the CTAT feed string, where the diode's VGS cancels half of the tracking) were run on scratch copies and are not recorded as figures.

Note that signoff pairs ss with res wcs and ff with res bcs, which moves the rppd of R3 and of R2 together by about 10 %. A MOS share in R3 tracks only by what it moves beyond that, and it makes the output depend on the resistor corner on its own. In this run tt_rc_wcs and tt_rc_bcs differ by 5.7 mV, against 17.4 mV with the plain R3, whose feed resistors move the diode current. A share of rhigh in R3 would seem to track through that pairing alone and is not physical, so it was not run.

## Verdict

Not kept. The gate drive that a triode R3 needs must be fixed in absolute terms, and the core has no such voltage apart from the output, which carries the threshold's shift back into the gate.
