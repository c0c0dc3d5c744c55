// Register block: control, override, window, status, watchdog and the trim table

module bident_regs #(
  parameter logic [47:0] TRIM_TABLE = {16{3'd3}}
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_wr,
  input  logic [4:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic [2:0] m,
  output logic       restart,
  output logic       override_enable,
  output logic [3:0] override_band,
  output logic [7:0] window,

  input  logic [3:0] trim_band,
  output logic [2:0] trim_entry,
  input  logic [7:0] status,
  input  logic [7:0] last_count,
  input  logic       ref_lost,
  input  logic       ref_lost_synced
);

  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_OVERRIDE = 4'h1;
  localparam logic [3:0] ADDR_WINDOW   = 4'h2;
  localparam logic [3:0] ADDR_STATUS   = 4'h3;
  localparam logic [3:0] ADDR_COUNT    = 4'h4;
  localparam logic [3:0] ADDR_WATCHDOG = 4'h5;

  // The window count is 8 bits and fb runs at most 3.5 times the reference (see the
  // watchdog), so W above 72 could wrap. Below 64 one count is coarser than the band
  // span that the ring bench checks. Writes outside the range are clamped.
  localparam logic [7:0] WINDOW_MIN = 8'd64;
  localparam logic [7:0] WINDOW_MAX = 8'd72;

  logic [2:0] trim_table [16];
  logic       table_select;
  logic [3:0] index;

  assign table_select = reg_addr[4];
  assign index        = reg_addr[3:0];

  // Every write to CTRL restarts the sequence, whether it carries the restart
  // bit or only a new m. So does every write to WINDOW, because a window already
  // past the new W would run on until its timer wrapped, and its count with it.
  assign restart = reg_wr && (reg_addr == {1'b0, ADDR_CTRL} ||
                              reg_addr == {1'b0, ADDR_WINDOW});

  logic [7:0] window_clamped;

  assign window_clamped = reg_wdata < WINDOW_MIN ? WINDOW_MIN :
                          reg_wdata > WINDOW_MAX ? WINDOW_MAX : reg_wdata;

  // Sticky loss of reference. Nothing in this domain clocks while the reference is
  // away, so the flag is set on its return. ref_lost only clears once the watchdog has
  // seen a falling edge of the returning reference, so the first rising edge still
  // samples it high. Writing 1 to bit 1 clears the flag.
  logic ref_lost_seen;
  logic clear_ref_lost;

  assign clear_ref_lost = reg_wr && reg_addr == {1'b0, ADDR_WATCHDOG} && reg_wdata[1];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_lost_seen <= 1'b0;
    end else if (ref_lost_synced) begin
      ref_lost_seen <= 1'b1;
    end else if (clear_ref_lost) begin
      ref_lost_seen <= 1'b0;
    end
  end

  // Writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      m               <= 3'd7;
      override_enable <= 1'b0;
      override_band   <= 4'd0;
      window          <= 8'd64;
      for (int b = 0; b < 16; b++) begin
        trim_table[b] <= TRIM_TABLE[3*b +: 3];
      end
    end else if (reg_wr) begin
      if (table_select) begin
        trim_table[index] <= reg_wdata[2:0];
      end else begin
        case (index)
          ADDR_CTRL:     m <= reg_wdata[2:0];
          ADDR_OVERRIDE: {override_enable, override_band} <= reg_wdata[4:0];
          ADDR_WINDOW:   window <= window_clamped;
          default:       ;
        endcase
      end
    end
  end

  assign trim_entry = trim_table[trim_band];

  // Reads
  always_comb begin
    reg_rdata = 8'h00;
    if (table_select) begin
      reg_rdata = {5'd0, trim_table[index]};
    end else begin
      case (index)
        ADDR_CTRL:     reg_rdata = {5'd0, m};
        ADDR_OVERRIDE: reg_rdata = {3'd0, override_enable, override_band};
        ADDR_WINDOW:   reg_rdata = window;
        ADDR_STATUS:   reg_rdata = status;
        ADDR_COUNT:    reg_rdata = last_count;
        ADDR_WATCHDOG: reg_rdata = {6'd0, ref_lost_seen, ref_lost};
        default:       reg_rdata = 8'h00;
      endcase
    end
  end

endmodule
