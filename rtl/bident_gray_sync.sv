// Gray count into the reference domain on one edge of the clock, then to binary

module bident_gray_sync #(
  parameter bit FALLING = 1'b1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] gray,
  output logic [7:0] count
);

  logic [7:0] stage;
  logic [7:0] gray_held;

  // The count of the lock windows is sampled on the falling edge because in lock the fb
  // edges land near the rising edge of ref_clk. Half a cycle away, every window in lock
  // reads W. The band search reads a second copy sampled on the rising edge.
  if (FALLING) begin : g_falling
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) begin
        stage     <= '0;
        gray_held <= '0;
      end else begin
        stage     <= gray;
        gray_held <= stage;
      end
    end
  end else begin : g_rising
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        stage     <= '0;
        gray_held <= '0;
      end else begin
        stage     <= gray;
        gray_held <= stage;
      end
    end
  end

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      count[i] = ^(gray_held >> i);
    end
  end

endmodule
