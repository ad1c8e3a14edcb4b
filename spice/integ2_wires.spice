* CAPACITANCE OF INTEG2'S DRAWN WIRING AT ITS SUMMING NODES AND OUTPUTS
* For benches that simulate integ2 on the schematic, so that its k Ts, bandwidth and output load
* come near those of the drawn block; the wiring inside the OTA is not held here, and the tune
* bench's AC deck reads k Ts 1.019 at tt, code 6, with this cell against 0.9995 with the block
* extracted. Values from Magic's extraction (capacitance only) of layout/integ2.tcl with the
* 10.92 um unit, read from build/signoff/integ2/netlists/integ2.spice after `signoff run
* signoff/integ2.toml`: the tracks under C2's top plates across the fixed part and across groups 1
* and 2, which code 6, the code that centres tt, switches in, the summing nodes' own capacitance,
* and the outputs' capacitance to substrate, not broken down further. A bench that simulates
* integ2 extracted leaves this cell out.
.subckt integ2_wires ICLP ICLN X2P X2N VSS
CC2P ICLP X2N 260f $ 183 fF across the fixed part and 77 fF across groups 1 and 2
CC2N ICLN X2P 263f $ 182 fF across the fixed part and 81 fF across groups 1 and 2
CSP ICLP VSS 150f $ summing node to substrate
CSN ICLN VSS 124f $ summing node to substrate
CSS ICLP ICLN 76f $ between the summing nodes' tracks
CXP X2P VSS 141f $ output to substrate
CXN X2N VSS 165f $ output to substrate
.ends
