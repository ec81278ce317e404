* cesta_phase phase logic

.subckt cesta_phase CMP S3 S3B RST RSTB S2 PRE REL RELB COFF OSC ENABLE DOWN DOWNB VDD VSS

* Every gate here is built from the kit cell's own transistors rather than instanced from the
* kit. Each series stack node gets a minimum device to the other rail on the gate of the stack
* device that isolates it, so no node is ever left floating, and every inner node carries a wire
* estimate. A floating stack node in the kit's or2 reached -1.5e7 V in a Newton step and stopped
* a run on a NaN (doc/design_notes.md, Simulator stops).

* power-down control
* ENABLE falls in any phase. A new transfer is refused at once, but one under way keeps the
* analog blocks and the comparator until DOWN rises about 35 ns later, so OSC never carries a
* pulse shorter than 20 ns. ADMIT = READY and (ENI or P).
xeni0n ENABLEB ENABLE VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u  ; as the kit's inv_1
xeni0p ENABLEB ENABLE VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u  ; as the kit's inv_1
xeni1n ENI ENABLEB VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u  ; as the kit's inv_1
xeni1p ENI ENABLEB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u  ; as the kit's inv_1
* about 100 kohm into 0.54 pF, 25 ns or more to the inverter's threshold at ff_hot
xrdown ENI ENR VSS rppd w=0.5u l=192u b=0
xcdown ENR VSS cap_cmim w=19u l=19u
xdw0n DOWNI ENR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; small, low crossing current on the slow RC edge
xdw0p DOWNI ENR VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; small, low crossing current on the slow RC edge
xdw1n DOWNB DOWNI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's inv_1
xdw1p DOWNB DOWNI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's inv_1
* about 35 um of switch gates, among them the ladders' PMOS switches
xdw2n DOWN DOWNB VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 as=0.7844p ad=0.5624p ps=6.56u pd=4.48u  ; as the kit's inv_4
xdw2p DOWN DOWNB VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.187p ad=0.8512p ps=8.84u pd=6u  ; as the kit's inv_4
* wake-up hold
* READY follows DOWNB about 0.3 us late on its rise and at once on its fall. With the host's
* reference starting from zero, the comparator chattered while its bias came up and put pulses of
* 11 and 14 ns on OSC about 0.1 us after DOWN fell.
xrwake DOWNB WR VSS rppd w=0.5u l=300u b=0  ; about 156 kohm
xcwake VSS WR VSS VSS sg13_lv_nmos w=16u l=16u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; about 2.8 pF of gate
xmwake WR DOWN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; clears the hold within a few ns
xwk0n WRB WR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; small, low crossing current on the slow RC edge
xwk0p WRB WR VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; small, low crossing current on the slow RC edge
xwk1n READY WRB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's inv_1
xwk1p READY WRB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's inv_1
* ADMITB, OAI21 of READY and (ENI or P)
xadna ADMITB READY AN VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's a21oi_1
xadnb AN ENI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's a21oi_1
xadnc AN P VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's a21oi_1
xadnt AN READY VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its upper device is off
xadpa ADMITB READY VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's a21oi_1
xadpb AP ENI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's a21oi_1
xadpc ADMITB P AP VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's a21oi_1
xadpt AP ENI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its upper device is off
xadin ADMIT ADMITB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's inv_1
xadip ADMIT ADMITB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's inv_1

* comparator latch, opaque while blanked
* Transparent while EN is high. Built here rather than from the kit's latch, whose clocked
* feedback stack leaves two nodes of about 0.3 fF floating while it is transparent; a Newton step
* put one at 1e7 V as the comparator switched and the run stopped on a NaN. Every node here is
* driven by an inverter or a closed gate and carries a wire estimate.
* input gate, CMP while ADMIT is high
* The comparator's side is the kit latch's input inverter, so the comparator sees the same load.
xmdin DB CMP DM VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u
xmdip DB CMP VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.286p ad=0.286p ps=2.36u pd=2.36u
xmdan DM ADMIT VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.374p ad=0.374p ps=2.88u pd=2.88u  ; twice the input device, so the stack pulls down as the inverter did
xmdap DB ADMIT VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u  ; minimum, only holds DB high in power-down
xmdat DM ADMIT VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its lower device is off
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

* damping capacitors on the latch
* The comparator output rises slowly through mid-supply, so one time step can span the flip of
* the input inverter, the pass gate and the output inverter. The kit's model has no voltage
* limiting, and the first Newton iterate multiplied that change by each stage's gain, up to
* thousands of volts and a NaN. About 7 fF on each of these nodes (the smallest MIM square) holds
* the iterate near the rails and adds about 0.1 ns before P.
xcdb DB VSS cap_cmim w=2u l=2u
xcqi QI VSS cap_cmim w=2u l=2u
xcp P VSS cap_cmim w=2u l=2u

* latch output buffer
xpb0n PBI P VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u  ; as the kit's buf_2
xpb0p PBI P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the kit's buf_2
xpb1n PB PBI VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's buf_2
xpb1p PB PBI VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's buf_2

* blanking delay
* 3d plus an RC of about 11 ns keeps the latch opaque 10 ns or more after each P edge at ff_hot
xrblank P3 BD VSS rppd w=0.5u l=105u b=0
xcblank BD VSS cap_cmim w=11.5u l=11.5u
* small input stage, low crossing current on the slow RC edge
xbr0n BR1 BD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xbr0p BR1 BD VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xbr1n BR2 BR1 VSS VSS sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xbr1p BR2 BR1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the kit's dlygate4sd3_1
xbr2n BR3 BR2 VSS VSS sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xbr2p BR3 BR2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the kit's dlygate4sd3_1
xbr3n PBL BR3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's dlygate4sd3_1
xbr3p PBL BR3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's dlygate4sd3_1
* enable, high while PB and its delayed copy agree
xenpa EN1 PB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  ; as the kit's xnor2_1
xenpb EN1 PBL VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  ; as the kit's xnor2_1
xenna EN2 PB VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u  ; as the kit's xnor2_1
xennb EN1 PBL EN2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u  ; as the kit's xnor2_1
xent2 EN2 PB VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its lower device is off
xenpc EN4 PB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's xnor2_1
xenpd EN PBL EN4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's xnor2_1
xent4 EN4 PB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its upper device is off
xenpe EN EN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's xnor2_1
xennc EN EN1 EN3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's xnor2_1
xennd EN3 PB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's xnor2_1
xenne EN3 PBL VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's xnor2_1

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
xi1an T1B T1R VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's inv_1
xi1ap T1B T1R VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's inv_1
xi1bn P1 T1B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's inv_2
xi1bp P1 T1B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's inv_2
xr2 P1 T2R VSS rppd w=0.5u l=30u b=0
xc2 T2R VSS cap_cmim w=8.2u l=8.2u
xi2an T2B T2R VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's inv_1
xi2ap T2B T2R VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's inv_1
xi2bn P2 T2B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's inv_2
xi2bp P2 T2B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's inv_2
xr3 P2 T3R VSS rppd w=0.5u l=30u b=0
xc3 T3R VSS cap_cmim w=8.2u l=8.2u
xi3an T3B T3R VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's inv_1
xi3ap T3B T3R VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's inv_1
xi3bn P3 T3B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's inv_2
xi3bp P3 T3B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's inv_2

* S3, on while P and P1
xs3npa S3N PB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nand2_1
xs3npb S3N P1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nand2_1
xs3nna S3N PB S3M VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nand2_1
xs3nnb S3M P1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nand2_1
xs3nt S3M P1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its lower device is off
xs3n S3 S3N VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's inv_2
xs3p S3 S3N VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's inv_2
* S3 complement
xs3b0n S3BI S3N VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u  ; as the kit's buf_2
xs3b0p S3BI S3N VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the kit's buf_2
xs3b1n S3B S3BI VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's buf_2
xs3b1p S3B S3BI VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's buf_2

* RST, on while neither P nor P2
xrstna RSTX PB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nor2_1
xrstnb RSTX P2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nor2_1
xrstpa RSTM PB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nor2_1
xrstpb RSTX P2 RSTM VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nor2_1
xrstt RSTM PB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its upper device is off
* 150 fF loads
xrst0n RSTI RSTX VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's buf_4
xrst0p RSTI RSTX VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2 as=0.5712p ad=0.3192p ps=4.72u pd=2.44u  ; as the kit's buf_4
xrst1n RST RSTI VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 as=0.7844p ad=0.5624p ps=6.56u pd=4.48u  ; as the kit's buf_4
xrst1p RST RSTI VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.187p ad=0.8512p ps=8.84u pd=6u  ; as the kit's buf_4
* RST complement
xrstbn RSTB RSTX VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 as=0.7844p ad=0.5624p ps=6.56u pd=4.48u  ; as the kit's inv_4
xrstbp RSTB RSTX VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 as=1.187p ad=0.8512p ps=8.84u pd=6u  ; as the kit's inv_4

* precharge window, W after each reset starts
* The RC rises slowly and is cleared at once when P rises, so every reset gets the same window.
* 156 kohm with 0.75 pF, W near 80 ns, inside the shortest reset of about 165 ns
xpdnn NPD PB VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's inv_1
xpdnp NPD PB VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's inv_1
xrpd NPD PDR VSS rppd w=0.5u l=300u b=0
xcpd PDR VSS cap_cmim w=22.4u l=22.4u
xmpd PDR PB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* window delay
xpdb0n PB1 PDR VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xpdb0p PB1 PDR VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xpdb1n PB2 PB1 VSS VSS sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xpdb1p PB2 PB1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the kit's dlygate4sd3_1
xpdb2n PB3 PB2 VSS VSS sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xpdb2p PB3 PB2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the kit's dlygate4sd3_1
xpdb3n PD PB3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's dlygate4sd3_1
xpdb3p PD PB3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's dlygate4sd3_1
xpdd0n PC1 PD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xpdd0p PC1 PD VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xpdd1n PC2 PC1 VSS VSS sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xpdd1p PC2 PC1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the kit's dlygate4sd3_1
xpdd2n PC3 PC2 VSS VSS sg13_lv_nmos w=0.42u l=0.5u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; as the kit's dlygate4sd3_1
xpdd2p PC3 PC2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the kit's dlygate4sd3_1
xpdd3n PD2 PC3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's dlygate4sd3_1
xpdd3p PD2 PC3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's dlygate4sd3_1

* PRE, X onto the precharge follower while the shorts are closed and S2 is still open
xpdin PDI PD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's inv_1
xpdip PDI PD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's inv_1
xprenpa PREN RSTX VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nand2_1
xprenpb PREN PDI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nand2_1
xprenna PREN RSTX PRM VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nand2_1
xprennb PRM PDI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nand2_1
xprent PRM PDI VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its lower device is off
xpren PRE PREN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's inv_2
xprep PRE PREN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's inv_2

* S2, bus onto VRST for the rest of the reset, one delay after PRE has opened
* The slow window edge through the delay cells flips this gate and its inverter within one
* time step in the same way, so both outputs carry the smallest MIM square too.
xcs2n S2N VSS cap_cmim w=2u l=2u
xcs2 S2 VSS cap_cmim w=2u l=2u
xs2npa S2N RSTX VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nand2_1
xs2npb S2N PD2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nand2_1
xs2nna S2N RSTX S2M VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nand2_1
xs2nnb S2M PD2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nand2_1
xs2nt S2M PD2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its lower device is off
xs2n S2 S2N VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's inv_2
xs2p S2 S2N VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's inv_2

* REL, on while P1 and P3
xrelnpa RELN P1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nand2_1
xrelnpb RELN P3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's nand2_1
xrelnna RELN P1 RLM VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nand2_1
xrelnnb RLM P3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's nand2_1
xrelnt RLM P3 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its lower device is off
xreln REL RELN VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's inv_2
xrelp REL RELN VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's inv_2
* REL complement
xrelb0n RBI RELN VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 as=0.2176p ad=0.2176p ps=1.96u pd=1.96u  ; as the kit's buf_2
xrelb0p RBI RELN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as the kit's buf_2
xrelb1n RELB RBI VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's buf_2
xrelb1p RELB RBI VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's buf_2

* C_OFF drive, high while neither P2 nor P3
xcoffpa COM P2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  ; as the kit's or2_1
xcoffpb CON P3 COM VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  ; as the kit's or2_1
xcoffna CON P2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u  ; as the kit's or2_1
xcoffnb CON P3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u  ; as the kit's or2_1
xcofft COM P2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u  ; minimum, holds the stack node while its upper device is off
xcoffon COFFO CON VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's or2_1
xcoffop COFFO CON VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's or2_1
xcoffdn COFFD COFFO VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u  ; as the kit's inv_2
xcoffdp COFFD COFFO VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u  ; as the kit's inv_2
* The rising edge (into reset) goes through about 18 kohm, an edge near 40 ns with 1 pF, so
* the op-amp can sink it. The falling edge (into transfer) must settle to 0.1 mV within the
* shortest transfer, so a pull-down of about 6 kohm takes it, 11 time constants in 85 ns. A
* faster edge kicked V_INT back across the threshold it had just left.
xrcoff COFFD COFF VSS rppd w=0.5u l=35u b=0
xrcofff COFF COFFF VSS rppd w=0.5u l=10u b=0
xmcoff COFFF COFFO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* oscillator output
xosc0n OSI PB VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 as=0.187p ad=0.187p ps=1.78u pd=1.78u  ; as the kit's buf_1
xosc0p OSI PB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 as=0.2856p ad=0.2856p ps=2.36u pd=2.36u  ; as the kit's buf_1
xosc1n OSC OSI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u  ; as the kit's buf_1
xosc1p OSC OSI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u  ; as the kit's buf_1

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
cwpbl PBL VSS 1f
cwnpd NPD VSS 1f
cwpd PD VSS 1f
cwpd2 PD2 VSS 1f
cwpdi PDI VSS 1f
cwpren PREN VSS 1f
cws2n S2N VSS 1f
cwcoffo COFFO VSS 1f

* wire estimate, inside the gates
cwdm DM VSS 0.5f
cwenableb ENABLEB VSS 0.5f
cweni ENI VSS 1f
cwdowni DOWNI VSS 0.5f
cwdownb DOWNB VSS 2f
cwdown DOWN VSS 20f
cwan AN VSS 0.5f
cwap AP VSS 0.5f
cwadmitb ADMITB VSS 0.5f
cwadmit ADMIT VSS 1f
cwwrb WRB VSS 0.5f
cwready READY VSS 1f
cwpbi PBI VSS 0.5f
cwbr1 BR1 VSS 0.5f
cwbr2 BR2 VSS 0.5f
cwbr3 BR3 VSS 0.5f
cwen1 EN1 VSS 0.5f
cwen2 EN2 VSS 0.5f
cwen3 EN3 VSS 0.5f
cwen4 EN4 VSS 0.5f
cws3m S3M VSS 0.5f
cws3bi S3BI VSS 0.5f
cwrstm RSTM VSS 0.5f
cwrsti RSTI VSS 0.5f
cwpb1 PB1 VSS 0.5f
cwpb2 PB2 VSS 0.5f
cwpb3 PB3 VSS 0.5f
cwpc1 PC1 VSS 0.5f
cwpc2 PC2 VSS 0.5f
cwpc3 PC3 VSS 0.5f
cwprm PRM VSS 0.5f
cws2m S2M VSS 0.5f
cwrlm RLM VSS 0.5f
cwrbi RBI VSS 0.5f
cwcon CON VSS 0.5f
cwcom COM VSS 0.5f
cwosi OSI VSS 0.5f

.ends cesta_phase
