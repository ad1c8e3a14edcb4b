Bias start-up after a supply ramp with power-down held

* SUPPLY AND POWER-DOWN
* PD comes from a kit inverter on the ramping supply, so it follows VDD up and is
* released by a 1 ns edge at 11 us.
Vsup vdd 0 pwl(0 0 10u {vdd})
Vmeas vdd vdd_bias 0
Vpdin pd_n 0 pwl(0 0 11u 0 11.001u {vdd})
Xpd pd_n 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* BIAS AND ITS CONSUMERS
Xdut pd ib1 ib2 ibc ibt vdd_bias 0 bias
Vam1 ib1 d1 0
Vam2 ib2 d2 0
Vam3 ibc d3 0
Vam4 ibt d4 0
XMD1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
save pd vmeas#branch vam1#branch vam2#branch vam3#branch vam4#branch
tran 2n 16u 0 5n

* Every figure is taken from vectors on an even time grid, because the
* meas command prints its own lines.
linearize pd vmeas#branch vam1#branch vam2#branch vam3#branch vam4#branch
let iout = (vam1#branch + vam2#branch + vam3#branch + vam4#branch) / 4

* POWER-DOWN CURRENT
let window = (time ge 10.5u) and (time le 11u)
let ipd = mean(window * vmeas#branch) / mean(window)

* SETTLED CURRENT
let window = (time ge 15u) and (time le 16u)
let ifinal = mean(window * iout) / mean(window)

* RELEASE
let pd_high = v(pd)[5400]
let released = (time gt 10.9u) and (v(pd) lt 0.5 * pd_high)
let trel = vecmin(time + 1 - released)

* TIME TO 90%
* The last sample outside 90% to 110% of the settled current is taken, so a
* current that rings or overshoots is timed to where it stays in the band.
let after = time gt trel
let outside = (iout lt 0.9 * ifinal) or (iout gt 1.1 * ifinal)
let tlast = vecmax(after * outside * time)
let t_start_us = (tlast - trel) * 1e6
if trel > 12u
  let t_start_us = 1000
end
if ifinal < 2u
  let t_start_us = 1000
end

let ib_ua = ifinal * 1e6
let i_pd_na = ipd * 1e9
echo "t_start_us = $&t_start_us"
echo "ib_ua = $&ib_ua"
echo "i_pd_na = $&i_pd_na"
.endc
.end
