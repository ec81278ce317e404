cesta_opamp integrator loop stability

.param vcm_level={0.5/1.2*vdd}

* integrator around one op-amp with a loop probe at its output
* The 1 GH inductor closes the loop at DC only, because C_INT leaves the integrator with no DC feedback.
.subckt integrator_loop VDD VCM selected=1e-18 route=300 pad=1e-18 fixed=0.15p driver=18k probe_voltage=0 probe_current=0

* op-amp alone through vsense, its bias current from the supply
vsense VDD vdd_amp dc 0
ibias VDD ibn dc 10u
* bias mirror output estimate
cbias ibn 0 0.2p
* ladder tap estimate
rtap VCM inp 10k
xamp inp s a ibn vdd_amp 0 cesta_opamp

* double-injection probe
vprobe b a dc 0 ac {probe_voltage}
iprobe 0 b dc 0 ac {probe_current}

* comparator and OTA follower gates, wire
cout b 0 0.12p

* C_INT, eight 1 pF units, and the DC path
xcint1 b s cap_cmim w=25.8u l=25.8u
xcint2 b s cap_cmim w=25.8u l=25.8u
xcint3 b s cap_cmim w=25.8u l=25.8u
xcint4 b s cap_cmim w=25.8u l=25.8u
xcint5 b s cap_cmim w=25.8u l=25.8u
xcint6 b s cap_cmim w=25.8u l=25.8u
xcint7 b s cap_cmim w=25.8u l=25.8u
xcint8 b s cap_cmim w=25.8u l=25.8u
ldc b s 1G

* C_OFF and its driver
* Reset keeps the driver's 18 kohm. Transfer follows a fast R to T edge, so it takes a pull-down
* of about 1 kohm, which loads S and the output more heavily and lowers the margin.
xcoff s coff cap_cmim w=25.8u l=25.8u
rcoff coff 0 {driver}

* source drains and wire, plus the bus when S3 is closed
cfixed s 0 {fixed}

* sensor pickup pad behind its lead
rpad s pin 100
cpad pin 0 {pad}

* selected capacitance through M3 and the select TG
rselect s x {route}
cselect x 0 {selected}
.ends integrator_loop

vsupply vdd 0 dc {vdd}
vcm vcm 0 dc {vcm_level}

* reset with S3 open, so S keeps C_OFF, the source drains and its wire
xisolated_voltage vdd vcm integrator_loop probe_voltage=1
xisolated_current vdd vcm integrator_loop probe_current=1

* reset with the bus on S, the drive pad reached through the plate short
xreset_voltage vdd vcm integrator_loop fixed=0.65p pad=3p selected=3p route=700 probe_voltage=1
xreset_current vdd vcm integrator_loop fixed=0.65p pad=3p selected=3p route=700 probe_current=1

* transfer tail, bus and pickup pad on S, selected capacitance through M3 and the select TG
xtail_0p_voltage vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k probe_voltage=1
xtail_0p_current vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k probe_current=1
xtail_1p_voltage vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=1p probe_voltage=1
xtail_1p_current vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=1p probe_current=1
xtail_2p_voltage vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=2p probe_voltage=1
xtail_2p_current vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=2p probe_current=1
xtail_4p_voltage vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=4p probe_voltage=1
xtail_4p_current vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=4p probe_current=1
xtail_8p_voltage vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=8p probe_voltage=1
xtail_8p_current vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=8p probe_current=1
xtail_16p_voltage vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=16p probe_voltage=1
xtail_16p_current vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=16p probe_current=1
xtail_24p_voltage vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=24p probe_voltage=1
xtail_24p_current vdd vcm integrator_loop fixed=0.65p pad=3p driver=1k selected=24p probe_current=1

.control
set num_threads=1
set configurations = ( isolated reset tail_0p tail_1p tail_2p tail_4p tail_8p tail_16p tail_24p )

* check the operating point
op
let iq = i(v.xreset_voltage.vsense)
let vout = v(xreset_voltage.a)
let vsum = v(xreset_voltage.s)
let vref = v(xreset_voltage.inp)
echo "operating point: out $&vout V, summing node $&vsum V, reference $&vref V, $&iq A"
let iq_value = iq*1e6
set iq_figure = "$&iq_value"
if abs(vout - vref) > 0.05 or iq < 20e-6 or iq > 300e-6
  echo "ERROR: op-amp operating point is off"
  set operating_point_bad
end

* sweep both probe runs at once
ac dec 40 1k 3G
let freq = real(frequency)
let points = length(freq)
let pm_lowest = 1e9
let gbw_lowest = 1e9
let failed = 0
if $?operating_point_bad
  let failed = 1
end

foreach config $configurations
  echo "loop gain: $config"

  * loop gain from the voltage and current injections
  let tv = -v(x{$config}_voltage.a)/v(x{$config}_voltage.b)
  let ia = i(v.x{$config}_current.vprobe)
  let ti = ia/(1 - ia)
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain = db(loop)
  let phase = 180/pi*cph(loop)
  if abs(phase[0]) > 30 or gain[0] < 20 or gain[points - 1] >= 0
    echo "ERROR: $config loop gain has no clean crossover in the sweep"
    let failed = 1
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
    echo "ERROR: $config loop gain never crosses unity"
    let failed = 1
  end
  let pm_{$config} = pm
  let ugf_{$config} = ugf/1e6
  if pm < pm_lowest
    let pm_lowest = pm
  end

  * op-amp gain-bandwidth product at the first point from 1 MHz
  let amp = v(x{$config}_voltage.a)/(v(x{$config}_voltage.inp) - v(x{$config}_voltage.s))
  let k = 0
  while freq[k] < 1e6
    let k = k + 1
  end
  let gbw = abs(amp[k])*freq[k]/1e6
  if gbw < gbw_lowest
    let gbw_lowest = gbw
  end
end

if failed > 0
  echo "ERROR: stab_int prints no figures"
  quit 1
end

* figures
foreach config $configurations
  let value = pm_{$config}
  echo "pm_{$config}_deg = $&value"
  let value = ugf_{$config}
  echo "ugf_{$config}_mhz = $&value"
end
echo "gbw_mhz = $&gbw_lowest"
echo "iq_ua = $iq_figure"
echo "pm_deg = $&pm_lowest"
.endc

.end
