# Crossings

The sign-off corners pair slow with cold at low supply and fast with hot at high supply. The runs below take each block's shortest bench once, outside CI, to the other crossings that the specification's ranges allow. The corners are defined in benches/crossings.toml, which includes the sign-off configuration and adds them, and every run is `signoff sim benches/crossings.toml BENCH --corner CORNER`. The benches of the whole IP simulate the extracted core, as in CI, and startup_blocks simulates the two blocks' schematics.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | -40 C | wcs |
| ff_hot_low | ff | 1.6 V | 105 C | bcs |
| ff_cold_high | ff | 3.6 V | -40 C | bcs |
| ss_hot_low | ss | 1.6 V | 105 C | wcs |
| tt_rc_wcs | tt | 3.3 V | 27 C | wcs |
| tt_rc_bcs | tt | 3.3 V | 27 C | bcs |

## PTAT source and CTAT generator

Bench startup_blocks: each block alone after a 10 us supply ramp, loaded with its next stage. Rows startup_blocks (settling to 1 %, at most 100 us) and startup_blocks_final_value (at most 1 %). These runs were made on commit 8013c94, where the CTAT generator takes half of a pnpMPA emitter's VBE. The PTAT source has not changed, and its two currents are the same as before the change to the last printed digit. VCTAT now moves with temperature but hardly with process. It is 0.422 V at -40 C, 0.374 V at 27 C and 0.316 V at 105 C, within 0.5 mV between the two crossings at each temperature, and it settles within 0.26 us of the end of the ramp. The latest settling is the PTAT source's at every crossing.

| Corner | IPTAT | Amplifier bias | VCTAT | Latest settling | Final error | Result |
|---|---|---|---|---|---|---|
| ss_cold_high | 3.683 uA | 3.672 uA | 0.4223 V | 2.20 us | 0.0001 % | met |
| ff_hot_low | 6.906 uA | 6.914 uA | 0.3161 V | 0.84 us | 0.0073 % | met |
| ff_cold_high | 4.540 uA | 4.532 uA | 0.4221 V | 1.62 us | 0.0005 % | met |
| ss_hot_low | 5.612 uA | 5.615 uA | 0.3165 V | 2.23 us | 0.0001 % | met |
| tt_rc_wcs | 4.567 uA | 4.564 uA | 0.3741 V | 1.90 us | 0.0001 % | met |
| tt_rc_bcs | 5.662 uA | 5.658 uA | 0.3739 V | 1.40 us | 0.0000 % | met |

## Error amplifier and pass device

Bench psrr: supply rejection at 100 kHz with 5 mA, at 1.8, 2.5 and 3.6 V, from an operating point that must regulate with the whole load. Row psrr (at least 20 dB). These runs were made on commit 8013c94. Every operating point regulated with the whole 5 mA. The output at 1.8 V now lies within 1.187 to 1.197 V at every crossing, where it spread from 1.126 to 1.243 V with the earlier CTAT generator, and the rejection has moved by at most 0.4 dB.

| Corner | VOUT at 1.8 V | 1.8 V | 2.5 V | 3.6 V | Result |
|---|---|---|---|---|---|
| ss_cold_high | 1.1888 V | 25.07 dB | 26.15 dB | 26.98 dB | met |
| ff_hot_low | 1.1949 V | 26.68 dB | 27.64 dB | 28.68 dB | met |
| ff_cold_high | 1.1952 V | 26.44 dB | 27.26 dB | 28.10 dB | met |
| ss_hot_low | 1.1879 V | 25.24 dB | 26.47 dB | 27.48 dB | met |
| tt_rc_wcs | 1.1873 V | 25.48 dB | 26.40 dB | 27.31 dB | met |
| tt_rc_bcs | 1.1964 V | 26.37 dB | 27.35 dB | 28.26 dB | met |

## Trim ladder, level shifters and trim logic

Bench trim, which powers up at each code (benches/trim.py), was run again at the six crossings after VCTAT moved to a bipolar emitter and the ladder was re-graded for 17.2 mV steps at and below code 8 and 18.4 mV above it (`signoff sim benches/crossings.toml trim --corner NAME`). Rows trim_step (12 to 20 mV), trim_span_down and trim_span_up (at least 10 %). The output at code 8 now lies within 1.190 to 1.201 V at every crossing. The largest step is the one from code 0 to code 1 at ff_cold_high, 19.41 mV, where it was 19.85 mV with 17.5 mV steps below code 8.

| Corner | Code 0 | Code 8 | Code 15 | Steps | Span below / above code 8 | Result |
|---|---|---|---|---|---|---|
| ss_cold_high | 1.05647 V | 1.19453 V | 1.31903 V | 16.85 to 17.96 mV | 11.56 / 10.42 % | met |
| ff_hot_low | 1.05777 V | 1.19659 V | 1.31959 V | 16.92 to 18.00 mV | 11.60 / 10.28 % | met |
| ff_cold_high | 1.05471 V | 1.20023 V | 1.32820 V | 17.43 to 19.41 mV | 12.12 / 10.66 % | met |
| ss_hot_low | 1.05409 V | 1.18986 V | 1.31064 V | 16.58 to 17.63 mV | 11.41 / 10.15 % | met |
| tt_rc_wcs | 1.05563 V | 1.19181 V | 1.31483 V | 16.69 to 17.80 mV | 11.43 / 10.32 % | met |
| tt_rc_bcs | 1.06037 V | 1.20095 V | 1.32707 V | 17.16 to 18.26 mV | 11.71 / 10.50 % | met |

Bench trim_stepped (benches/trim_stepped.py) drives the codes from 0 to 15 onto the pins while the part runs, with 2.5 mA, and reads each code's settled output at the end of its dwell. Row trim_stepped_step (12 to 20 mV). The spans are worked out from the 16 printed outputs in the same way as the trim bench's, against the same 10 % limit. These runs were made on commit 8013c94. Every crossing ran all 15 trim edges under Gear at 200 ns largest steps, so none needed the rerun under the trapezoidal rule, and every code's output moved by less than 1 uV over the last 5 us of its dwell. At every crossing the stepped outputs at codes 0, 8 and 15 and the range of steps are the same as the trim bench's above, to the digits shown. The faults that the first stepped runs found and their mends are described in the design notes, section Trim code changes while the part runs.

| Corner | Code 0 | Code 8 | Code 15 | Steps | Span below / above code 8 | Result |
|---|---|---|---|---|---|---|
| ss_cold_high | 1.05647 V | 1.19453 V | 1.31903 V | 16.85 to 17.96 mV | 11.56 / 10.42 % | met |
| ff_hot_low | 1.05777 V | 1.19659 V | 1.31959 V | 16.92 to 18.00 mV | 11.60 / 10.28 % | met |
| ff_cold_high | 1.05471 V | 1.20023 V | 1.32820 V | 17.43 to 19.41 mV | 12.12 / 10.66 % | met |
| ss_hot_low | 1.05409 V | 1.18986 V | 1.31064 V | 16.58 to 17.63 mV | 11.41 / 10.15 % | met |
| tt_rc_wcs | 1.05563 V | 1.19181 V | 1.31483 V | 16.69 to 17.80 mV | 11.43 / 10.32 % | met |
| tt_rc_bcs | 1.06037 V | 1.20095 V | 1.32707 V | 17.16 to 18.26 mV | 11.71 / 10.50 % | met |

## Level shifters without DVDD

Bench dvdd_loss (benches/dvdd_loss.py) at ff_hot_low, on commit 8013c94. The bench is defined in benches/crossings.toml alone, so it runs only as `signoff sim benches/crossings.toml dvdd_loss --corner ff_hot_low`. The part powers up at code 3 with 2.5 mA, then DVDD, RST_N and the trim pins fall to 0 V in 10 us while VDD runs. Every level shifter must then select code 8, and the output must match a power-up at code 8.

| Corner | Code 3 | After DVDD is removed | Code 8 from a power-up | Difference | Result |
|---|---|---|---|---|---|
| ff_hot_low | 1.11075 V | 1.19659 V | 1.19659 V | 0.0000 % | falls back to code 8 |

## Not run at the crossings

The start-up, loop, load-step, line-step and accuracy benches of the whole IP were not run at these corners. Each takes many minutes on the extracted core, and the blocks' shortest benches above were taken instead.
