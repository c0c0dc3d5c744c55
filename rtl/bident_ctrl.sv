// Control logic of the bident-ring PLL. The reference domain holds the sequencer, the
// register block and the synchronisers. The fb domain holds the Gray counter, whose count
// reaches the sequencer through a falling-edge synchroniser and, for the band search, a
// rising-edge one, and a watchdog that holds the sequencer in reset (loop open, not
// locked) while the reference is missing.

module bident_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       vi_lo,
  input  logic       vi_hi,
  input  logic       reg_wr,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [3:0] band,
  output logic [2:0] trim,
  output logic [2:0] m,
  output logic       hold,
  output logic       locked,
  output logic       cal_fail
);

  localparam logic [2:0] TRIM_RESET = 3'd3;

  // Trim table reset values, band 15 down to band 0. The loop model placed each
  // band nearest the 8.5 MHz closed-loop target at tt with ss and ff inside 6 to
  // 12 MHz (bident-model trims on the tt, ss and ff fits); bands 0 and 15 hold no
  // channel at tt.
  localparam logic [47:0] TRIM_TABLE = {
    3'd3, 3'd4, 3'd7, 3'd6, 3'd4, 3'd3, 3'd3, 3'd3,
    3'd3, 3'd3, 3'd2, 3'd3, 3'd2, 3'd2, 3'd2, 3'd2
  };

  // Resets
  logic ref_rst_n;
  logic fb_rst_n;

  bident_reset_sync ref_reset (
    .clk       (ref_clk),
    .rst_n_in  (rst_n),
    .rst_n_out (ref_rst_n)
  );

  bident_reset_sync fb_reset (
    .clk       (fb_clk),
    .rst_n_in  (rst_n),
    .rst_n_out (fb_rst_n)
  );

  // Reference watchdog. The sequencer alone is reset on a lost reference, so the
  // registers keep m, the override, W and the trim table through the outage. Its reset
  // follows the synchronised one, so it always starts two cycles after the registers.
  logic ref_lost;
  logic ref_lost_synced;
  logic seq_rst_n;

  bident_ref_watchdog watchdog (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb_clk    (fb_clk),
    .fb_rst_n  (fb_rst_n),
    .ref_lost  (ref_lost)
  );

  bident_reset_sync seq_reset (
    .clk       (ref_clk),
    .rst_n_in  (ref_rst_n && !ref_lost),
    .rst_n_out (seq_rst_n)
  );

  bident_sync #(.WIDTH(1)) ref_lost_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     (ref_lost),
    .q     (ref_lost_synced)
  );

  // fb count, read on both edges of the reference
  logic [7:0] fb_gray;
  logic [7:0] fb_count;
  logic [7:0] fb_count_rise;

  bident_fb_counter fb_counter (
    .fb_clk (fb_clk),
    .rst_n  (fb_rst_n),
    .gray   (fb_gray)
  );

  bident_gray_sync #(.FALLING(1'b1)) gray_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .gray  (fb_gray),
    .count (fb_count)
  );

  bident_gray_sync #(.FALLING(1'b0)) gray_sync_rise (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .gray  (fb_gray),
    .count (fb_count_rise)
  );

  // vi comparators
  logic vi_lo_sync;
  logic vi_hi_sync;

  bident_sync #(.WIDTH(2)) vi_sync (
    .clk   (ref_clk),
    .rst_n (ref_rst_n),
    .d     ({vi_hi, vi_lo}),
    .q     ({vi_hi_sync, vi_lo_sync})
  );

  // Registers
  logic       restart;
  logic       override_enable;
  logic [3:0] override_band;
  logic [7:0] window;
  logic [2:0] trim_entry;
  logic [3:0] trim_band;
  logic       searching;
  logic [7:0] last_count;
  logic [7:0] status;

  assign status = {band, searching, hold, cal_fail, locked};

  bident_regs #(.TRIM_TABLE(TRIM_TABLE)) regs (
    .clk             (ref_clk),
    .rst_n           (ref_rst_n),
    .reg_wr          (reg_wr),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .m               (m),
    .restart         (restart),
    .override_enable (override_enable),
    .override_band   (override_band),
    .window          (window),
    .trim_band       (trim_band),
    .trim_entry      (trim_entry),
    .status          (status),
    .last_count      (last_count),
    .ref_lost        (ref_lost),
    .ref_lost_synced (ref_lost_synced)
  );

  // Sequencer
  bident_seq #(.TRIM_RESET(TRIM_RESET)) seq (
    .clk             (ref_clk),
    .rst_n           (seq_rst_n),
    .restart         (restart),
    .fb_count        (fb_count),
    .fb_count_rise   (fb_count_rise),
    .vi_lo           (vi_lo_sync),
    .vi_hi           (vi_hi_sync),
    .window          (window),
    .override_enable (override_enable),
    .override_band   (override_band),
    .trim_entry      (trim_entry),
    .band            (band),
    .trim_band       (trim_band),
    .trim            (trim),
    .hold            (hold),
    .locked          (locked),
    .cal_fail        (cal_fail),
    .searching       (searching),
    .last_count      (last_count)
  );

endmodule
