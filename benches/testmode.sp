testmode: 4 pF test capacitor against the 8 pF reference, selects from the sequencer
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* 12 pF sensor left on the pins
.param c_sensor=12p

* sequencer in test mode, short frame: offset, reference, test, then reference plus test
aosc [osc] [osc_d] osc_bridge
.model osc_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [osc_d] [sel_sns_d sel_ref_d sel_tst_d last_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["testmode_frame.vvp"] delay=10p
asel [sel_sns_d sel_ref_d sel_tst_d last_d] [sel_sns_src sel_ref_src sel_tst_src last] select_bridge
.model select_bridge dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
RLAST last 0 1meg

.control
* Compile the sequencer into this run's folder, where d_cosim looks for it
shell iverilog -g2012 -s testmode_frame -o testmode_frame.vvp $ROOT/cells/cesta_seq.sv $ROOT/benches/frame/testmode_frame.sv

* End at the fourth phase, which the figures do not use. 18 us bounds a frame at ss_cold.
save v(last)
* ngspice lowers the transient tolerance from 7 to 1 when a deck holds XSPICE devices, which
* nearly doubles the time points; the converter benches without them run at 7.
set xtrtol=7
stop when v(last) > 0.6
set tstop=18u
let sensor_nominal_pf = 12
.include benches/include/run.sp
.endc
.end
