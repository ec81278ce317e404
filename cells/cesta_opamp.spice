* cesta_opamp integrator op-amp

.subckt cesta_opamp INP INM OUT IBN PD PDB VDD VSS

* Mirrored devices share one finger width (5 um in the NMOS bias and tail, 2.5 um in the PMOS
* mirrors and the sink) and scale by ng, because the kit's models move the current density with
* finger width (2.5x from 1 to 80 um on a single NMOS finger).

* bias diode and tail
* long L so the tail tracks the diode across its drain voltage
xmbias IBN IBN VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 2.5x the diode, 24 uA at tt and 21.6 uA at ss_cold with 0.13 V left across it
xmtail tail IBN VSS VSS sg13_lv_nmos w=25u l=2u ng=5 as=5.5p ad=5.5p ps=32.2u pd=32.2u

* input pair
* L of 1 um sits at the kit's NMOS Vt minimum, wide for weak inversion so V_GS is 0.33 V at ss_cold
xmin_plus first INP tail VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmin_minus mirror INM tail VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* mirror load
* four fingers, so one finger is a quarter copy for the replica; short L keeps the mirror pole high
xmmirror_diode mirror mirror VDD VDD sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
xmmirror_out first mirror VDD VDD sg13_lv_pmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u

* sink bias replica
* one mirror finger, 3.2 uA at tt, so the sink's quiescent current follows the tail
xmreplica nbias mirror VDD VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* one sink finger
xmsink_diode nbias nbias VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* class-AB output
* The sink's gate follows the first stage through cboost and rests at the replica's bias through
* rbias, so the output pulls 0.3 to 0.9 mA on a fast step while it idles at 37 uA (tt).
* ten mirror fingers, 2.5x the mirror current, which matches the sink's quiescent current
xmdrive OUT first VDD VDD sg13_lv_pmos w=25u l=0.5u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
* ten sink diode fingers, short L to keep its gate, and so the load on the first stage, small
xmsink OUT ngate VSS VSS sg13_lv_nmos w=25u l=0.5u ng=10 as=5.5p ad=4.75p ps=34.4u pd=28.8u
* 0.38 pF, several times the sink's gate, so most of the first-stage swing reaches it
xcboost ngate first cap_cmim w=16u l=16u
* About 160 kohm, a 70 ns time constant with cboost. At 52 kohm a 0.3 mV tail with a 60 ns time
* constant followed every C_OFF step.
xrbias nbias ngate VSS rppd w=0.5u l=30u b=9

* Miller compensation
* about 5.7 kohm puts the nulling zero where the transfer loads need it; at 6.5 kohm the margin
* with S isolated falls to 60 deg at ss_cold
xrnull first zero VSS rppd w=1u l=22u b=0
* 0.6 pF gives about 67 MHz at ss_cold with 22 uA in the tail, bottom plate on OUT
xcmiller zero OUT cap_cmim w=20u l=20u

* power-down clamps
* With the tail off, first and the mirror float, and first settled near mid-supply with the
* drive half on, about 0.17 mA into the held output at tt.
xmoff_first first PDB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drive off, L 0.5 um so its gate via sits over the finger
xmoff_sink ngate PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; sink off

.ends cesta_opamp
