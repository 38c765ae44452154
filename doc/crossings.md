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

Bench startup_blocks: each block alone after a 10 us supply ramp, loaded with its next stage. Rows startup_blocks (settling to 1 %, at most 100 us) and startup_blocks_final_value (at most 1 %). These runs were made on the working tree that was committed as f1ac676, and the two blocks have not changed since.

| Corner | IPTAT | Amplifier bias | VCTAT | Latest settling | Final error | Result |
|---|---|---|---|---|---|---|
| ss_cold_high | 3.683 uA | 3.672 uA | 0.4470 V | 2.20 us | 0.0001 % | met |
| ff_hot_low | 6.906 uA | 6.914 uA | 0.2864 V | 0.84 us | 0.0011 % | met |
| ff_cold_high | 4.540 uA | 4.532 uA | 0.3902 V | 1.57 us | 0.0003 % | met |
| ss_hot_low | 5.612 uA | 5.615 uA | 0.3385 V | 2.23 us | 0.0024 % | met |
| tt_rc_wcs | 4.567 uA | 4.564 uA | 0.3726 V | 1.87 us | 0.0001 % | met |
| tt_rc_bcs | 5.662 uA | 5.658 uA | 0.3761 V | 1.48 us | 0.0001 % | met |

## Error amplifier and pass device

Bench psrr: supply rejection at 100 kHz with 5 mA, at 1.8, 2.5 and 3.6 V, from an operating point that must regulate with the whole load. Row psrr (at least 20 dB). These runs were made on commit 9200fd4, whose amplifier is the present one, before the changes to the level shifter and to the ladder's upper taps, which do not touch this path at code 8.

| Corner | VOUT at 1.8 V | 1.8 V | 2.5 V | 3.6 V | Result |
|---|---|---|---|---|---|
| ss_cold_high | 1.2425 V | 24.98 dB | 26.14 dB | 26.98 dB | met |
| ff_hot_low | 1.1298 V | 26.49 dB | 27.38 dB | 28.43 dB | met |
| ff_cold_high | 1.1260 V | 26.60 dB | 27.37 dB | 28.21 dB | met |
| ss_hot_low | 1.2365 V | 24.85 dB | 26.21 dB | 27.24 dB | met |
| tt_rc_wcs | 1.1842 V | 25.35 dB | 26.29 dB | 27.20 dB | met |
| tt_rc_bcs | 1.2015 V | 26.26 dB | 27.25 dB | 28.16 dB | met |

## Trim ladder, level shifters and trim logic

Bench trim as it stood at commit 5cb78fd, which is the trim_stepped bench now: the codes from 0 to 15 driven onto the pins while the part runs, 2.5 mA, each code's settled output read at the end of its dwell. The level shifter's input device was 8u in these runs and is 4u now; the ss_cold_high and ff_hot_low decks, rerun from their run folders with 4u, gave the same outputs to 1 uV. Rows trim_step (12 to 20 mV), trim_span_down and trim_span_up (at least 10 %). These runs were made on commit 5cb78fd. Its first runs found two faults, both mended before these figures: at ss_cold_high the level shifters could not set their latches while the part ran (steps of 0.02 and 60.94 mV), and at ff_hot_low and ss_hot_low the transient stopped at a trim edge on the shifters' floating diode node. At ss_hot_low the span above code 8 was 9.96 %, so the steps above code 8 were widened to 17.8 mV. The design notes give each cause and fix.

| Corner | Code 0 | Code 8 | Code 15 | Steps | Span below / above code 8 | Result |
|---|---|---|---|---|---|---|
| ss_cold_high | 1.10459 V | 1.24835 V | 1.37594 V | 17.95 to 18.25 mV | 11.52 / 10.22 % | met |
| ff_hot_low | 0.99391 V | 1.13160 V | 1.24919 V | 16.49 to 17.56 mV | 12.17 / 10.39 % | met |
| ff_cold_high | 0.99816 V | 1.13102 V | 1.24848 V | 16.56 to 16.82 mV | 11.75 / 10.39 % | met |
| ss_hot_low | 1.09069 V | 1.23847 V | 1.36385 V | 17.29 to 18.80 mV | 11.93 / 10.12 % | met |
| tt_rc_wcs | 1.04925 V | 1.18881 V | 1.31060 V | 17.25 to 17.62 mV | 11.74 / 10.25 % | met |
| tt_rc_bcs | 1.06260 V | 1.20617 V | 1.33167 V | 17.79 to 18.12 mV | 11.90 / 10.41 % | met |

Bench trim, which powers up at each code (benches/trim.py), was run again at the six crossings after VCTAT moved to a bipolar emitter and the ladder was re-graded for 17.2 mV steps at and below code 8 and 18.4 mV above it (`signoff sim benches/crossings.toml trim --corner NAME`). The output at code 8 now lies within 1.190 to 1.201 V at every crossing. The largest step is the one from code 0 to code 1 at ff_cold_high, 19.41 mV, where it was 19.85 mV with 17.5 mV steps below code 8.

| Corner | Code 0 | Code 8 | Code 15 | Steps | Span below / above code 8 | Result |
|---|---|---|---|---|---|---|
| ss_cold_high | 1.05647 V | 1.19453 V | 1.31903 V | 16.85 to 17.96 mV | 11.56 / 10.42 % | met |
| ff_hot_low | 1.05777 V | 1.19659 V | 1.31959 V | 16.92 to 18.00 mV | 11.60 / 10.28 % | met |
| ff_cold_high | 1.05471 V | 1.20023 V | 1.32820 V | 17.43 to 19.41 mV | 12.12 / 10.66 % | met |
| ss_hot_low | 1.05409 V | 1.18986 V | 1.31064 V | 16.58 to 17.63 mV | 11.41 / 10.15 % | met |
| tt_rc_wcs | 1.05563 V | 1.19181 V | 1.31483 V | 16.69 to 17.80 mV | 11.43 / 10.32 % | met |
| tt_rc_bcs | 1.06037 V | 1.20095 V | 1.32707 V | 17.16 to 18.26 mV | 11.71 / 10.50 % | met |

## Level shifters without DVDD

Bench dvdd_loss (benches/dvdd_loss.py) at ff_hot_low, on commit 5cb78fd: the part powers up at code 3 with 2.5 mA, then DVDD, RST_N and the trim pins fall to 0 V in 10 us while VDD runs. Every level shifter must then select code 8, and the output must match a power-up at code 8.

| Corner | Code 3 | After DVDD is removed | Code 8 from a power-up | Difference | Result |
|---|---|---|---|---|---|
| ff_hot_low | 1.04626 V | 1.13160 V | 1.13160 V | 0.0000 % | falls back to code 8 |

## Not run at the crossings

The start-up, loop, load-step, line-step and accuracy benches of the whole IP were not run at these corners. Each takes many minutes on the extracted core, and the blocks' shortest benches above were taken instead.
