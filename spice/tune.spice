.subckt tune VREFP VREFN CLK CHG CMP TUNE0 TUNE1 TUNE2 TUNE3 PD IB VDD VSS

* CONTROL LOGIC
* The comparator is clocked only while CLK and CHG are both low, so it decides once a trial, on the
* falling CLK edge after CHG falls. The replica is reset from about 10 ns later until CLK rises. The
* delay is an RC, not the comparator's own decision, so a metastable decision still leaves the
* replica reset for the next trial.
* PD drives the input whose PMOS sits at VDD in every gate that CLK reaches, so a clock that keeps
* running in power-down charges no node from VDD.
X1 PD VSS VSS VDD VDD PDB sky130_fd_sc_hd__inv_1
X2 CHG PDB VSS VSS VDD VDD INTB sky130_fd_sc_hd__nand2_1
X3 PD CHG CLK VSS VSS VDD VDD CKN sky130_fd_sc_hd__or3_2
X4 CKN VSS VSS VDD VDD CKSA sky130_fd_sc_hd__inv_2               ; tail and precharge gates
XRD CKSA CKR VSS sky130_fd_pr__res_high_po_0p35 l=100 $ 100 k
XMD VSS CKR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 140 fF gate, 10 ns with XRD
X6 CKR VSS VSS VDD VDD CKD sky130_fd_sc_hd__buf_1
X7 CKSA CKD PD VSS VSS VDD VDD RSTR sky130_fd_sc_hd__a21o_1
X8 TUNE0 RSTR VSS VSS VDD VDD GT0 sky130_fd_sc_hd__or2_1
X9 TUNE1 RSTR VSS VSS VDD VDD GT1 sky130_fd_sc_hd__or2_1
X10 TUNE2 RSTR VSS VSS VDD VDD GT2 sky130_fd_sc_hd__or2_1
X11 TUNE3 RSTR VSS VSS VDD VDD GT3 sky130_fd_sc_hd__or2_1

* REFERENCE LADDER
* The trip point depends on RMID / RTOP only, which equal segments hold over corners. The switch
* lifts VB and VTH alike and does not enter the ratio.
XRT1 VREFP RT1 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, as integ1
XRT2 RT1 RT2 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, as integ1
XRT3 RT2 RT3 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, as integ1
XRT4 RT3 RT4 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, as integ1
XRT5 RT4 VB VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, as integ1
XRM VB VTH VSS sky130_fd_pr__res_high_po_1p41 l=108.0 $ sets the trip point, 0.6 % over a segment as calibrated at tt
XMLS VTH PDB VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the ladder in power-down
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ holds VB against the OTA's kicks
XCVT VTH VSS sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ holds VTH

* INPUT RESISTOR
* 100 k as four 25 k segments, the resistor of integ1, switched at the VREFP end where the PMOS is
* strongest. Its 0.3 % of on-resistance adds to R and is part of the calibration.
XMSI RIN INTB VREFP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 300 ohm
XRI1 RIN RI1 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, as integ1
XRI2 RI1 RI2 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, as integ1
XRI3 RI2 RI3 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, as integ1
XRI4 RI3 S VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, as integ1

* CAPACITOR BANK
* Units are integ1's unit (0.584 pF), top plate on S. The fixed part is 14 units and a half unit,
* one unit less than integ1's 15: the search keeps the largest code whose trial passes, so the trip
* must fall at trial code x + 0.5 for integ1's ideal code x, and only a bank of 14.5 + code units
* makes that hold for every RC spread. A threshold shift would hold it at one corner only.
XCF1 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF2 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF3 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF4 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF5 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF6 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF7 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF8 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF9 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF10 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF11 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF12 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF13 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCF14 S OUT sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ fixed, integ1 unit
XCH S OUT sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93 $ half unit, its shape error is 1 % of half a step
XC01 S G0 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ group 0
XC11 S G1 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ group 1
XC12 S G1 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC21 S G2 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ group 2
XC22 S G2 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC23 S G2 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC24 S G2 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC31 S G3 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94 $ group 3
XC32 S G3 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC33 S G3 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC34 S G3 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC35 S G3 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC36 S G3 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC37 S G3 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94
XC38 S G3 sky130_fd_pr__cap_mim_m3_1 w=16.94 l=16.94

* GROUP AND RESET SWITCHES
* Bottom-plate side, near 0.4 V. A switch sits inside the feedback loop, so its resistance does not
* change the held charge. Reset closes every group, so all are discharged whatever the code. A bank
* left 3 mV short of discharged at ss_hot moved the trip by 0.3 LSB, hence the widths.
XMG0 G0 GT0 OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 pF
XMG1 G1 GT1 OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.2 pF
XMG2 G2 GT2 OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.3 pF
XMG3 G3 GT3 OUT VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 4.7 pF
XMR S RSTR OUT VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ the whole bank settles in 100 ns at ss_hot

* OTA BIAS
* IB feeds the input pair's tail directly through a series switch, so power-down leaves the bias
* mirror with no path at all.
XMPS TAIL PD IB VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, a few mV drop
XMPD1 D1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate switch only
XMPD2 D2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate switch only
XMPU PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ gate switch only

* OTA INPUT STAGE
* S goes to the diode side, so the two stages invert from S to OUT. Low-threshold devices, because a
* standard PMOS needs 1.24 V of gate-source voltage at ss_cold and would leave the IB mirror no room.
* The pair's offset reaches the trip at 1.2 times its value and is the largest in the replica,
* hence its 80 um2.
XM1 D1 S TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ weak inversion for gm, 80 um2 for offset
XM2 D2 VB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=16 ad=23.2 as=23.2 pd=169.28 ps=169.28 $ weak inversion for gm, 80 um2 for offset
XM3 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 5 uA, weak inversion as XM5
XM4 D2 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 5 uA, weak inversion as XM5

* OTA OUTPUT STAGE
* The NMOS sinks the integrating current from VREFP, so it never comes from VDD. XM5 runs at the
* current density of XM4 and XM6 at that of XM3, to avoid a systematic offset.
XM5 OUT D2 VSS VSS sky130_fd_pr__nfet_01v8 w=28 l=1 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ 8.75 uA idle, 17 uA ramping, gm for the second pole
XM6 PB D1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.25 uA into the loads' diode
XM7 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
XM8 OUT PB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=2 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 8.75 uA load, 7 units of XM7

* MILLER COMPENSATION
XRZ OUT ZC VSS sky130_fd_pr__res_high_po_1p41 l=19.5 $ 5 k, about 1/gm of XM5
XCC ZC D2 sky130_fd_pr__cap_mim_m3_1 w=19.85 l=19.85 $ 0.8 pF, unity gain near 18 MHz

* FOLLOWERS
* OUT and VTH reach the StrongARM through equal followers, so its kickback sees equal nodes. Taken
* directly, the kick on OUT depends on the groups switched in, which sets a code-dependent offset.
XMF1 FO OUT VSS FO sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 32 um2 for offset
XMF2 FT VTH VSS FT sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 32 um2 for offset
XMF3 FO PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, as XM7
XMF4 FT PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.25 uA, as XM7
XCFO FO VSS sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93 $ 0.3 pF, takes the kick
XCFT FT VSS sky130_fd_pr__cap_mim_m3_1 w=11.93 l=11.93 $ 0.3 pF, takes the kick

* STRONGARM
* At the minimum size the cross-coupled NMOS set most of the comparator's offset, more than the
* input pair, hence four times the minimum area.
XMC0 TAILC CKSA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail
XMC1 DA FT TAILC VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 8 um2 for offset
XMC2 DB FO TAILC VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 8 um2 for offset
XMC3 OA OB DA VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm, 0.6 um2 for offset
XMC4 OB OA DB VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration gm, 0.6 um2 for offset
XMC5 OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm
XMC6 OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm
XMC7 OA CKSA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ precharge, small load
XMC8 OB CKSA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ precharge, small load
XMC9 DA CKSA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears memory in DA
XMC10 DB CKSA VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ clears memory in DB

* SR LATCH
* OA falls when OUT is below VTH, that is when the trial capacitance is not too large, and sets CMP.
X12 OA VSS VSS VDD VDD SA sky130_fd_sc_hd__buf_1
X13 OB VSS VSS VDD VDD SB sky130_fd_sc_hd__buf_1
X14 SA QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nand2_1
X15 SB Q VSS VSS VDD VDD QB sky130_fd_sc_hd__nand2_1
X16 Q VSS VSS VDD VDD CMP sky130_fd_sc_hd__buf_2

.ends
