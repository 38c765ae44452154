# Mismatch runs outside CI

The sign-off takes mismatch samples only for the accuracy rows. The start-up and the loop were run once with 20 fixed-seed mismatch samples at ss_cold (ss, 1.6 V, -40 C, resistors and capacitors wcs), outside CI, on the extracted core.

| Bench | Command | Commit | Worst figure over the samples | Limit |
|---|---|---|---|---|
| startup, four load cases, first ramp and dip | `signoff sim signoff/cuneo_rail.toml startup loop --corner ss_cold --samples 20` | 8013c94 | overshoot 0.926 %, settling 35.84 us, final error 0.0004 % (nominal sample 0.875 %, 29.13 us) | 5 %, 100 us, 1 % |
| loop, codes 0, 8 and 15, 0 and 100 pF | the same run | 8013c94 | 54.08 degrees of phase margin (nominal sample 56.08) | 45 degrees |

These runs were made after the CTAT generator moved to a bipolar emitter, and they were not run again after the threshold-referenced generator, the curvature diode, the amplifier's longer mirrors and the 2.5 pF feed-forward capacitor came in. The CI sign-off's nominal runs at ss_cold cover the circuit as it is now. All 20 samples of both benches gave figures. The earlier runs, with the threshold-referenced generator, gave 0.806 % and 31.08 us for the start-up (commit 1a04647) and 54.43 degrees for the loop (commit 5cb78fd). The loop's samples ran at no load, where the nominal sample has its lowest margin.

In the earlier start-up run one sample of the 20 (sample 17) gave no figure. Its power-up reached 1.2496 V, but the deck's operating point, solved after RST_N had been pulled low, landed on a dead state at 0.052 V, and the bench refused it. The seed had been powered up with RST_N high, so the trim logic's nodes did not match the deck. The start-up bench now powers its seed up with RST_N low, and sample 17's first case then solves to 1.24958 V (the bench run by hand from that sample's run folder, with benches/run.py). Its other three cases were not rerun.

## Loop at ff and -40 C

The loop's nominal margin is least at ff, 3.6 V and -40 C (rows phase_margin_ff_cold and phase_margin_schematic_ff_cold), so the loop bench was run there once with 20 fixed-seed mismatch samples at no load, on the extracted core of bb96605 (`signoff sim signoff/cuneo_rail.toml loop --corner ff_hot --at temp=-40 --at iload=0 --samples 20`). Every sample regulated. The least margin of each sample lies at code 0 with 100 pF, with a mean of 46.45 degrees and a sigma of 1.04 degrees over the 20 samples, against 46.08 degrees for the nominal sample. Sample 6 gives 43.99 degrees, below the specification's 45, because its loop crosses at 597 kHz instead of 560 kHz. The other 19 give 45.13 degrees or more. The rows judge the nominal circuit only, and the sign-off runs no loop samples, so this miss is not in signoff/pending. The 5 mA and 0.1 mA cases were not run with samples.
