* bias taps and switched currents, held in the transfer and reset states

VDD vdd 0 {vdd}

* transfer copy, source steered into S
VBT vbench_t 0 2.5
IRT vbench_t iref_t 20u
RRT iref_t 0 1meg
CRT iref_t 0 1p
XBT iref_t vcm_t vctl_t vcmc_t vrst_t vrst_t vpre_t ibo_t ibt_t ibc_t ibs_t 0 vdd vdd 0 cesta_bias
XIT s_t ibs_t vdd 0 0 vdd vdd 0 cesta_iref
EST hold_t 0 vcm_t 0 1
VST hold_t s_t 0

* reset copy, sink steered from S
VBR vbench_r 0 2.5
IRR vbench_r iref_r 20u
RRR iref_r 0 1meg
CRR iref_r 0 1p
XBR iref_r vcm_r vctl_r vcmc_r vrst_r vrst_r vpre_r ibo_r ibt_r ibc_r ibs_r 0 vdd vdd 0 cesta_bias
XIR s_r ibs_r 0 vdd vdd 0 vdd 0 cesta_iref
ESR hold_r 0 vcm_r 0 1
VSR hold_r s_r 0

* block bias outputs into diode-level loads
VLOT ibo_t 0 0.6
VLTT ibt_t 0 0.6
VLCT ibc_t 0 0.6
VLOR ibo_r 0 0.6
VLTR ibt_r 0 0.6
VLCR ibc_r 0 0.6

* on-chip capacitors from a 1 V/us ramp on their drive plates
XMR cap_ref cap_tst0 cap_busr 0 cesta_caps
VMRA cap_ref 0 pwl(0 0 1u 1)
VMRT cap_tst0 0 0
VMRB cap_busr 0 0
XMT cap_ref0 cap_tst cap_bust 0 cesta_caps
VMTR cap_ref0 0 0
VMTA cap_tst 0 pwl(0 0 1u 1)
VMTB cap_bust 0 0

.control
set num_threads=1
tran 1n 1u
meas tran source_current avg i(vst) from=0.2u to=0.8u
meas tran sink_current avg i(vsr) from=0.2u to=0.8u
meas tran vcm_level avg v(vcm_t) from=0.2u to=0.8u
meas tran vctl_level avg v(vctl_t) from=0.2u to=0.8u
meas tran vcmc_level avg v(vcmc_t) from=0.2u to=0.8u
meas tran vrst_level avg v(vrst_t) from=0.2u to=0.8u
meas tran reference_current avg i(vmrb) from=0.2u to=0.8u
meas tran test_current avg i(vmtb) from=0.2u to=0.8u
let i_ref = -source_current
let i_snk = sink_current
let c_ref = abs(reference_current) / 1e6
let c_test = abs(test_current) / 1e6
echo "i_ref = $&i_ref"
echo "i_snk = $&i_snk"
echo "v_cm = $&vcm_level"
echo "v_ctl = $&vctl_level"
echo "v_cmc = $&vcmc_level"
echo "v_rst = $&vrst_level"
echo "c_ref = $&c_ref"
echo "c_test = $&c_test"
.endc
.end
