// ------------------------------------------------------------------------------
// raiclk_reset_sync.sv  reset release for one clock domain
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module raiclk_reset_sync (
  input  logic clock,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic stage;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      stage      <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      stage      <= 1'b1;
      rst_sync_n <= stage;
    end
  end

endmodule
