ratio: 2 pF sensor against the on-chip reference
.include cells/cesta_top.spice
.include benches/include/harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor, sized from ss_cold with start-up and 20% margin
.param c_sensor=2p t_ref=4.0u t_sns=8.7u
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0)
VTST sel_tst_src 0 0

.control
set tstop=11.9u
let sensor_nominal_pf = 2
.include benches/include/run.sp
.endc
.end
