fullscale: 16 pF sensor, window, period, power, and the reading with VDD 1% higher
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp

* supply, raised by step_pct of vdd while the step bit is high
.param step_pct=1
VDD vdd supply_base pwl(0 0 100n {vdd})
ESTEP supply_base 0 supply_step 0 {step_pct / 100}

* offset, reference, sensor, then the sensor with the raised supply, timed by the sequencer
.param c_sensor=16p

* selects and step bit from the sequencer through d_cosim, supply_frame.vvp compiled by the deck
aosc [osc] [osc_d] osc_bridge
.model osc_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [osc_d] [sel_sns_d sel_ref_d sel_tst_d step_d last_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["supply_frame.vvp"] delay=10p
asel [sel_sns_d sel_ref_d sel_tst_d last_d] [sel_sns_src sel_ref_src sel_tst_src last] select_bridge
.model select_bridge dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
RLAST last 0 1meg

* Ramp the step over 80 ns, well inside the two periods that every phase skips
astep [step_d] [supply_step] step_bridge
.model step_bridge dac_bridge out_low=0 out_high={vdd} t_rise=80n t_fall=80n
RSTEP supply_step 0 1meg

.control
* Compile the frame into this run's folder, where d_cosim looks for it
shell iverilog -g2012 -s supply_frame -o supply_frame.vvp $ROOT/cells/cesta_seq.sv $ROOT/benches/frame/supply_frame.sv

* End when the last phase has its periods, so tstop only bounds a frame that never ends.
* ngspice lowers the transient tolerance from 7 to 1 when a deck holds XSPICE devices, which
* nearly doubles the time points, so it is set back to 7.
save v(last) v(supply_step) v(vdd)
set xtrtol=7
stop when v(last) > 0.6
set tstop=24u
let sensor_nominal_pf = 16
.include benches/include/run.sp

* write the step bit and the supply on the same time points
let step = v(supply_step)
let supply = v(vdd)
wrdata supply.txt step supply
.endc
.end
