// ------------------------------------------------------------------------------
// raiclk_regs.sv  register block on the refclk strobe
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module raiclk_regs (
  input  logic        clock,
  input  logic        rst_n,

  input  logic        reg_sel,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata,

  output logic        start,
  output logic        band_override,
  output logic        auto_restart,
  output logic [5:0]  override_band,
  output logic        vref_load,
  output logic [7:0]  vref_value,
  output logic        lost_clear,

  input  logic        lock,
  input  logic        search_fail,
  input  logic        track_fail,
  input  logic        no_count,
  input  logic        st_fail,
  input  logic        ctrl_lo,
  input  logic        ctrl_hi,
  input  logic        lost,
  input  logic [2:0]  state,
  input  logic        align_early,
  input  logic        align_fail,
  input  logic [1:0]  align_state,
  input  logic [3:0]  lock_code,
  input  logic [5:0]  band,
  input  logic [7:0]  vref_code,
  input  logic [11:0] monitor_count
);

  localparam logic [3:0] CONTROL    = 4'd0;
  localparam logic [3:0] BAND       = 4'd1;
  localparam logic [3:0] VREF       = 4'd2;
  localparam logic [3:0] STATUS     = 4'd3;
  localparam logic [3:0] STATE      = 4'd4;
  localparam logic [3:0] MONITOR_LO = 4'd5;
  localparam logic [3:0] MONITOR_HI = 4'd6;
  localparam logic [3:0] ALIGN      = 4'd7;

  logic       write;
  logic       read;
  logic [7:0] read_value;
  logic [7:0] monitor_low;
  logic [3:0] monitor_high;

  assign write = reg_sel && reg_write;
  assign read  = reg_sel && !reg_write;

  assign monitor_low  = monitor_count[7:0];
  assign monitor_high = monitor_count[11:8];

  // Strobes
  assign start      = write && (reg_addr == CONTROL) && reg_wdata[0];
  assign vref_load  = write && (reg_addr == VREF);
  assign vref_value = reg_wdata;
  assign lost_clear = write && (reg_addr == STATUS) && reg_wdata[7];

  // Written fields
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      band_override <= 1'b0;
      auto_restart  <= 1'b0;
      override_band <= 6'd32;
    end else if (write) begin
      if (reg_addr == CONTROL) begin
        band_override <= reg_wdata[1];
        auto_restart  <= reg_wdata[2];
      end
      if (reg_addr == BAND) override_band <= reg_wdata[5:0];
    end
  end

  // Read back
  always_comb begin
    case (reg_addr)
      CONTROL:    read_value = {5'd0, auto_restart, band_override, 1'b0};
      BAND:       read_value = {2'd0, band};
      VREF:       read_value = vref_code;
      STATUS:     read_value = {lost, ctrl_hi, ctrl_lo, st_fail, no_count, track_fail, search_fail, lock};
      STATE:      read_value = {lock_code, align_early, state};
      MONITOR_LO: read_value = monitor_low;
      MONITOR_HI: read_value = {4'd0, monitor_high};
      ALIGN:      read_value = {5'd0, align_state, align_fail};
      default:    read_value = 8'd0;
    endcase
  end

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n)    reg_rdata <= 8'd0;
    else if (read) reg_rdata <= read_value;
  end

endmodule
