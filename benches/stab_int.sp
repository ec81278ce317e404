cesta_opamp integrator loop stability at every selection

.param vcm_level={0.5/1.2*vdd}
.param vctl_level={0.7/1.2*vdd}
.param r_limit=500

* integrator around one op-amp with a loop probe at its output, S loaded by the multiplexer
* The 1 GH inductor closes the loop at DC only, because C_INT leaves the integrator with no DC
* feedback. In transfer V_INT then sits at V_CM, 0.2 V below V_CTL, so the OTA holds M3 fully on
* as in the transfer tail.
.subckt integrator_loop VDD VCM VCTL VRST VPRE transfer=1 sel_sns=0 sel_ref=0 sel_tst=0 c_sensor=16p r_lead=100 probe_voltage=0 probe_current=0

* bench bias currents and the ladder tap estimate
ibias_opa VDD ib_opa dc 10u
cbias_opa ib_opa 0 0.2p
ibias_ota VDD ib_ota dc 10u
cbias_ota ib_ota 0 0.2p
ibias_src VDD ib_src dc 10u
rtap VCM inp 10k

* op-amp through vsense, and C_INT, eight 1 pF units
vsense VDD vdd_amp dc 0
xamp inp s a ib_opa 0 vdd_amp vdd_amp 0 cesta_opamp
xcint1 b s cap_cmim w=25.8u l=25.8u
xcint2 b s cap_cmim w=25.8u l=25.8u
xcint3 b s cap_cmim w=25.8u l=25.8u
xcint4 b s cap_cmim w=25.8u l=25.8u
xcint5 b s cap_cmim w=25.8u l=25.8u
xcint6 b s cap_cmim w=25.8u l=25.8u
xcint7 b s cap_cmim w=25.8u l=25.8u
xcint8 b s cap_cmim w=25.8u l=25.8u
ldc b s 1G

* double-injection probe
vprobe b a dc 0 ac {probe_voltage}
iprobe 0 b dc 0 ac {probe_current}

* wiring of the drawn core on S and V_INT, from its extraction, and the comparator input
cwire_s s 0 115f
cwire_vint b 0 121f
ccomparator b 0 60f

* C_OFF and the phase logic's drive
* Reset holds it high through about 18 kohm. Transfer adds the pull-down of about 6 kohm.
xcoff s coff cap_cmim w=25.8u l=25.8u
xrcoff coff coffd 0 rppd w=0.5u l=35u b=0
vcoffd coffd 0 dc {(1-transfer)*vdd}
xrcofff coff cofff 0 rppd w=0.5u l=10u b=0
xmcoff cofff coffo 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcoffo coffo 0 dc {transfer*vdd}

* switched source and sink
xiref s ib_src s3 s3b rst rstb VDD 0 cesta_iref

* control OTA and M3 on V_INT, released in transfer and clamped in reset
xota b VCTL x rel relb ib_ota 0 VDD 0 cesta_ota

* phase state: transfer is S3 closed, reset is the shorts and S2 closed after the precharge
vsel_sns sel_sns 0 dc {sel_sns*vdd}
vsel_ref sel_ref 0 dc {sel_ref*vdd}
vsel_tst sel_tst 0 dc {sel_tst*vdd}
vs3 s3 0 dc {transfer*vdd}
vs3b s3b 0 dc {(1-transfer)*vdd}
vrst rst 0 dc {(1-transfer)*vdd}
vrstb rstb 0 dc {transfer*vdd}
vs2 s2 0 dc {(1-transfer)*vdd}
vpre pre 0 dc 0
vrel rel 0 dc {transfer*vdd}
vrelb relb 0 dc {(1-transfer)*vdd}

* multiplexer and on-chip capacitors, the bus is the sensor's pickup pin
xmux sel_sns sel_ref sel_tst s3 rst s2 pre x sns_b s VRST VPRE sns_a ref_a tst_a 0 VDD 0 cesta_mux
xcaps ref_a tst_a sns_b 0 cesta_caps

* sensor behind its leads, pad, ESD and bond on each pin
cpad_a sns_a 0 3p
rlead_a sns_a plate_a {r_lead}
csensor plate_a plate_b {c_sensor}
rlead_b plate_b sns_b {r_lead}
cpad_b sns_b 0 3p
.ends integrator_loop

vsupply vdd 0 dc {vdd}
vcm vcm 0 dc {vcm_level}
vctl vctl 0 dc {vctl_level}
vrst vrst 0 dc {vcm_level}
vpre vpre 0 dc {vcm_level}

* transfer tail at every selection, with 100 ohm and limit leads
* An unselected sensor stays on the pins at 16 pF, and the offset phase is also run with 1 pF,
* which leaves S its smallest load.
xtail_offset_r100_voltage vdd vcm vctl vrst vpre integrator_loop probe_voltage=1
xtail_offset_r100_current vdd vcm vctl vrst vpre integrator_loop probe_current=1
xtail_offset_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop r_lead={r_limit} probe_voltage=1
xtail_offset_rlimit_current vdd vcm vctl vrst vpre integrator_loop r_lead={r_limit} probe_current=1
xtail_offset_pins1_r100_voltage vdd vcm vctl vrst vpre integrator_loop c_sensor=1p probe_voltage=1
xtail_offset_pins1_r100_current vdd vcm vctl vrst vpre integrator_loop c_sensor=1p probe_current=1
xtail_offset_pins1_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop c_sensor=1p r_lead={r_limit} probe_voltage=1
xtail_offset_pins1_rlimit_current vdd vcm vctl vrst vpre integrator_loop c_sensor=1p r_lead={r_limit} probe_current=1
xtail_reference_r100_voltage vdd vcm vctl vrst vpre integrator_loop sel_ref=1 probe_voltage=1
xtail_reference_r100_current vdd vcm vctl vrst vpre integrator_loop sel_ref=1 probe_current=1
xtail_reference_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop sel_ref=1 r_lead={r_limit} probe_voltage=1
xtail_reference_rlimit_current vdd vcm vctl vrst vpre integrator_loop sel_ref=1 r_lead={r_limit} probe_current=1
xtail_test_r100_voltage vdd vcm vctl vrst vpre integrator_loop sel_tst=1 probe_voltage=1
xtail_test_r100_current vdd vcm vctl vrst vpre integrator_loop sel_tst=1 probe_current=1
xtail_test_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop sel_tst=1 r_lead={r_limit} probe_voltage=1
xtail_test_rlimit_current vdd vcm vctl vrst vpre integrator_loop sel_tst=1 r_lead={r_limit} probe_current=1
xtail_reference_test_r100_voltage vdd vcm vctl vrst vpre integrator_loop sel_ref=1 sel_tst=1 probe_voltage=1
xtail_reference_test_r100_current vdd vcm vctl vrst vpre integrator_loop sel_ref=1 sel_tst=1 probe_current=1
xtail_reference_test_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop sel_ref=1 sel_tst=1 r_lead={r_limit} probe_voltage=1
xtail_reference_test_rlimit_current vdd vcm vctl vrst vpre integrator_loop sel_ref=1 sel_tst=1 r_lead={r_limit} probe_current=1
xtail_sensor1_r100_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 c_sensor=1p probe_voltage=1
xtail_sensor1_r100_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 c_sensor=1p probe_current=1
xtail_sensor1_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 c_sensor=1p r_lead={r_limit} probe_voltage=1
xtail_sensor1_rlimit_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 c_sensor=1p r_lead={r_limit} probe_current=1
xtail_sensor8_r100_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 c_sensor=8p probe_voltage=1
xtail_sensor8_r100_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 c_sensor=8p probe_current=1
xtail_sensor8_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 c_sensor=8p r_lead={r_limit} probe_voltage=1
xtail_sensor8_rlimit_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 c_sensor=8p r_lead={r_limit} probe_current=1
xtail_sensor16_r100_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 probe_voltage=1
xtail_sensor16_r100_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 probe_current=1
xtail_sensor16_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 r_lead={r_limit} probe_voltage=1
xtail_sensor16_rlimit_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 r_lead={r_limit} probe_current=1
xtail_sensor8_reference_r100_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 sel_ref=1 c_sensor=8p probe_voltage=1
xtail_sensor8_reference_r100_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 sel_ref=1 c_sensor=8p probe_current=1
xtail_sensor8_reference_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 sel_ref=1 c_sensor=8p r_lead={r_limit} probe_voltage=1
xtail_sensor8_reference_rlimit_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 sel_ref=1 c_sensor=8p r_lead={r_limit} probe_current=1
xtail_sensor16_reference_r100_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 sel_ref=1 probe_voltage=1
xtail_sensor16_reference_r100_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 sel_ref=1 probe_current=1
xtail_sensor16_reference_rlimit_voltage vdd vcm vctl vrst vpre integrator_loop sel_sns=1 sel_ref=1 r_lead={r_limit} probe_voltage=1
xtail_sensor16_reference_rlimit_current vdd vcm vctl vrst vpre integrator_loop sel_sns=1 sel_ref=1 r_lead={r_limit} probe_current=1

* reset with S3 open, the selected plates shorted onto the bus on VRST
* S then sees the selection only through S3's off capacitance, so the leads stay at 100 ohm.
xreset_offset_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 probe_voltage=1
xreset_offset_current vdd vcm vctl vrst vpre integrator_loop transfer=0 probe_current=1
xreset_offset_pins1_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 c_sensor=1p probe_voltage=1
xreset_offset_pins1_current vdd vcm vctl vrst vpre integrator_loop transfer=0 c_sensor=1p probe_current=1
xreset_reference_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_ref=1 probe_voltage=1
xreset_reference_current vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_ref=1 probe_current=1
xreset_test_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_tst=1 probe_voltage=1
xreset_test_current vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_tst=1 probe_current=1
xreset_reference_test_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_ref=1 sel_tst=1 probe_voltage=1
xreset_reference_test_current vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_ref=1 sel_tst=1 probe_current=1
xreset_sensor1_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 c_sensor=1p probe_voltage=1
xreset_sensor1_current vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 c_sensor=1p probe_current=1
xreset_sensor8_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 c_sensor=8p probe_voltage=1
xreset_sensor8_current vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 c_sensor=8p probe_current=1
xreset_sensor16_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 probe_voltage=1
xreset_sensor16_current vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 probe_current=1
xreset_sensor8_reference_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 sel_ref=1 c_sensor=8p probe_voltage=1
xreset_sensor8_reference_current vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 sel_ref=1 c_sensor=8p probe_current=1
xreset_sensor16_reference_voltage vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 sel_ref=1 probe_voltage=1
xreset_sensor16_reference_current vdd vcm vctl vrst vpre integrator_loop transfer=0 sel_sns=1 sel_ref=1 probe_current=1

.control
set num_threads=1
set cases = ( tail_offset_r100 tail_offset_rlimit tail_offset_pins1_r100 tail_offset_pins1_rlimit tail_reference_r100 tail_reference_rlimit tail_test_r100 tail_test_rlimit tail_reference_test_r100 tail_reference_test_rlimit tail_sensor1_r100 tail_sensor1_rlimit tail_sensor8_r100 tail_sensor8_rlimit tail_sensor16_r100 tail_sensor16_rlimit tail_sensor8_reference_r100 tail_sensor8_reference_rlimit tail_sensor16_reference_r100 tail_sensor16_reference_rlimit reset_offset reset_offset_pins1 reset_reference reset_test reset_reference_test reset_sensor1 reset_sensor8 reset_sensor16 reset_sensor8_reference reset_sensor16_reference )

* save only what the checks and the loop gain read
* Every vector lookup searches the whole plot, so a full save of every copy makes the sweep slow.
foreach case $cases
  foreach probe voltage current
    save v(x{$case}_{$probe}.a) v(x{$case}_{$probe}.b) v(x{$case}_{$probe}.inp) v(x{$case}_{$probe}.s)
    save v(x{$case}_{$probe}.x) v.x{$case}_{$probe}.vprobe#branch
  end
end
save v.xreset_offset_voltage.vsense#branch

* sweep every copy at once, keeping the operating point for the checks
* The sweep starts at 10 kHz, because below a few kHz the source's output resistance on S
* outweighs C_INT and the loop gain falls, as it does in the converter.
option keepopinfo
ac dec 40 10k 3G
set sweep_plot = $curplot
setplot op1

* check the operating point of every copy
foreach case $cases
  foreach probe voltage current
    let vout = v(x{$case}_{$probe}.a)
    let vsum = v(x{$case}_{$probe}.s)
    let vref = v(x{$case}_{$probe}.inp)
    let vx = v(x{$case}_{$probe}.x)
    if abs(vout - vref) > 0.05 or abs(vsum - vref) > 0.05
      echo "ERROR: $case $probe op-amp operating point is off: out $&vout V, summing node $&vsum V, reference $&vref V"
      set failed
    end
  end
  echo "operating point $case: out $&vout V, summing node $&vsum V, X $&vx V"
end
let iq_value = i(v.xreset_offset_voltage.vsense)*1e6
echo "op-amp supply current in reset: $&iq_value uA"
set iq_figure = "$&iq_value"
if iq_value < 20 or iq_value > 300
  echo "ERROR: op-amp supply current is off"
  set failed
end

* loop gain of every case
setplot $sweep_plot
let freq = real(frequency)
let points = length(freq)
let pm_lowest = 1e9
let gbw_lowest = 1e9
set worst = none

foreach case $cases
  * loop gain from the voltage and current injections
  let tv = -v(x{$case}_voltage.a)/v(x{$case}_voltage.b)
  let ia = i(v.x{$case}_current.vprobe)
  let ti = ia/(1 - ia)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  if abs(phase[0]) > 30 or gain[0] < 20 or gain[points - 1] >= 0
    let g0 = gain[0]
    let p0 = phase[0]
    echo "ERROR: $case loop gain has no clean crossover in the sweep, $&g0 dB and $&p0 deg at the start"
    set failed
  end

  * margin at every downward unity crossing, keep the lowest
  let pm = 1e9
  let ugf = 0
  let k = 0
  while k < points - 1
    if gain[k] >= 0 and gain[k + 1] < 0
      let share = gain[k]/(gain[k] - gain[k + 1])
      let crossing = 10^(log10(freq[k]) + share*(log10(freq[k + 1]) - log10(freq[k])))
      let margin = 180 + phase[k] + share*(phase[k + 1] - phase[k])
      if margin < pm
        let pm = margin
        let ugf = crossing
      end
    end
    let k = k + 1
  end
  if ugf <= 0
    echo "ERROR: $case loop gain never crosses unity"
    set failed
  end
  let pm_{$case} = pm
  let ugf_{$case} = ugf/1e6
  if pm < pm_lowest
    let pm_lowest = pm
    set worst = $case
  end

  * op-amp gain-bandwidth product at the first point from 1 MHz
  let amp = v(x{$case}_voltage.a)/(v(x{$case}_voltage.inp) - v(x{$case}_voltage.s))
  let k = 0
  while freq[k] < 1e6
    let k = k + 1
  end
  let gbw = abs(amp[k])*freq[k]/1e6
  if gbw < gbw_lowest
    let gbw_lowest = gbw
  end
end

if $?failed
  echo "ERROR: stab_int prints no figures"
  quit 1
end

* figures
foreach case $cases
  let value = pm_{$case}
  echo "pm_{$case}_deg = $&value"
  let value = ugf_{$case}
  echo "ugf_{$case}_mhz = $&value"
end
echo "gbw_mhz = $&gbw_lowest"
echo "iq_ua = $iq_figure"
echo "lowest margin in case $worst"
echo "pm_deg = $&pm_lowest"
.endc

.end
