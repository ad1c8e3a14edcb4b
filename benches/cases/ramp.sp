Siclide supply ramp with the references and the input present, then wake-up at 0.3 FS
.include spice/siclide.spice
.include benches/fixtures/macro.inc
.param vin=0.3
.csparam supply={vdd}

vinp INPS 0 {vcm + vin/2}
vinn INNS 0 {vcm - vin/2}
* PD is released at 14 us, 4 us after the ramp ends.
vpd PDS 0 pwl(0 {vdd} 14u {vdd} 14.001u 0)

.control
set num_threads=1

* SUPPLY RAMP
* Both supplies of macro.inc ramp from 0 to VDD in 10 us, so PD and CLK come up with VDD
* while the references and the input are already at their full values.
alter @vdd[pwl] = [ 0 0 10u $&supply ]
alter @vbench[pwl] = [ 0 0 10u $&supply ]

save v(CLK) v(BS) v(PD) v(DV) v(VDD) v(xdut.X1P) v(xdut.X1N) v(xdut.X2P) v(xdut.X2N) i(vrefp) i(vrefn)
tran 2n 74u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
let clk = v(CLK)
let bs = v(BS)
let pd = v(PD)
let dv = v(DV)
let vdd = v(VDD)
let x1p = v(xdut.X1P)
let x1n = v(xdut.X1N)
let x2p = v(xdut.X2P)
let x2n = v(xdut.X2N)
let irefp = -i(vrefp)
let irefn = -i(vrefn)
wrdata wave.txt clk bs pd dv vdd x1p x1n x2p x2n irefp irefn
.endc
.end
