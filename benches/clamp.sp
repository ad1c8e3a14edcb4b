Dead-zone clamp threshold, gain and lock margin, swept in u both ways

* SOURCES
* u and r are set by two bench sources, and behavioural sources turn them into
* the input and X1 pairs (x1 = u - r, one unit of x1 is 0.5 V differential).
Vu uu 0 0
Vr rr 0 0
Binp inps 0 V = {vcm} + 0.5 * v(rr)
Binn inns 0 V = {vcm} - 0.5 * v(rr)
Bx1p x1ps 0 V = {vcm} + 0.25 * (v(uu) - v(rr))
Bx1n x1ns 0 V = {vcm} - 0.25 * (v(uu) - v(rr))
Rinp inps vinp 100
Rinn inns vinn 100
Cinp vinp 0 1p
Cinn vinn 0 1p
Rx1p x1ps x1p 300
Rx1n x1ns x1n 300
Vrefp refps 0 {vrefp}
Vrefn refns 0 {vrefn}
Rrefp refps vrefp 10
Rrefn refns vrefn 10

* SUMMING NODES OF INTEG2
Vclp iclp 0 {vcm}
Vcln icln 0 {vcm}

* POWER-DOWN AND BIAS
Vpdn pd_n 0 {vdd}
Vdd vdd 0 {vdd}
Xpd pd_n 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xbias pd ib1 ib2 ibc ibt vdd 0 bias
XMD1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

Xdut vinp vinn x1p x1n vrefp vrefn iclp icln pd ibc vdd 0 clamp

.control
set num_threads=1

* CASCODE BIAS HEADROOM
* XMT5 sinks the branch that sets the cascode gates, with its drain at vcg. Its
* saturation margin is printed from the operating point at u = 0.
save xdut.vcg @m.xdut.xmt5.msky130_fd_pr__nfet_01v8[vdsat]
op
let t5_margin = 1e3 * (v(xdut.vcg) - @m.xdut.xmt5.msky130_fd_pr__nfet_01v8[vdsat])
set t5text = "$&t5_margin"
destroy all

save uu vclp#branch vcln#branch

* SWEEPS
* dc1 sweeps x1 at r = 0 over both signs. dc2 and dc3 hold r at +0.9 and -0.9
* and sweep x1 = u - r. The sweeps run to 5 units, past the railed first
* integrator, so that the lock margin covers an overload.
dc vu -5 5 0.02
alter vr dc = 0.9
dc vu 0.9 5 0.02
alter vr dc = -0.9
dc vu -5 -0.9 0.02

* LINE FITS
* Side 1 is u > 0 and side 2 is u < 0. The current that reduces v is fitted
* between 0.15 and 0.6 uA by least squares, and U is where that line crosses
* zero. When no point falls in the band the fit is retried on the reversed
* current, so a wrong sign gives a negative d and a dead output gives d = 0.
foreach plot dc1 dc2 dc3
  setplot $plot
  foreach side 1 2
    let sgn = 3 - 2 * $side
    let x = sgn * v(uu)
    let y = sgn * (vcln#branch - vclp#branch) / 2
    let band = (x gt 0) and (y ge 0.15u) and (y le 0.6u)
    let count = mean(band) * length(band)
    let flip = 1
    if count < 3
      let y = -y
      let band = (x gt 0) and (y ge 0.15u) and (y le 0.6u)
      let count = mean(band) * length(band)
      let flip = -1
    end
    let ufit = 0
    let dfit = 0
    if count > 2.5
      let mx = mean(band * x) / mean(band)
      let my = mean(band * y) / mean(band)
      let sxy = mean(band * x * y) / mean(band) - mx * my
      let sxx = mean(band * x * x) / mean(band) - mx * mx
      let slope = sxy / sxx
      let ufit = mx - my / slope
      let dfit = flip * slope * 1e6
    end
    set u_{$plot}_{$side} = "$&ufit"
    set d_{$plot}_{$side} = "$&dfit"

    * LOCK MARGIN
    * The least of |u| - c(u) from 1.3 to 5 units, with c in uA. A sweep that
    * stops short of 5 units leaves too few points and prints -1.
    let current = sgn * (vcln#branch - vclp#branch) / 2 * 1e6
    let reach = (x ge 1.2999) and (x le 5.0001)
    let points = mean(reach) * length(reach)
    let lock = -1
    if points > 180
      let lock = vecmin(reach * (x - current) + (1 - reach) * 100)
    end
    set lock_{$plot}_{$side} = "$&lock"
  end

  let dead = abs(v(uu)) le 1.1
  let ip = vecmax(dead * abs(vclp#branch))
  let in = vecmax(dead * abs(vcln#branch))
  set idead_p_{$plot} = "$&ip"
  set idead_n_{$plot} = "$&in"
end

* FIGURES
* Each side has two sweeps and prints both, and every printed value is judged.
echo "u_pos = $u_dc1_1"
echo "u_pos = $u_dc2_1"
echo "u_neg = $u_dc1_2"
echo "u_neg = $u_dc3_2"
echo "d_pos = $d_dc1_1"
echo "d_pos = $d_dc2_1"
echo "d_neg = $d_dc1_2"
echo "d_neg = $d_dc3_2"
echo "t5_margin_mv = $t5text"
echo "lock_margin = $lock_dc1_1"
echo "lock_margin = $lock_dc2_1"
echo "lock_margin = $lock_dc1_2"
echo "lock_margin = $lock_dc3_2"
foreach idead $idead_p_dc1 $idead_n_dc1 $idead_p_dc2 $idead_n_dc2 $idead_p_dc3 $idead_n_dc3
  let i_dead_na = 1e9 * $idead
  echo "i_dead_na = $&i_dead_na"
end
.endc
.end
