# Sequencer

The sequencer cesta_seq steps the converter through four phases, counts the 100 MHz clock over
128 OSC periods in each phase, and shifts the four counts out on one pin. It is synthesised on
the kit's standard cells. From the counts you form the three-signal ratio
M = (N_sensor - N_offset) / (N_reference - N_offset).

## Ports

| port | direction | function |
|---|---|---|
| clk | input | 100 MHz count clock |
| rst_n | input | asynchronous reset, active low |
| test_mode | input | selects the test frame, through a two-flop synchroniser |
| osc | input | converter output, asynchronous to clk, through a two-flop synchroniser |
| sel_sns, sel_ref, sel_tst | output | mux selects to the converter |
| sdo | output | serial frame, low when idle |

## Frame

A frame has four phases in a fixed order. In test mode the fourth phase joins the reference
and test capacitors, so a tester with no sensor attached can read the test capacitor's ratio
and check linearity on the sum of two capacitors.

| phase | sel_sns sel_ref sel_tst | normal frame | test frame |
|---|---|---|---|
| 1 | 0 0 0 | offset | offset |
| 2 | 0 1 0 | reference | reference |
| 3 | 0 0 1 | test | test |
| 4 | 1 0 0 or 0 1 1 | sensor | reference plus test |

The selects change when a phase begins. The OSC period in which they change and the next two
are discarded, so the converter has settled before the count window opens. The window then runs
from one rising OSC edge to the 128th after it, and the count is the number of clk cycles in
it. A phase of period T therefore reads 128 T / 10 ns within one count, for example 9600 at
750 ns. Frames repeat without a gap. test_mode is sampled when the fourth phase begins, so a
change takes effect at the next fourth phase and never splits a frame.

## Serial output

The four counts are loaded on the clk edge that ends the fourth phase, and the next frame's
offset phase starts on the same edge. sdo changes on the rising edge of clk, one bit per
cycle, so you should sample it on the falling edge.

| cycles after the load | sdo |
|---|---|
| 1 | start bit, 1 |
| 2 to 17 | offset count, MSB first |
| 18 to 33 | reference count |
| 34 to 49 | test count |
| 50 to 65 | sensor count, or reference plus test in a test frame |
| 66 and later | 0 until the next start bit |

The transfer lasts 65 cycles, and the next frame takes about 250 us at tt, so sdo idles for most
of the frame.

## Flag

A phase that sees no rising OSC edge for 1024 clk cycles (10.24 us) ends at once, and its count
reads 65535 (16'hFFFF). The frame then goes on with the next phase, so a stopped OSC (an open or
shorted sensor, or no IREF) never hangs the frame. A count that would pass 65534 stops there,
so 65535 always means the timeout. The longest legal period of 2.5 us gives 32000, far below
both values. You should discard a frame that holds a flagged count.

| count | meaning |
|---|---|
| 0 to 65534 | clk cycles over the count window |
| 65535 | no OSC edge for 1024 cycles in this phase |

## Reset

rst_n clears every register at once, without the clock. The selects and sdo go low while rst_n
is low, so the converter sits in its offset phase. A frame that was being counted or shifted is
dropped. When rst_n rises, a new frame starts with the offset phase. That first phase discards WARMUP (6)
periods more than the others, because the converter's periods are still settling for about six
periods after power-up (at tt the offset period read 313, 303, 304.18 and 304.38 ns before it
held at 304.24 ns, and a test-mode ratio counted from the third edge read 0.4954).

## Parameters

| parameter | default | function |
|---|---|---|
| PERIODS | 128 | OSC periods in each count window |
| SKIP | 2 | whole periods discarded after the one in which the selects change |
| WARMUP | 6 | periods discarded in addition in the first phase after reset |
| TIMEOUT | 1024 | clk cycles without an OSC edge that end a phase with the flag |

The transistor benches set PERIODS to 4 for a short frame (Transistor benches, below).
PERIODS times the longest period, in clk cycles, must stay below 65534. TIMEOUT is four
full-scale periods and also longer than the converter's 5 us start-up limit, so a running
converter is never flagged.

## Verification

The seq bench runs cesta_seq around the real-number model cesta_model in Icarus, with the
model's typical parameters and a 16 pF sensor. It decodes sdo from the pin and checks every
count against 128 times the model's mean period over the count window, within one count, in
both modes. It also checks that each phase spans 131 OSC edges, the partial period included, and 137 in
the first phase after a reset. It
also changes test_mode during a transfer, delays the selects into the model by a random part of
its period, resets in mid-phase and in mid-transfer, and stops OSC (i_ref = 0) for one phase
and for a whole frame, where each flagged phase must end 1024 to 1028 clk cycles after its last
OSC edge. It prints the number of failed checks (failures) and the number of
unknown outputs seen after the first reset (reset_unknowns). Both must be 0.

## Transistor benches

The sequencer also times the converter's whole-circuit benches, running in Icarus under
ngspice's d_cosim with PERIODS set to 4, the number of periods that every transistor figure
averages. The testmode bench takes the selects of the test frame from cesta_seq as they are
(benches/frame/testmode_frame.sv). The convert, fullscale, ratio and lambda benches take only
the sequencer's phase timing and select their own capacitors in each phase: offset, reference,
sensor, and in lambda the sensor joined to the reference (benches/frame/bench_frame.sv). Each run
ends when its last phase has its periods, so the phases fit every corner without a margin for
the slowest one. The testmode bench prints the sequencer's counts (count_offset,
count_reference, count_test) and the ratio from them (m_test_counts) beside the figures from the
crossing times. Four periods of 10 ns counts resolve M to about 1%, so the rows judge the
crossing times.
