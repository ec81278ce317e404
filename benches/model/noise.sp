* noise of the switched currents, the integrator and the comparator for the jitter estimate

VDD vdd 0 {vdd}

* source copy in transfer, its current read through HST as a voltage
VBT vbench_t 0 2.5
IRT vbench_t iref_t dc 20u ac 1
RRT iref_t 0 1meg
CRT iref_t 0 1p
XBT iref_t vcm_t vctl_t vcmc_t vrst_t vrst_t vpre_t ibo_t ibt_t ibc_t ibs_t 0 vdd vdd 0 cesta_bias
XIT s_t ibs_t vdd 0 0 vdd vdd 0 cesta_iref
EST hold_t 0 vcm_t 0 1
VST hold_t s_t 0
HST source_noise 0 VST 1
VLOT ibo_t 0 0.6
VLTT ibt_t 0 0.6
VLCT ibc_t 0 0.6

* sink copy in reset
VBR vbench_r 0 2.5
IRR vbench_r iref_r dc 20u ac 1
RRR iref_r 0 1meg
CRR iref_r 0 1p
XBR iref_r vcm_r vctl_r vcmc_r vrst_r vrst_r vpre_r ibo_r ibt_r ibc_r ibs_r 0 vdd vdd 0 cesta_bias
XIR s_r ibs_r 0 vdd vdd 0 vdd 0 cesta_iref
ESR hold_r 0 vcm_r 0 1
VSR hold_r s_r 0
HSR sink_noise 0 VSR 1
VLOR ibo_r 0 0.6
VLTR ibt_r 0 0.6
VLCR ibc_r 0 0.6

* integrator with the 8 pF sensor and its pads on S, M3 blocked
VBI vbench_i 0 2.5
IRI vbench_i iref_i 20u
RRI iref_i 0 1meg
CRI iref_i 0 1p
XBI iref_i vcm_i vctl_i vcmc_i vrst_i vrst_i vpre_i ibo_i ibt_i ibc_i ibs_i 0 vdd vdd 0 cesta_bias
XCI vcm_i vctl_i s_i vint_i x_i 0 0 vdd ibo_i ibt_i 0 vdd vdd 0 cesta_core
VLCI ibc_i 0 0.6
VLSI ibs_i 0 0.6
CXI x_i 0 3p
RXI x_i 0 1meg
CSI s_i 0 11p
CLI vint_i 0 50f
* The DC feedback is large, so its own noise stays below the op-amp's above 100 kHz.
RFI vint_i s_i 1t
ITI 0 s_i dc 0 ac 1

* comparator at its reference, loaded by the phase logic's input inverter
VBC vbench_c 0 2.5
IRC vbench_c iref_c 20u
RRC iref_c 0 1meg
CRC iref_c 0 1p
XBC iref_c vcm_c vctl_c vcmc_c vrst_c vrst_c vpre_c ibo_c ibt_c ibc_c ibs_c 0 vdd vdd 0 cesta_bias
VLOC ibo_c 0 0.6
VLTC ibt_c 0 0.6
VLSC ibs_c 0 0.6
EIN inp_c 0 vcmc_c 0 1
VIN inp_c inp dc 0 ac 1
XCMP inp vcmc_c out_c ibc_c 0 vdd vdd 0 cesta_comp
XLD load_c out_c vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* Each noise analysis leaves its spectrum in the first of two new plots.
noise v(source_noise) IRT dec 20 1k 10g
setplot noise1
wrdata noise_source.txt onoise_spectrum
noise v(sink_noise) IRR dec 20 1k 10g
setplot noise3
wrdata noise_sink.txt onoise_spectrum
noise v(vint_i) ITI dec 20 1k 10g
setplot noise5
wrdata noise_integrator.txt onoise_spectrum
noise v(xcmp.a, xcmp.b) VIN dec 20 1k 10g
setplot noise7
wrdata noise_comparator.txt onoise_spectrum
ac dec 20 1k 10g
let gain = abs(v(xcmp.a) - v(xcmp.b))
wrdata comparator_gain.txt gain
.endc
.end
