compose case: the title line stays first
.include spice/integ1.spice
.include spice/integ2.spice
.include "spice/clamp.spice"
.INCLUDE spice/comp.spice
.include spice/dac.spice
.include 'spice/bias.spice'
.include spice/siclide.spice
.include benches/fixtures/loop.inc
.include /fixed/stab.inc
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=100p
Vdd VDD 0 1.8
.end
