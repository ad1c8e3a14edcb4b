.subckt integ2 VINP VINN X1P X1N DACP DACN ICLP ICLN X2P X2N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB VDD VSS

* INPUT, X1 AND DAC RESISTORS
* 0.69 um wide to keep their capacitance off the summing nodes, 100 k or 50 k segments
XRIP1 VINP RIP1 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRIP2 RIP1 RIP2 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRIP3 RIP2 RIP3 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRIP4 RIP3 RIP4 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRIP5 RIP4 ICLP VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRXP1 X1P RXP1 VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRXP2 RXP1 RXP2 VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRXP3 RXP2 RXP3 VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRXP4 RXP3 RXP4 VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRXP5 RXP4 ICLP VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRDN1 DACN RDN1 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRDN2 RDN1 RDN2 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRDN3 RDN2 RDN3 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRDN4 RDN3 RDN4 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRDN5 RDN4 ICLP VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRIN1 VINN RIN1 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRIN2 RIN1 RIN2 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRIN3 RIN2 RIN3 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRIN4 RIN3 RIN4 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRIN5 RIN4 ICLN VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRXN1 X1N RXN1 VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRXN2 RXN1 RXN2 VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRXN3 RXN2 RXN3 VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRXN4 RXN3 RXN4 VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRXN5 RXN4 ICLN VSS sky130_fd_pr__res_high_po_0p69 l=105.05 $ 50 k segment, 0.69 um, little C
XRDP1 DACP RDP1 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRDP2 RDP1 RDP2 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRDP3 RDP2 RDP3 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRDP4 RDP3 RDP4 VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C
XRDP5 RDP4 ICLN VSS sky130_fd_pr__res_high_po_0p69 l=211.21 $ 100 k segment, 0.69 um, little C

* INTEGRATING CAPACITORS
* C2(code) = C2 (0.70 + 0.0467 code), C2 = 5.25 pF a side drawn at tt, from one unit of 0.0467 C2. The
* summing nodes see top plates only, and each group is switched on its bottom plate.
* The unit is drawn smaller than k Ts = 1 asks of the MIM alone, because the tracks under the top
* plates add about 5 % to C2 in the layout; the extracted k Ts is 1 at tt, code 6.
XC2P1 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P2 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P3 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P4 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P5 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P6 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P7 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P8 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P9 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P10 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P11 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P12 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P13 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P14 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2P15 ICLP X2N sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N1 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N2 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N3 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N4 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N5 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N6 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N7 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N8 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N9 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N10 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N11 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N12 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N13 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N14 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF
XC2N15 ICLN X2P sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ fixed part, 15 units of 0.245 pF

* Groups of 1, 2, 4 and 8 units, each with its bottom plate on its own node.
XCB0P1 ICLP BP0 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 0, 1 unit of 0.245 pF
XCB1P1 ICLP BP1 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 1, 2 units of 0.245 pF
XCB1P2 ICLP BP1 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 1, 2 units of 0.245 pF
XCB2P1 ICLP BP2 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 2, 4 units of 0.245 pF
XCB2P2 ICLP BP2 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 2, 4 units of 0.245 pF
XCB2P3 ICLP BP2 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 2, 4 units of 0.245 pF
XCB2P4 ICLP BP2 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 2, 4 units of 0.245 pF
XCB3P1 ICLP BP3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3P2 ICLP BP3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3P3 ICLP BP3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3P4 ICLP BP3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3P5 ICLP BP3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3P6 ICLP BP3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3P7 ICLP BP3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3P8 ICLP BP3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB0N1 ICLN BN0 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 0, 1 unit of 0.245 pF
XCB1N1 ICLN BN1 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 1, 2 units of 0.245 pF
XCB1N2 ICLN BN1 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 1, 2 units of 0.245 pF
XCB2N1 ICLN BN2 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 2, 4 units of 0.245 pF
XCB2N2 ICLN BN2 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 2, 4 units of 0.245 pF
XCB2N3 ICLN BN2 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 2, 4 units of 0.245 pF
XCB2N4 ICLN BN2 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 2, 4 units of 0.245 pF
XCB3N1 ICLN BN3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3N2 ICLN BN3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3N3 ICLN BN3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3N4 ICLN BN3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3N5 ICLN BN3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3N6 ICLN BN3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3N7 ICLN BN3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF
XCB3N8 ICLN BN3 sky130_fd_pr__cap_mim_m3_1 w=10.92 l=10.92 $ group 3, 8 units of 0.245 pF

* BIAS
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ diode, 10 uA in, 5 uA a finger
XMNPB PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 10 uA into the second-stage bias
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 1:6 into the output loads
XMNPL PL IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 10 uA into the load bias
XMPL PL PL VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ matches the loads, long for flicker

* INPUT PAIR
XMIP1 D1P ICLP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ noise divided by the first integrator
XMIP2 D1P ICLP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ noise divided by the first integrator
XMIN1 D1N ICLN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ noise divided by the first integrator
XMIN2 D1N ICLN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ noise divided by the first integrator
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ fixed 10 uA of the 20 uA tail
XMTC TAIL CMN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ CMFB share of the tail, 10 uA

* FIRST-STAGE LOADS
XMLP D1P PL VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ long and narrow, low flicker and gm
XMLN D1N PL VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ long and narrow, low flicker and gm

* SECOND STAGE
XM2P X2P D1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 60 uA at a high Vgs, headroom for D1
XM2N X2N D1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 60 uA at a high Vgs, headroom for D1
XML2P X2P PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 60 uA, Vov leaves 0.45 V of swing
XML2N X2N PB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48 $ 60 uA, Vov leaves 0.45 V of swing

* MILLER COMPENSATION
XRZP X2P ZP VSS sky130_fd_pr__res_high_po_1p41 l=20 $ 5.1 k, zero under the second pole with the drawn loads on D1 and X2
XRZN X2N ZN VSS sky130_fd_pr__res_high_po_1p41 l=20 $ 5.1 k, zero under the second pole with the drawn loads on D1 and X2
XCCP ZP D1P sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, GBW above 20 MHz at ss
XCCN ZN D1N sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, GBW above 20 MHz at ss

* COMMON-MODE FEEDBACK
XRSP X2P CMS VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 250 k, light load on the output
XRSN X2N CMS VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 250 k, light load on the output
XCSP X2P CMS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF bypass across the sense leg
XCSN X2N CMS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF bypass across the sense leg
XRRP DACP CMR VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 250 k, the pair bridges the DAC lines by 500 k
XRRN DACN CMR VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 250 k, the pair bridges the DAC lines by 500 k
XCR CMR VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ filters DAC switching at CMR
XMCS CMO CMS CMT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, Vgs leaves the tail headroom
XMCR CMX CMR CMT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, Vgs leaves the tail headroom
XMCT CMT IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 10 uA CMFB tail
XMCO CMO CMO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, keeps CMO above the pair
XMCX CMX CMX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, keeps CMX above the pair
XMCM CMN CMX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors CMX 1:1
XMCN CMN CMN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the CMFB tail share

* START-UP GUARD
* Under reset the summing nodes follow the outputs, so with both outputs near VSS the input pair is
* off and the CMFB, acting only through the tail, cannot pull D1 down. Below a threshold on CMS, XMUD
* lets about 1 uA into XMUR, whose mirrors pull D1 down with about twice the load current.
* Mirrors, not switches: a switched pull-down drove the outputs to VDD, and out of reset the summing
* nodes followed them through C2 into a relaxation cycle.
XMUD SU CMS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ detector, takes all of XMUS at CMS = 0.9 V, ss_cold included
XMUS SU PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ about 1 uA from the output-load mirror
XMUR SU SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ diode, 1:20 into the pull-downs
XMUP D1P SU VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 20 uA against the 10 uA load
XMUN D1N SU VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 20 uA against the 10 uA load

* RESET SWITCH GATING
* Long hvt logic keeps the power-down leakage down at ff_hot.
XMIRP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hvt, long, low leakage
XMIRN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, matches the hvt pull-up
XMIPP PDB PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hvt, long, low leakage
XMIPN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, matches the hvt pull-up
* RSTE = RST and not PD, as a NOR of RSTB and PD
XMNR1 NR1 RSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hvt, long, low leakage
XMNR2 RSTE PD NR1 VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hvt, long, low leakage
XMNR3 RSTE RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, matches the hvt pull-up
XMNR4 RSTE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, matches the hvt pull-up
XMREP RSTEB RSTE VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ hvt, long, low leakage
XMREN RSTEB RSTE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, matches the hvt pull-up

* RESET SWITCHES
XMSPN ICLP RSTE X2N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts at 0.9 V on 1.62 V
XMSPP ICLP RSTEB X2N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length, a few k on
XMSNN ICLN RSTE X2P VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts at 0.9 V on 1.62 V
XMSNP ICLN RSTEB X2P VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length, a few k on

* CAPACITOR GROUP GATING
* A group's switch is closed while its TUNE bit or RSTE is high, so the reset switch
* discharges every group. SWBk = TUNEk nor RSTE drives the PMOS gates, SWk the NMOS gates.
XMG0A NG0 TUNE0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG0B SWB0 RSTE NG0 VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG0C SWB0 TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG0D SWB0 RSTE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG0E SW0 SWB0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG0F SW0 SWB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG1A NG1 TUNE1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG1B SWB1 RSTE NG1 VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG1C SWB1 TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG1D SWB1 RSTE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG1E SW1 SWB1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG1F SW1 SWB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG2A NG2 TUNE2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG2B SWB2 RSTE NG2 VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG2C SWB2 TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG2D SWB2 RSTE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG2E SW2 SWB2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG2F SW2 SWB2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG3A NG3 TUNE3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG3B SWB3 RSTE NG3 VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG3C SWB3 TUNE3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG3D SWB3 RSTE VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up
XMG3E SW3 SWB3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hvt, long, wide enough for the switch gates
XMG3F SW3 SWB3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, matches the hvt pull-up

* CAPACITOR GROUP SWITCHES
* Both devices are lvt: a standard PMOS is off near 0.9 V on 1.62 V at -40 C.
XMB0PN BP0 SW0 X2N VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB0PP BP0 SWB0 X2N VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt minimum length, conducts near 0.9 V
XMB1PN BP1 SW1 X2N VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB1PP BP1 SWB1 X2N VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ lvt minimum length, conducts near 0.9 V
XMB2PN BP2 SW2 X2N VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB2PP BP2 SWB2 X2N VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ lvt minimum length, conducts near 0.9 V
XMB3PN BP3 SW3 X2N VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB3PP BP3 SWB3 X2N VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6 $ lvt minimum length, conducts near 0.9 V
XMB0NN BN0 SW0 X2P VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB0NP BN0 SWB0 X2P VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ lvt minimum length, conducts near 0.9 V
XMB1NN BN1 SW1 X2P VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB1NP BN1 SWB1 X2P VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ lvt minimum length, conducts near 0.9 V
XMB2NN BN2 SW2 X2P VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB2NP BN2 SWB2 X2P VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ lvt minimum length, conducts near 0.9 V
XMB3NN BN3 SW3 X2P VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB3NP BN3 SWB3 X2P VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6 $ lvt minimum length, conducts near 0.9 V

* POWER-DOWN CLAMPS
XMDB IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDPB PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDCO CMO PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDCX CMX PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDPL PL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDCN CMN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDGP D1P PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the second stage off
XMDGN D1N PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the second stage off
XMDU SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds the guard's pull-downs off

.ends integ2
