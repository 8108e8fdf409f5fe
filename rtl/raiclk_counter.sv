// ------------------------------------------------------------------------------
// raiclk_counter.sv  div4 count over a refclk window, with handshake
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module raiclk_counter #(
  parameter int WIDTH        = 10,
  parameter int LENGTH_WIDTH = 8
) (
  input  logic                    refclk,
  input  logic                    ref_rst_n,
  input  logic                    div4,
  input  logic                    div4_rst_n,

  input  logic                    open,
  input  logic [LENGTH_WIDTH-1:0] length,
  output logic                    busy,
  output logic                    ready,
  output logic                    missing,
  output logic [WIDTH-1:0]        count
);

  localparam logic [4:0] COUNT_TIMEOUT = 5'd16;

  logic                    window;
  logic [LENGTH_WIDTH-1:0] remaining;
  logic [4:0]              waited;
  logic                    armed;
  logic                    done_synced;

  logic                    window_synced;
  logic                    window_last;
  logic                    done;
  logic [WIDTH:0]          tally;

  // ==========================================================================
  // refclk side
  // ==========================================================================
  // The done level must be seen low after the window opens before it is
  // trusted, so a done left over from an earlier window (ring stopped since)
  // ends in a time-out instead of a stale count.
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      window    <= 1'b0;
      remaining <= '0;
      waited    <= '0;
      armed     <= 1'b0;
      busy      <= 1'b0;
      ready     <= 1'b0;
      missing   <= 1'b0;
      count     <= '0;
    end else begin
      ready   <= 1'b0;
      missing <= 1'b0;

      if (!busy) begin
        if (open) begin
          window    <= 1'b1;
          remaining <= length - 1'b1;
          waited    <= '0;
          armed     <= 1'b0;
          busy      <= 1'b1;
        end
      end else begin
        if (!done_synced) armed <= 1'b1;

        if (window) begin
          if (remaining == '0) window <= 1'b0;
          else                 remaining <= remaining - 1'b1;
        end else if (armed && done_synced) begin
          count <= tally[WIDTH] ? '1 : tally[WIDTH-1:0];
          ready <= 1'b1;
          busy  <= 1'b0;
        end else if (waited == COUNT_TIMEOUT - 5'd1) begin
          missing <= 1'b1;
          busy    <= 1'b0;
        end else begin
          waited <= waited + 1'b1;
        end
      end
    end
  end

  raiclk_sync done_sync (
    .clock  (refclk),
    .rst_n  (ref_rst_n),
    .data   (done),
    .synced (done_synced)
  );

  // ==========================================================================
  // div4 side
  // ==========================================================================
  raiclk_sync window_sync (
    .clock  (div4),
    .rst_n  (div4_rst_n),
    .data   (window),
    .synced (window_synced)
  );

  // The top tally bit is the overflow and stops the count, which keeps the
  // saturation off a wide compare at the div4 rate.
  always_ff @(posedge div4 or negedge div4_rst_n) begin
    if (!div4_rst_n) begin
      window_last <= 1'b0;
      done        <= 1'b0;
      tally       <= '0;
    end else begin
      window_last <= window_synced;

      if (window_synced && !window_last) begin
        tally <= {{WIDTH{1'b0}}, 1'b1};
        done  <= 1'b0;
      end else if (window_synced) begin
        if (!tally[WIDTH]) tally <= tally + 1'b1;
      end else if (window_last) begin
        done <= 1'b1;
      end
    end
  end

endmodule
