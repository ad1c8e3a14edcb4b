// Wake-up sequencer of the Siclide modulator.
`timescale 1ns / 1ps

module seq #(
  parameter int N_BIAS   = 12,  // reset held while the bias settles
  parameter int N_SETTLE = 16   // conversions discarded before data-valid
) (
  input  logic clk,
  input  logic pd,
  output logic rst,
  output logic dv
);

  localparam int LAST = N_BIAS + N_SETTLE;

  logic [1:0] wake_sync;
  logic [$clog2(LAST + 1) - 1:0] count;

  // PD RELEASE SYNCHRONISER
  always_ff @(posedge clk or posedge pd) begin
    if (pd) wake_sync <= 2'b00;
    else    wake_sync <= {wake_sync[0], 1'b1};
  end

  // RESET AND DATA-VALID COUNT
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      count <= '0;
      rst   <= 1'b1;
      dv    <= 1'b0;
    end else if (wake_sync[1] && count != LAST) begin
      count <= count + 1'b1;
      rst   <= count + 1 < N_BIAS;
      dv    <= count + 1 == LAST;
    end
  end

endmodule
