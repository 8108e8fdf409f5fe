// ------------------------------------------------------------------------------
// raiclk_watchdog.sv  refclk and div4 stop watchdogs
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module raiclk_watchdog (
  input  logic refclk,
  input  logic ref_rst_n,
  input  logic div4,
  input  logic div4_rst_n,
  input  logic enable,
  output logic ref_lost_q,
  output logic ref_lost_seen,
  output logic div4_lost_q
);

  localparam logic [5:0] REF_WATCHDOG         = 6'd32;
  localparam logic [2:0] REF_WATCHDOG_EIGHTHS = REF_WATCHDOG[5:3];
  localparam logic [4:0] DIV4_WATCHDOG        = 5'd16;

  logic       ref_toggle;
  logic       ref_toggle_synced;
  logic       ref_toggle_last;
  logic [2:0] idle_low;
  logic       idle_carry;
  logic [2:0] idle_high;
  logic       ref_lost_acknowledged;

  logic [2:0] div4_phase;
  logic       div4_tap_synced;
  logic       div4_tap_last;
  logic [4:0] div4_idle;

  // ==========================================================================
  // refclk stopped, seen from div4
  // ==========================================================================
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) ref_toggle <= 1'b0;
    else            ref_toggle <= !ref_toggle;
  end

  raiclk_sync ref_toggle_sync (
    .clock  (div4),
    .rst_n  (div4_rst_n),
    .data   (ref_toggle),
    .synced (ref_toggle_synced)
  );

  // The idle count is split in two with a registered carry to stay off a
  // 6-bit compare at the div4 rate. The low part restarts at 1 so the upper
  // part still reaches REF_WATCHDOG / 8 after exactly REF_WATCHDOG cycles.
  // ref_lost is held until the refclk domain has seen it and the echo has
  // come back, so a short stop of refclk still reaches the lost bit.
  always_ff @(posedge div4 or negedge div4_rst_n) begin
    if (!div4_rst_n) begin
      ref_toggle_last <= 1'b0;
      idle_low        <= 3'd1;
      idle_carry      <= 1'b0;
      idle_high       <= '0;
      ref_lost_q      <= 1'b0;
    end else begin
      ref_toggle_last <= ref_toggle_synced;

      if (ref_toggle_synced != ref_toggle_last) begin
        idle_low   <= 3'd1;
        idle_carry <= 1'b0;
        idle_high  <= '0;
      end else begin
        idle_low   <= idle_low + 3'd1;
        idle_carry <= (idle_low == 3'd7);
        if (idle_carry && idle_high != REF_WATCHDOG_EIGHTHS) idle_high <= idle_high + 3'd1;
      end

      ref_lost_q <= (idle_high == REF_WATCHDOG_EIGHTHS) || (ref_lost_q && !ref_lost_acknowledged);
    end
  end

  raiclk_sync ref_lost_sync (
    .clock  (refclk),
    .rst_n  (ref_rst_n),
    .data   (ref_lost_q),
    .synced (ref_lost_seen)
  );

  raiclk_sync ref_lost_echo (
    .clock  (div4),
    .rst_n  (div4_rst_n),
    .data   (ref_lost_seen),
    .synced (ref_lost_acknowledged)
  );

  // ==========================================================================
  // div4 stopped, seen from refclk
  // ==========================================================================
  // div4 itself runs at 2 fref in lock and would alias to a constant at
  // refclk, so the watchdog samples div4 / 8 instead.
  always_ff @(posedge div4 or negedge div4_rst_n) begin
    if (!div4_rst_n) div4_phase <= '0;
    else             div4_phase <= div4_phase + 1'b1;
  end

  raiclk_sync div4_tap_sync (
    .clock  (refclk),
    .rst_n  (ref_rst_n),
    .data   (div4_phase[2]),
    .synced (div4_tap_synced)
  );

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      div4_tap_last <= 1'b0;
      div4_idle     <= '0;
      div4_lost_q   <= 1'b0;
    end else begin
      div4_tap_last <= div4_tap_synced;

      if (!enable || div4_tap_synced != div4_tap_last) div4_idle <= '0;
      else if (div4_idle != DIV4_WATCHDOG)             div4_idle <= div4_idle + 1'b1;

      div4_lost_q <= enable && (div4_idle == DIV4_WATCHDOG);
    end
  end

endmodule
