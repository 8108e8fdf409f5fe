// ------------------------------------------------------------------------------
// raiclk_sync.sv  two-flop level synchroniser
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module raiclk_sync #(
  parameter int WIDTH = 1
) (
  input  logic             clock,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] data,
  output logic [WIDTH-1:0] synced
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      stage  <= '0;
      synced <= '0;
    end else begin
      stage  <= data;
      synced <= stage;
    end
  end

endmodule
