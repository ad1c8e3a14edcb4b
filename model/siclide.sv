// Real-number model of the Siclide modulator, in the normalised units of the loop equations.
`timescale 1ns / 1fs

module siclide_model #(
  parameter real TS_NS       = 250.0,   // clock period
  parameter int  STEPS       = 32,      // fixed integration steps a clock
  parameter real A_TS        = 0.40,    // first integrator, a Ts
  parameter real K_TS        = 1.00,    // second integrator, k Ts
  parameter real GAIN1       = 5000.0,  // OTA1 DC gain, V/V
  parameter real GAIN2       = 4000.0,  // OTA2 DC gain, V/V
  parameter real FU1_HZ      = 20.0e6,  // integ1 closed-loop bandwidth in place
  parameter real FU2_HZ      = 20.0e6,  // integ2 closed-loop bandwidth in place
  parameter real C           = 0.40,    // comparator direct term
  parameter real U_POS       = 1.30,    // clamp thresholds, DAC units
  parameter real U_NEG       = 1.30,
  parameter real D_POS       = 1.00,    // clamp gains beyond the thresholds
  parameter real D_NEG       = 1.00,
  parameter bit  CLAMP       = 1'b1,    // 0 removes the clamp
  parameter real LEVEL       = 1.00,    // DAC level, full-scale units
  parameter real NOISE_V_RTHZ = 0.0,    // input-referred noise density, V/rtHz
  parameter int  SEED        = 1
) (
  input  logic clk,
  input  logic pd,
  input  logic rst,
  input  real  vin,     // differential input, V
  output logic bs,      // 1 for y = +1
  output real  x1_v,    // first integrator output, V differential
  output real  x2_v     // second integrator output, V differential
);

  localparam real PI       = 3.14159265358979;
  localparam real FS_V     = 1.0;       // full scale and DAC unit
  localparam real X1_UNIT  = 0.5;       // V differential per unit of x1
  localparam real E_UNIT   = 0.09;      // V differential per unit of e
  localparam real DT       = TS_NS * 1.0e-9 / STEPS;

  // INTEGRATOR COEFFICIENTS
  // The leak of each integrator is its rate over its DC gain in these units: x1 = A1 (r - y) and
  // e = A2 v / (4 E_UNIT) at DC, because integ2's summing node sits at a quarter of v.
  localparam real A_RATE   = A_TS / (TS_NS * 1.0e-9);
  localparam real K_RATE   = K_TS / (TS_NS * 1.0e-9);
  localparam real LEAK1    = A_RATE / GAIN1;
  localparam real LEAK2    = K_RATE / (GAIN2 / (4.0 * E_UNIT));
  localparam real LAG1     = 1.0 - $exp(-2.0 * PI * FU1_HZ * DT);
  localparam real LAG2     = 1.0 - $exp(-2.0 * PI * FU2_HZ * DT);

  // A held white sequence of variance S fstep / 2 has the one-sided density S at low frequency.
  localparam real NOISE_SIGMA = NOISE_V_RTHZ / FS_V * $sqrt(1.0 / (2.0 * DT));

  real x1, x1o, e, eo;  // integrator states and their lagged outputs
  real r, u, v, y;
  int  seed_state;
  logic clk_seen;

  // SEEDED GAUSSIAN SEQUENCE
  function automatic real uniform();
    return ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  // DEAD-ZONE CLAMP
  function automatic real dead_zone(input real signal);
    if (!CLAMP)             return 0.0;
    if (signal >  U_POS)    return D_POS * (signal - U_POS);
    if (signal < -U_NEG)    return D_NEG * (signal + U_NEG);
    return 0.0;
  endfunction

  initial begin
    seed_state = SEED;
    x1 = 0.0; x1o = 0.0; e = 0.0; eo = 0.0;
    y = -LEVEL;
    bs = 1'b0;
    clk_seen = 1'b0;
  end

  assign x1_v = X1_UNIT * x1o;
  assign x2_v = E_UNIT * eo;

  // LOOP
  // Steps sit half a step off the clock grid, so an edge is seen at the first step after it and
  // never races the clock's own process.
  initial begin
    #(TS_NS / STEPS / 2.0);
    forever begin
      r = vin / FS_V + NOISE_SIGMA * gaussian();

      if (!pd && clk && !clk_seen) begin
        // StrongARM on the rising edge, against the bit still applied
        bs <= (eo - C * y) > 0.0;
      end
      if (!pd && !clk && clk_seen) begin
        // retiming flip-flop on the falling edge
        y = bs ? LEVEL : -LEVEL;
      end
      clk_seen = clk;

      if (rst) begin
        x1 = 0.0; x1o = 0.0; e = 0.0; eo = 0.0;
      end else if (!pd) begin
        u   = r + x1o;
        v   = u - y - dead_zone(u);
        x1  = x1 + DT * (A_RATE * (r - y) - LEAK1 * x1);
        e   = e + DT * (K_RATE * v - LEAK2 * e);
        x1o = x1o + LAG1 * (x1 - x1o);
        eo  = eo + LAG2 * (e - eo);
      end

      #(TS_NS / STEPS);
    end
  end

endmodule
