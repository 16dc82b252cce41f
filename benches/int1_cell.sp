int1_sc charge into the summing nodes per cycle, cell alone

.param tclk=14.2n t0=6n

* supplies, references and common modes, ramped so that the operating point is all zero
vsup sup 0 pwl(0 0 4n {vdd})
rsup sup vdd 0.1
vrefp0 refp0 0 pwl(0 0 4n 0.85)
rrefp refp0 vrefp 2
vrefn0 refn0 0 pwl(0 0 4n 0.25)
rrefn refn0 vrefn 2
vcm0 cm0 0 pwl(0 0 4n 0.55)
rcm cm0 vcm 2
vcmi0 cmi0 0 pwl(0 0 4n 0.30)
rcmi cmi0 vcmi 2
cdrefp vrefp 0 50p
cdrefn vrefn 0 50p
cdcm vcm 0 50p
cdcmi vcmi 0 50p

* summing nodes at vcmi, outputs and both inputs at vcm, each from its own source
vholdp holdp 0 pwl(0 0 4n 0.30)
rholdp holdp sump 20
vholdn holdn 0 pwl(0 0 4n 0.30)
rholdn holdn sumn 20
vout out0 0 pwl(0 0 4n 0.55)
routp out0 outp 5
routn out0 outn 5
vin in0 0 pwl(0 0 4n 0.55)
rinp in0 vinp 50
rinn in0 vinn 50

* differential charge out of the summing nodes, on 1 pF
* Integrated here rather than from saved currents: trapezoids over the saved points read the
* charge 0.5 % low at the summing-node edges.
fqp 0 qdiff vholdp 0.5
fqn qdiff 0 vholdn 0.5
cqdiff qdiff 0 1p
rqdiff qdiff 0 1t

* phases with the clkgen timing at tt, 100 ps edges
* ph1 rises at t0 + k tclk and ph1d 0.75 ns later; 0.3 ns gaps between the two families;
* ph2e rises 0.1 ns before ph2 and falls 0.25 ns before it
vph1 ph1s 0 pulse(0 {vdd} {t0-50p} 100p 100p 6.55n {tclk})
rph1 ph1s ph1 50
vph1d ph1ds 0 pulse(0 {vdd} {t0+0.7n} 100p 100p 5.95n {tclk})
rph1d ph1ds ph1d 50
vph2e ph2es 0 pulse(0 {vdd} {t0+7.05n} 100p 100p 6.45n {tclk})
rph2e ph2es ph2e 50
vph2 ph2s 0 pulse(0 {vdd} {t0+7.15n} 100p 100p 6.6n {tclk})
rph2 ph2s ph2 50
vrst rsts 0 pwl(0 0 4n {vdd} {t0+8n} {vdd} {t0+8.1n} 0)
rrst rsts rst 50

* selector outputs
* They change 0.4 ns after ph1 rises, as the selector clocked by clks does, so a carry reaches
* the wrap latch in phase 1. A wlev change in phase 2 would pass the latch while it is open.
* cycle   0 reset, 1 idle, 2 one unit, 3 eight units (msb up), 4 fifteen units,
*         5 carry up to none, 6 idle, 7 carry down to fifteen, 8 fourteen units, 9 seven units (msb down)
vsel0 sel0 0 pwl(0n 0 34.76n 0 34.84n {vdd} 48.96n {vdd} 49.04n 0 105.76n 0 105.84n {vdd} 134.16n {vdd} 134.24n 0)
vsel1 sel1 0 pwl(0n 0 48.96n 0 49.04n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd} 134.16n {vdd} 134.24n 0)
vsel2 sel2 0 pwl(0n 0 48.96n 0 49.04n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd} 134.16n {vdd} 134.24n 0)
vsel3 sel3 0 pwl(0n 0 48.96n 0 49.04n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd} 134.16n {vdd} 134.24n 0)
vsel4 sel4 0 pwl(0n 0 48.96n 0 49.04n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd} 134.16n {vdd} 134.24n 0)
vsel5 sel5 0 pwl(0n 0 48.96n 0 49.04n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd} 134.16n {vdd} 134.24n 0)
vsel6 sel6 0 pwl(0n 0 48.96n 0 49.04n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd} 134.16n {vdd} 134.24n 0)
vsel7 sel7 0 pwl(0n 0 48.96n 0 49.04n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd})
vsel8 sel8 0 pwl(0n 0 48.96n 0 49.04n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd})
vsel9 sel9 0 pwl(0n 0 63.16n 0 63.24n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd})
vsel10 sel10 0 pwl(0n 0 63.16n 0 63.24n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd})
vsel11 sel11 0 pwl(0n 0 63.16n 0 63.24n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd})
vsel12 sel12 0 pwl(0n 0 63.16n 0 63.24n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd})
vsel13 sel13 0 pwl(0n 0 63.16n 0 63.24n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd})
vsel14 sel14 0 pwl(0n 0 63.16n 0 63.24n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd} 119.96n {vdd} 120.04n 0)
vsel15 sel15 0 pwl(0n 0 63.16n 0 63.24n {vdd} 77.36n {vdd} 77.44n 0)
vwlev wlev 0 pwl(0n 0 48.96n 0 49.04n {vdd} 77.36n {vdd} 77.44n 0 105.76n 0 105.84n {vdd} 134.16n {vdd} 134.24n 0)
vwcar wcar 0 pwl(0n 0 77.36n 0 77.44n {vdd} 91.56n {vdd} 91.64n 0 105.76n 0 105.84n {vdd} 119.96n {vdd} 120.04n 0)

* wrap trim at its zero code
xdut vinp vinn sump sumn outp outn vrefp vrefn vcm vcmi ph1 ph1d ph2 ph2e rst
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ wlev wcar 0 0 0 0 0 vdd 0 int1_sc

* reference unit on a slow ramp
* The charge scale is this kit unit at the corner, so the cap corner (+-10 % of area) cancels
* as it does between the array and cf1.
vunit unit 0 pwl(0 0 150n 1)
xunit unit 0 cap_cmim w=5.11u l=5.11u

.control
set num_threads=1
save v(qdiff) v(vrefp) v(vrefn) i(vunit)
tran 10p 145n 0 200p

meas tran iunit find i(vunit) at=75n
let cu_ff = -iunit * 150n * 1e15
let vrefd = v(vrefp) - v(vrefn)
meas tran vref_v find vrefd at=140n
let units = v(qdiff) * 1p / (cu_ff * 1e-15 * vref_v)
print cu_ff

* charge of each cycle, from the middle of phase 2 to the next
* A selected unit gives +1; a carry moves the wrap group 16 units against the array. The loop
* absorbs a common gain and a constant charge a cycle, so each cycle is judged against the
* measured unit step and the idle cycle; both are printed.
let charge = vector(9)
let cycle = 0
while cycle lt 9
  let start = 6n + (cycle + 1) * 14.2n - 3.55n
  let first = mean(time lt start) * length(time)
  let last = mean(time lt start + 14.2n) * length(time)
  let charge[cycle] = units[last] - units[first]
  let cycle = cycle + 1
end
let idle_units = charge[0]
let unit_step_units = charge[1] - idle_units
let wrap_up_units = charge[4] - idle_units + 15 * unit_step_units
let wrap_down_units = charge[6] - idle_units - 15 * unit_step_units
let wrap_error_units = max(abs(wrap_up_units - 16 * unit_step_units), abs(wrap_down_units + 16 * unit_step_units))
let worst = 0
let cycle = 0
foreach ideal 0 1 7 7 1 0 -1 -1 -7
  let error = abs(charge[cycle] - idle_units - $ideal * unit_step_units)
  if error gt worst
    let worst = error
  end
  let cycle = cycle + 1
end
let charge_error_units = worst
print idle_units unit_step_units wrap_up_units wrap_down_units wrap_error_units charge_error_units
.endc
.end
