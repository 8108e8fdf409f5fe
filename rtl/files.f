rtl/raiclk_reset_sync.sv
rtl/raiclk_sync.sv
rtl/raiclk_counter.sv
rtl/raiclk_monitor.sv
rtl/raiclk_watchdog.sv
rtl/raiclk_regs.sv
rtl/raiclk_sequencer.sv
rtl/raiclk_ctrl.sv
