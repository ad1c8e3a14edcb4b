offset: zero-input offset of the first integrator with the DAC on the true references
* In the loop, the mean current into the first summing nodes is zero, so a zero input gives the bit
* stream the mean at which the DAC's two levels balance the first integrator's own offset. Held
* in DC at each level in turn, the input that keeps X1 at zero is about +1.0 V with BS high and
* -1.0 V with BS low; the mean of the two, less their nominal values, is the input-referred offset,
* and minus it, over full scale, is the zero-input mean. The offsets of the second integrator and
* the comparator reach the input divided by the first integrator's DC gain, so the deck leaves them
* out. The input is read at the source behind 100 ohm a pin, as in the whole-circuit records.
.param bit = 1
* The code only selects capacitor groups, which carry no current in DC; 6 centres tt.
.param code = 6
.include benches/fixtures/tune_code.inc

* SUPPLY, REFERENCES AND CONTROLS
Vdd VDD 0 {vdd}
Vrefp REFPS 0 {vrefp}
Vrefn REFNS 0 {vrefn}
Rrefp REFPS VREFP 10
Rrefn REFNS VREFN 10
Vpd PD 0 0
Vrst RST 0 0
Vbs BS 0 {vdd*bit}
Vbsb BSB 0 {vdd*(1 - bit)}
* full scale, and the input that the DAC level balances nominally
Vfs fs 0 {vrefp - vrefn}
Vnom nom 0 {(2*bit - 1)*(vrefp - vrefn)}

* INPUT WITH THE X1 SERVO
* X1P - X1N rises with VINP - VINN, so the servo takes the input down as X1 rises. A gain of 1000
* holds X1 within microvolts; the range of 100 mV, 10 % FS, is ten times the row's bound.
Bservo sv 0 v=-0.1*tanh(1e4*v(X1P,X1N))
Einp sinp 0 vol='vcm + 0.5*v(nom) + 0.5*v(sv)'
Einn sinn 0 vol='vcm - 0.5*v(nom) - 0.5*v(sv)'
Rsinp sinp VINP 100
Rsinn sinn VINN 100
.nodeset v(X1P)=0.9 v(X1N)=0.9

* FRONT END
Xbias PD IB1 IB2 IBC IBT VDD 0 bias
Xdut VINP VINN D1P D1N X1P X1N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB1 VDD 0 integ1
Xdac BS BSB PD VREFP VREFN D1P D1N D2P D2N D3P D3N VDD 0 dac

.control
set num_threads=1
* A run keeps its mismatch across alterparam and reset, so both levels are one die.
op
* each op writes a plot of its own, so the first level's values cross as variables
let svh = v(sv)
let x1h = v(X1P) - v(X1N)
let cmh = (v(X1P) + v(X1N))/2
let dh = v(D1P) - v(D1N)
set svh = $&svh
set x1h = $&x1h
set cmh = $&cmh
set dh = $&dh
alterparam bit = 0
reset
op
let svh = $svh
let x1h = $x1h
let cmh = $cmh
let dh = $dh
let fs = v(fs)
let svl = v(sv)
let x1l = v(X1P) - v(X1N)
let cml = (v(X1P) + v(X1N))/2
let dl = v(D1P) - v(D1N)

* CHECKS
* Each level must have X1 held at zero by a servo inside its range, the outputs near the common
* mode and the DAC passing its references; a failed level prints a failing figure.
let fail = 0
if abs(x1h) > 1e-3
  let fail = 1
end
if abs(x1l) > 1e-3
  let fail = 1
end
if abs(svh) > 0.09
  let fail = 1
end
if abs(svl) > 0.09
  let fail = 1
end
if abs(cmh - 0.9) > 0.2
  let fail = 1
end
if abs(cml - 0.9) > 0.2
  let fail = 1
end
if dh < 0.9*fs
  let fail = 1
end
if dl > -0.9*fs
  let fail = 1
end

let in_offset = (svh + svl)/2
let mean_pct = -100*in_offset/fs
let err_pct = abs(mean_pct)
if fail > 0
  echo "offset: a level did not hold X1 at zero: X1 $&x1h and $&x1l V, servo $&svh and $&svl V, X1 common mode $&cmh and $&cml V, DAC $&dh and $&dl V"
  let err_pct = 1e6
end
echo "err_pct = $&err_pct"
echo "mean_pct = $&mean_pct"
let in_offset_mv = 1e3*in_offset
let servo_high_mv = 1e3*svh
let servo_low_mv = 1e3*svl
echo "in_offset_mv = $&in_offset_mv"
echo "servo_high_mv = $&servo_high_mv"
echo "servo_low_mv = $&servo_low_mv"
.endc
.end
