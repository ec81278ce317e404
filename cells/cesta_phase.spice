* cesta_phase phase logic

.subckt cesta_phase CMP S3 S3B RST RSTB S2 PRE REL RELB COFF OSC VDD VSS

* comparator latch, opaque while blanked
xlatch P CMP EN VDD VSS sg13g2_dlhq_1
xpbuf PB P VDD VSS sg13g2_buf_2

* blanking delay
* 3d plus an RC of about 11 ns keeps the latch opaque 10 ns or more after each P edge at ff_hot
xrblank P3 BD VSS rppd w=0.5u l=105u b=0
xcblank BD VSS cap_cmim w=11.5u l=11.5u
* small input stage, low crossing current on the slow RC edge
xbrest PBL BD VDD VSS sg13g2_dlygate4sd3_1
xen EN PB PBL VDD VSS sg13g2_xnor2_1

* delay line, d is four cells of about 0.36 ns
xd1a N1A PB VDD VSS sg13g2_dlygate4sd3_1
xd1b N1B N1A VDD VSS sg13g2_dlygate4sd3_1
xd1c N1C N1B VDD VSS sg13g2_dlygate4sd3_1
xd1d P1 N1C VDD VSS sg13g2_dlygate4sd3_1
xd2a N2A P1 VDD VSS sg13g2_dlygate4sd3_1
xd2b N2B N2A VDD VSS sg13g2_dlygate4sd3_1
xd2c N2C N2B VDD VSS sg13g2_dlygate4sd3_1
xd2d P2 N2C VDD VSS sg13g2_dlygate4sd3_1
xd3a N3A P2 VDD VSS sg13g2_dlygate4sd3_1
xd3b N3B N3A VDD VSS sg13g2_dlygate4sd3_1
xd3c N3C N3B VDD VSS sg13g2_dlygate4sd3_1
xd3d P3 N3C VDD VSS sg13g2_dlygate4sd3_1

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
cwp P VSS 1f
cwpb PB VSS 3f
cwen EN VSS 1f
cwp1 P1 VSS 3f
cwp2 P2 VSS 3f
cwp3 P3 VSS 2f
cws3n S3N VSS 1f
cwrstx RSTX VSS 1f
cwreln RELN VSS 1f
cwcoffd COFFD VSS 1f
cwpdr PDR VSS 2f
cwpre PRE VSS 3f
cws2 S2 VSS 2f

.ends cesta_phase
