Siclide wake-up: converting, powered down, released, 0.3 FS DC input
.include spice/siclide.spice
.param vin=0.3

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
* Converting from 0.3 us, powered down from 10 us to 15 us
vpd PDS 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0)
xclk1 CLKS 0 0 VDDB VDDB CLKB sky130_fd_sc_hd__inv_2
xclk2 CLKB 0 0 VDDB VDDB CLK sky130_fd_sc_hd__inv_4
xpd1 PDS 0 0 VDDB VDDB PDB sky130_fd_sc_hd__inv_1
xpd2 PDB 0 0 VDDB VDDB PD sky130_fd_sc_hd__inv_2

xdut VINP VINN VREFP VREFN CLK PD RST BS DV VDD 0 siclide

.control
set num_threads=1
save v(CLK) v(BS) v(PD) v(DV) v(VDD)
tran 2n 74u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
let clk = v(CLK)
let bs = v(BS)
let pd = v(PD)
let dv = v(DV)
let vdd = v(VDD)
wrdata wave.txt clk bs pd dv vdd
.endc
.end
