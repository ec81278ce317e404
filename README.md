# cesta-cap

cesta-cap is a capacitance-to-period converter IP for a wearable health patch in IHP SG13G2. It
reads a floating capacitive sensor of 1 to 16 pF as the period of a relaxation oscillator, on
sg13_lv devices from 1.08 to 1.32 V and -20 to 85 C. A charge-transfer control loop draws the
sensor's drive plate to ground at the reference current, so a 16 pF sensor never dumps its charge
onto the 8 pF integrator and the integrator stays linear. The host reads the offset, the on-chip
8 pF reference and the sensor in turn and forms the three-signal ratio
M = (T_X - T_OFF) / (T_REF - T_OFF), which is C_X / C_REF. A test mode reads the on-chip 4 pF
test capacitor, whose ratio must be 0.5, so a production tester can check every die without a
sensor. Between readings the converter is powered down with EN and draws under 0.1 uA at tt, so
a patch that reads ten times a second spends about 1 uW on average.

The IP has three parts: cesta_top, the analog converter in hand-written SPICE on the kit's
devices, with its core (integrator op-amp, control OTA, M3, C_INT and C_OFF) drawn in Magic;
cesta_seq, a synthesisable SystemVerilog sequencer that wakes the converter, counts a 100 MHz
clock over N periods in each phase (32 to 1024), powers the converter down and shifts a status
word and the counts out on one pin; and cesta_model, a real-number SystemVerilog
model of cesta_top for system simulation.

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
the selected drive plates fall to ground. V_INT then ramps down to the comparator's low
threshold. In reset every capacitor is shorted plate to plate and 10 uA flow out of S, so V_INT
ramps up to the high threshold. C_OFF is stepped at each comparator edge. The period's slope is
about 26 ns/pF. doc/datasheet.md describes operation, timing and integration in full.

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 20 uA reference current, sunk; tied to VSS while EN is low. It must be at 20 uA as EN rises (the benches switch it within 200 ps): one still rising when the 0.3 us wake-up hold ends makes the comparator chatter on OSC and the first frame read low, so turn a slower reference on before raising start |
| EN | input | high converts, low powers down |
| SNS_A, SNS_B | analog | sensor drive and pickup pins |
| SEL_SNS, SEL_REF, SEL_TST | input | drive-side selects, any combination, none selected is the offset phase |
| OSC | output | one rising edge per period |

cesta_seq's ports and serial frame are in doc/sequencer.md.

## Results

Every figure below is from one `.ci/run` in a clean clone of commit ac1f685 on 2026-12-25, with
every row at tt, ss_cold and ff_hot and test_m_mismatch over four fixed-seed samples a corner.
The converter benches simulate the drawn and extracted cesta_core with the other blocks on their
schematics (transistors with junction areas and estimated wire loads). Their phases are timed by
cesta_seq through d_cosim, and every figure averages four settled periods. Both configurations
ended SIGNOFF PASS: cesta_cap with 30 of 30 rows met and its four planted faults caught,
cesta_core with DRC, LVS, its row and its layout fault.

| Row | Limit | tt | ss_cold | ff_hot | Unit | View |
|---|---|---|---|---|---|---|
| 12 pF sensor reading (function_tt, function) | 11.76 to 12.24 | 11.994 | 11.993 | 11.987 | pF | extracted core |
| start-up to the end of the fourth period | at most 5 | 2.206 | 2.628 | 1.940 | us | extracted core |
| integrator output from its reference, 16 pF | at most 0.35 | 0.254 | 0.221 | 0.302 | V | extracted core |
| full-scale period, 16 pF | at most 2.5 (stretch 1.5) | 0.721 | 0.775 | 0.690 | us | extracted core |
| analog power at the full-scale rate | at most 0.36 | 0.315 | | | mW | extracted core |
| nonlinearity lambda | -0.5 to 0.5 (stretch 0.15) | 0.047 | 0.032 | 0.043 | % | extracted core |
| ratio error at 2 pF | -1 to 1 | -0.048 | -0.146 | 0.003 | % | extracted core |
| ratio error at 8 pF | -1 to 1 | -0.027 | -0.060 | -0.032 | % | extracted core |
| ratio error at 16 pF | -1 to 1 | -0.111 | -0.088 | -0.208 | % | extracted core |
| test-mode ratio M | 0.49 to 0.51 | 0.50008 | 0.50003 | 0.50072 | | extracted core |
| the same over four mismatch samples | 0.49 to 0.51 | 0.49991 to 0.49997 | 0.49991 to 0.49997 | 0.50040 to 0.50084 | | extracted core |
| integrator phase margin, worst load | at least 55 | 66.3 | 69.0 | 63.4 | deg | schematic op-amp |
| control-loop phase margin, worst selection | at least 45 | 60.8 | 60.1 | 59.3 | deg | extracted core |
| the same, extracted core alone (cesta_core) | at least 45 | 60.2 | 58.4 | 58.8 | deg | extracted core |
| VRST buffer phase margin, worst selection (pm_vrst) | at least 45 | 64.8 | 68.6 | 62.9 | deg | schematic |
| VDD current with EN low (idle_current_tt, idle_current) | at most 0.1 at tt, 2 | 0.075 | 0.041 | 1.243 | uA | extracted core |
| wake-up, EN rising to the end of the fourth period | at most 5 | 2.672 | 2.916 | 2.783 | us | extracted core |
| OSC pulses under 20 ns over both EN edges | 0 | 0 | 0 | 0 | | extracted core |
| VDD current after a sequencer frame from power-down, and its timeout bits | at most 0.1, and 0 | 0.071 and 0 | | | uA | extracted core, cesta_seq through d_cosim |
| reading change for a 1% VDD step within a frame, 16 pF | -1 to 1 | 0.625 | 0.349 | 0.794 | %/% | extracted core |
| model period against the transistors, 8 pF | -2 to 2 | -0.131 | -0.062 | -0.311 | % | model |
| sequencer bench failures, unknown outputs after reset | 0 | 0 and 0 | | | | Icarus |
| routed sequencer setup slack, slow and fast, 5% derate | at least 0 | 1.605 and 1.844 | | | ns | routed sequencer |
| routed sequencer hold slack, slow and fast, 5% derate | at least 0 | 0.352 and 0.119 | | | ns | routed sequencer |
| routed sequencer route and antenna violations | 0 | 0 | | | | routed sequencer |

pm_vrst and the power-down, single-frame and supply rows are the project's own. The stability
rows are the worst of every selection that a frame or the lambda measurement uses, with 100 ohm
and 500 ohm leads. `make leads` swept tt, ss_cold and ff_hot only, where 500 ohm leads keep
ratio_16p within 1% and the control loop at 59.8 degrees or more (doc/leads.md). With fast
transistors at 85 C and 1.08 V, a 16 pF sensor behind 500 ohm leads fails the 1% ratio row, so
over the whole supply and temperature range each lead should stay at 100 ohm, the value every
bench uses. From the model, a reading at N = 128 has 8.3 fF rms of noise at 16 pF (9.1 effective
bits), a frame costs 88 nJ with the host's reference, and ten frames a second average 0.97 uW
(doc/datasheet.md). `make sweep` read sensors of 1 to 14 pF, a 5.6 pF lambda pair and an open
sensor at every corner without a simulator stop, within 0.21% of reading, and shorted pins
stopped OSC in the sensor phase (doc/sweep.md, commit 8a8512d, the same circuit).
signoff/pending lists what is open: the hold at V_CTL with a 1 pF sensor, which the plan asks for
and which is not reached (doc/pickup.md), the converter's part of the differential mode, the
layout of the blocks outside cesta_core, and the CI time.

## Using it

You need the IHP SG13G2 kit under $PDK_ROOT, ngspice with its Icarus module for d_cosim (ivlng),
Icarus Verilog, Yosys with read_slang, OpenROAD with the stock flow under $FLOW_HOME, Tcl, make,
Magic, KLayout with its Python module ($PYTHON_EXE), netgen, and `signoff`, the project's sign-off
tool. signoff runs the benches at every corner and holds each figure to the specification. Only
a run whose last line is SIGNOFF PASS is signed off. Until then a run ends SIGNOFF OPEN, and the
items still open are listed in signoff/pending, which `make test` prints.

Run the measurement tests and the whole sign-off, then print the open items (this is what CI
runs):

    make test

Read a 12 pF sensor at typical, with the three periods, the ratio and the reading printed:

    make convert

Run one bench at one corner while you design (the converter benches simulate the extracted
core, so these targets draw it first):

    make sim BENCH=stab_ctl CORNER=ff_hot

Draw the core into build/layout/cesta_core.gds and check it on its own:

    make layout
    signoff run signoff/cesta_core.toml

| target | what it runs and writes |
|---|---|
| `make rules` | LU.b and wide-metal spacing on the drawn core with the project's own checker |
| `make leads` | fullscale and the control-loop margin over lead resistance, doc/leads.md |
| `make crossings` | each block's shortest bench at the crossings of the ranges, doc/crossings.md |
| `make sweep` | convert and lambda at unbenched sensor values, shorted and open pins, doc/sweep.md |
| `make pickup` | the hold at 1 pF and the dip after release, doc/pickup.md |
| `make model-sweep`, `make model-counts` | the model's reading from 1 to 16 pF and its count spread, doc/model_records.md |
| `make model-noise`, `make model-power` | the model's reading noise for each N, the frame energy and the average power against frame rate, doc/model_records.md and doc/power_vs_rate.png |
| `make plots` | the datasheet's charts from a sign-off run |
| `make picture` | the layout picture from the GDS |

## Layout

![cesta_core layout](doc/cesta_core_layout.png)

cesta_core is drawn by layout/cesta_core.tcl, a Magic script that places the kit's generated
devices and paints every wire by coordinates. doc/layout.md gives its arrangement and checks.

## Repository

| path | contents |
|---|---|
| cells/ | one SPICE subcircuit a block, the SystemVerilog sequencer and the real-number model |
| layout/ | the Magic script that draws cesta_core, the GDS patch for the rppd, the picture script and the rule checker |
| benches/ | the ngspice decks and their harness, the sequencer frames for d_cosim, the sequencer, model and flow benches, the measurement and record scripts (Tcl) |
| signoff/ | the sign-off configurations, the locked limits and the list of open items |
| tests/ | tests of the measurement scripts, their inputs and the planted faults |
| flow/ | the stock OpenROAD flow settings, constraints and script for the sequencer |
| doc/ | the datasheet and its charts, the sequencer's guide, the model, the layout, the design review, the design notes and the records of the make targets |
