lambda: four-measurement nonlinearity with two 8 pF capacitors
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
.include benches/include/frame.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset, reference, sensor, then the sensor joined to the reference, timed by the sequencer
.param c_sensor=8p

.control
* Compile the frame into this run's folder, where d_cosim looks for it
shell iverilog -g2012 -s bench_frame -P bench_frame.JOINED=1 -o bench_frame.vvp $ROOT/cells/cesta_seq.sv $ROOT/benches/frame/bench_frame.sv

* End when the last phase has its periods, so tstop only bounds a frame that never ends.
* ngspice lowers the transient tolerance from 7 to 1 when a deck holds XSPICE devices, which
* nearly doubles the time points, so it is set back to 7.
save v(last)
set xtrtol=7
stop when v(last) > 0.6
set tstop=26u
let sensor_nominal_pf = 8
.include benches/include/run.sp
.endc
.end
