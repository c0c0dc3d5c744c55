// Gray count into the reference domain, falling edge, then to binary

module bident_gray_sync (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [7:0] gray,
  output logic [7:0] count
);

  logic [7:0] stage;
  logic [7:0] gray_held;

  // We sample on the falling edge because in lock the fb edges land near the rising
  // edge of ref_clk. Half a cycle away, every window in lock reads W.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage     <= '0;
      gray_held <= '0;
    end else begin
      stage     <= gray;
      gray_held <= stage;
    end
  end

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      count[i] = ^(gray_held >> i);
    end
  end

endmodule
