ladder thresholds at dc, both chop states

* references
Vsup vdd_source 0 {vdd}
Rsup vdd_source vdd 0.5
VREFP refp_source 0 0.85
RREFP refp_source vrefp 1
VREFN refn_source 0 0.25
RREFN refn_source vrefn 1
VCM vcm_source 0 0.55
RCM vcm_source vcm 1

* one ladder in each state
XSTRAIGHT vrefp vrefn vcm 0 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 vdd 0 ladder
XSWAPPED vrefp vrefn vcm vdd wp0 wp1 wp2 wp3 wp4 wp5 wp6 wp7 wn0 wn1 wn2 wn3 wn4 wn5 wn6 wn7 vdd 0 ladder

.control
set num_threads=1
op

* threshold errors, the swapped ladder's taps taken with the opposite sign
let worst = 0
foreach k 0 1 2 3 4 5 6 7
  let error = 1000 * (v(sp$k) - v(sn$k) - ($k + 0.5) * 0.0375)
  let swapped = 1000 * (v(wn$k) - v(wp$k) - ($k + 0.5) * 0.0375)
  echo threshold_error_{$k}_mv = $&error
  echo swapped_error_{$k}_mv = $&swapped
  if abs(error) > worst
    let worst = abs(error)
  end
  if abs(swapped) > worst
    let worst = abs(swapped)
  end
end
echo threshold_error_mv = $&worst

* reference current
let ladder_current = -i(vrefp) / 2
let ladder_power = 1e6 * ladder_current * 0.6
echo ladder_power_uw = $&ladder_power
.endc
.end
