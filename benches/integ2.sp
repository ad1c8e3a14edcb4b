integ2: integrator time constant k Ts in place, from the ramp of x2 after reset with x1 held
.option num_threads=1
.include spice/bias.spice
.include spice/comp.spice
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
* Power-down is released at 0.1 us and reset at 3 us, after the bias has settled, as in the first
* integrator's bench. The comparator's 4 MHz clock runs throughout, its first rise at 50 ns.
Vpd pds 0 pwl(0 {vdd} 100n {vdd} 102n 0)
Rpd pds PD 100
Vrst rsts 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
Rrst rsts RST 100
Vclk clks 0 pulse(0 {vdd} 49.5n 1n 1n 124n 250n)
Rclk clks CLK 100

* INPUTS
* x1 is held at 0.1 V differential, 0.2 units of 0.5 V, as the first integrator's outputs would
* hold it; u = r + x1 = 0.2 stays well inside the clamp's dead zone. The input sits at the common
* mode, and the DAC inputs of integ2 and of the comparator's divider sit there behind the
* selectors' 150 ohm.
.param dx1 = 0.1
Vx1p sx1p 0 {vcm + dx1/2}
Vx1n sx1n 0 {vcm - dx1/2}
Rx1p sx1p X1P 100
Rx1n sx1n X1N 100
Rsinp cm VINP 100
Rsinn cm VINN 100
Rd2p cm D2P 150
Rd2n cm D2N 150
Rd3p cm D3P 150
Rd3n cm D3N 150

* MACRO
* integ2 is the device under test; the comparator with its summing divider and the clamp on the
* summing nodes are its real load.
Xbias PD IB1 IB2 IBC IBT VDD 0 bias
Xdut VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB2 VDD 0 integ2
Xclamp VINP VINN X1P X1N VREFP VREFN ICLP ICLN PD IBC VDD 0 clamp
Xcomp X2P X2N D3P D3N CLK PD BS BSB VDD 0 comp

* WIRE LOADS
* Wiring from X2 to the comparator and from the summing nodes to the clamp, as estimated in the
* top level; the wiring and bottom plates inside integ2 are extracted.
Cwx2p X2P 0 20f
Cwx2n X2N 0 20f
Cwiclp ICLP 0 15f
Cwicln ICLN 0 15f

.control
save X2P X2N X1P X1N cm TUNE0 TUNE1 TUNE2 TUNE3 VDD
tran 2n 4.6u
let x2d = v(X2P) - v(X2N)
let x2cm = (v(X2P) + v(X2N))/2 - v(cm)
let x1d = v(X1P) - v(X1N)
let x2a = 0
let x2m = 0
let x2b = 0
let x1h = 0
let cmrst = 0
* The three points at the same phase of the clock, two periods apart.
meas tran x2a find x2d at=3.5u > /dev/null
meas tran x2m find x2d at=4.0u > /dev/null
meas tran x2b find x2d at=4.5u > /dev/null
meas tran x1h find x1d at=4.0u > /dev/null
meas tran cmrst find x2cm at=2.9u > /dev/null
* x2 is 0.09 V differential a unit and x1 is 0.5 V a unit: k Ts = Ts dx2/dt / x1, with dx2/dt in
* units a second.
let k_ts = 250e-9*((x2b - x2a)/0.09)/1e-6/(x1h/0.5)
* The figure stands only for an integrator that came out of power-down at its common mode under
* reset and then ramps straight: the output common mode within 0.2 V of vcm just before the
* release, and the slopes of the two halves of the window within 5 % of each other.
let cm_mv = 1e3*cmrst
echo "x2_cm_reset_mv = $&cm_mv"
let bend = (x2b - x2m)/(x2m - x2a) - 1
let bend_pct = 100*bend
echo "ramp_bend_pct = $&bend_pct"
if abs(cmrst) < 0.2 and abs(bend) < 0.05
  echo "k_ts = $&k_ts"
else
  echo "no k_ts: the integrator did not leave reset at its common mode or its ramp bends (k Ts would read $&k_ts)"
end
let x2_mv = 1e3*x2b
echo "x2_mv = $&x2_mv"
let tune = (v(TUNE0) + 2*v(TUNE1) + 4*v(TUNE2) + 8*v(TUNE3))/v(VDD)
let code = -1
meas tran code find tune at=4.5u > /dev/null
echo "code = $&code"
.endc
.end
