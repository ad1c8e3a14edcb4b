dac_edge: delay from the CLK falling edge to the DAC edge and to the kink in x1
.option num_threads=1
.param code = 6
.include benches/fixtures/tune_code.inc

* SUPPLY, REFERENCES AND CONTROLS
* The references, clock buffers and input source are those of the macro's bench.
Vdd VDD 0 {vdd}
Vbench VDDB 0 {vdd}
Vrefp refp 0 {vrefp}
Vrefn refn 0 {vrefn}
Rrefp refp VREFP 10
Rrefn refn VREFN 10
Vclk CLKS 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
Xclk1 CLKS 0 0 VDDB VDDB CLKB sky130_fd_sc_hd__inv_2
Xclk2 CLKB 0 0 VDDB VDDB CLK sky130_fd_sc_hd__inv_4
Xpdinv VDD 0 0 VDD VDD PD sky130_fd_sc_hd__inv_1
* RST holds both integrators at zero until 1.5 us, so that x1 starts its triangle from zero.
Vrst rstin 0 pwl(0 0 1.5u 0 1.501u {vdd})
Xrstinv rstin 0 0 VDD VDD RST sky130_fd_sc_hd__inv_1

* ZERO INPUT
Rinp cm VINP 100
Rinn cm VINN 100
Vcm cm 0 {vcm}
Cinp VINP 0 1p
Cinn VINN 0 1p

* ALTERNATING DECISIONS
* The comparator reads a source of +-100 mV (1.1 units of e, well above c) that changes sign at
* each CLK falling edge, so every bit differs from the last and the DAC switches at every falling
* edge. The source resistance is near the closed-loop output resistance of integ2.
Vep ep0 0 pulse({vcm + 0.05} {vcm - 0.05} 125n 1n 1n 249n 500n)
Ven en0 0 pulse({vcm - 0.05} {vcm + 0.05} 125n 1n 1n 249n 500n)
Rep ep0 EP 100
Ren en0 EN 100

* BLOCKS
* X2 drives only its wire load here, and the comparator reads the source above.
Xbias PD IB1 IB2 IBC IBT VDD 0 bias
Xdut VINP VINN D1P D1N X1P X1N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB1 VDD 0 integ1
Xinteg2 VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD TUNE0 TUNE1 TUNE2 TUNE3 IB2 VDD 0 integ2
Xwires2 ICLP ICLN X2P X2N 0 integ2_wires
Xclamp VINP VINN X1P X1N VREFP VREFN ICLP ICLN PD IBC VDD 0 clamp
Xcomp EP EN D3P D3N CLK PD BS BSB VDD 0 comp
Xdac BS BSB PD VREFP VREFN D1P D1N D2P D2N D3P D3N VDD 0 dac
.nodeset v(X1P)=0.9 v(X1N)=0.9 v(X2P)=0.9 v(X2N)=0.9

* WIRE LOADS
* Those of the top level: integ1 is extracted and integ2's own capacitance is in integ2_wires, so
* X1 and X2 carry only their wiring to the next stage.
Cwx1p X1P 0 50f
Cwx1n X1N 0 50f
Cwx2p X2P 0 20f
Cwx2n X2N 0 20f
Cwiclp ICLP 0 15f
Cwicln ICLN 0 15f
Cwvinp VINP 0 30f
Cwvinn VINN 0 30f
Cwd1p D1P 0 30f
Cwd1n D1N 0 30f
Cwd2p D2P 0 25f
Cwd2n D2N 0 25f
Cwd3p D3P 0 15f
Cwd3n D3N 0 15f
Cwbs BS 0 20f
Cwbsb BSB 0 20f

* RECORD
* Edges from 3.5 us on, 2 us after the reset release.
.control
save v(CLK) v(D1P) v(D1N) v(X1P) v(X1N)
tran 0.2n 6u 2u 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
let clk = v(CLK)
let d1 = v(D1P) - v(D1N)
let x1 = v(X1P) - v(X1N)
wrdata dac_edge.txt clk d1 x1
.endc
.end
