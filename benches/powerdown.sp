powerdown: EN falls in a transfer and in a reset, idle current and wake-up
.include cells/cesta_top.spice
.include benches/include/harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* 12 pF sensor selected throughout, as a host that leaves its select set
.param c_sensor=12p
VSNS sel_sns_src 0 {vdd}
VREF sel_ref_src 0 0
VTST sel_tst_src 0 0

* EN schedule from the oscillator
* EN falls 2 ns after the first OSC rise past 1 us, inside a transfer and as close to its start
* as a host can, and 2 ns after the first OSC fall once the first wake-up has its fourth period,
* inside a reset. Each power-down lasts 3 us, and the run stops once the second wake-up has its
* fourth period. The host's 20 uA stays on through the first and is switched off with EN in the
* second, so the second wake-up starts the reference from zero through its 1 Mohm and 1 pF.
VARM1 arm1 0 pwl(0 0 1u 0 1.001u {vdd})
aosc [osc arm1] [osc_d arm1_d] schedule_in
.model schedule_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aoscn osc_d oscn_d schedule_inv
.model schedule_inv d_inverter rise_delay=10p fall_delay=10p
aff1 arm1_d osc_d nul1 nul1 down1 down1n schedule_ff
aff2 arm2_d oscn_d nul1 nul1 down2 down2n schedule_ff
.model schedule_ff d_dff clk_delay=2n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
anul nul1 schedule_zero
.model schedule_zero d_pulldown
aup1 down1 up1 schedule_hold
aup2 down2 up2 schedule_hold
.model schedule_hold d_buffer rise_delay=3u fall_delay=3u
aup1n up1 up1n schedule_inv

* fifth OSC rise after each wake-up, by a shift register on OSC
awake11 up1 osc_d nul1 nul1 wake11 wake11n schedule_shift
awake12 wake11 osc_d nul1 nul1 wake12 wake12n schedule_shift
awake13 wake12 osc_d nul1 nul1 wake13 wake13n schedule_shift
awake14 wake13 osc_d nul1 nul1 wake14 wake14n schedule_shift
awake15 wake14 osc_d nul1 nul1 arm2_d wake15n schedule_shift
awake21 up2 osc_d nul1 nul1 wake21 wake21n schedule_shift
awake22 wake21 osc_d nul1 nul1 wake22 wake22n schedule_shift
awake23 wake22 osc_d nul1 nul1 wake23 wake23n schedule_shift
awake24 wake23 osc_d nul1 nul1 wake24 wake24n schedule_shift
awake25 wake24 osc_d nul1 nul1 woke2 wake25n schedule_shift
.model schedule_shift d_dff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
adone woke2 done_d schedule_end
.model schedule_end d_buffer rise_delay=20n fall_delay=20n
aup2n up2 up2n schedule_inv
aoff1 [down1 up1n] off1 schedule_and
aoff2 [down2 up2n] off2 schedule_and
.model schedule_and d_and rise_delay=10p fall_delay=10p
aen [off1 off2] en_d schedule_nor
.model schedule_nor d_nor rise_delay=10p fall_delay=10p
aout [en_d off2 done_d] [en_src host_off done] schedule_out
.model schedule_out dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p

* host reference switched off, 200 ps edges
GHOST iref_pin vbench host_off 0 {20u/vdd}
RHOST host_off 0 1meg
RDONE done 0 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set xtrtol=7
stop when v(done) > 0.6
save v(done) v(osc) v(en) v(iref_pin) v(host_off) i(vdd) v(xdut.pd) v(xdut.vint) v(xdut.s) v(xdut.x) v(sns_b) v(sns_a) v(xdut.vrst) v(xdut.vcm) v(xdut.xcore.xota_gate)
* Start from zero with uic, with the converter benches' 0.5 ns step limit. With 2 ns the figures
* were the same, but a run stopped with "timestep too small" 3.7 us after its second wake-up.
tran 0.1n 17u 0 0.5n uic
let isupply = -i(vdd)
let osc = v(osc)
let en = v(en)
let pin = v(iref_pin)
let host_off = v(host_off)
let down = v(xdut.pd)
let vint = v(xdut.vint)
let s = v(xdut.s)
let x = v(xdut.x)
let bus = v(sns_b)
let plate = v(sns_a)
let vrst = v(xdut.vrst)
let vcm = v(xdut.vcm)
let gate = v(xdut.xcore.xota_gate)
wrdata wave.txt osc en isupply pin host_off down vint s x bus plate vrst vcm gate
.endc
.end
