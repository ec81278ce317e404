* whole converter with the sensor selected from the start

VDD vdd 0 pwl(0 0 100n {vdd})
VSNS sel_sns_src 0 pwl(0 0 100n {vdd})
VREF sel_ref_src 0 0
VTST sel_tst_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc)
* Start from zero with uic, because the oscillator has no operating point.
tran 0.1n @tstop@ 0 0.5n uic
let osc = v(osc)
wrdata period.txt osc
.endc
.end
