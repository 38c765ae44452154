Design review
=============

The plan was reviewed twice before the transistor design, each time by reading the
requirements and the plan and working concrete cases through them, with no simulator.
The later reviews of the built circuit ran cases on the core's schematic, and the
review of the second-phase plan was by reading. The table keeps each failing case that held, the fix taken, and
the bench or run that covers it. A bench named here runs in CI through ``signoff run``
unless the row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With VCTAT at 0.6 of the NMOS threshold and R1 = R2, the zero-slope output is
       1.34 V. Setting 1.20 V with R2·IPTAT instead leaves about 400 ppm/C.
     - high
     - The CTAT fraction and R2/R1 are set from the threshold slope measured on the
       kit's hv NMOS (``make alpha``, 0.70 mV/K at tt), so that the zero-TC output is
       1.20 V at code 8.
     - ``make alpha``; tc at tt; tc at ss_cold and ff_hot once outside CI.
   * - DR2
     - Evenly spaced taps give steps of 14 to 18 mV, because the output goes as 1/R1,
       and miss the 10 % span on one side at some corner.
     - high
     - Taps graded for equal output steps of about 17.5 mV at tt
       (``xschem/trim_ladder_gen.py``).
     - trim at every corner (rows trim_step, trim_span_down, trim_span_up).
   * - DR3
     - The trim residue is uniform over a step and costs 0.87 step at 3 sigma, not half
       a step, so the old accuracy budget summed to 31 to 33 mV.
     - high
     - Budget of 16 mV random, 10 mV drift, 2 mV load, 2 mV margin, with a drift
       target of about 55 ppm/C.
     - trimmed at every corner with 20 samples, printing each sample's code, residue
       and drift.
   * - DR4
     - A start-up that holds the gate low while VDD ramps makes VOUT follow VDD and
       overshoot by 10 to 16 % at ss_cold, again after a supply dip.
     - high
     - A weak pull-up holds the pass device off while the amplifier is unbiased, and
       the loop start-up acts only while the amplifier's tail current flows.
     - startup at every corner, with a dip of VDD to 1.0 V and back.
   * - DR5
     - A long PMOS input pair needs about 1.57 V at ss_cold, above the 1.6 V supply
       less the tail's headroom.
     - medium
     - VCTAT held at or below 0.45 V at ss_cold. The kit's thresholds turned out lower
       than the plan assumed (0.67 V for the hv NMOS at ss, -40 C).
     - dropout at ss_cold, printing the input pair's saturation margin.
   * - DR6
     - The sense node (R1‖R2, the sense switch and about 0.4 pF) puts a pole near
       2.3 MHz, which costs 23 to 41 degrees at the crossover.
     - medium
     - A cap_cmim from the feedback input to the sense line, after the switches.
     - loop and loop_schematic at 0, 0.1 and 5 mA, codes 0, 8 and 15.
   * - DR7
     - With the gate held to VOUT and VSS, PSRR at 100 kHz is no better than |1 + T|,
       which falls to about 18.5 dB at ss_cold.
     - medium
     - Crossover of at least 2.5 MHz at 5 mA at tt, and the push-pull pull-up
       referenced to VDD so that the gate follows the supply.
     - psrr at 1.8, 2.5 and 3.6 V at every corner.
   * - DR8
     - The PTAT source's DIBL moves IPTAT by several % between 3.3 V and 1.6 V, and
       each 1 % moves VOUT by 3.5 mV against a 12 mV dropout limit.
     - medium
     - The PTAT devices that see VDD are cascoded. Dropout budget of 4 mV for the
       amplifier, 6 mV for the PTAT source and 2 mV margin.
     - dropout at ss_cold, printing iptat_change_pct.
   * - DR9
     - The IPTAT sink's shot noise flows through R2: 64 uVrms at 2 uA and 180 kΩ
       against the 80 uVrms stretch row.
     - medium (stretch)
     - IPTAT of about 5 uA with R2 scaled down, a degenerated sink and large gate
       areas.
     - noise at tt, listing the largest device contributions.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - A part trimmed once at 27 C and 3.3 V and then used at 1.6 V, -40 C and 5 mA
       can fall below 1.170 V, while a bench that trims again at the corner's own
       supply passes.
     - high
     - The trimmed bench finds each sample's code once at 27 C and 3.3 V, then holds
       it over 1.6 to 3.6 V, -40 to 105 C and 0 to 5 mA. The accuracy budget has not
       been split again with a supply line yet; the row judges the whole range.
     - trimmed at every corner with 20 samples.
   * - SR2
     - The load capacitance on VOUT was undefined. The no-load pole falls with any
       external decoupling, so a loop bench without it can pass while the user's
       circuit rings.
     - medium
     - The pin table states the largest external capacitance on VOUT, 100 pF. The
       loop, startup and load_step benches run with none and with 100 pF, and psrr runs
       with none. A first design run put the phase margin at no load, low tap and
       ff_hot at 53 degrees with 100 pF and 47 degrees with 200 pF.
     - loop, loop_schematic, startup and load_step, each printing a figure for both
       capacitances.
   * - SR3
     - A start-up that sticks at zero or at a false operating point settles at once
       against the end of its own record, so it passes every start-up row.
     - high
     - Settling is measured against the regulated operating point at the same code,
       supply and load. An output that does not end inside the 1 % band gives the
       whole record length as its settling time, and the final error is a row.
     - startup and startup_blocks at every corner (rows startup_settle,
       startup_blocks, startup_final_value, startup_blocks_final_value).
   * - SR4
     - The extracted core had no place for the loop-gain probe, because the pass
       device's drain, the ladder top and the CTAT supply joined on vout inside it.
     - medium
     - rail_core has two ports, vout (pass device) and fb (ladder top, CTAT supply and
       feed-forward capacitor). cuneo_rail joins them through the loop probe.
     - loop and loop_schematic.

Review of the first transistor cut
----------------------------------

The landed circuit was read as a designer reads netlists, and run as a user would in
cases that the benches did not hold. Each case below was reproduced or recomputed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Code 8 at tt, VDD stepped from 1.8 to 3.6 V in 10 us while the output
       regulates: VOUT fell to about 0 V at 0.1 mA and undershot by 108 mV at 5 mA,
       and the step down undershot by 105 mV at 0.1 mA. The rate timer (MK into CKN)
       let MPU pull the gate up with about 19 uA against the 1 to 2 uA that the
       amplifier pulls down at light load.
     - high
     - The timer is gone, and MPU acts only while ib is absent. The bleed (58 uA), a
       3 uA tail and 7 pF of supply feed-forward on the pull-up mirror let the gate
       follow the supply.
     - line_step at every corner: 1.6 to 3.6 V and back with 10 us edges, 0.5 V in
       1 us at mid-range, 0.1 and 5 mA, 0 and 100 pF (rows line_step_deviation and
       line_step_settle).
   * - RV2
     - startup_overshoot missed: 22.0 % on the recovery from the VDD dip at tt, and
       11.6 % on the first ramp at ff_hot with 5 mA and 100 pF.
     - high
     - A soft start of the reference seen by the amplifier (M2S, ss) in place of the
       pull-up mute, and a dropout clamp (MAS) that keeps the pass device out of full
       conduction while VDD is below VOUT plus a few nVT.
     - startup at every corner, first ramp and dip, at 0 and 5 mA with 0 and
       100 pF at code 8, and at no load at codes 15 and 0.
   * - RV3
     - Two ideal sources, the loop probe, stood in the product netlist between the
       pass device and the feedback input, and the join of vout and fb lay outside
       the drawn core.
     - medium
     - cuneo_rail_open keeps vout and fb apart, and cuneo_rail joins them as one net.
       Only the loop benches instantiate cuneo_rail_open, with the probe between the
       two. The pins are adjacent at the core's output edge.
     - loop and loop_schematic; spice/cuneo_rail.spice holds no source.
   * - RV4
     - psrr, noise, iq and loop read figures from an operating point that nothing
       checked, so a solve with VOUT near 0 V and the VCO load fallen away passed.
     - medium
     - Every bench that reads an operating point prints its VOUT and load current and
       fails unless VOUT lies within 1 % of the output at the end of its own
       power-up, with the load's whole current flowing (``measure/operating.py``).
     - psrr, noise, iq, loop, loop_schematic, load_step, dropout and startup at every
       corner where they run; tests/test_measure_operating.py.
   * - RV5
     - vout_low missed: 1.1691 V at tt and 1.1647 V at ss_cold (mean - 3 sigma).
     - medium
     - Two attempts are recorded in the design notes. The ladder was re-centred, and
       the amplifier's gain was tried four ways and not kept. The CTAT generator's
       change to half of a bipolar emitter's VBE, made for the drawn core, then halved
       the drift after trim. With the threshold-referenced generator restored (LR5),
       finer steps where slow parts land, longer NMOS mirrors in the amplifier and a
       curvature diode in the PTAT source meet it again (design notes, Accuracy after
       trim).
     - trimmed at every corner with 20 samples.
   * - RV6
     - The noise bench ranked devices by ngspice's per-instance totals, which are
       wrong for the kit's compiled devices (MPM2 read 5,262 uV against a 160 uV
       total at tt).
     - low
     - Each device is ranked by the root-sum-square of its own sources, and the
       bench fails unless the devices add up to the total within 1 %.
     - noise at tt; tests/test_measure_post.py.
   * - RV7
     - A code change while the part runs was never simulated. At ss_cold a code step
       from 2 to 3 at 2.5 mA stopped 4 ns into its edge (timestep too small at vdd).
     - medium
     - The circuit, in the level shifter. The stop came from its diode node
       weak_source, which floated above VDD when the latch switched (reproduced at ff,
       105 C, 1.6 V); a 25 fF capacitor to VDD holds it. At ss, -40 C and 3.6 V the
       latch could also not be set while the part ran, because MNN loaded the decoder's
       output through MN2; MN1 is 4u and MNN 0.3u/4u now. The later stop at ss_cold,
       code 4 to 5, is the integration: second-order Gear fails its Newton solve before
       any shifter moves, so a stepped deck that stops under Gear is rerun under the
       trapezoidal rule.
     - trim_stepped at every corner and trim at the crossings, stepping the code while
       the part runs; trim_edge at ss_cold for the integration stop.

Review of the signed-off IP and of the second phase
---------------------------------------------------

Once every row of the specification was met on the drawn core, the circuit was read
again as a designer reads netlists, with simulations on the core's schematic, and run
in cases that the benches do not hold (RV8 to RV11). The plan's second phase was then
reviewed by reading and checked against the netlists (LR1 to LR5). Each case below was
reproduced or recomputed.

LR5 and XR1, from the loop bench at a crossing, are fixed. The other rows are open and belong to later work: the large-signal
drive and protection work, the 0.9 V level and the noise stretch row. Their Covered by
column names the bench that must cover each once that work lands, and a bench that does
not exist yet says so. Until the noise work, the noise bench still prints its figure at
tt as before, as a stretch row that gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV8
     - The falling 1 us supply edge at ss_cold, 0.1 mA and 100 pF gives -160.5 and
       +93.6 mV on the schematic. The push-pull stage copies the two halves of the
       pair, so the net gate current never exceeds the tail (2.95 uA from MT and
       1.33 uA from the adaptive copy MA at tt, no load) against 8.4 pF on the gate,
       about 0.5 V/us. MA takes its gate from the pass gate and shrinks on a falling
       supply. The analysis behind line_step_deviation's out_of_reach is therefore
       partly wrong. A pull-down coupled to VDD through a common-gate stage gave -42.0
       and +79.3 mV on the same edge, but cut the DC loop gain at ff_hot from 62.5 to
       49.6 dB.
     - high
     - Open, for the large-signal drive and protection work. Gate drive that grows
       with the need (the coupled pull-down with a longer or cascoded device, or
       adaptive biasing from the pair's imbalance), so that the row is met without
       out_of_reach.
     - line_step at every corner; loop; dropout and trimmed for the loop gain.
   * - RV9
     - There is no current limit. A 1 ohm short on VOUT at tt draws 92 mA from VDD
       for as long as it lasts (113 mA at ff_hot, 22 mA at ss_cold). On its release
       VOUT overshoots to 1.91 V, 60 % above its value (2.21 V at ff_hot), because the
       amplifier winds the gate fully down during the short.
     - high
     - Open, for the large-signal drive and protection work. A current limit from a
       replica of the pass device, between 10 and 30 mA at every corner, and an
       overload restart as in LR1.
     - A new overload bench at every corner (not built yet): a short and its release,
       and a load beyond the limit, with rows on the current, the overshoot of the
       recovery and its settling.
   * - RV10
     - The output bleed (XRB0 to XRB3, 57.6 uA) is 61 % of the 95 uA quiescent current
       at tt and serves only the no-load output pole. MS into MSH burns 1.0 uA at all
       times.
     - medium
     - Open, for the large-signal drive and protection work. A Miller zero that
       follows the load (LR2) lets the bleed fall to about 20 uA. Design target Iq at
       or below 60 uA at tt.
     - iq; loop and loop_schematic at every corner.
   * - RV11
     - The least phase margin, 47.2 degrees at ff_hot with no load, is set by the
       output pole (0.7 to 0.9 MHz) against a 460 to 500 kHz crossover, and CP1 and
       CP2 (7 pF on p1) add a pole near 1.5 MHz. A fixed 20.8 kΩ Miller zero gave 80.1
       and 70.3 degrees at no load, but at ff_hot, 5 mA and code 15 the loop stayed
       above unity from 1 to 10 MHz and crossed at 17 to 20 MHz beyond -180 degrees.
     - medium
     - Open, for the large-signal drive and protection work. A zero that tracks 1/gm
       of the pass device, from a triode device in series with the Miller capacitors
       biased as in LR2. Design target 55 degrees at every load, code and
       capacitance.
     - loop and loop_schematic at every corner, at 0, 0.1 and 5 mA and codes 0, 8
       and 15.
   * - LR1
     - An overload restart that compares the output with half of its final target
       holds the part off at power-up. With the soft-started reference at zero the
       loop leaves the output near R2·IPTAT plus the soft-start device's offset,
       0.50 V at tt and 0.39 V at ss_cold, below 0.60 V. The same holds after every
       short, and at 0.9 V (0.34 against 0.45 V).
     - high
     - Open, for the large-signal drive and protection work. The restart is armed
       only after a finished start-up (soft start at its clamp), acts once, and
       compares the output with half of the soft-started reference.
     - startup at every corner, at both levels once the 0.9 V level exists; the
       overload bench's short and release at every corner.
   * - LR2
     - A load-tracking zero device in series with the Miller capacitors carries no DC
       current. With its gate on the pass gate its source-gate voltage is 0 or
       negative (-1.1 V at tt, 3.3 V and 5 mA), so it never conducts, the Miller
       capacitors open, and the phase margin rows fail once the bleed is cut.
     - high
     - Open, for the large-signal drive and protection work. The device's gate is
       biased from a replica of the pass current referenced to VOUT, and the bleed
       stays until 55 degrees is shown at every load, code, capacitance and corner.
     - loop and loop_schematic at every corner; iq.
   * - LR3
     - The loop start-up lets go through MSH, an hv NMOS with its gate on VOUT. At
       0.9 V, ss and -40 C its threshold (about 0.87 V) leaves 30 mV of drive, so
       about 1.9 uA of start-up pull-down stays on the gate while the output
       regulates, against a no-load tail of about 2.8 uA. The output settles about
       40 mV high, outside ±22.5 mV, and the trim at 27 C sees none of it.
     - medium
     - Open, for the large-signal drive and protection work and the 0.9 V level. The
       start-up lets go when the soft start reaches its clamp and stays released
       until the next power-up. Its pull-down carries no more than 50 nA once the
       output regulates.
     - startup at ss_cold at both levels, with a new figure of the start-up
       pull-down's current while the output regulates.
   * - LR4
     - Two of the plan's noise levers fail. Cutting R2·IPTAT by 20 % leaves about
       250 ppm/C against the 150 ppm/C row. More degeneration costs headroom that the
       0.9 V level removes (about 78 mV per sink unit at 105 C and about 130 mV for
       saturation, against 0.21 V at the force tap). With the mirror silent, the pair
       (78 uV) and the degeneration (59 uV) still give 98 uV.
     - medium (stretch)
     - Open, for the noise stretch row once the topology is final. The share lever is
       dropped. The pair, the CTAT generator and the mirror get gate area, and the
       sink's gate line a filter that is bypassed at power-up.
     - noise at tt with its ranking; trimmed and tc after each change; a headroom
       figure of the sink at 0.9 V and 105 C.
   * - LR5
     - The CTAT generator held a pnpMPA emitter (VCTAT = VBE/2). The specification
       asks for a threshold-referenced generator and lists sg13_hv MOS, rhigh or rppd
       and cap_cmim as the devices. The kit gives pnpMPA no mismatch, so the accuracy
       rows' samples carried none from the generator. The plan's 0.9 V section was
       written on that device.
     - high
     - Fixed. The threshold-referenced generator is restored: an hv NMOS diode fed
       from VOUT through rppd units, with VCTAT at 0.71 of its VGS from an rhigh
       divider. core_function, the locked row that the bipolar device was chosen for,
       is not eased and gets recorded attempts within the technique. The 0.9 V level
       scales the MOS generator's divider.
     - trimmed, trim and tc at every corner, with the generator's mismatch in the
       samples; core at every corner (signoff/rail_core.toml);
       tests/test_device_list.py, which fails on any device outside the
       specification's list in the product netlists.
   * - XR1
     - ff, 3.6 V, -40 C, code 0, no load, 100 pF external: 43.3 degrees extracted.
     - low
     - Fixed. CFF grown to 41 um a side, balancing the no-load and 5 mA margins.
     - phase_margin_ff_cold and phase_margin_schematic_ff_cold; loop at the crossings.
