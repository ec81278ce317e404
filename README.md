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

Every figure below is from the sign-off run of `.ci/run` in a clean clone of commit 1c821e7 on
2026-12-24 (signoff/cesta_cap.toml), every row at tt, ss_cold and ff_hot, test_m_mismatch over
four fixed-seed samples a corner. The converter benches simulate the drawn and extracted
cesta_core with the other blocks on their schematics (transistors with junction areas and
estimated wire loads), which signoff reports as "on the schematic". Worst is the figure at the
corner named under Where. The model, sequencer and flow rows are not built yet, and two runs
stopped with "timestep too small" (startup at ss_cold and one test-mode sample at tt); all of
these are listed in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Unit | Status |
|---|---|---|---|---|---|---|
| 12 pF sensor read against the on-chip reference (function_tt, function) | 11.76 to 12.24 | 11.998 | 11.997 | 11.995 | pF | met |
| start-up to the end of the fourth period | at most 5 | 1.008 | no value | 1.846 | us | pending, ss_cold run stopped |
| integrator output from its reference, 16 pF | at most 0.35 | 0.238 | 0.208 | 0.280 | V | met |
| full-scale period, 16 pF | at most 2.5 (stretch 1.5) | 0.720 | 0.773 | 0.689 | us | met, stretch met |
| analog power at the full-scale rate | at most 0.36 | 0.304 | | | mW | met (tt only) |
| nonlinearity lambda, extracted core | -0.5 to 0.5 (stretch 0.15) | 0.032 | 0.024 | 0.002 | % | met, stretch met |
| ratio error at 2 pF | -1 to 1 | 0.011 | -0.079 | 0.058 | % | met |
| ratio error at 8 pF | -1 to 1 | 0.004 | -0.023 | 0.012 | % | met |
| ratio error at 16 pF | -1 to 1 | -0.069 | -0.049 | -0.134 | % | met |
| test-mode ratio M of C_TEST | 0.49 to 0.51 | 0.50002 | 0.50004 | 0.50076 | | met |
| the same over fixed-seed mismatch | 0.49 to 0.51 | 0.50010 to 0.50016, sample 3 no value | 0.50004 to 0.50014 | 0.50051 to 0.50131 | | pending, one run stopped |
| integrator op-amp phase margin | at least 55 | 66.7 | 68.5 | 64.0 | deg | met |
| control-loop phase margin | at least 45 | 63.4 | 65.2 | 59.1 | deg | met |
| control-loop phase margin, extracted core alone (signoff/cesta_core.toml) | at least 45 | 60.0 | 61.2 | 56.0 | deg | met |

The planted circuit fault (the PMOS half of the sensor select on the wrong gate) and the planted
layout fault (the op-amp input gates swapped) were both caught in that run, and cesta_core ended
SIGNOFF PASS. The sign-off spec check took 2394 s and the whole `.ci/run` 48 minutes on 8 cores.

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
doc/leads.md. In its run at commit de94192 (schematic with the extracted core) ratio_16p read
-0.07, -0.18, -0.46 and -1.74% at tt and -0.05, -0.12 and -0.33% at ss_cold up to 500 ohm (the
1000 ohm run at ss_cold stopped with "timestep too small"). The largest lead resistance per pin
at which ratio_16p stays within 1% is therefore 500 ohm.

## Crossings

`make crossings` runs the shortest bench of each block (convert, startup, stab_int, stab_ctl and
the comparator's comp) once at ss_cold with 1.32 V, ff_hot with 1.08 V, ss_cold with fast
resistors and capacitors and ff_hot with slow ones, and writes doc/crossings.md. In its run at
commit de94192 (schematic with the extracted core) the 12 pF reading stayed within -0.23% in the
three convert runs that finished, the integrator margin at 60.9 deg or more, the control-loop
margin at 59.1 deg or more, the comparator delay at 2.7 ns or less with a hysteresis of 53 to
71 mV, and start-up took at most 2.5 us. The control-loop crossover fell to 3.1 MHz with slow
resistors and capacitors at ff_hot. The convert run at ss_cold with 1.32 V stopped with
"timestep too small".

## Simulator stops

Earlier versions stopped in about a third of the whole-circuit runs with "timestep too small" as
the comparator switched. The main cause was a Newton step that diverged at a floating node inside
the kit's latch in the phase logic; the phase logic now has its own latch (doc/design_notes.md,
Simulator stops). A few runs still stop: two of about 30 in the sign-off run and two of 28 in the
lead sweep and crossings, and their rows are listed in signoff/pending.

## Sequencer

cells/cesta_seq.sv is the SystemVerilog sequencer. It steps the selects through the offset,
reference, test and sensor phases (reference plus test in place of the sensor in test mode),
counts the 100 MHz clock over 128 OSC periods in each, and shifts the four 16-bit counts out on
one pin. A phase whose OSC stops ends after 1024 clock cycles with the count 65535, so the frame
never hangs. doc/sequencer.md gives the frame and the serial format. The seq bench
(benches/seq) runs it around the real-number model in Icarus and prints the failed checks and
the unknown outputs after reset, and tests/faults/seq_window_one_period_late.patch is its
planted fault.

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice, Icarus Verilog, Tcl, make, Magic, KLayout
and its Python module ($PYTHON_EXE), netgen and `signoff`, the project's
sign-off tool, which runs the benches at every corner and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. Until then the run ends
SIGNOFF OPEN and the items still open are in signoff/pending, which `make test` prints.

The converter benches simulate the extracted core, so `make convert`, `make sim` and `make test`
draw it first.

Read a 12 pF sensor at typical, with the three periods and the reading printed:

    make convert

Run the measurement tests and the whole sign-off, then print the open items:

    make test

`make sim BENCH=lambda CORNER=ss_cold` runs one bench at one corner while you design.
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
| cells/ | one SPICE subcircuit a block, and the SystemVerilog sequencer |
| layout/ | the Magic script that draws cesta_core, the GDS patch for the rppd, the picture script and the LU.b and wide-metal checker |
| benches/ | the ngspice decks, the sequencer bench in Icarus, their shared harness, the period measurement and run records (Tcl), the crossings corners |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, their inputs and the planted faults |
| doc/ | the design review table, the design notes, the sequencer's guide, the lead sweep and crossings records, the layout picture |
