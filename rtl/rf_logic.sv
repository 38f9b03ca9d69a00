// rf_logic: Theta-port control logic.
//   Write flops:   WE, WA, WD registered at CLK rise (kit dfxtp, mapped by synthesis).
//   Read latches:  RE, RA transparent while LG = !CLK & !CLK_D, so a new read address or enable,
//                  changed just after CLK rise, reaches the read decoder and RLE only after the
//                  read word line and the RD latch have closed (the plan, section Interface and cycle).
//   Phase generator:
//     PRE_B = CLK | CLK_D               precharge off at CLK rise, on t_d after CLK fall
//     REN   = CLK & RE_L                read word-line enable, one gate on the CLK pin
//     RLE   = CLK & RE_L                RD latch enable, its own gate on the CLK pin (16 latch enables)
//     LG    = !CLK & !CLK_D             read latches open; the write window starts
//     WEN   = WE_Q & LG & !LG_W         write word-line pulse: from LG's rise to LG_W's, t_w
//     WEND  = WE_Q & LG & !LG_E         bitline-driver enable: outlasts WEN by t_e (DR2)
//   CLK_D is CLK delayed by t_d. LG_W = LG & (LG delayed by t_w) and LG_E = LG & (LG_W delayed by t_e):
//   the write pulse is timed from LG's rise alone, in the low phase, and ends at once when LG falls.
//   (Delaying CLK itself, rise and fall, through the whole chain failed at ss -40 C: the rising edge
//   crossed the chain under the read phase's bounce, 2.3 ns a delay cell at 1.32 V against 0.64 ns at
//   1.62 V, reached the write gates after the low phase had begun and swallowed the write pulse.)
// Every cell whose structure sets a window is instantiated by hand and kept; synthesis maps the
// flops and latches. Delays quoted are ngspice at tt, 1.8 V, 27 C (tests/cases/logic/logic_tt.sp)
// unless a corner is named.
module rf_logic (
  input  logic        CLK,
  input  logic        WE,
  input  logic [3:0]  WA,
  input  logic [15:0] WD,
  input  logic        RE,
  input  logic [3:0]  RA,
  output logic [3:0]  WAQ,
  output logic [15:0] WDQ,
  output logic        WEN,
  output logic        WEND,
  output logic [3:0]  RAQ,
  output logic        REN,
  output logic        RLE,
  output logic        PRE_B
);

  logic clk_b;    // buffered clock for the read-latch gate LG and the delay chain
  logic clk_f;    // flop clock, its own buffer so the flops' load stays off the REN path
  logic clk_d;    // CLK delayed by t_d (about 0.7 ns)
  logic dly_d1, dly_w1, dly_w2, dly_e1, dly_e2;  // delay-chain midpoints
  logic lg_dw;    // LG delayed by t_w (write word-line pulse, about 0.9 ns)
  logic lg_w;     // LG & LG_DW: ends WEN; falls one gate after LG
  logic lg_de;    // LG_W delayed by t_e (driver hold after WEN, about 0.9 ns)
  logic lg_e;     // LG & LG_DE: ends WEND; falls one gate after LG
  logic pre_n;    // !(CLK | CLK_D), drives the PRE_B inverter
  logic lg;       // read-latch gate and write window: !CLK & !CLK_D
  logic re_l;     // latched read enable
  logic we_q;     // registered write enable

  // Clock input buffer: drives LG's gate and the delay chain.
  (* keep *) sky130_fd_sc_hd__clkbuf_4 u_ckb (.A(CLK), .X(clk_b));
  // Flop clock: 21 dfxtp clock pins (about 36 fF) and their wire (23 fF, rtl/wire_loads.txt). clkbuf_16, not
  // _4: the write inputs may change 0.38 ns after CLK at the macro's pins (the pattern bench's hold, ss -40 C
  // with bounce), and with the wire a clkbuf_4 put clk_f 0.48 ns after CLK (every flop took the next cycle's
  // input); a clkbuf_16 puts it 0.29 ns after (the design notes, Flop clock and hold).
  (* keep *) sky130_fd_sc_hd__clkbuf_16 u_ckf (.A(CLK), .X(clk_f));

  // t_d: must exceed the read word line's closing (REN fall through the decoder, about 0.3 ns).
  // Delay cells are clkdlybuf4s*: the kit's dlygate4sd3_1 holds a pfet_01v8_hvt (W 0.42, L 0.5)
  // whose ss model bin fails ngspice's parameter check at -40 C, so it cannot be simulated there.
  // CLK_D rises under the read phase's bounce (about 3.1 ns at ss -40 C) and must be high before CLK
  // falls, or LG would open at CLK fall: met at the 10 ns cycle; at 5 ns only at tt and faster.
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_dd0 (.A(clk_b),  .X(dly_d1));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s25_1 u_dd1 (.A(dly_d1), .X(clk_d));
  // t_w: write word-line pulse width, from LG's rise. The chain's outputs fall t_w after LG falls (at
  // CLK rise, under the bounce: about 5.4 ns at ss -40 C); they must be low again before LG's next rise
  // (half a cycle and t_d later), or the next write pulse is lost.
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_dw0 (.A(lg),     .X(dly_w1));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_dw1 (.A(dly_w1), .X(dly_w2));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s25_1 u_dw2 (.A(dly_w2), .X(lg_dw));
  (* keep *) sky130_fd_sc_hd__and2_1          u_lgw (.A(lg), .B(lg_dw), .X(lg_w));
  // t_e: the drivers hold the bitlines until the write word line is below 10 % (DR2). Two cells
  // (about 0.45 ns) released the bitlines 0.2 ns before WWL was below 10 % at tt (the WL fall takes
  // about 0.8 ns from WEN): three cells, with the faster WL fall of rf_predec and rf_wlnor.
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_de0 (.A(lg_w),   .X(dly_e1));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_1 u_de1 (.A(dly_e1), .X(dly_e2));
  (* keep *) sky130_fd_sc_hd__clkdlybuf4s25_1 u_de2 (.A(dly_e2), .X(lg_de));
  (* keep *) sky130_fd_sc_hd__and2_1          u_lge (.A(lg), .B(lg_de), .X(lg_e));

  // Read phase: REN and RLE each one gate on the CLK pin, with no clock buffer before them. REN drives the
  // read predecoder's four NAND3 enables and its wire, about 45 fF. CLK 50 % to RWL 90 % at ss 1.62 V -40 C
  // with bounce (tests/cases/blocks/read_path_ss.sp, 2026-12-25): 2.47 ns with and2_2 after clkbuf_4, 1.60 ns
  // with and2_4 on the pin; nand2_4 and clkinv_8 gave 1.26 ns but left PRE_B at 90 % only 0.19 ns before
  // RWL at 10 % at ff 1.98 V 85 C (read_path_ff.sp; and2_4: 0.29 ns; the window needs 0.1 ns in the macro).
  // RLE on the pin also closes the RD latches sooner after CLK falls, ahead of PRE_B's fall: gap_rle_pre at ff
  // 1.98 V 85 C on the extracted core 0.136 ns before, 0.219 ns after (the pattern bench, 2026-12-25).
  (* keep *) sky130_fd_sc_hd__and2_4 u_ren (.A(CLK), .B(re_l), .X(REN));      // rf_dec EN, ~45 fF with wire
  (* keep *) sky130_fd_sc_hd__and2_4 u_rle (.A(CLK), .B(re_l), .X(RLE));      // 16 latch enables, ~100 fF with wire
  // PRE_B must reach 90 % before the read word line leaves 10 %, though it drives about 120 fF with its
  // wire: it takes the CLK pin (NOR) and ends in a strong inverter.
  // nor2_4 and clkinv_8 left 0.096 ns at tt 85 C (the window needs 0.1 ns): nor2_8 and clkinv_16.
  (* keep *) sky130_fd_sc_hd__nor2_8    u_pre (.A(CLK), .B(clk_d), .Y(pre_n));
  (* keep *) sky130_fd_sc_hd__clkinv_16 u_prd (.A(pre_n), .Y(PRE_B));         // 16 precharge gates, ~100 fF

  // Low phase after CLK_D has fallen: read latches open, write window.
  (* keep *) sky130_fd_sc_hd__nor2_4 u_lg  (.A(clk_b), .B(clk_d), .Y(lg));     // 5 latch gates, 2 AND3, 2 AND2, a delay cell
  (* keep *) sky130_fd_sc_hd__and3b_2 u_wen  (.A_N(lg_w), .B(we_q), .C(lg), .X(WEN));   // 20 fF: rf_dec EN
  (* keep *) sky130_fd_sc_hd__and3b_4 u_wend (.A_N(lg_e), .B(we_q), .C(lg), .X(WEND));  // 16 rf_wdrv, ~60 fF

  // Read address and enable latches (kit dlxtp via synthesis).
  always_latch begin
    if (lg) begin
      RAQ  = RA;
      re_l = RE;
    end
  end

  // Write enable, address and word flops (kit dfxtp via synthesis).
  always_ff @(posedge clk_f) begin
    we_q <= WE;
    WAQ  <= WA;
    WDQ  <= WD;
  end

endmodule
