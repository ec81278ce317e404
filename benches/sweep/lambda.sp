sweep lambda: 5.6 pF sensor joined to the 8 pF reference
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor, sensor joined to the reference
* Sized at ss_cold as in the sweep's convert deck, 8 periods after each select change.
.param c_sensor=5.6p t_ref=4.7u t_sns=9.5u
.param t_join={t_sns + 8 * (0.36u + 29n * c_sensor / 1p)}
.param t_stop={t_join + 8 * (0.36u + 29n * (8p + c_sensor) / 1p)}
.csparam t_stop_value={t_stop}
.csparam nominal_pf={c_sensor / 1p}
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0 {t_join} 0 {t_join+200p} {vdd})
VTST sel_tst_src 0 0

.control
set tstop = "$&t_stop_value"
let sensor_nominal_pf = nominal_pf
.include benches/include/run.sp
.endc
.end
