noise: input-referred noise of the first integrator with its loads
.option num_threads=1
.include benches/fixtures/loop.inc
.param code = 6
.include benches/fixtures/tune_code.inc

* OTA UNDER TEST
Xdut VINP VINN D1P D1N X1P X1N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB1 VDD 0 integ1
Xinteg2 VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB2 VDD 0 integ2
Vdiff vd 0 dc 0 ac 1

* RESISTOR REPLICAS AND TEMPERATURE
* Two copies of one 100 k input resistor as the cell has it. The first gives its value, so the
* 16kTR floor of the four, and the second its own noise, which shows that the kit's poly
* resistors make thermal noise at this corner. Neither depends on names inside the DUT, so both
* hold on the extracted netlist.
Vrep rep 0 1
Xrep1 rep rep1 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Xrep2 rep1 rep2 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Xrep3 rep2 rep3 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Xrep4 rep3 0 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Irep 0 rpn dc 0 ac 1
Xrpn1 rpn rpn1 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Xrpn2 rpn1 rpn2 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Xrpn3 rpn2 rpn3 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Xrpn4 rpn3 0 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Btemp tk 0 v=temper+273.15

.control
op
let x1mv = 1e3*(v(X1P) - v(X1N))
let x2mv = 1e3*(v(X2P) - v(X2N))
let sumcm = (v(Xdut.SP) + v(Xdut.SN))/2
let opfail = 0
if abs(x1mv) > 10
  let opfail = 1
end
if abs(x2mv) > 10
  let opfail = 1
end
if abs(sumcm - 0.9) > 0.05
  let opfail = 1
end
let rres = abs(1/i(Vrep))
let floor = 1e6*sqrt(16*1.380649e-23*v(tk)*rres*(20e3 - 20))
set opfailtext = $&opfail
set floortext = $&floor
set x1text = $&x1mv

* INPUT-REFERRED, 20 HZ TO 20 KHZ
noise v(X1P,X1N) Vdiff dec 50 20 20e3 1
setplot noise1
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let density = inoise_spectrum^2
let in_total = 1e6*sqrt(mean((density[1,n-1] + density[0,n-2])/2*df)*(n - 1))
let in_excess = sqrt(abs(in_total^2 - $floortext^2))
set totaltext = $&in_total
set excesstext = $&in_excess

* REPLICA RESISTOR NOISE
* A 100 k resistor to ground, driven by a current, shows 4kTR at its node, half the floor of four.
noise v(rpn) Irep dec 50 20 20e3 1
setplot noise3
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let density = onoise_spectrum^2
let rep = 2e6*sqrt(mean((density[1,n-1] + density[0,n-2])/2*df)*(n - 1))
set reptext = $&rep

* CHECKS
* The replica must make its 4kTR, and the total can never lie below the resistors' floor.
let in_fig = $totaltext
if abs($reptext/$floortext - 1) > 0.05
  echo "poly resistor replica: $reptext uVrms against a floor of $floortext uVrms"
  let in_fig = 1e6
end
if $totaltext < 0.95*$floortext
  echo "total below the resistor floor: the input and DAC resistors make no noise"
  let in_fig = 1e6
end
if $opfailtext > 0
  let in_fig = 1e6
end
echo "in_uvrms = $&in_fig"
echo "r_floor_uvrms = $floortext"
echo "r_replica_uvrms = $reptext"
echo "excess_uvrms = $excesstext"
echo "op_fail = $opfailtext"
echo "op_x1_mv = $x1text"
.endc
.end
