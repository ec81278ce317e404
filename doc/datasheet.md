# cesta-cap datasheet

cesta-cap is a capacitance-to-period converter for IHP SG13G2 (sg13_lv devices). It reads a
floating capacitive sensor of 1 to 16 pF as the period of a relaxation oscillator, from 1.08 to
1.32 V and -20 to 85 C. A charge-transfer control loop draws the sensor's drive plate to ground
at the reference current, so the 8 pF integrator stays within a 0.35 V window even with a 16 pF
sensor. The sequencer cesta_seq reads the offset, the on-chip 8 pF reference and the sensor in
turn, counts the 100 MHz clock over N periods in each phase (32 to 1024, 128 by default) and
shifts the counts out on one pin. You form the three-signal ratio M = (N_X - N_OFF) / (N_REF - N_OFF), which is C_X / C_REF,
so the offset term and the parasitics common to the phases cancel. A test mode reads the on-chip
4 pF test capacitor, whose ratio must be 0.5, so a production tester can check every die
without a sensor. Between readings the sequencer powers the converter down with EN, so a patch
that reads 10 times a second spends about 1 uW on average.

The IP has two parts. cesta_top is the analog converter (hand-written SPICE, with the core of
integrator op-amp, control OTA, M3, C_INT and C_OFF drawn in Magic). cesta_seq is synthesisable
SystemVerilog, which runs through the kit's stock OpenROAD flow. cells/cesta_model.sv is a
real-number model of cesta_top for system simulation.

## Ports

| cesta_top pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 20 uA reference current, sunk; tied to VSS while EN is low. It must be at 20 uA as EN rises (the benches switch it within 200 ps): one still rising when the 0.3 us wake-up hold ends makes the comparator chatter on OSC and the first frame read low, so turn a slower reference on before raising start |
| EN | input | high converts, low powers down |
| SNS_A | analog | sensor drive plate |
| SNS_B | analog | sensor pickup plate |
| SEL_SNS, SEL_REF, SEL_TST | input | capacitor selects, any combination, none selected is the offset phase |
| OSC | output | one rising edge per period |

| cesta_seq port | direction | function |
|---|---|---|
| clk | input | 100 MHz count clock |
| rst_n | input | reset, active low, asserted asynchronously and released through a two-flop synchroniser |
| start | input | a pulse runs one frame, held high runs frames back to back |
| test_mode | input | selects the test frame |
| diff | input | selects the differential frame (the converter's second sensor pin is not built yet) |
| nsel[2:0] | input | N = 32 x 2^nsel periods a phase |
| osc | input | from OSC, asynchronous, through a two-flop synchroniser |
| en | output | to EN, high while a frame is counted |
| busy | output | high from the frame's start to its last bit on sdo |
| sel_sns, sel_ref, sel_tst | output | to SEL_SNS, SEL_REF, SEL_TST, low while en is low |
| sel_sns2 | output | the second sensor's select in a differential frame |
| sdo | output | serial frame, low when idle |

start, test_mode, diff and nsel pass two-flop synchronisers, and test_mode, diff and nsel are
taken when a frame starts.

## Operation

Each period has a transfer phase and a reset phase. In transfer the pickup bus sits on the
integrator's summing node, 20 uA flow into it, and the control OTA throttles M3 so that the
integrator output holds while the selected drive plates fall from V_CM (0.5 V) to ground. The
output then ramps down to the comparator's low threshold. In reset every capacitor is shorted
plate to plate and 10 uA flow out of the summing node, so the output ramps up to the high
threshold. C_OFF (1 pF) is stepped at each comparator edge. The period is

    t_p = V_CM C_X / I_REF + Q_OFF (1/I_REF + 1/I_SNK) + t_d (2 + I_REF/I_SNK + I_SNK/I_REF) + t_os

where Q_OFF = VDD C_OFF + C_INT V_HYS, t_d is the comparator and logic delay and t_os the
op-amp's input swing between phases. Every term but the first is removed by the three-signal
ratio. The slope is about 26 ns/pF, and the offset period about 300 ns at tt.

A frame has four phases. The sequencer changes the selects at the start of a phase, discards
the period in which they change and the next two, then counts clk over N periods.

| phase | selects (sns ref tst) | normal frame | test frame |
|---|---|---|---|
| 1 | 0 0 0 | offset | offset |
| 2 | 0 1 0 | reference | reference |
| 3 | 0 0 1 | test | test |
| 4 | 1 0 0 or 0 1 1 | sensor | reference plus test |

The first phase after EN rises discards six more periods, because the converter's periods
settle for about six periods after it wakes. doc/sequencer.md gives the serial format, the
status word, the flag of a phase whose OSC stopped, and the reset behaviour.

## Timing

The table gives the periods on the schematic with the extracted core, from the convert and
fullscale runs of the sign-off run named under Specification, and the frame from the model's
records (doc/model_records.md, run at commit ce2b4ab with the parameters that the model bench
measured at each corner).

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| offset period | 305.7 | 349.8 | 272.7 | ns |
| reference period (8 pF) | 514.5 | 584.6 | 461.2 | ns |
| full-scale period (16 pF) | 722 | 775 | 689 | ns |
| normal frame with an 8 pF sensor, model | 225.8 | 254.3 | 204.6 | us |
| mean count of a 128-period window, 8 pF, model | 6554 | 7175 | 6133 | clk cycles |

A phase whose OSC shows no rising edge for 1024 clk cycles (10.24 us) ends with the count
1048575 (all 20 bits set) and its timeout bit in the status word, and the frame goes on. The
status word and the four 20-bit counts are shifted out MSB first after a start bit, one bit per
clk cycle on the rising edge, 97 cycles in all, so you should sample sdo on the falling edge.
The first phase after EN rises lets eight periods pass before it counts, so the first frame
after a wake-up is valid when the reference is at 20 uA as EN rises.

## Power-down and single-shot frames

With EN low the converter draws only leakage. The IREF pin is tied to VSS, so no mirror on it
conducts whatever the host's source does. Every VDD branch is off, both ladders and the two
followers included, and every node that would float is held. A transfer under way when EN falls
runs on for about 35 ns before OSC is forced low, and no new transfer starts, so OSC never
carries a pulse shorter than 20 ns as EN falls. As EN rises, the comparator is held off for
0.3 us while the bias comes up. The powerdown bench's count of pulses shorter than 20 ns (table
below) is 0 at tt, ss_cold and ff_hot, but with slow transistors and fast resistors and capacitors
at 1.08 V and -20 C such a pulse can still come in the first periods after EN rises, which the
first phase discards.

| EN | state |
|---|---|
| high | converting |
| low | IREF tied to VSS, bias, ladders, followers, op-amp, OTA and comparator off; every capacitor shorted plate to plate; the bus, X, S, V_INT and M3's gate held at ground; OSC low |

The powerdown bench lets EN fall 2 ns into a transfer and again just into a reset, holds it low
for 3 us each time and raises it again. The host's 20 uA stays on through the first power-down
and is switched off with EN in the second, so the second wake-up starts the reference from zero
through the bench's 1 Mohm and 1 pF. The figures below are from `signoff sim` of powerdown at
each corner at commit 1f81b77 (schematic with the drawn core extracted). The idle current is
the VDD current averaged over the last microsecond of each power-down, the larger of the two.
The wake-up is from EN rising to the end of the fourth period, the longer of the two.

| Figure | Limit | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|---|
| VDD current with EN low | at most 0.1 at tt, 2 at every corner | 0.075 | 0.040 | 1.243 | uA |
| current into IREF, host's 20 uA left on | | 19.99 | | | uA |
| IREF pin, host's 20 uA left on | | 8.1 | | | mV |
| wake-up to the end of the fourth period | at most 5 | 2.67 | 2.92 | 2.78 | us |
| OSC pulses shorter than 20 ns over both EN edges | 0 | 0 | 0 | 0 | |

You should switch the 20 uA reference off with EN, because left on it costs 20 uA times the
host's supply whatever the converter does (24 uW at 1.2 V). A single reading then runs as
follows:

1. Raise start for at least two clk cycles. The sequencer raises en and busy, and the host
   turns its reference on with en. The 20 uA must be at its value as EN rises (the benches
   switch it within 200 ps). A reference still rising when the converter's 0.3 us wake-up hold
   ends makes the comparator chatter on OSC and the first frame read low, so turn a slower
   reference on before you raise start.
2. The converter wakes within 5 us and the sequencer counts the four phases.
3. en falls at the last counted edge. The host turns its reference off, and the converter is
   powered down again.
4. The frame is shifted out on sdo, and busy falls after the last bit.

```
start    __/--\________________________________________________________________
en       ________/------------------------------------------\___________________
IREF     ________/------------------------------------------\___________________
OSC      ___________..wake..|_|-|_|-|  offset  reference  test  sensor  _________
busy     ________/--------------------------------------------------------\_____
sdo      ___________________________________________________/S\[status][counts]\_
```

The single bench runs this on transistors at tt. cesta_seq, compiled with four periods a phase,
starts one frame from power-down through d_cosim, drives EN and the selects, and returns the
converter to power-down. In the run at commit 1f81b77 it sent the counts 122, 206, 164 and 248
(offset, reference, test and a 12 pF sensor) with no timeout bit, which give M = 0.5000 for the
test capacitor and 12.03 pF at the resolution of four periods. EN was high for 15.12 us, and the
converter drew 0.071 uA from VDD after the frame.

## Reading noise and average power

Jitter and count quantization set the noise of a reading. The table is from the model with its
jitter estimate, over 200 single-shot frames a case with fixed seeds, each frame starting at a
random phase of the clock (`make model-noise` at commit 1f81b77, tt, doc/model_records.md).
The effective bits are those of an ideal quantizer over the 16 pF span with the same rms error.

| N | 1 pF (fF rms) | 8 pF (fF rms) | 16 pF (fF rms) | Effective bits at 16 pF | Frame at 16 pF (us) |
|---|---|---|---|---|---|
| 32 | 10.95 | 11.46 | 20.77 | 7.80 | 69.4 |
| 64 | 6.36 | 7.11 | 13.29 | 8.44 | 131.8 |
| 128 | 4.24 | 4.96 | 8.31 | 9.12 | 256.6 |
| 256 | 3.12 | 3.17 | 5.51 | 9.71 | 506.2 |
| 512 | 2.03 | 2.20 | 4.17 | 10.11 | 1005.4 |
| 1024 | 1.46 | 1.67 | 3.05 | 10.56 | 2003.8 |

The jitter outweighs the quantization at every N, so the noise falls roughly as the square
root of N. A frame costs the active current (262.5 uA at 1.2 V, 0.315 mW) from EN rising to the
last counted edge, wake-up included. At N = 128 and 16 pF that is 259.3 us and 81.7 nJ, or
87.9 nJ with the host's reference. The energy per conversion step, E_frame / 2^ENOB with the
reference and the effective bits at 16 pF, is 158 pJ. The average power below is from
`make model-power` at commit 1f81b77 with the idle current and wake-up of the powerdown bench at
tt (0.075 uA, 2.67 us).

| N | Reference | 10 frames/s (uW) | 1000 frames/s (uW) |
|---|---|---|---|
| 32 | switched with EN | 0.334 | 24.5 |
| 32 | left on | 24.3 | 46.8 |
| 128 | switched with EN | 0.969 | 88.0 |
| 128 | left on | 24.9 | 106 |
| 1024 | switched with EN | 6.89 | too fast for N |
| 1024 | left on | 30.4 | too fast for N |

![Average power against frame rate](power_vs_rate.png)

## Supply sensitivity

The three-signal ratio cancels VDD only while it holds still over a frame, because V_CM and
the C_OFF step follow VDD. The fullscale bench reads the 16 pF sensor a second time in a fourth
phase with VDD stepped up by 1%, raised over 80 ns inside the skipped periods after the
sensor phase. The figures are from the `.ci/run` of commit ac1f685 named under Specification.
The sensitivity is the change of the reading in percent for a 1% change of VDD, and the
stability is the largest change of VDD over one frame that keeps the reading within 0.1%.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| reading with VDD steady | 15.982 | 15.986 | 15.967 | pF |
| reading with VDD 1% higher in the fourth phase | 16.082 | 16.042 | 16.093 | pF |
| sensitivity | 0.625 | 0.349 | 0.794 | % of reading per % of VDD |
| supply stability for 0.1% of reading | 0.160 (1.92 mV) | 0.287 (3.10 mV) | 0.126 (1.66 mV) | % of VDD |

A 12 pF sensor read 0.683, 0.386 and 0.872 %/% with the same step (`signoff sim` of an earlier
supply deck at commit 4978dd4). You should therefore keep VDD within about 1.5 mV over a frame.
A step that lands between frames does not matter, because each frame forms its own ratio.

## Specification

Every figure below is from one `.ci/run` in a clean clone of commit ac1f685 on 2026-12-25
(signoff/cesta_cap.toml and signoff/cesta_core.toml). The corners are tt (1.2 V, 27 C), ss_cold
(ss, 1.08 V, -20 C, slow passives) and ff_hot (ff, 1.32 V, 85 C, fast passives). Every
transistor figure averages the crossing times of four settled periods after two skipped ones.
The view says where a figure comes from: the schematic with the drawn core extracted (extracted
core), the extracted core alone, the model against the transistors, or the sequencer's own bench
and flow.

| Row | Limit | tt | ss_cold | ff_hot | Unit | View | Status |
|---|---|---|---|---|---|---|---|
| 12 pF sensor reading | 11.76 to 12.24 | 11.994 | 11.993 | 11.987 | pF | extracted core | met |
| start-up to the end of the fourth period | at most 5 | 2.206 | 2.628 | 1.940 | us | extracted core | met |
| integrator output from its reference, 16 pF | at most 0.35 | 0.254 | 0.221 | 0.302 | V | extracted core | met |
| full-scale period, 16 pF | at most 2.5 (stretch 1.5) | 0.721 | 0.775 | 0.690 | us | extracted core | met, stretch met |
| analog power at the full-scale rate | at most 0.36 | 0.315 | | | mW | extracted core | met (tt only) |
| nonlinearity lambda | -0.5 to 0.5 (stretch 0.15) | 0.047 | 0.032 | 0.043 | % | extracted core | met, stretch met |
| ratio error at 2 pF | -1 to 1 | -0.048 | -0.146 | 0.003 | % | extracted core | met |
| ratio error at 8 pF | -1 to 1 | -0.027 | -0.060 | -0.032 | % | extracted core | met |
| ratio error at 16 pF | -1 to 1 | -0.111 | -0.088 | -0.208 | % | extracted core | met |
| test-mode ratio M | 0.49 to 0.51 | 0.50008 | 0.50003 | 0.50072 | | extracted core, selects from cesta_seq | met |
| the same, four fixed-seed mismatch samples a corner | 0.49 to 0.51 | 0.49991 to 0.49997 | 0.49991 to 0.49997 | 0.50040 to 0.50084 | | extracted core, selects from cesta_seq | met |
| integrator phase margin, worst load | at least 55 | 66.3 | 69.0 | 63.4 | deg | schematic op-amp | met |
| control-loop phase margin, worst selection | at least 45 | 60.8 | 60.1 | 59.3 | deg | extracted core | met |
| the same, core alone | at least 45 | 60.2 | 58.4 | 58.8 | deg | extracted core | met |
| VRST buffer phase margin, worst selection | at least 45 | 64.8 | 68.6 | 62.9 | deg | schematic | met |
| VDD current with EN low | at most 0.1 at tt, 2 at every corner | 0.075 | 0.041 | 1.243 | uA | extracted core | met |
| wake-up to the end of the fourth period | at most 5 | 2.672 | 2.916 | 2.783 | us | extracted core | met |
| OSC pulses under 20 ns over both EN edges | 0 | 0 | 0 | 0 | | extracted core | met |
| VDD current after a sequencer frame from power-down | at most 0.1 | 0.071 | | | uA | extracted core, cesta_seq through d_cosim | met (tt only) |
| timeout bits of that frame | 0 | 0 | | | | extracted core, cesta_seq through d_cosim | met (tt only) |
| reading change for a 1% VDD step within a frame, 16 pF | -1 to 1 | 0.625 | 0.349 | 0.794 | %/% | extracted core | met |
| model period against transistors, 8 pF | -2 to 2 | -0.131 | -0.062 | -0.311 | % | model | met |
| sequencer bench failures | 0 | 0 | | | | Icarus, around the model | met |
| unknown outputs after reset | 0 | 0 | | | | Icarus | met |
| setup slack, slow and fast corner, 5% derate | at least 0 | 1.605 and 1.844 | | | ns | routed sequencer | met |
| hold slack, slow and fast corner, 5% derate | at least 0 | 0.352 and 0.119 | | | ns | routed sequencer | met |
| route and antenna violations | 0 | 0 | | | | routed sequencer | met |

Both configurations ended SIGNOFF PASS, with every row met at every corner and the five planted
faults caught. The VRST buffer's row and the power-down, single-frame and supply rows are the
project's own. The converter draws 0.315 mW at tt at the full-scale rate (fullscale bench). The
drawn core (op-amp, control OTA with M3, C_INT, C_OFF and their power-down switches) covers
330.0 x 149.9 um (49,494 um2). The other blocks are not drawn yet, so the converter's area is not
known. The sequencer has 1578 cells after placement and routing.

## Stability

The stability benches break each loop with a double injection on the real multiplexer,
capacitors and pin loads, at every selection that a frame or the lambda measurement uses, with
100 ohm and 500 ohm leads. The control loop is broken at X between the core and the
multiplexer. The table gives its margin in degrees from stab_ctl (the converter's loop with the
extracted core, in the run named under Specification) at tt / ss_cold / ff_hot. In the offset
phase nothing is selected and the loop gain stays below unity at tt and ss_cold. Where the
sensor is not selected, a 16 pF sensor stays on the pins.

| Selection | 100 ohm leads | 500 ohm leads |
|---|---|---|
| offset | no crossover / no crossover / 90.2 | no crossover / no crossover / 90.2 |
| reference | 69.8 / 67.4 / 69.8 | 69.9 / 67.5 / 69.9 |
| test | 82.3 / 78.2 / 83.0 | 82.3 / 78.3 / 83.1 |
| reference and test | 65.7 / 63.8 / 65.4 | 65.8 / 63.9 / 65.4 |
| 1 pF sensor | 107.7 / 107.9 / 104.0 | 107.5 / 107.8 / 103.8 |
| 8 pF sensor | 70.6 / 70.4 / 68.3 | 68.4 / 68.1 / 66.1 |
| 16 pF sensor | 64.0 / 63.6 / 62.4 | 61.1 / 60.6 / 59.5 |
| 8 pF sensor and reference | 64.7 / 64.0 / 63.3 | 64.0 / 63.3 / 62.5 |
| 16 pF sensor and reference | 62.1 / 61.4 / 60.8 | 60.8 / 60.1 / 59.3 |

The same deck on the extracted core alone with bench bias (stab_core) reads 58.4 degrees at its
worst (ss_cold). The crossover
is 3.8 to 4.2 MHz in the worst case and falls to about 0.7 MHz with a 1 pF sensor. With a 1 pF
sensor and 3 pF pads the loop does not reach the hold at V_CTL before X empties: V_INT comes
within 16 to 19 mV of V_CTL and then ramps on, while X still reaches ground well before the trip
(under 0.08 mV), and V_INT dips 102 to 124 mV below V_CTL after M3's release, inside the 150 mV
budget (doc/pickup.md, `make pickup`). The integrator's worst case is the offset phase with a
1 pF sensor on the pins, and the VRST buffer's is the 8 pF sensor joined to the reference in
reset, where every selection lies within 0.1 degrees.

## Sensor and leads

Each sensor pin must see no more than 3 pF to ground (pad, ESD, bond and lead) in the figures
below, and the benches load every pin with exactly that and 100 ohm of lead. The plate shorts
discharge the sensor through both leads in every reset, so the lead resistance sets an error at
16 pF, and the leads sit inside the control loop, so they also cost phase margin. `make leads`
swept fullscale and the control loop's worst-case margin at tt, ss_cold and ff_hot only, with
100, 250, 500 and 1000 ohm a lead (schematic with the extracted core, doc/leads.md, commits
f566d35 and 853b659).

| Lead (ohm) | ratio_16p tt / ss_cold / ff_hot (%) | control-loop margin, worst selection, tt / ss_cold / ff_hot (deg) |
|---|---|---|
| 100 | -0.11 / -0.09 / -0.21 | 62.6 / 62.0 / 61.2 |
| 250 | -0.24 / -0.17 / -0.38 | 62.0 / 61.4 / 60.6 |
| 500 | -0.56 / -0.42 / -0.77 | 61.2 / 60.7 / 59.8 |
| 1000 | -1.90 / -1.46 / -2.47 | 58.4 / 57.8 / 56.8 |

At those three corners 500 ohm a lead keeps ratio_16p within 1%, ff_hot setting the limit, and
the control loop at 59.8 degrees or more, against the specification's 45. With fast transistors
at 85 C and 1.08 V, a 16 pF sensor behind 500 ohm leads fails the 1% ratio row. Over the whole
supply and temperature range you should therefore keep each lead at 100 ohm, the value every
bench uses.

## Plots

The first three charts are drawn by doc/plots/plots.tcl from the sign-off run named under
Specification (`make plots`), the layout by layout/plot.py from the GDS of `make layout`, and the
model sweep by benches/model/plot.tcl from `make model-sweep`.

![Period against C_X](plots/period_vs_cx.png)

![Ratio error against C_X at each corner](plots/ratio_error.png)

![Four-measurement nonlinearity at each corner](plots/lambda.png)

![cesta_core layout](cesta_core_layout.png)

![Model reading error against C_X, 128-period counts](model_sweep.png)

## Model

cells/cesta_model.sv models cesta_top for Icarus. It works out each half-period from the
charge balance at the summing node, with every term measured by the model bench in block runs
at the running corner, and reads its parameters at run time from the file that
+cesta_params=PATH names. It is the only view in which count quantization shows, and its
period jitter (about 0.7 ns rms a half-period) is an estimate from ngspice .noise of the
switched currents, the integrator and the comparator. The model bench compares it with one
whole-circuit transistor run at 8 pF at each corner (model_agreement), and the README gives the
form of each term. Over 1 to 16 pF in 0.5 pF steps, three-signal readings from 128-period counts
stayed within 0.3% of the true value at every corner (doc/model_records.md).

## Sequencer implementation

cesta_seq runs through the kit's stock OpenROAD flow (flow/, the bench flow) with slow and fast
corners and a 5% derate. With start, en, busy, nsel, the status word and the differential frame
it placed and routed 1578 cells with no route or antenna violation, with setup slack of 1.605
and 1.844 ns and hold slack of 0.352 and 0.119 ns at the slow and fast corners (`signoff sim` of
flow at commit bdd4b53). The asynchronous inputs (osc, start, test_mode, diff, nsel and rst_n into its synchroniser)
are bounded at 2 ns and are not held to a hold check. rst_n is released through two flops, so
you can release it at any time.
