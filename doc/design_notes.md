# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures are from the
schematic unless an entry says otherwise.

## Integrator op-amp

- The output load first drew 198 uA instead of 90 uA. The kit's model gives a wide single
  finger far more current per micron than a narrow one, so a mirror with unequal finger widths
  does not copy its ratio. Every mirror in the op-amp now uses one finger width and scales with
  the finger count, with junction areas from the kit's multi-finger formula.
- A 20 um input pair left 0.10 V across the tail at ss_cold, and the tail lost 14% of its
  current. The pair was widened to 40 um, which brings V_GS to 0.33 V at V_CM.
- GBW came out at 56 MHz instead of the 65 MHz expected from the Miller capacitor alone, because
  about 55 fF of device capacitance adds to it and the effective gm is 10% below the model's
  reported value. The Miller capacitor was cut to 0.6 pF.
- With a 1 kohm nulling resistor the margin was 53 degrees at ff_hot in the 0 pF tail. At about
  6 kohm the zero moves into the left half plane and the margin rises to 71 degrees. Above about
  7 kohm it falls again at ss_cold.
- The output stage can sink only its 85 uA load current. A 4 ns C_OFF rising edge pushes about
  150 uA through C_INT, so V_INT first follows S upward for 6 to 7 ns before it slews down. The
  C_OFF edge is therefore slowed and the comparator blanking covers it (see the phase logic).

- The class-A output could sink only its 85 uA and drew most of the power. The class-AB output
  drives the sink's gate from the first stage through 0.38 pF and rests it on a replica bias
  through about 160 kohm, so it idles at 37 uA (tt) and pulls 0.3 to 0.9 mA on a step. With
  52 kohm there, a 0.3 mV tail with a 60 ns time constant followed every C_OFF step. The nulling
  resistor went to about 5.7 kohm: at 6.5 kohm the margin with S isolated fell to 60 degrees at
  ss_cold, and at 4.9 kohm the 1 pF transfer tail fell to 61 degrees at ff_hot (stab_int).
- stab_int loaded S with lumped estimates. It now drives S through the real cesta_mux,
  cesta_caps, pins and cesta_iref, with cesta_ota on V_INT, in the transfer tail at every
  selection and lead and in reset with S3 open. The source's output resistance (about 5 Mohm in
  reset) outweighs C_INT below a few kHz, where the loop gain falls, so the sweep starts at
  10 kHz. The lowest margin is the offset phase with a 1 pF sensor left on the pins, the smallest
  load on S: 66.4, 69.0 and 63.4 degrees at tt, ss_cold and ff_hot (commit 97dbca4, unchanged
  from 1f2d69a, because the OTA is saturated in the tail).

## Bias and VRST

- The VRST error amplifier first had 4.5 pF on the follower gate. With a 2 uA tail it slewed at
  0.44 V/us, so VRST took 1.8 us to reach 90% after power-up. A 1.1 pF gate capacitor gives
  0.63 us with the same settling after a reset load.
- The VRST buffer had no stability bench, and its loop could not be opened without a copy of
  cesta_bias. The error amplifier now takes its feedback from its own input VRST_SENSE, joined to
  VRST at the multiplexer in cesta_top. benches/stab_vrst.sp opens the loop between the two with
  a double injection, on the real cesta_bias, cesta_mux and cesta_caps held in reset with the
  harness's pads, leads and sensor. The selections differ by less than 0.1 degrees, because the
  plate shorts put the same pads on VRST whatever is selected. The smallest margin is with the
  sensor joined to the reference, and the precharge (bus on VPRE, nothing on VRST) reads about
  3 degrees higher.
- With the 10 uA follower the margin was 52.3 degrees at tt, 56.0 at ss_cold and 50.5 at ff_hot
  (crossover 0.81 to 0.92 MHz). The follower's output pole, its gm into 40 pF of decoupling and
  about 6 pF of pads, sat close to the crossover. The follower now runs at 20 uA (MN5 two 20 um
  fingers, MN6 two 2 um fingers), which gives 64.8, 68.6 and 62.9 degrees with the crossover at
  1.04 to 1.15 MHz (stab_vrst, schematic). A gate capacitor of 2.2 pF instead of 1.1 pF gave only
  53.9 degrees at ff_hot and would have slowed start-up.
- The first 20 uA follower was one 40 um finger, and VPRE sat 14 mV below VRST (stab_vrst
  operating point in precharge, ff_hot), because the kit's model does not scale a wide finger's
  current with its width. Two 20 um fingers, each the size of the twin's MN7, bring VPRE back to
  within 0.9 mV of VRST.
- The 20 uA follower raises the analog power from 0.304 to 0.315 mW (fullscale at tt). The 12 pF
  reading is 11.994 pF (convert at tt) with VRST 6.1 mV above V_CM as S2 closes, start-up takes
  2.19 us (startup at ss_cold), and the model bench still runs with its period within -0.12% of
  the transistors (model at tt). These runs simulate the extracted core and the other blocks on
  their schematics.
- The ladders take V_CM, V_CTL and VCMC from VDD, and Q_OFF holds VDD C_OFF, so the three-signal
  ratio cancels VDD only while it holds still over a frame. benches/supply.sp reads a 12 pF
  sensor after the offset and reference phases at steady VDD, then again with VDD 1% higher,
  raised over 80 ns inside the two skipped periods. The reading rose by 0.68, 0.38 and 0.87% at
  tt, ss_cold and ff_hot, so for 0.1% of reading VDD must hold within 0.15, 0.26 and 0.11% (1.8,
  2.8 and 1.5 mV) over a frame (supply at commit c0d10e0, schematic with the extracted core). At
  tt S3's closed and open times grew by only 0.35 and 0.33%, against the 1% that V_CM and Q_OFF
  alone would give, so the switched source and sink currents rise with VDD too. The step phase
  later moved into fullscale, as a fourth phase with the 16 pF sensor, because the separate
  supply deck repeated convert's offset and reference phases and cost about 450 core-seconds a
  corner in CI.
- Not taken: a V_CM that does not follow VDD, tried on a copy of cesta_bias. A third PMOS master
  (eight 8/4 um fingers on its own 20 uA NMOS leg, wide so that 0.26 V across an output is
  enough at ss_cold) sources 15 uA into the main ladder's 8/12 tap and 7.5 uA into VCMC. The units
  above those taps are removed and the others are 4.7% longer, which centres V_CM at tt, and the
  slope becomes a resistance. The table gives the supply bench on scratch copies of the deck
  (schematic with the extracted core) and the levels from an operating point of the bias cell
  alone with diode loads. fullscale at tt drew 0.338 mW against 0.315 mW.

  | figure | today tt | today ss_cold | today ff_hot | trial tt | trial ss_cold | trial ff_hot | trial ss_bcs | trial ff_wcs |
  |---|---|---|---|---|---|---|---|---|
  | reading change for 1% of VDD (%) | 0.68 | 0.38 | 0.87 | -0.02 | -0.33 | 0.15 | | |
  | steady reading (pF) | 11.994 | 11.992 | 11.987 | 11.993 | 11.997 | 11.969 | | |
  | V_CM (V) | 0.499 | 0.450 | 0.548 | 0.499 | 0.514 | 0.473 | 0.426 | 0.571 |
  | V_CTL (V) | 0.700 | 0.630 | 0.769 | 0.700 | 0.720 | 0.663 | 0.597 | 0.801 |
  | VCMC (V) | 0.500 | 0.450 | 0.550 | 0.500 | 0.518 | 0.473 | 0.426 | 0.575 |

  The worst sensitivity falls only from 0.87 to 0.33, because the source and sink currents
  still rise with VDD and the mirrors still move V_CM by 0.2 to 0.34% per 1%. In exchange V_CM
  follows the rppd sheet resistance and its temperature (0.426 to 0.571 V against 0.450 to
  0.548 V today), which leaves the op-amp's tail 0.11 V at ss_bcs instead of 0.13 V (op-amp
  operating point alone), and the power comes within 22 uW of its limit. A worthwhile fix would
  also have to hold the source and sink currents against VDD.

## Comparator and phase logic

- With a 3.5 ns C_OFF edge the comparator toggled six times a period instead of twice. The C_OFF
  step couples straight through C_INT, so V_INT first jumps about 100 mV the wrong way and
  crosses the threshold that it has just left, before the op-amp slews back. The blanking hid
  it from the period, but the hold margin read -63 mV. An 18 kohm rppd in series with the C_OFF
  driver (an edge of about 20 ns) brought the count to two per period and the hold margin to
  +24 mV (convert and ratio at tt and ss_cold, schematic).
- The whole-circuit benches stopped at random points with "timestep too small", most often as
  the comparator regenerated. The comparator's internal nodes had 0.5 to 1 fF of wire estimate.
  With 5 fF on the regenerating nodes, a 0.25 ns step limit, rshunt and a looser abstol and
  vntol, the three runs that had failed (ratio at tt, convert at tt and ff_hot) completed. The
  ratio bench at tt still stopped at 4.6 us, again as the comparator fell, and completed with
  10 fF on those nodes and on the tail. Later runs showed that any change moves such a stop, so
  these completions were not a fix; the cause is under Simulator stops below. The step limit is
  now 0.5 ns, which cut the time points by about a third with the periods within 0.03% of
  those at 0.25 ns (convert at tt, lambda at ss_cold).

- With C_INT 8 pF and C_OFF 1 pF, a direct 4 ns pull-down on the C_OFF edge into transfer
  dropped S by 100 mV and V_INT to 0.47 V, across the threshold that the comparator had just
  left, so it toggled four times a period (convert at tt). A 6 kohm pull-down (about 7 ns)
  brought it back to two edges with V(COFF) at 0.08 mV at every trip.
- A 20 pF capacitor on VCMC cut the kicks, but its 0.7 us time constant left VCMC 4.4 mV low in
  the offset phase, which starts at power-up (convert at tt). VCMC now has no capacitor, and its
  level at the trip agrees within 30 uV between phases (ratio at tt).
- The VRST error amplifier's input pair had 0.2 V between its drains (mirror diode against
  follower gate), and its output conductance moved VRST by -5.6 mV at ss_cold and +8 mV at
  ff_hot (operating point of cesta_bias). Cascodes on the 8/12 tap hold both drains at one level,
  which leaves -0.4 to -0.8 mV.
- The comparator retuned to 1.4 to 1.8 ns had 1 to 2 fF on its regenerating nodes, and the
  converter runs stopped with "timestep too small" again, each time while the comparator output
  switched. 4 to 5 fF there gives 1.9 to 2.3 ns (comp bench).

## Benches

- The converter has no DC operating point (the integrator has no DC feedback and the comparator
  closes a loop around it), so ngspice's operating point either fails or lands on a railed state.
  Every converter bench starts from zero with `uic` and ramps the supply. The on-chip capacitors
  are measured in the same transient from a 1 V/us ramp, because an AC analysis needs the
  operating point.
- `wrdata` writes only saved vectors, and a vector of an earlier plot is gone after the next
  analysis. The benches save the nodes that the measurement reads and echo the capacitor
  figures from the transient plot.
- Every phase of every converter bench is averaged over four settled periods after two skipped
  ones, as the specification states. Fixed select times sized for four periods at ss_cold with
  20% margin would have made convert 14.5 us, ratio 12.4 us, fullscale 15.4 us and lambda
  20.6 us long at every corner, although tt and ff_hot need 10 to 25% less. The convert,
  fullscale, ratio and lambda benches therefore take their phase timing from cesta_seq through
  d_cosim, as the test-mode bench does (benches/frame/bench_frame.sv, four counted periods a
  phase), and end when the last phase has its periods. convert at ss_cold then ran 13.5 us and lambda at ff_hot 15.1 us
  (`signoff sim` at this change). The first period after a select change still differs from a
  settled one by up to 0.16 ns (sensor phase at ff_hot), so the two skipped periods stay.
- The stability decks with every selection hold 36 to 60 copies of the loop. With every vector
  saved, stab_ctl took 10 minutes at tt, most of it in the control loop's vector lookups, which
  search the whole plot. The decks now save only the probe nodes, and take the operating point
  from the AC run (keepopinfo) instead of a separate op, which also needs dynamic gmin stepping
  from zero. stab_ctl then took 2 minutes 23 s at tt, stab_core about 80 s and stab_int 40 s.
- With cesta_mux and cesta_caps listed in signoff/cesta_core.toml, the configuration failed
  pm_control_core as "met on the schematic", because the two cells have no layout. stab_core
  includes their SPICE files as bench loads instead, and only the kit cells they use stay listed.

## Control OTA and M3

- A single-finger 4 um replica of a 40 um M3 carried 3 to 4 times the intended current, because
  the kit's threshold shifts about 50 mV between those finger widths. The mirror and M3 are now
  built from the same 4 um fingers, and the bias mirrors from 1 um fingers.
- With 1.35 pF the compensating zero sat at 5.7 MHz, next to the crossover, and the loop had 37
  to 44 degrees. 2.65 pF and 25 kohm put it at 2.4 MHz and give 61 to 64 degrees.
- A plain current mirror held the gate about 50 mV too high at ff_hot, so M3 drew about 90 uA at
  release and V_INT reached 0.92 V. The gate is now held at an exact finger replica of M3 with
  L 0.13 um.
- Through 25 kohm the zero capacitor could not return to the replica level within a 90 ns
  reset. A second hold switch goes straight onto the zero node, and the gate level at release
  now matches between periods within 4 mV.
- In stab_ctl, ladder taps shared between the two injection copies coupled them, and the loop
  read about -1 from 1 to 300 MHz. Each copy now has its own taps.
- The gate reaches only 0.14 to 0.29 V with V_INT 40 mV above V_CTL, not 0.1 V, because the
  L 0.13 um mirror limits the DC gain to about 4. M3 still carries at most 2.4 uA there (ff_hot),
  12% of I_REF, so V_INT cannot climb further. Less degeneration would lower this but raises the
  tail residual on X, so it was left.
- X is left 0.3 to 0.6 mV above ground when the comparator trips (16 pF, schematic), about 0.1%
  of the charge. The loop gain at crossover cannot rise without losing margin.
- The first planted fault put the NMOS half of the sensor select TG on the inverted select. The
  sensor then sat fully on X in the offset phase, the offset period grew to that of a 12 pF
  phase, and the phase ended with three complete periods, so the bench gave no value and the
  fault counted as not caught. The fault now swaps the PMOS gate instead, which leaves the
  periods measurable and reads 10.709 pF at tt (signoff sim on a patched clone).
- stab_ctl and stab_core judged the loop with the reference selected and rebuilt the multiplexer,
  the capacitors and the pins by hand, with the pad behind the lead. Both decks now instantiate
  cesta_mux and cesta_caps, load the pins as the harness does and sweep the nine selections of a
  frame and of the lambda measurement with 100 ohm leads and with r_limit (500 ohm). stab_ctl runs
  the extracted core with cesta_bias, cesta_iref and cesta_comp, and stab_core the extracted core
  on bench bias. At commit 1f2d69a the worst case was the 16 pF sensor behind 500 ohm leads:

  | Deck | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | stab_ctl, worst case (deg) | 49.1 | 51.3 | 45.1 |
  | stab_core, worst case (deg) | 48.9 | 51.9 | 43.9 |
  | stab_ctl, reference with 100 ohm (deg) | 60.0 | 60.5 | 57.2 |

  The 16 pF sensor lowers the integrator's feedback factor, so V_INT lags X by about 20 degrees
  more at 3 MHz than with the reference, and the zero at 2.4 MHz gave back only about 55 degrees
  at a crossover of 3.4 MHz. A 1 pF sensor left on the pins in the unselected phases read 0.9 to
  1.1 degrees more than a 16 pF one (stab_ctl at ff_hot), so the decks keep 16 pF there.
- The zero was lowered to about 1.0 MHz with 4.6 pF (55.4 um square) and the resistor raised to
  about 34 kohm (l 66 um), which keeps the reference crossover within 3.5 to 8 MHz. With the
  core on its schematic and the converter's bias (stab_ctl's loop, ff_hot), the 16 pF sensor
  behind 500 ohm read 48.2 degrees with 2.65 pF and 25 kohm, 59.4 with 4 pF and 29 kohm, 61.3
  with 4.6 pF and 28 kohm and 63.1 with 4.6 pF and 31 kohm. The extracted core at commit 97dbca4
  gave:

  | Deck | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | stab_ctl, worst case (deg) | 61.2 | 60.7 | 59.8 |
  | stab_core, worst case (deg) | 60.7 | 59.0 | 59.3 |
  | stab_ctl, reference crossover (MHz) | 4.21 | 4.45 | 4.00 |
  | stab_core, reference crossover (MHz) | 4.29 | 5.09 | 3.74 |
  | stab_core, 1 pF sensor crossover (MHz) | 0.69 | 0.72 | 0.75 |

  The worst case is now the 16 pF sensor joined to the reference behind 500 ohm leads. The zero
  node returns to within 4 to 6 mV of the mirror by the end of each reset (pick-up deck at
  ff_hot), so its hold switch kept its size.
- The worst margin against the lead resistance, from `signoff sim --at r_limit=...` at commit
  97dbca4 on the extracted core, stays above 55 degrees up to 1000 ohm, so ratio_16p and not the
  loop sets the lead limit:

  | Lead (ohm) | stab_ctl tt | ss_cold | ff_hot | stab_core tt | ss_cold | ff_hot |
  |---|---|---|---|---|---|---|
  | 100 | 62.6 | 62.0 | 61.2 | 62.1 | 60.3 | 60.6 |
  | 250 | 62.0 | 61.4 | 60.6 | 61.5 | 59.8 | 60.1 |
  | 500 | 61.3 | 60.7 | 59.8 | 60.7 | 59.0 | 59.3 |
  | 1000 | 58.4 | 57.8 | 56.8 | 57.9 | 55.9 | 56.4 |

- The pick-up bench (benches/pickup.sp, `make pickup`, doc/pickup.md) runs the whole converter
  with a 1 pF sensor and measures the second transfer of the reference and the sensor phase with
  .meas. With 1 pF and its pads M3 must carry about 80 uA, and the loop, at 0.7 MHz there, does
  not reach it before X empties after 63 to 75 ns. V_INT comes to within 15 to 19 mV of V_CTL
  and then falls, by 102 to 125 mV below V_CTL while X still carries charge, which leaves it 79
  to 95 mV above VCMC. Before the change (the cells and layout of commit 1f2d69a, `signoff sim` of
  the same deck) the same figures were 18 to 21 mV, 107 to 129 mV and 74 to 91 mV, so the release
  at 1 pF is slightly better. With the reference, V_INT now overshoots V_CTL by 50 to 89 mV (35 to
  68 mV before); the cause was not traced. fullscale at ff_hot then read int_window 0.303 V
  (0.281 V in the sign-off run of ce2b4ab) and ratio_16p -0.181%; the other converter benches were
  not run again.

## Linearity and ratio

Each attempt below names what it changed and what it measured. Figures are from the schematic
at tt unless an entry names another view or corner.

- First attempt (C_INT 4 pF, C_OFF 0.5 pF, 0.25 pF pin loads). lambda read 0.58% at tt, 0.59%
  at ss_cold and 0.53% at ff_hot in the clean-clone sign-off of that version. The note then
  blamed VRST, which was wrong. Each capacitor starts its transfer with its plates shorted
  (0.07 to 0.44 mV across it), so VRST reaches S only through about 0.5 pF of bus parasitic,
  about -0.003% of lambda. A per-phase split of that lambda run put the error in four terms that
  add up to it: the summing-node lag at S3 opening (+0.20%, weighted once through the selected
  capacitor and about three times through C_INT in the reset time), the V_INT slope at the trip
  while S was still settling (+0.17%), VCMC recovering from the comparator kicks for a
  different time in each phase (+0.12%), and X at the trip (+0.03%). The same terms gave most
  of ratio_2p (+0.68 to +0.97%) and ratio_16p (-0.52 to -0.68%).
- Second attempt, at the causes. C_INT went to 8 pF and C_OFF to 1 pF, the op-amp got a
  class-AB output with 67 MHz or more of GBW, the C_OFF edge into transfer a second pull-down,
  VCMC lost its decoupling, and X and the bus are precharged from a twin of the VRST follower.
  With 3 pF and 100 ohm on each pin, convert at tt (12 pF) printed a lag of 5.77, 5.71 and
  5.75 mV and a slope of -2.396, -2.386 and -2.385 mV/ns in the offset, reference and sensor
  phases, and V(COFF) of 0.08 mV at every trip. ratio_2p then read -0.63% and ratio_16p -0.22%.
- The ratio split of that run put the whole error in the S3-closed time (the S3-open times
  agreed within 0.04 ns), and a run with 0.25 pF pads read -0.26%, so the pads carried -0.37%.
  The cause was the sensor itself in the offset and reference phases: its drive plate floats
  on the 3 pF pad, so the sensor hangs on the bus as C_X in series with the pad (1.2 pF at
  2 pF), and the bus moves between S3 closing (VRST) and the trip (V_CM plus the 6 mV lag). That
  charge, about 7 fC, lands in the offset phase but not in the sensor phase, where the plate is
  driven. VRST's reference was raised by about the lag (a 330 ohm tap in the V_CM ladder), so
  the bus no longer moves. At 6.6 mV ratio_2p read +0.12% and ratio_16p -0.03%; the tap was then
  trimmed to 5.5 mV.

## Simulator stops

- Whole-circuit runs stopped with "timestep too small" while the comparator output switched, in
  about a third of the runs at every corner, whatever the step limit (0.25 to 1 ns), integration
  method, solver, reltol, vntol, abstol, gmin, rshunt, itl4 or chgtol. ngspice reported a NaN on
  every retry down to a step of 6e-22 s, so the node that it named (iref_pin, sns_a, xph.p and
  others) was a bystander, and any change moved the stop, so a run that got through proved
  nothing. The kit's transistor model was compiled again from its Verilog-A with a check that
  prints any device whose outputs are not finite. In two runs that stopped with it, the first
  device to print was in the kit's latch (sg13g2_dlhq_1) that holds the comparator decision, with
  its drain at 1.2e7 V and 5.5e7 V in a Newton step: a diverging step at a node of about 0.3 fF
  that the latch's clocked feedback stack leaves floating while it is transparent, which the
  model's junction current then turned into a NaN. The phase logic now has its own latch, in
  which every node is driven by an inverter or a closed pass gate and carries a wire estimate.
  The eight runs that had stopped before (convert and startup at tt, fullscale at tt with 100,
  250 and 1000 ohm leads, ratio at ss_cold, convert and startup at ss_cold with fast passives)
  all completed with it. The kit's own cells remain in the rest of the phase logic and the
  multiplexer drivers, so a stop elsewhere is not ruled out.
- With reltol 1e-3 (or trtol 20 or 50) the test-mode deck at tt stops at 0.52 us every time,
  which makes the stop reproducible. Run with the instrumented model, it showed hundreds of
  Newton iterates before the stop in which nodes of the kit's cells went far outside the rails
  (the delay cells of the phase logic at -30 to -366 V, finite and recovered). At the stop the
  first non-finite device was the kit's or2 that drives C_OFF, with its inner node at
  -1.5e7 V, where the junction current overflows to a NaN. The kit's transistor model has no
  voltage limiting in its Verilog-A, so nothing stops a Newton step of that size. The runs that
  still stop at reltol 1e-4 are taken to be the same mechanism, which is not proven for them.
  Own gates in place of the remaining kit cells, as was done for the latch, are the next step;
  they were not tried, because every converter run would then have to be repeated.
- As a test of that step, a copy of the start-up deck at ss_cold was given 1 fF of wire estimate
  on every node inside the kit cells (their SPICE has none). It ran through and measured
  2.234 us, where the product's run stops at 3.93 us. The same capacitors did not cure the two
  reproducible stops: convert at tt with reltol 3e-4 stopped at 0.527 us and the test-mode deck
  with reltol 1e-3 at 0.232 us. Node capacitance alone does not keep the Newton steps in range,
  and the start-up figure from the copy is not the product's.
- With the delay line of three RC taps (Simulation time, below), those three reproducible stops
  ran through: convert at tt with reltol 3e-4 and with a 2 ns step limit, and the test-mode
  deck with reltol 1e-3, each with either solver. Start-up at ss_cold ran through as well
  (2.196 us). The ratio bench at ff_hot then stopped at 0.648 us. Run with the instrumented
  model, one Newton iterate put most nodes of the phase logic at hundreds of volts at once (the
  gate of S2's driver at -1398 V), and every later retry started from there. itl4 of 40 and a
  pivot ratio of 1e-2 stopped at the same time; KLU and trapezoidal integration ran through.
  With KLU in every converter bench, the test-mode run at tt, mismatch sample 3, stopped at
  1.43 us instead, so KLU is a different draw, not a cure. The ratio bench uses KLU and the
  others the sparse solver, the choice with which every run went through. A likely reason why
  a diverged iterate is fatal: ngspice's OSDI load, as read in ngspice's public source (not in
  this build), evaluates every OSDI device at the previous iterate (CKTrhsOld) also after a
  rejected step, with no prediction from the accepted states as the built-in devices make, so
  a retry at a smaller step starts from the diverged iterate. That fits the NaN on every retry
  down to 6e-22 s; it was not confirmed here. (Runs of this entry: `signoff sim` of every
  converter bench at ce2b4ab's cells, and bare ngspice on copies of those decks.)
- Two runs of sixteen at values the benches do not use stopped, and `make sweep` (benches/sweep)
  reproduced both on the cells of 15f2694. The 5.6 pF sensor joined to the 8 pF reference
  stopped at ss_cold at 0.7483 us, in the offset phase during start-up, with ngspice naming
  sns_a; the same deck run to 2 us and a bare ngspice run on its copy stopped at the same time.
  The shorted pins (SNS_A joined to SNS_B through 1 ohm) stopped at tt at 6.8166 us, in the
  reference phase, naming iref_pin. Both stopped while the comparator output rose through
  mid-supply into the transparent phase latch. The kit's transistor model was compiled again
  (OpenVAF with the kit's generic target) with a print of every device that sees more than 20 V
  across a junction or channel. That build takes another path in the last bits and did not
  stop, but on the lambda deck it printed 64 Newton iterates before 2 us in which nodes of the
  phase logic stood at 20 to 83 V, all recovered: the stack nodes of the kit's xnor2 (EN) and
  nor2 (RSTX), the own latch's keeper and the kit inverter on the precharge RC. A stack node of
  a kit gate floats whenever the device that joins it to its rail is off, with only junction
  leakage and gmin to hold it, and the earlier NaN came from such a node (the or2's, above).
  Driven nodes went as far in those iterates, so the floating stack nodes are the likely place
  where an iterate turns into a NaN, not a proven one.
- First attempt, own gates in cells/cesta_phase.spice. Every kit cell of the phase
  logic was replaced by the same transistors at the same sizes, and each series stack node got
  a minimum device to the other rail on the gate of the stack device that isolates it (four
  nand2, the nor2, the or2 and two in the xnor2), so no node is ever left floating. Every inner
  node carries 0.5 fF and every net between gates 1 fF or more. The edges moved by 30 ps or less
  (cesta_phase alone at tt with 300 ns comparator halves; S2 closes 0.16 ns later at the end of
  the 80 ns precharge window), in the same order. The lambda deck then ran through 2 us at
  ss_cold, and the shorted-pin deck ran to its end at tt with OSC stopped in the sensor phase
  from its first edge (9.400 us) and no simulator stop. Copies of the lambda deck at ss_cold with
  reltol 1e-3 and 3e-4, run to 2 us as a probe, went through with both the kit's gates and the
  own gates, so they say nothing either way. `make sim BENCH=convert CORNER=tt` with the own
  gates read 11.998 pF (offset 304.60 ns, reference 513.33 ns, sensor 616.83 ns, two comparator
  edges a period), as at ce2b4ab. `make sweep` at 43aa995 then ran all 24 runs without a
  simulator stop: every sensor read within -0.09% to +0.07% of its value, lambda with the
  5.6 pF pair read -0.039% to +0.010%, the open sensor 0.8 fF or less, and the shorted pins
  stopped OSC at the sensor phase's select change at every corner. Because a change moves such
  stops, this shows that the two reproduced stops are gone, not that no other is left.
- A sign-off run of the four-period benches on the kit's gates (commit 4334859, not landed as
  such) stopped convert and testmode at tt at exactly 2.61253 us, in the offset phase, with
  "timestep too small" and no node named. The two decks are one circuit until their first
  select change, so the stop was reproducible. With the own gates and the re-compensated
  control loop (commit 8999f6d) both ran through at tt (`signoff sim`), reading 11.993 pF and
  M 0.50004.
- After main was merged (VRST sensed at the multiplexer, four measured periods), `make sweep`
  at d664eba stopped once: convert with 10 pF at tt at 6.7960 us, in the reference phase,
  naming lead_a, again while the comparator output rose through 0.71 V. The stop repeats in
  bare ngspice on a copy of the deck, and this time also with the model compiled again with its
  check placed after all its contributions (the same generic target), which reproduced the
  lambda stop of 15f2694 at 0.7483 us as well. In both, the first trial step after the last
  accepted point (0.2 and 0.3 ns) put the phase logic at 10 to 40 V in its first Newton
  iterate and at thousands of volts in the next (QI at 3900 V and P at -3500 V on the convert
  deck, PB at 1260 V and the kit xnor2's stack node at 3800 V on the lambda deck), where a
  forward junction current overflowed to a NaN, and every smaller retry started from it. Nodes
  of the comparator stayed within 20 V. On the convert deck the same check printed eleven
  earlier trial points with iterates of 23 to 755 V that recovered, ten of them while the
  comparator output rose through 0.47 to 0.77 V into the transparent latch. The
  cause is therefore the comparator's slow rising output at mid-supply: one trial step spans the
  flip of the latch input inverter, the pass gate, the output inverter and the buffers, the
  first Newton iterate multiplies the input's change by the small-signal gain of every stage in
  turn, and the kit's model, with no voltage limiting, lets it run away. The tied stack nodes
  did not touch that mechanism; they took away the floating nodes on which the earlier NaNs
  formed, and the stops moved.
- Second attempt, damping capacitors at the entry of the chain. Copies of the convert deck with
  6, 10 and 20 fF on DB, QI and P each (MIM squares of 2, 2.6 and 3.65 um) ran through all
  14.7 us, and the check printed two trial points each instead of twelve, none at a comparator
  edge. The two left were at the end of the precharge window, where the slow edge through the
  delay cells flips the S2 gate and its inverter in one step (S2 at 21 to 54 V, recovered). The
  smallest square (2 um, about 7 fF) now sits on DB, QI, P, S2N and S2. Every edge of the phase
  logic comes about 0.24 ns later, in the same order (cesta_phase alone at tt), and S2 closes
  0.45 ns later at the end of the 80 ns window. With these cells the check printed no iterate
  above 20 V in the whole convert run at tt with 10 pF (14.7 us) nor in the lambda run at ss_cold
  (19.7 us), where the first attempt's cells had given twelve on the first deck. `make sim
  BENCH=convert CORNER=tt` read 11.995 pF (offset 305.60 ns, reference 514.35 ns, sensor
  617.79 ns, four periods averaged, two comparator edges a period). After main was merged again
  (the re-compensated control loop), `make sweep` at 6cd7faf ran all 24 runs without a
  simulator stop (doc/sweep.md): every sensor read within -0.19% to +0.02% of its value,
  lambda read 0.002% to 0.028%, the open sensor 1.2 fF or less, and the shorted pins stopped
  OSC at the sensor phase's select change at every corner. `make sim BENCH=convert CORNER=tt`
  at 4b43653 read 11.994 pF (offset 305.72 ns, reference 514.49 ns, sensor 617.91 ns).

## Power-down

- The first power-down bench drew 158 uA from VDD with EN low at tt (transfer entry, 97 uA from
  a reset). A scratch run of cesta_top held in power-down from power-up, with each block on its
  own 0 V supply source, put it in the op-amp. With its tail off, the first-stage node settled at
  0.55 V between two devices that were both off, and the 25 um drive was half on into V_INT,
  which the comparator's clamp held low. Holding V_INT at VDD instead cut it to 20 nA of
  converter current but left the sink's gate at 0.1 V. The fix is inside the core: a PMOS pulls
  the first stage to VDD and an NMOS the sink's gate to ground, so the core has PD and PDB
  ports, and its script draws the two switches and a third on M3's gate, which the hold switch
  had left at 0.22 V 3 us into the power-down. The redrawn core passes DRC, LVS and the rule
  checks (330.0 x 149.9 um).
- With that, the same scratch run at ff_hot still drew 3.17 uA, 2.14 uA of it in cesta_bias.
  Cutting the VRST follower's and its twin's drains with PMOS switches took cesta_bias to
  0.20 uA and the whole converter to 1.23 uA, against 2 uA. The followers are low-Vt devices
  60 um wide, and with their gates held low they still had VDD across them. At tt the converter
  then drew 73 nA in the scratch run, of which 23 nA in the phase logic and 19 nA in the
  multiplexer's kit cells.
- With the host's reference starting from zero at EN rising, the comparator chattered while its
  bias came up and put pulses of 14.1 and 10.7 ns on OSC about 0.13 us after EN rose (tt), which
  the sequencer's synchroniser can miss or count twice. The phase logic now admits the
  comparator only 0.3 us after DOWN falls (READY, an RC that is cleared at once on power-down),
  and the bench counted no pulse under 20 ns at any corner; the shortest was 44.8 ns at tt.
- The power-down bench first took 21.5 us a corner. EN now first falls after 2 us instead of
  3.5 us, and the second power-down starts 4 us after the first wake-up instead of at a fixed
  13 us, so it takes 17 us, with the same figures (tt 0.07510 and 0.07497 uA, 2.67240 us both
  times).

## Sequencer in the transistor runs

- The test-mode bench takes its selects from cesta_seq through d_cosim, with a count of four
  periods. Under d_cosim Icarus printed "Error: time reversal" eleven times in the first run
  (ngspice had stepped back within a rejected time step after Icarus had run to a clock edge),
  and signoff voided the run on those lines. The shim reports a step back only when it is
  longer than one tick of the time precision, so cesta_seq and the frame use a precision of
  1 ns, which is longer than the 0.5 ns step limit. The 15 test-mode runs then printed none.
- With the sequencer's two skipped periods, the first offset phase after reset was counted
  while the periods were still settling from power-up, and m_test read 0.4954 at tt (B1 in the design review). The
  first phase after reset now skips six periods more, and m_test read 0.50006 at tt, 0.50004 at
  ss_cold and 0.50073 at ff_hot, with the 12 mismatch samples from 0.50002 to 0.50132
  (`signoff sim` of testmode at each corner, with samples). The sample that stopped before
  (tt sample 3) completed.
- Ending the test-mode run when the fourth phase begins (`stop when` on that select) shortened
  it from 12.5 us to 10.4 to 11.0 us at tt, 11.8 to 12.5 us at ss_cold and 9.4 to 9.8 us at
  ff_hot.

## Simulation time

- The sign-off run of 3f9710e took 59 minutes on 8 cores, against 30: the spec check 2521 s and
  the faults 1003 s. Of about 19,100 core-seconds in the spec check, the 15 test-mode runs took
  10,900. perf on convert at tt put 64% of the time in the kit's PSP model evaluation and 16% in
  the maths library under it; the sparse solve was under 7%. Three causes were found and fixed.
  The times and figures in the next two entries are from bare ngspice on copies of that run's
  decks (schematic with the extracted core), edited as each entry says.
- ngspice lowers the transient tolerance trtol from 7 to 1 in a deck with XSPICE devices
  ("Reducing trtol to 1 for xspice 'A' devices"), so the test-mode deck, which holds the d_cosim
  sequencer, took 29,602 time points in its first 3 us at tt against 16,370 in the convert deck
  with the same circuit (240 s against 130 s). `set xtrtol=7` in the test-mode deck gives it the
  converter benches' tolerance: the whole test-mode run at tt took 457 s instead of 804 s, and
  m_test read 0.500036 against 0.500056.
- The phase logic's delay line was twelve kit delay cells, 96 transistors of the 428 in the
  converter, with long-channel inner stages. Three taps of an RC and two inverters took the first
  2 us of convert in 64, 54 and 77 s at tt, ss_cold and ff_hot against 100, 84 and 113 s, with
  18% fewer Newton iterations; the delays are in the cell's comments.
- The converter benches held each phase for 8 to 10 periods, sized at ss_cold for a mean of four.
  After a select change the periods settle within 0.1 ns in two periods (convert at tt: 512.966
  then 512.986 ns in the reference phase, 616.403 then 616.479 ns in the sensor phase), so the
  benches now average two periods after the two skipped ones (four in the full-scale sensor
  phase, which the specification states as a mean of four), and the reference and sensor
  phases are shorter: convert 14.4 to 11.3 us, ratio 11.9 to 9.8 us, fullscale 15.3 to 13.6 us,
  lambda 20 to 15.5 us. The test-mode frame counts two periods instead of four.
- Not taken: a 1 ns step limit saved 7% on convert at tt (463 s against 498 s); 2 ns, and
  reltol 3e-4 with 0.5 ns, stopped convert at tt with "timestep too small" at 1.40 and 1.19 us.
- The model fault's short VRST tap drawn ten times too long read 12.210 pF at tt, inside
  function_tt, and was caught only by ratio_2p, whose three runs take two rounds on the two
  cores that each fault gets. Drawn 24 um like the ladder's other segments, it reads 12.393 pF
  and function_tt catches it with one run (`signoff sim` of convert at tt on patched copies).
- The sign-off run of ce2b4ab, in a clean clone with all of this, took 1595 s (27 minutes) on
  8 cores: the spec check 1220 s and the faults 340 s. The converter runs took 8,348
  core-seconds, 3727 of them the 15 test-mode runs, and the model bench 185 to 225 s a corner.
  Every row was met at every corner and both configurations ended SIGNOFF PASS.
- Before the class-AB op-amp (commit 44ea6e3), convert was run once at tt on each netlist of the
  core, two runs at a time on a shared 8-core machine. The schematic core gave offset, reference
  and sensor periods of 295.56, 503.45 and 606.49 ns and read 11.996 pF in 562 s for 14.4 us
  (39.0 s per simulated us); the extracted core gave 296.55, 504.49 and 607.56 ns and 11.997 pF
  in 697 s (48.4 s per simulated us).
- The `.ci/run` of ac32fdc (four periods in every phase, sequencer-timed phases, the stability
  sweeps, stab_vrst) took 41.5 minutes on 8 cores while three sweep runs shared the machine: the
  spec check 2079 s, the faults 262 s and cesta_core 150 s. The converter and stability runs
  took 15,400 core-seconds at 38 to 52 s per simulated microsecond, against about 24 s in a
  convert run at tt on a lightly loaded machine (290 s for 12.1 us), so the machine alone would
  take roughly 30 minutes. A second `.ci/run` in a clean clone of 881100e (the same circuit and
  benches, documents changed) on the machine alone took 25.2 minutes: the spec check 1078 s, the
  faults 264 s and cesta_core 158 s, with every figure equal to the first run's. The runs simulated 12.2 us (convert), 12.9 us (fullscale), 10.3 us
  (ratio), 16.5 us (lambda) and 10.7 us (testmode) at tt, against 11.3, 13.6, 9.8, 15.5 and
  about 10.7 us with two periods and fixed phase times.
- The `.ci/run` of ac1f685 (power-down, single frame, supply step, the differential frame in the
  sequencer) took 39.4 minutes on 8 cores with the machine alone: the spec check 1841 s, the
  faults 330 s and cesta_core 170 s. A first run of 71bf3c0 had a separate supply deck at every
  corner (about 450 core-seconds each), ran the power-down deck at a 2 ns step limit, where its
  planted-fault run stopped with "timestep too small" 3.7 us after the second wake-up, and ran
  the start-up deck to a fixed 5.2 us. The supply step is now a fourth fullscale phase, the
  power-down schedule and the start-up deck end on OSC edges (start-up 72 s at ss_cold against
  136 s), and the power-down deck is back at 0.5 ns (235 s at tt).
