startup: supply ramp to the end of the fourth period
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
VDD vdd 0 pwl(0 0 1u {vdd})

* 1 us supply ramp from zero in the offset phase
.param c_sensor=12p
VSNS sel_sns_src 0 0
VREF sel_ref_src 0 0
VTST sel_tst_src 0 0

.control
set tstop=5.2u
let sensor_nominal_pf = 12
.include benches/include/run.sp
.endc
.end
