comp with the dac: input-referred offset at X2P - X2N
.include benches/fixtures/comp_dac.inc

.control
save v(clk) v(xcomp.q) v(vddc)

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
echo "offset_mv = $&offset_mv"
.endc

.end
