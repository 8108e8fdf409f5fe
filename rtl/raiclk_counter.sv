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

  typedef enum logic [1:0] {
    IDLE  = 2'd0,
    PRIME = 2'd1,
    OPEN  = 2'd2,
    CLOSE = 2'd3
  } phase_t;

  phase_t                  phase;
  logic                    window;
  logic [LENGTH_WIDTH-1:0] remaining;
  logic [4:0]              waited;
  logic                    seen;
  logic                    active_synced;

  logic                    window_synced;
  logic                    window_last;
  logic                    active;
  logic [1:0]              closing;
  logic [3:0]              low;
  logic [3:0]              middle;
  logic [WIDTH-9:0]        high;
  logic                    overflow;
  logic                    low_carry;
  logic                    middle_carry;
  logic                    high_carry;

  assign busy = (phase != IDLE);

  // ==========================================================================
  // refclk side
  // ==========================================================================
  // The div4 side echoes the window as the active level, which falls once the
  // count is stable. A window is opened only after the echo of the last one
  // has fallen, and a count is taken only when the echo rose and fell again,
  // so a ring that stopped part-way can never merge two windows into one.
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      phase     <= IDLE;
      window    <= 1'b0;
      remaining <= '0;
      waited    <= '0;
      seen      <= 1'b0;
      ready     <= 1'b0;
      missing   <= 1'b0;
      count     <= '0;
    end else begin
      ready   <= 1'b0;
      missing <= 1'b0;

      case (phase)
        IDLE: begin
          waited    <= '0;
          seen      <= 1'b0;
          remaining <= length - 1'b1;
          if (open) phase <= PRIME;
        end

        PRIME: begin
          if (!active_synced) begin
            window <= 1'b1;
            phase  <= OPEN;
          end else if (waited == COUNT_TIMEOUT - 5'd1) begin
            missing <= 1'b1;
            phase   <= IDLE;
          end else begin
            waited <= waited + 5'd1;
          end
        end

        OPEN: begin
          if (active_synced) seen <= 1'b1;
          if (remaining == '0) begin
            window <= 1'b0;
            waited <= '0;
            phase  <= CLOSE;
          end else begin
            remaining <= remaining - 1'b1;
          end
        end

        CLOSE: begin
          if (active_synced) seen <= 1'b1;
          if (seen && !active_synced) begin
            count <= overflow ? '1 : {high, middle, low};
            ready <= 1'b1;
            phase <= IDLE;
          end else if (waited == COUNT_TIMEOUT - 5'd1) begin
            missing <= 1'b1;
            phase   <= IDLE;
          end else begin
            waited <= waited + 5'd1;
          end
        end

        default: phase <= IDLE;
      endcase
    end
  end

  raiclk_sync active_sync (
    .clock  (refclk),
    .rst_n  (ref_rst_n),
    .data   (active),
    .synced (active_synced)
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

  // The count is split into segments whose carries are registered, because a
  // 13-bit increment does not close at 340 MHz at the slow corner. Only the
  // overflow bit is sticky, and the segments run on under it since a count
  // with overflow set reads as all ones. The upper segments trail by up to
  // three div4 cycles, so active falls three cycles after the synchronised
  // window does, when the last carry has landed.
  always_ff @(posedge div4 or negedge div4_rst_n) begin
    if (!div4_rst_n) begin
      window_last  <= 1'b0;
      closing      <= '0;
      active       <= 1'b0;
      low          <= '0;
      middle       <= '0;
      high         <= '0;
      overflow     <= 1'b0;
      low_carry    <= 1'b0;
      middle_carry <= 1'b0;
      high_carry   <= 1'b0;
    end else begin
      window_last <= window_synced;

      if (window_synced && !window_last) begin
        closing      <= '0;
        active       <= 1'b1;
        low          <= 4'd1;
        middle       <= '0;
        high         <= '0;
        overflow     <= 1'b0;
        low_carry    <= 1'b0;
        middle_carry <= 1'b0;
        high_carry   <= 1'b0;
      end else begin
        if (window_synced) low <= low + 4'd1;
        low_carry <= window_synced && (low == 4'hf);

        if (low_carry) middle <= middle + 4'd1;
        middle_carry <= low_carry && (middle == 4'hf);

        if (middle_carry) high <= high + 1'b1;
        high_carry <= middle_carry && (high == '1);

        if (high_carry) overflow <= 1'b1;

        closing <= {closing[0], !window_synced && window_last};
        if (closing[1]) active <= 1'b0;
      end
    end
  end

endmodule
