// ------------------------------------------------------------------------------
// raiclk_ctrl.sv  raiclk control logic, top level
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module raiclk_ctrl (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic       div4,
  input  logic       tap_div8,
  input  logic       tap_div4,
  input  logic       tap_div2,
  input  logic       tap_pol3,
  input  logic       ctrl_up,
  input  logic       ctrl_lo,
  input  logic       ctrl_hi,
  input  logic       align_late,

  output logic [5:0] band,
  output logic [7:0] vref_code,
  output logic       chop,
  output logic       align_chop,
  output logic       bias_en,
  output logic       ftl_hold,
  output logic       inj_en,

  input  logic       reg_sel,
  input  logic       reg_write,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,

  output logic       lock,
  output logic       st_fail
);

  logic        ref_rst_n;
  logic        div4_rst_n;

  logic [3:0]  lock_code;
  logic        ctrl_up_synced;
  logic        ctrl_lo_synced;
  logic        ctrl_hi_synced;
  logic        align_late_synced;
  logic        align_early;

  logic        start;
  logic        band_override;
  logic        auto_restart;
  logic [5:0]  override_band;
  logic        vref_load;
  logic [7:0]  vref_value;
  logic        lost_clear;

  logic        count_open;
  logic [7:0]  count_length;
  logic        count_busy;
  logic        count_ready;
  logic        count_missing;
  logic [9:0]  count_value;

  logic [2:0]  state;
  logic        lock_q;
  logic        search_fail;
  logic        track_fail;
  logic        no_count;
  logic        lost;
  logic        align_fail;
  logic [1:0]  align_state;
  logic        tracking_started;
  logic        in_locked;
  logic        watch_div4;

  logic [11:0] monitor_count;
  logic        flag_q;
  logic        ref_lost_q;
  logic        ref_lost_seen;
  logic        div4_lost_q;
  logic        lock_status;
  logic        st_fail_status;

  // ==========================================================================
  // Resets and synchronisers
  // ==========================================================================
  raiclk_reset_sync ref_reset (
    .clock      (refclk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  raiclk_reset_sync div4_reset (
    .clock      (div4),
    .rst_n      (rst_n),
    .rst_sync_n (div4_rst_n)
  );

  // The core captures the taps on the injection pulse, a few hundred ps
  // before the clock tree delivers the same reference edge here, so the code
  // can change inside the sampling window. Each bit is synchronised on its
  // own, and the code is trusted only once it has stayed constant.
  raiclk_sync #(.WIDTH(4)) lock_code_sync (
    .clock  (refclk),
    .rst_n  (ref_rst_n),
    .data   ({tap_div8, tap_div4, tap_div2, tap_pol3}),
    .synced (lock_code)
  );

  raiclk_sync #(.WIDTH(4)) ctrl_sync (
    .clock  (refclk),
    .rst_n  (ref_rst_n),
    .data   ({ctrl_up, ctrl_lo, ctrl_hi, align_late}),
    .synced ({ctrl_up_synced, ctrl_lo_synced, ctrl_hi_synced, align_late_synced})
  );

  // ==========================================================================
  // Blocks
  // ==========================================================================
  raiclk_counter #(
    .WIDTH        (10),
    .LENGTH_WIDTH (8)
  ) counter (
    .refclk     (refclk),
    .ref_rst_n  (ref_rst_n),
    .div4       (div4),
    .div4_rst_n (div4_rst_n),
    .open       (count_open),
    .length     (count_length),
    .busy       (count_busy),
    .ready      (count_ready),
    .missing    (count_missing),
    .count      (count_value)
  );

  raiclk_monitor monitor (
    .refclk     (refclk),
    .ref_rst_n  (ref_rst_n),
    .div4       (div4),
    .div4_rst_n (div4_rst_n),
    .enable     (tracking_started),
    .judge      (in_locked),
    .last_count (monitor_count),
    .flag_q     (flag_q)
  );

  raiclk_watchdog watchdog (
    .refclk        (refclk),
    .ref_rst_n     (ref_rst_n),
    .div4          (div4),
    .div4_rst_n    (div4_rst_n),
    .enable        (watch_div4),
    .ref_lost_q    (ref_lost_q),
    .ref_lost_seen (ref_lost_seen),
    .div4_lost_q   (div4_lost_q)
  );

  raiclk_regs regs (
    .clock         (refclk),
    .rst_n         (ref_rst_n),
    .reg_sel       (reg_sel),
    .reg_write     (reg_write),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .start         (start),
    .band_override (band_override),
    .auto_restart  (auto_restart),
    .override_band (override_band),
    .vref_load     (vref_load),
    .vref_value    (vref_value),
    .lost_clear    (lost_clear),
    .lock          (lock_status),
    .search_fail   (search_fail),
    .track_fail    (track_fail),
    .no_count      (no_count),
    .st_fail       (st_fail_status),
    .ctrl_lo       (ctrl_lo_synced),
    .ctrl_hi       (ctrl_hi_synced),
    .lost          (lost),
    .state         (state),
    .align_early   (align_early),
    .align_fail    (align_fail),
    .align_state   (align_state),
    .lock_code     (lock_code),
    .band          (band),
    .vref_code     (vref_code),
    .monitor_count (monitor_count)
  );

  raiclk_sequencer sequencer (
    .clock            (refclk),
    .rst_n            (ref_rst_n),
    .start            (start),
    .band_override    (band_override),
    .auto_restart     (auto_restart),
    .override_band    (override_band),
    .vref_load        (vref_load),
    .vref_value       (vref_value),
    .lost_clear       (lost_clear),
    .lock_code        (lock_code),
    .ctrl_up          (ctrl_up_synced),
    .ctrl_lo          (ctrl_lo_synced),
    .ctrl_hi          (ctrl_hi_synced),
    .align_late       (align_late_synced),
    .watchdog         (ref_lost_seen || div4_lost_q),
    .count_open       (count_open),
    .count_length     (count_length),
    .count_busy       (count_busy),
    .count_ready      (count_ready),
    .count_missing    (count_missing),
    .count_value      (count_value),
    .band             (band),
    .vref_code        (vref_code),
    .chop             (chop),
    .align_chop       (align_chop),
    .align_early      (align_early),
    .bias_en          (bias_en),
    .ftl_hold         (ftl_hold),
    .inj_en           (inj_en),
    .state            (state),
    .lock_q           (lock_q),
    .search_fail      (search_fail),
    .track_fail       (track_fail),
    .no_count         (no_count),
    .lost             (lost),
    .align_fail       (align_fail),
    .align_state      (align_state),
    .tracking_started (tracking_started),
    .in_locked        (in_locked),
    .watch_div4       (watch_div4)
  );

  // ==========================================================================
  // Flags
  // ==========================================================================
  // The watchdogs force lock and st_fail directly, since a stopped clock
  // cannot be relied on to clock a registered copy. ref_lost_seen holds them
  // too, because ref_lost_q is released through an echo on div4 that can end
  // as lock_q falls when refclk returns, and the pin would then glitch high.
  assign lock    = lock_q && !ref_lost_q && !ref_lost_seen && !div4_lost_q;
  assign st_fail = flag_q || ref_lost_q || ref_lost_seen || div4_lost_q;

  // STATUS reads the synchronised ref_lost, because ref_lost_q belongs to the
  // div4 domain and would reach reg_rdata unsynchronised.
  assign lock_status    = lock_q && !ref_lost_seen && !div4_lost_q;
  assign st_fail_status = flag_q || ref_lost_seen || div4_lost_q;

endmodule
