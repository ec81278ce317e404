comp: comparator hysteresis and delay at 5 mV/ns

.param vcm_level={0.5/1.2*vdd}
vsupply vdd 0 dc {vdd}
vcmc vcmc 0 dc {vcm_level}

* slow triangle for the static trip points, 0.1 mV/ns
* both start after 200 ns at the low level, so the zero start of uic has settled
vslow inp_slow 0 pwl(0 {vcm_level-0.1} 200n {vcm_level-0.1} 2.2u {vcm_level+0.1} 4.2u {vcm_level-0.1})
ibias_slow vdd ibn_slow dc 10u
xslow inp_slow vcmc out_slow ibn_slow 0 vdd vdd 0 cesta_comp
* phase-logic latch input and wire
xload_slow q_slow out_slow en_slow vdd 0 sg13g2_dlhq_1
ven_slow en_slow 0 dc {vdd}

* fast triangle, 5 mV/ns as at the trip in the converter
vfast inp_fast 0 pwl(0 {vcm_level-0.1} 200n {vcm_level-0.1} 240n {vcm_level+0.1} 280n {vcm_level-0.1})
ibias_fast vdd ibn_fast dc 10u
xfast inp_fast vcmc out_fast ibn_fast 0 vdd vdd 0 cesta_comp
xload_fast q_fast out_fast en_fast vdd 0 sg13g2_dlhq_1
ven_fast en_fast 0 dc {vdd}

.control
set num_threads=1
tran 20p 4.2u 0 uic
let supply = v(vdd)[0]
let vcm_level = v(vcmc)[0]
let half = supply/2
meas tran t_up when v(out_slow)=half rise=1 from=200n
meas tran t_down when v(out_slow)=half fall=1 from=2.2u
let trip_up = vcm_level - 0.1 + 0.2*(t_up - 200e-9)/2e-6
let trip_down = vcm_level + 0.1 - 0.2*(t_down - 2.2e-6)/2e-6
let hysteresis_mv = (trip_up - trip_down)*1e3
let center_mv = ((trip_up + trip_down)/2 - vcm_level)*1e3

* time at which the fast ramp crosses each static trip point
let cross_up = 200e-9 + 40e-9*(trip_up - vcm_level + 0.1)/0.2
let cross_down = 240e-9 + 40e-9*(vcm_level + 0.1 - trip_down)/0.2
meas tran f_up when v(out_fast)=half rise=1 from=200n
meas tran f_down when v(out_fast)=half fall=1 from=240n
let delay_rise_ns = (f_up - cross_up)*1e9
let delay_fall_ns = (f_down - cross_down)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
meas tran supply_avg avg i(vsupply) from=300n to=2.1u
let comp_ua = -supply_avg*1e6/2
echo "hysteresis_mv = $&hysteresis_mv"
echo "center_mv = $&center_mv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "supply_ua = $&comp_ua"
.endc
.end
