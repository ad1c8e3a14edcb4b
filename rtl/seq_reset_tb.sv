// Reset test of the wake-up sequencer, with PD high from time zero as its only reset.
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real TS_NS     = 250.0;
  localparam int  PD_EDGES  = 16;   // clock edges sampled in power-down
  localparam int  RUN_EDGES = 80;   // clock edges sampled after the release, past data-valid

  logic clk = 1'b0;
  logic pd  = 1'b1;
  logic cmp = 1'b0;  // a known CMP, so an unknown code can come only from a missing reset
  logic bs  = 1'b0;  // a known bit, so an unknown RST1 can come only from a missing reset
  logic rst, rst1, dv, chg, tune_pd;
  logic [3:0] trial, tune;

  int unknown = 0;

  seq sequencer (
    .clk(clk), .pd(pd), .cmp(cmp), .bs(bs), .rst(rst), .rst1(rst1), .dv(dv),
    .chg(chg), .tune_pd(tune_pd), .trial(trial), .tune(tune)
  );

  always #(TS_NS / 2.0) clk = ~clk;

  // Each output is read 1 ns after every edge of either sense, once the edge's updates are done.
  task automatic sample(input int edges);
    repeat (edges) begin
      @(clk);
      #1;
      unknown += $isunknown(rst) + $isunknown(rst1) + $isunknown(dv) + $isunknown(chg) + $isunknown(tune_pd)
               + $isunknown(trial) + $isunknown(tune);
    end
  endtask

  initial begin
    sample(PD_EDGES);
    #(TS_NS / 4.0);
    pd = 1'b0;
    sample(RUN_EDGES);

    if (dv !== 1'b1) $fatal(1, "DV is %b at the end of the run", dv);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
