.subckt bias PD IB1 IB2 IBC IBT VDD VSS

* POWER-DOWN INVERTER
XMPI pdb PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hvt and long, low leakage
XMNI pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives two gates only

* BETA MULTIPLIER
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, long for matching
XMN2A pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 units
XMN2B pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D pbias nbias nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR1 nsrc VSS VSS sky130_fd_pr__res_high_po_0p69 l=58 $ 2.5 uA a branch at tt
XMP1 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide for headroom at ss_cold
XMP2 nbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMP1

* START-UP
* The kick node is pulled low in power-down and is left floating on release, so the injector
* runs only until the core's own copy current charges kick to VDD. No current flows once it is there.
XMS1 kick pbias VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small copy, about 0.2 uA
XMS2 kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ leaks more than XMS1 when dead
XMS3 inj PD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series gate, off in power-down
XMS4 nbias kick inj VDD sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong enough for 0.5 us at ss_cold

* POWER-DOWN CLAMPS
XMS5 pbias pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, gate switch only
XMS6 nbias PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, gate switch only

* OUTPUTS
XMO1A IB1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 units, 10 uA
XMO1B IB1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMO1C IB1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMO1D IB1 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMO2A IB2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 units, 10 uA
XMO2B IB2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMO2C IB2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMO2D IB2 pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMOCA IBC pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 units, 10 uA
XMOCB IBC pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMOCC IBC pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMOCD IBC pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMOTA IBT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 4 units, 10 uA
XMOTB IBT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMOTC IBT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMOTD IBT pbias VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
