Design review
=============

The plan was read against the specification by reviewers who had no part in it, and each fault
below was worked through with a concrete case. The table gives the failing case, its severity,
what the circuit does about it and the bench figure that watches it. A figure name is the one
that the bench prints at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - DR1
     - Unselected drive plates parked on VRST put 12 to 28 pF on S in transfer, so the control
       loop either has 25 to 34 degrees of margin or lets the comparator end the transfer with
       C_X undischarged.
     - serious
     - Unselected drive plates float in transfer (the select TGs are static and only the
       selected plates sit on X). Every plate is shorted to the bus in reset. C_INT is 4 pF.
     - stab_ctl ``pm_deg`` at its lowest feedback factor. convert and fullscale print
       ``hold_margin_mv_<phase>`` and ``x_at_trip_mv_<phase>``.
   * - DR2
     - VRST droops differently after recharging the selected drive side, so parked charge
       differs by about 2 mV between the offset and the 2 pF phase (+1.7 to +2.5% at 2 pF).
     - serious
     - Floating unselected plates. VRST comes from an error amplifier and a low-Vt follower with
       40 pF of MOS decoupling, so its level follows V_CM at DC.
     - ratio and lambda print ``vrst_at_closing_mv_<phase>`` and ``vrst_at_opening_mv_<phase>``.
       ratio_2p at every corner.
   * - DR3
     - Channel charge of a plate short lands on a floating drive plate and is counted through
       C_X in signal phases only (+1 to +4% at 2 pF).
     - serious
     - Every short opens in every period, one buffer after S2, so the bus floats when it opens.
       The shorts are NMOS with half-size dummies on both sides.
     - ratio at every corner. The benches print ``plate_at_closing_mv_<phase>_<plate>``.
   * - DR4
     - The summing-node lag at the trip depends on the capacitance that M3 in triode hangs on S,
       worth -1.6% at 2 pF and over 1% of lambda.
     - serious
     - C_INT 4 pF and an op-amp GBW of 60 MHz or more at ss_cold, so the lag is about 13 mV.
     - ``lag_at_opening_mv_<phase>`` in ratio and lambda. lambda, ratio_2p, ratio_8p and
       ratio_16p at every corner.
   * - DR5
     - An NMOS-input 5T OTA cannot pull M3's gate below V_INT - V_GS, so M3 still carries 25 to
       110 uA at ff_hot and a 16 pF transfer clips the op-amp.
     - serious
     - PMOS-input core behind matched NMOS followers of V_INT and V_CTL.
     - stab_ctl prints ``m3_off_ua`` and ``ota_tail_headroom_v``. fullscale int_window at
       every corner.
   * - DR6
     - C_OFF stepping on the S3 edge lifts S past the new threshold and the comparator chatters.
     - major
     - Fixed switch order at each edge, C_OFF stepped 2d or 3d after the comparator edge with a
       slow edge, and 10 ns of comparator blanking in the phase logic.
     - ``comparator_edges_most_<phase>`` and ``comparator_edges_fewest_<phase>`` in every
       converter bench, startup included.
   * - DR7
     - The period formula missed the delay and swing terms, and the benches were too short to
       finish four periods at ss_cold.
     - major
     - Phases sized from ss_cold with start-up and 20% margin. The measurement fails a phase with
       fewer than four complete periods after two settling periods.
     - ``periods_<phase>`` in every converter bench, and model_agreement (model bench) at every
       corner, whose model takes the delay, trip and lag terms from block runs.
   * - DR8
     - One offset and reference shared by three sensors hides a static bus offset (1 to 6% at
       2 pF).
     - major
     - Each sensor value is read in its own offset, reference and sensor phases with that sensor
       on the pins throughout.
     - ratio, lambda and fullscale each read their sensor in its own triple.

Second review
-------------

A second reading of the plan raised four more cases. They are kept here with the state of the
circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - DR9
     - With M3 at 0.45 mS and the gate clamped to ground in reset, the control loop cannot have
       45 degrees of margin and still pick up 20 uA before V_INT falls from 0.68 V to the low
       threshold.
     - serious
     - A 25 kohm and 2.65 pF zero at M3's gate. In reset the gate and the zero node are held at
       a finger replica of M3 carrying the OTA's tail current, and a series NMOS on REL blocks
       M3's current, so M3 restarts near 20 uA at release instead of from ground.
     - stab_ctl ``pm_deg``. ``hold_margin_mv_<phase>`` and ``x_at_trip_mv_<phase>`` in convert
       and fullscale.
   * - DR10
     - Sensor pins loaded with 0.25 pF hide the VRST droop that a real pad and lead (about 3 pF a
       pin) cause in the sensor phase only, several percent at 2 pF.
     - serious
     - Every converter bench loads each pin with 3 pF and 100 ohm of lead. X and the bus are
       precharged from a twin of the VRST follower before S2 closes (see DR19).
     - The harness pin loads. ``vrst_at_closing_mv_<phase>`` in every converter bench.
   * - DR11
     - stab_int checked only the reset configuration, while the transfer tail with a small sensor
       has less margin.
     - major
     - stab_int runs reset and every transfer-tail load from 0 to 24 pF and reports the lowest.
     - stab_int ``pm_deg``.
   * - DR12
     - Clamping M3 while S3 is still closed sends M3's channel charge into S in signal phases.
     - major
     - At the end of transfer S3 opens first and M3 is blocked one delay later (REL is P delayed
       by d and by 3d, S3 is P and P delayed by d).
     - The phase logic's edge order, and ratio_2p at every corner.

Review of the first circuit
---------------------------

The first circuit (C_INT 4 pF) was split per phase into the charge and time terms that set its
period. These cases came out of that split and changed the plan to C_INT 8 pF and C_OFF 1 pF.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - DR13
     - With C_INT 4 pF and 16 pF selected, S settles with about 12 ns against a 47 ns ramp. The
       lag at S3 opening and the V_INT slope at the trip differ between phases, so lambda read
       +0.58% and ratio_16p -0.59% at tt.
     - serious
     - C_INT 8 pF and C_OFF 1 pF, and a class-AB op-amp with 67 MHz or more of GBW at ss_cold.
     - ``lag_at_opening_mv_<phase>``, ``slope_at_trip_mv_ns_<phase>``,
       ``s3_closed_ns_<phase>`` and ``s3_open_ns_<phase>`` in every converter bench. lambda on
       the extracted core at every corner.
   * - DR14
     - VCMC (36 kohm, 2.3 pF) recovers from each comparator kick with a time constant near the
       period, so it sits 0.9 mV lower at the trip in the long phases (+0.32% of ratio_2p).
     - serious
     - VCMC has no decoupling. A kick recovers through the ladder in about 11 ns, long before the
       next trip. A 20 pF capacitor was tried first, and it was still charging from power-up
       when the offset phase was measured (4.4 mV low).
     - ``vcmc_at_trip_mv_<phase>`` in every converter bench.
   * - DR15
     - A real pad and lead (3 pF, up to 1 kohm) slow the plate shorts, and a 16 pF sensor behind
       1 kohm per lead read -8.6%.
     - serious
     - Every bench loads each pin with 3 pF and 100 ohm. The lead resistance that keeps
       ratio_16p within 1% is taken from a sweep.
     - The harness pin loads, and ``make leads`` (fullscale at tt and ss_cold with 100, 250, 500
       and 1000 ohm).
   * - DR16
     - The first cut drew 0.349 mW of 0.36 at tt, 85 uA of it in the op-amp's class-A output,
       which also could not sink a fast C_OFF step.
     - major
     - Class-AB output (a sink gate driven from the first stage through 0.38 pF and biased from
       a replica), 65 uA in the op-amp at tt instead of 116 uA.
     - fullscale ``power_mw`` at tt.
   * - DR17
     - Runs stopped with "timestep too small" in the kit models, held off by a global 0.25 ns
       step limit at about 40 s per simulated microsecond.
     - major
     - The stop was a diverging Newton step at a floating node of the kit's latch while the
       comparator switched, which the transistor model turned into a NaN. The phase logic has
       its own latch with every node driven, and RC taps in place of the kit's delay cells.
       The ratio bench runs on KLU, the others on the sparse solver, the choice with which
       every run went through; the stops are rarer but not cured. The 0.5 ns step limit is
       kept for speed.
     - Every converter deck at every corner in CI.
   * - DR18
     - C_OFF driven through 18 kohm is still moving when the shortest (offset) transfer trips.
     - serious
     - The edge into transfer goes through about 6 kohm and an NMOS, settling in about 11 time
       constants of the offset transfer. The edge into reset stays on 18 kohm, which the
       op-amp sinks. A 4 ns edge kicked V_INT back across its threshold.
     - ``coff_at_trip_mv_<phase>`` in every converter bench.
   * - DR19
     - The drive pad (3 pF) is recharged from VRST in the sensor phase only, so VRST sits 6 mV
       higher at S3 closing than in the offset phase.
     - serious
     - In each reset the shorts close first, and X and the bus are precharged from a twin of the
       VRST follower for about 80 ns while S2 is open; S2 then closes for the rest of the reset.
     - ``vrst_at_closing_mv_<phase>`` in every converter bench.
   * - DR20
     - C_INT 8 pF lowers the control-loop crossover, M3 must carry I_REF (1 + C_pad / C_X) with
       pads, and the integrator margin fell to 57 degrees at ff_hot.
     - major
     - The control loop was re-checked with the new loads; the class-AB op-amp was compensated
       for every transfer-tail load.
     - stab_ctl, stab_core and stab_int at every corner and in ``make crossings``;
       ``hold_margin_mv_<phase>`` and ``x_at_trip_mv_<phase>`` in ratio.

Review of the built specification
---------------------------------

The signed-off circuit was run at selections, loads and values that the benches did not use.
These cases came out of those runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - DR21
     - The control loop was judged with the reference selected. With the 16 pF sensor selected
       behind its leads and pads, the extracted core read 48.9, 51.9 and 43.9 degrees at tt,
       ss_cold and ff_hot with 500 ohm leads, under the 45 degree row at the datasheet's lead
       limit. The stability decks also built the multiplexer and the capacitors as copies, with
       the pad and the lead in the wrong order.
     - serious
     - The compensating zero on M3's gate moved from 2.4 MHz to about 1 MHz (34 kohm and
       4.6 pF), and the core was drawn and extracted again. The worst selection of the
       extracted core alone then read 60.7, 59.0 and 59.3 degrees with 500 ohm leads.
     - stab_ctl, stab_core and stab_int instantiate cesta_mux, cesta_caps and the core as they
       are, with the harness's pin loads, at every selection that a frame or the lambda
       measurement uses and with 100 ohm and limit leads. Each prints every case's margin and
       the worst as ``pm_deg``. ``make leads`` adds the margin over lead resistance, and
       ``make pickup`` the hold at 1 pF and the dip after release.
   * - DR22
     - The benches averaged two settled periods in every phase but the full-scale sensor phase,
       where the specification states four.
     - serious
     - Every converter bench averages four periods after two skipped ones. The phases are timed
       by cesta_seq through d_cosim with four counted periods, so each phase fits every corner.
     - Every converter bench prints ``periods_<phase>`` and fails a phase with fewer than four.
   * - DR23
     - Two of sixteen whole-circuit runs at unbenched values stopped with "timestep too small"
       (a lambda pair of 5.6 and 8 pF at ss_cold at 0.75 us, shorted sensor pins at tt at
       6.8 us). A sign-off run of the four-period benches stopped convert and testmode at tt at
       2.61 us, and a first sweep with own gates stopped convert with 10 pF at tt at 6.80 us.
       One trial step spanned the flip of the phase latch as the comparator output rose
       slowly through mid-supply, and the first Newton iterate, multiplied by each stage's gain
       in a model without voltage limiting, reached thousands of volts and a NaN.
     - major
     - The phase logic is built from own gates at the kit cells' sizes, with a minimum device on
       every series stack node and a wire estimate on every node, and the latch's input, pass
       gate and output and the S2 gate carry the smallest MIM square (about 7 fF), which adds
       about 0.24 ns to each edge. Every stop above ran through.
     - ``make sweep`` (convert at 1, 3, 6, 10 and 14 pF, the lambda pair, shorted and open
       pins, three corners): 24 runs without a stop (doc/sweep.md). Every converter bench in CI.
   * - DR30
     - The VRST buffer had no stability bench. With the reset's load it read 52.3, 56.0 and
       50.5 degrees at tt, ss_cold and ff_hot, the follower's output pole close to the
       crossover.
     - major
     - The error amplifier senses VRST at the multiplexer through its own input, so a bench can
       open the loop without a copy of the cell. The follower runs at 20 uA, which gives 64.8,
       68.6 and 62.9 degrees.
     - stab_vrst at every corner over every selection, row pm_vrst (45 degrees or more).

Review of the power-down plan
-----------------------------

The plan's section on power-down, single-shot frames and the period count was read against the
cells as they stood. These cases came out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - DR24
     - rst_n released every register directly. A release within the registers' recovery time of
       a clk edge leaves some registers reset and others not, so the first frame can start in a
       mixed state.
     - major
     - rst_n is asserted asynchronously and released through a two-flop synchroniser, so every
       other register leaves reset on the same clk edge.
     - The seq bench releases rst_n at -3000, -300, -100, -1, 0, 1, 100, 300 and 3000 ps from a
       clk edge and checks the first frame (failures 0 over 1306 checks). The recovery window
       itself is not modelled at RTL.
   * - DR28
     - A power-down that only cut the block bias would leave the IREF node on, and that node also
       feeds the PMOS master, the VRST amplifier's tail and the follower sinks: 20 uA or more from
       VDD against 0.1 uA. The host's 20 uA alone costs 24 uW at 1.2 V.
     - serious
     - EN low ties IREF to VSS through an NMOS, holds the PMOS master off, cuts both ladders and
       both followers' drains and clamps every bias diode, V_INT, S, X, the bus and M3's gate
       low. The datasheet asks the host to switch its reference with EN and gives the average
       power both ways.
     - powerdown at every corner (rows idle_current_tt, idle_current, wake_up, osc_short_pulses):
       0.075, 0.040 and 1.243 uA, wake-up 2.67, 2.92 and 2.78 us at tt, ss_cold and ff_hot, the
       pin at 8.1 mV with the host's 20 uA left on (signoff sim at 1f81b77). Planted fault
       comparator_ladder_left_on.
   * - DR29
     - The datasheet gave systematic errors only. Jitter and count quantization set the noise of
       a reading, which a user needs to pick N and the frame rate.
     - major
     - The datasheet gives the rms noise at 1, 8 and 16 pF for each N from 32 to 1024, with the
       energy per frame and per step, from the model.
     - ``make model-noise`` and ``make model-power`` (doc/model_records.md): 8.31 fF rms at
       16 pF and N = 128, 9.1 effective bits, at tt.
   * - DR31
     - V_CM comes from a ladder on VDD, so the period's slope and Q_OFF follow VDD and the
       three-signal ratio cancels VDD only while it holds still over a frame.
     - major
     - No change in the circuit. A V_CM taken from the reference current was tried and not taken
       (doc/design_notes.md): it lowered the worst sensitivity only to 0.33 %/% with a sign that
       changes across corners, and cost 23 uW and op-amp headroom. The datasheet states the
       sensitivity and the supply stability a host needs for 0.1% of reading.
     - A fourth fullscale phase with VDD 1% higher at every corner, row supply_sensitivity
       (within 1 %/%): 0.625, 0.349 and 0.794 %/% at 16 pF at tt, ss_cold and ff_hot, so VDD
       must hold within 1.7 mV over a frame at ff_hot (.ci/run of ac1f685). A 12 pF run of the
       same step read 0.683, 0.386 and 0.872 %/% (signoff sim at 4978dd4). The review's +1.43%
       at 12 pF and tt was not reproduced.

Found while building
--------------------

These cases came up while the converter was built and run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix in the circuit
     - Covered by
   * - B1
     - The sequencer's first offset phase after reset counted from the third OSC edge, while
       the converter's periods were still settling after power-up (313, 303, 304.18 and
       304.38 ns, then 304.24 ns at tt). The test-mode ratio read 0.4954 at tt, against 0.5001
       with settled phases.
     - serious
     - The first phase after reset skips six more periods (WARMUP in cesta_seq).
     - Every converter bench, whose phases are timed by cesta_seq through d_cosim, at every
       corner, and testmode over mismatch; the seq bench checks the edges each phase spans.
   * - B2
     - Datasheet claims failed with a slowly rising reference, slow transistors with fast
       passives at -20 C, and 500 ohm leads at ff, 1.08 V, 85 C.
     - serious
     - None. The datasheet states each bound.
     - Not benched.
