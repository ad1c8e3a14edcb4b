* Records a 100 us run with the input for tools/bitstream.py step.
.control
set num_threads=1
save v(CLK) v(BS) v(RST) v(VDD) v(xdut.X1P) v(xdut.X1N) v(xdut.X2P) v(xdut.X2N) v(INPS) v(INNS)
tran 2n 100u 0 20n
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
let vin = v(INPS) - v(INNS)
wrdata wave.txt clk bs rst vdd x1p x1n x2p x2n vin
.endc
