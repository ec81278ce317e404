# cesta-cap datasheet

cesta-cap is a capacitance-to-period converter for IHP SG13G2 (sg13_lv devices). It reads a
floating capacitive sensor of 1 to 16 pF as the period of a relaxation oscillator, from 1.08 to
1.32 V and -20 to 85 C. A charge-transfer control loop draws the sensor's drive plate to ground
at the reference current, so the 8 pF integrator stays within a 0.35 V window even with a 16 pF
sensor. The sequencer cesta_seq reads the offset, the on-chip 8 pF reference and the sensor in
turn, counts the 100 MHz clock over 128 periods in each phase and shifts the counts out on one
pin. You form the three-signal ratio M = (N_X - N_OFF) / (N_REF - N_OFF), which is C_X / C_REF,
so the offset term and the parasitics common to the phases cancel. A test mode reads the on-chip
4 pF test capacitor, whose ratio must be 0.5, so a production tester can check every die
without a sensor.

The IP has two parts. cesta_top is the analog converter (hand-written SPICE, with the core of
integrator op-amp, control OTA, M3, C_INT and C_OFF drawn in Magic). cesta_seq is synthesisable
SystemVerilog, which runs through the kit's stock OpenROAD flow. cells/cesta_model.sv is a
real-number model of cesta_top for system simulation.

## Ports

| cesta_top pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 20 uA reference current, sunk |
| SNS_A | analog | sensor drive plate |
| SNS_B | analog | sensor pickup plate |
| SEL_SNS, SEL_REF, SEL_TST | input | capacitor selects, any combination, none selected is the offset phase |
| OSC | output | one rising edge per period |

| cesta_seq port | direction | function |
|---|---|---|
| clk | input | 100 MHz count clock |
| rst_n | input | asynchronous reset, active low |
| test_mode | input | selects the test frame, through a two-flop synchroniser |
| osc | input | from OSC, asynchronous, through a two-flop synchroniser |
| sel_sns, sel_ref, sel_tst | output | to SEL_SNS, SEL_REF, SEL_TST |
| sdo | output | serial frame, low when idle |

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
the period in which they change and the next two, then counts clk over 128 periods.

| phase | selects (sns ref tst) | normal frame | test frame |
|---|---|---|---|
| 1 | 0 0 0 | offset | offset |
| 2 | 0 1 0 | reference | reference |
| 3 | 0 0 1 | test | test |
| 4 | 1 0 0 or 0 1 1 | sensor | reference plus test |

After a reset the first offset phase discards six more periods, because the converter's
periods settle for about six periods after power-up. doc/sequencer.md gives the serial format,
the flag of a phase whose OSC stopped, and the reset behaviour.

## Timing

The table gives the periods on the schematic with the extracted core, from the sign-off run
named under Specification, and the frame from the model's records (doc/model_records.md,
model with the parameters that its bench measured at each corner).

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| offset period | 304.5 | 348.0 | 272.0 | ns |
| reference period (8 pF) | 513.3 | 582.8 | 460.4 | ns |
| full-scale period (16 pF) | 721 | 774 | 689 | ns |
| normal frame with an 8 pF sensor, model | 225.8 | 254.3 | 204.6 | us |
| mean count of a 128-period window, 8 pF, model | 6554 | 7175 | 6133 | clk cycles |

A phase whose OSC shows no rising edge for 1024 clk cycles (10.24 us) ends with the count
65535, and the frame goes on. The four counts are shifted out MSB first after a start bit, one
bit per clk cycle on the rising edge, 65 cycles in all, so you should sample sdo on the falling
edge. After a reset the first offset phase lets eight periods pass before it counts, so the
first frame is valid once the supply and IREF are up.

## Specification

Every figure below is from the sign-off run of `.ci/run` in a clean clone of commit ce2b4ab on
2026-12-24 (signoff/cesta_cap.toml and signoff/cesta_core.toml, 27 minutes on 8 cores). The
corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, slow passives) and ff_hot (ff, 1.32 V,
85 C, fast passives). View names where a figure comes from: the schematic with the drawn core
extracted (extracted core), the extracted core alone, the model against the transistors, or
the sequencer's own bench and flow.

| Row | Limit | tt | ss_cold | ff_hot | Unit | View | Status |
|---|---|---|---|---|---|---|---|
| 12 pF sensor reading | 11.76 to 12.24 | 11.998 | 11.997 | 11.995 | pF | extracted core | met |
| start-up to the end of the fourth period | at most 5 | 1.391 | 2.196 | 1.843 | us | extracted core | met |
| integrator output from its reference, 16 pF | at most 0.35 | 0.237 | 0.206 | 0.281 | V | extracted core | met |
| full-scale period, 16 pF | at most 2.5 (stretch 1.5) | 0.721 | 0.774 | 0.689 | us | extracted core | met, stretch met |
| analog power at the full-scale rate | at most 0.36 | 0.304 | | | mW | extracted core | met (tt only) |
| nonlinearity lambda | -0.5 to 0.5 (stretch 0.15) | 0.030 | 0.020 | -0.002 | % | extracted core | met, stretch met |
| ratio error at 2 pF | -1 to 1 | 0.010 | -0.059 | 0.067 | % | extracted core | met |
| ratio error at 8 pF | -1 to 1 | 0.008 | -0.019 | 0.010 | % | extracted core | met |
| ratio error at 16 pF | -1 to 1 | -0.069 | -0.054 | -0.131 | % | extracted core | met |
| test-mode ratio M | 0.49 to 0.51 | 0.50008 | 0.50008 | 0.50072 | | extracted core, selects from cesta_seq | met |
| the same, four fixed-seed mismatch samples a corner | 0.49 to 0.51 | 0.49998 to 0.50017 | 0.50002 to 0.50020 | 0.50045 to 0.50147 | | extracted core, selects from cesta_seq | met |
| integrator phase margin | at least 55 | 66.7 | 68.5 | 64.0 | deg | schematic op-amp | met |
| control-loop phase margin | at least 45 | 63.4 | 65.2 | 59.1 | deg | schematic blocks | met |
| control-loop phase margin, core alone | at least 45 | 60.0 | 61.2 | 56.0 | deg | extracted core | met |
| model period against transistors, 8 pF | -2 to 2 | -0.135 | -0.067 | -0.323 | % | model | met |
| sequencer bench failures | 0 | 0 | | | | Icarus, around the model | met |
| unknown outputs after reset | 0 | 0 | | | | Icarus | met |
| setup slack, slow and fast corner, 5% derate | at least 0 | 1.671 and 1.867 | | | ns | routed sequencer | met |
| hold slack, slow and fast corner, 5% derate | at least 0 | 0.368 and 0.124 | | | ns | routed sequencer | met |
| route and antenna violations | 0 | 0 | | | | routed sequencer | met |

Both configurations ended SIGNOFF PASS, with every row met at every corner and the four planted
faults caught. In the same run the model's period at 8 pF was 512.05, 560.58 and 479.15 ns
against 512.74, 560.95 and 480.70 ns on transistors. The sequencer counted 61, 102 and 82 clk
cycles over two periods of the offset, reference and test phases at tt, which gives M = 0.512
at that resolution.

The converter draws 0.304 mW at tt at the full-scale rate (fullscale bench). The drawn core
(op-amp, control OTA with M3, C_INT and C_OFF) covers 319.5 x 143.9 um (46,008 um2). The other
blocks are not drawn yet, so the converter's area is not known. The sequencer has 726 cells
after placement and routing.

## Sensor and leads

Each sensor pin must see no more than 3 pF to ground (pad, ESD, bond and lead) in the figures
below, and the benches load every pin with exactly that and 100 ohm of lead. The plate shorts
discharge the sensor through both leads in every reset, so the lead resistance sets an error at
16 pF. `make leads` swept fullscale at tt and ss_cold with 100, 250, 500 and
1000 ohm a lead at commit ce2b4ab (schematic with the extracted core, doc/leads.md). ratio_16p
read -0.07, -0.18, -0.46 and -1.73% at tt and -0.05, -0.12, -0.33 and -1.32% at ss_cold. You
should keep each lead at 500 ohm or less, which holds ratio_16p within 1%.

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
corners and a 5% derate. In the run named under Specification it placed and routed 726 cells
(fillers excluded) with no route or antenna violation. The asynchronous osc input is bounded
at 2 ns into its synchroniser and is not held to a hold check. rst_n drives every register's
reset directly, so it must be released in step with clk. The table in the Specification gives
the slacks.
