* cesta_opamp integrator op-amp

.subckt cesta_opamp INP INM OUT IBN VDD VSS

* Mirrored devices share one finger width (5 um NMOS, 2.5 um PMOS) and scale by ng, because the
* kit's models move the current density with finger width (2.5x from 1 to 80 um on a single NMOS finger).

* bias diode and tail
* long L so the 3x and 8x copies track the diode across their drain voltages
xmbias IBN IBN VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 30 uA tail, fingers of 5 um like the diode
xmtail tail IBN VSS VSS sg13_lv_nmos w=30u l=2u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u

* input pair
* L of 1 um sits at the kit's NMOS Vt minimum, wide for weak inversion so V_GS is 0.33 V at ss_cold
xmin_plus first INP tail VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xmin_minus mirror INM tail VSS sg13_lv_nmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* mirror load
* short and narrow to keep the mirror pole well above the loop crossover
xmmirror_diode mirror mirror VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u
xmmirror_out first mirror VDD VDD sg13_lv_pmos w=5u l=0.5u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u

* second stage
* six mirror units at the mirror's L and finger width, so V_SG matches and the systematic offset is small
xmdrive OUT first VDD VDD sg13_lv_pmos w=30u l=0.5u ng=12 as=6.45p ad=5.7p ps=40.16u pd=34.56u
* 8x the diode (85 uA at tt), which sets the sink current and the driver's gm
xmload OUT IBN VSS VSS sg13_lv_nmos w=80u l=2u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u

* Miller compensation
* about 6 kohm puts the nulling zero in the left half plane, above the worst loop crossover
xrnull first zero VSS rppd w=1u l=24u b=0
* 0.6 pF gives about 70 MHz at ss_cold with 30 uA in the tail, bottom plate on OUT
xcmiller zero OUT cap_cmim w=20u l=20u

.ends cesta_opamp
