module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enabled,
  input  logic       relock,
  input  logic       manual_band,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       lock,
  output logic [2:0] state,
  output logic       search_run,
  output logic       trim_load,
  output logic       bias_en,
  output logic       fast,
  output logic       hold,
  output logic       preset,
  output logic       closed,
  output logic       outen,
  output logic       cal_fail,
  output logic [7:0] lock_time
);

  localparam logic [2:0] OFF = 3'd0;
  localparam logic [2:0] BIAS = 3'd1;
  localparam logic [2:0] SEARCH = 3'd2;
  localparam logic [2:0] TRIM = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] FAIL = 3'd6;

  localparam logic [8:0] BIAS_LAST = 9'd31;
  localparam logic [8:0] TRIM_LAST = 9'd31;
  localparam logic [8:0] ACQUIRE_LAST = 9'd511;

  logic [2:0]  next;
  logic        restart;
  logic [8:0]  timer;
  logic        search_failed;
  logic [10:0] lock_cycles;

  function automatic logic loop_closed(input logic [2:0] s);
    return s == ACQUIRE || s == LOCKED || s == FAIL;
  endfunction

  assign restart = enabled && relock && state != OFF;

  always_comb begin
    next = state;
    case (state)
      OFF:     next = BIAS;
      BIAS:    if (timer == BIAS_LAST) next = manual_band ? TRIM : SEARCH;
      SEARCH:  if (search_done) next = TRIM;
      TRIM:    if (timer == TRIM_LAST) next = ACQUIRE;
      ACQUIRE: if (search_failed || timer == ACQUIRE_LAST) next = FAIL;
               else if (lock) next = LOCKED;
      default: next = state;
    endcase
    if (restart) next = BIAS;
    if (!enabled) next = OFF;
  end

  assign search_run = next == SEARCH;
  assign trim_load = next == TRIM && state != TRIM;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= OFF;
      timer         <= '0;
      search_failed <= 1'b0;
      lock_cycles   <= '0;
      bias_en       <= 1'b0;
      fast          <= 1'b0;
      closed        <= 1'b0;
      outen         <= 1'b0;
      cal_fail      <= 1'b0;
    end else begin
      state <= next;
      timer <= (next != state || restart) ? '0 : timer + 9'd1;

      if (next == BIAS) search_failed <= 1'b0;
      else if (state == SEARCH && search_done) search_failed <= search_fail;

      // cycles from the start of calibration to lock, saturating
      if (next == BIAS && (state != BIAS || restart)) lock_cycles <= '0;
      else if (state != LOCKED && lock_cycles != '1) lock_cycles <= lock_cycles + 11'd1;

      bias_en  <= next != OFF;
      // the bias block's filter bypass: high exactly in BIAS, however it is entered (from OFF or on a relock)
      fast     <= next == BIAS;
      closed   <= loop_closed(next);
      outen    <= next == LOCKED;
      cal_fail <= next == FAIL;
    end

  // the loop is released on the falling edge, half a period before the first
  // compared REF edge: a release just after a rising edge would lose that edge
  // and pump the wrong way for a cycle
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      hold   <= 1'b1;
      preset <= 1'b0;
    end else begin
      hold   <= !loop_closed(state);
      preset <= !loop_closed(state) && state != OFF;
    end

  assign lock_time = lock_cycles[10:3];

endmodule
