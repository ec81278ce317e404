* cesta_bias reference currents, ladder taps and VRST buffer

.subckt cesta_bias IREF VCM VCTL VCMC VRST VRST_SENSE VPRE IB_OPA IB_OTA IB_CMP IB_SRC PD PDB VDD VSS

* reference input, sinks the bench's 20 uA
XMN0 IREF IREF VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; long L for matching, about 0.48 V at 20 uA
XMN1 PREF IREF VSS VSS sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 20 uA into the PMOS master
XMP0 PREF PREF VDD VDD sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; PMOS master, Vsg about 0.7 V at 20 uA

* block bias outputs, sourced into each block's NMOS diode
XMP1 IB_OPA PREF VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA op-amp
XMP2 IB_OTA PREF VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA control OTA
XMP3 IB_CMP PREF VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA comparator
XMP4 IB_SRC PREF VDD VDD sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 uA switched source reference

* supply ladder, 12 units of about 6.7 kohm, 15 uA
* The switch drops about 2 mV, the same as the comparator ladder's at half the width and current,
* so V_CM and VCMC move together.
XMLS LTOP PD VDD VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; ladder off in power-down
XRL1 LTOP L11 VSS rppd w=1u l=24u b=0 ; 12 equal units, so the taps track VDD
XRL2 L11 L10 VSS rppd w=1u l=24u b=0
XRL3 L10 L9 VSS rppd w=1u l=24u b=0
XRL4 L9 L8 VSS rppd w=1u l=24u b=0
XRL5 L8 VCTL VSS rppd w=1u l=24u b=0
XRL6 VCTL L6 VSS rppd w=1u l=24u b=0 ; VCTL at 7/12 of VDD
* VRST's reference sits about 6 mV above VCM, the summing node's lag at the trip, so the bus
* does not move between S3 closing and the trip. An unselected sensor, floating on its drive pad,
* then takes no charge in the offset and reference phases.
XRL7A L6 VRREF VSS rppd w=1u l=22.65u b=0
XRL7B VRREF VCM VSS rppd w=1u l=1.35u b=0  ; about 390 ohm at 15 uA
XRL8 VCM L4 VSS rppd w=1u l=24u b=0 ; VCM at 5/12 of VDD
XRL9 L4 L3 VSS rppd w=1u l=24u b=0
XRL10 L3 L2 VSS rppd w=1u l=24u b=0
XRL11 L2 L1 VSS rppd w=1u l=24u b=0
XRL12 L1 VSS VSS rppd w=1u l=24u b=0

* comparator ladder, separate so comparator kickback stays off VCM, 7.5 uA
XMCS CTOP PD VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; ladder off in power-down
XRC1 CTOP C11 VSS rppd w=0.5u l=24u b=0
XRC2 C11 C10 VSS rppd w=0.5u l=24u b=0
XRC3 C10 C9 VSS rppd w=0.5u l=24u b=0
XRC4 C9 C8 VSS rppd w=0.5u l=24u b=0
XRC5 C8 C7 VSS rppd w=0.5u l=24u b=0
XRC6 C7 C6 VSS rppd w=0.5u l=24u b=0
XRC7 C6 VCMC VSS rppd w=0.5u l=24u b=0
XRC8 VCMC C4 VSS rppd w=0.5u l=24u b=0 ; VCMC at 5/12 of VDD
XRC9 C4 C3 VSS rppd w=0.5u l=24u b=0
XRC10 C3 C2 VSS rppd w=0.5u l=24u b=0
XRC11 C2 C1 VSS rppd w=0.5u l=24u b=0
XRC12 C1 VSS VSS rppd w=0.5u l=24u b=0

* tap decoupling, NMOS gate capacitors
* VCMC has none. A comparator kick then recovers through the ladder in about 11 ns, well
* before the next trip in every phase; a large capacitor held it for a time near the period,
* and a slow one was still charging from power-up when the offset phase was measured.
XCD1 VSS VCM VSS VSS sg13_lv_nmos w=20u l=20u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; about 4.5 pF
XCD2 VSS VCTL VSS VSS sg13_lv_nmos w=20u l=20u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; about 4.5 pF

* VRST buffer, 5T error amplifier
XMN2 NTB IREF VSS VSS sg13_lv_nmos w=0.4u l=2u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; 2 uA tail, low gm keeps the loop slow
XMN3 N3 VRREF NTB VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; long L for low Vt at 0.45 V
* VRST_SENSE is the feedback input, joined to VRST at the multiplexer in cesta_top. It senses the
* level at the load and lets a bench open the loop between the two without a copy of this cell.
XMN4 N4 VRST_SENSE NTB VSS sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; feedback side
* The cascodes hold both input drains at one level. Without them the 0.2 V difference between
* the mirror's diode and output sides moved VRST by -5.6 mV at ss_cold and +8 mV at ff_hot.
XMN3C NA L8 N3 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; gate on the 8/12 tap
XMN4C NG L8 N4 VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP5 NA NA VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; mirror load, long L for its output resistance
XMP6 NG NA VDD VDD sg13_lv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCC VSS NG VSS VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 1.1 pF on the follower gate, start-up within 0.7 us

* VRST follower and its sink
XMN5 VDDF NG VRST VSS sg13_lv_nmos w=40u l=1u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u  ; low Vt follower, gate about 0.3 V above VRST, two fingers of the twin's
XMN6 VRST IREF VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 20 uA, keeps the VRST pole clear of the loop's crossover
XCD4 VSS VRST VSS VSS sg13_lv_nmos w=60u l=30u ng=3 as=14.4p ad=15.2p ps=81.44u pd=81.52u  ; about 20 pF
XCD5 VSS VRST VSS VSS sg13_lv_nmos w=60u l=30u ng=3 as=14.4p ad=15.2p ps=81.44u pd=81.52u  ; about 20 pF, 40 pF in all

* drive-plate precharge, half the VRST follower at the same current density
* The RC keeps the twin's gate kicks off the VRST follower's gate.
XRPG NG NGP VSS rppd w=0.5u l=192u b=0  ; about 100 kohm
XCPG VSS NGP VSS VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; about 1.1 pF
XMN7 VDDP NGP VPRE VSS sg13_lv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; one finger of the VRST follower
XMN8 VPRE IREF VSS VSS sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 uA, sets the twin's settling near 25 ns on 7 pF

* power-down clamps
* IREF is tied low, so no mirror on it conducts whatever the host's source does. The host's
* 20 uA then flows through the tie at about 10 mV, and the tie's leakage while open is a few
* ppm of I_REF.
XMPD0 IREF PD VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; about 500 ohm at ss_cold
XMPD1 PREF PDB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; PMOS master and block mirrors fully off
XMPD2 IB_OPA PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; block diodes low
XMPD3 IB_OTA PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD4 IB_CMP PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD5 IB_SRC PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPD6 NG PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; both followers off
XMPD7 VRST PD VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 40 pF down in about 0.2 us, takes the bus with it
XMPD8 VPRE PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The followers are low-Vt devices 60 um wide. With their gates low and VDD across them they
* leaked 2 uA at ff_hot, so their drains are switched too.
XMPD9 VDDF PD VDD VDD sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; VRST follower drain, tens of mV at the reset's peak current
XMPD10 VDDP PD VDD VDD sg13_lv_pmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; its own switch, so the twin's kicks stay off the VRST follower

* wire estimates
CW1 VCM VSS 20f
CW2 VCTL VSS 20f
CW3 VCMC VSS 50f
CW4 VRST VSS 40f
CW5 PREF VSS 20f
CW6 VPRE VSS 20f
.ends cesta_bias
