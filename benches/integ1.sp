integ1: integrator time constant a Ts in place, from the ramp after reset
.option num_threads=1
.include spice/bias.spice
.include spice/integ2.spice
.include spice/clamp.spice
.param code = 6
.include benches/fixtures/tune_code.inc

* SUPPLY AND REFERENCES
Vdd VDD 0 {vdd}
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Rrefp refp VREFP 10
Rrefn refn VREFN 10
Vcm cm 0 {vcm}

* CONTROLS
* Power-down is released at 0.1 us and reset at 3 us, after the bias has settled.
Vpd pds 0 pwl(0 {vdd} 100n {vdd} 102n 0)
Rpd pds PD 100
Vrst rsts 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
Rrst rsts RST 100

* INPUT
* 0.2 V differential; the DAC inputs sit at the common mode behind the selectors' 150 ohm.
Vinp sinp 0 {vcm + 0.1}
Vinn sinn 0 {vcm - 0.1}
Rsinp sinp VINP 100
Rsinn sinn VINN 100
Rd1p cm D1P 150
Rd1n cm D1N 150
Rd2p cm D2P 150
Rd2n cm D2N 150

* MACRO
Xbias PD IB1 IB2 IBC IBT VDD 0 bias
Xdut VINP VINN D1P D1N X1P X1N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB1 VDD 0 integ1
Xinteg2 VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB2 VDD 0 integ2
Xclamp VINP VINN X1P X1N VREFP VREFN ICLP ICLN PD IBC VDD 0 clamp
Cx2p X2P 0 50f
Cx2n X2N 0 50f

* WIRE LOADS
* Wiring from X1 to the next stage; the wiring inside integ1 is extracted.
Cwx1p X1P 0 50f
Cwx1n X1N 0 50f
Cwx2p X2P 0 120f
Cwx2n X2N 0 120f
Cwiclp ICLP 0 15f
Cwicln ICLN 0 15f

.control
save X1P X1N TUNE0 TUNE1 TUNE2 TUNE3 VDD
tran 2n 4.6u
let x1d = v(X1P) - v(X1N)
let x1a = 0
let x1b = 0
meas tran x1a find x1d at=3.5u > /dev/null
meas tran x1b find x1d at=4.5u > /dev/null
* x1 is 0.5 V differential a unit and r is the 0.2 V input over 1.0 V.
let a_ts = 2*250e-9*(x1b - x1a)/1e-6/0.2
echo "a_ts = $&a_ts"
let x1_mv = 1e3*x1b
echo "x1_mv = $&x1_mv"
let tune = (v(TUNE0) + 2*v(TUNE1) + 4*v(TUNE2) + 8*v(TUNE3))/v(VDD)
let code = -1
meas tran code find tune at=4.5u > /dev/null
echo "code = $&code"
.endc
.end
