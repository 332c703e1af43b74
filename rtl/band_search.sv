module band_search #(
  parameter logic [7:0] W = 8'd32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       manual,
  input  logic [4:0] manual_band,
  input  logic [7:0] fb_gray,
  output logic [4:0] band,
  output logic       div_rstb,
  output logic       done,
  output logic       fail,
  output logic [7:0] last_count
);

  // step timing in REF cycles: band applied at tick 0, divider released on the
  // edge that starts tick OPEN, divider held again on the edge that ends tick
  // CLOSE, so that the extra FB rise of the divider's reset state comes after
  // the closing sample
  localparam logic [5:0] OPEN = 6'd4;
  localparam logic [5:0] CLOSE = OPEN + 6'(W);
  localparam logic [5:0] LAST = CLOSE + 6'd1;
  localparam logic [2:0] CHECK_FOUND = 3'd5;

  function automatic logic [7:0] to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  // fb count into REF: gray code, a falling-edge flop and a rising-edge flop.
  // the window closes on the falling edge half a period after its 32nd REF
  // period, because the divider's 32nd FB rise at exactly the target comes
  // within a CK period plus the divider delay of the 32nd REF edge
  logic [7:0] gray_fall, gray_sync;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) gray_fall <= '0;
    else gray_fall <= fb_gray;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) gray_sync <= '0;
    else gray_sync <= gray_fall;

  logic       busy;
  logic [5:0] tick;
  logic [2:0] step;
  logic [4:0] result, mask, result_next;
  logic [7:0] start_count, count;
  logic       found_ok;
  logic       at_or_above;

  // gray_sync holds the falling-edge sample of the tick before: at tick OPEN
  // the count before the release, at tick LAST the count 32.5 periods after it
  assign count = to_binary(gray_sync) - start_count;
  assign at_or_above = count >= W;
  assign result_next = at_or_above ? band : result;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy        <= 1'b0;
      tick        <= '0;
      step        <= '0;
      result      <= '0;
      mask        <= '0;
      band        <= '0;
      div_rstb    <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
      found_ok    <= 1'b0;
      start_count <= '0;
      last_count  <= '0;
    end else begin
      done <= 1'b0;

      if (!run) begin
        busy     <= 1'b0;
        div_rstb <= 1'b0;
        if (manual) band <= manual_band;

      end else if (!busy) begin
        busy   <= 1'b1;
        tick   <= '0;
        step   <= '0;
        result <= '0;
        mask   <= 5'b10000;
        band   <= 5'b10000;
        fail   <= 1'b0;

      end else begin
        tick <= (tick == LAST) ? '0 : tick + 6'd1;
        if (tick == OPEN - 6'd1) div_rstb <= 1'b1;
        if (tick == CLOSE) div_rstb <= 1'b0;
        if (tick == OPEN) start_count <= to_binary(gray_sync);

        if (tick == LAST) begin
          last_count <= count;
          step <= step + 3'd1;

          // successive approximation: a set bit slows the ring, so keep it
          // while the count still reaches W
          if (step < CHECK_FOUND) begin
            result <= result_next;
            mask   <= mask >> 1;
            band   <= result_next | (mask >> 1);

          // final check: the found band and its slower neighbour
          end else if (step == CHECK_FOUND) begin
            found_ok <= at_or_above;
            band     <= (result == 5'd31) ? result : result + 5'd1;

          // a band within a CK period's count of the threshold may read either
          // way from window to window, so a found band that misses on its own
          // is kept; it fails only with its slower neighbour reaching W (counts
          // not monotonic). an end band is counted at VMID only, and the control
          // voltage still reaches past it, so a target beyond it is left to the
          // acquisition's time-out
          end else begin
            fail <= result != 5'd31 && !found_ok && at_or_above;
            band <= result;
            busy <= 1'b0;
            done <= 1'b1;
          end
        end
      end
    end

endmodule
