cesta_ota charge-transfer loop stability

.param vcm_level={0.5/1.2*vdd}
.param vctl_level={0.7/1.2*vdd}

* charge-transfer loop mid-transfer, probe between the integrator output and the OTA input
* Neither the integrator nor X has a DC path of its own, so a 1 GH inductor ties X to V_CM/2 below S. It carries M3's 20 uA at DC and is open at the loop's frequencies.
.subckt transfer_loop VDD VCM_SOURCE VCTL_SOURCE ref_select=0 probe_voltage=0 probe_current=0
vsense VDD vdd_loop dc 0

* ladder taps, one per copy
* A tap shared between the probe copies couples them and spoils the double injection.
rcm_tap VCM_SOURCE vcm 20k
ccm_tap vcm 0 4.5p
rctl_tap VCTL_SOURCE vctl 20k
cctl_tap vctl 0 4.5p

* integrator
iopamp vdd_loop ibias_opamp dc 10u
cbias_opamp ibias_opamp 0 0.2p
xopamp vcm s a ibias_opamp vdd_loop 0 cesta_opamp
xcint1 a s cap_cmim w=25.8u l=25.8u
xcint2 a s cap_cmim w=25.8u l=25.8u
xcint3 a s cap_cmim w=25.8u l=25.8u
xcint4 a s cap_cmim w=25.8u l=25.8u
xcint5 a s cap_cmim w=25.8u l=25.8u
xcint6 a s cap_cmim w=25.8u l=25.8u
xcint7 a s cap_cmim w=25.8u l=25.8u
xcint8 a s cap_cmim w=25.8u l=25.8u
* comparator input and wire estimate
ccomparator a 0 60f

* probe for the double injection
vprobe b a dc 0 ac {probe_voltage}
iprobe 0 b dc 0 ac {probe_current}

* C_OFF held low in transfer, driver output estimate
xcoff s coff cap_cmim w=25.8u l=25.8u
rcoff coff 0 1k
cwire_s s 0 20f

* reference current in transfer
iref vdd_loop s dc 20u

* S3 closed, at the multiplexer's size
xs3 bus vdd_loop s 0 sg13_lv_nmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
cbus bus 0 0.5p

* 8 pF reference, selected by ref_select, drive plate on the bottom
xcref bus ref_a cap_cmim w=73u l=73u
vref_n ref_gate_n 0 {ref_select*vdd}
vref_p ref_gate_p 0 {(1-ref_select)*vdd}
xref_tgn ref_a ref_gate_n x 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xref_tgp ref_a ref_gate_p x vdd_loop sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xref_short ref_a 0 bus 0 sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 4 pF test capacitor, unselected
xctest bus test_a cap_cmim w=51.6u l=51.6u
xtest_tgn test_a 0 x 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtest_tgp test_a vdd_loop x vdd_loop sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtest_short test_a 0 bus 0 sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 16 pF sensor on the pins, unselected, so its drive plate floats
csensor lead_a lead_b 16p
* sensor behind 100 ohm leads, 3 pF pads on both pins
rlead_a sensor_a lead_a 100
cpad_a sensor_a 0 3p
rlead_b bus lead_b 100
cpad_b bus 0 3p
xsensor_tgn sensor_a 0 x 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsensor_tgp sensor_a vdd_loop x vdd_loop sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsensor_short sensor_a 0 bus 0 sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
cwire_x x 0 30f

* control OTA, released
iota vdd_loop ibias_ota dc 10u
cbias_ota ibias_ota 0 0.2p
xota b vctl x vdd_loop 0 ibias_ota vdd_loop 0 cesta_ota

* DC path of X
ldc_x x x_dc 1G
vdc_x s x_dc dc {vcm_level/2}
.ends transfer_loop

vsupply vdd 0 dc {vdd}
vcm_source vcm 0 dc {vcm_level}
vctl_source vctl 0 dc {vctl_level}

* reference phase with the sensor unselected, and the offset phase
xref16_voltage vdd vcm vctl transfer_loop ref_select=1 probe_voltage=1
xref16_current vdd vcm vctl transfer_loop ref_select=1 probe_current=1
xoffset_voltage vdd vcm vctl transfer_loop ref_select=0 probe_voltage=1
xoffset_current vdd vcm vctl transfer_loop ref_select=0 probe_current=1

* OTA alone, V_INT 40 mV above V_CTL, X at V_CM
vabove vint_high vctl dc 40m
iota_off vdd ibias_off dc 10u
xota_off vint_high vctl x_off vdd 0 ibias_off vdd 0 cesta_ota
vx_off x_off 0 dc {vcm_level}

.control
set num_threads=1
set configurations = ( ref16 offset )
let failed = 0

* check the operating point of each loop
op
foreach config $configurations
  let im3 = i(v.x{$config}_voltage.vdc_x)
  let vint = v(x{$config}_voltage.a)
  let vx = v(x{$config}_voltage.x)
  let offset_mv = (vint - v(vctl))*1e3
  let im3_ua = im3*1e6
  echo "operating point $config: M3 $&im3_ua uA, V_INT - V_CTL $&offset_mv mV, X $&vx V"
  if abs(im3 - 20e-6) > 1e-6 or abs(vint - v(vctl)) > 0.06 or vx < 0.1 or vx > 0.4
    echo "ERROR: $config operating point is not mid-transfer"
    let failed = 1
  end
end

* DR5 figures
let m3_off = -i(vx_off)*1e6
let headroom = v(vdd) - max(v(xota_off.tail_int), v(xota_off.tail_ctl))
let gate_off = v(xota_off.gate)
echo "V_INT 40 mV above V_CTL: M3 $&m3_off uA, gate $&gate_off V"
set m3_figure = "$&m3_off"
set headroom_figure = "$&headroom"
if m3_off < -1 or headroom <= 0
  echo "ERROR: OTA off state is not plausible"
  let failed = 1
end

* sweep both probe runs at once
ac dec 40 100 1G
let freq = real(frequency)
let points = length(freq)
let pm_lowest = 1e9

foreach config $configurations
  echo "loop gain: $config"

  * loop gain from the voltage and current injections
  let tv = -v(x{$config}_voltage.a)/v(x{$config}_voltage.b)
  let ia = i(v.x{$config}_current.vprobe)
  let ti = ia/(1 - ia)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  let peak = vecmax(gain)
  if gain[points - 1] >= 0
    echo "ERROR: $config loop gain is still above unity at the end of the sweep"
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
    echo "$config loop gain stays below unity over the sweep, peak $&peak dB, margin taken as 180 deg"
  end
  let pm_{$config} = pm
  let ugf_{$config} = ugf/1e6
  if pm < pm_lowest
    let pm_lowest = pm
  end
end

* the reference phase must cross over
if ugf_ref16 <= 0
  echo "ERROR: ref16 loop gain never crosses unity"
  let failed = 1
end

if failed > 0
  echo "ERROR: stab_ctl prints no figures"
  quit 1
end

* figures
foreach config $configurations
  let value = pm_{$config}
  echo "pm_{$config}_deg = $&value"
  let value = ugf_{$config}
  echo "ugf_{$config}_mhz = $&value"
end
echo "m3_off_ua = $m3_figure"
echo "ota_tail_headroom_v = $headroom_figure"
echo "pm_deg = $&pm_lowest"
.endc

.end
