// Sine testbench of the Siclide model that writes its bit stream and first integrator output.
`timescale 1ns / 1fs

module siclide_tb;

  parameter real TS_NS        = 250.0;
  parameter int  STEPS        = 32;
  parameter real A_TS         = 0.40;
  parameter real K_TS         = 1.00;
  parameter real GAIN1        = 5000.0;
  parameter real GAIN2        = 4000.0;
  parameter real FU1_HZ       = 20.0e6;
  parameter real FU2_HZ       = 20.0e6;
  parameter real C            = 0.40;
  parameter real U_POS        = 1.30;
  parameter real U_NEG        = 1.30;
  parameter real D_POS        = 1.00;
  parameter real D_NEG        = 1.00;
  parameter bit  CLAMP        = 1'b1;
  parameter real LEVEL        = 1.00;
  parameter real TD_NS        = 1.0;
  parameter real NOISE_V_RTHZ = 0.0;
  parameter int  SEED         = 1;

  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  logic pd  = 1'b0;
  logic rst  = 1'b0;
  logic rst1 = 1'b0;
  real  vin  = 0.0;
  logic bs;
  real  x1_v, x2_v;

  real  amplitude, freq, wave_step_ns;
  real  clk_rise_ns, rst_ns, rst1_ns;
  int   clocks, bits_file, wave_file;
  string bits_name, wave_name;

  siclide_model #(
    .TS_NS(TS_NS), .STEPS(STEPS), .A_TS(A_TS), .K_TS(K_TS), .GAIN1(GAIN1), .GAIN2(GAIN2),
    .FU1_HZ(FU1_HZ), .FU2_HZ(FU2_HZ), .C(C), .U_POS(U_POS), .U_NEG(U_NEG), .D_POS(D_POS),
    .D_NEG(D_NEG), .CLAMP(CLAMP), .LEVEL(LEVEL), .TD_NS(TD_NS), .NOISE_V_RTHZ(NOISE_V_RTHZ), .SEED(SEED)
  ) dut (
    .clk(clk), .pd(pd), .rst(rst), .rst1(rst1), .vin(vin), .bs(bs), .x1_v(x1_v), .x2_v(x2_v)
  );

  // STIMULUS SETTINGS
  initial begin
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.5;
    if (!$value$plusargs("freq=%f", freq))           freq = 1.0e3;
    if (!$value$plusargs("clocks=%d", clocks))       clocks = 32768;
    if (!$value$plusargs("bits=%s", bits_name))      bits_name = "bits.txt";
    if (!$value$plusargs("wave=%s", wave_name))      wave_name = "";
    if (!$value$plusargs("wave_step_ns=%f", wave_step_ns)) wave_step_ns = 20.0;
    bits_file = $fopen(bits_name, "w");
    if (bits_file == 0) begin
      $display("cannot write %s", bits_name);
      $fatal(1);
    end
    wave_file = 0;
    if (wave_name != "") begin
      wave_file = $fopen(wave_name, "w");
      if (wave_file == 0) begin
        $display("cannot write %s", wave_name);
        $fatal(1);
      end
      $fdisplay(wave_file, "time x1d x2d");
    end
  end

  // CLOCK AND INPUT
  initial begin
    if (!$value$plusargs("clk_rise_ns=%f", clk_rise_ns)) clk_rise_ns = TS_NS / 2.0;
    #(clk_rise_ns);
    forever begin
      clk = 1'b1;
      #(TS_NS / 2.0);
      clk = 1'b0;
      #(TS_NS / 2.0);
    end
  end

  always #(TS_NS / STEPS) vin = amplitude * $sin(2.0 * PI * freq * $realtime * 1.0e-9);

  // RESET RELEASE
  // Each reset is held from t = 0 to its release, and a release at 0 holds none.
  initial begin
    if (!$value$plusargs("rst_ns=%f", rst_ns))   rst_ns = 0.0;
    if (!$value$plusargs("rst1_ns=%f", rst1_ns)) rst1_ns = 0.0;
    rst  = rst_ns > 0.0;
    rst1 = rst1_ns > 0.0;
    fork
      #(rst_ns) rst = 1'b0;
      #(rst1_ns) rst1 = 1'b0;
    join
  end

  // BIT STREAM
  // Bit n is decided at the rising edge at n Ts and read a quarter period later.
  initial begin
    #(TS_NS / 4.0);
    repeat (clocks) begin
      $fdisplay(bits_file, "%0d", bs);
      #(TS_NS);
    end
    $fclose(bits_file);
    if (wave_file != 0) $fclose(wave_file);
    $finish;
  end

  // FIRST AND SECOND INTEGRATOR OUTPUTS
  initial begin
    #1;
    if (wave_file != 0)
      forever begin
        $fdisplay(wave_file, "%.9e %.6e %.6e", $realtime * 1.0e-9, x1_v, x2_v);
        #(wave_step_ns);
      end
  end

endmodule
