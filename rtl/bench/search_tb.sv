`timescale 1ns / 1fs

module search_tb;

  logic       ref_clk = 1'b0, fb_clk = 1'b1, rst_n = 1'b1, en = 1'b1, perr;
  logic       sel = 1'b0, we = 1'b0;
  logic [2:0] addr = '0;
  logic [7:0] wdata = '0;
  logic [7:0] rdata;
  logic       bias_en, fast, hold, preset, div_rstb, outen, lock, lol, cal_fail;
  logic [4:0] band, trim;
  logic [1:0] mdiv;

  pll_logic dut (.*);

  logic ref_run = 1'b1;

  always #2 if (ref_run) ref_clk = !ref_clk;

  // ideal ring: band b runs at fastest / (1 + step * b), edges on a fixed
  // grid so that at exactly N x 250 MHz they keep one phase to REF
  real fastest_ghz = 4.0;
  real step = 0.035;
  real offset_ns = 0.1;
  real div_delay_ns = 0.2;
  logic osc = 1'b0;

  function automatic real period_ns(input logic [4:0] code);
    return (1.0 + step * code) / fastest_ghz;
  endfunction

  always begin : ring
    real now, half;
    longint edge_index;
    now = $realtime;
    half = period_ns(band) / 2;
    edge_index = longint'($floor((now - offset_ns) / half + 1.0e-3)) + 1;
    #(offset_ns + edge_index * half - now);
    osc = edge_index % 2 == 0;
  end

  // divider as the TSPC: FB high while held, first rise on the N-th rising
  // edge after release, then every N, each edge div_delay_ns late
  int ratio_n;
  int cycles;
  logic fb_next = 1'b1;

  always @(fb_next) fb_clk <= #(div_delay_ns) fb_next;

  always_comb ratio_n = mdiv == 2'd0 ? 12 : mdiv == 2'd1 ? 14 : 16;

  always @(posedge osc or negedge div_rstb)
    if (!div_rstb) begin
      cycles = 0;
      fb_next = 1'b1;
    end else begin
      cycles = cycles + 1;
      if (cycles == ratio_n / 2) fb_next = 1'b0;
      if (cycles == ratio_n) begin
        fb_next = 1'b1;
        cycles = 0;
      end
    end

  // perr of a loop that can't pull in: FB moves against REF from cycle to cycle
  real fb_rise = 0.0, last_phase = 0.0;
  logic perr_force = 1'b0, perr_slip = 1'b0;
  assign perr = perr_force | perr_slip;

  always @(posedge fb_clk) fb_rise = $realtime;

  always @(posedge ref_clk) begin : slip
    real phase;
    phase = $realtime - fb_rise;
    perr_slip <= !hold && (phase - last_phase > 0.02 || last_phase - phase > 0.02);
    last_phase = phase;
  end

  task automatic write(input logic [2:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    sel = 1'b1;
    we = 1'b1;
    addr = where;
    wdata = value;
    @(negedge ref_clk);
    sel = 1'b0;
    we = 1'b0;
  endtask

  int failures = 0;

  // the band that holds the target: the slowest one at or above it
  task automatic run_case(input string name, input int n, input real fast, input int expected_band,
                          input logic expected_fail);
    int waited;
    fastest_ghz = fast;
    write(3'd0, {2'b00, 1'b1, 2'b00, (n == 12) ? 2'd0 : (n == 14) ? 2'd1 : 2'd2, 1'b1});
    repeat (3) @(posedge ref_clk);
    waited = 0;
    while (dut.state != 3'd3 && waited < 2000) begin
      @(posedge ref_clk);
      waited++;
      if (outen !== 1'b0) begin
        failures++;
        $display("%s: output on during the search", name);
      end
    end
    @(posedge ref_clk);
    if (band !== 5'(expected_band) || dut.search_fail !== expected_fail) begin
      failures++;
      $display("%s: band %0d fail %b, expected band %0d fail %b", name, band, dut.search_fail, expected_band,
               expected_fail);
    end else $display("%s: band %0d fail %b in %0d cycles", name, band, dut.search_fail, waited);
  endtask

  real exact;

  initial begin
    #0.1 rst_n = 1'b0;
    #10 rst_n = 1'b1;

    exact = 3.5 * (1.0 + step * 12);
    run_case("n14 exactly on band 12", 14, exact, 12, 1'b0);
    repeat (700) @(posedge ref_clk);
    if (dut.state !== 3'd5 || outen !== 1'b1 || lock !== 1'b1) begin
      failures++;
      $display("n14 exactly on band 12: no lock (state %0d)", dut.state);
    end else $display("n14 exactly on band 12: locked, lock time register %0d x 8 cycles", dut.lock_time);

    // PERR in 4 of 16 cycles: LOL, the output keeps running
    repeat (4) begin
      @(posedge ref_clk) perr_force = 1'b1;
      @(posedge ref_clk) perr_force = 1'b0;
      repeat (2) @(posedge ref_clk);
    end
    repeat (4) @(posedge ref_clk);
    if (lock !== 1'b0 || lol !== 1'b1 || outen !== 1'b1 || dut.state !== 3'd5) begin
      failures++;
      $display("perr 4 of 16: lock %b lol %b outen %b state %0d", lock, lol, outen, dut.state);
    end else $display("perr 4 of 16: LOL, output on");

    // REF stopped: the watchdog on FB drops LOCK within 16 FB edges
    repeat (100) @(posedge ref_clk);
    if (lock !== 1'b1) begin
      failures++;
      $display("relock after perr: no lock");
    end
    ref_run = 1'b0;
    #80;
    if (lock !== 1'b0 || lol !== 1'b1) begin
      failures++;
      $display("ref stopped: lock %b lol %b", lock, lol);
    end else $display("ref stopped: LOCK low, LOL high");
    ref_run = 1'b1;
    repeat (20) @(posedge ref_clk);
    if (dut.lol_ref !== 1'b1) begin
      failures++;
      $display("ref back: loss not kept");
    end

    // the window closes 32.5 periods after the release: a band exactly on
    // target counts W at every ring phase, and the threshold lies about 1.5%
    // below the target
    offset_ns = 0.25;
    run_case("n14 exactly on band 12, 32nd FB rise after the 32nd REF edge", 14, exact, 12, 1'b0);
    offset_ns = 0.1;
    run_case("n14 between bands 12 and 13 (13 is 1.2% slow)", 14, 3.5 * (1.0 + step * 12.5), 13, 1'b0);
    run_case("n12 exactly on band 20", 12, 3.0 * (1.0 + step * 20), 20, 1'b0);
    run_case("n16 band 3 0.2% fast", 16, 4.0 * (1.0 + step * 3) * 1.002, 3, 1'b0);
    run_case("n16 band 3 0.2% slow", 16, 4.0 * (1.0 + step * 3) * 0.998, 3, 1'b0);
    run_case("n14 band 12 0.8% slow", 14, exact * 0.992, 12, 1'b0);
    run_case("n14 band 12 3% slow", 14, exact * 0.97, 11, 1'b0);
    // taken in its trial, 31 in the final check: kept without CAL_FAIL
    run_case("n14 band 12 1.45% slow, at the threshold", 14, exact * 0.9855, 12, 1'b0);
    run_case("n16 band 3 3% slow", 16, 4.0 * (1.0 + step * 3) * 0.97, 2, 1'b0);
    // an end band goes on to the acquisition, whose time-out sets CAL_FAIL
    run_case("n14 above the bank", 14, 3.4, 0, 1'b0);
    repeat (600) @(posedge ref_clk);
    if (dut.state !== 3'd6 || cal_fail !== 1'b1 || outen !== 1'b0) begin
      failures++;
      $display("n14 above the bank: no CAL_FAIL (state %0d)", dut.state);
    end
    run_case("n14 below the bank", 14, 3.5 * (1.0 + step * 31) * 1.03, 31, 1'b0);
    repeat (600) @(posedge ref_clk);
    if (dut.state !== 3'd6 || cal_fail !== 1'b1 || outen !== 1'b0) begin
      failures++;
      $display("n14 below the bank: no CAL_FAIL (state %0d)", dut.state);
    end

    $display("search_failures = %0d", failures);
    if (failures != 0) $fatal(1, "search self-check failed");
    $finish;
  end

endmodule
