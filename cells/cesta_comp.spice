* cesta_comp comparator

.subckt cesta_comp INP INM OUT IBN PD PDB VDD VSS

* bias mirror
* The mirror's output resistance is only about 200 kohm, so the reference device
* runs at the tail's drain voltage: a replica of the input pair on INM sets it.
xmb BN IBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* twice the input device at twice its current
xmrep IBN INM BN VSS sg13_lv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmt TAIL IBN VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* input pair
* L 1u for low Vt near V_CM, wide to leave the tail its headroom
xm1 A INP S1 VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2 B INM S2 VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* Hysteresis is the tail current times one source resistor, switched into the
* leg that must gain current next, so it tracks the bias and not temperature.
* about 5.9 kohm, 10 uA x 5.9 kohm = 59 mV
xr1 S1 TAIL VSS rppd w=0.5u l=11.3u b=0
xr2 S2 TAIL VSS rppd w=0.5u l=11.3u b=0
* low on-resistance against 5.9 kohm
xms1 S1 OUT TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms2 S2 OUTB TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The capacitors bypass the open resistor above 20 MHz, so the pair keeps its
* full gm on a ramp and trips about 1 ns sooner. After each edge the threshold
* for the next one starts at INM and moves out with RC = 8 ns, so it has gone
* 80% of the way when the phase logic's blanking ends.
xcr1 S1 TAIL cap_cmim w=30u l=30u
xcr2 S2 TAIL cap_cmim w=30u l=30u

* loads with cross-coupled pair
* short L for small node capacitance
xm3 A A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm4 B B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.8 of the diodes, positive feedback below latching for a gain of about 5
xm6 A B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xm7 B A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* output stage
* 1.5 times the diode currents, 15 uA only while OUT is high
xm8 D A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xm9 C B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* small mirror for a fast D node
xm10 D D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm11 C D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters
* N stronger than P, so C trips near V(D) and the mirror copies at equal drain voltages
xmn OUT C VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp OUT C VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* minimum, drives one switch gate
xmnb OUTB OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpb OUTB OUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down clamps
* C would float between two devices that are off and leave the output inverter half on.
xmpdc C PDB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u  ; OUT low in power-down
xmpdi INP PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; V_INT low, the op-amp output floats when off

* wire estimate
* The regenerating nodes carry at least 4 fF. With 1 to 2 fF the kit's models stopped the
* converter run with "timestep too small" at a rising edge at ff_hot.
cwa A VSS 5f
cwb B VSS 5f
cwc C VSS 4f
cwd D VSS 4f
cwbn BN VSS 1f
cwibn IBN VSS 2f
cws1 S1 VSS 3f
cws2 S2 VSS 3f
cwo OUT VSS 5f
cwob OUTB VSS 4f
* wire and MIM bottom plate estimate
cwt TAIL VSS 15f

.ends cesta_comp
