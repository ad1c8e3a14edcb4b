stab1: first integrator, differential and common-mode loop gain in place
.option num_threads=1
.include benches/fixtures/loop.inc
.param code = 6
.include benches/fixtures/tune_code.inc

* OTA UNDER TEST
Xdut VINP VINN D1P D1N X1P X1N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB1 VDD 0 integ1
Xinteg2 VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB2 VDD 0 integ2
Vdiff vd 0 0
Vsump Xdut.SP SUMP 0
Vsumn Xdut.SN SUMN 0

.include benches/fixtures/stab.inc
.end
