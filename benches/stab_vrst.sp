cesta_bias VRST buffer stability in reset, loop broken at its feedback input

.param vcm_level={0.5/1.2*vdd}

* buffer in reset, probe between VRST at the multiplexer and the amplifier's VRST_SENSE input
.subckt vrst_loop VDD sel_sns=0 sel_ref=0 sel_tst=0 c_sensor=16p precharge=0 probe_voltage=0 probe_current=0

* reference current through the harness's source impedance, one per copy
vbench vbench 0 2.5
iref vbench iref_pin 20u
rref iref_pin 0 1meg
cref iref_pin 0 1p

* bias cell, block bias outputs into diode-level loads
xbias iref_pin vcm vctl vcmc vrst vrst_sense vpre ib_opa ib_ota ib_cmp ib_src 0 VDD VDD 0 cesta_bias
vload_opa ib_opa 0 0.6
vload_ota ib_ota 0 0.6
vload_cmp ib_cmp 0 0.6
vload_src ib_src 0 0.6

* probe for the double injection
vprobe vrst_sense vrst dc 0 ac {probe_voltage}
iprobe 0 vrst_sense dc 0 ac {probe_current}

* multiplexer held in reset: the plate shorts closed, S3 open, S2 closed or the bus on VPRE
xmux sel_sns sel_ref sel_tst s3 rst s2 pre x bus s vrst vpre sns_a ref_a tst_a 0 VDD 0 cesta_mux
xcaps ref_a tst_a bus 0 cesta_caps
vphase_s3 s3 0 0
vphase_rst rst 0 {vdd}
vphase_s2 s2 0 {(1 - precharge)*vdd}
vphase_pre pre 0 {precharge*vdd}

* selects through 1 kohm as the harness drives them
vsel_sns sel_sns_src 0 {sel_sns*vdd}
rsel_sns sel_sns_src sel_sns 1k
vsel_ref sel_ref_src 0 {sel_ref*vdd}
rsel_ref sel_ref_src sel_ref 1k
vsel_tst sel_tst_src 0 {sel_tst*vdd}
rsel_tst sel_tst_src sel_tst 1k

* sensor behind its leads, 3 pF pads on both pins
cpad_a sns_a 0 3p
rlead_a sns_a lead_a 100
csensor lead_a lead_b {c_sensor}
rlead_b lead_b bus 100
cpad_b bus 0 3p

* S held at V_CM by the integrator, X loaded by M3's drain and its wire
vhold_s s 0 {vcm_level}
cdrain_x x 0 0.1p
.ends vrst_loop

vsupply vdd 0 dc {vdd}

* voltage and current copies of each selection
* The cases without the sensor selected keep a 16 pF sensor on the pins. In the first 80 ns of
* reset the bus is on VPRE and VRST carries only its own decoupling.
xprecharge_v vdd vrst_loop sel_ref=1 precharge=1 probe_voltage=1
xprecharge_i vdd vrst_loop sel_ref=1 precharge=1 probe_current=1
xoffset_v vdd vrst_loop probe_voltage=1
xoffset_i vdd vrst_loop probe_current=1
xreference_v vdd vrst_loop sel_ref=1 probe_voltage=1
xreference_i vdd vrst_loop sel_ref=1 probe_current=1
xtest_v vdd vrst_loop sel_tst=1 probe_voltage=1
xtest_i vdd vrst_loop sel_tst=1 probe_current=1
xreference_test_v vdd vrst_loop sel_ref=1 sel_tst=1 probe_voltage=1
xreference_test_i vdd vrst_loop sel_ref=1 sel_tst=1 probe_current=1
xsensor_1p_v vdd vrst_loop sel_sns=1 c_sensor=1p probe_voltage=1
xsensor_1p_i vdd vrst_loop sel_sns=1 c_sensor=1p probe_current=1
xsensor_8p_v vdd vrst_loop sel_sns=1 c_sensor=8p probe_voltage=1
xsensor_8p_i vdd vrst_loop sel_sns=1 c_sensor=8p probe_current=1
xsensor_16p_v vdd vrst_loop sel_sns=1 c_sensor=16p probe_voltage=1
xsensor_16p_i vdd vrst_loop sel_sns=1 c_sensor=16p probe_current=1
xsensor_8p_reference_v vdd vrst_loop sel_sns=1 sel_ref=1 c_sensor=8p probe_voltage=1
xsensor_8p_reference_i vdd vrst_loop sel_sns=1 sel_ref=1 c_sensor=8p probe_current=1
xsensor_16p_reference_v vdd vrst_loop sel_sns=1 sel_ref=1 c_sensor=16p probe_voltage=1
xsensor_16p_reference_i vdd vrst_loop sel_sns=1 sel_ref=1 c_sensor=16p probe_current=1

.control
set num_threads=1
let failed = 0
set reset_cases = ( offset reference test reference_test sensor_1p sensor_8p sensor_16p sensor_8p_reference sensor_16p_reference )
set cases = ( precharge offset reference test reference_test sensor_1p sensor_8p sensor_16p sensor_8p_reference sensor_16p_reference )

* check the operating point of every copy
op
let above_mv = (v(xprecharge_v.vrst) - v(xprecharge_v.vcm))*1e3
let bus_mv = (v(xprecharge_v.bus) - v(xprecharge_v.vrst))*1e3
echo "operating point precharge: VRST - V_CM $&above_mv mV, bus - VRST $&bus_mv mV"
if abs(above_mv) > 30 or abs(v(xprecharge_v.bus) - v(xprecharge_v.vpre)) > 0.005
  echo "ERROR: precharge does not hold the bus on VPRE with VRST near V_CM"
  let failed = 1
end
foreach case $reset_cases
  let above_mv = (v(x{$case}_v.vrst) - v(x{$case}_v.vcm))*1e3
  let vrst = v(x{$case}_v.vrst)
  let bus = v(x{$case}_v.bus)
  echo "operating point $case: VRST $&vrst V, VRST - V_CM $&above_mv mV, bus $&bus V"
  if abs(above_mv) > 30 or abs(bus - vrst) > 0.005
    echo "ERROR: $case is not in reset with VRST near V_CM"
    let failed = 1
  end
end

* sweep every copy at once
ac dec 40 10 1G
let freq = real(frequency)
let points = length(freq)
let pm_deg = 180
set worst = none

foreach case $cases
  * loop gain from the voltage and current injections
  let tv = -v(x{$case}_v.vrst)/v(x{$case}_v.vrst_sense)
  let ia = i(v.x{$case}_i.vprobe)
  let ti = ia/(1 - ia)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  let peak = vecmax(gain)
  if gain[points - 1] >= 0
    echo "ERROR: $case loop gain is still above unity at the end of the sweep"
    let failed = 1
  end

  * margin at every unity crossing, keep the lowest and the highest crossover
  let pm = 180
  let ugf = 0
  let k = 0
  while k < points - 1
    if (gain[k] >= 0 and gain[k + 1] < 0) or (gain[k] < 0 and gain[k + 1] >= 0)
      let share = gain[k]/(gain[k] - gain[k + 1])
      let crossing = 10^(log10(freq[k]) + share*(log10(freq[k + 1]) - log10(freq[k])))
      let margin = 180 + phase[k] + share*(phase[k + 1] - phase[k])
      if margin < pm
        let pm = margin
      end
      if crossing > ugf
        let ugf = crossing
      end
    end
    let k = k + 1
  end
  if ugf <= 0
    echo "ERROR: $case loop gain never crosses unity, peak $&peak dB"
    let failed = 1
  end

  * figures of this case
  let ugf_mhz = ugf/1e6
  echo "pm_{$case}_deg = $&pm"
  echo "ugf_{$case}_mhz = $&ugf_mhz"
  if pm < pm_deg
    let pm_deg = pm
    set worst = $case
  end
end

if failed > 0
  echo "ERROR: stab_vrst prints no smallest margin"
  quit 1
end

* smallest margin over the cases
echo "smallest margin in case $worst"
echo "pm_deg = $&pm_deg"
.endc

.end
