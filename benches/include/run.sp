* converter bench run, needs tstop and sensor_nominal_pf
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the phases
save v(osc) v(sel_sns) v(sel_ref) v(sel_tst) v(xdut.cmp) v(xdut.s3) v(xdut.x) v(xdut.vint) v(xdut.vcmc) v(xdut.vrst) v(xdut.vcm) v(xdut.s) v(xdut.coff) v(sns_a) v(sns_b) v(xdut.ref_a) v(xdut.tst_a) i(vdd) i(vmrb) i(vmtb)
* Start from zero with uic, because the oscillator has no operating point. A 0.5 ns step
* limit keeps the figures within their resolution of those at 0.25 ns with about a third
* fewer points. Every limit from 0.25 to 1 ns still stalled with "timestep too small" in some
* run at ff_hot, each time as the comparator output switched. Leaving the limit out does not
* lift it, because ngspice then steps no further than TSTEP.
tran 0.1n $tstop 0 0.5n uic

* measure the on-chip capacitors
meas tran reference_current avg i(vmrb) from=0.2u to=0.8u
meas tran test_current avg i(vmtb) from=0.2u to=0.8u
let reference_pf = abs(reference_current) / 1e6 * 1e12
let test_pf = abs(test_current) / 1e6 * 1e12
print reference_pf > caps.txt
print test_pf >> caps.txt
print sensor_nominal_pf >> caps.txt
echo "reference_pf = $&reference_pf"
echo "test_pf = $&test_pf"
let osc = v(osc)
let sel_sns = v(sel_sns)
let sel_ref = v(sel_ref)
let sel_tst = v(sel_tst)
let cmp = v(xdut.cmp)
let s3 = v(xdut.s3)
let x = v(xdut.x)
let vint = v(xdut.vint)
let vcmc = v(xdut.vcmc)
let vrst = v(xdut.vrst)
let vcm = v(xdut.vcm)
let s = v(xdut.s)
let coff = v(xdut.coff)
let bus = v(sns_b)
let sns_a = v(sns_a)
let ref_a = v(xdut.ref_a)
let tst_a = v(xdut.tst_a)
let isupply = -i(vdd)
wrdata wave.txt osc sel_sns sel_ref sel_tst cmp s3 x vint vcmc vrst vcm s coff bus sns_a ref_a tst_a isupply
