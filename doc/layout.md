# cesta_core layout

cesta_core (the integrator op-amp, the control OTA with M3, C_INT and C_OFF) is drawn by
layout/cesta_core.tcl, a Magic script that places the kit's generated devices and paints every
wire and via by coordinates. The devices sit in one row under a channel of Metal3 tracks, one a
net, and the capacitors sit above the channel. Each group of devices is drawn by its own short
procedure with its sizes at the top, so a group can be redrawn alone.

![cesta_core layout](cesta_core_layout.png)

| Group | Arrangement |
|---|---|
| op-amp input pair | eight two-finger units in ABBA ABBA order with a dummy at each end, in a substrate ring |
| op-amp bias mirror | diode fingers between the tail fingers, in a substrate ring |
| op-amp PMOS mirror | four diode and four output fingers interleaved, the sink bias replica finger in the middle, each finger in its own n-well ring |
| op-amp sink | the sink diode finger beside the ten sink fingers, in the orientation of the first one, in a substrate ring |
| M3 and its replica | the replica fingers on both sides of M3, all in one orientation |
| C_INT and C_OFF | nine 1 pF units of one 3 x 3 array, C_OFF at the lower right |
| control-loop zero | a 4.6 pF cap_cmim (55.4 um square) beside the array, 34 kohm of rppd |
| resistors | straight rppd segments in series, in a substrate ring |
| power-down switches | a PMOS on the op-amp's first stage beside its drive, NMOS on the sink's gate and on M3's gate in the sink and M3 rings, with PD and PDB as ports |

Every rppd segment carries its own contact heads, so the drawn length is set to give the
schematic's resistance rather than its length. The sink bias resistor (w 0.5 um, l 30 um with nine
bends, about 158 kohm) is drawn as 24 segments of 12.51 um, the nulling resistor (l 22 um) as
two segments of 10.9 um, and the zero resistor (l 66 um) as four segments of 16.5 um. LVS
compares the merged length, which stays within its tolerance. Magic writes the rppd without the
EXTBlock layer that the kit's LVS needs, so layout/extblock.py adds it to the GDS.

The netlists of the core, the op-amp and the OTA carry no estimated wire loads, because the
extraction gives them. signoff/cesta_core.toml checks DRC and LVS and runs benches/stab_core.sp on
the extracted core at tt, ss_cold and ff_hot. The bench breaks the control loop at X between the
core and the multiplexer, with cesta_mux and cesta_caps as loads and the bench harness's pin
loads, at every selection of a frame with 100 ohm and 500 ohm leads, and its figure is the
worst case. The figures below come from `make layout` and `signoff run signoff/cesta_core.toml`
in the `.ci/run` of commit ac1f685 (SIGNOFF PASS).

| Check | Result |
|---|---|
| DRC, the kit's KLayout decks | no errors |
| LVS | 46 devices and 14 ports match |
| area | 330.0 x 149.9 um (49,494 um2) |
| extracted wiring capacitance | 1,158 fF |
| control-loop margin, worst selection (16 pF sensor joined to the reference, 500 ohm) | 60.2 / 58.4 / 58.8 deg at tt / ss_cold / ff_hot, limit 45 |

signoff/cesta_cap.toml gives cesta_core its layout key, so every converter bench simulates the
extracted core. The op-amp and the OTA stay listed there for stab_int, which breaks the
integrator's loop at the op-amp's output, inside the drawn core.

signoff/cesta_core.toml also plants a layout fault (tests/faults/opamp_pair_gates_swapped.patch),
which draws the op-amp input pair with its gates swapped. The faulty layout passes DRC and
fails LVS.
