lambda: four-measurement nonlinearity with two 8 pF capacitors
.include cells/cesta_top.spice
.include benches/include/harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor, reference joined to the sensor. The offset phase covers start-up
* and the settling after it at ff_hot; each later phase holds, at ss_cold, the two skipped and
* the two measured periods with one period to spare.
.param c_sensor=8p t_ref=4.0u t_sns=7.4u t_join=10.8u
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0 {t_join} 0 {t_join+200p} {vdd})
VTST sel_tst_src 0 0

.control
set tstop=15.5u
let sensor_nominal_pf = 8
.include benches/include/run.sp
.endc
.end
