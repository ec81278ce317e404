# cesta-cap

cesta-cap is a capacitance-to-period converter for a wearable health patch in IHP SG13G2. It reads
a floating capacitive sensor of 1 to 16 pF as the period of a relaxation oscillator, on sg13_lv
devices from 1.08 to 1.32 V and -20 to 85 C. A charge-transfer control loop draws the sensor's
drive plate to ground at exactly the reference current, so a 16 pF sensor never dumps its charge
onto the 8 pF integrator. The host reads the offset, the on-chip 8 pF reference and the sensor in
turn and forms the three-signal ratio M = (T_X - T_OFF) / (T_REF - T_OFF), which is C_X / C_REF.
A test mode reads the on-chip 4 pF test capacitor, whose ratio must be 0.5.

```
            SEL_SNS SEL_REF SEL_TST
                 |      |      |
   SNS_A o--+--[select TGs]--+-- X --[M3]--+-- VSS         cesta_mux, cesta_ota
            |   REF_A TST_A  |   |         |
         [C_X] [C_REF][C_TEST]  [PRE]-- VPRE   gate <-- control OTA <-- V_INT, V_CTL
            |      |      |      [plate shorts]
   SNS_B o--+------+------+-----+-- bus --[S3]-- S --+--[C_INT 8p]--+-- V_INT --> comparator --> phase logic --> OSC
                                |  |                 |   op-amp     |            cesta_comp      cesta_phase
                              [S2][PRE]          I_REF in (T)    C_OFF 1p
                               |    |            I_SNK out (R)
                             VRST  VPRE
   IREF o-- cesta_bias: mirrors, V_CM and V_CTL ladder, VRST buffer and its twin VPRE
```

Each period has a transfer phase and a reset phase. In transfer the bus sits on the summing
node S, 20 uA flow into S, and the control OTA throttles M3 so that V_INT holds at V_CTL while
the selected drive plates fall from VRST to ground. V_INT then ramps down to the comparator's low
threshold. In reset every capacitor is shorted plate to plate and 10 uA flow out of S, so V_INT
ramps up to the high threshold. For the first 80 ns of each reset X and the bus are precharged
from VPRE, a twin of the VRST follower, so the drive pads never draw their charge from VRST; the
bus then returns to VRST. VRST sits about 6 mV above V_CM, the summing node's lag at the trip, so
the bus does not move between S3 closing and the trip and an unselected sensor takes no charge
through its drive pad. C_OFF is stepped at each comparator edge to move V_INT away from the
threshold it has just crossed. The slope of the period is about 26 ns/pF (convert at tt on the
extracted core).

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 20 uA reference current, sunk |
| SNS_A, SNS_B | analog | sensor drive and pickup pins |
| SEL_SNS, SEL_REF, SEL_TST | input | drive-side selects, any combination, none selected is the offset phase |
| OSC | output | one rising edge per period |

## Results

Every figure below is from the sign-off run of `.ci/run` in a clean clone of commit ce2b4ab on
2026-12-24 (signoff/cesta_cap.toml), every row at tt, ss_cold and ff_hot, test_m_mismatch over
four fixed-seed samples a corner. The converter benches simulate the drawn and extracted
cesta_core with the other blocks on their schematics (transistors with junction areas and
estimated wire loads), which signoff reports as "on the schematic". The test-mode runs take
their selects from cesta_seq through d_cosim. The run ended SIGNOFF PASS, with 22 of 22 spec
items passed and the three planted faults caught, and cesta_core ended SIGNOFF PASS.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|
| 12 pF sensor read against the on-chip reference (function_tt, function) | 11.76 to 12.24 | 11.998 | 11.997 | 11.995 | pF | met |
| start-up to the end of the fourth period | at most 5 | 1.391 | 2.196 | 1.843 | us | met |
| integrator output from its reference, 16 pF | at most 0.35 | 0.237 | 0.206 | 0.281 | V | met |
| full-scale period, 16 pF | at most 2.5 (stretch 1.5) | 0.721 | 0.774 | 0.689 | us | met, stretch met |
| analog power at the full-scale rate | at most 0.36 | 0.304 | | | mW | met (tt only) |
| nonlinearity lambda, extracted core | -0.5 to 0.5 (stretch 0.15) | 0.030 | 0.020 | -0.002 | % | met, stretch met |
| ratio error at 2 pF | -1 to 1 | 0.010 | -0.059 | 0.067 | % | met |
| ratio error at 8 pF | -1 to 1 | 0.008 | -0.019 | 0.010 | % | met |
| ratio error at 16 pF | -1 to 1 | -0.069 | -0.054 | -0.131 | % | met |
| test-mode ratio M of C_TEST | 0.49 to 0.51 | 0.50008 | 0.50008 | 0.50072 | | met |
| the same over fixed-seed mismatch | 0.49 to 0.51 | 0.49998 to 0.50017 | 0.50002 to 0.50020 | 0.50045 to 0.50147 | | met |
| integrator op-amp phase margin | at least 55 | 66.7 | 68.5 | 64.0 | deg | met |
| control-loop phase margin | at least 45 | 63.4 | 65.2 | 59.1 | deg | met |
| control-loop phase margin, extracted core alone (signoff/cesta_core.toml) | at least 45 | 60.0 | 61.2 | 56.0 | deg | met |
| model period against the transistors at 8 pF | -2 to 2 | -0.135 | -0.067 | -0.323 | % | met |
| sequencer bench failures, unknown outputs after reset | 0 | 0 and 0 | | | | met |
| routed sequencer setup slack, slow and fast, 5% derate | at least 0 | 1.671 and 1.867 | | | ns | met |
| routed sequencer hold slack, slow and fast, 5% derate | at least 0 | 0.368 and 0.124 | | | ns | met |
| routed sequencer route and antenna violations | 0 | 0 | | | | met |

The three planted faults of signoff/cesta_cap.toml were caught in that run: the PMOS half of
the sensor select on the wrong gate (function_tt, 10.771 pF), the short VRST tap drawn 24 um
long like the ladder's other segments, which moves the model's V_CM and VRST (function_tt,
12.393 pF), and a count window that closes one period late in cesta_seq (sequencer_bench, 148
failed checks). The planted layout fault of signoff/cesta_core.toml (the op-amp input gates
swapped) was caught by LVS. The spec check took 1220 s and the faults 340 s, and the whole
`.ci/run` took 1595 s (27 minutes) on 8 cores. The 15 test-mode runs took 3727 of about
9,000 core-seconds.

## Drawn core

cesta_core (the integrator op-amp, the control OTA with M3, C_INT and C_OFF) is drawn by
layout/cesta_core.tcl, a Magic script that places the kit's generated devices and paints every
wire and via by coordinates. The devices sit in one row under a channel of Metal3 tracks, one a
net, and the capacitors sit above the channel. Each group of devices is drawn by its own short
procedure with its sizes at the top, so a group can be redrawn alone.

![cesta_core layout](doc/cesta_core_layout.png)

| Group | Arrangement |
|---|---|
| op-amp input pair | eight two-finger units in ABBA ABBA order with a dummy at each end, in a substrate ring |
| op-amp bias mirror | diode fingers between the tail fingers, in a substrate ring |
| op-amp PMOS mirror | four diode and four output fingers interleaved, the sink bias replica finger in the middle, each finger in its own n-well ring |
| op-amp sink | the sink diode finger beside the ten sink fingers, in the orientation of the first one, in a substrate ring |
| M3 and its replica | the replica fingers on both sides of M3, all in one orientation |
| C_INT and C_OFF | nine 1 pF units of one 3 x 3 array, C_OFF at the lower right |
| resistors | straight rppd segments in series, in a substrate ring |

Every rppd segment carries its own contact heads, so the drawn length is set to give the
schematic's resistance rather than its length. The sink bias resistor (w 0.5 um, l 30 um with nine
bends, about 158 kohm) is drawn as 24 segments of 12.51 um, and the nulling resistor (l 22 um) as
two segments of 10.9 um. LVS compares the merged length, which stays within its tolerance.

The netlists of the core, the op-amp and the OTA carry no estimated wire loads any more, because
the extraction gives them. signoff/cesta_core.toml checks DRC and LVS and runs benches/stab_core.sp
on the extracted core at tt, ss_cold and ff_hot. The bench breaks the control loop at X between
the core and the multiplexer, with the 8 pF reference selected, the test capacitor and a 16 pF
sensor unselected, and 3 pF behind 100 ohm on each sensor pin. The figures below come from
`make layout` followed by `signoff run signoff/cesta_core.toml` (SIGNOFF PASS) on the layout drawn
for the class-AB op-amp.

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks | no errors |
| LVS | 43 devices and 12 ports match |
| area | 319.5 x 143.9 um (46,008 um2) |
| extracted wiring capacitance | 1,004 fF in all, 115 fF on S, 121 fF on V_INT |

| Corner | Control loop phase margin (deg) | Crossover (MHz) |
|---|---|---|
| tt | 60.0 | 3.83 |
| ss_cold | 61.2 | 4.33 |
| ff_hot | 56.0 | 3.55 |

The limit is 45 deg.

signoff/cesta_cap.toml gives cesta_core its layout key, so every converter bench simulates the
extracted core and the decks include only cesta_top. The op-amp and the OTA stay listed for
stab_int and stab_ctl, which instantiate them on their own. Before the class-AB op-amp (commit 44ea6e3),
the convert bench was run once at tt
on each netlist, two runs at a time on a shared 8-core machine, so the times are a rough guide.

| Figure | Schematic core | Extracted core |
|---|---|---|
| offset period (ns) | 295.56 | 296.55 |
| reference period (ns) | 503.45 | 504.49 |
| sensor period (ns) | 606.49 | 607.56 |
| 12 pF sensor reading (pF) | 11.996 | 11.997 |
| wall time for 14.4 us (s) | 562 | 697 |
| wall time per simulated us (s) | 39.0 | 48.4 |

signoff/cesta_core.toml also plants a layout fault (tests/faults/opamp_pair_gates_swapped.patch),
which draws the op-amp input pair with its gates swapped. The faulty layout passes DRC and
fails LVS.

## Sensor leads

Each sensor pin is loaded in every bench with 3 pF to ground (pad, ESD, bond) and 100 ohm of lead.
`make leads` runs fullscale at tt and ss_cold with 100, 250, 500 and 1000 ohm a lead and writes
doc/leads.md. In its run at commit ce2b4ab (schematic with the extracted core) ratio_16p read
-0.07, -0.18, -0.46 and -1.73% at tt and -0.05, -0.12, -0.33 and -1.32% at ss_cold. The largest
lead resistance per pin at which ratio_16p stays within 1% is therefore 500 ohm.

## Crossings

`make crossings` runs the shortest bench of each block (convert, startup, stab_int, stab_ctl and
the comparator's comp) once at ss_cold with 1.32 V, ff_hot with 1.08 V, ss_cold with fast
resistors and capacitors and ff_hot with slow ones, and writes doc/crossings.md. In its run at
commit ce2b4ab (schematic with the extracted core) every run finished: the 12 pF reading stayed
within -0.23% to +0.03%, the integrator margin at 60.9 deg or more, the control-loop margin at
59.1 deg or more, the comparator delay at 2.7 ns or less with a hysteresis of 53 to 71 mV, and
start-up took at most 2.16 us. The control-loop crossover fell to 3.1 MHz with slow resistors
and capacitors at ff_hot.

## Simulator stops

Earlier versions stopped in about a third of the whole-circuit runs with "timestep too small" as
the comparator switched. A Newton iterate far outside the rails reached a junction of the kit's
transistor model, which has no voltage limiting, and gave a NaN, and every retry at a smaller
step seems to start again from that iterate, which ngspice's public OSDI source suggests but
which was not confirmed here (doc/design_notes.md, Simulator stops). The phase logic
got its own latch, and later RC taps in place of the kit's delay cells, and the stops became
rare but did not go away: in the runs before the sign-off run below, one run of about 30 stopped
with either solver, each time a different one. The ratio bench uses the KLU solver and the other
benches the default sparse solver, the choice with which every sign-off run went through. Any
change to a converter cell or bench draws again, so all its runs are repeated before it is
committed.

## Sequencer

cells/cesta_seq.sv is the SystemVerilog sequencer. It steps the selects through the offset,
reference, test and sensor phases (reference plus test in place of the sensor in test mode),
counts the 100 MHz clock over 128 OSC periods in each, and shifts the four 16-bit counts out on
one pin. A phase whose OSC stops ends after 1024 clock cycles with the count 65535, so the frame
never hangs. doc/sequencer.md gives the frame and the serial format. The seq bench
(benches/seq) runs it around the real-number model in Icarus and prints the failed checks and
the unknown outputs after reset, and tests/faults/seq_window_one_period_late.patch is its
planted fault. The first phase after a reset skips six periods more than the others, because
the converter's periods settle for about six periods after power-up.

The sequencer also acts in a transistor run. The testmode bench drives the selects of cesta_top
from cesta_seq in Icarus through ngspice's d_cosim, with a count of two periods
(benches/frame/testmode_frame.sv), and ends the run when the fourth phase begins. It prints the
sequencer's counts (count_offset, count_reference, count_test) and the ratio from them
(m_test_counts) beside the figures from the crossing times. Two periods of 10 ns counts
resolve M to about 2%, so the row judges m_test from the crossing times.

The flow bench (flow/run.tcl) runs cesta_seq through the kit's stock OpenROAD flow with slow and
fast corners and a 5% derate, and reads the slacks, the route and antenna violations and the
cell count from the routed design. doc/datasheet.md gives its figures.

## Real-number model

cells/cesta_model.sv is a real-number SystemVerilog model of cesta_top that runs in Icarus
(iverilog -g2012). It works out each half-period from the charge balance at the summing node.
In transfer the source must deliver the selected plates' charge and the repeated offset charge,
and in reset the sink returns the offset charge:

    t_T = t_source_on + (Q_OFF + C_sel (V_CM + lag_T) + C_bus (V_CM + lag_T - V_RST) + I_SNK t_sink_off) / I_REF
    t_R = t_sink_on + (Q_OFF + I_REF t_source_off) / I_SNK
    Q_OFF = C_INT (V_H - V_L) + VDD C_OFF + (C_INT + C_OFF) (lag_T - lag_R)

This is the plan's period equation with each term as the circuit has it. V_H and V_L are V_INT
at the comparator's output edges, so they hold the hysteresis and the overshoot during the
comparator delay. The four t_ terms are the phase logic's switching of the currents, and they
take the place of the plan's t_d (2 + I_REF/I_SNK + I_SNK/I_REF). The selected plates are drawn
from the summing node's level at the trip (V_CM plus the lag), not from V_CM, which adds 1.4% to
the slope. S moves from its reset lag to its transfer lag each period, and that charge on C_INT
and C_OFF is part of Q_OFF. C_bus is the pickup pad, with an unselected sensor in series with its
drive pad, which moves from VRST to the summing node. The hold at V_CTL adds no term, because
the charge is the same however it is spread in time as long as X reaches ground before the trip.

| Port or variable | Direction | Function |
|---|---|---|
| sel_sns, sel_ref, sel_tst | input | selects, taken at the start of each transfer as S3 closes |
| osc | output | high in transfer, one rising edge per period |
| c_sensor | real, read and set | sensor in farads, default from +c_sensor_pf=N, else 0 |
| i_ref | real, read and set | source current in amperes, the sink keeps its measured ratio; 0 stops OSC at its next edge |
| period | real, read | period in seconds for the present selects and sensor |

The model reads every parameter at run time from the file that +cesta_params=PATH names, one
"name value" line each in SI units, and stops on a missing file, name or number.
benches/model/typical.params was written by the model bench at tt. The model adds a Gaussian
jitter to each half-period from a fixed seed (+cesta_seed=N, default 1), which is an estimate
from ngspice .noise. +cesta_jitter=0 turns it off.

### Model bench

benches/model/run.tcl is the command bench `model`. At each corner it runs these decks on the
kit's models with the extracted core and the other blocks on their schematics:

| Deck | Blocks | Parameters |
|---|---|---|
| sources | cesta_bias, cesta_iref in both states, cesta_caps | i_ref, i_snk, v_cm, v_ctl, v_cmc, v_rst, c_ref, c_test |
| core | cesta_bias, cesta_core with the block's own currents | c_int, c_off, lag_transfer, lag_reset |
| timing | cesta_bias, cesta_comp, cesta_phase, cesta_iref on V_INT ramps at the converter's slopes | v_trip_high, v_trip_low, t_sink_off, t_source_on, t_source_off, t_sink_on |
| noise | .noise of the switched currents, the integrator with 8 pF and its pads, the comparator | jitter_transfer, jitter_reset (estimates) |
| period | cesta_top with the bench harness, 8 pF selected from the start, 5.4 us | the transistor period, never a parameter |

The transistor period is the mean of the last four periods, with two settling periods after
1.2 us of start-up. The model runs without jitter for the comparison, because ngspice's devices
are silent in a transient. The bench prints period_error_pct, the model against the transistors
at 8 pF. It took 185 to 225 s a corner on one core. The sign-off run of ce2b4ab gave:

| Corner | Transistor period (ns) | Model period (ns) | Error (%) |
|---|---|---|---|
| tt | 512.74 | 512.05 | -0.135 |
| ss_cold | 560.95 | 560.58 | -0.067 |
| ff_hot | 480.70 | 479.15 | -0.323 |

The terms were checked against the waveforms of the lambda bench at tt (8 pF sensor phase), at
commit 3f9710e, before the phase logic's delay line was changed.
There V_INT at the comparator edges was 0.5351 V and 0.4610 V (timing run 0.5352 V and 0.4610 V),
the lag was 6.8 mV in transfer and -4.2 mV in reset (core run 6.8 mV and -4.2 mV), and the lag's
move was worth about 11 ns of the 203 ns reset. The model leaves out the summing node's own
parasitic in the lag term (about 5% of a 0.1 pC term), the on-chip bus parasitic, the residue on
X at the trip (about 0.02 mV) and a C_OFF edge that has not settled in a short transfer.

The planted fault tests/faults/vrst_tap_length.patch draws the short VRST tap segment 24 um long
instead of 1.35 um. On a patched copy at tt (`signoff sim` of the model bench, with the cells of
ce2b4ab) the model bench read V_CM 0.4634 V instead of 0.4994 V and VRST 92 mV above it, and the
model period moved from 512.05 to 484.40 ns, within 0.41% of the transistors. The convert bench
then read 12.393 pF at tt, so function_tt catches it with one run. The same tap ten times too
long read 12.210 pF, inside function_tt, and was caught only by ratio_2p (+5.6 to +5.8% at
commit 3f9710e), whose three runs took twice as long in the fault check.

### Long records

`make model-sweep` and `make model-counts` run the model bench at each corner for its parameter
file (build/model/CORNER/model.params, about 11 minutes for the three) and then sweep the model
in Icarus. They write doc/model_records.md: the three-signal reading from 1 to 16 pF in 0.5 pF
steps from 128-period counts, the count spread over 16 to 1024 periods and the frame rate. The
reading stayed within 0.3% of the true value at every corner, which is count quantization and
the estimated jitter. A normal frame of an 8 pF sensor takes 226 us at tt (4429 frames a
second). doc/model_sweep.png plots the reading error, drawn with ImageMagick by
benches/model/plot.tcl, because $PYTHON_EXE has no matplotlib on this machine.

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice with its Icarus module for d_cosim
(ivlng), Icarus Verilog, Yosys with read_slang, OpenROAD with the stock flow under $FLOW_HOME,
Tcl, make, Magic, KLayout and its Python module ($PYTHON_EXE), netgen and `signoff`, the project's
sign-off tool, which runs the benches at every corner and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. Until then the run ends
SIGNOFF OPEN and the items still open are in signoff/pending, which `make test` prints.

The converter benches simulate the extracted core, so `make convert`, `make sim` and `make test`
draw it first.

The datasheet (doc/datasheet.md) describes the IP for integration: ports, operation, timing,
the specification table with each figure's view and run, the sensor and lead limits, and the
plots. `make plots SPEC=build/signoff/cesta_cap/spec RUN="..."` redraws its charts from a
sign-off run, with ImageMagick.

Read a 12 pF sensor at typical, with the three periods, the ratio and the reading printed:

    make convert

Run the measurement tests and the whole sign-off, then print the open items:

    make test

`make sim BENCH=lambda CORNER=ss_cold` runs one bench at one corner while you design.
`make sim BENCH=model` compares the real-number model with the transistors at 8 pF, and you need
Icarus (iverilog and vvp) for it.
`make sim BENCH=seq` runs the sequencer's own bench and `make sim BENCH=flow` takes the
sequencer through the stock OpenROAD flow (about two minutes on four cores).
`make rules` measures LU.b and the wide-metal spacing on the drawn core with the project's own
checker (layout/rules), and `make rules-test` runs its tests; `make test` runs both.

Draw the core into build/layout/cesta_core.gds and check it on its own:

    make layout
    signoff run signoff/cesta_core.toml

You need Magic and KLayout's Python module ($PYTHON_EXE) for the layout. `make picture`
redraws doc/cesta_core_layout.png from the GDS.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the SystemVerilog sequencer and the real-number model |
| layout/ | the Magic script that draws cesta_core, the GDS patch for the rppd, the picture script and the LU.b and wide-metal checker |
| benches/ | the ngspice decks, the sequencer bench in Icarus, the test-mode frame for d_cosim, the model bench, their shared harness, the period measurement and run records (Tcl), the crossings corners |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, their inputs and the planted faults |
| flow/ | the stock OpenROAD flow settings, constraints and script for the sequencer |
| doc/ | the datasheet and its charts (plots/), the design review table, the design notes, the sequencer's guide, the model, lead sweep and crossings records, the layout picture |
