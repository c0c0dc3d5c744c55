// Reset test: every input unknown until reset ends, then a whole search and lock in which
// no output may be X or Z

`timescale 1ns / 1ps

module bident_ctrl_reset_tb;

  // From release: four cycles of reset synchronisers (registers, then sequencer),
  // close after 32 + 4 x 72 + 1 more and lock 256 cycles later
  localparam int RUN_CYCLES = 700;
  localparam int TARGET_BAND = 9;
  localparam int CLOSE_CYCLES = 4 + 32 + 4 * (8 + 64) + 1;

  logic       ref_clk = 1'bx;
  logic       rst_n = 1'bx;
  logic       fb_clk = 1'bx;
  logic       vi_lo = 1'bx;
  logic       vi_hi = 1'bx;
  logic       reg_wr = 1'bx;
  logic [4:0] reg_addr = 'x;
  logic [7:0] reg_wdata = 'x;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [2:0] trim;
  logic [2:0] m;
  logic       hold, locked, cal_fail;

  bident_ctrl dut (.*);

  // Clocks. fb_clk passes through X on every edge until reset ends. From then on it
  // follows the band: open loop, band b runs at 1 + 0.08 * (b - 9.5) times the
  // reference, so the search must end on band 9, and closed on band 9 the fb edges
  // follow the reference 0.3 ns late.
  bit ref_running = 1'b0;
  bit fb_known = 1'b0;
  real ratio;

  always begin
    #2;
    if (ref_running) ref_clk = ref_clk === 1'b1 ? 1'b0 : 1'b1;
  end

  always begin
    if (!fb_known) begin
      #1.1 fb_clk = 1'bx;
      #1.1 fb_clk = 1'b1;
      #1.1 fb_clk = 1'bx;
      #1.1 fb_clk = 1'b0;
    end else if (hold === 1'b0 && band === 4'(TARGET_BAND)) begin
      @(posedge ref_clk);
      #0.3 fb_clk = 1'b1;
      #2   fb_clk = 1'b0;
    end else begin
      ratio = 1.0 + 0.08 * (real'(int'(band)) - real'(TARGET_BAND) - 0.5);
      #(2.0 / ratio) fb_clk = fb_clk === 1'b1 ? 1'b0 : 1'b1;
    end
  end

  // Unknown bits, each counted once: 13 on the plain outputs, 8 for every address
  logic [12:0] unknown_plain = '0;
  logic [7:0]  unknown_read [32];
  bit          checking_plain = 1'b0;

  initial foreach (unknown_read[a]) unknown_read[a] = '0;

  always #0.25 begin
    logic [12:0] plain;
    plain = {band, trim, m, hold, locked, cal_fail};
    if (checking_plain) begin
      for (int i = 0; i < 13; i++) begin
        if (plain[i] !== 1'b0 && plain[i] !== 1'b1) unknown_plain[i] = 1'b1;
      end
    end
  end

  // Search and lock, watched from the release on
  int         cycle = 0;
  int         close_cycle = -1;
  int         lock_cycle = -1;
  logic [3:0] close_band = 'x;
  logic [7:0] close_count = 'x;
  logic [7:0] lock_count = 'x;
  bit         closed = 1'b0;
  bit         close_count_taken = 1'b0;
  bit         lock_count_taken = 1'b0;

  always @(posedge ref_clk) begin
    if (fb_known) begin
      cycle <= cycle + 1;
      #0.1;
      if (!closed && hold === 1'b0) begin
        closed = 1'b1;
        close_cycle = cycle;
        close_band = band;
      end
      if (lock_cycle < 0 && locked === 1'b1) lock_cycle = cycle;
    end
  end

  // The first COUNT read after the close holds the last search window, the first
  // after lock a window in lock. The sweep reads COUNT once every 16 cycles.
  task automatic check_read();
    for (int i = 0; i < 8; i++) begin
      if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) unknown_read[reg_addr][i] = 1'b1;
    end
    if (reg_addr == 5'h04 && closed && !close_count_taken) begin
      close_count = reg_rdata;
      close_count_taken = 1'b1;
    end
    if (reg_addr == 5'h04 && lock_cycle >= 0 && !lock_count_taken) begin
      lock_count = reg_rdata;
      lock_count_taken = 1'b1;
    end
  endtask

  // Stimulus
  initial begin
    #10 ref_running = 1'b1;

    #10 rst_n = 1'b0;
    #1 checking_plain = 1'b1;
    repeat (8) @(posedge ref_clk);

    // known inputs from the release on
    @(negedge ref_clk);
    rst_n     = 1'b1;
    fb_known  = 1'b1;
    vi_lo     = 1'b0;
    vi_hi     = 1'b0;
    reg_wr    = 1'b0;
    reg_wdata = 8'h00;
    reg_addr  = 5'd0;

    // Every address twice a cycle for RUN_CYCLES. Each sweep starts one address
    // later, so every address is read in both halves of the reference cycle.
    for (int n = 0; n < 2 * RUN_CYCLES; n++) begin
      reg_addr = 5'(n + n / 32);
      #1 check_read();
      #1;
    end

    report();
    check_search();
    $finish;
  end

  // Band 9 runs at 0.96 times the reference, so its window counts 61 or 62 of 64
  task automatic check_search();
    $display("note: closed in band %0d after %0d cycles (last search count %0d), locked after %0d, COUNT %0d in lock",
             close_band, close_cycle, close_count, lock_cycle, lock_count);
    verdict("reset.search_band", close_band === 4'(TARGET_BAND),
            $sformatf("band %0d at the close, not %0d", close_band, TARGET_BAND));
    verdict("reset.search_count", close_count === 8'd61 || close_count === 8'd62,
            $sformatf("the last search window counted %0d, not 61 or 62", close_count));
    verdict("reset.close_cycle", close_cycle == CLOSE_CYCLES,
            $sformatf("closed %0d cycles after the release, not %0d", close_cycle,
                      CLOSE_CYCLES));
    verdict("reset.lock", lock_cycle >= 0 && locked === 1'b1 && band === 4'(TARGET_BAND) &&
            lock_count === 8'd64,
            $sformatf("locked %b in band %0d at the end, COUNT %0d in lock", locked, band,
                      lock_count));
  endtask

  task automatic verdict(input string name, input bit ok, input string why);
    if (ok) $display("case %s: pass", name);
    else    $display("case %s: FAIL %s", name, why);
  endtask

  function automatic string plain_name(input int i);
    case (i)
      0:       return "cal_fail";
      1:       return "locked";
      2:       return "hold";
      3, 4, 5: return $sformatf("m[%0d]", i - 3);
      6, 7, 8: return $sformatf("trim[%0d]", i - 6);
      default: return $sformatf("band[%0d]", i - 9);
    endcase
  endfunction

  task automatic report();
    int count;
    count = 0;
    for (int i = 0; i < 13; i++) begin
      if (unknown_plain[i]) begin
        $display("unknown: %s", plain_name(i));
        count++;
      end
    end
    for (int a = 0; a < 32; a++) begin
      for (int i = 0; i < 8; i++) begin
        if (unknown_read[a][i]) begin
          $display("unknown: reg_rdata[%0d] at address 0x%02h", i, 5'(a));
          count++;
        end
      end
    end
    $display("unknown_outputs = %0d", count);
  endtask

endmodule
