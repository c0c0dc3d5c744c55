// Self-checking sequence testbench around a simple fb stand-in

`timescale 1ns / 1ps

module bident_ctrl_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       fb_clk = 1'b0;
  logic       vi_lo, vi_hi;
  logic       reg_wr = 1'b0;
  logic [4:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [2:0] trim;
  logic [2:0] m;
  logic       hold, locked, cal_fail;

  bident_ctrl dut (.*);

  bit ref_stopped = 1'b0;

  always #2 if (!ref_stopped) ref_clk = ~ref_clk;

  // Loop stand-in. Open loop, band b runs at 1 + 0.08 * (b - target - 0.5) times the
  // reference, so the search must end on the target. Closed on the target the fb edges
  // follow the reference 0.3 ns late. Closed elsewhere we either keep the open-loop
  // rate (counts off) or hold the rate with vi at a rail (the proportional path alone).
  // Without a reference the loop runs open.
  int  target = 9;
  bit  rail_mode = 1'b0;
  bit  break_lock = 1'b0;
  real ratio;

  always begin
    if (!hold && (band == target || rail_mode) && !break_lock && !ref_stopped) begin
      @(posedge ref_clk or posedge ref_stopped);
      if (!ref_stopped) begin
        #0.3 fb_clk = 1'b1;
        #2   fb_clk = 1'b0;
      end
    end else begin
      ratio = 1.0 + 0.08 * (real'(int'(band)) - real'(target) - 0.5);
      #(2.0 / ratio) fb_clk = ~fb_clk;
    end
  end

  assign vi_hi = !hold && rail_mode && int'(band) < target;
  assign vi_lo = !hold && rail_mode && int'(band) > target;

  // Helpers
  int failures = 0;
  int cycle = 0;

  always @(posedge ref_clk) cycle <= cycle + 1;

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL at cycle %0d: %s", cycle, what);
    end
  endtask

  task automatic write(input logic [4:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = addr;
    reg_wdata = data;
    reg_wr    = 1'b1;
    @(negedge ref_clk);
    reg_wr = 1'b0;
  endtask

  task automatic read(input logic [4:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #0.1 data = reg_rdata;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  int  start_cycle, close_cycle, lock_cycle;
  bit  seen_step;

  // ref_clk cycles from the restart to hold falling and to locked rising
  task automatic run_to_lock(input int limit, output bit ok);
    int n;
    bit closed_once;
    ok = 1'b0;
    closed_once = 1'b0;
    seen_step = 1'b0;
    start_cycle = cycle;
    n = 0;
    while (!ok && !cal_fail && n < limit) begin
      @(posedge ref_clk);
      #0.1;
      n++;
      if (!hold && !closed_once) begin
        closed_once = 1'b1;
        close_cycle = cycle;
      end
      if (hold && closed_once) seen_step = 1'b1;
      if (locked) begin
        lock_cycle = cycle;
        ok = 1'b1;
      end
    end
  endtask

  logic [7:0] data;
  bit ok;

  initial begin
    // Reset
    wait_cycles(5);
    rst_n = 1'b1;
    #0.1;

    // Reset values
    check(hold && !locked && !cal_fail && band == 4'b1000 && trim == 3'd3 && m == 3'd7,
          "outputs after reset");
    read(5'h00, data); check(data == 8'h07, "CTRL reset");
    read(5'h02, data); check(data == 8'd64, "WINDOW reset");
    read(5'h13, data); check(data == 8'd2, "TRIM[3] reset");
    read(5'h1d, data); check(data == 8'd7, "TRIM[13] reset");

    // Search and lock from cold start
    write(5'h19, 8'd5);
    write(5'h00, 8'h87);
    run_to_lock(2000, ok);
    check(ok, "lock from cold start");
    check(band == 4'd9, $sformatf("searched band %0d, expected 9", band));
    check(trim == 3'd5, "TRIM[9] applied");
    check(!seen_step, "no band step on the target band");
    $display("cold start at W = 64: close after %0d cycles, lock after %0d more",
             close_cycle - start_cycle, lock_cycle - close_cycle);
    check(close_cycle - start_cycle == 32 + 4 * (8 + 64) + 1, "close cycle");
    check(lock_cycle - close_cycle == 4 * 64, "lock cycle");
    read(5'h04, data); check(data == 8'd64, "COUNT in lock");
    read(5'h03, data); check(data == 8'h91, $sformatf("STATUS in lock %02x", data));

    // Reference stopped in lock. 400 ns holds about 96 fb edges, past the watchdog's
    // 64 quiet edges and its synchroniser.
    ref_stopped = 1'b1;
    #400;
    check(!locked && hold, "a stopped reference drops lock and opens the loop");
    reg_addr = 5'h05;
    #0.1 check(reg_rdata == 8'h01, $sformatf("WATCHDOG with the reference away %02x", reg_rdata));
    ref_stopped = 1'b0;
    run_to_lock(2000, ok);
    check(ok && band == 4'd9, "relock after the reference returns");
    read(5'h05, data); check(data == 8'h02, $sformatf("WATCHDOG after the return %02x", data));
    write(5'h05, 8'h02);
    read(5'h05, data); check(data == 8'h00, "ref_lost_seen cleared");

    // Loss of lock and relock
    break_lock = 1'b1;
    wait_cycles(140);
    #0.1 check(!locked && hold, "loss of lock restarts the sequence");
    break_lock = 1'b0;
    run_to_lock(2000, ok);
    check(ok && band == 4'd9, "relock after loss of lock");

    // Count step: override one band above the target
    write(5'h01, 8'h1a);
    write(5'h00, 8'h07);
    run_to_lock(2000, ok);
    check(ok && band == 4'd9 && seen_step, "count step down from band 10");

    // Rail step: the proportional path holds the rate, vi stays above its window
    rail_mode = 1'b1;
    write(5'h01, 8'h17);
    write(5'h00, 8'h07);
    run_to_lock(4000, ok);
    check(ok && band == 4'd9 && seen_step, "two rail steps up from band 7");

    // In lock, a window with vi above it steps the band up with no new search. The band
    // stays at 9 while the loop is held and moves to 10 as it closes. Counted from just
    // after the edge that drops lock, the loop closes 96 cycles later.
    write(5'h01, 8'h00);
    target = 10;
    while (locked) @(posedge ref_clk);
    #0.1 check(hold && band == 4'd9, "band held at 9 after the step up");
    run_to_lock(2000, ok);
    check(ok && band == 4'd10, "rail step up in lock");
    check(trim == 3'd3, "TRIM[10] applied at the close");
    check(close_cycle - start_cycle == 96,
          $sformatf("closed %0d cycles after the step in lock, not 96", close_cycle - start_cycle));

    // Once lock has held for 16 windows the step is history, so a step back down is
    // no reversal.
    wait_cycles(17 * 64);
    target = 9;
    while (locked) @(posedge ref_clk);
    #0.1 check(hold && band == 4'd9, "step down applied at once");
    run_to_lock(2000, ok);
    check(ok && !cal_fail && band == 4'd9, "step back down after 16 windows of lock");

    // A step straight back up is a reversal.
    target = 10;
    while (locked) @(posedge ref_clk);
    run_to_lock(2000, ok);
    #0.1 check(!ok && cal_fail && hold && band == 4'd9, "cal_fail on a step back in lock");

    // No band left above 15
    target = 16;
    write(5'h01, 8'h00);
    write(5'h00, 8'h07);
    run_to_lock(4000, ok);
    #0.1 check(!ok && cal_fail && hold && band == 4'd15, "cal_fail above band 15");
    wait_cycles(300);
    #0.1 check(cal_fail && hold && !locked, "cal_fail holds");
    read(5'h03, data); check(data == 8'hf6, $sformatf("STATUS on cal_fail %02x", data));

    // W outside 64 to 72 is clamped, and every W write restarts the sequence
    write(5'h02, 8'd200);
    #0.1 check(!cal_fail && hold, "W write restarts");
    read(5'h02, data); check(data == 8'd72, $sformatf("W = 200 reads %0d", data));
    write(5'h02, 8'd10);
    read(5'h02, data); check(data == 8'd64, $sformatf("W = 10 reads %0d", data));
    run_to_lock(4000, ok);
    #0.1 check(!ok && cal_fail, "cal_fail again above band 15");

    // m write restarts and clears cal_fail, then the longest window
    target = 4;
    rail_mode = 1'b0;
    write(5'h02, 8'd73);
    write(5'h00, 8'h03);
    #0.1 check(!cal_fail && hold && m == 3'd3, "m write restarts");
    run_to_lock(3000, ok);
    check(ok && band == 4'd4, "lock at band 4 with W = 72");
    check(close_cycle - start_cycle == 32 + 4 * (8 + 72) + 1, "close cycle with W = 72");
    read(5'h04, data); check(data == 8'd72, "COUNT in lock with W = 72");

    // back to W = 64
    write(5'h02, 8'd64);
    write(5'h00, 8'h83);
    run_to_lock(2000, ok);
    check(ok && band == 4'd4 && m == 3'd3, "lock at band 4 after a restart");

    if (failures != 0) $fatal(1, "FAILED %0d checks", failures);
    $display("PASS");
    $finish;
  end

  initial begin
    #200000;
    $fatal(1, "time-out");
  end

endmodule
