tune: replica trials at all sixteen codes, the decision point, the search result and the supply current

* SUPPLIES AND REFERENCES
VDDT vddt 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VRP vrp 0 {vrefp}
VRN vrn 0 {vrefn}
RRP vrp vrefp 10
RRN vrn vrefn 10

* CLOCK AND POWER-DOWN
* CLK rises at 125 ns + k 250 ns. The bias is released at 10 ns, as PD is at the start of a wake-up.
VCK ck0 0 PULSE(0 {vdd} 124.5n 1n 1n 124n 250n)
XC1 ck0 0 0 vddl vddl ck1 sky130_fd_sc_hd__inv_1
XC2 ck1 0 0 vddl vddl clk sky130_fd_sc_hd__inv_2
VPD pd0 0 PWL(0 {vdd} 10n {vdd} 11n 0)
XP1 pd0 0 0 vddl vddl pd1 sky130_fd_sc_hd__inv_1
XP2 pd1 0 0 vddl vddl pd sky130_fd_sc_hd__inv_1

* SEQUENCER OUTPUTS
* Kit flip-flops clocked by CLK and kit buffers give tune_pd, CHG and the trial code the delays
* of the sequencer. tune_pd falls at edge 2, and trial j at code j starts at edge 4 + 2j, with CHG
* high until edge 5 + 2j and CMP sampled at edge 6 + 2j. tune_pd rises at the last sample, edge 36.
* Each data input changes 60 ns after a falling edge.
VPDD pdd 0 PWL(0n {vdd} 560n {vdd} 561n 0 9060n 0 9061n {vdd})
VCHGD chgd 0 PWL(0n 0 1060n 0 1061n {vdd} 1310n {vdd} 1311n 0 1560n 0 1561n {vdd} 1810n {vdd}
+ 1811n 0 2060n 0 2061n {vdd} 2310n {vdd} 2311n 0 2560n 0 2561n {vdd} 2810n {vdd} 2811n 0 3060n 0
+ 3061n {vdd} 3310n {vdd} 3311n 0 3560n 0 3561n {vdd} 3810n {vdd} 3811n 0 4060n 0 4061n {vdd}
+ 4310n {vdd} 4311n 0 4560n 0 4561n {vdd} 4810n {vdd} 4811n 0 5060n 0 5061n {vdd} 5310n {vdd}
+ 5311n 0 5560n 0 5561n {vdd} 5810n {vdd} 5811n 0 6060n 0 6061n {vdd} 6310n {vdd} 6311n 0 6560n 0
+ 6561n {vdd} 6810n {vdd} 6811n 0 7060n 0 7061n {vdd} 7310n {vdd} 7311n 0 7560n 0 7561n {vdd}
+ 7810n {vdd} 7811n 0 8060n 0 8061n {vdd} 8310n {vdd} 8311n 0 8560n 0 8561n {vdd} 8810n {vdd}
+ 8811n 0)
VT0D t0d 0 PWL(0n 0 1560n 0 1561n {vdd} 2060n {vdd} 2061n 0 2560n 0 2561n {vdd} 3060n {vdd} 3061n 0
+ 3560n 0 3561n {vdd} 4060n {vdd} 4061n 0 4560n 0 4561n {vdd} 5060n {vdd} 5061n 0 5560n 0
+ 5561n {vdd} 6060n {vdd} 6061n 0 6560n 0 6561n {vdd} 7060n {vdd} 7061n 0 7560n 0 7561n {vdd}
+ 8060n {vdd} 8061n 0 8560n 0 8561n {vdd})
VT1D t1d 0 PWL(0n 0 2060n 0 2061n {vdd} 3060n {vdd} 3061n 0 4060n 0 4061n {vdd} 5060n {vdd} 5061n 0
+ 6060n 0 6061n {vdd} 7060n {vdd} 7061n 0 8060n 0 8061n {vdd})
VT2D t2d 0 PWL(0n 0 3060n 0 3061n {vdd} 5060n {vdd} 5061n 0 7060n 0 7061n {vdd})
VT3D t3d 0 PWL(0n {vdd} 1060n {vdd} 1061n 0 5060n 0 5061n {vdd})
XFPD clk pdd 0 0 vddl vddl pdq sky130_fd_sc_hd__dfxtp_1
XFCH clk chgd 0 0 vddl vddl chgq sky130_fd_sc_hd__dfxtp_1
XFT0 clk t0d 0 0 vddl vddl t0q sky130_fd_sc_hd__dfxtp_1
XFT1 clk t1d 0 0 vddl vddl t1q sky130_fd_sc_hd__dfxtp_1
XFT2 clk t2d 0 0 vddl vddl t2q sky130_fd_sc_hd__dfxtp_1
XFT3 clk t3d 0 0 vddl vddl t3q sky130_fd_sc_hd__dfxtp_1
XBPD pdq 0 0 vddl vddl tune_pd sky130_fd_sc_hd__buf_2
XBCH chgq 0 0 vddl vddl chg sky130_fd_sc_hd__buf_2
XBT0 t0q 0 0 vddl vddl tune0 sky130_fd_sc_hd__buf_2
XBT1 t1q 0 0 vddl vddl tune1 sky130_fd_sc_hd__buf_2
XBT2 t2q 0 0 vddl vddl tune2 sky130_fd_sc_hd__buf_2
XBT3 t3q 0 0 vddl vddl tune3 sky130_fd_sc_hd__buf_2

* BIAS AND TUNE CELL
Xbias pd ib1 ib2 ibc ibt vddb 0 bias
VIBT ibt ibt_cell 0
Xtune vrefp vrefn clk chg cmp tune0 tune1 tune2 tune3 tune_pd ibt_cell vddt 0 tune
XMD1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 ibc ibc 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRE LOADS
* The MIM model has no bottom plate, so 13 fF a unit (m3 area and edge) is placed on each bottom
* plate: the fixed part on OUT and each group on its own node.
CBPF xtune.out 0 190f
CBP0 xtune.g0 0 13f
CBP1 xtune.g1 0 26f
CBP2 xtune.g2 0 52f
CBP3 xtune.g3 0 104f
CWS xtune.s 0 10f
CWCMP cmp 0 20f

* RC OF ONE SEGMENT AND ONE UNIT
* integ1's segment and unit, out of the circuit, give the RC spread at this corner.
VRS rs 0 1
XRS rs 0 0 sky130_fd_pr__res_high_po_1p41 l=107.35
VCU cu 0 PWL(0 0 10u 1)
XCU cu 0 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94

.control
set num_threads=1
* Gear integration: with trapezoidal steps of 0.5 ns the StrongARM's regeneration rang numerically
* and decided against its input at ss_hot. A trapezoidal run at 0.1 ns agreed with this one within
* 0.02 mV of margin and took five times longer.
option method=gear
save v(clk) v(cmp) v(chg) v(xtune.out) v(xtune.vth) v(xtune.vb) i(vddt) i(vibt) i(vrp) i(vrn) i(vrs) i(vcu)
tran 0.5n 11.2u

* RC SPREAD
* rc_tt is the product at tt from this bench. The ideal code makes integ1's R C(code) equal its value
* at tt, where C(code) = C (0.70 + 0.0467 code) and C(6.424) = C.
let rc_tt = 14.604e-9
meas tran iseg find i(vrs) at=5u > /dev/null
meas tran icu find i(vcu) at=5u > /dev/null
let rc = (1/abs(iseg)) * abs(icu)*10e-6
let x_rc = (rc_tt/rc - 0.70)/0.0467
let rc_ratio = rc/rc_tt

* TRIALS
* For trial j: start of integration at edge 4 + 2j, comparison at the falling edge 250 ns later,
* sample at edge 6 + 2j. OUT before the start, OUT and VTH before the comparison, and CMP 10 ns
* either side of the sample.
meas tran vsup find v(clk) at=124n > /dev/null
meas tran vsup find v(clk) at=240n > /dev/null
let half = vsup/2
let cmpbit = vector(16)
let yratio = vector(16)
let margin = vector(16)
let unstable = 0
let j = 0
while j lt 16
  let tstart = 125n + 250n*(4 + 2*j) - 3n
  let tcomp = 250n*(6 + 2*j) - 3n
  let tsample = 125n + 250n*(6 + 2*j)
  let tbefore = tsample - 10n
  let tafter = tsample + 10n
  meas tran vstart find v(xtune.out) at=$&tstart > /dev/null
  meas tran vhold find v(xtune.out) at=$&tcomp > /dev/null
  meas tran vth find v(xtune.vth) at=$&tcomp > /dev/null
  meas tran cmpa find v(cmp) at=$&tbefore > /dev/null
  meas tran cmpb find v(cmp) at=$&tafter > /dev/null
  let bita = cmpa gt half
  let bitb = cmpb gt half
  if bita ne bitb
    let unstable = unstable + 1
  end
  let cmpbit[j] = bitb
  let yratio[j] = (vstart - vth)/(vstart - vhold)
  let margin[j] = (vth - vhold)*1e3
  let j = j + 1
end

* DECISION POINT
* The replica's capacitance is 14.5 + t units at trial code t, so y = (vstart - vth) / (vstart - vhold)
* is linear in t and reaches 1 at the trip. Interpolate between the codes around it, or extrapolate
* from the end pair. This is the replica's own trip: the comparator's offset is not in it, and shows
* only in the CMP decisions.
let k = 0
let found = 0
while k lt 15
  if found eq 0
    if yratio[k] le 1 and yratio[k+1] gt 1
      let found = 1
      let kk = k
    end
  end
  let k = k + 1
end
if found eq 0
  let kk = 0
  if yratio[15] le 1
    let kk = 14
  end
end
let t_trip = kk + (1 - yratio[kk])/(yratio[kk+1] - yratio[kk])
let x_read = t_trip - 0.5

* SEARCH
* The four trials of the search, taken from the sixteen trials: a bit is kept when its trial passes.
let code = 0
let bitw = 8
while bitw ge 1
  let trial = code + bitw
  if cmpbit[trial] gt 0
    let code = trial
  end
  let bitw = bitw/2
end

* MONOTONIC DECISIONS
let flips = 0
let k = 0
while k lt 15
  if cmpbit[k] ne cmpbit[k+1]
    let flips = flips + 1
  end
  let k = k + 1
end

* SUPPLY CURRENT
* Tuning runs from edge 4 to edge 36. CHG is high from edge 18 to 19 in trial 7. Power-down is
* taken over the last microsecond, 1 us after tune_pd rose, with the clock running.
meas tran itune avg i(vddt) from=1125n to=9125n > /dev/null
meas tran ibias avg i(vibt) from=1125n to=9125n > /dev/null
meas tran ichg avg i(vddt) from=4625n to=4875n > /dev/null
meas tran ihold avg i(vddt) from=4875n to=5125n > /dev/null
meas tran irefp avg i(vrp) from=1125n to=9125n > /dev/null
meas tran irefn avg i(vrn) from=1125n to=9125n > /dev/null
meas tran ipdt avg i(vddt) from=10.2u to=11.2u > /dev/null
meas tran ipdb avg i(vibt) from=10.2u to=11.2u > /dev/null
meas tran ipdp avg i(vrp) from=10.2u to=11.2u > /dev/null
meas tran ipdn avg i(vrn) from=10.2u to=11.2u > /dev/null

let j = 0
while j lt 16
  let bit = cmpbit[j]
  let mv = margin[j]
  let yv = yratio[j]
  echo "trial $&j cmp $&bit margin_mv $&mv y $&yv"
  let j = j + 1
end
let i_tune_ua = -itune*1e6
let i_ibt_ua = ibias*1e6
let i_total_ua = i_tune_ua + i_ibt_ua
let i_chg_ua = -ichg*1e6 + i_ibt_ua
let i_hold_ua = -ihold*1e6 + i_ibt_ua
let i_ref_ua = -irefp*1e6
let i_pd_na = (abs(ipdt) + abs(ipdb) + abs(ipdp) + abs(ipdn))*1e9
let rc_ns = rc*1e9
echo "rc_ns = $&rc_ns"
echo "rc_ratio = $&rc_ratio"
echo "x_rc = $&x_rc"
echo "t_trip = $&t_trip"
echo "x_read = $&x_read"
echo "search_code = $&code"
echo "cmp_flips = $&flips"
echo "cmp_unstable = $&unstable"
echo "i_tune_ua = $&i_tune_ua"
echo "i_ibt_ua = $&i_ibt_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_chg_ua = $&i_chg_ua"
echo "i_hold_ua = $&i_hold_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "i_pd_na = $&i_pd_na"
.endc

.end
