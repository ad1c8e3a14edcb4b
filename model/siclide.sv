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
  parameter real TD_NS       = 1.0,     // CLK falling edge to the DAC's edge
  parameter real NOISE_V_RTHZ = 0.0,    // input-referred noise density, V/rtHz
  parameter int  SEED        = 1
) (
  input  logic clk,
  input  logic pd,
  input  logic rst,     // second integrator's reset
  input  logic rst1,    // first integrator's reset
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
  localparam real TAU1     = 1.0 / (2.0 * PI * FU1_HZ);
  localparam real TAU2     = 1.0 / (2.0 * PI * FU2_HZ);
  localparam real DECAY1   = $exp(-DT / TAU1);
  localparam real DECAY2   = $exp(-DT / TAU2);

  // A held white sequence of variance S fstep / 2 has the one-sided density S at low frequency.
  localparam real NOISE_SIGMA = NOISE_V_RTHZ / FS_V * $sqrt(1.0 / (2.0 * DT));

  real x1, x1o, e, eo;  // integrator states and their lagged outputs
  real x1_old, e_old, eo_old, x1o_open;
  real r, u, v, y, y_next, y_step;
  real t_step, t_rise, t_fall, t_dac, e_edge;
  bit  dac_pending;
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
    eo_old = 0.0;
    y = -LEVEL; y_next = -LEVEL;
    dac_pending = 1'b0;
    bs = 1'b0;
    clk_seen = 1'b0;
  end

  // Edge times, for the comparator's sampling instant and the DAC's edge.
  always @(posedge clk) t_rise = $realtime * 1.0e-9;
  always @(negedge clk) t_fall = $realtime * 1.0e-9;

  // RAMP-INVARIANT LAG
  // A lag of time constant tau driven by a state that moves linearly over the step, solved exactly.
  function automatic real lagged(input real out, input real from, input real to, input real tau,
                                 input real decay);
    real slope_tau;
    slope_tau = (to - from) * tau / DT;
    return to - slope_tau + (out - from + slope_tau) * decay;
  endfunction

  // The outputs hold each step's opening value, so that they never run ahead of the time.
  initial begin
    x1_v = 0.0;
    x2_v = 0.0;
  end

  // LOOP
  // Steps sit half a step off the clock grid, so an edge is seen at the first step after it and
  // never races the clock's own process. Each step runs from t_step to t_step + DT. The comparator
  // reads eo at its rising edge, interpolated within the step before. The DAC switches TD after the
  // falling edge: the part of a step before that instant integrates the old level.
  initial begin
    #(TS_NS / STEPS / 2.0);
    forever begin
      t_step = $realtime * 1.0e-9;
      x1_v = X1_UNIT * x1o;
      x2_v = E_UNIT * eo;
      r = vin / FS_V + NOISE_SIGMA * gaussian();

      if (!pd && clk && !clk_seen) begin
        // StrongARM on the rising edge, against the bit still applied
        e_edge = eo_old + (eo - eo_old) * (t_rise - (t_step - DT)) / DT;
        bs <= (e_edge - C * y) > 0.0;
      end
      if (!pd && !clk && clk_seen) begin
        // retiming flip-flop on the falling edge, DAC edge TD later
        y_next = bs ? LEVEL : -LEVEL;
        t_dac = t_fall + TD_NS * 1.0e-9;
        dac_pending = 1'b1;
        if (t_dac < t_step) begin
          // the edge fell in the step before: put back what the old level gave since
          x1 = x1 - A_RATE * (y_next - y) * (t_step - t_dac);
          e  = e  - K_RATE * (y_next - y) * (t_step - t_dac);
          y = y_next;
          dac_pending = 1'b0;
        end
      end
      clk_seen = clk;

      y_step = y;
      if (dac_pending && t_dac < t_step + DT) begin
        y_step = (y * (t_dac - t_step) + y_next * (t_step + DT - t_dac)) / DT;
        y = y_next;
        dac_pending = 1'b0;
      end

      eo_old = eo;
      if (rst1) begin
        x1 = 0.0; x1o = 0.0; x1o_open = 0.0;
      end else if (!pd) begin
        x1_old  = x1;
        x1      = x1 + DT * (A_RATE * (r - y_step) - LEAK1 * x1);
        x1o_open = x1o;
        x1o     = lagged(x1o, x1_old, x1, TAU1, DECAY1);
      end

      if (rst) begin
        e = 0.0; eo = 0.0; eo_old = 0.0;
      end else if (!pd) begin
        u       = r + 0.5 * (x1o_open + x1o);
        v       = u - y_step - dead_zone(u);
        e_old   = e;
        e       = e + DT * (K_RATE * v - LEAK2 * e);
        eo      = lagged(eo, e_old, e, TAU2, DECAY2);
      end

      #(TS_NS / STEPS);
    end
  end

endmodule
