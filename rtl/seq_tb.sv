// Self-checking testbench of the wake-up sequencer driving the modulator model.
`timescale 1ns / 1fs

module seq_tb;

  localparam real TS_NS      = 250.0;
  localparam real EDGE_GAP   = 60.0;    // PD moves this long after a rising edge
  localparam int  SYNC       = 2;       // synchroniser stages
  localparam int  N_BIAS     = 12;
  localparam int  N_SETTLE   = 16;
  localparam int  N_STAGE    = 3;       // first edge after RST's fall at which RST1 may fall
  localparam int  N_JOIN     = 8;       // edge after RST's fall at which RST1 falls at the latest
  localparam int  FIRST_TRIAL = 3;      // count at the first edge of the bit-3 trial
  localparam int  LAST_SAMPLE = 11;     // count at the last CMP reading
  localparam real CMP_SETUP  = 10.0;    // CMP valid this long before and after a reading edge
  localparam real CMP_HOLD   = 10.0;
  localparam int  RST_EDGE   = SYNC + N_BIAS;
  localparam int  DV_EDGE    = RST_EDGE + N_SETTLE;
  localparam int  FOLLOW     = DV_EDGE + 4;
  localparam int  WINDOW     = 200;
  localparam real VIN        = 0.3;
  localparam real MEAN_TOL   = 0.02;    // 2 % FS, as the wake-up error row
  localparam int  MAX_RUN    = 8;       // longest run of equal bits at 0.3 FS
  localparam real VIN_HIGH   = 0.9;     // near full scale, where the first change of bit comes late
  localparam int  MAX_RUN_HIGH = 40;    // twice the run of 19 that 0.9 FS averages
  localparam int  MAX_CYCLES = 3000;

  logic clk = 1'b0;
  logic pd  = 1'b1;
  logic rst, rst1, dv, bs;
  logic cmp = 1'bx;
  logic chg, tune_pd;
  logic [3:0] trial, tune;
  real  vin = VIN;
  real  x1_v, x2_v;

  int failures = 0;
  int cycles   = 0;
  int rst_fall, rst1_fall, dv_rise;
  int rst1_due;                // edge at which RST1 must fall, from the bits read

  real x_ideal = 6.42;         // replica's ideal continuous code
  logic [3:0] code = 4'd6;     // code that the search must return
  logic [3:0] charged;         // TRIAL seen by the replica while CHG is high
  logic [3:0] tune_at_rst;     // TUNE at RST's fall

  seq sequencer (
    .clk(clk), .pd(pd), .cmp(cmp), .bs(bs), .rst(rst), .rst1(rst1), .dv(dv),
    .chg(chg), .tune_pd(tune_pd), .trial(trial), .tune(tune)
  );

  siclide_model modulator (
    .clk(clk), .pd(pd), .rst(rst), .rst1(rst1), .vin(vin), .bs(bs), .x1_v(x1_v), .x2_v(x2_v)
  );

  always #(TS_NS / 2.0) clk = ~clk;

  // CYCLE GUARD
  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) $fatal(1, "no result after %0d cycles", MAX_CYCLES);
  end

  // CHECKS
  task automatic check(input bit pass, input string what);
    if (!pass) begin
      failures++;
      $display("FAIL %0.1f ns: %s", $realtime, what);
    end
  endtask

  // BEHAVIOURAL REPLICA
  // CMP is driven only from 10 ns before a reading edge to 10 ns after it and is unknown otherwise,
  // so a reading at any other edge makes TRIAL unknown.
  always @(posedge chg) begin
    #1;
    charged = trial;
    check(tune_pd === 1'b0, "CHG rose with the tune cell powered down");
  end

  always @(negedge chg) begin
    if (pd === 1'b0) begin
      check(trial === charged, $sformatf("TRIAL moved from %b to %b while CHG was high", charged, trial));
      #(TS_NS - CMP_SETUP);
      cmp = charged <= x_ideal + 0.5;
      #(CMP_SETUP + CMP_HOLD);
      cmp = 1'bx;
    end
  end

  task automatic replica(input real x, input logic [3:0] nearest);
    x_ideal = x;
    code    = nearest;
  endtask

  // EXPECTED SEARCH OUTPUTS
  // TRIAL after count n holds the bits read so far and the bit under trial.
  function automatic logic [3:0] trial_at(input int n);
    int read;
    logic [3:0] known;
    if (n >= LAST_SAMPLE) return code;
    read  = n < FIRST_TRIAL ? 0 : (n - FIRST_TRIAL) / 2;
    known = ~(4'b1111 >> read);
    return (code & known) | (4'b1000 >> read);
  endfunction

  function automatic bit search_as_expected(input int n);
    return trial === trial_at(n)
        && chg === (n >= FIRST_TRIAL && n < LAST_SAMPLE && (n - FIRST_TRIAL) % 2 == 0)
        && tune_pd === (n < 1 || n >= LAST_SAMPLE)
        && tune === (n >= LAST_SAMPLE ? code : 4'b1000);
  endfunction

  function automatic bit cleared();
    return rst === 1'b1 && rst1 === 1'b1 && dv === 1'b0 && chg === 1'b0 && tune_pd === 1'b1
        && trial === 4'b1000 && tune === 4'b1000;
  endfunction

  task automatic to_gap();
    @(posedge clk);
    #(EDGE_GAP);
  endtask

  // Holds PD for a number of rising edges and checks the outputs at each of them.
  task automatic hold_pd(input int edges, input string label);
    bit held = 1'b1, searched = 1'b0;
    pd = 1'b1;
    #1;
    check(rst === 1'b1 && dv === 1'b0, {label, ": RST not high or DV not low at once on PD"});
    check(cleared(), {label, ": search outputs not cleared at once on PD"});
    repeat (edges) begin
      @(posedge clk);
      #1;
      if (rst !== 1'b1 || dv !== 1'b0) held = 1'b0;
      if (!cleared()) searched = 1'b1;
    end
    check(held, {label, ": RST or DV moved while PD was high"});
    check(!searched, {label, ": search outputs moved while PD was high"});
    #(EDGE_GAP - 1.0);
    pd = 1'b0;
  endtask

  // Counts rising edges after a release and notes the first with RST low and the first with DV high.
  // The search outputs are compared at every edge, and the first difference is reported.
  // RST1 is due at the first edge from the N_STAGE-th after RST's fall at which the bit read differs
  // from the one read at the edge before, or at the N_JOIN-th. The model moves BS a half step after
  // a rising edge, so 1 ns after the edge BS still holds the bit that the sequencer read there.
  task automatic follow(input int edges, input string label);
    bit steady = 1'b1;
    string miss = "";
    logic bs_read, bs_before = 1'bx;
    rst_fall    = 0;
    rst1_fall   = 0;
    rst1_due    = 0;
    dv_rise     = 0;
    tune_at_rst = 'x;
    for (int n = 1; n <= edges; n++) begin
      @(posedge clk);
      #1;
      bs_read = bs;
      if (rst_fall != 0 && rst1_due == 0
          && ((n - rst_fall >= N_STAGE && bs_read !== bs_before) || n - rst_fall == N_JOIN))
        rst1_due = n;
      bs_before = bs_read;
      if (miss == "" && !search_as_expected(n - SYNC))
        miss = $sformatf("edge %0d: TRIAL %b, CHG %b, TUNE_PD %b, TUNE %b, expected TRIAL %b",
                         n, trial, chg, tune_pd, tune, trial_at(n - SYNC));
      if (rst_fall == 0 && rst === 1'b0) tune_at_rst = tune;
      // Icarus 13 calls any concatenation unknown here, so each output is tested alone.
      if ($isunknown(rst) || $isunknown(dv)) steady = 1'b0;
      if (rst_fall == 0 && rst === 1'b0) rst_fall = n;
      if (rst1_fall == 0 && rst1 === 1'b0) rst1_fall = n;
      if ($isunknown(rst1)) steady = 1'b0;
      if (rst1_fall != 0 && rst1 !== 1'b0) steady = 1'b0;
      if (rst === 1'b1 && rst1 !== 1'b1) steady = 1'b0;
      if (dv_rise == 0 && dv === 1'b1) dv_rise = n;
      if (rst_fall != 0 && rst !== 1'b0) steady = 1'b0;
      if (dv_rise != 0 && dv !== 1'b1) steady = 1'b0;
      if (rst === 1'b1 && dv !== 1'b0) steady = 1'b0;
    end
    check(steady, {label, ": RST or RST1 rose again, DV fell, DV was high with RST, RST1 fell before RST, ",
                   "or an output was unknown"});
    check(miss == "", {label, ": search ", miss});
  endtask

  task automatic full_count(input string label);
    follow(FOLLOW, label);
    check(rst_fall == RST_EDGE,
          $sformatf("%s: RST fell at edge %0d after the release, expected %0d", label, rst_fall, RST_EDGE));
    check(rst1_fall == rst1_due && rst1_due != 0,
          $sformatf("%s: RST1 fell %0d edges after RST, expected %0d from the bits read",
                    label, rst1_fall - rst_fall, rst1_due - rst_fall));
    check(dv_rise - rst_fall == N_SETTLE,
          $sformatf("%s: DV rose %0d edges after RST fell, expected %0d",
                    label, dv_rise - rst_fall, N_SETTLE));
  endtask

  task automatic release_search(input string label);
    full_count(label);
    check(tune_at_rst === code,
          $sformatf("%s: TUNE %b at RST's fall, expected %b", label, tune_at_rst, code));
  endtask

  task automatic search(input string label, input real x, input logic [3:0] nearest);
    replica(x, nearest);
    to_gap();
    hold_pd(2, label);
    release_search(label);
  endtask

  // Bit n is decided at a rising edge and read a quarter period later. The mean is sinc2-weighted.
  task automatic stream(input string label, input real level = VIN, input int max_run = MAX_RUN);
    real weighted = 0.0, total = 0.0, weight, mean;
    int run = 0, longest = 0;
    bit last, valid = 1'b1, known = 1'b1, held = 1'b1;
    for (int n = 0; n < WINDOW; n++) begin
      @(posedge clk);
      #(TS_NS / 4.0);
      if ($isunknown(bs)) known = 1'b0;
      if (rst !== 1'b0 || dv !== 1'b1) valid = 1'b0;
      if (tune !== code || tune_pd !== 1'b1 || chg !== 1'b0) held = 1'b0;
      weight = (n < WINDOW / 2) ? n + 1 : WINDOW - n;
      weighted += weight * (bs ? 1.0 : -1.0);
      total += weight;
      run = (n > 0 && bs == last) ? run + 1 : 1;
      if (run > longest) longest = run;
      last = bs;
    end
    mean = weighted / total;
    check(known, {label, ": BS unknown"});
    check(valid, {label, ": RST or DV moved during the bit-stream window"});
    check(held, {label, ": TUNE, TUNE_PD or CHG moved during the bit-stream window"});
    check(mean > level - MEAN_TOL && mean < level + MEAN_TOL,
          $sformatf("%s: bit-stream mean %.4f against %.2f", label, mean, level));
    check(longest <= max_run, $sformatf("%s: %0d equal bits in a row", label, longest));
  endtask

  initial begin
    // PLAIN RELEASE
    to_gap();
    hold_pd(4, "power-up");
    full_count("plain release");
    stream("plain release");

    // PD DURING THE BIAS COUNT
    to_gap();
    hold_pd(2, "before the bias count");
    follow(8, "bias count");
    check(rst_fall == 0 && dv_rise == 0,
          $sformatf("bias count: RST fell at edge %0d or DV rose at edge %0d, before edge 8",
                    rst_fall, dv_rise));
    #(EDGE_GAP - 1.0);
    hold_pd(3, "PD in the bias count");
    full_count("release after the bias count");

    // PD DURING THE SETTLE COUNT
    to_gap();
    hold_pd(2, "before the settle count");
    follow(RST_EDGE + 6, "settle count");
    check(rst_fall == RST_EDGE && dv_rise == 0,
          $sformatf("settle count: RST fell at edge %0d, expected %0d, and DV rose at edge %0d",
                    rst_fall, RST_EDGE, dv_rise));
    #(EDGE_GAP - 1.0);
    hold_pd(3, "PD in the settle count");
    full_count("release after the settle count");

    // PD GLITCHES
    // PD clears every register at once, so a glitch of any width restarts the whole count from its
    // falling edge, synchroniser included.
    to_gap();
    hold_pd(2, "before the glitches");
    follow(RST_EDGE + 6, "settle count before a glitch");
    #(EDGE_GAP - 1.0);
    pd = 1'b1;
    #1;
    check(rst === 1'b1 && dv === 1'b0, "40 ns glitch: RST not high or DV not low at once");
    #39;
    pd = 1'b0;
    full_count("after a 40 ns glitch between edges");

    #(TS_NS - 50.0 - 1.0);
    pd = 1'b1;
    #1;
    check(rst === 1'b1 && dv === 1'b0, "100 ns glitch: DV not low or RST not high at once");
    #99;
    pd = 1'b0;
    full_count("after a 100 ns glitch across an edge");
    stream("after the glitches");

    // PD WHILE DATA IS VALID
    to_gap();
    check(dv === 1'b1, "data valid: DV low before PD");
    hold_pd(4, "PD while data is valid");
    full_count("release after data valid");
    stream("release after data valid");

    // NEAR FULL SCALE
    // Near full scale the first-order loop's first change of bit comes after the N_STAGE-th edge, so
    // RST1 waits for it. In the model's run at 0.9 FS it comes at the seventh edge after RST's fall;
    // at -0.9 FS the bit at RST's fall stands against the input and the change would come at the
    // eighteenth, so RST1 falls at the N_JOIN-th. The two cases take both ways out of the wait.
    for (int sign = 1; sign >= -1; sign -= 2) begin
      string label;
      label = $sformatf("%0.1f FS release", sign * VIN_HIGH);
      vin = sign * VIN_HIGH;
      to_gap();
      hold_pd(4, label);
      full_count(label);
      check(rst1_fall - rst_fall > N_STAGE,
            $sformatf("%s: RST1 fell %0d edges after RST, so the first change of bit came at once",
                      label, rst1_fall - rst_fall));
      stream(label, sign * VIN_HIGH, MAX_RUN_HIGH);
    end
    vin = VIN;

    // SEARCH OVER THE REPLICA SPREAD
    search("fast replica", 12.1, 4'd12);
    search("typical replica", 6.42, 4'd6);
    search("slow replica", 1.4, 4'd1);
    search("lowest code", 0.2, 4'd0);
    search("highest code", 14.8, 4'd15);

    // PD IN EVERY TRIAL
    // Each trial is cut once while CHG is high and once while CMP settles. After the second cut the
    // replica turns slow, so a bit left over from the cut search would show in the new code.
    for (int index = 3; index >= 0; index--) begin
      for (int half = 0; half < 2; half++) begin
        string label;
        label = $sformatf("PD in the bit-%0d trial, CHG %s", index, half ? "low" : "high");
        replica(12.1, 4'd12);
        to_gap();
        hold_pd(2, {label, ", before"});
        follow(SYNC + FIRST_TRIAL + 2 * (3 - index) + half, label);
        #(EDGE_GAP - 1.0);
        if (half) replica(1.4, 4'd1);
        hold_pd(2, label);
        release_search({label, ", release"});
      end
    end

    // PD GLITCHES IN THE SEARCH
    replica(6.42, 4'd6);
    to_gap();
    hold_pd(2, "before the search glitches");
    follow(SYNC + FIRST_TRIAL + 2, "bit-2 trial before a glitch");
    #(EDGE_GAP - 1.0);
    pd = 1'b1;
    #1;
    check(cleared(), "3 ns glitch with CHG high: search outputs not cleared at once");
    #2;
    pd = 1'b0;
    release_search("after a 3 ns glitch with CHG high");

    to_gap();
    hold_pd(2, "before the glitch across a reading edge");
    follow(SYNC + FIRST_TRIAL + 5, "bit-1 trial before a glitch");
    #(TS_NS - 3.0);
    pd = 1'b1;
    #1;
    check(cleared(), "4 ns glitch across a reading edge: search outputs not cleared at once");
    #3;
    pd = 1'b0;
    release_search("after a 4 ns glitch across a reading edge");
    stream("after the search glitches");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
