integ2_ac: second integrator's transfer from the input with x1 held at zero, in place
.option num_threads=1
.include benches/fixtures/loop.inc
.param code = 6
.include benches/fixtures/tune_code.inc

* X1 HELD
* The first integrator is replaced by its common-mode output, so the input reaches X2 through its
* own 500 k only.
Vx1p X1P 0 {vcm}
Vx1n X1N 0 {vcm}

Xdut VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB2 VDD 0 integ2
Vdiff vd 0 dc 0 ac 1
Voutp X2P OUTP 0
Voutn X2N OUTN 0
Vsump ICLP SUMP 0
Vsumn ICLN SUMN 0

.include benches/model/ac.inc
.end
