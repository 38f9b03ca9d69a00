// tb_rf_logic: the logic's own bench (rtl/tb/run.sh). Drives rf_logic (rtl/rf_logic.sv, or its synthesised
// netlist, both on the kit's cell models with SDF delays from the kit's Liberty) through directed and random
// cycles from a fixed seed, and checks every output in every cycle against a reference of the interface, written
// from the plan (section Interface and cycle):
//   at CLK rise  WE, WA, WD are registered; RE, RA are held (the read latches close)
//   CLK high     PRE_B high; REN and RLE high only with the held RE; no write pulse; RAQ, WAQ, WDQ hold
//   CLK low      REN, RLE low; PRE_B low; RAQ follows RA (the latches are open); one write pulse on WEN and one
//                on WEND, only with the registered WE
//   order        PRE_B rises before REN and RLE; REN and RLE fall before PRE_B (the RD latch closes before the
//                precharge); the write pulse starts after REN has fallen (the read word line closes before a write
//                word line opens); WEND falls after WEN (the drivers hold the bitlines past the word line, DR2)
// Inputs change HOLD ns after CLK rise, as in the pattern bench; a decoy value may stand until the low phase, when
// the value meant for the next rise takes its place. The clock also stops high and stops low for 60 ns.
// Prints failures = N and checks = N, and figures of the write pulse over all cycles: WEN's shortest width, WEND's
// least hold past WEN (how long it outlasts WEN is judged on transistors, in the pattern bench's DR2 window), and
// WEND's latest fall after the CLK rise that ends its low phase.
`timescale 1ns / 1ps
`default_nettype wire

module tb_rf_logic;
  localparam real TCK = 10.0;     // the plan's cycle
  localparam real HOLD = 0.5;     // inputs change this long after CLK rise (the pattern bench's HOLD_NS)
  localparam real SETTLE = 3.0;   // high-phase sample, after every output has settled at the slowest corner
  localparam real EARLY = 0.3;    // low-phase sample, this long before the next rise
  localparam real STOP = 60.0;    // a stopped clock's phase
  localparam int NRAND = 400;     // random cycles after the directed ones
  localparam int NORMAL = 0, STOP_HIGH = 1, STOP_LOW = 2;

  logic CLK = 0, WE = 0, RE = 0;
  logic [3:0] WA = 0, RA = 0;
  logic [15:0] WD = 0;
  wire [3:0] WAQ, RAQ;
  wire [15:0] WDQ;
  wire WEN, WEND, REN, RLE, PRE_B;

  rf_logic dut (.CLK(CLK), .WE(WE), .WA(WA), .WD(WD), .RE(RE), .RA(RA), .WAQ(WAQ), .WDQ(WDQ), .WEN(WEN),
                .WEND(WEND), .RAQ(RAQ), .REN(REN), .RLE(RLE), .PRE_B(PRE_B));

  // ---- Reference state: what the interface holds after the last CLK rise. ----
  logic ref_we, ref_re, prev_we, prev_re;
  logic [3:0] ref_wa, ref_ra;
  logic [15:0] ref_wd;
  bit started = 0;      // a rise has registered defined inputs
  real t_clk_rise = 0, wend_after_rise = -1.0e9, wen_width_min = 1.0e9, wend_hold_min = 1.0e9;

  // ---- Edge monitors, cleared at each CLK edge: the outputs' edges in the phase under way. ----
  localparam int PRE = 0, REN_ = 1, RLE_ = 2, WEN_ = 3, WEND_ = 4;
  int n_rise[5], n_fall[5];
  real t_rise[5], t_fall[5];
  task automatic clear_edges(input int from, input int to);
    for (int i = from; i <= to; i++) begin n_rise[i] = 0; n_fall[i] = 0; end
  endtask
  initial clear_edges(PRE, WEND_);
  always @(posedge PRE_B) begin n_rise[PRE]++; t_rise[PRE] = $realtime; end
  always @(negedge PRE_B) begin n_fall[PRE]++; t_fall[PRE] = $realtime; end
  always @(posedge REN)   begin n_rise[REN_]++;   t_rise[REN_] = $realtime; end
  always @(negedge REN)   begin n_fall[REN_]++;   t_fall[REN_] = $realtime; end
  always @(posedge RLE)   begin n_rise[RLE_]++;   t_rise[RLE_] = $realtime; end
  always @(negedge RLE)   begin n_fall[RLE_]++;   t_fall[RLE_] = $realtime; end
  always @(posedge WEN)   begin n_rise[WEN_]++;   t_rise[WEN_] = $realtime; end
  always @(negedge WEN)   begin n_fall[WEN_]++;   t_fall[WEN_] = $realtime; end
  always @(posedge WEND)  begin n_rise[WEND_]++;  t_rise[WEND_] = $realtime; end
  always @(negedge WEND)  begin n_fall[WEND_]++;  t_fall[WEND_] = $realtime; end

  // ---- Checks. ----
  int failures = 0, checks = 0, cycle = 0;
  task automatic expect_eq(input string what, input logic [15:0] got, input logic [15:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= 40)
        $display("FAIL cycle %0d t=%0.3f ns: %s is %h, want %h", cycle, $realtime, what, got, want);
    end
  endtask
  task automatic expect_true(input string what, input bit ok);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL cycle %0d t=%0.3f ns: %s", cycle, $realtime, what);
    end
  endtask

  // Outputs in the high phase, once settled.
  task automatic sample_high;
    expect_eq("PRE_B (high phase)", PRE_B, 1);
    expect_eq("REN (high phase)", REN, ref_re);
    expect_eq("RLE (high phase)", RLE, ref_re);
    expect_eq("WEN (high phase)", WEN, 0);
    expect_eq("WEND (high phase)", WEND, 0);
    expect_eq("RAQ (held)", RAQ, ref_ra);
    expect_eq("WAQ (registered)", WAQ, ref_wa);
    expect_eq("WDQ (registered)", WDQ, ref_wd);
  endtask

  // Outputs in the low phase, once settled. The write pulse is judged by its edges (end_write): it may last until
  // the read latches' gate closes, just after CLK rise (rtl/rf_logic.sv: it ends at once when LG falls).
  task automatic sample_low;
    expect_eq("PRE_B (low phase)", PRE_B, 0);
    expect_eq("REN (low phase)", REN, 0);
    expect_eq("RLE (low phase)", RLE, 0);
    expect_eq("RAQ (latch open: follows RA)", RAQ, RA);
    expect_eq("WAQ (registered)", WAQ, ref_wa);
    expect_eq("WDQ (registered)", WDQ, ref_wd);
  endtask

  // Edges of the high phase that ends now: PRE_B rose once, then REN and RLE once each with RE; nothing else.
  task automatic end_high;
    expect_eq("PRE_B rises once in the high phase", n_rise[PRE], 1);
    expect_eq("PRE_B does not fall in the high phase", n_fall[PRE], 0);
    expect_eq("REN rises once with RE, else not", n_rise[REN_], ref_re);
    expect_eq("RLE rises once with RE, else not", n_rise[RLE_], ref_re);
    expect_eq("REN, RLE do not fall in the high phase", n_fall[REN_] + n_fall[RLE_], 0);
    expect_eq("no write pulse starts in the high phase", n_rise[WEN_] + n_rise[WEND_], 0);
    if (ref_re && n_rise[REN_] == 1 && n_rise[RLE_] == 1 && n_rise[PRE] == 1) begin
      expect_true("PRE_B rises before REN", t_rise[PRE] < t_rise[REN_]);
      expect_true("PRE_B rises before RLE", t_rise[PRE] < t_rise[RLE_]);
    end
  endtask

  // Edges of the low phase that ends now: REN, RLE fell with RE, then PRE_B; one write pulse with WE.
  task automatic end_low;
    expect_eq("PRE_B falls once in the low phase", n_fall[PRE], 1);
    expect_eq("PRE_B does not rise in the low phase", n_rise[PRE], 0);
    expect_eq("REN falls once with RE, else not", n_fall[REN_], ref_re);
    expect_eq("RLE falls once with RE, else not", n_fall[RLE_], ref_re);
    expect_eq("REN, RLE do not rise in the low phase", n_rise[REN_] + n_rise[RLE_], 0);
    if (ref_re && n_fall[REN_] == 1 && n_fall[RLE_] == 1 && n_fall[PRE] == 1) begin
      expect_true("RLE falls before PRE_B (RD latch closed before precharge)", t_fall[RLE_] < t_fall[PRE]);
      expect_true("REN falls before PRE_B", t_fall[REN_] < t_fall[PRE]);
    end
  endtask

  // The write pulses of the low phase that began at the last CLK fall, judged once the next high phase has
  // settled: one WEN and one WEND pulse with the registered WE, else none; WEN starts after REN has fallen and
  // ends before WEND.
  task automatic end_write(input logic we, input logic re);
    expect_eq("one WEN pulse with WE, else none", n_rise[WEN_] * 2 + n_fall[WEN_], we * 3);
    expect_eq("one WEND pulse with WE, else none", n_rise[WEND_] * 2 + n_fall[WEND_], we * 3);
    if (we && n_rise[WEN_] == 1 && n_fall[WEN_] == 1 && n_rise[WEND_] == 1 && n_fall[WEND_] == 1) begin
      expect_true("WEN pulse has a width", t_fall[WEN_] > t_rise[WEN_]);
      expect_true("WEND falls after WEN (DR2)", t_fall[WEND_] > t_fall[WEN_]);
      if (re) expect_true("WEN rises after REN has fallen", t_rise[WEN_] > t_fall[REN_]);
      if (t_fall[WEN_] - t_rise[WEN_] < wen_width_min) wen_width_min = t_fall[WEN_] - t_rise[WEN_];
      if (t_fall[WEND_] - t_fall[WEN_] < wend_hold_min) wend_hold_min = t_fall[WEND_] - t_fall[WEN_];
      if (t_fall[WEND_] - t_clk_rise > wend_after_rise) wend_after_rise = t_fall[WEND_] - t_clk_rise;
    end
  endtask

  // ---- Stimulus: each entry is what the pins hold at its rise. ----
  localparam int NMAX = 1000;
  int n = 0;
  logic s_we[NMAX], s_re[NMAX];
  logic [3:0] s_wa[NMAX], s_ra[NMAX];
  logic [15:0] s_wd[NMAX];
  bit s_decoy[NMAX];
  int s_kind[NMAX];
  integer seed = 20261226;

  task automatic add(input logic we, input logic [3:0] wa, input logic [15:0] wd, input logic re,
                     input logic [3:0] ra, input bit decoy, input int kind);
    s_we[n] = we; s_wa[n] = wa; s_wd[n] = wd; s_re[n] = re; s_ra[n] = ra; s_decoy[n] = decoy; s_kind[n] = kind;
    n++;
  endtask

  task automatic drive(input int k);   // the pins take entry k's values
    WE = s_we[k]; WA = s_wa[k]; WD = s_wd[k]; RE = s_re[k]; RA = s_ra[k];
  endtask

  task automatic drive_random;         // a decoy: random values that the reference must not see
    WE = $random(seed); WA = $random(seed); WD = $random(seed); RE = $random(seed); RA = $random(seed);
  endtask

  // One cycle, from its rise: entry k is on the pins; entry k+1's values are applied in the cycle.
  task automatic run_cycle(input int k);
    real th, tl;
    th = (s_kind[k] == STOP_HIGH) ? STOP : TCK / 2;
    tl = (s_kind[k] == STOP_LOW) ? STOP : TCK / 2;
    if (started) end_low;
    cycle = k;
    CLK = 1;
    t_clk_rise = $realtime;
    prev_we = ref_we; prev_re = ref_re;
    ref_we = WE; ref_wa = WA; ref_wd = WD; ref_re = RE; ref_ra = RA;
    clear_edges(PRE, RLE_);
    #(HOLD);
    if (k + 1 < n) begin
      if (s_decoy[k + 1] || s_kind[k] == STOP_HIGH) drive_random; else drive(k + 1);
    end
    #(SETTLE - HOLD);
    if (started) end_write(prev_we, prev_re);
    started = 1;
    clear_edges(WEN_, WEND_);
    sample_high;
    if (s_kind[k] == STOP_HIGH) begin   // clock stopped high: new inputs must not pass the latches or flops
      #(20.0); drive_random;
      #(5.0); sample_high;
      #(25.0); sample_high;
      #(th - SETTLE - 50.0);
    end else
      #(th - SETTLE);
    end_high;
    CLK = 0;
    clear_edges(PRE, WEND_);
    #(2.5);
    if (k + 1 < n && (s_decoy[k + 1] || s_kind[k] == STOP_HIGH)) drive(k + 1);
    if (s_kind[k] == STOP_LOW) begin    // clock stopped low: RAQ follows RA, no second write pulse, PRE_B low
      #(17.5); RA = $random(seed); s_ra[k + 1] = RA;
      #(5.0); sample_low;
      #(tl - 25.0 - EARLY);
    end else
      #(tl - 2.5 - EARLY);
    sample_low;
    #(EARLY);
  endtask

  initial begin
    int k;
    string sdf;
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);

    // Directed cycles: RE low and WE low; a write then its read; the same address read and written in one cycle,
    // then read again; RE low with a write; back-to-back writes and reads; the clock stopped high and stopped low
    // with a read and a write latched; standby with the clock stopped low; walking addresses and data patterns.
    add(0, 4'h0, 16'h0000, 0, 4'h0, 0, NORMAL);
    add(0, 4'h0, 16'h0000, 0, 4'h0, 0, NORMAL);
    add(1, 4'h3, 16'hA5A5, 0, 4'h0, 0, NORMAL);
    add(0, 4'h0, 16'h0000, 1, 4'h3, 0, NORMAL);
    add(1, 4'h5, 16'h1234, 1, 4'h5, 0, NORMAL);     // same address: read and write in one cycle
    add(0, 4'h5, 16'h1234, 1, 4'h5, 0, NORMAL);
    add(1, 4'hF, 16'hFFFF, 0, 4'hF, 0, NORMAL);     // RE low with a write
    add(1, 4'h1, 16'h5555, 1, 4'h2, 0, NORMAL);
    add(1, 4'h2, 16'hAAAA, 1, 4'h1, 1, NORMAL);
    add(1, 4'h4, 16'h0F0F, 1, 4'h8, 0, NORMAL);
    add(1, 4'h8, 16'hF0F0, 1, 4'h4, 1, STOP_HIGH);  // clock stopped high with a read and a write held
    add(1, 4'h9, 16'h8001, 1, 4'h9, 0, STOP_LOW);   // clock stopped low after a write and a read
    add(0, 4'h0, 16'h0000, 0, 4'h0, 0, STOP_LOW);   // standby
    add(0, 4'h0, 16'h0000, 1, 4'h7, 0, STOP_HIGH);  // clock stopped high, read only
    add(1, 4'h6, 16'h7E7E, 0, 4'h6, 0, STOP_HIGH);  // clock stopped high, write only
    for (k = 0; k < 16; k++)
      add(1, k, (k % 4 == 0) ? 16'h0000 : (k % 4 == 1) ? 16'hFFFF : (k % 4 == 2) ? 16'h5555 : 16'hAAAA,
          1, 15 - k, k % 3 == 0, NORMAL);
    // Random cycles from the fixed seed: a clock stop of either kind about once in 40 cycles each.
    for (k = 0; k < NRAND; k++) begin
      int r;
      r = {$random(seed)} % 40;
      add($random(seed), $random(seed), $random(seed), $random(seed), $random(seed), $random(seed),
          r == 0 ? STOP_HIGH : r == 1 ? STOP_LOW : NORMAL);
    end
    add(0, 4'h0, 16'h0000, 0, 4'h0, 0, NORMAL);     // the last cycle: idle

    drive(0);
    #(2 * TCK);                                      // clock stopped low from power-up: the latches settle
    for (k = 0; k < n; k++) run_cycle(k);
    end_low;                                         // one more rise closes the last low phase
    CLK = 1;
    t_clk_rise = $realtime;
    #(SETTLE);
    end_write(ref_we, ref_re);
    $display("cycles = %0d", n);
    $display("wen_width_min_ns = %0.3f", wen_width_min);
    $display("wend_fall_after_clk_rise_max_ns = %0.3f", wend_after_rise);
    $display("wend_hold_min_ns = %0.3f", wend_hold_min);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
