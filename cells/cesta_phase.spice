* cesta_phase phase logic

.subckt cesta_phase CMP S3 S3B RST RSTB S2 PRE REL RELB COFF OSC VDD VSS

* comparator latch, opaque while blanked
* Transparent while EN is high. Built here rather than from the kit's latch, whose clocked
* feedback stack leaves two nodes of about 0.3 fF floating while it is transparent; a Newton step
* put one at 1e7 V as the comparator switched and the run stopped on a NaN. Every node here is
* driven by an inverter or a closed gate and carries a wire estimate.
* input inverter, the size of the kit latch's, so the comparator sees the same load
xmdin DB CMP VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xmdip DB CMP VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u
* enable inverter
xmenn ENB EN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xmenp ENB EN VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u
* pass gate, DB onto QI while transparent
xmpgn DB EN QI VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmpgp DB ENB QI VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output inverter
xmqn P QI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u
xmqp P QI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u
* keeper, P back onto QI through a gate that closes while opaque; small, so it never fights
xmkn KQ P VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xmkp KQ P VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xmfgn KQ ENB QI VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xmfgp KQ EN QI VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u
xpbuf PB P VDD VSS sg13g2_buf_2

* blanking delay
* 3d plus an RC of about 11 ns keeps the latch opaque 10 ns or more after each P edge at ff_hot
xrblank P3 BD VSS rppd w=0.5u l=105u b=0
xcblank BD VSS cap_cmim w=11.5u l=11.5u
* small input stage, low crossing current on the slow RC edge
xbrest PBL BD VDD VSS sg13g2_dlygate4sd3_1
xen EN PB PBL VDD VSS sg13g2_xnor2_1

* delay line, three taps of d each
* Each tap is an RC and two inverters in place of four kit delay cells (32 transistors): an
* eighth of the transistors and of their switching charge, and about a third less simulator time
* in the whole-circuit runs (convert, first 2 us, at each corner). 30 um of 0.5 um rppd (about
* 16 kohm) into an 8.2 um square MIM capacitor (about 100 fF) gives d of 1.55 ns rising and
* 1.49 ns falling at tt, 2.24 and 2.15 ns at ss_cold, 1.19 and 1.17 ns at ff_hot, where the kit
* cells gave 1.42 to 1.49, 1.84 to 1.99 and 1.23 to 1.26 ns. Only the order of P, P1, P2 and P3
* matters to the switches.
xr1 PB T1R VSS rppd w=0.5u l=30u b=0
xc1 T1R VSS cap_cmim w=8.2u l=8.2u
* small first inverter on the slow RC edge, then the drive for the tap's loads
xi1a T1B T1R VDD VSS sg13g2_inv_1
xi1b P1 T1B VDD VSS sg13g2_inv_2
xr2 P1 T2R VSS rppd w=0.5u l=30u b=0
xc2 T2R VSS cap_cmim w=8.2u l=8.2u
xi2a T2B T2R VDD VSS sg13g2_inv_1
xi2b P2 T2B VDD VSS sg13g2_inv_2
xr3 P2 T3R VSS rppd w=0.5u l=30u b=0
xc3 T3R VSS cap_cmim w=8.2u l=8.2u
xi3a T3B T3R VDD VSS sg13g2_inv_1
xi3b P3 T3B VDD VSS sg13g2_inv_2

* S3, on while P and P1
xs3n S3N PB P1 VDD VSS sg13g2_nand2_1
xs3 S3 S3N VDD VSS sg13g2_inv_2
xs3b S3B S3N VDD VSS sg13g2_buf_2

* RST, on while neither P nor P2
xrstn RSTX PB P2 VDD VSS sg13g2_nor2_1
* 150 fF loads
xrst RST RSTX VDD VSS sg13g2_buf_4
xrstb RSTB RSTX VDD VSS sg13g2_inv_4

* precharge window, W after each reset starts
* The RC rises slowly and is cleared at once when P rises, so every reset gets the same window.
* 156 kohm with 0.75 pF, W near 80 ns, inside the shortest reset of about 165 ns
xpdn NPD PB VDD VSS sg13g2_inv_1
xrpd NPD PDR VSS rppd w=0.5u l=300u b=0
xcpd PDR VSS cap_cmim w=22.4u l=22.4u
xmpd PDR PB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdb PD PDR VDD VSS sg13g2_dlygate4sd3_1
xpdd PD2 PD VDD VSS sg13g2_dlygate4sd3_1

* PRE, X onto the precharge follower while the shorts are closed and S2 is still open
xpdi PDI PD VDD VSS sg13g2_inv_1
xpren PREN RSTX PDI VDD VSS sg13g2_nand2_1
xpre PRE PREN VDD VSS sg13g2_inv_2

* S2, bus onto VRST for the rest of the reset, one delay after PRE has opened
xs2n S2N RSTX PD2 VDD VSS sg13g2_nand2_1
xs2 S2 S2N VDD VSS sg13g2_inv_2

* REL, on while P1 and P3
xreln RELN P1 P3 VDD VSS sg13g2_nand2_1
xrel REL RELN VDD VSS sg13g2_inv_2
xrelb RELB RELN VDD VSS sg13g2_buf_2

* C_OFF drive, high while neither P2 nor P3
xcoffo COFFO P2 P3 VDD VSS sg13g2_or2_1
xcoffd COFFD COFFO VDD VSS sg13g2_inv_2
* The rising edge (into reset) goes through about 18 kohm, an edge near 40 ns with 1 pF, so
* the op-amp can sink it. The falling edge (into transfer) must settle to 0.1 mV within the
* shortest transfer, so a pull-down of about 6 kohm takes it, 11 time constants in 85 ns. A
* faster edge kicked V_INT back across the threshold it had just left.
xrcoff COFFD COFF VSS rppd w=0.5u l=35u b=0
xrcofff COFF COFFF VSS rppd w=0.5u l=10u b=0
xmcoff COFFF COFFO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* oscillator output
xosc OSC PB VDD VSS sg13g2_buf_1

* wire estimate
cwp P VSS 2f
cwdb DB VSS 1f
cwenb ENB VSS 1f
cwqi QI VSS 1f
cwkq KQ VSS 1f
cwpb PB VSS 3f
cwen EN VSS 1f
cwp1 P1 VSS 3f
cwp2 P2 VSS 3f
cwp3 P3 VSS 2f
cwt1b T1B VSS 1f
cwt2b T2B VSS 1f
cwt3b T3B VSS 1f
cws3n S3N VSS 1f
cwrstx RSTX VSS 1f
cwreln RELN VSS 1f
cwcoffd COFFD VSS 1f
cwpdr PDR VSS 2f
cwpre PRE VSS 3f
cws2 S2 VSS 2f

.ends cesta_phase
