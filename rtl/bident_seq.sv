// Start-up and calibration sequencer. We hold the loop open while the bias settles, then
// find the band by a binary search with vi parked at vlow, keeping a bit when the fb count
// over W reference cycles, read on either edge of the reference, comes out below W. Once
// the band's trim is applied the loop closes and back-to-back windows check the count and
// the vi comparators: two bad windows after closing step the band and close again, and
// four clean windows declare lock. In lock, one window with vi outside steps the band the
// same way, while a count off W starts everything over. A step past band 0 or 15, or a
// step back against an earlier step (the channel sits in a gap between two bands), raises
// cal_fail and leaves the loop on hold. The step history is kept from the start until
// lock has held for 16 windows, and a step up takes effect only when the loop closes
// again.

module bident_seq #(
  parameter logic [2:0] TRIM_RESET = 3'd3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic [7:0] fb_count,
  input  logic [7:0] fb_count_rise,
  input  logic       vi_lo,
  input  logic       vi_hi,
  input  logic [7:0] window,
  input  logic       override_enable,
  input  logic [3:0] override_band,
  input  logic [2:0] trim_entry,

  output logic [3:0] band,
  output logic [3:0] trim_band,
  output logic [2:0] trim,
  output logic       hold,
  output logic       locked,
  output logic       cal_fail,
  output logic       searching,
  output logic [7:0] last_count
);

  localparam logic [7:0] START_CYCLES  = 8'd32;
  localparam logic [7:0] SETTLE_CYCLES = 8'd8;
  localparam logic [2:0] LOCK_WINDOWS  = 3'd4;

  // After a band step the loop stays open until vi has relaxed to vlow. The slowest
  // release is the ss fit's 63 ns (15.8 cycles), and vi can start at its 0.62 V ceiling
  // there, 0.39 V above vlow. 96 cycles are 6.1 time constants and leave it under 1 mV
  // away.
  localparam logic [7:0] REOPEN_CYCLES = 8'd96;

  typedef enum logic [2:0] {
    START,
    SETTLE,
    SEARCH,
    REOPEN,
    TRIM,
    CLOSED,
    FAILED
  } state_t;

  state_t     state;
  logic [7:0] timer;
  logic [1:0] bit_index;
  logic [7:0] window_start;
  logic [7:0] window_start_rise;

  // vi seen during the window, and vi out for the whole window
  logic lo_seen, hi_seen, lo_all, hi_all;

  // history after closing
  logic       first_done;
  logic       first_high, first_low;
  logic       second_done;
  logic       lo_run, hi_run;
  logic [2:0] good_windows;

  // Band steps since the start or since lock last held for 16 windows. A step in lock
  // could come a few windows after the lock, while vi still creeps toward its end
  // point, so the history survives a short lock and a channel in a gap between two
  // bands still meets its reversal.
  logic       stepped_up, stepped_down;
  logic [3:0] held_windows;

  // step up taken, its band applied at the next close
  logic step_pending;

  // Window result
  logic [7:0] count;
  logic [7:0] count_rise;
  logic       window_end;
  logic       lo_seen_now, hi_seen_now, lo_all_now, hi_all_now;
  logic       count_high, count_low, on_target, vi_clean;

  assign count       = fb_count - window_start;
  assign count_rise  = fb_count_rise - window_start_rise;
  assign window_end  = timer == window - 8'd1;
  assign lo_seen_now = lo_seen | vi_lo;
  assign hi_seen_now = hi_seen | vi_hi;
  assign lo_all_now  = lo_all & vi_lo;
  assign hi_all_now  = hi_all & vi_hi;
  assign count_high  = {1'b0, count} >= {1'b0, window} + 9'd2;
  assign count_low   = {1'b0, count} + 9'd2 <= {1'b0, window};
  assign on_target   = count == window;
  assign vi_clean    = !lo_seen_now && !hi_seen_now;

  // Band step decision
  // In lock a single window of vi outside is enough. Sending it back to START instead
  // would clear the step history, and a channel just past a band's reach would then
  // search, lock and drift out again forever.
  logic step_down, step_up;

  always_comb begin
    step_down = 1'b0;
    step_up   = 1'b0;
    if (locked) begin
      step_up   = hi_all_now;
      step_down = lo_all_now && !hi_all_now;
    end else if (first_done && !second_done && first_high && count_high) begin
      step_down = 1'b1;
    end else if (first_done && !second_done && first_low && count_low) begin
      step_up = 1'b1;
    end else if (hi_run && hi_all_now) begin
      step_up = 1'b1;
    end else if (lo_run && lo_all_now) begin
      step_down = 1'b1;
    end
  end

  // Next band in the search
  // A band that runs just under the channel gains a count on the ring only once the fb
  // edges have slipped past a sampling edge, so one count can read W at some start
  // phases. Two counts sampled half a reference cycle apart see the slip whenever the band
  // runs more than half a count under the channel.
  logic [3:0] band_kept;
  logic [3:0] next_bit;
  logic       count_under;

  assign count_under = count < window || count_rise < window;
  assign band_kept   = count_under ? band : band & ~(4'd1 << bit_index);
  assign next_bit    = bit_index == 2'd0 ? 4'd0 : 4'd1 << (bit_index - 2'd1);

  assign searching = state == SETTLE || state == SEARCH;

  // The trim table is read for the band that the next close applies.
  assign trim_band = step_pending ? band + 4'd1 : band;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= START;
      timer        <= '0;
      bit_index    <= 2'd3;
      window_start <= '0;
      window_start_rise <= '0;
      band         <= 4'b1000;
      trim         <= TRIM_RESET;
      hold         <= 1'b1;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      last_count   <= '0;
      lo_seen      <= 1'b0;
      hi_seen      <= 1'b0;
      lo_all       <= 1'b1;
      hi_all       <= 1'b1;
      first_done   <= 1'b0;
      first_high   <= 1'b0;
      first_low    <= 1'b0;
      second_done  <= 1'b0;
      lo_run       <= 1'b0;
      hi_run       <= 1'b0;
      good_windows <= '0;
      stepped_up   <= 1'b0;
      stepped_down <= 1'b0;
      held_windows <= '0;
      step_pending <= 1'b0;
    end else if (restart) begin
      state        <= START;
      timer        <= '0;
      hold         <= 1'b1;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      step_pending <= 1'b0;
    end else begin
      timer <= timer + 8'd1;

      // window accumulators, cleared again at every window end
      lo_seen <= lo_seen_now;
      hi_seen <= hi_seen_now;
      lo_all  <= lo_all_now;
      hi_all  <= hi_all_now;

      case (state)
        START: begin
          band         <= override_enable ? override_band : 4'b1000;
          stepped_up   <= 1'b0;
          stepped_down <= 1'b0;
          step_pending <= 1'b0;
          if (timer == START_CYCLES - 8'd1) begin
            timer <= '0;
            if (override_enable) begin
              state <= TRIM;
            end else begin
              state     <= SETTLE;
              bit_index <= 2'd3;
            end
          end
        end

        SETTLE: begin
          if (timer == SETTLE_CYCLES - 8'd1) begin
            state             <= SEARCH;
            timer             <= '0;
            window_start      <= fb_count;
            window_start_rise <= fb_count_rise;
          end
        end

        SEARCH: begin
          if (window_end) begin
            last_count <= count;
            timer      <= '0;
            band       <= band_kept | next_bit;
            if (bit_index == 2'd0) begin
              state <= TRIM;
            end else begin
              state     <= SETTLE;
              bit_index <= bit_index - 2'd1;
            end
          end
        end

        // A step up keeps the old band here. Band b + 1 with vi still high would run
        // the ring above the channel until vi came down, while band b at any vi up to
        // the top of its window stays under it.
        REOPEN: begin
          if (timer == REOPEN_CYCLES - 8'd1) begin
            state <= TRIM;
            timer <= '0;
          end
        end

        TRIM: begin
          band         <= trim_band;
          step_pending <= 1'b0;
          trim         <= trim_entry;
          state        <= CLOSED;
          hold         <= 1'b0;
          timer        <= '0;
          window_start <= fb_count;
          lo_seen      <= 1'b0;
          hi_seen      <= 1'b0;
          lo_all       <= 1'b1;
          hi_all       <= 1'b1;
          first_done   <= 1'b0;
          first_high   <= 1'b0;
          first_low    <= 1'b0;
          second_done  <= 1'b0;
          lo_run       <= 1'b0;
          hi_run       <= 1'b0;
          good_windows <= '0;
          held_windows <= '0;
        end

        CLOSED: begin
          if (window_end) begin
            last_count   <= count;
            timer        <= '0;
            window_start <= fb_count;
            lo_seen      <= 1'b0;
            hi_seen      <= 1'b0;
            lo_all       <= 1'b1;
            hi_all       <= 1'b1;

            if (step_down || step_up) begin
              hold   <= 1'b1;
              locked <= 1'b0;
              if ((step_down && (band == 4'd0 || stepped_up)) ||
                  (step_up && (band == 4'd15 || stepped_down))) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                state        <= REOPEN;
                step_pending <= step_up;
                stepped_up   <= stepped_up | step_up;
                stepped_down <= stepped_down | step_down;
                if (step_down) begin
                  band <= band - 4'd1;
                end
              end
            end else if (locked) begin
              // loss of lock on the count
              if (count_high || count_low) begin
                state  <= START;
                hold   <= 1'b1;
                locked <= 1'b0;
              end else begin
                held_windows <= held_windows + 4'd1;
                if (held_windows == 4'd15) begin
                  stepped_up   <= 1'b0;
                  stepped_down <= 1'b0;
                end
              end
            end else begin
              first_done  <= 1'b1;
              second_done <= first_done;
              if (!first_done) begin
                first_high <= count_high;
                first_low  <= count_low;
              end
              lo_run <= lo_all_now;
              hi_run <= hi_all_now;
              if (on_target && vi_clean) begin
                good_windows <= good_windows + 3'd1;
                if (good_windows == LOCK_WINDOWS - 3'd1) begin
                  locked <= 1'b1;
                end
              end else begin
                good_windows <= '0;
              end
            end
          end
        end

        // stays on hold until a restart
        FAILED: begin
          timer <= '0;
        end

        default: begin
          state <= START;
          timer <= '0;
          hold  <= 1'b1;
        end
      endcase
    end
  end

endmodule
