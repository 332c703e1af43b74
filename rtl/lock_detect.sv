module lock_detect #(
  parameter logic [7:0] W = 8'd32
) (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       closed,
  input  logic       perr,
  input  logic [7:0] fb_gray,
  output logic       lock,
  output logic       lol,
  output logic       lock_ref,
  output logic       lol_ref,
  output logic       window_done,
  output logic [7:0] window_count
);

  localparam logic [6:0] CLEAN_CYCLES = 7'd64;
  localparam logic [4:0] PERR_LIMIT = 5'd4;
  localparam logic [3:0] STARVE_LAST = 4'd15;

  function automatic logic [7:0] to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] sum;
    sum = '0;
    for (int i = 0; i < 16; i++) sum = sum + {4'd0, bits[i]};
    return sum;
  endfunction

  // samples on the falling edge: in lock every FB and PERR change is near the
  // rising edge, half a period away
  logic       perr_fall;
  logic [7:0] gray_fall, gray_held;

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      perr_fall <= 1'b0;
      gray_fall <= '0;
    end else begin
      perr_fall <= perr;
      gray_fall <= fb_gray;
    end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) gray_held <= '0;
    else gray_held <= gray_fall;

  // ref watchdog: a gray-coded REF counter seen from FB through two flops;
  // three bits so that no FB period down to 32 ns aliases it to a standstill
  logic [2:0] ref_count, ref_gray;
  logic [2:0] ref_meta, ref_sync, ref_seen;
  logic [3:0] starve;
  logic       ref_lost;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count + 3'd1;
      ref_gray  <= (ref_count + 3'd1) ^ ((ref_count + 3'd1) >> 1);
    end

  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) begin
      ref_meta <= '0;
      ref_sync <= '0;
      ref_seen <= '0;
      starve   <= '0;
      ref_lost <= 1'b0;
    end else begin
      ref_meta <= ref_gray;
      ref_sync <= ref_meta;
      ref_seen <= ref_sync;
      if (ref_sync != ref_seen) begin
        starve   <= '0;
        ref_lost <= 1'b0;
      end else if (starve == STARVE_LAST) ref_lost <= 1'b1;
      else starve <= starve + 4'd1;
    end

  logic lost_meta, lost_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      lost_meta <= 1'b0;
      lost_sync <= 1'b0;
    end else begin
      lost_meta <= ref_lost;
      lost_sync <= lost_meta;
    end

  // windows of W cycles from the divider's release, counted between
  // falling-edge samples
  logic [4:0]  tick;
  logic        primed;
  logic [7:0]  previous, count;
  logic [6:0]  clean;
  logic [15:0] history;
  logic [1:0]  bad_windows;
  logic        window_ok;

  assign count = to_binary(gray_held) - previous;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      tick         <= '0;
      primed       <= 1'b0;
      previous     <= '0;
      clean        <= '0;
      history      <= '0;
      bad_windows  <= '0;
      window_ok    <= 1'b0;
      window_done  <= 1'b0;
      window_count <= '0;
      lock_ref     <= 1'b0;
      lol_ref      <= 1'b0;
    end else if (!closed) begin
      tick        <= '0;
      primed      <= 1'b0;
      clean       <= '0;
      history     <= '0;
      bad_windows <= '0;
      window_ok   <= 1'b0;
      window_done <= 1'b0;
      lock_ref    <= 1'b0;
      lol_ref     <= 1'b0;
    end else begin
      tick        <= tick + 5'd1;
      history     <= {history[14:0], perr_fall};
      clean       <= perr_fall ? '0 : (clean == CLEAN_CYCLES) ? clean : clean + 7'd1;
      window_done <= 1'b0;

      if (tick == 5'd1) begin
        previous <= to_binary(gray_held);
        primed   <= 1'b1;
        if (primed) begin
          window_done  <= 1'b1;
          window_count <= count;
          window_ok    <= count == W;
          bad_windows  <= (count == W) ? 2'd0 : (bad_windows == 2'd2) ? 2'd2 : bad_windows + 2'd1;
        end
      end

      // loss of lock stays flagged until the next calibration
      if (lost_sync) begin
        lock_ref <= 1'b0;
        lol_ref  <= 1'b1;
      end else if (lock_ref && (ones(history) >= PERR_LIMIT || bad_windows == 2'd2)) begin
        lock_ref <= 1'b0;
        lol_ref  <= 1'b1;
      end else if (!lock_ref && clean == CLEAN_CYCLES && window_ok) lock_ref <= 1'b1;
    end

  // a stopped REF freezes the REF side, so the watchdog acts on the pins
  assign lock = lock_ref && !ref_lost;
  assign lol = lol_ref || ref_lost;

endmodule
