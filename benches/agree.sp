Siclide whole circuit, 0.5 FS sine at 20 kHz for the model agreement
.param vin=0.5 fsig=20k
.param settle=25u periods=2
.param tstop={settle + periods/fsig}
.csparam tstop={tstop}
.include spice/siclide.spice
.include benches/fixtures/macro.inc

vinp INPS 0 sin({vcm} {vin/2} {fsig})
vinn INNS 0 sin({vcm} {-vin/2} {fsig})
vpd PDS 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* RECORD
* Every vector is written from t = 0, so that the model's clock can be lined up with CLK and DV.
.control
set num_threads=1
save v(CLK) v(BS) v(DV) v(xdut.X1P) v(xdut.X1N)
tran 2n $&tstop 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
let clk = v(CLK)
let bs = v(BS)
let dv = v(DV)
let x1p = v(xdut.X1P)
let x1n = v(xdut.X1N)
wrdata agree.txt clk bs dv x1p x1n
.endc
.end
