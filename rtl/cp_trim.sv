module cp_trim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       manual,
  input  logic [4:0] manual_trim,
  input  logic [1:0] ratio,
  input  logic [4:0] band,
  output logic [4:0] trim
);

`include "trim_table.svh"

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) trim <= 5'd7;
    else if (manual) trim <= manual_trim;
    else if (load) trim <= trim_lookup(ratio, band);

endmodule
