Siclide whole circuit, 0.5 FS sine at 20 kHz for the model agreement
.param vin=0.5 fsig=20k
.param settle=25u periods=2
.param tstop={settle + periods/fsig}
.csparam tstop={tstop}
.csparam vin={vin}
.csparam fsig={fsig}
.include spice/siclide.spice
.include benches/fixtures/macro.inc

vinp INPS 0 sin({vcm} {vin/2} {fsig})
vinn INNS 0 sin({vcm} {-vin/2} {fsig})
vpd PDS 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)

* RECORD
* Every vector is written from t = 0, so that the model's clock can be lined up with CLK and its
* resets released when RST and RST1 fall.
.control
set num_threads=1
save v(CLK) v(BS) v(DV) v(RST) v(xdut.RST1) v(VDD) v(xdut.X1P) v(xdut.X1N) v(xdut.TU0) v(xdut.TU1) v(xdut.TU2) v(xdut.TU3)
option klu
tran 2n $&tstop 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
let clk = v(CLK)
let bs = v(BS)
let dv = v(DV)
let rst = v(RST)
let rst1 = v(xdut.RST1)
let x1p = v(xdut.X1P)
let x1n = v(xdut.X1N)
wrdata agree.txt clk bs dv rst rst1 x1p x1n

* INPUT SINE
* The model runs the same sine from t = 0.
echo "vin = $&vin"
echo "fsig = $&fsig"

* TUNING CODE
* The code that the circuit chose, read at the end of the run.
let half = v(VDD)[0] / 2
let last = length(v(DV)) - 1
let code = (v(xdut.TU0)[last] gt half) + 2 * (v(xdut.TU1)[last] gt half) + 4 * (v(xdut.TU2)[last] gt half) + 8 * (v(xdut.TU3)[last] gt half)
echo "code = $&code"
.endc
.end
