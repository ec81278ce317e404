ratio: 2 pF sensor against the on-chip reference
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
.include benches/include/frame.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor, each phase timed by the sequencer
.param c_sensor=2p

* KLU in place of the sparse solver. With the sparse solver this bench stopped at ff_hot with
* "timestep too small" at 0.648 us; with KLU a test-mode run stopped instead (doc/design_notes.md,
* Simulator stops), so each bench keeps the solver with which all its runs went through.
.options klu

.control
* Compile the frame into this run's folder, where d_cosim looks for it
shell iverilog -g2012 -s bench_frame -P bench_frame.JOINED=0 -o bench_frame.vvp $ROOT/cells/cesta_seq.sv $ROOT/benches/frame/bench_frame.sv

* End when the last phase has its periods, so tstop only bounds a frame that never ends.
* ngspice lowers the transient tolerance from 7 to 1 when a deck holds XSPICE devices, which
* nearly doubles the time points, so it is set back to 7.
save v(last)
set xtrtol=7
stop when v(last) > 0.6
set tstop=18u
let sensor_nominal_pf = 2
.include benches/include/run.sp
.endc
.end
