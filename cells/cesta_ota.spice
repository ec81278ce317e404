* cesta_ota control OTA and series NMOS

.subckt cesta_ota VINT VCTL X REL RELB IBN PD VDD VSS

* bias diode and sinks
XMBIAS IBN IBN VSS VSS sg13_lv_nmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u  ; 1 um fingers like the 1 uA sinks, so narrow-width shifts cancel
XMSINK_INT FOLLOW_INT IBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA follower sink
XMSINK_CTL FOLLOW_CTL IBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as its twin
XMPSINK PBIAS IBN VSS VSS sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 uA into the PMOS diode

* PMOS tails, one per input device
XMPBIAS PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one 2 um finger at 1 uA, low Vov for tail headroom
XMTAIL_INT TAIL_INT PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 2 uA, two fingers of the diode
XMTAIL_CTL TAIL_CTL PBIAS VDD VDD sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; same as its twin

* level-shifting followers
XMFOLLOW_INT VDD VINT FOLLOW_INT VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; L 0.5 um for the lowest Vt, output near 0.3 V at ss_cold
XMFOLLOW_CTL VDD VCTL FOLLOW_CTL VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matched to the V_INT follower

* degenerated PMOS pair, wells on their own sources
* The resistor between the split tails sets the transconductance near 20 uS without a DC drop, so the tails keep their headroom.
XMIN_CTL MIRROR FOLLOW_CTL TAIL_CTL TAIL_CTL sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; near weak inversion, small gate load on the followers
XMIN_INT GATE FOLLOW_INT TAIL_INT TAIL_INT sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same as its twin
XRDEGEN TAIL_CTL TAIL_INT VSS rppd w=0.5u l=100u b=0  ; about 51 kohm

* mirror load, a replica of M3 fingers
* At balance the gate sits at the mirror's V_GS. The mirror is an eighth of M3 in its finger width and L, so at the 2 uA tails that level gives M3 roughly I_REF.
XMMIRROR MIRROR MIRROR VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; two M3 fingers
XMMIRROR_OUT GATE MIRROR VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; same as the diode

* compensation zero on the gate
* The zero sits near a third of the crossover, so the 16 pF sensor behind its leads, with the
* integrator at its lowest feedback factor, keeps its margin.
XRZERO GATE ZERO VSS rppd w=0.5u l=66u b=0  ; about 34 kohm, sets the loop gain at crossover
XCZERO ZERO VSS cap_cmim w=55.4u l=55.4u  ; 4.6 pF, zero near 1.0 MHz

* hold the gate and the zero at the replica level in reset
* Both switches return to the mirror node, which is a diode at the full tail current whatever the input, so M3 restarts near 20 uA at release.
XMHOLD_GATE GATE RELB MIRROR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; small, only the gate capacitance to hold
XMHOLD_ZERO ZERO RELB MIRROR VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; small, the mirror diode sets how fast 4.6 pF recharges

* series NMOS and its blocking switch
XM3 X GATE SOURCE3 VSS sg13_lv_nmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u  ; with its switch about 85 ohm at the 0.7 V ceiling at ss_cold, L 0.13 um for the highest Vt at ff_hot
XMOFF_GATE GATE PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; M3's gate at ground in power-down
XMBLOCK SOURCE3 REL VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  ; full VDD on its gate, a small part of the on resistance

.ends cesta_ota
