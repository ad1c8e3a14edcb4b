.subckt siclide VINP VINN VREFP VREFN CLK PD RST BS DV VDD VSS

* BIAS AND LOOP
xbias PD IB1 IB2 IBC IBT VDD VSS bias
xinteg1 VINP VINN D1P D1N X1P X1N RST1 PD TU0 TU1 TU2 TU3 IB1 VDD VSS integ1
xinteg2 VINP VINN X1P X1N D2P D2N ICLP ICLN X2P X2N RST PD TU0 TU1 TU2 TU3 IB2 VDD VSS integ2
* integ2 runs on the schematic here, so its drawn wiring at the summing nodes is added.
xwires2 ICLP ICLN X2P X2N VSS integ2_wires
xclamp VINP VINN X1P X1N VREFP VREFN ICLP ICLN PD IBC VDD VSS clamp
xcomp X2P X2N D3P D3N CLK PD BS BSB VDD VSS comp
xdac BS BSB PD VREFP VREFN D1P D1N D2P D2N D3P D3N VDD VSS dac

* TUNING
xtune VREFP VREFN CLK CHG CMP TR0 TR1 TR2 TR3 TPD IBT VDD VSS tune
xseq CLK PD CMP BS RST RST1 DV CHG TPD TR0 TR1 TR2 TR3 TU0 TU1 TU2 TU3 VDD VSS sequencer

* ESTIMATED WIRE LOADS
* Wiring between the blocks. integ1 is extracted, and integ2_wires holds integ2's own capacitance
* at its summing nodes and outputs, so X1 and X2 carry only their wiring to the next stage.
cw_vinp VINP VSS 30f
cw_vinn VINN VSS 30f
cw_x1p X1P VSS 50f
cw_x1n X1N VSS 50f
cw_x2p X2P VSS 20f
cw_x2n X2N VSS 20f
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
cw_ibt IBT VSS 15f
cw_clk CLK VSS 25f
cw_pd PD VSS 40f
cw_rst RST VSS 20f
cw_rst1 RST1 VSS 15f
cw_chg CHG VSS 15f
cw_cmp CMP VSS 10f
.ends

* WAKE-UP SEQUENCER
* The logic runs in Icarus. Its outputs drive kit buffers, which drive the analog blocks; the
* code lines switch only during the search, so single-strength buffers serve them.
.subckt sequencer CLK PD CMP BS RST RST1 DV CHG TPD TR0 TR1 TR2 TR3 TU0 TU1 TU2 TU3 VDD VSS
aseqin [CLK PD CMP BS] [clk_d pd_d cmp_d bs_d] seq_in
aseq [clk_d pd_d cmp_d bs_d] [rst_d rst1_d dv_d chg_d tpd_d tr3_d tr2_d tr1_d tr0_d tu3_d tu2_d tu1_d tu0_d] seq_logic
aseqout [rst_d rst1_d dv_d chg_d tpd_d tr3_d tr2_d tr1_d tr0_d tu3_d tu2_d tu1_d tu0_d]
+ [RST_RAW RST1_RAW DV_RAW CHG_RAW TPD_RAW TR3_RAW TR2_RAW TR1_RAW TR0_RAW TU3_RAW TU2_RAW TU1_RAW TU0_RAW] seq_out
xrstbuf RST_RAW VSS VSS VDD VDD RST sky130_fd_sc_hd__buf_2
xrst1buf RST1_RAW VSS VSS VDD VDD RST1 sky130_fd_sc_hd__buf_2
xdvbuf DV_RAW VSS VSS VDD VDD DV sky130_fd_sc_hd__buf_2
xchgbuf CHG_RAW VSS VSS VDD VDD CHG sky130_fd_sc_hd__buf_2
xtpdbuf TPD_RAW VSS VSS VDD VDD TPD sky130_fd_sc_hd__buf_1
xtr0buf TR0_RAW VSS VSS VDD VDD TR0 sky130_fd_sc_hd__buf_1
xtr1buf TR1_RAW VSS VSS VDD VDD TR1 sky130_fd_sc_hd__buf_1
xtr2buf TR2_RAW VSS VSS VDD VDD TR2 sky130_fd_sc_hd__buf_1
xtr3buf TR3_RAW VSS VSS VDD VDD TR3 sky130_fd_sc_hd__buf_1
xtu0buf TU0_RAW VSS VSS VDD VDD TU0 sky130_fd_sc_hd__buf_1
xtu1buf TU1_RAW VSS VSS VDD VDD TU1 sky130_fd_sc_hd__buf_1
xtu2buf TU2_RAW VSS VSS VDD VDD TU2 sky130_fd_sc_hd__buf_1
xtu3buf TU3_RAW VSS VSS VDD VDD TU3 sky130_fd_sc_hd__buf_1
.ends

.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/seq.vvp"] delay=100p
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.3n t_fall=0.3n)
