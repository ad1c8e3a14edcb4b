// Wake-up sequencer of the Siclide modulator.
`timescale 1ns / 1ps

module seq #(
  parameter int N_BIAS   = 12,  // reset held while the bias settles
  parameter int N_SETTLE = 16,  // conversions discarded before data-valid
  parameter int N_STAGE  = 3,   // first edge after RST's fall at which the first integrator may join
  parameter int N_JOIN   = 8    // edge after RST's fall at which it joins at the latest
) (
  input  logic       clk,
  input  logic       pd,
  input  logic       cmp,      // 1 keeps the bit under trial
  input  logic       bs,       // the modulator's retimed bit
  output logic       rst,
  output logic       rst1,     // first integrator's reset
  output logic       dv,
  output logic       chg,
  output logic       tune_pd,
  output logic [3:0] trial,    // to the tune cell
  output logic [3:0] tune      // to the integrators
);

  localparam int LAST        = N_BIAS + N_SETTLE;
  localparam int FIRST_TRIAL = 3;                // two cycles after the tune cell wakes
  localparam int LAST_SAMPLE = FIRST_TRIAL + 8;  // one cycle before RST falls

  logic [1:0] wake_sync;
  logic       bs_last;
  logic [$clog2(LAST + 1) - 1:0] count;
  logic [$clog2(LAST + 1) - 1:0] next;

  assign next = count + 1'b1;

  // PD RELEASE SYNCHRONISER
  always_ff @(posedge clk or posedge pd) begin
    if (pd) wake_sync <= 2'b00;
    else    wake_sync <= {wake_sync[0], 1'b1};
  end

  // RESET AND DATA-VALID COUNT
  // The second integrator is released first, so the loop starts as a first-order one. The first
  // integrator joins at the edge after that loop's first change of bit, while the DAC still holds the
  // changed bit for half a cycle: near full scale, where such bits stand alone, the half pulse takes
  // X1 from zero to about half the step of one bit, which is where the running loop's X1 peaks after
  // such a bit, since its mean is zero. Joined at a fixed third edge instead, at 0.9 FS at tt, X2 lay
  // 93 mV above the range that it keeps later at data-valid. The bit at RST's fall comes from the
  // reset state, so a change is looked for from the N_STAGE-th edge, and the first integrator joins
  // at the N_JOIN-th edge at the latest.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      count <= '0;
      rst   <= 1'b1;
      rst1  <= 1'b1;
      dv    <= 1'b0;
      bs_last <= 1'b0;
    end else if (wake_sync[1] && count != LAST) begin
      count <= count + 1'b1;
      rst   <= count + 1 < N_BIAS;
      rst1  <= rst1 && count + 1 < N_BIAS + N_JOIN
               && !(count + 1 >= N_BIAS + N_STAGE && bs != bs_last);
      dv    <= count + 1 == LAST;
      bs_last <= bs;
    end
  end

  // TUNING SEARCH
  // Each trial sets its bit at its first edge, raises CHG for one cycle, and reads CMP two edges
  // later, at the first edge of the next trial. The result reaches TUNE only at the last reading.
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      trial   <= 4'b1000;
      tune    <= 4'b1000;
      chg     <= 1'b0;
      tune_pd <= 1'b1;
    end else if (wake_sync[1] && count < LAST_SAMPLE) begin
      tune_pd <= next == LAST_SAMPLE;
      chg     <= 1'b0;
      case (next)
        FIRST_TRIAL:     {trial, chg} <= {4'b1000, 1'b1};
        FIRST_TRIAL + 2: {trial, chg} <= {cmp, 3'b100, 1'b1};
        FIRST_TRIAL + 4: {trial, chg} <= {trial[3], cmp, 2'b10, 1'b1};
        FIRST_TRIAL + 6: {trial, chg} <= {trial[3:2], cmp, 1'b1, 1'b1};
        LAST_SAMPLE: begin
          trial <= {trial[3:1], cmp};
          tune  <= {trial[3:1], cmp};
        end
        default: ;
      endcase
    end
  end

endmodule
