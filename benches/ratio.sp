ratio: 2 pF sensor against the on-chip reference
.include cells/cesta_top.spice
.include benches/include/harness.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor. The offset phase covers start-up and the settling after it at
* ff_hot; each later phase holds, at ss_cold, the two skipped and the measured periods with one
* period to spare.
.param c_sensor=2p t_ref=4.0u t_sns=7.4u
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0)
VTST sel_tst_src 0 0

* KLU in place of the sparse solver. With the sparse solver this bench stopped at ff_hot with
* "timestep too small" at 0.648 us; with KLU a test-mode run stopped instead (doc/design_notes.md,
* Simulator stops), so each bench keeps the solver with which all its runs went through.
.options klu

.control
set tstop=9.8u
let sensor_nominal_pf = 2
.include benches/include/run.sp
.endc
.end
