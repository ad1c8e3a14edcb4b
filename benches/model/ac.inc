* OTA GAIN AND INTEGRATOR TRANSFER
* The deck names the output pair OUTP, OUTN and the OTA's summing nodes SUMP, SUMN. The OTA's own
* gain is read at 10 Hz from its output over its summing nodes. The fixture's X2 runs open at such
* frequencies and reaches the first integrator through the shared reference lines, so the
* integrator's transfer from vd is read only at 10 kHz (rate) and 2 MHz (lag of the OTA).
.control
save OUTP OUTN SUMP SUMN X1P X1N X2P X2N TUNE0 TUNE1 TUNE2 TUNE3 VDD
op
let code = (v(TUNE0) + 2*v(TUNE1) + 4*v(TUNE2) + 8*v(TUNE3))/v(VDD)
set codetext = $&code
let x1mv = 1e3*(v(X1P) - v(X1N))
let x2mv = 1e3*(v(X2P) - v(X2N))
let okop = 1
if abs(x1mv) > 10
  let okop = 0
end
if abs(x2mv) > 10
  let okop = 0
end
set okflag = $&okop

ac lin 1 10 10
let gain = abs((v(OUTP) - v(OUTN))/(v(SUMP) - v(SUMN)))
set gaintext = $&gain
ac lin 1 1e4 1e4
let h = v(OUTP) - v(OUTN)
let part = real(h)
set remid = $&part
let part = imag(h)
set immid = $&part
ac lin 1 2e6 2e6
let h = v(OUTP) - v(OUTN)
let part = real(h)
set rehi = $&part
let part = imag(h)
set imhi = $&part

if $okflag = 0
  echo "operating point off balance: x1 $&op1.x1mv mV, x2 $&op1.x2mv mV"
else
  echo "tune_code = $codetext"
  echo "ota_gain = $gaintext"
  echo "h_re_10k = $remid"
  echo "h_im_10k = $immid"
  echo "h_re_2meg = $rehi"
  echo "h_im_2meg = $imhi"
end
.endc
