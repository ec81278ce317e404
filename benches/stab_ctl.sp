cesta charge-transfer loop stability at every selection

.param vcm_level={0.5/1.2*vdd}
.param vctl_level={0.7/1.2*vdd}
.param r_limit=500

* converter held mid-transfer, probe between the core's X pin and the multiplexer's
* Neither the integrator nor X has a DC path of its own, so a 1 GH inductor ties X to V_CM/2 below
* S. It carries M3's current at DC and is open at the loop's frequencies.
.subckt transfer_loop VDD sel_sns=0 sel_ref=0 sel_tst=0 c_sensor=16p r_lead=100 probe_voltage=0 probe_current=0

* bench reference current, as in the harness
iref_bench 0 iref dc 20u
rref iref 0 1meg
cref iref 0 1p

* bias, source and comparator
xbias iref vcm vctl vcmc vrst vrst vpre ib_opa ib_ota ib_cmp ib_src 0 VDD VDD 0 cesta_bias
xiref s ib_src s3 s3b rst rstb VDD 0 cesta_iref
xcmp vint vcmc cmp ib_cmp 0 VDD VDD 0 cesta_comp

* core, released
xcore vcm vctl s vint x_core coff VDD 0 ib_opa ib_ota 0 VDD VDD 0 cesta_core

* C_OFF held low by the phase logic's two pull-downs
xrcoff coff 0 0 rppd w=0.5u l=35u b=0
xrcofff coff cofff 0 rppd w=0.5u l=10u b=0
xmcoff cofff VDD 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transfer state of the selects and switches
vsel_sns sel_sns 0 dc {sel_sns*vdd}
vsel_ref sel_ref 0 dc {sel_ref*vdd}
vsel_tst sel_tst 0 dc {sel_tst*vdd}
vs3 s3 0 dc {vdd}
vs3b s3b 0 dc 0
vrst rst 0 dc 0
vrstb rstb 0 dc {vdd}
vs2 s2 0 dc 0
vpre pre 0 dc 0

* multiplexer and on-chip capacitors, the bus is the sensor's pickup pin
xmux sel_sns sel_ref sel_tst s3 rst s2 pre x sns_b s vrst vpre sns_a ref_a tst_a 0 VDD 0 cesta_mux
xcaps ref_a tst_a sns_b 0 cesta_caps

* sensor behind its leads, pad, ESD and bond on each pin
cpad_a sns_a 0 3p
rlead_a sns_a plate_a {r_lead}
csensor plate_a plate_b {c_sensor}
rlead_b plate_b sns_b {r_lead}
cpad_b sns_b 0 3p

* probe for the double injection
vprobe x x_core dc 0 ac {probe_voltage}
iprobe 0 x dc 0 ac {probe_current}

* DC path of X
ldc_x x x_dc 1G
vdc_x s x_dc dc {vcm_level/2}
.ends transfer_loop

vsupply vdd 0 dc {vdd}

* every selection of a frame and of the lambda measurement, with 100 ohm and limit leads
* An unselected sensor stays on the pins at 16 pF.
xoffset_r100_voltage vdd transfer_loop probe_voltage=1
xoffset_r100_current vdd transfer_loop probe_current=1
xoffset_rlimit_voltage vdd transfer_loop r_lead={r_limit} probe_voltage=1
xoffset_rlimit_current vdd transfer_loop r_lead={r_limit} probe_current=1
xreference_r100_voltage vdd transfer_loop sel_ref=1 probe_voltage=1
xreference_r100_current vdd transfer_loop sel_ref=1 probe_current=1
xreference_rlimit_voltage vdd transfer_loop sel_ref=1 r_lead={r_limit} probe_voltage=1
xreference_rlimit_current vdd transfer_loop sel_ref=1 r_lead={r_limit} probe_current=1
xtest_r100_voltage vdd transfer_loop sel_tst=1 probe_voltage=1
xtest_r100_current vdd transfer_loop sel_tst=1 probe_current=1
xtest_rlimit_voltage vdd transfer_loop sel_tst=1 r_lead={r_limit} probe_voltage=1
xtest_rlimit_current vdd transfer_loop sel_tst=1 r_lead={r_limit} probe_current=1
xreference_test_r100_voltage vdd transfer_loop sel_ref=1 sel_tst=1 probe_voltage=1
xreference_test_r100_current vdd transfer_loop sel_ref=1 sel_tst=1 probe_current=1
xreference_test_rlimit_voltage vdd transfer_loop sel_ref=1 sel_tst=1 r_lead={r_limit} probe_voltage=1
xreference_test_rlimit_current vdd transfer_loop sel_ref=1 sel_tst=1 r_lead={r_limit} probe_current=1
xsensor1_r100_voltage vdd transfer_loop sel_sns=1 c_sensor=1p probe_voltage=1
xsensor1_r100_current vdd transfer_loop sel_sns=1 c_sensor=1p probe_current=1
xsensor1_rlimit_voltage vdd transfer_loop sel_sns=1 c_sensor=1p r_lead={r_limit} probe_voltage=1
xsensor1_rlimit_current vdd transfer_loop sel_sns=1 c_sensor=1p r_lead={r_limit} probe_current=1
xsensor8_r100_voltage vdd transfer_loop sel_sns=1 c_sensor=8p probe_voltage=1
xsensor8_r100_current vdd transfer_loop sel_sns=1 c_sensor=8p probe_current=1
xsensor8_rlimit_voltage vdd transfer_loop sel_sns=1 c_sensor=8p r_lead={r_limit} probe_voltage=1
xsensor8_rlimit_current vdd transfer_loop sel_sns=1 c_sensor=8p r_lead={r_limit} probe_current=1
xsensor16_r100_voltage vdd transfer_loop sel_sns=1 probe_voltage=1
xsensor16_r100_current vdd transfer_loop sel_sns=1 probe_current=1
xsensor16_rlimit_voltage vdd transfer_loop sel_sns=1 r_lead={r_limit} probe_voltage=1
xsensor16_rlimit_current vdd transfer_loop sel_sns=1 r_lead={r_limit} probe_current=1
xsensor8_reference_r100_voltage vdd transfer_loop sel_sns=1 sel_ref=1 c_sensor=8p probe_voltage=1
xsensor8_reference_r100_current vdd transfer_loop sel_sns=1 sel_ref=1 c_sensor=8p probe_current=1
xsensor8_reference_rlimit_voltage vdd transfer_loop sel_sns=1 sel_ref=1 c_sensor=8p r_lead={r_limit} probe_voltage=1
xsensor8_reference_rlimit_current vdd transfer_loop sel_sns=1 sel_ref=1 c_sensor=8p r_lead={r_limit} probe_current=1
xsensor16_reference_r100_voltage vdd transfer_loop sel_sns=1 sel_ref=1 probe_voltage=1
xsensor16_reference_r100_current vdd transfer_loop sel_sns=1 sel_ref=1 probe_current=1
xsensor16_reference_rlimit_voltage vdd transfer_loop sel_sns=1 sel_ref=1 r_lead={r_limit} probe_voltage=1
xsensor16_reference_rlimit_current vdd transfer_loop sel_sns=1 sel_ref=1 r_lead={r_limit} probe_current=1

* OTA alone, V_INT 40 mV above V_CTL, X at V_CM
vctl_off vctl_off 0 dc {vctl_level}
vabove vint_high vctl_off dc 40m
iota_off vdd ibias_off dc 10u
xota_off vint_high vctl_off x_off vdd 0 ibias_off 0 vdd 0 cesta_ota
vx_off x_off 0 dc {vcm_level}

.control
set num_threads=1
set cases = ( offset_r100 offset_rlimit reference_r100 reference_rlimit test_r100 test_rlimit reference_test_r100 reference_test_rlimit sensor1_r100 sensor1_rlimit sensor8_r100 sensor8_rlimit sensor16_r100 sensor16_rlimit sensor8_reference_r100 sensor8_reference_rlimit sensor16_reference_r100 sensor16_reference_rlimit )

* save only what the checks and the loop gain read
* Every vector lookup searches the whole plot, so a full save of every copy makes the sweep slow.
foreach case $cases
  foreach probe voltage current
    save v(x{$case}_{$probe}.x_core) v(x{$case}_{$probe}.x) v(x{$case}_{$probe}.vint) v(x{$case}_{$probe}.vctl)
    save v.x{$case}_{$probe}.vdc_x#branch v.x{$case}_{$probe}.vprobe#branch
  end
end
save vx_off#branch v(vdd) v(xota_off.tail_int) v(xota_off.tail_ctl) v(xota_off.gate)

* sweep every copy at once, keeping the operating point for the checks
option keepopinfo
ac dec 40 100 1G
set sweep_plot = $curplot
setplot op1

* check the operating point of every copy
foreach case $cases
  foreach probe voltage current
    let im3 = i(v.x{$case}_{$probe}.vdc_x)
    let vint = v(x{$case}_{$probe}.vint)
    let vctl = v(x{$case}_{$probe}.vctl)
    let vx = v(x{$case}_{$probe}.x)
    let offset_mv = (vint - vctl)*1e3
    let im3_ua = im3*1e6
    if abs(im3 - 20e-6) > 4e-6 or abs(vint - vctl) > 0.06 or vx < 0.1 or vx > 0.4
      echo "ERROR: $case $probe copy is not mid-transfer: M3 $&im3_ua uA, V_INT - V_CTL $&offset_mv mV, X $&vx V"
      set failed
    end
  end
  echo "operating point $case: M3 $&im3_ua uA, V_INT - V_CTL $&offset_mv mV, X $&vx V"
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
  set failed
end

* loop gain of every case
setplot $sweep_plot
let freq = real(frequency)
let points = length(freq)
let pm_lowest = 1e9
set worst = none

* Only the offset phase, with nothing on X, may stay below unity.
foreach case $cases
  let crosses_{$case} = 1
end
let crosses_offset_r100 = 0
let crosses_offset_rlimit = 0

foreach case $cases
  * loop gain from the voltage and current injections
  let tv = -v(x{$case}_voltage.x_core)/v(x{$case}_voltage.x)
  let ia = i(v.x{$case}_current.vprobe)
  let ti = ia/(1 - ia)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  let peak = vecmax(gain)
  if gain[points - 1] >= 0
    echo "ERROR: $case loop gain is still above unity at the end of the sweep"
    set failed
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

  let crosses = crosses_{$case}
  if ugf < 100e3
    if crosses > 0
      echo "ERROR: $case loop gain never crosses unity above 100 kHz"
      set failed
    else
      echo "$case loop gain has no crossover above 100 kHz, peak $&peak dB"
    end
  end
  let pm_{$case} = pm
  let ugf_{$case} = ugf/1e6
  if pm < pm_lowest
    let pm_lowest = pm
    set worst = $case
  end
end

if $?failed
  echo "ERROR: stab_ctl prints no figures"
  quit 1
end

* figures
foreach case $cases
  let value = pm_{$case}
  echo "pm_{$case}_deg = $&value"
  let value = ugf_{$case}
  echo "ugf_{$case}_mhz = $&value"
end
echo "m3_off_ua = $m3_figure"
echo "ota_tail_headroom_v = $headroom_figure"
echo "lowest margin in case $worst"
echo "pm_deg = $&pm_lowest"
.endc

.end
