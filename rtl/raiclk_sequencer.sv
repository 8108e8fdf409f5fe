// ------------------------------------------------------------------------------
// raiclk_sequencer.sv  start-up sequencer, band search, centring and lock
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module raiclk_sequencer (
  input  logic       clock,
  input  logic       rst_n,

  // registers
  input  logic       start,
  input  logic       band_override,
  input  logic       auto_restart,
  input  logic [5:0] override_band,
  input  logic       vref_load,
  input  logic [7:0] vref_value,
  input  logic       lost_clear,

  // synchronised inputs
  input  logic [3:0] lock_code,
  input  logic       ctrl_up,
  input  logic       ctrl_lo,
  input  logic       ctrl_hi,
  input  logic       align_late,
  input  logic       watchdog,

  // count handshake
  output logic       count_open,
  output logic [7:0] count_length,
  input  logic       count_busy,
  input  logic       count_ready,
  input  logic       count_missing,
  input  logic [9:0] count_value,

  // analog controls
  output logic [5:0] band,
  output logic [7:0] vref_code,
  output logic       chop,
  output logic       align_chop,
  output logic       align_early,
  output logic       bias_en,
  output logic       ftl_hold,
  output logic       inj_en,

  // status
  output logic [2:0] state,
  output logic       lock_q,
  output logic       search_fail,
  output logic       track_fail,
  output logic       no_count,
  output logic       lost,
  output logic       align_fail,
  output logic [1:0] align_state,
  output logic       tracking_started,
  output logic       in_locked,
  output logic       watch_div4
);

  // ==========================================================================
  // Parameters
  // ==========================================================================
  localparam logic [10:0] BIAS_CYCLES      = 11'd64;
  localparam logic [10:0] SETTLE_CYCLES    = 11'd8;
  localparam logic [7:0]  SEARCH_WINDOW    = 8'd128;
  localparam logic [9:0]  SEARCH_TARGET    = 10'd256;
  localparam logic [9:0]  SEARCH_TOLERANCE = 10'd7;
  localparam logic [7:0]  TRACK_WINDOW     = 8'd64;
  localparam logic [9:0]  TRACK_TARGET     = 10'd128;
  localparam logic [10:0] TRACK_TIMEOUT    = 11'd1500;
  localparam logic [3:0]  CENTRE_INTERVAL  = 4'd8;
  localparam logic [10:0] INJECT_CYCLES    = 11'd32;
  localparam logic [8:0]  TRACK_HOLD       = 9'd64;
  localparam logic [11:0] HOLD_CYCLES      = 12'd2048;
  localparam logic [11:0] READ_CYCLES      = 12'd128;
  localparam logic [11:0] CHOP_SETTLE      = 12'd8;
  localparam logic [7:0]  READINGS         = 8'd120;
  localparam logic [7:0]  MAJORITY         = 8'd90;
  localparam logic [7:0]  HALF_READINGS    = 8'd60;
  localparam logic [9:0]  TIE_SPAN         = 10'd5;     // 6 ps at the least fine step, 1.2 ps
  localparam logic [9:0]  ALIGN_REACH      = 10'd24;
  localparam logic [5:0]  ROUND_HOLDS      = 6'd40;
  localparam logic [7:0]  VREF_MID         = 8'd128;
  localparam logic [7:0]  COARSE_STEP      = 8'd4;
  localparam logic [16:0] PROBE_CYCLES     = 17'd65536;
  localparam logic [6:0]  STEADY_CYCLES    = 7'd64;

  typedef enum logic [2:0] {
    BIAS   = 3'd0,
    SEARCH = 3'd1,
    TRACK  = 3'd2,
    INJECT = 3'd3,
    LOCKED = 3'd4,
    FAIL   = 3'd5
  } state_t;

  typedef enum logic [2:0] {
    CENTRE_COARSE  = 3'd0,
    CENTRE_HELD    = 3'd1,
    CENTRE_DIRECT  = 3'd2,
    CENTRE_SWAP    = 3'd3,
    CENTRE_SWAPPED = 3'd4,
    CENTRE_DONE    = 3'd5
  } centring_t;

  typedef enum logic [1:0] {
    ALIGN_WALK  = 2'd0,
    ALIGN_WATCH = 2'd1,
    ALIGN_HELD  = 2'd2
  } alignment_t;

  typedef enum logic [1:0] {
    SETTLE = 2'd0,
    COUNT  = 2'd1,
    NEXT   = 2'd2,
    CHOOSE = 2'd3
  } phase_t;

  // ==========================================================================
  // Registers
  // ==========================================================================
  state_t      current;
  logic        fresh;          // first cycle of a state, for its entry actions
  logic [10:0] timer;
  logic        pending;

  // search
  phase_t      phase;
  logic [2:0]  step;
  logic [5:0]  code;
  logic        kept_valid;
  logic [9:0]  kept_count;
  logic [9:0]  trial_count;
  logic        neighbour_valid;
  logic [9:0]  neighbour_count;

  // centring
  centring_t   centring;
  logic [3:0]  centre_timer;
  logic        step_seen;
  logic        up_at_step;
  logic        last_direction;
  logic        bracket;
  logic [8:0]  hold_run;
  logic [8:0]  hold_needed;
  logic [7:0]  edge_direct;
  logic [7:0]  edge_swapped;
  logic [11:0] hold_timer;
  logic [7:0]  direct_count;
  logic        locked_coarse;
  logic [7:0]  swapped_count;
  logic [16:0] probe_timer;
  alignment_t  alignment;
  logic [7:0]  track_code;
  logic [7:0]  anchor;
  logic        agreed;
  logic        reversed;
  logic        fine_last;
  logic        direct_was_rise;
  logic        direct_was_fall;
  logic        swapped_was_rise;
  logic        swapped_was_fall;
  logic        found_direct;
  logic        found_swapped;
  logic [5:0]  round_holds;

  // lock
  logic [6:0]  steady;
  logic        count_good;
  logic [3:0]  locked_code;
  logic        window_clean;
  logic        dropped;

  // last cycle
  logic [3:0]  lock_code_last;
  logic        ctrl_up_last;
  logic        outside_last;

  // ==========================================================================
  // Decisions
  // ==========================================================================
  logic       result;
  logic       on_target;
  logic       outside;
  logic       code_held;
  logic       clean;
  logic       loss;
  logic [9:0] kept_distance;
  logic [9:0] neighbour_distance;
  logic       take_neighbour;
  logic [9:0] chosen_distance;
  logic [5:0] chosen_code;
  logic       up;
  logic [7:0] edge_code;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [8:0] edge_sum;            // bit 0 is the rounding carry
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0] edge_mean;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [8:0] late_sum;            // bit 0 is the rounding
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0] late_mean;
  logic       early;
  logic       in_direct_read;
  logic       in_swapped_read;
  logic       direct_up;
  logic       direct_down;
  logic       swapped_up;
  logic       swapped_down;
  logic       decide;
  logic       direct_rise;
  logic       direct_fall;
  logic       swapped_rise;
  logic       swapped_fall;
  logic       agree_rise;
  logic       agree_fall;
  logic       agree;
  logic       direct_turned;
  logic       swapped_turned;
  logic [7:0] direct_edge;
  logic [7:0] swapped_edge;
  logic       both_found;
  logic       coarse_last;
  logic       tie_rise;
  logic [9:0] tie_ahead;
  logic       tie_back;
  logic       walk_rise;
  logic [7:0] walk_size;
  logic [9:0] walk_next;
  logic       walk_inside;
  logic       walk_allowed;
  logic       direct_moved;
  logic       swapped_moved;
  logic       moved;

  function automatic logic [9:0] distance(input logic [9:0] value, input logic [9:0] target);
    distance = (value >= target) ? value - target : target - value;
  endfunction

  function automatic logic [7:0] toward(input logic [7:0] value, input logic rise,
                                         input logic [7:0] size);
    if (rise) toward = (value > 8'd255 - size) ? 8'd255 : value + size;
    else      toward = (value < size)          ? 8'd0   : value - size;
  endfunction

  assign count_open   = !pending && !count_busy && !fresh &&
                        ((current == SEARCH && phase == COUNT) || current == TRACK || current == LOCKED);
  assign count_length = (current == SEARCH) ? SEARCH_WINDOW : TRACK_WINDOW;

  assign result    = pending && count_ready;
  assign on_target = distance(count_value, TRACK_TARGET) <= 10'd1;
  assign outside   = ctrl_lo || ctrl_hi;

  assign code_held = (lock_code == locked_code);
  assign clean     = code_held && !outside;

  // Search choice: the kept code wins a tie.
  assign kept_distance      = distance(kept_count, SEARCH_TARGET);
  assign neighbour_distance = distance(neighbour_count, SEARCH_TARGET);
  assign take_neighbour     = neighbour_valid && (neighbour_distance < kept_distance);
  assign chosen_distance    = take_neighbour ? neighbour_distance : kept_distance;
  assign chosen_code        = take_neighbour ? code + 6'd1 : code;

  // Loss of lock
  assign loss = (current == LOCKED) && !fresh &&
                (watchdog ||
                 (result && !on_target) ||
                 (pending && count_missing) ||
                 !code_held ||
                 (outside && outside_last));

  // Centring. With chop high the comparator's inputs are swapped, so its
  // output reads inverted. The code below a turn is the lower code of the
  // pair across which the sign changed.
  assign up        = ctrl_up ^ chop;

  // Once a held step has been taken the FTL has pulled in, so further steps
  // the same way need only the comparator's interval.
  assign hold_needed = (bracket && up == last_direction) ? {5'd0, CENTRE_INTERVAL} : TRACK_HOLD;
  assign edge_code = last_direction ? vref_code - 8'd1 : vref_code;
  assign edge_sum  = {1'b0, edge_direct} + {1'b0, edge_code} + 9'd1;
  assign edge_mean = edge_sum[8:1];

  // Centring in LOCKED, on the alignment detector, whose late output reads
  // inverted with align_chop high. A first edge early means vref must rise.
  // Every hold reads the detector with align_chop low and then high, and each
  // state's turn is the pair of adjacent codes across which its own reading
  // changed. vref ends at the mean of the two turns, so the offset of one
  // state cancels. The detector reads nothing useful until the lock flag is up.
  assign early           = !(align_late ^ align_chop);
  assign in_direct_read  = hold_timer >= HOLD_CYCLES - 2 * READ_CYCLES + CHOP_SETTLE &&
                           hold_timer <  HOLD_CYCLES - READ_CYCLES;
  assign in_swapped_read = hold_timer >= HOLD_CYCLES - READ_CYCLES + CHOP_SETTLE;
  assign direct_up       = direct_count  >= MAJORITY;
  assign direct_down     = direct_count  <= READINGS - MAJORITY;
  assign swapped_up      = swapped_count >= MAJORITY;
  assign swapped_down    = swapped_count <= READINGS - MAJORITY;
  assign decide          = hold_timer == HOLD_CYCLES - 12'd1 && lock_q;

  // each state by a simple majority; an even count decides nothing
  assign direct_rise  = direct_count  > HALF_READINGS;
  assign direct_fall  = direct_count  < HALF_READINGS;
  assign swapped_rise = swapped_count > HALF_READINGS;
  assign swapped_fall = swapped_count < HALF_READINGS;
  assign agree_rise   = direct_rise && swapped_rise;
  assign agree_fall   = direct_fall && swapped_fall;
  assign agree        = agree_rise || agree_fall;

  // turns, only across one fine step
  assign direct_turned  = fine_last && ((direct_rise && direct_was_fall) ||
                                        (direct_fall && direct_was_rise));
  assign swapped_turned = fine_last && ((swapped_rise && swapped_was_fall) ||
                                        (swapped_fall && swapped_was_rise));
  assign direct_edge    = direct_turned  ? edge_code : edge_direct;
  assign swapped_edge   = swapped_turned ? edge_code : edge_swapped;
  assign both_found     = (found_direct || direct_turned) && (found_swapped || swapped_turned);

  // Of the two codes about the mean of the turns the upper one is kept.
  assign late_sum  = {1'b0, direct_edge} + {1'b0, swapped_edge} + 9'd2;
  assign late_mean = late_sum[8:1];

  // The walk follows the direction on which both states agree, in coarse
  // steps until the first reading that does not agree with the last step. A
  // tie (the states disagree) carries on the way the walk was going, goes
  // back after a coarse step, and at the start of a round follows the
  // direct state. A stuck output reads as a tie at every code, so until both
  // states have agreed a tie keeps the code within TIE_SPAN fine codes of the
  // start of the round, turning back once at the edge of that span. From the
  // last code at which both states agreed, next to one state's turn, a tie
  // may cross two such spans and the two codes that hold the turns. No step
  // leaves ALIGN_REACH of the code that TRACK left.
  assign coarse_last  = moved && !fine_last;
  assign tie_rise     = coarse_last ? !last_direction :
                        moved       ? last_direction : !direct_fall;
  assign tie_ahead    = tie_rise ? {2'b0, vref_code} + 10'd1 : {2'b0, vref_code} - 10'd1;
  assign tie_back     = !agreed && !reversed && distance(tie_ahead, {2'b0, anchor}) > TIE_SPAN;
  assign walk_rise    = agree ? agree_rise : tie_rise ^ tie_back;
  assign walk_size    = agree && locked_coarse && (!moved || walk_rise == last_direction) ?
                        COARSE_STEP : 8'd1;
  assign walk_next    = walk_rise ? {2'b0, vref_code} + {2'b0, walk_size}
                                  : {2'b0, vref_code} - {2'b0, walk_size};
  assign walk_inside  = !walk_next[9] && !walk_next[8] &&
                        distance(walk_next, {2'b0, track_code}) <= ALIGN_REACH;
  assign walk_allowed = walk_inside && round_holds != ROUND_HOLDS &&
                        (agree || distance(walk_next, {2'b0, anchor}) <=
                                  (agreed ? 2 * TIE_SPAN + 10'd2 : TIE_SPAN));

  // A state that reads, with the majority, against the side of its own turn
  // on which vref sits shows that the centre has moved.
  assign direct_moved  = (direct_up && vref_code > edge_direct) ||
                         (direct_down && vref_code <= edge_direct);
  assign swapped_moved = (swapped_up && vref_code > edge_swapped) ||
                         (swapped_down && vref_code <= edge_swapped);

  // ==========================================================================
  // Sequencer
  // ==========================================================================
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      current          <= BIAS;
      fresh            <= 1'b1;
      timer            <= '0;
      pending          <= 1'b0;
      phase            <= SETTLE;
      step             <= '0;
      code             <= '0;
      kept_valid       <= 1'b0;
      kept_count       <= '0;
      trial_count      <= '0;
      neighbour_valid  <= 1'b0;
      neighbour_count  <= '0;
      centring         <= CENTRE_COARSE;
      centre_timer     <= '0;
      step_seen        <= 1'b0;
      up_at_step       <= 1'b0;
      last_direction   <= 1'b0;
      bracket          <= 1'b0;
      hold_run         <= '0;
      edge_direct      <= '0;
      edge_swapped     <= '0;
      hold_timer       <= '0;
      direct_count     <= '0;
      swapped_count    <= '0;
      alignment        <= ALIGN_WALK;
      moved            <= 1'b0;
      locked_coarse    <= 1'b1;
      track_code       <= VREF_MID;
      anchor           <= VREF_MID;
      agreed           <= 1'b0;
      reversed         <= 1'b0;
      fine_last        <= 1'b0;
      direct_was_rise  <= 1'b0;
      direct_was_fall  <= 1'b0;
      swapped_was_rise <= 1'b0;
      swapped_was_fall <= 1'b0;
      found_direct     <= 1'b0;
      found_swapped    <= 1'b0;
      round_holds      <= '0;
      align_fail       <= 1'b0;
      align_chop       <= 1'b0;
      chop             <= 1'b0;
      probe_timer      <= '0;
      steady           <= '0;
      count_good       <= 1'b0;
      locked_code      <= '0;
      window_clean     <= 1'b0;
      dropped          <= 1'b0;
      lock_code_last   <= '0;
      ctrl_up_last     <= 1'b0;
      outside_last     <= 1'b0;
      band             <= 6'd32;
      vref_code        <= VREF_MID;
      lock_q           <= 1'b0;
      search_fail      <= 1'b0;
      track_fail       <= 1'b0;
      no_count         <= 1'b0;
      lost             <= 1'b0;
      tracking_started <= 1'b0;
    end else begin
      lock_code_last <= lock_code;
      ctrl_up_last   <= ctrl_up;
      outside_last   <= outside;

      if (timer != '1) timer <= timer + 11'd1;

      if (count_open)                                     pending <= 1'b1;
      else if (pending && (count_ready || count_missing)) pending <= 1'b0;

      case (current)
        BIAS: begin
          if (fresh) begin
            fresh     <= 1'b0;
            band      <= band_override ? override_band : 6'd32;
            vref_code  <= VREF_MID;
            chop       <= 1'b0;
            align_chop <= 1'b0;
            bracket    <= 1'b0;
            lock_q    <= 1'b0;
          end else if (timer == BIAS_CYCLES - 11'd1) begin
            if (band_override) current <= TRACK;
            else               current <= SEARCH;
            fresh <= 1'b1;
            timer <= '0;
          end
        end

        SEARCH: begin
          if (fresh) begin
            fresh           <= 1'b0;
            phase           <= SETTLE;
            step            <= '0;
            code            <= '0;
            kept_valid      <= 1'b0;
            neighbour_valid <= 1'b0;
            band            <= 6'd32;
            timer           <= '0;
          end else begin
            case (phase)
              SETTLE: if (timer == SETTLE_CYCLES - 11'd1) phase <= COUNT;

              COUNT: begin
                if (pending && count_missing) begin
                  no_count <= 1'b1;
                  current  <= FAIL;
                  fresh    <= 1'b1;
                end else if (result) begin
                  trial_count <= count_value;
                  if (step == 3'd6) begin
                    // With no bit kept, the last count was taken on code 0 and
                    // the bit-0 trial already counted code 1.
                    if (kept_valid) begin
                      neighbour_count <= count_value;
                    end else begin
                      kept_count      <= count_value;
                      neighbour_count <= trial_count;
                    end
                    neighbour_valid <= 1'b1;
                    phase           <= CHOOSE;
                  end else begin
                    if (count_value >= SEARCH_TARGET) begin
                      code       <= band;
                      kept_count <= count_value;
                      kept_valid <= 1'b1;
                    end
                    phase <= NEXT;
                  end
                end
              end

              NEXT: begin
                timer <= '0;
                if (step != 3'd5) begin
                  band  <= code | (6'd1 << (3'd4 - step));
                  step  <= step + 3'd1;
                  phase <= SETTLE;
                end else if (code == 6'd63) begin
                  phase <= CHOOSE;
                end else begin
                  band  <= kept_valid ? code + 6'd1 : code;
                  step  <= 3'd6;
                  phase <= SETTLE;
                end
              end

              CHOOSE: begin
                band  <= chosen_code;
                fresh <= 1'b1;
                timer <= '0;
                if (chosen_distance > SEARCH_TOLERANCE) begin
                  search_fail <= 1'b1;
                  current     <= FAIL;
                end else begin
                  current <= TRACK;
                end
              end

              default: phase <= SETTLE;
            endcase
          end
        end

        TRACK: begin
          if (fresh) begin
            fresh            <= 1'b0;
            centring         <= CENTRE_COARSE;
            centre_timer     <= '0;
            step_seen        <= 1'b0;
            chop             <= 1'b0;
            hold_run         <= '0;
            steady           <= '0;
            count_good       <= 1'b0;
            tracking_started <= 1'b1;
          end else begin
            case (centring)
              // a coarse step every 8 cycles until the sign turns
              // The turn can come while the loop is still pulling in, so the
              // bracket it leaves is not trusted.
              CENTRE_COARSE: begin
                if (centre_timer == CENTRE_INTERVAL - 4'd1) begin
                  centre_timer <= '0;
                  if (step_seen && up != up_at_step) begin
                    centring <= CENTRE_HELD;
                    bracket  <= 1'b0;
                    hold_run <= '0;
                  end else begin
                    vref_code      <= toward(vref_code, up, COARSE_STEP);
                    last_direction <= up;
                  end
                  up_at_step <= up;
                  step_seen  <= 1'b1;
                end else begin
                  centre_timer <= centre_timer + 4'd1;
                end
              end

              // coarse steps, the first after the sign has held TRACK_HOLD
              // cycles, until a held sign points back across the last step;
              // the loop has pulled in by then
              CENTRE_HELD: begin
                if (ctrl_up != ctrl_up_last)     hold_run <= 9'd1;
                else if (hold_run != TRACK_HOLD) hold_run <= hold_run + 9'd1;

                if (hold_run >= hold_needed && ctrl_up == ctrl_up_last) begin
                  if (bracket && up != last_direction) begin
                    centring     <= CENTRE_DIRECT;
                    centre_timer <= '0;
                    step_seen    <= 1'b0;
                  end else begin
                    vref_code      <= toward(vref_code, up, COARSE_STEP);
                    last_direction <= up;
                    bracket        <= 1'b1;
                    hold_run       <= '0;
                  end
                end
              end

              // with the inputs direct, fine steps every 8 cycles until the
              // sign turns; then swapped, coarse steps until it turns and fine
              // steps back until it turns again, so that a large offset costs
              // few steps. The first interval after the swap lets the
              // comparator and its synchroniser settle.
              CENTRE_DIRECT, CENTRE_SWAP, CENTRE_SWAPPED: begin
                if (centre_timer == CENTRE_INTERVAL - 4'd1) begin
                  centre_timer <= '0;
                  step_seen    <= 1'b1;
                  up_at_step   <= up;
                  if (step_seen && up != up_at_step) begin
                    case (centring)
                      CENTRE_DIRECT: begin
                        edge_direct <= edge_code;
                        chop        <= 1'b1;
                        step_seen   <= 1'b0;
                        centring    <= CENTRE_SWAP;
                      end
                      CENTRE_SWAP: begin
                        vref_code      <= toward(vref_code, up, 8'd1);
                        last_direction <= up;
                        centring       <= CENTRE_SWAPPED;
                      end
                      default: begin
                        vref_code <= edge_mean;
                        chop      <= 1'b0;
                        bracket   <= 1'b0;
                        centring  <= CENTRE_DONE;
                      end
                    endcase
                  end else begin
                    vref_code      <= toward(vref_code, up,
                                             centring == CENTRE_SWAP ? COARSE_STEP : 8'd1);
                    last_direction <= up;
                  end
                end else begin
                  centre_timer <= centre_timer + 4'd1;
                end
              end

              default: ;
            endcase

            // lock-point code
            if (lock_code != lock_code_last)  steady <= '0;
            else if (steady != STEADY_CYCLES) steady <= steady + 7'd1;

            if (result) count_good <= on_target;

            // exits
            if (pending && count_missing) begin
              no_count <= 1'b1;
              current  <= FAIL;
              fresh    <= 1'b1;
            end else if (timer == TRACK_TIMEOUT - 11'd1) begin
              track_fail <= 1'b1;
              current    <= FAIL;
              fresh      <= 1'b1;
            end else if (centring == CENTRE_DONE && count_good && steady == STEADY_CYCLES) begin
              current <= INJECT;
              fresh   <= 1'b1;
              timer   <= '0;
            end
          end
        end

        INJECT: begin
          if (fresh) begin
            fresh <= 1'b0;
          end else if (timer == INJECT_CYCLES - 11'd1) begin
            locked_code <= lock_code;
            current     <= LOCKED;
            fresh       <= 1'b1;
          end
        end

        LOCKED: begin
          if (fresh) begin
            fresh        <= 1'b0;
            lock_q       <= 1'b0;
            dropped      <= 1'b0;
            hold_timer     <= '0;
            chop           <= 1'b0;
            align_chop     <= 1'b0;
            probe_timer    <= '0;
            bracket        <= 1'b0;
            alignment      <= ALIGN_WALK;
            moved          <= 1'b0;
            locked_coarse  <= 1'b1;
            track_code     <= vref_code;
            anchor         <= vref_code;
            agreed         <= 1'b0;
            reversed       <= 1'b0;
            fine_last      <= 1'b0;
            found_direct   <= 1'b0;
            found_swapped  <= 1'b0;
            round_holds    <= '0;
            align_fail     <= 1'b0;
            window_clean   <= 1'b0;
          end else begin
            // lock window
            window_clean <= (count_open || window_clean) && clean;

            if (loss) begin
              lock_q  <= 1'b0;
              dropped <= 1'b1;
              if (auto_restart) begin
                current <= BIAS;
                fresh   <= 1'b1;
                timer   <= '0;
              end
            end else if (result && on_target && window_clean && clean && !dropped) begin
              lock_q <= 1'b1;
            end

            // centring, one decision every HOLD_CYCLES
            align_chop <= alignment != ALIGN_HELD &&
                          hold_timer >= HOLD_CYCLES - READ_CYCLES - 12'd1 &&
                          hold_timer != HOLD_CYCLES - 12'd1;

            if (hold_timer == HOLD_CYCLES - 12'd1) hold_timer <= '0;
            else                                   hold_timer <= hold_timer + 12'd1;

            if (hold_timer == '0) begin
              direct_count  <= '0;
              swapped_count <= '0;
            end else begin
              if (in_direct_read && early)  direct_count  <= direct_count + 8'd1;
              if (in_swapped_read && early) swapped_count <= swapped_count + 8'd1;
            end

            if (probe_timer != PROBE_CYCLES - 17'd1) probe_timer <= probe_timer + 17'd1;

            case (alignment)
              ALIGN_WALK: begin
                if (decide) begin
                  direct_was_rise  <= direct_rise;
                  direct_was_fall  <= direct_fall;
                  swapped_was_rise <= swapped_rise;
                  swapped_was_fall <= swapped_fall;
                  edge_direct      <= direct_edge;
                  edge_swapped     <= swapped_edge;
                  if (direct_turned)  found_direct  <= 1'b1;
                  if (swapped_turned) found_swapped <= 1'b1;
                  round_holds <= round_holds + 6'd1;

                  if (both_found) begin
                    vref_code   <= late_mean;
                    probe_timer <= '0;
                    alignment   <= ALIGN_WATCH;
                  end else if (!walk_allowed) begin
                    // no turn within the bounds: back to TRACK's code, and hold
                    vref_code  <= track_code;
                    align_fail <= 1'b1;
                    alignment  <= ALIGN_HELD;
                  end else begin
                    vref_code      <= walk_next[7:0];
                    last_direction <= walk_rise;
                    moved          <= 1'b1;
                    fine_last      <= walk_size == 8'd1;
                    locked_coarse  <= walk_size == COARSE_STEP;
                    if (agree) begin
                      anchor <= vref_code;
                      agreed <= 1'b1;
                    end else if (tie_back) begin
                      reversed <= 1'b1;
                    end
                  end
                end
              end

              // steady: a new round once the centre has moved or the probe time is up
              ALIGN_WATCH: begin
                if ((decide && (direct_moved || swapped_moved)) ||
                    probe_timer == PROBE_CYCLES - 17'd1) begin
                  alignment     <= ALIGN_WALK;
                  moved         <= 1'b0;
                  fine_last     <= 1'b0;
                  anchor        <= vref_code;
                  agreed        <= 1'b0;
                  reversed      <= 1'b0;
                  found_direct  <= 1'b0;
                  found_swapped <= 1'b0;
                  round_holds   <= '0;
                end
              end

              default: ;
            endcase
          end
        end

        FAIL: begin
          fresh      <= 1'b0;
          chop       <= 1'b0;
          align_chop <= 1'b0;
        end

        default: begin
          current <= FAIL;
          fresh   <= 1'b1;
        end
      endcase

      // Every state change drops a count in flight, so a late result from the
      // old state is never taken as a new one.
      if (fresh) pending <= 1'b0;

      // register writes
      if (vref_load && (current == FAIL || band_override)) vref_code <= vref_value;

      if (start) begin
        current     <= BIAS;
        fresh       <= 1'b1;
        timer       <= '0;
        pending     <= 1'b0;
        search_fail <= 1'b0;
        track_fail  <= 1'b0;
        no_count    <= 1'b0;
        align_fail  <= 1'b0;
        lock_q      <= 1'b0;
      end

      if (start)                 lost <= 1'b0;
      else if (loss || watchdog) lost <= 1'b1;
      else if (lost_clear)       lost <= 1'b0;
    end
  end

  // ==========================================================================
  // Outputs
  // ==========================================================================
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      bias_en  <= 1'b0;
      ftl_hold <= 1'b1;
      inj_en   <= 1'b0;
    end else begin
      bias_en  <= 1'b1;
      ftl_hold <= (current == BIAS) || (current == SEARCH) || (current == FAIL);
      inj_en   <= (current == INJECT) || (current == LOCKED);
    end
  end

  assign state       = current;
  assign align_early = early;
  assign align_state = alignment;
  assign in_locked  = (current == LOCKED);
  assign watch_div4 = (current == TRACK) || (current == INJECT) || (current == LOCKED);

endmodule
