.subckt integ1 VINP VINN DACP DACN X1P X1N RST PD IB VDD VSS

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
* 12.5 pF a side, RC = 1.25 us, as eight 27.83 um units within the generator's 30 um
XC1P1 SP X1N sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1P2 SP X1N sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1P3 SP X1N sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1P4 SP X1N sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1P5 SP X1N sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1P6 SP X1N sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1P7 SP X1N sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1P8 SP X1N sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1N1 SN X1P sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1N2 SN X1P sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1N3 SN X1P sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1N4 SN X1P sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1N5 SN X1P sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1N6 SN X1P sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1N7 SN X1P sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate
XC1N8 SN X1P sky130_fd_pr__cap_mim_m3_1 w=27.83 l=27.83 $ 1/8 of C1, eight have the C of one 79.06 um plate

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
* output sense and reference midpoint, 500 k a leg, each drawn as one snake of five segments
XRSP X1P CMS VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 500 k, light load on the output
XRSN X1N CMS VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 500 k, light load on the output
XCSP X1P CMS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF bypass across the sense leg
XCSN X1N CMS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF bypass across the sense leg
XRRP DACP CMR VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 500 k, light load on the DAC line
XRRN DACN CMR VSS sky130_fd_pr__res_high_po_0p69 l=529.7 $ 500 k, light load on the DAC line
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
