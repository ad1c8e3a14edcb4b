Siclide wake-up with both integrators' outputs at a rail, 0.3 FS DC input
.include spice/siclide.spice
.include benches/fixtures/macro.inc
.param vin=0.3
.param rail=0

vinp INPS 0 {vcm + vin/2}
vinn INNS 0 {vcm - vin/2}
vpd PDS 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

* FLOATING OUTPUTS
* A long power-down leaves the outputs wherever leakage takes them. The operating point is solved
* in power-down with all four at VSS (rail = 0) or VDD (rail = 1), and they float from t = 0.
.ic v(xdut.X1P)={rail*vdd} v(xdut.X1N)={rail*vdd} v(xdut.X2P)={rail*vdd} v(xdut.X2N)={rail*vdd}

.control
set num_threads=1
save v(CLK) v(BS) v(PD) v(DV) v(VDD) v(xdut.X1P) v(xdut.X1N) v(xdut.X2P) v(xdut.X2N)
tran 2n 62u 0 20n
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
wrdata wave.txt clk bs pd dv vdd x1p x1n x2p x2n
.endc
.end
