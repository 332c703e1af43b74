module fb_counter (
  input  logic       fb_clk,
  input  logic       rst_n,
  output logic [7:0] gray
);

  // gray output from its own flops, so that a sample taken on REF during an
  // edge reads either the old or the new count and never a mix
  logic [7:0] count;
  logic [7:0] count_next;

  assign count_next = count + 8'd1;

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= count_next;
      gray  <= count_next ^ (count_next >> 1);
    end

endmodule
