# Mismatch at the slow and cold corner

The sign-off takes mismatch samples only for the accuracy rows. The start-up and the loop were run once with 20 fixed-seed mismatch samples at ss_cold (ss, 1.6 V, -40 C, resistors and capacitors wcs), outside CI, on the extracted core.

| Bench | Command | Commit | Worst figure over the samples | Limit |
|---|---|---|---|---|
| startup, four load cases, first ramp and dip | `signoff sim signoff/cuneo_rail.toml startup --corner ss_cold --samples 20` | 1a04647 | overshoot 0.806 %, settling 31.08 us, final error 0.0002 % | 5 %, 100 us, 1 % |
| loop, codes 0, 8 and 15, 0 and 100 pF | `signoff sim signoff/cuneo_rail.toml loop --corner ss_cold --samples 20` | 5cb78fd | 54.43 degrees of phase margin (nominal sample 55.28) | 45 degrees |

The loop's samples ran at no load, where the nominal sample has its lowest margin.

One start-up sample of the 20 (sample 17) gave no figure. Its power-up reached 1.2496 V, but the deck's operating point, solved after RST_N had been pulled low, landed on a dead state at 0.052 V, and the bench refused it. The seed had been powered up with RST_N high, so the trim logic's nodes did not match the deck. The start-up bench now powers its seed up with RST_N low, and sample 17's first case then solves to 1.24958 V (the bench run by hand from that sample's run folder, with benches/run.py). Its other three cases were not rerun.
