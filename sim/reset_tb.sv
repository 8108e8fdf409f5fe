// ------------------------------------------------------------------------------
// reset_tb.sv  unknown-output check of raiclk_ctrl after reset
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

  localparam int RESET_CYCLES  = 16;
  localparam int CHECK_CYCLES  = 2000;
  localparam int OUTPUTS       = 10;
  localparam real REF_HALF     = 5.0;     // 100 MHz
  localparam real RING_HALF    = 0.625;   // 800 MHz ring
  localparam real TAP_DELAY    = 0.3;     // capture flop, pulse to tap

  logic       refclk    = 1'b0;
  logic       rst_n     = 1'b1;
  logic       div4;
  logic       tap_div8  = 1'b0;
  logic       tap_div4  = 1'b0;
  logic       tap_div2  = 1'b0;
  logic       tap_pol3  = 1'b0;
  logic       ctrl_up   = 1'b0;
  logic       ctrl_lo   = 1'b0;
  logic       ctrl_hi   = 1'b0;
  logic       align_late = 1'b0;
  logic       reg_sel   = 1'b0;
  logic       reg_write = 1'b0;
  logic [3:0] reg_addr  = 4'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic [5:0] band;
  logic [7:0] vref_code;
  logic       chop;
  logic       align_chop;
  logic       bias_en;
  logic       ftl_hold;
  logic       inj_en;
  logic [7:0] reg_rdata;
  logic       lock;
  logic       st_fail;

  logic       ring_running = 1'b0;
  logic [3:0] ring_phase   = 4'd0;

  logic [OUTPUTS-1:0] unknown_seen = '0;
  int                 reset_cycles = 0;

  raiclk_ctrl dut (
    .refclk    (refclk),
    .rst_n     (rst_n),
    .div4      (div4),
    .tap_div8  (tap_div8),
    .tap_div4  (tap_div4),
    .tap_div2  (tap_div2),
    .tap_pol3  (tap_pol3),
    .ctrl_up   (ctrl_up),
    .ctrl_lo   (ctrl_lo),
    .ctrl_hi   (ctrl_hi),
    .align_late (align_late),
    .band      (band),
    .vref_code (vref_code),
    .chop      (chop),
    .align_chop (align_chop),
    .bias_en   (bias_en),
    .ftl_hold  (ftl_hold),
    .inj_en    (inj_en),
    .reg_sel   (reg_sel),
    .reg_write (reg_write),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_rdata (reg_rdata),
    .lock      (lock),
    .st_fail   (st_fail)
  );

  // ==========================================================================
  // Clocks
  // ==========================================================================
  always #(REF_HALF) refclk = !refclk;

  // The ring starts 0.3 ns off the refclk grid so that no tap edge meets a
  // refclk edge in the same time step.
  initial begin
    #0.3;
    forever begin
      #(RING_HALF);
      if (ring_running) ring_phase = ring_phase + 4'd1;
    end
  end

  assign div4 = ring_phase[2];

  // capture flops of the core
  always @(posedge refclk)
    {tap_div8, tap_div4, tap_div2, tap_pol3} <= #(TAP_DELAY) ring_phase;

  // ==========================================================================
  // Output check
  // ==========================================================================
  logic checking = 1'b0;

  task automatic check_outputs;
    if ($isunknown(band))      unknown_seen[0] = 1'b1;
    if ($isunknown(vref_code)) unknown_seen[1] = 1'b1;
    if ($isunknown(bias_en))   unknown_seen[2] = 1'b1;
    if ($isunknown(ftl_hold))  unknown_seen[3] = 1'b1;
    if ($isunknown(inj_en))    unknown_seen[4] = 1'b1;
    if ($isunknown(reg_rdata)) unknown_seen[5] = 1'b1;
    if ($isunknown(lock))      unknown_seen[6] = 1'b1;
    if ($isunknown(st_fail))   unknown_seen[7] = 1'b1;
    if ($isunknown(chop))      unknown_seen[8] = 1'b1;
    if ($isunknown(align_chop)) unknown_seen[9] = 1'b1;
  endtask

  always @(refclk) if (checking) check_outputs();

  // ==========================================================================
  // Sequence
  // ==========================================================================
  // rst_n falls after time 0 so the asynchronous reset reaches the div4
  // domain, whose clock is still.
  initial begin
    #1;
    rst_n = 1'b0;
    repeat (RESET_CYCLES) begin
      @(posedge refclk);
      reset_cycles = reset_cycles + 1;
    end
    @(negedge refclk);
    rst_n    = 1'b1;
    checking = 1'b1;

    // ring stopped
    repeat (CHECK_CYCLES) @(posedge refclk);

    // ring running, sequence restarted so the counters see div4
    ring_running = 1'b1;
    @(negedge refclk);
    reg_sel   = 1'b1;
    reg_write = 1'b1;
    reg_addr  = 4'd0;
    reg_wdata = 8'h01;
    @(negedge refclk);
    reg_sel   = 1'b0;
    reg_write = 1'b0;
    reg_wdata = 8'h00;
    reg_addr  = 4'd4;
    repeat (CHECK_CYCLES) begin
      @(negedge refclk);
      reg_sel = !reg_sel;
    end

    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("reset_cycles = %0d", reset_cycles);
    $finish;
  end

endmodule
