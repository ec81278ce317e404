sweep convert: one sensor value read by the three-signal method
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor
* Each phase holds at ss_cold its start-up or first partial period, two skipped and four
* measured periods, and one period to spare: eight periods of 0.36 us plus 29 ns/pF, which
* lies 1.5 to 5% above the ss_cold periods (348 ns, 583 ns at the 8.8 pF reference, 721 ns at
* 14 pF). The sensor phase follows c_sensor.
.param c_sensor=10p t_ref=4.7u t_sns=9.5u
.param t_stop={t_sns + 8 * (0.36u + 29n * c_sensor / 1p)}
.csparam t_stop_value={t_stop}
.csparam nominal_pf={c_sensor / 1p}
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0)
VTST sel_tst_src 0 0

.control
set tstop = "$&t_stop_value"
let sensor_nominal_pf = nominal_pf
.include benches/include/run.sp
.endc
.end
