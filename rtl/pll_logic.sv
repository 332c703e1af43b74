module pll_logic (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       perr,
  input  logic       sel,
  input  logic       we,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic       bias_en,
  output logic       fast,
  output logic       hold,
  output logic       preset,
  output logic       div_rstb,
  output logic       outen,
  output logic [4:0] band,
  output logic [4:0] trim,
  output logic [1:0] mdiv,
  output logic       lock,
  output logic       lol,
  output logic       cal_fail
);

  localparam logic [7:0] W = 8'd32;

  // reset asserted at once and released on REF; the FB side shares it, which
  // is safe because FB is stopped while the logic is in reset (div_rstb low)
  logic rst_meta, rst_sync_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end

  logic en_meta, en_sync;

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end

  logic       enable, manual_band_en, manual_trim_en, relock;
  logic [1:0] ratio;
  logic [4:0] manual_band, manual_trim;
  logic [2:0] state;
  logic       search_run, trim_load, closed;
  logic       search_done, search_fail, search_rstb;
  logic [7:0] lock_time, search_count, window_count, last_count;
  logic       window_done, lock_ref, lol_ref;
  logic [7:0] fb_gray;

  regs registers (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .sel, .we, .addr, .wdata, .rdata,
    .lock(lock_ref), .lol(lol_ref), .cal_fail, .state, .band, .trim, .lock_time, .last_count,
    .enable, .ratio, .manual_band_en, .manual_trim_en, .relock, .manual_band, .manual_trim
  );

  sequencer control (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .enabled(en_sync && enable), .relock, .manual_band(manual_band_en),
    .search_done, .search_fail, .lock(lock_ref),
    .state, .search_run, .trim_load, .bias_en, .fast, .hold, .preset, .closed, .outen, .cal_fail,
    .lock_time
  );

  fb_counter feedback (
    .fb_clk, .rst_n(rst_sync_n), .gray(fb_gray)
  );

  band_search #(.W(W)) search (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .run(search_run), .manual(manual_band_en), .manual_band, .fb_gray,
    .band, .div_rstb(search_rstb), .done(search_done), .fail(search_fail), .last_count(search_count)
  );

  cp_trim pump_trim (
    .clk(ref_clk), .rst_n(rst_sync_n),
    .load(trim_load), .manual(manual_trim_en), .manual_trim, .ratio, .band, .trim
  );

  lock_detect #(.W(W)) detect (
    .ref_clk, .fb_clk, .rst_n(rst_sync_n),
    .closed, .perr, .fb_gray,
    .lock, .lol, .lock_ref, .lol_ref, .window_done, .window_count
  );

  // the two never change on the same edge (the search ends 32 cycles before
  // the loop closes), so the OR cannot glitch
  assign div_rstb = search_rstb || closed;

  assign mdiv = ratio;

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) last_count <= '0;
    else if (window_done) last_count <= window_count;
    else if (search_run || search_done) last_count <= search_count;

endmodule
