sweep short: sensor pins shorted together
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor
* Offset and reference are sized as in the sweep's convert deck. The sensor phase lasts 4 us,
* over five of the longest normal periods, so a stopped OSC shows as a long gap without edges.
.param c_sensor=10p t_ref=4.7u t_sns=9.5u
.param t_stop={t_sns + 4u}
.csparam t_stop_value={t_stop}
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0)
VTST sel_tst_src 0 0

* short between the pins, the sensor behind its leads is left in place
RSHORT sns_a sns_b 1

.control
set tstop = "$&t_stop_value"
let sensor_nominal_pf = 0
.include benches/include/run.sp
.endc
.end
