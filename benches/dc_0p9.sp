Siclide whole circuit, DC input at 0.9 of full scale
.include spice/siclide.spice
.param vin=0.9

* SUPPLIES AND REFERENCES
vdd VDD 0 {vdd}
vbench VDDB 0 {vdd}
vrefp REFPS 0 {vrefp}
vrefn REFNS 0 {vrefn}
rrefp REFPS VREFP 10
rrefn REFNS VREFN 10

* INPUT
vinp INPS 0 {vcm + vin/2}
vinn INNS 0 {vcm - vin/2}
rinp INPS VINP 100
rinn INNS VINN 100
cinp VINP 0 1p
cinn VINN 0 1p

* CLOCK AND POWER-DOWN
vclk CLKS 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
vpd PDS 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
xclk1 CLKS 0 0 VDDB VDDB CLKB sky130_fd_sc_hd__inv_2
xclk2 CLKB 0 0 VDDB VDDB CLK sky130_fd_sc_hd__inv_4
xpd1 PDS 0 0 VDDB VDDB PDB sky130_fd_sc_hd__inv_1
xpd2 PDB 0 0 VDDB VDDB PD sky130_fd_sc_hd__inv_2

xdut VINP VINN VREFP VREFN CLK PD RST BS DV VDD 0 siclide

.control
set num_threads=1
save v(CLK) v(BS) v(RST) v(VDD) v(xdut.X1P) v(xdut.X1N) v(xdut.X2P) v(xdut.X2N) v(REFPS) v(REFNS) i(vdd) i(vrefp) i(vrefn)
tran 2n 68u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
let clk = v(CLK)
let bs = v(BS)
let rst = v(RST)
let vdd = v(VDD)
let x1p = v(xdut.X1P)
let x1n = v(xdut.X1N)
let x2p = v(xdut.X2P)
let x2n = v(xdut.X2N)
let power = -(v(VDD)*i(vdd) + v(REFPS)*i(vrefp) + v(REFNS)*i(vrefn))
wrdata wave.txt clk bs rst vdd x1p x1n x2p x2n power
.endc
.end
