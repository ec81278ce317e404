startup: supply ramp to the end of the fourth period
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
VDD vdd 0 pwl(0 0 1u {vdd})

* 1 us supply ramp from zero in the offset phase
.param c_sensor=12p
VSNS sel_sns_src 0 0
VREF sel_ref_src 0 0
VTST sel_tst_src 0 0

* seventh OSC rise, by a shift register on OSC, where the run stops
* The fifth rise ends the fourth period, and two more give the post its four settled periods.
aosc [osc] [osc_d] start_in
.model start_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
ahigh high_d start_one
.model start_one d_pullup
anul low_d start_zero
.model start_zero d_pulldown
aedge1 high_d osc_d low_d low_d edge1 edge1n start_shift
aedge2 edge1 osc_d low_d low_d edge2 edge2n start_shift
aedge3 edge2 osc_d low_d low_d edge3 edge3n start_shift
aedge4 edge3 osc_d low_d low_d edge4 edge4n start_shift
aedge5 edge4 osc_d low_d low_d edge5 edge5n start_shift
aedge6 edge5 osc_d low_d low_d edge6 edge6n start_shift
aedge7 edge6 osc_d low_d low_d edge7 edge7n start_shift
.model start_shift d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
aend edge7 done_d start_end
.model start_end d_buffer rise_delay=20n fall_delay=20n
adone [done_d] [done] start_out
.model start_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
RDONE done 0 1meg

.control
* End 20 ns after the seventh rise, so tstop only bounds a start that never comes. ngspice lowers
* the transient tolerance to 1 with XSPICE devices, so it is set back to 7.
save v(done)
set xtrtol=7
stop when v(done) > 0.6
set tstop=5.2u
let sensor_nominal_pf = 12
.include benches/include/run.sp
.endc
.end
