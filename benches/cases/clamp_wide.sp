Dead-zone clamp current far beyond the threshold, r = 0.5
.param r=0.5

* SOURCES
* As in the clamp testbench: x1 = u - r, one unit of x1 is 0.5 V differential.
Vu uu 0 0
Binp inps 0 V = {vcm} + 0.5 * {r}
Binn inns 0 V = {vcm} - 0.5 * {r}
Bx1p x1ps 0 V = {vcm} + 0.25 * (v(uu) - {r})
Bx1n x1ns 0 V = {vcm} - 0.25 * (v(uu) - {r})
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
save uu vclp#branch vcln#branch
dc vu 0 5.05 0.05

* CURRENT AT EACH U
* The current that reduces v is in uA, and equals d (u - U) for a linear clamp.
let iclamp = (vcln#branch - vclp#branch) / 2 * 1e6
meas dc i2 find iclamp at=2 > /dev/null
meas dc i3 find iclamp at=3 > /dev/null
meas dc i4 find iclamp at=4 > /dev/null
meas dc i5 find iclamp at=5 > /dev/null
let d2 = i2 / 0.7
let d3 = i3 / 1.7
let d4 = i4 / 2.7
let d5 = i5 / 3.7
echo "i_u2_ua = $&i2"
echo "i_u3_ua = $&i3"
echo "i_u4_ua = $&i4"
echo "i_u5_ua = $&i5"
echo "d_u2 = $&d2"
echo "d_u3 = $&d3"
echo "d_u4 = $&d4"
echo "d_u5 = $&d5"
.endc
.end
