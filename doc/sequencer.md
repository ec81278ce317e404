# Sequencer

The sequencer cesta_seq powers the converter up, steps it through four phases, counts the
100 MHz clock over N OSC periods in each phase, powers it down and shifts a status word and the
four counts out on one pin. It is synthesised on the kit's standard cells. From the counts you
form the three-signal ratio M = (N_sensor - N_offset) / (N_reference - N_offset). With diff high
it reads a differential sensor instead (Differential frame, below).

## Ports

| port | direction | function |
|---|---|---|
| clk | input | 100 MHz count clock |
| rst_n | input | reset, active low, asserted asynchronously and released through a two-flop synchroniser |
| start | input | high runs a frame, held high runs frames back to back, through a two-flop synchroniser |
| test_mode | input | selects the test frame, through a two-flop synchroniser |
| diff | input | selects the differential frame unless test_mode is high, through a two-flop synchroniser |
| nsel[2:0] | input | N = 32 x 2^nsel periods a phase, through a two-flop synchroniser |
| osc | input | converter output, asynchronous to clk, through a two-flop synchroniser |
| en | output | to the converter's EN, high while a frame is counted |
| busy | output | high from the frame's start to its last bit on sdo |
| sel_sns, sel_ref, sel_tst | output | mux selects to the converter, low while en is low |
| sel_sns2 | output | select of C2's drive plate in the differential frame, low otherwise |
| sdo | output | serial frame, low when idle |

Every input is asynchronous to clk. A start pulse from logic on clk needs to be high for one
clk cycle. A pulse from another clock domain must be high for two clk cycles, so that the
synchroniser is sure to see it.

## Frames

While start is low and no frame is being sent, the sequencer is idle with en, busy, the
selects and sdo low. When start is seen high, en and busy rise together on the third rising clk
edge after start rises. test_mode, diff and nsel are taken on that same edge, so a later change
cannot alter the frame under way. The four phases are then counted. On the clk edge that ends
the fourth count, en falls, the selects go low and sdo sends the start bit. busy falls on the
edge after the last bit.

A start while busy is high is ignored, with one exception. If start is still high on the edge
that ends the fourth count, the next frame begins on that edge. en stays high, and the new
frame's offset phase is counted while the last frame is shifted out. Holding start high
therefore runs frames back to back, which is how the transistor benches run. If start is still
high when busy falls, a new frame starts from idle on the next clk edge.

```
clk      _/-\_/-\_/-\_/-\_/-\_   ...   _/-\_/-\_/-\_   ...   _/-\_/-\_/-\_
start    __/---\_________________________________________________________
en       ____________/-------------   ...   ---\___________________________
busy     ____________/-------------   ...   --------------   ...   --\_____
selects  ____________[offset][reference][test][sensor]_______________________
sdo      ___________________________________/S\[status][counts]   ...   \__
```

The first phase after en rises discards WARMUP (6) more periods than the others, because the
converter's periods are still settling for about six periods after power-up (at tt the offset
period read 313, 303, 304.18 and 304.38 ns before it held at 304.24 ns, and a test-mode ratio
counted from the third edge read 0.4954). A phase that begins back to back, with en already
high, discards only the usual two. OSC edges that arrive while en is low are ignored.

The converter needs up to 5 us to wake. Its first OSC edge therefore arrives within 5 us plus
one period of en rising, which is inside the 1024-cycle timeout, so the first phase needs no
longer allowance than the others.

## Phases

In test mode the fourth phase joins the reference and test capacitors, so a tester with no
sensor attached can read the test capacitor's ratio and check linearity on the sum of two
capacitors.

| phase | sel_sns sel_ref sel_tst | normal frame | test frame |
|---|---|---|---|
| 1 | 0 0 0 | offset | offset |
| 2 | 0 1 0 | reference | reference |
| 3 | 0 0 1 | test | test |
| 4 | 1 0 0 or 0 1 1 | sensor | reference plus test |

The selects change when a phase begins. The OSC period in which they change and the next two
are discarded, so the converter has settled before the count window opens. The window then runs
from one rising OSC edge to the Nth after it, and the count is the number of clk cycles in it.
A phase of period T therefore reads N T / 10 ns within one count.

| nsel | N | full-scale count (2.5 us) | count at 750 ns |
|---|---|---|---|
| 0 | 32 | 8,000 | 2,400 |
| 1 | 64 | 16,000 | 4,800 |
| 2 | 128 | 32,000 | 9,600 |
| 3 | 256 | 64,000 | 19,200 |
| 4 | 512 | 128,000 | 38,400 |
| 5 | 1024 | 256,000 | 76,800 |

nsel of 6 and 7 are not used. Each count has 20 bits. A frame's length scales with N, and at
N = 128 a normal frame with an 8 pF sensor takes about 226 us at tt.

nsel is synchronised bit by bit. If you change it within two clk cycles of a frame start, that
frame can run with a mix of old and new bits. The status word always reports the nsel that the
frame used, so you should take N from there.

## Serial output

sdo changes on the rising edge of clk, one bit per cycle, so you should sample it on the
falling edge. Every field is sent MSB first.

| cycles after the load | field | bits |
|---|---|---|
| 1 | start bit, 1 | 1 |
| 2 to 17 | status word | 16 |
| 18 to 37 | offset count | 20 |
| 38 to 57 | reference count | 20 |
| 58 to 77 | test count, or the difference code in a differential frame | 20 |
| 78 to 97 | sensor count, reference plus test in a test frame, or the sum in a differential frame | 20 |
| 98 and later | 0, busy low unless the next frame is being counted | |

| status bits | field |
|---|---|
| 15:14 | mode: 00 normal, 01 test, 10 differential, 11 reserved |
| 13:11 | nsel of the frame |
| 10:4 | 0 |
| 3 | offset phase timed out |
| 2 | reference phase timed out |
| 1 | test phase timed out, 0 in a differential frame |
| 0 | fourth phase or differential interval timed out |

## Flag

A phase that sees no rising OSC edge for 1024 clk cycles (10.24 us) ends at once, its count
reads 1,048,575 (20'hFFFFF) and its timeout bit is set. The frame then goes on with the next
phase, so a stopped OSC (an open or shorted sensor, or no IREF) never hangs the frame. A count
that would pass 1,048,574 stops there, so the all-ones code always means the timeout. Every
period of a live OSC is shorter than the timeout, so 20 bits hold every count at N = 1024. You
should discard a frame that has a timeout bit set.

| count | meaning |
|---|---|
| 0 to 1,048,574 | clk cycles over the count window |
| 1,048,575 | no OSC edge for 1024 cycles in this phase |

## Differential frame

A differential sensor has two capacitors that share one electrode, C1 = C0 + dC and C2 = C0 - dC.
The common electrode is on the pickup bus, C1's drive plate on SNS_A (sel_sns) and C2's on SNS_C
(sel_sns2). With diff high and test_mode low, the frame counts the offset and reference phases as
usual and then, in place of the test and sensor phases, one differential interval of three
blocks:

| block | select | periods counted | difference counter | sum counter |
|---|---|---|---|---|
| 1 | sel_sns (C1) | N/2 | up | up |
| 2 | sel_sns2 (C2) | N | down | up |
| 3 | sel_sns (C1) | N/2 | up | up |

Each block begins with its own select change and discards the period in which the select changes
and the next two, exactly as a phase does, so a differential interval spans 2N + 9 OSC edges. The
difference counter then holds N (T1 - T2) / 10 ns and the sum counter N (T1 + T2) / 10 ns, each
within one count per block. The capacitors are switched in blocks and not period by period,
because every reversal of the count adds one OSC edge's clock phase twice, and every period
after a select change still carries some memory of the last selection, which the discarded
periods remove.

If test_mode and diff are both high, the test frame is run, so a tester can check a part whose
diff input is tied high without changing it.

### Offset binary

The difference is sent in offset binary with zero at the middle of the 20-bit field:

    code = N (T1 - T2) / 10 ns + 524,288

The offset is 2^19, the middle of the field, for the same reason that the plan's 16-bit fields
used 2^15. The code is then the two's complement difference with its MSB inverted, and it spans
-524,288 to +524,285 counts, about twice the largest difference of a live converter at N = 1024
(256,000 counts, a full-scale period against none). The code is limited to 0 at the bottom and
to 1,048,573 at the top, so it never reads as 1,048,574 (a saturated count) or 1,048,575 (the
flag). A sensor at rest reads close to 524,288 (0x80000), far from either flag code.

| code | meaning |
|---|---|
| 0 | difference of -524,288 counts or less |
| 1 to 1,048,572 | difference plus 524,288 |
| 1,048,573 | difference of +524,285 counts or more |
| 1,048,575 | OSC stopped in the differential interval |

A stopped OSC in any block ends the interval at once. The difference and sum fields then both
read 1,048,575 and status bit 0 is set.

### Forming D

You form the normalized difference from the offset, difference and sum counts of the same frame:

    D = (code - 524,288) / (sum - 2 offset)

This is N (T1 - T2) / (N (T1 + T2) - 2 N T_OFF), in which the period offset of the converter
cancels, so D reads (C1 - C2) / (C1 + C2) as far as each period grows in proportion to its
capacitor. The reference count is not needed for D. It is sent so that you can also read C0
against the reference. You should discard a frame whose status has any timeout bit set or whose
mode is not 10.

## Reset

rst_n clears every register at once, without the clock. en, busy, the selects and sdo go low
while rst_n is low, so the converter powers down. A frame that was being counted or shifted is
dropped. The release passes two flops, so every other register leaves reset on the same clk
edge wherever rst_n rises against clk. The sequencer is then idle, and with start high its
first frame starts on the fifth clk edge after the release.

## Parameters

| parameter | default | function |
|---|---|---|
| PERIODS | 32 | N at nsel = 0 |
| SKIP | 2 | whole periods discarded after the one in which the selects change |
| WARMUP | 6 | periods discarded in addition in the first phase after en rises |
| TIMEOUT | 1024 | clk cycles without an OSC edge that end a phase with the flag |

PERIODS is changed only by the transistor benches (Transistor benches, below). TIMEOUT is four
full-scale periods and also longer than the converter's 5 us wake-up limit, so a running
converter is never flagged.

## Verification

The seq bench runs cesta_seq around the real-number model cesta_model in Icarus, with the
model's typical parameters and a 16 pF sensor. The model's EN follows en, held back by 5 us on
each rise to stand for the converter's longest wake-up. The bench decodes sdo from the pin and
checks the status word and every count against N times the model's mean period over the count
window, within one count, in both modes. It also checks that each phase spans N + 3 OSC edges,
the partial period included, and N + 9 in the first phase after en rises.

The bench runs single frames from a one-cycle start pulse, pulses start again inside a frame
and while it is shifted out, holds start high for frames back to back and drops it inside a
frame. It checks that en and busy rise together within three clk cycles of start, that the
selects are low whenever en is low, that busy falls right after the last bit, and that an OSC
edge two cycles before en rises is not counted. With start held it changes test_mode during a
transfer, changes nsel and test_mode in the middle of a count window, and delays the selects
into the model by a random part of its period. It resets in mid-phase and in mid-transfer, and
releases rst_n at -3000, -300, -100, -1, 0, 1, 100, 300 and 3000 ps from a rising clk edge,
checking that the internal reset is released on a clk edge, that en rises on the fifth edge and
that the first frame is correct. It stops OSC (i_ref = 0) in the reference phase, in the test
phase and for a whole frame, where each flagged phase must end 1024 to 1028 clk cycles after
its last OSC edge.

The bench then runs differential frames with C2 on the model's second sensor. Every count, each
block and the difference and sum included, must equal the clk edges between the first and last
OSC edge of its windows, as the bench places them on its own clock. At N = 32 it raises C2 from
C1 (16 pF) to 0.04 pF above it in six steps, which must give differences of 0, -1 and -2. It
forces the difference counter in the last block to each limit and one count past it
(+524,284, +524,285, +524,286, -524,287, -524,288 and -524,289), stops OSC in the C2 block and
in the last block, and raises test_mode with diff high. Then it runs C1 of 16 pF against C2 of
1 pF and the other way round at N = 1024 from idle, which must give differences beyond +30,000
and -30,000. sel_sns and sel_sns2 must never be high together. Last, it counts one frame from
idle at every nsel from 0 to 5. It prints the
number of failed checks (failures) and the number of unknown outputs seen after the first
reset (reset_unknowns). Both must be 0.

The bench is not gate-level. The release inside a flop's recovery window is run at RTL, where
the two-flop synchroniser decides on which edge the registers leave reset.

## Transistor benches

The sequencer also times the converter's whole-circuit benches, running in Icarus under
ngspice's d_cosim with PERIODS set to 4, nsel 0 and start tied high, so N is 4, the number of
periods that every transistor figure averages, and frames run back to back. The testmode bench
takes the selects of the test frame from cesta_seq as they are (benches/frame/testmode_frame.sv).
The convert, fullscale, ratio and lambda benches take only the sequencer's phase timing and
select their own capacitors in each phase: offset, reference, sensor, and in lambda the sensor
joined to the reference (benches/frame/bench_frame.sv). Each run ends when its last phase has
its periods, so the phases fit every corner without a margin for the slowest one. The testmode
bench prints the sequencer's counts (count_offset, count_reference, count_test) and the ratio
from them (m_test_counts) beside the figures from the crossing times. Four periods of 10 ns
counts resolve M to about 1%, so the rows judge the crossing times. cesta_top has no EN pin
yet, so the frame benches leave en unconnected and the converter runs from the start of the
simulation.
