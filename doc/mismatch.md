# Mismatch at the slow and cold corner

The sign-off takes mismatch samples only for the accuracy rows. The start-up and the loop were run once with 20 fixed-seed mismatch samples at ss_cold (ss, 1.6 V, -40 C, resistors and capacitors wcs), outside CI, on the extracted core.

| Bench | Command | Commit | Worst figure over the samples | Limit |
|---|---|---|---|---|
| startup, four load cases, first ramp and dip | `signoff sim signoff/cuneo_rail.toml startup loop --corner ss_cold --samples 20` | 8013c94 | overshoot 0.926 %, settling 35.84 us, final error 0.0004 % (nominal sample 0.875 %, 29.13 us) | 5 %, 100 us, 1 % |
| loop, codes 0, 8 and 15, 0 and 100 pF | the same run | 8013c94 | 54.08 degrees of phase margin (nominal sample 56.08) | 45 degrees |

These runs were made after the CTAT generator moved to a bipolar emitter, and they were not run again after the threshold-referenced generator, the curvature diode and the amplifier's longer mirrors came in. The CI sign-off's nominal runs at ss_cold cover the circuit as it is now. All 20 samples of both benches gave figures. The earlier runs, with the threshold-referenced generator, gave 0.806 % and 31.08 us for the start-up (commit 1a04647) and 54.43 degrees for the loop (commit 5cb78fd). The loop's samples ran at no load, where the nominal sample has its lowest margin.

In the earlier start-up run one sample of the 20 (sample 17) gave no figure. Its power-up reached 1.2496 V, but the deck's operating point, solved after RST_N had been pulled low, landed on a dead state at 0.052 V, and the bench refused it. The seed had been powered up with RST_N high, so the trim logic's nodes did not match the deck. The start-up bench now powers its seed up with RST_N low, and sample 17's first case then solves to 1.24958 V (the bench run by hand from that sample's run folder, with benches/run.py). Its other three cases were not rerun.
