.subckt integ1 VINP VINN DACP DACN X1P X1N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB VDD VSS

* INPUT AND DAC RESISTORS
* 100 k each as four 25 k segments, 1.41 um wide for matching
XRIP1 VINP RIP1 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRIP2 RIP1 RIP2 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRIP3 RIP2 RIP3 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRIP4 RIP3 SP VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRDN1 DACN RDN1 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRDN2 RDN1 RDN2 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRDN3 RDN2 RDN3 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRDN4 RDN3 SP VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRIN1 VINN RIN1 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRIN2 RIN1 RIN2 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRIN3 RIN2 RIN3 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRIN4 RIN3 SN VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRDP1 DACP RDP1 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRDP2 RDP1 RDP2 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRDP3 RDP2 RDP3 VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching
XRDP4 RDP3 SN VSS sky130_fd_pr__res_high_po_1p41 l=107.35 $ 25 k segment, wide for matching

* INTEGRATING CAPACITORS
* C1(code) = C1 (0.70 + 0.0467 code), C1 = 12.54 pF a side at tt, from one unit of 0.0467 C1. The
* summing nodes see top plates only, and each group is switched on its bottom plate.
XC1P1 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P2 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P3 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P4 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P5 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P6 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P7 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P8 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P9 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P10 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P11 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P12 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P13 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P14 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1P15 SP X1N sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N1 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N2 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N3 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N4 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N5 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N6 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N7 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N8 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N9 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N10 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N11 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N12 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N13 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N14 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF
XC1N15 SN X1P sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ fixed part, 15 units of 0.586 pF

* Groups of 1, 2, 4 and 8 units, each with its bottom plate on its own node.
XCB0P1 SP BP0 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 0, 1 unit of 0.586 pF
XCB1P1 SP BP1 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 1, 2 units of 0.586 pF
XCB1P2 SP BP1 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 1, 2 units of 0.586 pF
XCB2P1 SP BP2 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 2, 4 units of 0.586 pF
XCB2P2 SP BP2 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 2, 4 units of 0.586 pF
XCB2P3 SP BP2 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 2, 4 units of 0.586 pF
XCB2P4 SP BP2 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 2, 4 units of 0.586 pF
XCB3P1 SP BP3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3P2 SP BP3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3P3 SP BP3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3P4 SP BP3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3P5 SP BP3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3P6 SP BP3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3P7 SP BP3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3P8 SP BP3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB0N1 SN BN0 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 0, 1 unit of 0.586 pF
XCB1N1 SN BN1 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 1, 2 units of 0.586 pF
XCB1N2 SN BN1 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 1, 2 units of 0.586 pF
XCB2N1 SN BN2 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 2, 4 units of 0.586 pF
XCB2N2 SN BN2 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 2, 4 units of 0.586 pF
XCB2N3 SN BN2 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 2, 4 units of 0.586 pF
XCB2N4 SN BN2 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 2, 4 units of 0.586 pF
XCB3N1 SN BN3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3N2 SN BN3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3N3 SN BN3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3N4 SN BN3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3N5 SN BN3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3N6 SN BN3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3N7 SN BN3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF
XCB3N8 SN BN3 sky130_fd_pr__cap_mim_m3_1 w=16.95 l=16.95 $ group 3, 8 units of 0.586 pF

* BIAS
XMNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ diode, 10 uA in, 5 uA a finger
XMNPB PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 10 uA into the second-stage bias
XMPB PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 1:10 into the output loads
XMNPL PL IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 10 uA into the load bias
XMPL PL PL VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=6 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ matches the loads, long for flicker

* INPUT PAIR
* four identical devices a side, ABBA over BAAB with dummies at the ends
XMIP1 D1P SP TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 144 um2 for flicker, four 12 um fingers
XMIP2 D1P SP TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 144 um2 for flicker, four 12 um fingers
XMIP3 D1P SP TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 144 um2 for flicker, four 12 um fingers
XMIP4 D1P SP TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 144 um2 for flicker, four 12 um fingers
XMIN1 D1N SN TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 144 um2 for flicker, four 12 um fingers
XMIN2 D1N SN TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 144 um2 for flicker, four 12 um fingers
XMIN3 D1N SN TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 144 um2 for flicker, four 12 um fingers
XMIN4 D1N SN TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=3 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32 $ 144 um2 for flicker, four 12 um fingers
XMT TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ fixed 20 uA of the 30 uA tail
XMTC TAIL CMN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ CMFB share of the tail, 10 uA

* FIRST-STAGE LOADS
* long devices, low flicker and low gm
XMLP D1P PL VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=6 nf=3 ad=10.44 as=10.44 pd=73.74 ps=73.74 $ long and narrow, low flicker and gm
XMLN D1N PL VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=6 nf=3 ad=10.44 as=10.44 pd=73.74 ps=73.74 $ long and narrow, low flicker and gm

* SECOND STAGE
XM2P X1P D1P VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 100 uA at a high Vgs, headroom for D1
XM2N X1N D1N VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ 100 uA at a high Vgs, headroom for D1
XML2P X1P PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ 100 uA, Vov leaves 0.45 V of swing
XML2N X1N PB VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=10 ad=11.6 as=11.6 pd=85.8 ps=85.8 $ 100 uA, Vov leaves 0.45 V of swing

* MILLER COMPENSATION
XRZP X1P ZP VSS sky130_fd_pr__res_high_po_1p41 l=16 $ 4 k, zero near the crossover
XRZN X1N ZN VSS sky130_fd_pr__res_high_po_1p41 l=16 $ 4 k, zero near the crossover
* 2 pF, GBW about 40 MHz at tt, as two 22.29 um units with the bottom plate on the driven side
XCCP1 D1P ZP sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ half of 2 pF, same area and edge
XCCP2 D1P ZP sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ half of 2 pF, same area and edge
XCCN1 D1N ZN sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ half of 2 pF, same area and edge
XCCN2 D1N ZN sky130_fd_pr__cap_mim_m3_1 w=22.29 l=22.29 $ half of 2 pF, same area and edge

* COMMON-MODE FEEDBACK
* output sense and reference midpoint, 250 k a leg, each drawn as one snake of five segments
XRSP X1P CMS VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 250 k, light load on the output
XRSN X1N CMS VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 250 k, light load on the output
XCSP X1P CMS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF bypass across the sense leg
XCSN X1N CMS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF bypass across the sense leg
XRRP DACP CMR VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 250 k, the pair bridges the DAC lines by 500 k
XRRN DACN CMR VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 250 k, the pair bridges the DAC lines by 500 k
XCR CMR VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ filters DAC switching at CMR
* the correction acts on the tail, where its noise is common mode
XMCS CMO CMS CMT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, Vgs leaves the tail headroom
XMCR CMX CMR CMT VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA, Vgs leaves the tail headroom
XMCT CMT IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 10 uA CMFB tail
XMCO CMO CMO VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, keeps CMO above the pair
XMCX CMX CMX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, keeps CMX above the pair
XMCM CMN CMX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirrors CMX 1:1
XMCN CMN CMN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode for the CMFB tail share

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
XMSPN SP RSTE X1N VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts at 0.9 V on 1.62 V
XMSPP SP RSTEB X1N VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length, a few k on
XMSNN SN RSTE X1P VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, conducts at 0.9 V on 1.62 V
XMSNP SN RSTEB X1P VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length, a few k on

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
XMB0PN BP0 SW0 X1N VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB0PP BP0 SWB0 X1N VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ lvt minimum length, conducts near 0.9 V
XMB1PN BP1 SW1 X1N VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB1PP BP1 SWB1 X1N VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ lvt minimum length, conducts near 0.9 V
XMB2PN BP2 SW2 X1N VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=4 ad=16.24 as=16.24 pd=114.3 ps=114.3 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB2PP BP2 SWB2 X1N VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=4 ad=16.24 as=16.24 pd=114.3 ps=114.3 $ lvt minimum length, conducts near 0.9 V
XMB3PN BP3 SW3 X1N VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=0.35 nf=8 ad=32.48 as=32.48 pd=228.6 ps=228.6 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB3PP BP3 SWB3 X1N VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=8 ad=32.48 as=32.48 pd=228.6 ps=228.6 $ lvt minimum length, conducts near 0.9 V
XMB0NN BN0 SW0 X1P VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB0NP BN0 SWB0 X1P VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.35 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ lvt minimum length, conducts near 0.9 V
XMB1NN BN1 SW1 X1P VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=0.35 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB1NP BN1 SWB1 X1P VDD sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=2 ad=8.12 as=8.12 pd=57.16 ps=57.16 $ lvt minimum length, conducts near 0.9 V
XMB2NN BN2 SW2 X1P VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=0.35 nf=4 ad=16.24 as=16.24 pd=114.3 ps=114.3 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB2NP BN2 SWB2 X1P VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=0.35 nf=4 ad=16.24 as=16.24 pd=114.3 ps=114.3 $ lvt minimum length, conducts near 0.9 V
XMB3NN BN3 SW3 X1P VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=0.35 nf=8 ad=32.48 as=32.48 pd=228.6 ps=228.6 $ scaled with the group, R C below 1 ns at ss_cold, where 0.35 um conducts better near 0.9 V
XMB3NP BN3 SWB3 X1P VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=8 ad=32.48 as=32.48 pd=228.6 ps=228.6 $ lvt minimum length, conducts near 0.9 V

* POWER-DOWN CLAMPS
XMDB IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDPB PB PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDCO CMO PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDCX CMX PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDPL PL PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDCN CMN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, pulls the mirror gate off
XMDGP D1P PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the second stage off
XMDGN D1N PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, holds the second stage off

.ends integ1
