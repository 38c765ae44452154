# Line step, attempt 1: more tail current, and capacitance from VDD to the gate

The row's worst case is the falling 1 us supply edge (2.85 to 2.35 V) at 0.1 mA with 100 pF external, at ss and -40 C. A falling supply can only remove the pull-up's own current (I2, about 1.5 uA) through the feed-forward on p1, while the Miller capacitance needs about 4 uA to follow 0.5 V/us, and at -40 C each millivolt of gate lag costs 4 % of the pass current.

These changes were each run on a reduced deck of the core (rail_core with tap 8 held on, no trim logic, the line_step bench's supply waveform) and compared with the same deck before the change, which gave -154 mV at ss_cold with 100 pF.

| Change | Falling 1 us edge, 100 pF | Cost |
|---|---|---|
| Amplifier tail of 4 ib units instead of 3 | -114 mV at ss_cold | 51 degrees of phase margin at ff_hot, no load, 100 pF, 3.6 degrees less |
| 8 pF cap_cmim from VDD to the gate, with the earlier 1 uA tail | barely moved | it would need about 100 times the Miller capacitance to hold the gate to a few mV of VDD |
| 4 pF cap_cmim from VDD to the gate beside the feed-forward | -107 mV at tt, worse | 6.6 degrees less at ff_hot |
| Feed-forward CP1 and CP2 at 8 pF instead of 7 pF | +82 mV overshoot at tt | p1 stays high for about 1 us after the edge |

None was kept. The tail of 4 units came closest, and still missed the row by 14 mV. The runs and their context are in doc/design_notes.md, section Error amplifier and pass device.
