# Line step, attempt 2: a pull-down driven by the charge on p1

The falling 1 us edge at 0.1 mA with 100 pF external, ss and -40 C, gives -154 mV on a reduced deck of the core (rail_core with tap 8 held on, no trim logic, the line_step bench's supply waveform), and 154.1 mV in the line_step bench on the whole IP (`signoff sim signoff/cuneo_rail.toml line_step --corner ss_cold`).

A PMOS from p1 into n1, with its gate at ib (8u/0.5u), was meant to turn the charge that the feed-forward capacitors CP1 and CP2 hold on p1 into pull-down current on the gate when the supply falls. On the reduced deck it left the figure at -154 mV, because the device needs p1 to rise about 0.3 V above its resting level before it conducts, and a falling supply moves p1 down, not up.

It was not kept. The run and its context are in doc/design_notes.md, section Error amplifier and pass device.
