ladder thresholds at dc

* references
VREFP refp_source 0 0.85
RREFP refp_source vrefp 1
VREFN refn_source 0 0.25
RREFN refn_source vrefn 1

XLADDER vrefp vrefn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 0 ladder

.control
op

* threshold errors
let worst = 0
foreach k 0 1 2 3 4 5 6 7
  let error = 1000 * (v(tp$k) - v(tn$k) - ($k + 0.5) * 0.0375)
  echo threshold_error_{$k}_mv = $&error
  if abs(error) > worst
    let worst = abs(error)
  end
end
echo threshold_error_mv = $&worst

* reference current
let ladder_current = -i(vrefp)
let ladder_power = 1e6 * ladder_current * 0.6
echo ladder_power_uw = $&ladder_power
.endc
.end
