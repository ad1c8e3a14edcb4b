.subckt siclide VINP VINN VREFP VREFN CLK PD RST BS DV VDD VSS

* BIAS AND LOOP
xbias PD IB1 IB2 IBC VDD VSS bias
xinteg1 VINP VINN D1P D1N X1P X1N RST PD IB1 VDD VSS integ1
xinteg2 VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD IB2 VDD VSS integ2
xclamp VINP VINN X1P X1N VREFP VREFN ICLP ICLN PD IBC VDD VSS clamp
xcomp X2P X2N D3P D3N CLK PD BS BSB VDD VSS comp
xdac BS BSB PD VREFP VREFN D1P D1N D2P D2N D3P D3N VDD VSS dac

* WAKE-UP SEQUENCER
* The logic runs in Icarus; its outputs drive kit buffers, which drive the reset switches.
aseqin [CLK PD] [clk_d pd_d] seq_in
aseq [clk_d pd_d] [rst_d dv_d] seq_logic
aseqout [rst_d dv_d] [RST_RAW DV_RAW] seq_out
xrstbuf RST_RAW VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
xdvbuf DV_RAW VSS VSS VDD VDD DV sky130_fd_sc_hd__buf_2

* ESTIMATED WIRE LOADS
* integ1 is extracted, so X1 carries only its wiring to integ2 and the clamp. X2 still carries the
* MIM bottom plates of integ2 (about 0.035 fF/um2 of metal 3 to substrate).
cw_vinp VINP VSS 30f
cw_vinn VINN VSS 30f
cw_x1p X1P VSS 50f
cw_x1n X1N VSS 50f
cw_x2p X2P VSS 120f
cw_x2n X2N VSS 120f
cw_iclp ICLP VSS 15f
cw_icln ICLN VSS 15f
cw_d1p D1P VSS 30f
cw_d1n D1N VSS 30f
cw_d2p D2P VSS 25f
cw_d2n D2N VSS 25f
cw_d3p D3P VSS 15f
cw_d3n D3N VSS 15f
cw_bs BS VSS 20f
cw_bsb BSB VSS 20f
cw_ib1 IB1 VSS 20f
cw_ib2 IB2 VSS 20f
cw_ibc IBC VSS 15f
cw_clk CLK VSS 20f
cw_pd PD VSS 40f
cw_rst RST VSS 30f
.ends

.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=100p
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.3n t_fall=0.3n)
