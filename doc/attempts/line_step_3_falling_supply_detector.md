# Line step, attempt 3: a falling-supply detector, and stiffer mirrors with more tail

Two later attempts on the falling 1 us edge (2.85 to 2.35 V at 0.1 mA with 100 pF external).

A falling-supply detector was run on a reduced deck of the core (rail_core with tap 8 held on, no trim logic, the line_step bench's supply waveform). A PMOS diode (q) with a cap_cmim to VSS carries 1 uA from an NMOS bias, its copy is mirrored eight times against six ib units, and only the surplus that a falling supply leaves drives a pull-down on the gate. At ss_cold it reversed the error to +175 mV with 2 pF on q and to +108 mV with 1 pF, because q needs about 1 us to come back down through its 1 uA bias, and the pull-down goes on acting after the edge.

NMOS mirrors of 40u/4u in the amplifier with a tail of 4 ib units were run through the whole IP's benches on the schematic (`signoff sim signoff/cuneo_rail.toml line_step --corner tt --schematic` and `signoff sim signoff/cuneo_rail.toml loop_schematic --corner ff_hot`). The line step gave 79.7 mV at tt, within the row, but the least phase margin at ff_hot fell to 44.8 degrees (no load, 100 pF, code 0), below the specification's 45 degrees.

Neither was kept. The runs and their context are in doc/design_notes.md, sections Error amplifier and pass device, and Design point. With the circuit as it stands, the CI sign-off gives the row's best figures of 72.3 mV at ff_hot, 101.4 mV at tt and 164.1 mV at ss_cold.
