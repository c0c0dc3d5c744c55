// Reference watchdog: flags a reference that has stopped, counted in fb edges

module bident_ref_watchdog #(
  // fb runs between 0.15 and 3.5 times the reference: band 0 at vi = 0 V over N = 28
  // (1.33 GHz at ff) with 20 % of proportional kick down, up to band 15 at the top of vi
  // over N = 14 (10.2 GHz at ff) with 20 % of kick up. The watched bit changes every 16
  // reference cycles, more than 2 fb periods even at the slowest fb, so fb samples every
  // change. At the fastest fb the changes come at most 57 fb edges apart (16 x 3.5, plus
  // one of synchroniser slip), so 64 quiet edges can only mean a stopped reference.
  parameter int QUIET_LIMIT = 64
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  output logic ref_lost
);

  // We count on the falling edge because in lock the fb edges sit on the rising edges
  // of ref, so the fb-domain synchroniser always samples a settled level.
  logic [4:0] divider;
  logic       watched;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      divider <= '0;
    end else begin
      divider <= divider + 5'd1;
    end
  end

  assign watched = divider[4];

  // fb domain
  logic       watched_fb;
  logic       seen;
  logic       armed;
  logic [6:0] quiet;
  logic       moved;
  logic [6:0] quiet_next;

  bident_sync watched_sync (
    .clk  (fb_clk),
    .rst_n(fb_rst_n),
    .d    (watched),
    .q    (watched_fb)
  );

  assign moved      = watched_fb != seen;
  assign quiet_next = moved ? 7'd0 : quiet == 7'(QUIET_LIMIT) ? quiet : quiet + 7'd1;

  // The watchdog arms on the first change after reset, since the two reset
  // synchronisers release at different times and fb may count well ahead of ref.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      seen     <= 1'b0;
      armed    <= 1'b0;
      quiet    <= '0;
      ref_lost <= 1'b0;
    end else begin
      seen     <= watched_fb;
      armed    <= armed | moved;
      quiet    <= quiet_next;
      ref_lost <= armed && quiet_next == 7'(QUIET_LIMIT);
    end
  end

endmodule
