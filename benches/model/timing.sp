* comparator trips, phase logic and current steering on a V_INT ramp pair

VDD vdd 0 pwl(0 0 100n {vdd})
VBENCH vbench 0 2.5
IREF vbench iref 20u
RREF iref 0 1meg
CREF iref 0 1p
XB iref vcm vctl vcmc vrst vrst vpre ibo ibt ibc ibs 0 vdd vdd 0 cesta_bias
VLO ibo 0 0.6
VLT ibt 0 0.6

* comparator, phase logic and switched currents as in cesta_top
XCMP vint vcmc cmp ibc 0 vdd vdd 0 cesta_comp
XPH cmp s3 s3b rst rstb s2 pre rel relb coff osc vdd down downb vdd 0 cesta_phase
XIREF s ibs s3 s3b rst rstb vdd 0 cesta_iref
COSC osc 0 20f

* multiplexer driver inputs and the M3 gate switches as loads
* The multiplexer itself is left out, because S3 would share the bus charge with the held
* summing node and that charge is a term of its own in the model.
CLS3 s3 0 5f
CLRST rst 0 5f
CLS2 s2 0 5f
CLPRE pre 0 15f
CLREL rel 0 30f
CLRELB relb 0 10f

* C_OFF load, one 1 pF unit to the summing node
XCOF shold coff cap_cmim w=25.8u l=25.8u

* summing node held at V_CM, its current read through VS
ES shold 0 vcm 0 1
VS shold s 0

* V_INT ramps at the converter's slopes, stepped by C_OFF after each trip
VINT vint 0 pwl(0 {vlow} 500n {vlow} {t1} {vtop} {t1+20n} {vhigh} {t2} {vhigh} {t3} {vbottom} {t3+20n} {vlow} {t4} {vlow} {t5} {vtop} {t5+20n} {vhigh} {t6} {vhigh} {t7} {vbottom} {t7+20n} {vlow})

.control
set num_threads=1
* Start from zero with uic, because the operating point of the latch and the blanking
* delay failed at ss_cold.
set wr_singlescale
set wr_vecnames
save v(vint) v(cmp) v(vcmc) i(vs) v(s3) v(rst)
tran 0.05n @tstop@ 0 0.2n uic
let vint = v(vint)
let cmp = v(cmp)
let vcmc = v(vcmc)
let source = -i(vs)
let s3 = v(s3)
let rst = v(rst)
wrdata timing.txt vint cmp vcmc source s3 rst
.endc
.end
