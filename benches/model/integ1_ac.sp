integ1_ac: first integrator's transfer from the input, in place
.option num_threads=1
.include benches/fixtures/loop.inc
.param code = 6
.include benches/fixtures/tune_code.inc

Xdut VINP VINN D1P D1N X1P X1N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB1 VDD 0 integ1
Xinteg2 VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB2 VDD 0 integ2
Vdiff vd 0 dc 0 ac 1
Voutp X1P OUTP 0
Voutn X1N OUTN 0
Vsump Xdut.SP SUMP 0
Vsumn Xdut.SN SUMN 0

.include benches/model/ac.inc
.end
