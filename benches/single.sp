single: one frame from power-down, timed and powered by the sequencer
.include cells/cesta_top.spice
.include benches/include/harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* 12 pF sensor, EN and the selects from the sequencer through d_cosim
.param c_sensor=12p
aosc [osc] [osc_d] osc_bridge
.model osc_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [osc_d] [en_d sel_sns_d sel_ref_d sel_tst_d busy_d done_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["single_frame.vvp"] delay=10p
apin [en_d sel_sns_d sel_ref_d sel_tst_d busy_d done_d] [en_src sel_sns_src sel_ref_src sel_tst_src busy done] pin_bridge
.model pin_bridge dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
RBUSY busy 0 1meg
RDONE done 0 1meg

* host reference switched with EN, as the datasheet asks
GHOST iref_pin vbench vdd en_src {20u/vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Compile the sequencer into this run's folder, where d_cosim looks for it
shell iverilog -g2012 -s single_frame -o single_frame.vvp $ROOT/cells/cesta_seq.sv $ROOT/benches/frame/single_frame.sv

* End when the idle time after the frame is over, so tstop only bounds a frame that never ends.
* ngspice lowers the transient tolerance to 1 with XSPICE devices, so it is set back to 7.
save v(osc) v(en) v(busy) v(done) i(vdd) i(vmrb)
set xtrtol=7
stop when v(done) > 0.6
* Start from zero with uic, as the converter benches do, with the same 0.5 ns step limit.
tran 0.1n 30u 0 0.5n uic
meas tran reference_current avg i(vmrb) from=0.2u to=0.8u
let reference_pf = abs(reference_current) / 1e6 * 1e12
echo "reference_pf = $&reference_pf" > caps.txt
let isupply = -i(vdd)
let osc = v(osc)
let en = v(en)
let busy = v(busy)
let done = v(done)
wrdata wave.txt osc en busy done isupply
.endc
.end
