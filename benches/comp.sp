comp with the dac: resolve time at 1 mV, BS timing, supply and power-down current
.include benches/fixtures/comp_dac.inc

.control
save v(clk) v(bs) v(bsb) v(vddc) v(inp0) v(inn0) v(xcomp.q) v(xcomp.gp) v(xcomp.gn) i(vddc) i(vdda) i(vrp) i(vrn)

* GATE DIFFERENTIAL REFINEMENT
* The divider passes e with a gain of about 0.961, so the first run's error is scaled back to e.
* The first guesses assume c = 0.45. A first-run miss above 1 mV at any edge means a wrong DAC weight
* or sign, which the refinement would otherwise hide.
* The threshold is taken at zero, because the nominal comparator is symmetric (the offset search
* gave -1.7e-15 mV at tt). The offset under mismatch has its own bench, benches/comp_offset.sp.
alterparam e1 = 0.1
alterparam e2 = -0.1
alterparam e3 = -39.70m
alterparam e4 = 39.70m
alterparam e5 = -41.78m
alterparam e7 = 41.78m
reset
tran 50p 1560n
let vgate = v(xcomp.gp) - v(xcomp.gn)
let vg3 = 1
let vg4 = 1
let vg5 = 1
let vg7 = 1
meas tran vg3 find vgate at=548n > /dev/null
meas tran vg4 find vgate at=798n > /dev/null
meas tran vg5 find vgate at=1048n > /dev/null
meas tran vg7 find vgate at=1548n > /dev/null
let firstmiss = (abs(vg3 - 1m) gt 1m) or (abs(vg4 + 1m) gt 1m) or (abs(vg5 + 1m) gt 1m) or (abs(vg7 - 1m) gt 1m)
set firstmiss_text = "$&firstmiss"
let ein = v(inp0) - v(inn0)
meas tran ein3 find ein at=548n > /dev/null
meas tran ein4 find ein at=798n > /dev/null
meas tran ein5 find ein at=1048n > /dev/null
meas tran ein7 find ein at=1548n > /dev/null
let e3new = ein3 + (1m - vg3)/0.961
let e4new = ein4 + (-1m - vg4)/0.961
let e5new = ein5 + (-1m - vg5)/0.961
let e7new = ein7 + (1m - vg7)/0.961
alterparam e3 = $&e3new
alterparam e4 = $&e4new
alterparam e5 = $&e5new
alterparam e7 = $&e7new
reset
tran 50p 2950n

let failed = 0
meas tran vsup find v(vddc) at=40n > /dev/null
let half = vsup/2
let vgate = v(xcomp.gp) - v(xcomp.gn)
let vg3 = 1
let vg4 = 1
let vg5 = 1
let vg7 = 1
meas tran vg3 find vgate at=548n > /dev/null
meas tran vg4 find vgate at=798n > /dev/null
meas tran vg5 find vgate at=1048n > /dev/null
meas tran vg7 find vgate at=1548n > /dev/null
let vgerror = abs(vg3 - 1m) + abs(vg4 + 1m) + abs(vg5 + 1m) + abs(vg7 - 1m)
if ( vgerror gt 100u )
  echo "gate differential off target: $&vg3 $&vg4 $&vg5 $&vg7"
  let failed = 1
end
if $firstmiss_text gt 0
  echo "DAC leg weight or sign wrong: first-run miss above 1 mV"
  let failed = 1
end

* RESOLVE TIME
let tpos = -1
let tneg = -1
meas tran tpos trig v(clk) val=$&half td=540n rise=1 targ v(xcomp.q) val=$&half td=540n rise=1 > /dev/null
meas tran tneg trig v(clk) val=$&half td=790n rise=1 targ v(xcomp.q) val=$&half td=790n fall=1 > /dev/null
if ( tpos le 0 or tneg le 0 or tpos gt 100n or tneg gt 100n )
  echo "latch did not resolve after the 1 mV edges"
  let failed = 1
end

* BS AND BSB AGAINST THE EXPECTED DECISIONS
* Sampled before and after each falling edge (175 ns + k 250 ns), so an early change also fails.
compose checktimes values 290n 420n 540n 670n 700n 920n 950n 1170n 1200n 1420n 1450n 1670n 1700n
compose expected values 1 1 0 0 1 1 0 0 0 0 1 1 1
let k = 0
while k lt length(checktimes)
  let tcheck = checktimes[k]
  meas tran vbs find v(bs) at=$&tcheck > /dev/null
  meas tran vbsb find v(bsb) at=$&tcheck > /dev/null
  let bsbit = vbs gt half
  let bsbbit = vbsb gt half
  if ( bsbit ne expected[k] or bsbbit eq expected[k] )
    echo "BS wrong at $&tcheck s"
    let failed = 1
  end
  let k = k + 1
end

* POWER-DOWN HOLD
meas tran bsmin min v(bs) from=1690n to=2950n > /dev/null
meas tran bsbmax max v(bsb) from=1690n to=2950n > /dev/null
if ( bsmin lt 0.9*vsup or bsbmax gt 0.1*vsup )
  echo "BS did not hold in power-down"
  let failed = 1
end

* SUPPLY CURRENT
meas tran icomp avg i(vddc) from=50n to=1050n > /dev/null
meas tran ipdc avg i(vddc) from=1900n to=2900n > /dev/null
meas tran ipda avg i(vdda) from=1900n to=2900n > /dev/null
meas tran ipdp avg i(vrp) from=1900n to=2900n > /dev/null
meas tran ipdn avg i(vrn) from=1900n to=2900n > /dev/null

* Both resolve times are printed, and every printed value is judged.
if ( failed gt 0 )
  let tpos = 1u
  let tneg = 1u
end
let t_resolve_ns = tpos*1e9
echo "t_resolve_ns = $&t_resolve_ns"
let t_resolve_ns = tneg*1e9
echo "t_resolve_ns = $&t_resolve_ns"
let i_comp_ua = -icomp*1e6
let i_pd_na = (abs(ipdc) + abs(ipda) + abs(ipdp) + abs(ipdn))*1e9
echo "i_comp_ua = $&i_comp_ua"
echo "i_pd_na = $&i_pd_na"
.endc

.end
