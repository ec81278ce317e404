pickup: control loop at release with a 1 pF sensor and its pads
.include cells/cesta_top.spice
.include benches/include/harness.sp
.include benches/include/enabled.sp
VDD vdd 0 pwl(0 0 100n {vdd})

* offset through start-up, then two reference and three sensor periods at ss_cold
.param c_sensor=1p t_ref=2.6u t_sns=3.8u
VSNS sel_sns_src 0 pwl(0 0 {t_sns} 0 {t_sns+200p} {vdd})
VREF sel_ref_src 0 pwl(0 0 {t_ref} 0 {t_ref+200p} {vdd} {t_sns} {vdd} {t_sns+200p} 0)
VTST sel_tst_src 0 0

.control
set num_threads=1
save v(vdd) v(xdut.vint) v(xdut.x) v(xdut.rel) v(xdut.cmp) v(xdut.vctl) v(xdut.vcmc)

* Start from zero with uic and the converter benches' step limit, because the oscillator has
* no operating point.
tran 0.1n 5u 0 0.5n uic
let supply = v(vdd)
let half = supply[length(supply) - 1]/2

* measure the second transfer after each select change, at t_ref and t_sns
* Each figure starts from an impossible value, so a measure that fails leaves it there.
let start_reference = 2.6e-6
let start_sensor = 3.8e-6
foreach phase reference sensor
  let start = start_{$phase}
  let t_release = -1
  let t_empty = -1
  let t_trip = -1
  let vint_release = -1
  let vint_peak = -1
  let t_peak = -1
  let vint_low = -1
  let vint_first = -1
  let vctl_empty = -1
  let vcmc_empty = -1
  let x_trip = -1
  meas tran t_release when v(xdut.rel)=$&half rise=2 td=$&start
  meas tran t_empty when v(xdut.x)=0.02 fall=1 td=$&t_release
  meas tran t_trip when v(xdut.cmp)=$&half fall=1 td=$&t_release
  let t_settled = t_release + 10e-9
  meas tran vint_release find v(xdut.vint) at=$&t_release
  meas tran vint_first min v(xdut.vint) from=$&t_release to=$&t_settled
  meas tran vint_peak max v(xdut.vint) from=$&t_release to=$&t_empty
  meas tran t_peak max_at v(xdut.vint) from=$&t_release to=$&t_empty
  meas tran vint_low min v(xdut.vint) from=$&t_peak to=$&t_empty
  meas tran vctl_empty find v(xdut.vctl) at=$&t_empty
  meas tran vcmc_empty find v(xdut.vcmc) at=$&t_empty
  meas tran x_trip find v(xdut.x) at=$&t_trip
  if t_release < 0 or t_empty < t_release or t_trip < t_empty or vint_peak < 0 or vint_low < 0 or vint_first < 0 or vctl_empty < 0 or vcmc_empty < 0 or x_trip < -1e-3
    echo "ERROR: a measure of the $phase transfer failed"
    set failed
  end

  * figures of the phase
  let gap = 1000*(vctl_empty - vint_peak)
  let dip = 1000*(vctl_empty - vint_low)
  let margin = 1000*(vint_low - vcmc_empty)
  let release_dip = 1000*(vint_release - vint_first)
  let empty = 1e9*(t_empty - t_release)
  let x_mv = 1000*x_trip
  let release_us = 1e6*t_release
  echo "$phase transfer released at $&release_us us"
  let gap_{$phase} = gap
  let dip_{$phase} = dip
  let margin_{$phase} = margin
  let release_{$phase} = release_dip
  let empty_{$phase} = empty
  let x_{$phase} = x_mv
end

if $?failed
  echo "ERROR: pickup prints no figures"
  quit 1
end

* V_INT's closest approach to V_CTL, its fall below V_CTL after that while X still carries
* charge, its distance above the comparator reference then, its fall in the first 10 ns after
* the release, the time X takes to empty and X at the comparator's falling edge
foreach phase reference sensor
  let value = gap_{$phase}
  echo "hold_gap_mv_{$phase} = $&value"
  let value = dip_{$phase}
  echo "dip_mv_{$phase} = $&value"
  let value = margin_{$phase}
  echo "hold_margin_mv_{$phase} = $&value"
  let value = release_{$phase}
  echo "release_dip_mv_{$phase} = $&value"
  let value = empty_{$phase}
  echo "x_empty_ns_{$phase} = $&value"
  let value = x_{$phase}
  echo "x_at_trip_mv_{$phase} = $&value"
end
.endc
.end
