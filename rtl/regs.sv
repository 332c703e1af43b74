module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sel,
  input  logic       we,
  input  logic [2:0] addr,
  // bits 7:6 are reserved in every register
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] rdata,
  input  logic       lock,
  input  logic       lol,
  input  logic       cal_fail,
  input  logic [2:0] state,
  input  logic [4:0] band,
  input  logic [4:0] trim,
  input  logic [7:0] lock_time,
  input  logic [7:0] last_count,
  output logic       enable,
  output logic [1:0] ratio,
  output logic       manual_band_en,
  output logic       manual_trim_en,
  output logic       relock,
  output logic [4:0] manual_band,
  output logic [4:0] manual_trim
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] MANUAL_BAND = 3'd1;
  localparam logic [2:0] MANUAL_TRIM = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] BAND = 3'd4;
  localparam logic [2:0] TRIM = 3'd5;
  localparam logic [2:0] LOCK_TIME = 3'd6;
  localparam logic [2:0] LAST_COUNT = 3'd7;

  logic write;

  assign write = sel && we;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable         <= 1'b1;
      ratio          <= 2'd1;
      manual_band_en <= 1'b0;
      manual_trim_en <= 1'b0;
      relock         <= 1'b0;
      manual_band    <= 5'd16;
      manual_trim    <= 5'd7;
    end else begin
      relock <= write && addr == CONTROL && wdata[5];
      if (write) begin
        case (addr)
          CONTROL: begin
            enable         <= wdata[0];
            // code 3 selects /8 in the divider, so it is kept as 2 (N 16)
            ratio          <= (wdata[2:1] == 2'd3) ? 2'd2 : wdata[2:1];
            manual_band_en <= wdata[3];
            manual_trim_en <= wdata[4];
          end
          MANUAL_BAND: manual_band <= wdata[4:0];
          MANUAL_TRIM: manual_trim <= wdata[4:0];
          default: ;
        endcase
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= '0;
    else if (sel && !we)
      case (addr)
        CONTROL:     rdata <= {3'b000, manual_trim_en, manual_band_en, ratio, enable};
        MANUAL_BAND: rdata <= {3'b000, manual_band};
        MANUAL_TRIM: rdata <= {3'b000, manual_trim};
        STATUS:      rdata <= {2'b00, state, cal_fail, lol, lock};
        BAND:        rdata <= {3'b000, band};
        TRIM:        rdata <= {3'b000, trim};
        LOCK_TIME:   rdata <= lock_time;
        LAST_COUNT:  rdata <= last_count;
        default:     rdata <= '0;
      endcase

endmodule
