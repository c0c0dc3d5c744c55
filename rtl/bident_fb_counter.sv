// Free-running 8-bit Gray counter in the fb domain

module bident_fb_counter (
  input  logic       fb_clk,
  input  logic       rst_n,
  output logic [7:0] gray
);

  logic [7:0] count;
  logic [7:0] count_next;

  assign count_next = count + 8'd1;

  // Gray code is registered so that only one bit moves per fb edge
  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end
  end

endmodule
