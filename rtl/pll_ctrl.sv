// Start-up sequencer, band search, lock detector and register block of the Hoysel PLL.
module pll_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clk_fb,
  input  logic       pfd_wide,
  input  logic       pfd_outside,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,
  output logic       irq,
  output logic       pd,            // pll_core's power-down, high while the bias is off
  output logic [1:0] vctrl_preset,
  output logic       pump_enable,
  output logic       pump_hold,
  output logic       div_rst_n,
  output logic [2:0] band
);

  // TIMING, IN REFERENCE CYCLES
  localparam logic [8:0] BIAS_CYCLES    = 9'd8;
  localparam logic [8:0] PRESET_CYCLES  = 9'd16;
  localparam logic [8:0] SETTLE_CYCLES  = 9'd4;
  localparam logic [8:0] COUNT_CYCLES   = 9'd32;
  localparam logic [8:0] LOCK_TIMEOUT   = 9'd400;
  localparam logic [5:0] QUIET_CYCLES   = 6'd24;
  localparam logic [7:0] TARGET_COUNT   = 8'd32;  // N = 8, so one fb edge a reference cycle
  localparam logic [7:0] SLOW_COUNT     = 8'd24;  // three quarters of the target
  localparam logic [1:0] WIDE_LIMIT     = 2'd3;   // four flags in a row, counted from zero
  localparam logic [1:0] LOSS_LIMIT     = 2'd3;   // fourth loss in a calibration fails it

  // REFERENCE WATCH, IN FEEDBACK EDGES
  // fb runs at most 6.1 edges a reference cycle (304 MHz against 50 MHz), and the synchroniser
  // adds at most one more, so the count never passes 7 while the reference runs.
  localparam int         LOST_EDGES     = 10;
  // The long count is an LFSR that starts from zero and reaches this state after 510 edges, so
  // a loss is long from 511 edges on, as standby's 511 cycles with fb near ref in lock. A binary
  // count missed the fb period at the slow corner.
  localparam logic [8:0] LONG_STATE     = 9'h100;

  // PRESET SELECT
  localparam logic [1:0] PRESET_OFF    = 2'd0;
  localparam logic [1:0] PRESET_MIDDLE = 2'd1;
  localparam logic [1:0] PRESET_FAST   = 2'd2;
  localparam logic [1:0] PRESET_SLOW   = 2'd3;

  // REGISTER ADDRESSES
  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_STATUS = 2'd1;
  localparam logic [1:0] ADDR_IRQ    = 2'd2;
  localparam logic [1:0] ADDR_COUNT  = 2'd3;

  typedef enum logic [3:0] {
    OFF, BIAS, PRESET, SEARCH, RECOUNT, CLOSE, LOCKING, LOCKED, STANDBY, FAILED
  } state_t;

  function automatic logic [5:0] gray_to_binary(input logic [5:0] gray);
    logic [5:0] binary;
    binary[5] = gray[5];
    for (int i = 4; i >= 0; i--) binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [5:0] binary_to_gray(input logic [5:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // REFERENCE EDGE COUNT
  // A Gray count of three bits instead of a toggle, because a toggle sampled by fb near half the
  // reference rate reads as stopped. Three bits alias only below an eighth of the rate.
  logic [2:0] ref_edges, ref_gray;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      ref_edges <= '0;
      ref_gray  <= '0;
    end else begin
      ref_edges <= ref_edges + 3'd1;
      ref_gray  <= (ref_edges + 3'd1) ^ ((ref_edges + 3'd1) >> 1);
    end

  // FEEDBACK COUNTER, clk_fb DOMAIN
  // The count advances on the falling edge of clk_fb. In lock the rising fb edge sits on the
  // rising reference edge that samples it, so this keeps the sampled bits half a cycle from
  // their change.
  logic [5:0] fb_gray;

  always_ff @(negedge clk_fb or negedge reset_n)
    if (!reset_n) fb_gray <= '0;
    else          fb_gray <= binary_to_gray(gray_to_binary(fb_gray) + 6'd1);

  // SYNCHRONISERS
  logic [5:0] fb_gray_meta, fb_gray_sync;
  logic [2:0] wide_sync, outside_sync;      // third stage keeps the flags in step with fb_count

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      fb_gray_meta <= '0;
      fb_gray_sync <= '0;
      wide_sync    <= '0;
      outside_sync <= '0;
    end else begin
      fb_gray_meta <= fb_gray;
      fb_gray_sync <= fb_gray_meta;
      wide_sync    <= {wide_sync[1:0], pfd_wide};
      outside_sync <= {outside_sync[1:0], pfd_outside};
    end

  logic       wide, outside;
  logic [5:0] fb_count, fb_last, fb_delta;

  assign wide     = wide_sync[2];
  assign outside  = outside_sync[2];
  assign fb_delta = fb_count - fb_last;

  // The count is decoded into a register of its own, so the Gray decode stays out of the
  // sequencer's path, which otherwise missed the reference period at the slow corner.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      fb_count <= '0;
      fb_last  <= '0;
    end else begin
      fb_count <= gray_to_binary(fb_gray_sync);
      fb_last  <= fb_count;
    end

  // REGISTERS
  logic [7:0] ctrl;
  logic [2:0] irq_flags;
  logic       irq_reference;
  logic       loss_event, failure_event;
  logic       enable, standby, override, irq_enable;
  logic [2:0] override_code;

  assign enable        = ctrl[0];
  assign standby       = ctrl[1];
  assign override      = ctrl[2];
  assign override_code = ctrl[5:3];
  assign irq_enable    = ctrl[6];

  // REFERENCE WATCH, clk_fb DOMAIN
  // Like the Gray count, it runs on the falling fb edge, half a cycle from the reference edges in
  // lock. The divider's reset clears it, so a stale count can't flag a loss when the divider
  // starts again. clk_fb is stopped whenever that reset is released.
  logic [2:0]            ref_gray_meta, ref_gray_sync, ref_gray_last;
  logic [LOST_EDGES-2:0] ref_quiet;         // one more bit set at each fb edge with no reference
  logic [8:0]            long_count;
  logic                  ref_moved, lost, lost_next, long_reached;

  assign ref_moved = ref_gray_sync != ref_gray_last;
  assign lost_next = !ref_moved && ref_quiet[LOST_EDGES-2];

  always_ff @(negedge clk_fb or negedge div_rst_n)
    if (!div_rst_n) begin
      ref_gray_meta <= '0;
      ref_gray_sync <= '0;
      ref_gray_last <= '0;
      ref_quiet     <= '0;
      lost          <= 1'b0;
      long_count    <= '0;
      long_reached  <= 1'b0;
    end else begin
      ref_gray_meta <= ref_gray;
      ref_gray_sync <= ref_gray_meta;
      ref_gray_last <= ref_gray_sync;
      ref_quiet     <= ref_moved ? '0 : {ref_quiet[LOST_EDGES-3:0], 1'b1};
      lost          <= lost_next;
      long_count    <= ref_moved ? '0 : {long_count[7:0], !(long_count[8] ^ long_count[4])};
      long_reached  <= !ref_moved && (long_reached || long_count == LONG_STATE);
    end

  // LOSS HANDSHAKE, clk_fb SIDE
  // The request stays up until the reference side acknowledges it, and a loss met while the
  // last acknowledge is still up waits as pending, so no loss is dropped.
  logic [1:0] loss_ack_sync, irq_enable_sync;
  logic       loss_ack, handshake_reset_n;
  logic       loss_pending, loss_request, loss_long, ref_alarm, irq_alarm;
  logic       lost_rise, request_start, pending_next, request_next, long_next, alarm_next;

  assign lost_rise     = lost_next && !lost;
  assign request_start = !loss_request && (loss_pending || lost_rise) && !loss_ack_sync[1];
  assign pending_next  = (loss_pending || lost_rise) && !request_start;
  assign request_next  = loss_request ? !loss_ack_sync[1] : request_start;
  assign long_next     = (loss_long && !(loss_request && !request_next)) || long_reached;
  assign alarm_next    = lost_next || loss_pending || (loss_request && !loss_ack_sync[1]);

  always_ff @(negedge clk_fb or negedge handshake_reset_n)
    if (!handshake_reset_n) begin
      loss_ack_sync   <= '0;
      irq_enable_sync <= '0;
      loss_pending    <= 1'b0;
      loss_request    <= 1'b0;
      loss_long       <= 1'b0;
      ref_alarm       <= 1'b0;
      irq_alarm       <= 1'b0;
    end else begin
      loss_ack_sync   <= {loss_ack_sync[0], loss_ack};
      irq_enable_sync <= {irq_enable_sync[0], irq_enable};
      loss_pending    <= pending_next;
      loss_request    <= request_next;
      loss_long       <= long_next;
      ref_alarm       <= alarm_next;
      irq_alarm       <= alarm_next && irq_enable_sync[1];
    end

  // LOSS HANDSHAKE, clk_ref SIDE
  // The acknowledge rises with irq_reference, so irq can't dip between the two halves.
  logic [1:0] request_sync, long_sync;
  logic       loss_taken, loss_new, loss_was_long;

  assign loss_new      = request_sync[1] && !loss_taken;
  assign loss_was_long = long_sync[1];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      request_sync <= '0;
      long_sync    <= '0;
      loss_taken   <= 1'b0;
      loss_ack     <= 1'b0;
    end else begin
      request_sync <= {request_sync[0], loss_request};
      long_sync    <= {long_sync[0], loss_long};
      loss_taken   <= request_sync[1];
      loss_ack     <= loss_taken;
    end

  // A clear of REF_LOST that software writes while the loss is still on its way to this side
  // (the bus runs again from the reference's first edge back) takes that loss, so one loss is
  // reported once. It stays up until the request is gone, after the alarm has fallen.
  logic clear_reference, loss_cleared;

  assign clear_reference = reg_write && reg_addr == ADDR_IRQ && reg_wdata[2];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      ctrl          <= '0;
      irq_flags     <= '0;
      irq_reference <= 1'b0;
      loss_cleared  <= 1'b0;
    end else begin
      if (reg_write && reg_addr == ADDR_CTRL) ctrl <= reg_wdata;

      // Write 1 to clear, and a new event wins over a clear in the same cycle, except a lost
      // reference, whose clear can only come after it.
      for (int i = 0; i < 3; i++) begin
        if (reg_write && reg_addr == ADDR_IRQ && reg_wdata[i]) irq_flags[i] <= 1'b0;
      end
      if (loss_event)    irq_flags[0] <= 1'b1;
      if (failure_event) irq_flags[1] <= 1'b1;
      if (loss_new && !loss_cleared && !clear_reference) irq_flags[2] <= 1'b1;

      if (clear_reference && !irq_flags[2])               loss_cleared <= 1'b1;
      else if (request_sync == 2'b00 && !loss_taken)     loss_cleared <= 1'b0;

      irq_reference <= irq_enable && (irq_flags != 3'b000);
    end

  // irq_reference, irq_alarm and loss_cleared are flops. loss_cleared falls only after the request,
  // and so irq_alarm, has fallen, and irq_alarm can rise again only with the reference stopped,
  // when loss_cleared can't move, so the AND never sees its inputs move apart and can't glitch.
  assign irq = irq_reference | (irq_alarm && !loss_cleared);

  // SEQUENCER STATE
  state_t     state, state_next;
  logic [8:0] timer, timer_next;            // cycles in the current step
  logic [1:0] window, window_next;          // search step
  logic [2:0] code, code_next;              // searched band code
  logic [7:0] count, count_next;            // fb edges in the current window
  logic [7:0] count_sum;                    // count including this cycle's edges
  logic [7:0] last_count, last_count_next;  // COUNT register
  logic [4:0] monitor, monitor_next;        // cycle within a closed-loop window
  logic       slow_before, slow_before_next;
  logic [1:0] cal_losses, cal_losses_next;  // losses in the calibration since its last window
  logic [1:0] select, select_next;          // preset select of the last calibration
  logic       direct, direct_next;          // close right after the preset, no search
  logic       cal_done, cal_done_next;
  logic       search_done, search_done_next;  // code holds a completed search
  logic       cal_failed, cal_failed_next;
  logic       locked, locked_next;
  logic [1:0] fb_seen, fb_seen_next;        // fb edges since the divider left reset, up to two
  logic [5:0] quiet, quiet_next;            // quiet cycles towards lock
  logic [1:0] wide_run, wide_run_next;      // wide flags in a row after lock
  logic [2:0] band_next, closed_band, trial_code, searched;
  logic [1:0] preset_next;
  logic       loss_next, failure_next;
  logic       blanked, quiet_cycle, count_phase, band_known, restart, search_start;
  logic [8:0] count_extended;

  assign closed_band    = override ? override_code : code;
  assign band_known     = override || search_done;
  assign trial_code     = code | (3'b100 >> window);
  assign count_extended = {1'b0, count} + {3'b000, fb_delta};
  assign count_sum      = count_extended[8] ? 8'hff : count_extended[7:0];
  assign blanked        = fb_seen != 2'd2;
  assign quiet_cycle    = !blanked && fb_delta == 6'd1 && !wide && !outside;

  always_comb begin
    state_next       = state;
    timer_next       = (timer == 9'h1ff) ? timer : timer + 9'd1;
    window_next      = window;
    code_next        = code;
    count_next       = count;
    last_count_next  = last_count;
    monitor_next     = monitor + 5'd1;
    slow_before_next = slow_before;
    select_next      = select;
    direct_next      = direct;
    cal_done_next    = cal_done;
    search_done_next = search_done;
    cal_failed_next  = cal_failed;
    locked_next      = locked;
    quiet_next       = 6'd0;
    wide_run_next    = 2'd0;
    cal_losses_next  = (state == OFF || state == STANDBY) ? 2'd0 : cal_losses;
    band_next        = band;
    preset_next      = vctrl_preset;
    loss_next        = 1'b0;
    failure_next     = 1'b0;
    count_phase      = 1'b0;
    restart          = 1'b0;
    search_start     = 1'b0;
    searched         = code;

    case (state)
      OFF: begin
        if (enable) begin
          state_next       = BIAS;
          if (standby) state_next = STANDBY;
          timer_next       = '0;
          direct_next      = 1'b0;
          cal_done_next    = 1'b0;
          search_done_next = 1'b0;
          cal_failed_next  = 1'b0;
        end
      end

      // After a completed calibration a standby shorter than the timer's 511 cycles closes on
      // the held vctrl, because the standby bench bounds its drift over 10 us (511 cycles at
      // 50 MHz). A longer one presets to the last calibration's level, starting with the bias.
      // An override cleared during standby leaves no band to close on unless a search had
      // completed, so the whole cold sequence runs then.
      STANDBY: begin
        if (!standby) begin
          timer_next  = '0;
          direct_next = cal_done && band_known;
          if (cal_done && band_known && timer != 9'h1ff) begin
            state_next = BIAS;
          end else if (cal_done && band_known) begin
            state_next  = PRESET;
            preset_next = select;
          end else begin
            state_next = BIAS;
          end
        end
      end

      BIAS: begin
        if (timer == BIAS_CYCLES - 9'd1 && direct && band_known) begin
          state_next    = CLOSE;
          timer_next    = '0;
          count_next    = '0;
          cal_done_next = 1'b1;
          band_next     = closed_band;
        end else if (timer == BIAS_CYCLES - 9'd1) begin
          search_start = 1'b1;
          band_next    = override ? override_code : 3'b100;
        end
      end

      PRESET: begin
        if (timer == PRESET_CYCLES - 9'd1) begin
          timer_next = '0;
          count_next = '0;
          if (override || (direct && search_done)) begin
            state_next    = CLOSE;
            cal_done_next = 1'b1;
            band_next     = closed_band;
          end else begin
            // The override may have been cleared during the preset, so the first trial band
            // is set here rather than trusted from the bias step.
            state_next       = SEARCH;
            direct_next      = 1'b0;
            code_next        = 3'd0;
            window_next      = 2'd0;
            search_done_next = 1'b0;
            band_next        = 3'b100;
          end
        end
      end

      // Both count the fb edges after the settling cycles. The recount waits the preset's whole
      // time, because its preset swings from the middle to a window edge.
      SEARCH, RECOUNT: begin
        count_phase = (state == SEARCH) ? timer >= SETTLE_CYCLES : timer >= PRESET_CYCLES;
        count_next  = count_phase ? count_sum : 8'd0;

        if (count_phase && timer == (state == SEARCH ? SETTLE_CYCLES : PRESET_CYCLES)
                                    + COUNT_CYCLES - 9'd1) begin
          last_count_next = count_sum;
          timer_next      = '0;
          count_next      = '0;
          cal_losses_next = '0;

          if (state == SEARCH && window != 2'd3) begin
            // A higher code loads the ring more, so a trial bit stays while the ring still reaches the target.
            searched    = (count_sum >= TARGET_COUNT) ? trial_code : code;
            code_next   = searched;
            window_next = window + 2'd1;
            band_next   = (window == 2'd2) ? searched : searched | (3'b100 >> (window + 2'd1));
          end else if (state == SEARCH && code == 3'd0 && count_sum < TARGET_COUNT) begin
            state_next  = RECOUNT;
            preset_next = PRESET_FAST;
          end else if (state == SEARCH && code == 3'd7 && count_sum > TARGET_COUNT) begin
            state_next  = RECOUNT;
            preset_next = PRESET_SLOW;
          end else if (state == RECOUNT && ((code == 3'd0 && count_sum < TARGET_COUNT)
                                         || (code == 3'd7 && count_sum > TARGET_COUNT))) begin
            state_next      = FAILED;
            cal_failed_next = 1'b1;
            failure_next    = 1'b1;
            preset_next     = PRESET_OFF;
          end else if (state == RECOUNT && code == 3'd7) begin
            // Band 7 closes from the middle, where the ring runs faster than the target. From the
            // slow edge it would start far too slow, which reads as lost divider edges.
            state_next       = PRESET;
            preset_next      = PRESET_MIDDLE;
            select_next      = PRESET_MIDDLE;
            direct_next      = 1'b1;
            search_done_next = 1'b1;
          end else begin
            state_next       = CLOSE;
            select_next      = preset_next;
            cal_done_next    = 1'b1;
            search_done_next = 1'b1;
            band_next        = closed_band;
          end
        end
      end

      // One cycle with the divider in reset, so that it restarts in step with the reference.
      CLOSE: begin
        state_next       = LOCKING;
        timer_next       = '0;
        count_next       = '0;
        monitor_next     = '0;
        slow_before_next = 1'b0;
        preset_next      = PRESET_OFF;
        locked_next      = 1'b0;
      end

      LOCKING, LOCKED: begin
        count_next = (monitor == 5'd31) ? 8'd0 : count_sum;
        if (state == LOCKING) quiet_next = quiet_cycle ? quiet + 6'd1 : 6'd0;
        if (state == LOCKED) wide_run_next = wide ? ((wide_run == WIDE_LIMIT) ? wide_run : wide_run + 2'd1) : 2'd0;

        if (monitor == 5'd31) begin
          last_count_next  = count_sum;
          slow_before_next = count_sum < SLOW_COUNT;
        end

        // An override cleared before any search leaves code at zero, a band that was never
        // searched, so the search runs from the preset. The loop also always closes with the ring
        // at or above the target, so feedback this slow means lost divider edges and the search
        // runs again. An override band is left to the lock time-out instead, because a new
        // search would only return to it.
        restart = !band_known || (closed_band == band && monitor == 5'd31 && count_sum < SLOW_COUNT
                                  && slow_before && !override);

        if (restart) begin
          search_start     = 1'b1;
          locked_next      = 1'b0;
          slow_before_next = 1'b0;
          band_next        = 3'b100;
        end else if (closed_band != band) begin
          // A new override code: no loss of lock, because it was asked for.
          state_next  = LOCKING;
          band_next   = closed_band;
          timer_next  = '0;
          quiet_next  = '0;
          locked_next = 1'b0;
        end else if (state == LOCKING) begin
          if (quiet_cycle && quiet == QUIET_CYCLES - 6'd1) begin
            state_next  = LOCKED;
            locked_next = 1'b1;
          end else if (timer == LOCK_TIMEOUT - 9'd1) begin
            state_next      = FAILED;
            cal_done_next   = 1'b0;
            cal_failed_next = 1'b1;
            failure_next    = 1'b1;
          end
        end else if (fb_delta != 6'd1 || (wide && wide_run == WIDE_LIMIT)) begin
          state_next  = LOCKING;
          timer_next  = '0;
          locked_next = 1'b0;
          loss_next   = 1'b1;
        end
      end

      FAILED: ;

      default: state_next = OFF;
    endcase

    // REFERENCE BACK AFTER A LOSS
    // The feedback count shows the stopped stretch from the next cycle on, so the step is left
    // now and its decisions in this cycle are dropped. A short loss closes on the held vctrl. A
    // long one, or one before the band is known, runs the preset and the search.
    if (loss_new) begin
      locked_next     = 1'b0;
      loss_next       = 1'b0;
      failure_next    = 1'b0;
      cal_failed_next = cal_failed;
      case (state)
        // A reference below the range gives fb more than nine edges a cycle and reads as lost
        // early in every window, so the search would restart for ever. A calibration that loses
        // the reference four times without finishing a window fails instead.
        PRESET, SEARCH, RECOUNT: begin
          if (cal_losses == LOSS_LIMIT) begin
            state_next      = FAILED;
            cal_done_next   = 1'b0;
            cal_failed_next = 1'b1;
            failure_next    = 1'b1;
          end else begin
            search_start    = 1'b1;
            band_next       = 3'b100;
            cal_losses_next = cal_losses + 2'd1;
          end
        end
        CLOSE, LOCKING, LOCKED: begin
          cal_done_next = cal_done;
          if (loss_was_long || !band_known) begin
            search_start = 1'b1;
            band_next    = 3'b100;
          end else begin
            state_next  = CLOSE;
            timer_next  = '0;
            count_next  = '0;
            band_next   = closed_band;
            preset_next = PRESET_OFF;
          end
        end
        default: ;
      endcase
    end

    // SEARCH FROM THE MIDDLE PRESET
    if (search_start) begin
      state_next       = PRESET;
      timer_next       = '0;
      preset_next      = PRESET_MIDDLE;
      select_next      = PRESET_MIDDLE;
      direct_next      = 1'b0;
      code_next        = 3'd0;
      window_next      = 2'd0;
      cal_done_next    = 1'b0;
      search_done_next = 1'b0;
    end

    // Enable and standby override every step.
    if (!enable && state != OFF) begin
      state_next    = OFF;
      locked_next   = 1'b0;
      cal_done_next = 1'b0;
      preset_next   = PRESET_OFF;
      loss_next     = 1'b0;
      failure_next  = 1'b0;
    end else if (enable && standby && state != OFF && state != STANDBY && state != FAILED) begin
      state_next   = STANDBY;
      timer_next   = '0;
      locked_next  = 1'b0;
      preset_next  = PRESET_OFF;
      band_next    = band;
      loss_next    = 1'b0;
      failure_next = 1'b0;
      if (state == SEARCH || state == RECOUNT || (state == PRESET && !direct)) cal_done_next = 1'b0;
    end

    if (state_next == STANDBY || state_next == OFF || state_next == FAILED) preset_next = PRESET_OFF;
  end

  // FB EDGES SINCE THE DIVIDER LEFT RESET
  logic [5:0] fb_seen_sum;

  assign fb_seen_sum  = {4'd0, fb_seen} + fb_delta;
  assign fb_seen_next = !div_rst_n ? 2'd0 : (fb_seen_sum >= 6'd2) ? 2'd2 : fb_seen_sum[1:0];

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state         <= OFF;
      timer         <= '0;
      window        <= '0;
      code          <= '0;
      count         <= '0;
      last_count    <= '0;
      monitor       <= '0;
      slow_before   <= 1'b0;
      select        <= PRESET_MIDDLE;
      direct        <= 1'b0;
      cal_done      <= 1'b0;
      search_done   <= 1'b0;
      cal_failed    <= 1'b0;
      locked        <= 1'b0;
      fb_seen       <= '0;
      quiet         <= '0;
      wide_run      <= '0;
      cal_losses    <= '0;
      loss_event    <= 1'b0;
      failure_event <= 1'b0;
    end else begin
      state         <= state_next;
      timer         <= timer_next;
      window        <= window_next;
      code          <= code_next;
      count         <= count_next;
      last_count    <= last_count_next;
      monitor       <= monitor_next;
      slow_before   <= slow_before_next;
      select        <= select_next;
      direct        <= direct_next;
      cal_done      <= cal_done_next;
      search_done   <= search_done_next;
      cal_failed    <= cal_failed_next;
      locked        <= locked_next;
      fb_seen       <= fb_seen_next;
      quiet         <= quiet_next;
      wide_run      <= wide_run_next;
      cal_losses    <= cal_losses_next;
      loss_event    <= loss_next;
      failure_event <= failure_next;
    end

  // OUTPUTS
  // Every output comes from a flop decoded from the next state, or from an OR of flops.
  logic pump_armed, standby_hold, divider_next;

  assign divider_next = state_next == SEARCH || state_next == RECOUNT
                     || state_next == LOCKING || state_next == LOCKED;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      pd           <= 1'b1;
      vctrl_preset <= PRESET_OFF;
      pump_armed   <= 1'b0;
      standby_hold <= 1'b0;
      div_rst_n    <= 1'b0;
      band         <= '0;
    end else begin
      pd           <= state_next == OFF || state_next == STANDBY || state_next == FAILED;
      vctrl_preset <= preset_next;
      pump_armed   <= state_next == LOCKING || state_next == LOCKED;
      standby_hold <= state_next == STANDBY;
      div_rst_n    <= divider_next;
      band         <= band_next;
    end

  // Once the loss is acknowledged, the reference side clears the feedback side's flags itself
  // while the divider is held, because clk_fb is stopped then and would leave them standing. It
  // follows the acknowledge by a cycle, so irq_reference is up first, and it is released no later
  // than the divider.
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) handshake_reset_n <= 1'b0;
    else          handshake_reset_n <= divider_next || !loss_ack;

  // An OR of two flops, so no decode can glitch it. C1 keeps vctrl while the reference is lost.
  assign pump_hold = standby_hold | ref_alarm;

  // The PFD leaves reset on a falling reference edge, half a cycle after the divider, so that
  // its first decision pairs a whole reference edge with the divider's first edge.
  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) pump_enable <= 1'b0;
    else          pump_enable <= pump_armed;

  // READ DATA
  logic [1:0] state_code;

  always_comb begin
    case (state)
      OFF, FAILED:      state_code = 2'd0;
      LOCKING, LOCKED:  state_code = 2'd2;
      STANDBY:          state_code = 2'd3;
      default:          state_code = 2'd1;
    endcase

    case (reg_addr)
      ADDR_CTRL:   reg_rdata = ctrl;
      ADDR_STATUS: reg_rdata = {state_code, band, cal_failed, cal_done, locked && !ref_alarm};
      ADDR_IRQ:    reg_rdata = {5'd0, irq_flags | {ref_alarm && !loss_cleared, 2'b00}};
      ADDR_COUNT:  reg_rdata = last_count;
      default:     reg_rdata = '0;
    endcase
  end

endmodule
