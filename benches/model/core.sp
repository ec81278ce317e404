* integrator core, C_INT, C_OFF and the summing-node lag from test currents

VDD vdd 0 {vdd}
VBENCH vbench 0 2.5
IREF vbench iref 20u
RREF iref 0 1meg
CREF iref 0 1p
XB iref vcm vctl vcmc vrst vrst vpre ibo ibt ibc ibs 0 vdd vdd 0 cesta_bias
XC vcm vctl s vint x coff 0 vdd ibo ibt 0 vdd vdd 0 cesta_core
VLC ibc 0 0.6
VLS ibs 0 0.6

* M3 stays blocked, X carries its pad
CX x 0 3p
RX x 0 1meg

* DC feedback for the operating point only, 0.2 nA at 0.2 V
RF vint s 1g

* comparator and OTA follower gates on V_INT
CL vint 0 50f

* C_OFF edges as the phase logic drives them
VCOFF coff 0 pwl(0 0 300n 0 320n {vdd} {t_coff} {vdd} {t_coff+10n} 0)

* sink ramp up past the high trip, then the source ramp down past the low trip, at the block's own currents
ITEST 0 s pwl(0 0 450n 0 451n {-sink_test} {t_sink_end} {-sink_test} {t_sink_end+1n} 0 {t_source} 0 {t_source+1n} {source_test} {t_source_end} {source_test} {t_source_end+1n} 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vint) v(s) v(vcm) v(coff)
tran 0.1n @tstop@ 0 0.5n
let vint = v(vint)
let lag = v(s) - v(vcm)
let vcm = v(vcm)
wrdata core.txt vint lag vcm
.endc
.end
