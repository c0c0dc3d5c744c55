// Reset test: every input unknown until reset ends, then no output may be X or Z

`timescale 1ns / 1ps

module bident_ctrl_reset_tb;

  localparam int RELEASE_CYCLES = 64;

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

  // Clocks. fb_clk passes through X on every edge until reset ends.
  bit ref_running = 1'b0;
  bit fb_known = 1'b0;

  always begin
    #2;
    if (ref_running) ref_clk = ref_clk === 1'b1 ? 1'b0 : 1'b1;
  end

  always begin
    #1.1 fb_clk = fb_known ? 1'b1 : 1'bx;
    #1.1 fb_clk = 1'b1;
    #1.1 fb_clk = fb_known ? 1'b0 : 1'bx;
    #1.1 fb_clk = 1'b0;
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

  task automatic check_read();
    for (int i = 0; i < 8; i++) begin
      if (reg_rdata[i] !== 1'b0 && reg_rdata[i] !== 1'b1) unknown_read[reg_addr][i] = 1'b1;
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

    // Every address twice a cycle for RELEASE_CYCLES. Each sweep starts one address
    // later, so every address is read in both halves of the reference cycle.
    for (int n = 0; n < 2 * RELEASE_CYCLES; n++) begin
      reg_addr = 5'(n + n / 32);
      #1 check_read();
      #1;
    end

    report();
    $finish;
  end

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
