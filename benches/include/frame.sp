* selects from the sequencer through d_cosim, bench_frame.vvp compiled by the deck
aosc [osc] [osc_d] osc_bridge
.model osc_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aseq [osc_d] [sel_sns_d sel_ref_d sel_tst_d last_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["bench_frame.vvp"] delay=10p
asel [sel_sns_d sel_ref_d sel_tst_d last_d] [sel_sns_src sel_ref_src sel_tst_src last] select_bridge
.model select_bridge dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
RLAST last 0 1meg
