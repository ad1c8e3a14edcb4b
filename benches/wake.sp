Siclide wake-up: converting, powered down, released, 0.3 FS DC input
.include spice/siclide.spice
.include benches/fixtures/macro.inc
.param vin=0.3

vinp INPS 0 {vcm + vin/2}
vinn INNS 0 {vcm - vin/2}
* Converting from 0.3 us, powered down from 10 us to 15 us
vpd PDS 0 pwl(0 {vdd} 0.3u {vdd} 0.301u 0 10u 0 10.001u {vdd} 15u {vdd} 15.001u 0)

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
