testmode: 4 pF test capacitor against the 8 pF reference
.include cells/cesta_top.spice
.include benches/include/harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, test, with a 12 pF sensor left on the pins
.param c_sensor=12p t_ref=4.0u t_tst=8.7u
VSNS sel_sns_src 0 0
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_tst} {vdd} {t_tst+200p} 0)
VTST sel_tst_src 0 pwl(0 0 {t_tst} 0 {t_tst+200p} {vdd})

.control
set tstop=12.5u
let sensor_nominal_pf = 12
.include benches/include/run.sp
.endc
.end
