`timescale 1ns / 1ps

module reset_tb;

  logic       ref_clk = 1'b0, fb_clk = 1'b0, rst_n = 1'b1, en = 1'b1, perr = 1'b0;
  logic       sel = 1'b0, we = 1'b0;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic [7:0] rdata;
  logic       bias_en, fast, hold, preset, div_rstb, outen, lock, lol, cal_fail;
  logic [4:0] band, trim;
  logic [1:0] mdiv;

  pll_logic dut (.*);

  always #2 ref_clk = !ref_clk;
  // FB asynchronous to REF and running through reset, the harder case
  always #1.7 fb_clk = !fb_clk;

  localparam int PORTS = 13;
  logic [PORTS-1:0] unknown = '0;

  task automatic check();
    logic [PORTS-1:0] now;
    now = {^rdata === 1'bx, ^bias_en === 1'bx, ^fast === 1'bx, ^hold === 1'bx, ^preset === 1'bx, ^div_rstb === 1'bx,
           ^outen === 1'bx, ^band === 1'bx, ^trim === 1'bx, ^mdiv === 1'bx, ^lock === 1'bx,
           ^lol === 1'bx, ^cal_fail === 1'bx};
    unknown = unknown | now;
  endtask

  initial begin
    // reset asserted before any clock edge
    #0.1 rst_n = 1'b0;
    #0.4 check();
    repeat (5) @(posedge ref_clk);
    check();
    #1 rst_n = 1'b1;
    repeat (400) begin
      @(posedge ref_clk);
      #0.5 check();
      @(negedge ref_clk);
      #0.5 check();
    end

    // reset again in the middle of a calibration
    #0.3 rst_n = 1'b0;
    #0.5 check();
    repeat (3) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    repeat (50) begin
      @(posedge ref_clk);
      #0.5 check();
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
