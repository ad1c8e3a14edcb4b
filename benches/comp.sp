comp with the dac: input-referred offset, resolve time at 1 mV, BS timing, supply and power-down current

* SUPPLIES AND REFERENCES
VDDC vddc 0 {vdd}
VDDA vdda 0 {vdd}
VDRV vdrv 0 {vdd}
VRP vrp 0 {vrefp}
VRN vrn 0 {vrefn}
RRP vrp vrefp 10
RRN vrn vrefn 10
VSUM sum 0 {vcm}

* INTEG2 OUTPUTS
* CLK rises at 50 ns + k 250 ns, and e1 to e7 are the differentials decided at those edges.
* The offset search uses the first four edges. The timing run then places the gate differential
* at +100 mV, -100 mV, +1 mV, -1 mV, -1 mV, +100 mV and +1 mV from the comparator's own threshold,
* so 1 mV is decided both against and along the previous decision.
* e3 to e7 are first guesses for c = 0.45 and are refined from a first run.
* The source resistance adds to the 18 k leg of the divider, so it is kept near the closed-loop
* output resistance of the OTA. A 1 k source would raise c by 5%.
.param big=100m
.param e1=100m e2=-100m e3=-39.70m e4=39.70m e5=-41.78m e6=100m e7=41.78m
VINP inp0 0 PWL(0 {vcm+e1/2} 70n {vcm+e1/2} 71n {vcm+e2/2} 320n {vcm+e2/2} 321n {vcm+e3/2}
+ 570n {vcm+e3/2} 571n {vcm+e4/2} 820n {vcm+e4/2} 821n {vcm+e5/2} 1070n {vcm+e5/2} 1071n {vcm+e6/2}
+ 1320n {vcm+e6/2} 1321n {vcm+e7/2} 1570n {vcm+e7/2} 1571n {vcm-big/2})
VINN inn0 0 PWL(0 {vcm-e1/2} 70n {vcm-e1/2} 71n {vcm-e2/2} 320n {vcm-e2/2} 321n {vcm-e3/2}
+ 570n {vcm-e3/2} 571n {vcm-e4/2} 820n {vcm-e4/2} 821n {vcm-e5/2} 1070n {vcm-e5/2} 1071n {vcm-e6/2}
+ 1320n {vcm-e6/2} 1321n {vcm-e7/2} 1570n {vcm-e7/2} 1571n {vcm+big/2})
RINP inp0 inp 100
RINN inn0 inn 100

* CLOCK AND POWER-DOWN THROUGH KIT INVERTERS
VCK ck0 0 PULSE(0 {vdd} 49.5n 1n 1n 124n 250n)
XC1 ck0 0 0 vdrv vdrv ck1 sky130_fd_sc_hd__inv_1
XC2 ck1 0 0 vdrv vdrv clk sky130_fd_sc_hd__inv_2
VPD pd0 0 PWL(0 0 1700n 0 1701n {vdd})                  ; after the last decision, clock running
XP1 pd0 0 0 vdrv vdrv pd1 sky130_fd_sc_hd__inv_1
XP2 pd1 0 0 vdrv vdrv pd sky130_fd_sc_hd__inv_1

XCOMP inp inn d3p d3n clk pd bs bsb vddc 0 comp
XDAC bs bsb pd vrefp vrefn d1p d1n d2p d2n d3p d3n vdda 0 dac

* DAC LOADS
* integ1 and integ2 input resistors, wire estimate
XL1P d1p sum 0 sky130_fd_pr__res_high_po_0p69 l=211.2
XL1N d1n sum 0 sky130_fd_pr__res_high_po_0p69 l=211.2
XL2P d2p sum 0 sky130_fd_pr__res_high_po_0p69 l=1060.5
XL2N d2n sum 0 sky130_fd_pr__res_high_po_0p69 l=1060.5
CW1P d1p 0 100f
CW1N d1n 0 100f
CW2P d2p 0 100f
CW2N d2n 0 100f
CW3P d3p 0 100f
CW3N d3n 0 100f
CWBS bs 0 50f
CWBSB bsb 0 50f

.control
save v(clk) v(bs) v(bsb) v(vddc) v(inp0) v(inn0) v(xcomp.q) v(xcomp.gp) v(xcomp.gn) i(vddc) i(vdda) i(vrp) i(vrn)

* OFFSET SEARCH
* Edge 2 follows a +1 decision and edge 4 a -1 decision, and both are bisected in one run for the
* differential at which Q flips. The flips lie near the DAC term of 40.7 mV at the pins, of
* opposite sign, and their mean is the offset referred to X2P - X2N. The first two runs check
* that both flips lie within 24 mV of it, or else the offset prints as 1 V with its sign.
* Each run makes a new plot, so the search keeps its state in variables.
set a_lo = 16.7e-3
set a_hi = 64.7e-3
set b_lo = -64.7e-3
set b_hi = -16.7e-3
set inrange = 1
alterparam e1 = 0.1
alterparam e3 = -0.1
foreach step 1 2 3 4 5 6 7 8 9 10 11 12
  set test_a = $a_lo
  set test_b = $b_lo
  if $step eq 2
    set test_a = $a_hi
    set test_b = $b_hi
  end
  if $step gt 2
    let mid = ($a_lo + $a_hi)/2
    set test_a = "$&mid"
    let mid = ($b_lo + $b_hi)/2
    set test_b = "$&mid"
  end
  alterparam e2 = $test_a
  alterparam e4 = $test_b
  reset
  tran 50p 820n
  meas tran search_vdd find v(vddc) at=40n > /dev/null
  meas tran q_a find v(xcomp.q) at=540n > /dev/null
  meas tran q_b find v(xcomp.q) at=815n > /dev/null
  let high_a = q_a gt search_vdd/2
  let high_b = q_b gt search_vdd/2
  if $step eq 1
    if high_a or high_b
      set inrange = -1
    end
  end
  if $step eq 2
    if (high_a eq 0) or (high_b eq 0)
      let range_flag = 2 * $inrange
      set inrange = "$&range_flag"
    end
  end
  if $step gt 2
    if high_a
      set a_hi = $test_a
    else
      set a_lo = $test_a
    end
    if high_b
      set b_hi = $test_b
    else
      set b_lo = $test_b
    end
  end
end
let offset_mv = 1e3*($a_lo + $a_hi + $b_lo + $b_hi)/4
if $inrange ne 1
  echo "comparator flip outside the offset search span"
  let offset_mv = 1e3*sgn($inrange)
end
let offset_gate = 0.961e-3*offset_mv
set offset_text = "$&offset_mv"
set offset_gate_text = "$&offset_gate"

* GATE DIFFERENTIAL REFINEMENT
* The divider passes e with a gain of about 0.961, so the first run's error is scaled back to e.
* The first guesses assume c = 0.45. A first-run miss above 1 mV at any edge means a wrong DAC weight
* or sign, which the refinement would otherwise hide.
* The first guesses are shifted by the offset, so that every edge decides as planned and the
* previous decision sets the DAC term that each guess assumes.
alterparam e1 = 0.1
alterparam e2 = -0.1
let guess = -39.70m + 1e-3*offset_mv
alterparam e3 = $&guess
let guess = 39.70m + 1e-3*offset_mv
alterparam e4 = $&guess
let guess = -41.78m + 1e-3*offset_mv
alterparam e5 = $&guess
let guess = 41.78m + 1e-3*offset_mv
alterparam e7 = $&guess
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
let vgos = $offset_gate_text
let firstmiss = (abs(vg3 - vgos - 1m) gt 1m) or (abs(vg4 - vgos + 1m) gt 1m) or (abs(vg5 - vgos + 1m) gt 1m) or (abs(vg7 - vgos - 1m) gt 1m)
set firstmiss_text = "$&firstmiss"
let ein = v(inp0) - v(inn0)
meas tran ein3 find ein at=548n > /dev/null
meas tran ein4 find ein at=798n > /dev/null
meas tran ein5 find ein at=1048n > /dev/null
meas tran ein7 find ein at=1548n > /dev/null
let e3new = ein3 + ($offset_gate_text + 1m - vg3)/0.961
let e4new = ein4 + ($offset_gate_text - 1m - vg4)/0.961
let e5new = ein5 + ($offset_gate_text - 1m - vg5)/0.961
let e7new = ein7 + ($offset_gate_text + 1m - vg7)/0.961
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
let vgos = $offset_gate_text
let vgerror = abs(vg3 - vgos - 1m) + abs(vg4 - vgos + 1m) + abs(vg5 - vgos + 1m) + abs(vg7 - vgos - 1m)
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
echo "offset_mv = $offset_text"
.endc

.end
