# Sequencer

The sequencer cesta_seq powers the converter up, steps it through four phases, counts the
100 MHz clock over N OSC periods in each phase, powers it down and shifts a status word and the
four counts out on one pin. It is synthesised on the kit's standard cells. From the counts you
form the three-signal ratio M = (N_sensor - N_offset) / (N_reference - N_offset).

## Ports

| port | direction | function |
|---|---|---|
| clk | input | 100 MHz count clock |
| rst_n | input | reset, active low, asserted asynchronously and released through a two-flop synchroniser |
| start | input | high runs a frame, held high runs frames back to back, through a two-flop synchroniser |
| test_mode | input | selects the test frame, through a two-flop synchroniser |
| nsel[2:0] | input | N = 32 x 2^nsel periods a phase, through a two-flop synchroniser |
| osc | input | converter output, asynchronous to clk, through a two-flop synchroniser |
| en | output | to the converter's EN, high while a frame is counted |
| busy | output | high from the frame's start to its last bit on sdo |
| sel_sns, sel_ref, sel_tst | output | mux selects to the converter, low while en is low |
| sdo | output | serial frame, low when idle |

Every input is asynchronous to clk. A start pulse from logic on clk needs to be high for one
clk cycle. A pulse from another clock domain must be high for two clk cycles, so that the
synchroniser is sure to see it.

## Frames

While start is low and no frame is being sent, the sequencer is idle with en, busy, the
selects and sdo low. When start is seen high, en and busy rise together on the third rising clk
edge after start rises. test_mode and nsel are taken on that same edge, so a later change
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
| 58 to 77 | test count | 20 |
| 78 to 97 | sensor count, or reference plus test in a test frame | 20 |
| 98 and later | 0, busy low unless the next frame is being counted | |

| status bits | field |
|---|---|
| 15:14 | mode: 00 normal, 01 test, 10 and 11 reserved |
| 13:11 | nsel of the frame |
| 10:4 | 0 |
| 3 | offset phase timed out |
| 2 | reference phase timed out |
| 1 | test phase timed out |
| 0 | fourth phase timed out |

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
its last OSC edge. It then counts one frame from idle at every nsel from 0 to 5. It prints the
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
