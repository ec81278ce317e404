lambda: four-measurement nonlinearity with two 8 pF capacitors
.include cells/cesta_top.spice
.include benches/include/harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor, reference joined to the sensor
.param c_sensor=8p t_ref=4.0u t_sns=8.7u t_join=13.4u
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0 {t_join} 0 {t_join+200p} {vdd})
VTST sel_tst_src 0 0

.control
set tstop=20.0u
let sensor_nominal_pf = 8
.include benches/include/run.sp
.endc
.end
