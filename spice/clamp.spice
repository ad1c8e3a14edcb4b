.subckt clamp VINP VINN X1P X1N VREFP VREFN ICLP ICLN PD IB VDD VSS

* POWER-DOWN INVERTER
XMPI pdb PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt and long, low leakage
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives gates only

* DIVIDER
XRDP X1P ap VSS sky130_fd_pr__res_high_po_0p35 l=300 $ R = 300 k, light load on X1
XRVP1 VINP dvp VSS sky130_fd_pr__res_high_po_0p35 l=300 $ 2R as two units
XRVP2 dvp ap VSS sky130_fd_pr__res_high_po_0p35 l=300
XRDN X1N an VSS sky130_fd_pr__res_high_po_0p35 l=300
XRVN1 VINN dvn VSS sky130_fd_pr__res_high_po_0p35 l=300
XRVN2 dvn an VSS sky130_fd_pr__res_high_po_0p35 l=300

* THRESHOLD LADDER
XMLP ltop PD VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens in power-down
XRLT ltop la VSS sky130_fd_pr__res_high_po_0p35 l=280 $ 1 uA from the references
XRLM la lb VSS sky130_fd_pr__res_high_po_0p35 l=440 $ la - lb = U/3 a DAC volt
XRLB lb lbot VSS sky130_fd_pr__res_high_po_0p35 l=280
XMLN lbot pdb VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens in power-down

* TAIL MIRROR
* Every nA of mismatch in the tails, folds and threshold mirror moves U by about 0.002,
* because it is referred through 3 times the degeneration resistor. Their lengths are set by
* that, and their gate areas by how fast IB and vpb charge after power-down.
XMBA IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 4 units of 2.5 uA
XMBB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMBC IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMBD IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMT1 s1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ W/L 2 keeps headroom at -40 C
XMT2 s2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMT3 r1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMT4 r2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMT5 vcg IB VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ PMOS bias branch

* DEGENERATED PAIRS
* Each pair device sits in its own p-well over deep n-well with the body tied to its
* source. The low gate of a pair falls to 0.55 V at the end of the range, and body
* effect would push its tail out of saturation.
XMS1 fs1 ap s1 s1 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide lvt, headroom at -40 C
XMS2 fs2 an s2 s2 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58
XRS s1 s2 VSS sky130_fd_pr__res_high_po_0p35 l=670 $ sets d
XMR1 fr la r1 r1 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ replica of XMS1, folded into qr
XMR2 VDD lb r2 r2 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ replica of XMS2, drain at VDD
XRR r1 r2 VSS sky130_fd_pr__res_high_po_0p35 l=670 $ matches XRS

* FOLDING SOURCES AND CASCODES
XMPB vpb vpb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, 2.5 uA, long for matching, W/L 1 for headroom at ss
XRC vpb vcg VSS sky130_fd_pr__res_high_po_0p35 l=70 $ 0.17 V, keeps XMT5 saturated at -40 C
XMPS1A fs1 vpb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ two units a fold
XMPS1B fs1 vpb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPS2A fs2 vpb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPS2B fs2 vpb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPRA fr vpb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPRB fr vpb VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMC1 qn vcg fs1 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ up to 5 uA, low Vgs for the sources
XMC2 qp vcg fs2 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMCR qr vcg fr VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* THRESHOLD CURRENT
* Each side is sensed on the pair device with the high gate. The low gate falls by
* u/6 and its tail leaves saturation near |u| = 2.5, so a fold taken on that side
* rises two to three times too steeply past the knee and can hold x1 on a rail.
* qn takes the fold of XMS1, which falls as u rises, and XMQN sinks the fold of
* its replica XMR1, so beyond +U the rectifier XMRN supplies the difference. qp is
* the mirror case.
XMQR qr qr VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ long, low output conductance, matching
XMQP qp qr VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMQN qn qr VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=20 ad=1.74 as=1.74 pd=12.58 ps=12.58

* RECTIFIERS AND OUTPUTS
* The rectifiers are hvt to hold qn and qp at least 0.2 V below the cascode
* sources at ff_hot, so XMC1 and XMC2 stay saturated while the clamp conducts.
XMRN qn qn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ rectifier beyond +U
XMOQA ICLN qn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two units, gain of 2
XMOQB ICLN qn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMXP yp qn VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ output PMOS match the rectifier for d
XMYP yp yp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to its outputs for d
XMOPA ICLP yp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two units, gain of 2
XMOPB ICLP yp VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRP qp qp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMRN, beyond -U
XMOMA ICLP qp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMOQA
XMOMB ICLP qp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMXN yn qp VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.68 l=2 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMXP
XMYN yn yn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMYP
XMONA ICLN yn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMOPA
XMONB ICLN yn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26

* POWER-DOWN CLAMPS
XMZ1 vpb pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, gate switches
XMZ2 qn pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ3 qp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ4 IB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ5 qr PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ6 yp PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ7 yn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ8 la PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ9 lb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends
