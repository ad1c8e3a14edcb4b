stab1: first integrator, differential and common-mode loop gain in place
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
Einp sinp 0 vol='vcm + 0.5*v(sv1f)'
Einn sinn 0 vol='vcm - 0.5*v(sv1f)'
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

* LOOP PROBES
* The loop is closed inside the cell, so each loop gain is taken as the return ratio of one
* transconductance: the input pair for the differential loop and the sensing device of the CMFB
* for the common-mode loop. A test current in parallel with the device gives X = vgs / itest, and
* T = -gm X / (1 + gm X). gm comes from a 1 kHz run with the device's terminals held by 1 F caps,
* which are open at DC and leave the operating point alone. Idle probes sit behind 1 Tohm.
Ip Xdut.D1P Xdut.TAIL dc 0 ac 0
In Xdut.D1N Xdut.TAIL dc 0 ac 0
Ics Xdut.CMO Xdut.CMT dc 0 ac 0
Vtest tst 0 dc 0 ac 1
Egp tgp 0 tst 0 0.5
Egn tgn 0 tst 0 -0.5
Rgp tgp tgp1 1e12
Rgn tgn tgn1 1e12
Cgp tgp1 Xdut.SP 1
Cgn tgn1 Xdut.SN 1
Rcs tst tcs1 1e12
Ccs tcs1 Xdut.CMS 1
Vhdp hdp 0 0
Vhdn hdn 0 0
Vhco hco 0 0
Rhdp hdp hdp1 1e12
Rhdn hdn hdn1 1e12
Rhco hco hco1 1e12
Rhtl hz htl1 1e12
Rhct hz hct1 1e12
Vhz hz 0 0
Chdp hdp1 Xdut.D1P 1
Chdn hdn1 Xdut.D1N 1
Chco hco1 Xdut.CMO 1
Chtl htl1 Xdut.TAIL 1
Chct hct1 Xdut.CMT 1

.control
save X1P X1N X2P X2N Xdut.SP Xdut.SN Xdut.CMS Xdut.CMT Xdut.TAIL i(Vhdp) i(Vhdn) i(Vhco)
op
let x1mv = 1e3*(v(X1P) - v(X1N))
let x2mv = 1e3*(v(X2P) - v(X2N))
let x1cm = (v(X1P) + v(X1N))/2
let sumcm = (v(Xdut.SP) + v(Xdut.SN))/2
let okop = 1
if abs(x1mv) > 10
  let okop = 0
end
if abs(x2mv) > 10
  let okop = 0
end
if abs(x1cm - 0.9) > 0.15
  let okop = 0
end
if abs(sumcm - 0.9) > 0.05
  let okop = 0
end
set okflag = $&okop
set x1text = $&x1mv

* INPUT PAIR GM
alter Rgp r=1e-3
alter Rgn r=1e-3
alter Rhdp r=1e-3
alter Rhdn r=1e-3
alter Rhtl r=1e-3
ac lin 1 1e3 1e3
let gmdm = abs(real((i(Vhdp) - i(Vhdn))/(v(Xdut.SP) - v(Xdut.SN))))
alter Rgp r=1e12
alter Rgn r=1e12
alter Rhdp r=1e12
alter Rhdn r=1e12
alter Rhtl r=1e12

* CMFB SENSE DEVICE GM
alter Rcs r=1e-3
alter Rhco r=1e-3
alter Rhct r=1e-3
ac lin 1 1e3 1e3
let gmcm = abs(real(i(Vhco)/v(Xdut.CMS)))
alter Rcs r=1e12
alter Rhco r=1e12
alter Rhct r=1e12

* DIFFERENTIAL RETURN RATIO
alter @Ip[acmag] = 0.5
alter @In[acmag] = -0.5
ac dec 40 1e3 1e9
let xdm = v(Xdut.SP) - v(Xdut.SN)
let tdm = -ac1.gmdm*xdm/(1 + ac1.gmdm*xdm)
let tdm_mag = abs(tdm)
let tdm_ph = 180/pi*cph(tdm)
let pm_dm = 0
let fudm = -1
let phdm = -180
* meas prints its result, so it is sent to /dev/null to keep the log to figures.
meas ac fudm when tdm_mag=1 fall=last > /dev/null
if fudm > 0
  meas ac phdm find tdm_ph at=fudm > /dev/null
  let pm_dm = 180 + phdm - 360*floor((phdm + 180)/360)
end
let fu_dm = fudm/1e6
set pmdmtext = $&pm_dm
set fudmtext = $&fu_dm
alter @Ip[acmag] = 0
alter @In[acmag] = 0

* COMMON-MODE RETURN RATIO
alter @Ics[acmag] = 1
ac dec 40 1e3 1e9
let xcm = v(Xdut.CMS) - v(Xdut.CMT)
let tcm = -ac2.gmcm*xcm/(1 + ac2.gmcm*xcm)
let tcm_mag = abs(tcm)
let tcm_ph = 180/pi*cph(tcm)
let pm_cm = 0
let fucm = -1
let phcm = -180
meas ac fucm when tcm_mag=1 fall=last > /dev/null
if fucm > 0
  meas ac phcm find tcm_ph at=fucm > /dev/null
  let pm_cm = 180 + phcm - 360*floor((phcm + 180)/360)
end
let fu_cm = fucm/1e6
set pmcmtext = $&pm_cm
set fucmtext = $&fu_cm

* A RAILED OPERATING POINT FAILS
if $okflag = 0
  set pmdmtext = 0
  set pmcmtext = 0
end
echo "pm_dm_deg = $pmdmtext"
echo "pm_cm_deg = $pmcmtext"
echo "fu_dm_mhz = $fudmtext"
echo "fu_cm_mhz = $fucmtext"
echo "op_x1_mv = $x1text"
.endc
.end
