// ------------------------------------------------------------------------------
// raiclk_monitor.sv  self-test frequency monitor
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module raiclk_monitor (
  input  logic        refclk,
  input  logic        ref_rst_n,
  input  logic        div4,
  input  logic        div4_rst_n,
  input  logic        enable,
  input  logic        judge,
  output logic [11:0] last_count,
  output logic        flag_q
);

  localparam logic [10:0] MONITOR_WINDOW = 11'd1024;
  localparam logic [11:0] MONITOR_TARGET = 12'd2048;
  localparam logic [11:0] MONITOR_SET    = 12'd20;
  localparam logic [11:0] MONITOR_CLEAR  = 12'd11;

  logic        running;
  logic        judged;
  logic        open;
  logic        busy;
  logic        ready;
  // A missing count leaves the last one in place.
  /* verilator lint_off UNUSEDSIGNAL */
  logic        missing;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [11:0] count;
  logic [11:0] error;

  assign open  = running && !busy;
  assign error = (count >= MONITOR_TARGET) ? count - MONITOR_TARGET : MONITOR_TARGET - count;

  raiclk_counter #(
    .WIDTH        (12),
    .LENGTH_WIDTH (11)
  ) counter (
    .refclk     (refclk),
    .ref_rst_n  (ref_rst_n),
    .div4       (div4),
    .div4_rst_n (div4_rst_n),
    .open       (open),
    .length     (MONITOR_WINDOW),
    .busy       (busy),
    .ready      (ready),
    .missing    (missing),
    .count      (count)
  );

  // Only a window that opened in LOCKED is judged, so a count taken partly
  // before or during INJECT never moves the flag.
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      running    <= 1'b0;
      judged     <= 1'b0;
      last_count <= '0;
      flag_q     <= 1'b0;
    end else begin
      if (enable) running <= 1'b1;

      if (open) judged <= judge;
      else if (!judge) judged <= 1'b0;

      if (ready) begin
        last_count <= count;
        if (judged && judge) begin
          if (error >= MONITOR_SET)        flag_q <= 1'b1;
          else if (error <= MONITOR_CLEAR) flag_q <= 1'b0;
        end
      end

      if (!judge) flag_q <= 1'b0;
    end
  end

endmodule
