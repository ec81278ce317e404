sweep open: nothing between the sensor leads
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor
* Sized at ss_cold as in the sweep's convert deck. The sensor capacitor is zero, so only the
* pads and leads hang on the pins.
.param c_sensor=0 t_ref=4.7u t_sns=9.5u
.param t_stop={t_sns + 8 * 0.36u}
.csparam t_stop_value={t_stop}
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0)
VTST sel_tst_src 0 0

.control
set tstop = "$&t_stop_value"
let sensor_nominal_pf = 0
.include benches/include/run.sp
.endc
.end
