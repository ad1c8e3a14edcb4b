noise: input-referred noise of the first integrator with its loads
.option num_threads=1

* SUPPLY, REFERENCES AT THE COMMON MODE, CONTROLS
Vdd VDD 0 {vdd}
Vrefp refp 0 {vcm}
Vrefn refn 0 {vcm}
Rrefp refp VREFP 10
Rrefn refn VREFN 10
Xpdinv VDD 0 0 VDD VDD PD sky130_fd_sc_hd__inv_1
Xrstinv VDD 0 0 VDD VDD RST sky130_fd_sc_hd__inv_1
Xclkinv VDD 0 0 VDD VDD CLK sky130_fd_sc_hd__inv_1

* INPUT WITH THE X1 SERVO
* The servo holds X1 at zero at DC only: its loop crosses over near 0.3 Hz. Its output is limited
* to 50 mV, and the nodesets start the outputs at the common mode, so that the operating point
* cannot settle with both outputs at VSS and the inputs driven far apart.
Bservo1 sv1 0 v=-0.05*tanh(2e4*v(X1P,X1N))
Rservo1 sv1 sv1f 1e9
Cservo1 sv1f 0 0.23
Vdiff vd 0 dc 0 ac 1
Einp sinp 0 vol='vcm + 0.5*v(vd) + 0.5*v(sv1f)'
Einn sinn 0 vol='vcm - 0.5*v(vd) - 0.5*v(sv1f)'
Rsinp sinp VINP 100
Rsinn sinn VINN 100
Csinp VINP 0 1p
Csinn VINN 0 1p

* X2 SERVO
* Current into ICLP raises X2, so the servo pulls it out of ICLP.
Bservo2 sv2 0 v=0.05*tanh(2e4*v(X2P,X2N))
Rservo2 sv2 sv2f 1e9
Cservo2 sv2f 0 50
Gservo2p ICLP 0 sv2f 0 1e-3
Gservo2n 0 ICLN sv2f 0 1e-3
.nodeset v(X1P)=0.9 v(X1N)=0.9 v(X2P)=0.9 v(X2N)=0.9

* DAC SELECTORS
* With both references at the common mode the selectors would pass 0.9 V, where they are nearly
* off at 1.62 V. Each one is replaced by its 150 ohm on-resistance, as when it passes its own reference.
Rsel1p VREFP D1P 150
Rsel1n VREFN D1N 150
Rsel2p VREFP D2P 150
Rsel2n VREFN D2N 150
Rsel3p VREFP D3P 150
Rsel3n VREFN D3N 150

* MACRO
Xbias PD IB1 IB2 IBC VDD 0 bias
Xdut VINP VINN D1P D1N X1P X1N RST PD IB1 VDD 0 integ1
Xinteg2 VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD IB2 VDD 0 integ2
Xclamp VINP VINN X1P X1N VREFP VREFN ICLP ICLN PD IBC VDD 0 clamp
Xcomp X2P X2N D3P D3N CLK PD BS BSB VDD 0 comp
Cx2p X2P 0 50f
Cx2n X2N 0 50f

* WIRE LOADS
Cwx1p X1P 0 250f
Cwx1n X1N 0 250f
Cwx2p X2P 0 120f
Cwx2n X2N 0 120f
Cwiclp ICLP 0 15f
Cwicln ICLN 0 15f
Cwvinp VINP 0 30f
Cwvinn VINN 0 30f
Cwd1p D1P 0 30f
Cwd1n D1N 0 30f

* RESISTOR REPLICA AND TEMPERATURE
* One 100 k input resistor, drawn as in the cell, gives the 16kTR floor of the four.
Vrep rep 0 1
Xrep1 rep rep1 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Xrep2 rep1 rep2 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Xrep3 rep2 rep3 0 sky130_fd_pr__res_high_po_1p41 l=107.35
Xrep4 rep3 0 0 sky130_fd_pr__res_high_po_1p41 l=107.35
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

noise v(X1P,X1N) Vdiff dec 50 20 20e3 1
setplot noise1
let f = frequency
let n = length(f)
let df = f[1,n-1] - f[0,n-2]
let gain2 = (onoise_spectrum/inoise_spectrum)^2

* CONTRIBUTIONS AT THE OUTPUT
let total = onoise_spectrum^2
let rinp = 0*f
let rinn = 0*f
let rdacp = 0*f
let rdacn = 0*f
foreach seg 1 2 3 4
  let rinp = rinp + onoise_r.xdut.xrip{$seg}.x0.rbody^2 + onoise_r.xdut.xrip{$seg}.x0.rhead^2
  let rinn = rinn + onoise_r.xdut.xrin{$seg}.x0.rbody^2 + onoise_r.xdut.xrin{$seg}.x0.rhead^2
  let rdacp = rdacp + onoise_r.xdut.xrdp{$seg}.x0.rbody^2 + onoise_r.xdut.xrdp{$seg}.x0.rhead^2
  let rdacn = rdacn + onoise_r.xdut.xrdn{$seg}.x0.rbody^2 + onoise_r.xdut.xrdn{$seg}.x0.rhead^2
end
let ota = 0*f
foreach dev xmnb xmnpb xmnpl xmip1 xmip2 xmip3 xmip4 xmin1 xmin2 xmin3 xmin4 xmt xmtc xm2p xm2n xmcs xmcr xmct xmcn xmirn xmipn xmnr3 xmnr4 xmren xmdb xmdcn xmdgp xmdgn
  let ota = ota + onoise.m.xdut.{$dev}.msky130_fd_pr__nfet_01v8^2
end
foreach dev xmpb xmpl xmlp xmln xml2p xml2n xmco xmcx xmcm xmspp xmsnp xmdpb xmdco xmdcx xmdpl
  let ota = ota + onoise.m.xdut.{$dev}.msky130_fd_pr__pfet_01v8^2
end
foreach dev xmirp xmipp xmnr1 xmnr2 xmrep
  let ota = ota + onoise.m.xdut.{$dev}.msky130_fd_pr__pfet_01v8_hvt^2
end
foreach dev xmspn xmsnn
  let ota = ota + onoise.m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
end
foreach res xrzp xrzn xrsp xrsn xrrp xrrn
  let ota = ota + onoise_r.xdut.{$res}.x0.rbody^2 + onoise_r.xdut.{$res}.x0.rhead^2
end

* INPUT-REFERRED, 20 HZ TO 20 KHZ
let density = total/gain2
let in_total = 1e6*sqrt(mean((density[1,n-1] + density[0,n-2])/2*df)*(n - 1))
let density = rinp/gain2
let in_rinp = 1e6*sqrt(mean((density[1,n-1] + density[0,n-2])/2*df)*(n - 1))
let density = rinn/gain2
let in_rinn = 1e6*sqrt(mean((density[1,n-1] + density[0,n-2])/2*df)*(n - 1))
let density = rdacp/gain2
let in_rdacp = 1e6*sqrt(mean((density[1,n-1] + density[0,n-2])/2*df)*(n - 1))
let density = rdacn/gain2
let in_rdacn = 1e6*sqrt(mean((density[1,n-1] + density[0,n-2])/2*df)*(n - 1))
let density = ota/gain2
let in_ota = 1e6*sqrt(mean((density[1,n-1] + density[0,n-2])/2*df)*(n - 1))
let in_res = sqrt(in_rinp^2 + in_rinn^2 + in_rdacp^2 + in_rdacn^2)
let in_rest = sqrt(abs(in_total^2 - in_res^2 - in_ota^2))

* The poly resistors must show their thermal noise, or the figure cannot be trusted.
let resok = 1
if abs(in_res/$floortext - 1) > 0.05
  let resok = 0
end
let in_fig = in_total
if $opfailtext > 0
  let in_fig = 1e6
end
if resok = 0
  let in_fig = 1e6
end
echo "in_uvrms = $&in_fig"
echo "r_inp_uvrms = $&in_rinp"
echo "r_inn_uvrms = $&in_rinn"
echo "r_dacp_uvrms = $&in_rdacp"
echo "r_dacn_uvrms = $&in_rdacn"
echo "r_total_uvrms = $&in_res"
echo "r_floor_uvrms = $floortext"
echo "ota1_uvrms = $&in_ota"
echo "rest_uvrms = $&in_rest"
echo "op_fail = $opfailtext"
echo "op_x1_mv = $x1text"
.endc
.end
