* cesta_mux capacitor selects, plate shorts and bus switches

.subckt cesta_mux SEL_SNS SEL_REF SEL_TST S3 RST S2 PRE X BUS S VRST VPRE SNS_A REF_A TST_A PD VDD VSS

* select drivers from the pins
XIS1 SNB SEL_SNS VDD VSS sg13g2_inv_1
XIS2 SN SNB VDD VSS sg13g2_inv_2
XIR1 RFB SEL_REF VDD VSS sg13g2_inv_1
XIR2 RF RFB VDD VSS sg13g2_inv_2
XIT1 TSB SEL_TST VDD VSS sg13g2_inv_1
XIT2 TS TSB VDD VSS sg13g2_inv_2

* select TGs, drive plate to X, static
XMSN SNS_A SN X VSS sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; about 45 ohm near ground at ss_cold
XMSP SNS_A SNB X VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; passes the reset level at fast corners
XMRN REF_A RF X VSS sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMRP REF_A RFB X VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMTN TST_A TS X VSS sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMTP TST_A TSB X VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* bus switch drivers
* The shorts open one buffer after S2, so the bus is already floating when they open.
XB3 G3 S3 VDD VSS sg13g2_buf_4
XB3B G3B G3 VDD VSS sg13g2_inv_4
XB2 G2 S2 VDD VSS sg13g2_buf_4
XB2B G2B G2 VDD VSS sg13g2_inv_4
XBH1 GH0 RST VDD VSS sg13g2_buf_2
XBH GH GH0 VDD VSS sg13g2_buf_4
XBHB GHB GH VDD VSS sg13g2_inv_4

* S3, bus to S
* PMOS is off near V_CM at ss_cold, so the switches are NMOS with half-size dummies.
XM3 BUS G3 S VSS sg13_lv_nmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  ; about 100 ohm at V_CM at ss_cold, L 0.3 for the lowest Vt
XM3DB BUS G3B BUS VSS sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; dummy, bus side
XM3DS S G3B S VSS sg13_lv_nmos w=20u l=0.3u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; dummy, S side

* S2, bus to VRST
XM2 BUS G2 VRST VSS sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; about 400 ohm
XM2DB BUS G2B BUS VSS sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2DR VRST G2B VRST VSS sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* X and bus precharge, half-size dummies for their channel charge
* The bus is precharged in every phase too, so S2 closes onto the same level whatever is selected.
XMPR X PRE VPRE VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; about 1 kohm, 7 ns on the pads
XMPRD X PREB X VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB BUS PRE VPRE VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPBD BUS PREB BUS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIPR PREB PRE VDD VSS sg13g2_inv_1

* plate shorts, drive plate to bus
XMHS SNS_A GH BUS VSS sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; about 400 ohm at V_CM at ss_cold
XMHSD SNS_A GHB SNS_A VSS sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; drive-side dummy
XMHR REF_A GH BUS VSS sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMHRD REF_A GHB REF_A VSS sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMHT TST_A GH BUS VSS sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMHTD TST_A GHB TST_A VSS sg13_lv_nmos w=5u l=0.3u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMHBD BUS GHB BUS VSS sg13_lv_nmos w=15u l=0.3u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u  ; bus-side dummy for the three shorts

* power-down clamps
* The bus goes low through S2 and VRST, and the plates with it through their shorts. X and S
* would float.
XMPDX X PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; leaks under 1 nA at ff_hot, far below I_REF
XMPDS S PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
CW1 X VSS 30f
CW2 BUS VSS 60f
CW3 G3 VSS 10f
CW4 GH VSS 15f
CW5 G2 VSS 10f
.ends cesta_mux
