cesta_core charge-transfer loop stability, loop broken at X

.param vcm_level={0.5/1.2*vdd}
.param vctl_level={0.7/1.2*vdd}

* extracted core mid-transfer with the reference selected, probe between the core's X pin and the multiplexer
* Neither the integrator nor X has a DC path of its own, so a 1 GH inductor ties X to V_CM/2 below S. It carries M3's 20 uA at DC and is open at the loop's frequencies.
.subckt core_loop VDD VCM_SOURCE VCTL_SOURCE probe_voltage=0 probe_current=0
vsense VDD vdd_loop dc 0

* ladder taps, one per copy
* A tap shared between the probe copies couples them and spoils the double injection.
rcm_tap VCM_SOURCE vcm 20k
ccm_tap vcm 0 4.5p
rctl_tap VCTL_SOURCE vctl 20k
cctl_tap vctl 0 4.5p

* core, released, C_OFF held low by its driver
iopamp vdd_loop ibias_opamp dc 10u
cbias_opamp ibias_opamp 0 0.2p
iota vdd_loop ibias_ota dc 10u
cbias_ota ibias_ota 0 0.2p
xcore vcm vctl s vint x_core coff vdd_loop 0 ibias_opamp ibias_ota vdd_loop 0 cesta_core
rcoff coff 0 1k
* comparator input
ccomparator vint 0 60f

* probe for the double injection
vprobe x x_core dc 0 ac {probe_voltage}
iprobe 0 x dc 0 ac {probe_current}

* reference current in transfer and the wire to the multiplexer
iref vdd_loop s dc 20u
cwire_s s 0 20f

* S3 closed, at the multiplexer's size
xs3 bus vdd_loop s 0 sg13_lv_nmos w=40u l=0.3u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
cbus bus 0 0.5p

* 8 pF reference, selected, drive plate on the bottom
xcref bus ref_a cap_cmim w=73u l=73u
xref_tgn ref_a vdd_loop x 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xref_tgp ref_a 0 x vdd_loop sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xref_short ref_a 0 bus 0 sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 4 pF test capacitor, unselected
xctest bus test_a cap_cmim w=51.6u l=51.6u
xtest_tgn test_a 0 x 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xtest_tgp test_a vdd_loop x vdd_loop sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtest_short test_a 0 bus 0 sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* 16 pF sensor, unselected, so its drive plate floats
* Each pin carries 3 pF of pad, ESD, bond and lead behind 100 ohm of lead.
csensor sensor_a bus 16p
rpin_a sensor_a pin_a 100
cpin_a pin_a 0 3p
rpin_b bus pin_b 100
cpin_b pin_b 0 3p
xsensor_tgn sensor_a 0 x 0 sg13_lv_nmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsensor_tgp sensor_a vdd_loop x vdd_loop sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xsensor_short sensor_a 0 bus 0 sg13_lv_nmos w=10u l=0.3u as=3.4p ad=3.4p ps=20.68u pd=20.68u
cwire_x x 0 30f

* DC path of X
ldc_x x x_dc 1G
vdc_x s x_dc dc {vcm_level/2}
.ends core_loop

vsupply vdd 0 dc {vdd}
vcm_source vcm 0 dc {vcm_level}
vctl_source vctl 0 dc {vctl_level}

* voltage and current copies
xloop_voltage vdd vcm vctl core_loop probe_voltage=1
xloop_current vdd vcm vctl core_loop probe_current=1

.control
set num_threads=1
let failed = 0

* check the operating point
op
let im3 = i(v.xloop_voltage.vdc_x)
let vint = v(xloop_voltage.vint)
let vx = v(xloop_voltage.x)
let offset_mv = (vint - v(vctl))*1e3
let im3_ua = im3*1e6
echo "operating point: M3 $&im3_ua uA, V_INT - V_CTL $&offset_mv mV, X $&vx V"
if abs(im3 - 20e-6) > 1e-6 or abs(vint - v(vctl)) > 0.06 or vx < 0.1 or vx > 0.4
  echo "ERROR: the core is not mid-transfer"
  let failed = 1
end

* sweep both probe copies at once
ac dec 40 100 1G
let freq = real(frequency)
let points = length(freq)

* loop gain from the voltage and current injections
let tv = -v(xloop_voltage.x_core)/v(xloop_voltage.x)
let ia = i(v.xloop_current.vprobe)
let ti = ia/(1 - ia)
let loop = (tv*ti - 1)/(tv + ti + 2)
let gain = db(loop)
let phase = 180/pi*cph(loop)
let peak = vecmax(gain)
if gain[points - 1] >= 0
  echo "ERROR: loop gain is still above unity at the end of the sweep"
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
  echo "ERROR: loop gain never crosses unity, peak $&peak dB"
  let failed = 1
end

if failed > 0
  echo "ERROR: stab_core prints no figures"
  quit 1
end

* figures
let ugf_mhz = ugf/1e6
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm"
.endc

.end
