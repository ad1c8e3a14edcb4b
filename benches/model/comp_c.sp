comp_c: direct term c from the comparator's summing divider
.option num_threads=1

* SUPPLY AND CONTROLS
* The clock is held low, so the StrongARM rests in precharge and its gates draw nothing.
Vdd VDD 0 {vdd}
Vclk CLK 0 0
Vpd PD 0 0

* E ONLY
* 10 mV differential at X2, both DAC lines at the common mode
Vep ep 0 {vcm + 0.005}
Ven en 0 {vcm - 0.005}
Vem em 0 {vcm}
Xe ep en em em CLK PD BSE BSBE VDD 0 comp

* DAC ONLY
* y = +1: DP at the upper reference and DN at the lower one, X2 at the common mode
Vyp yp 0 {vrefp}
Vyn yn 0 {vrefn}
Vym ym 0 {vcm}
Xy ym ym yp yn CLK PD BSY BSBY VDD 0 comp

.control
op
let gain_e = (v(Xe.GP) - v(Xe.GN))/0.01
let step_y = v(Xy.GP) - v(Xy.GN)
* c is the DAC's step in units of e, 0.09 V differential at X2 a unit, for y = +1.
let c = -step_y/gain_e/0.09
if gain_e > 0
  echo "c = $&c"
else
  echo "divider gain not positive: $&gain_e"
end
.endc
.end
