# Real-number model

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
| en | input | high converts; while it is low OSC stays low from the next reset |
| sel_sns, sel_sns2, sel_ref, sel_tst | input | selects, taken at the start of each transfer as S3 closes |
| osc | output | high in transfer, one rising edge per period |
| c_sensor | real, read and set | sensor in farads, default from +c_sensor_pf=N, else 0 |
| c_sensor2 | real, read and set | second sensor (C2, on its own drive pin) in farads, default from +c_sensor2_pf=N, else 0 |
| i_ref | real, read and set | source current in amperes, the sink keeps its measured ratio; 0 stops OSC at its next edge |
| period | real, read | period in seconds for the present selects and sensor |

The model reads every parameter at run time from the file that +cesta_params=PATH names, one
"name value" line each in SI units, and stops on a missing file, name or number.
benches/model/typical.params was written by the model bench at tt. The model adds a Gaussian
jitter to each half-period from a fixed seed (+cesta_seed=N, default 1), which is an estimate
from ngspice .noise. +cesta_jitter=0 turns it off.

## Model bench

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
at 8 pF. It took 185 to 225 s a corner on one core at commit ce2b4ab. The sign-off run of ac32fdc
gave:

| Corner | Transistor period (ns) | Model period (ns) | Error (%) |
|---|---|---|---|
| tt | 513.90 | 513.22 | -0.131 |
| ss_cold | 562.64 | 562.30 | -0.060 |
| ff_hot | 481.42 | 479.92 | -0.311 |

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
then read 12.393 pF at tt, so function_tt catches it with one run (12.391 pF in the sign-off run
of ac32fdc). The same tap ten times too
long read 12.210 pF, inside function_tt, and was caught only by ratio_2p (+5.6 to +5.8% at
commit 3f9710e), whose three runs took twice as long in the fault check.

## Long records

`make model-sweep` and `make model-counts` run the model bench at each corner for its parameter
file (build/model/CORNER/model.params, about 11 minutes for the three) and then sweep the model
in Icarus. They write doc/model_records.md: the three-signal reading from 1 to 16 pF in 0.5 pF
steps from 128-period counts, the count spread over 16 to 1024 periods and the frame rate. The
reading stayed within 0.3% of the true value at every corner, which is count quantization and
the estimated jitter. A normal frame of an 8 pF sensor takes 226 us at tt (4429 frames a
second). doc/model_sweep.png plots the reading error, drawn with ImageMagick by
benches/model/plot.tcl, because $PYTHON_EXE has no matplotlib on this machine.

## Power-down and single-shot frames

When en falls, a transfer under way runs to its end and OSC then stays low. When en rises, the
first period starts with a reset, so the first rising edge of OSC comes one reset time after en
(about 200 ns at tt). A parameter file can also carry a wake-up time:

| Parameter | Required | Function |
|---|---|---|
| t_wake | no | seconds from en rising to the first rising edge of a whole period; absent or 0 means wake-up not modelled |

The model bench does not write t_wake, because the power-down circuit has no transistor figure
yet, so every parameter file made so far runs as before. If en falls again during the wake-up,
the model powers down at once. The start of the simulation counts as a wake-up.

The model has no period-count input. Your testbench counts N periods a phase, where the
sequencer's nsel sets N = 32 x 2^nsel (32 to 1024). The records testbench
(benches/model/records_tb.sv, mode noise) counts single-shot frames as the sequencer does: en
rises at a random phase of the 100 MHz clock, the offset window opens on the ninth synchronised
edge of OSC after en (two skipped periods and six of warm-up), every later window on the third
edge after its select change (the first of those periods began under the old selects), and
every count is the clock cycles between synchronised edges.

## Reading noise

`make model-noise` runs 200 such frames for each N from 32 to 1024 at C_X of 1, 8 and 16 pF,
with the model's jitter (+cesta_seed=1) and fixed start phases (+frame_seed=1), and writes the
section Reading noise of doc/model_records.md and the results in build/model/noise.txt. The
reading is C_REF (count_X - count_OFF) / (count_REF - count_OFF), and its noise is the rms
deviation over the frames, which 200 frames give to about 5%. The effective bits are those of
an ideal quantizer over the 16 pF span with the same rms error, log2(16 pF / (sqrt(12) noise)).
The parameter file is build/model/tt/model.params unless you set NOISE_PARAMS, and NOISE_FRAMES
sets the number of frames. The run takes about four minutes with two Icarus runs at a time.

The noise falls with N as the jitter averages, and it is largest at 16 pF, where the reference
and offset counts weigh most. Count quantization and the jitter estimate of the model bench's
.noise run both contribute, the jitter more at every N, so the noise falls about as the square
root of N.

## Differential mode

A differential sensor is modelled as two sensors on the same pickup bus. c_sensor is C1, whose
drive plate sel_sns selects, and c_sensor2 is C2, whose drive plate sel_sns2 selects. A selected
sensor adds to the selected capacitance. A sensor that is not selected hangs on the bus in series
with its own drive pad (c_pad), as an unselected sensor always has, so while C1 is read C2 adds to
C_bus, and both do in the offset and reference phases. With c_sensor2 at 0 the model runs exactly
as before.

`make model-diff` runs the differential record. Its testbench (benches/model/diff_tb.sv) runs
cesta_seq with diff high around the model, one frame from idle at a time. en reaches the model
after a random part of a clock cycle (+frame_seed=1), so OSC starts at a random phase of the
clock, and the model adds its jitter (+cesta_seed=1). D is formed from each received frame as a
host forms it (the sequencer's Forming D section) and compared with the D of the model's own
periods without jitter. The record gives the rms noise of D at C0 = 4 pF for each N from 32 to
1024, at dC = 0 and 2 pF, and the worst mean error over a C0 sweep from 4.0 to 4.4 pF in 0.004 pF
steps at N = 128. Over that sweep the period moves by about one clock cycle, so some steps land
near a whole number of clock cycles. The record is written to the section Differential reading
of doc/model_records.md and to build/model/diff.txt.

| Variable | Default | Meaning |
|---|---|---|
| DIFF_PARAMS | build/model/tt/model.params | parameter file |
| DIFF_FRAMES | 200 | frames for each N and dC |
| DIFF_SWEEP_FRAMES | 40 | frames at each step of the C0 sweep |

## Energy and average power

`make model-power` takes the frame times and the effective bits from build/model/noise.txt and
writes the section Energy and average power of doc/model_records.md and doc/power_vs_rate.png.
A frame is active from en rising to its last counted edge, which is the wake-up time plus the
model's run from the first edge of OSC. The converter draws its active current for the whole
active time and its idle current for the rest of the frame period:

    E_frame = VDD (I_active + I_host) t_active
    P_switched = f E_frame + VDD I_idle (1 - f t_active)
    P_on = f VDD I_active t_active + VDD I_idle (1 - f t_active) + VDD I_host

P_switched holds when the host turns its reference current off with EN, P_on when it leaves it
on. The power uses the longer of the 8 and 16 pF frames, and a rate at which f t_active
exceeds 1 is left out. The energy per conversion step is E_frame / 2^ENOB, with ENOB the
effective bits at 16 pF for that N.

| Variable | Default | Meaning |
|---|---|---|
| ACTIVE_UA | 262.5 | active VDD current in uA, the fullscale bench's 0.315 mW at tt over 1.2 V |
| IDLE_UA | 0.05, placeholder | VDD current with EN low in uA |
| WAKE_US | 2.5, placeholder | en rising to the first whole period in us |
| VDD_V | 1.2 | supply in volts, also taken for the host's reference |
| REFERENCE_UA | 20 | the host's reference current in uA |

A figure that you do not give on the command line is marked as a placeholder in the record and
on the plot. Once the power-down bench has its figures, pass them, for example
`make model-power IDLE_UA=<uA> WAKE_US=<us>`.
