.subckt dac BS BSB PD VREFP VREFN D1P D1N D2P D2N D3P D3N VDD VSS

* SWITCH ENABLES
* Each enable waits for the other state's NMOS gate, the last node of its driver, to fall. This keeps
* the selectors break-before-make, so VREFP and VREFN are never joined.
X1 BSB PD G0N VSS VSS VDD VDD EN1 sky130_fd_sc_hd__nor3_1
X2 BS PD G1N VSS VSS VDD VDD EN0 sky130_fd_sc_hd__nor3_1

* GATE DRIVERS
X3 EN1 VSS VSS VDD VDD A1 sky130_fd_sc_hd__inv_2
X4 A1 VSS VSS VDD VDD B1 sky130_fd_sc_hd__inv_4
X5 B1 VSS VSS VDD VDD G1P sky130_fd_sc_hd__inv_8           ; 200 um of PMOS gate
X6 G1P VSS VSS VDD VDD G1N sky130_fd_sc_hd__inv_4          ; 70 um of NMOS gate
X7 EN0 VSS VSS VDD VDD A0 sky130_fd_sc_hd__inv_2
X8 A0 VSS VSS VDD VDD B0 sky130_fd_sc_hd__inv_4
X9 B0 VSS VSS VDD VDD G0P sky130_fd_sc_hd__inv_8
X10 G0P VSS VSS VDD VDD G0N sky130_fd_sc_hd__inv_4

* SELECTORS
* A switch only ever passes its own reference. The PMOS carries VREFP and the NMOS carries VREFN, and
* the small device in each gate only helps while the output swings.
XP11 D1P G1P VREFP VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06     ; 110 ohm at ss_cold
XN11 D1P G1N VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; complement
XN12 D1N G1N VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74      ; 95 ohm at ss_hot
XP12 D1N G1P VREFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       ; complement
XP13 D1N G0P VREFP VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06     ; 110 ohm at ss_cold
XN13 D1N G0N VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; complement
XN14 D1P G0N VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74      ; 95 ohm at ss_hot
XP14 D1P G0P VREFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       ; complement

XP21 D2P G1P VREFP VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06     ; 110 ohm at ss_cold
XN21 D2P G1N VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; complement
XN22 D2N G1N VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74      ; 95 ohm at ss_hot
XP22 D2N G1P VREFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       ; complement
XP23 D2N G0P VREFP VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06     ; 110 ohm at ss_cold
XN23 D2N G0N VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; complement
XN24 D2P G0N VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74      ; 95 ohm at ss_hot
XP24 D2P G0P VREFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       ; complement

XP31 D3P G1P VREFP VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06     ; 110 ohm at ss_cold
XN31 D3P G1N VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; complement
XN32 D3N G1N VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74      ; 95 ohm at ss_hot
XP32 D3N G1P VREFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       ; complement
XP33 D3N G0P VREFP VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06     ; 110 ohm at ss_cold
XN33 D3N G0N VREFP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; complement
XN34 D3P G0N VREFN VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74      ; 95 ohm at ss_hot
XP34 D3P G0P VREFN VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       ; complement

.ends
