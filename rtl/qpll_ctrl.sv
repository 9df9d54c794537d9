// qpll calibration and lock controller

module qpll_ctrl #(
  parameter int BIAS_FAST_CYCLES   = 150,
  parameter int BIAS_SETTLE_CYCLES = 300,
  parameter int SETTLE_CYCLES      = 16,
  parameter int WINDOW_CYCLES      = 256,
  parameter int CAL_TRIM           = 3,
  parameter int DELTA_MIN          = 47,
  parameter int EDGE_MARGIN        = 20,
  parameter int LOCK_TOLERANCE     = 1,
  parameter int LOSS_TOLERANCE     = 4,
  parameter int LOCK_WINDOWS       = 2,
  parameter int TIMEOUT_WINDOWS    = 8,
  parameter int RETRY_LIMIT        = 3,
  parameter int SEARCH_REPEATS     = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_wr,
  input  logic        reg_rd,
  output logic [15:0] reg_rdata,
  output logic [3:0]  band,
  output logic [4:0]  ptrim,
  output logic        pump_en,
  output logic        int_preset,
  output logic        cal_up,
  output logic        cal_dn,
  output logic        div_rst,
  output logic        pd,
  output logic        fast_start,
  output logic        mon_en,
  output logic        mon_clr,
  input  logic [6:0]  mon_cnt,
  input  logic        vint_low,
  input  logic        vint_high,
  output logic        locked,
  output logic        cal_error
);

  // Register map
  localparam logic [3:0] ADDR_CONTROL         = 4'd0;
  localparam logic [3:0] ADDR_MANUAL_BAND     = 4'd1;
  localparam logic [3:0] ADDR_MANUAL_TRIM     = 4'd2;
  localparam logic [3:0] ADDR_COUNT_TARGET    = 4'd3;
  localparam logic [3:0] ADDR_GAIN_TARGET     = 4'd4;
  localparam logic [3:0] ADDR_SELFTEST_LOW    = 4'd5;
  localparam logic [3:0] ADDR_STATUS          = 4'd6;
  localparam logic [3:0] ADDR_BAND            = 4'd7;
  localparam logic [3:0] ADDR_TRIM            = 4'd8;
  localparam logic [3:0] ADDR_COUNT           = 4'd9;
  localparam logic [3:0] ADDR_DELTA           = 4'd10;
  localparam logic [3:0] ADDR_SELFTEST_COUNT  = 4'd11;
  localparam logic [3:0] ADDR_RETRIES         = 4'd12;
  localparam logic [3:0] ADDR_SELFTEST_HIGH   = 4'd13;

  localparam int CONTROL_ENABLE      = 0;
  localparam int CONTROL_START       = 1;
  localparam int CONTROL_AUTO_RECAL  = 2;
  localparam int CONTROL_MANUAL_BAND = 3;
  localparam int CONTROL_MANUAL_TRIM = 4;
  localparam int CONTROL_SELFTEST    = 5;

  // Calibration failure causes
  localparam logic [2:0] CAUSE_NONE         = 3'd0;
  localparam logic [2:0] CAUSE_GAIN_SIGN    = 3'd1;
  localparam logic [2:0] CAUSE_GAIN_LOW     = 3'd2;
  localparam logic [2:0] CAUSE_BAND_RANGE   = 3'd3;
  localparam logic [2:0] CAUSE_LOCK_TIMEOUT = 3'd4;
  localparam logic [2:0] CAUSE_SEARCH       = 3'd5;

  localparam int TIMER_WIDTH   = $clog2((BIAS_FAST_CYCLES > BIAS_SETTLE_CYCLES ?
                                         BIAS_FAST_CYCLES : BIAS_SETTLE_CYCLES) + 1);
  localparam int TIMEOUT_WIDTH = $clog2(TIMEOUT_WINDOWS + 1);
  localparam int RETRY_WIDTH   = $clog2(RETRY_LIMIT + 1);
  localparam int REPEAT_WIDTH  = $clog2(SEARCH_REPEATS + 1);

  typedef enum logic [3:0] {
    IDLE        = 4'd0,
    BIAS_FAST   = 4'd1,
    BIAS_SETTLE = 4'd2,
    SEARCH      = 4'd3,
    GAIN        = 4'd4,
    CHECK       = 4'd5,
    INTERPOLATE = 4'd6,
    LIMIT       = 4'd7,
    DIVIDE      = 4'd8,
    RELEASE     = 4'd9,
    TRACK       = 4'd10,
    FAIL        = 4'd11
  } state_e;

  logic rst_sync_n;

  // Release the reset through a synchroniser
  qpll_sync #(
    .WIDTH(1),
    .RESET_VALUE(1'b0)
  ) u_reset_sync (
    .clk,
    .rst_n,
    .d(1'b1),
    .q(rst_sync_n)
  );

  logic vint_low_sync, vint_high_sync, vint_out;

  // Synchronise the window comparator
  qpll_sync #(
    .WIDTH(2),
    .RESET_VALUE(2'b00)
  ) u_vint_sync (
    .clk,
    .rst_n(rst_sync_n),
    .d({vint_high, vint_low}),
    .q({vint_high_sync, vint_low_sync})
  );

  assign vint_out = vint_low_sync | vint_high_sync;

  logic        window_start, window_abort, window_busy, window_done;
  logic [13:0] window_count;

  qpll_monitor #(
    .SETTLE_CYCLES(SETTLE_CYCLES),
    .WINDOW_CYCLES(WINDOW_CYCLES)
  ) u_monitor (
    .clk,
    .rst_n(rst_sync_n),
    .start(window_start),
    .abort(window_abort),
    .mon_cnt,
    .mon_en,
    .mon_clr,
    .busy(window_busy),
    .done(window_done),
    .count(window_count)
  );

  logic        divide_start, divide_abort, divide_done;
  logic [15:0] divide_a, divide_c;
  logic [14:0] divide_b;
  logic [31:0] quotient;

  qpll_muldiv #(
    .A_WIDTH(16),
    .B_WIDTH(15),
    .C_WIDTH(16)
  ) u_muldiv (
    .clk,
    .rst_n(rst_sync_n),
    .start(divide_start),
    .abort(divide_abort),
    .a(divide_a),
    .b(divide_b),
    .c(divide_c),
    .busy(),
    .done(divide_done),
    .quotient
  );

  // Configuration registers
  logic        enable_q, enable_d;
  logic        auto_recal_q, auto_recal_d;
  logic        manual_band_en_q, manual_band_en_d;
  logic        manual_trim_en_q, manual_trim_en_d;
  logic [3:0]  manual_band_q, manual_band_d;
  logic [4:0]  manual_trim_q, manual_trim_d;
  logic [13:0] count_target_q, count_target_d;
  logic [15:0] gain_target_q, gain_target_d;
  logic [13:0] selftest_low_q, selftest_low_d;
  logic [13:0] selftest_high_q, selftest_high_d;
  logic        start_request, selftest_request;

  // Sequencer state
  state_e                 state_q, state_d;
  logic [TIMER_WIDTH-1:0] timer_q, timer_d;
  logic [3:0]             band_q, band_d;
  logic [4:0]             trim_q, trim_d;
  logic [3:0]             step_q, step_d;
  logic [3:0]             search_band_q, search_band_d;
  logic                   has_neighbour_q, has_neighbour_d;
  logic                   on_neighbour_q, on_neighbour_d;
  logic                   pumping_down_q, pumping_down_d;
  logic [13:0]            up_count_q, up_count_d;
  logic [1:0][14:0]       sum_q, sum_d;
  logic [1:0][14:0]       delta_q, delta_d;
  logic [15:0]            delta_final_q, delta_final_d;
  logic [3:0]             lock_band_q, lock_band_d;
  logic [4:0]             trim_choice_q, trim_choice_d;
  logic [13:0]            below_count_q, below_count_d;
  logic [13:0]            above_count_q, above_count_d;
  logic                   below_seen_q, below_seen_d;
  logic                   above_seen_q, above_seen_d;

  // Retries
  logic [TIMEOUT_WIDTH-1:0] release_windows_q, release_windows_d;
  logic                     acquired_q, acquired_d;
  logic [RETRY_WIDTH-1:0]   retries_q, retries_d;
  logic [REPEAT_WIDTH-1:0]  repeats_q, repeats_d;

  // Status
  logic        locked_q, locked_d;
  logic        cal_error_q, cal_error_d;
  logic [2:0]  cause_q, cause_d;
  logic        clamped_q, clamped_d;
  logic        lost_count_q, lost_count_d;
  logic        lost_vint_q, lost_vint_d;
  logic [1:0]  good_q, good_d;
  logic        vint_seen_q, vint_seen_d;
  logic [13:0] last_count_q, last_count_d;
  logic        selftest_pending_q, selftest_pending_d;
  logic        selftest_active_q, selftest_active_d;
  logic        selftest_done_q, selftest_done_d;
  logic        selftest_pass_q, selftest_pass_d;
  logic [13:0] selftest_count_q, selftest_count_d;

  // Registered outputs
  logic        pd_q, fast_start_q, pump_en_q, int_preset_q, div_rst_q, cal_up_q, cal_dn_q;
  logic [15:0] reg_rdata_q, reg_rdata_d;

  // Decode register writes; a reserved value leaves the register as it was
  always_comb begin
    enable_d          = enable_q;
    auto_recal_d      = auto_recal_q;
    manual_band_en_d  = manual_band_en_q;
    manual_trim_en_d  = manual_trim_en_q;
    manual_band_d     = manual_band_q;
    manual_trim_d     = manual_trim_q;
    count_target_d    = count_target_q;
    gain_target_d     = gain_target_q;
    selftest_low_d    = selftest_low_q;
    selftest_high_d   = selftest_high_q;
    start_request     = 1'b0;
    selftest_request  = 1'b0;

    if (reg_wr) begin
      unique case (reg_addr)
        ADDR_CONTROL: begin
          if (reg_wdata[15:6] == '0) begin
            enable_d         = reg_wdata[CONTROL_ENABLE];
            auto_recal_d     = reg_wdata[CONTROL_AUTO_RECAL];
            manual_band_en_d = reg_wdata[CONTROL_MANUAL_BAND];
            manual_trim_en_d = reg_wdata[CONTROL_MANUAL_TRIM];
            start_request    = reg_wdata[CONTROL_START] & reg_wdata[CONTROL_ENABLE];
            selftest_request = reg_wdata[CONTROL_SELFTEST];
          end
        end
        ADDR_MANUAL_BAND: begin
          if (reg_wdata[15:4] == '0) manual_band_d = reg_wdata[3:0];
        end
        ADDR_MANUAL_TRIM: begin
          if (reg_wdata[15:5] == '0 && reg_wdata[4:0] != '0) manual_trim_d = reg_wdata[4:0];
        end
        ADDR_COUNT_TARGET: begin
          if (reg_wdata[15:14] == '0 && reg_wdata[13:0] != '0) count_target_d = reg_wdata[13:0];
        end
        ADDR_GAIN_TARGET: begin
          if (reg_wdata != '0) gain_target_d = reg_wdata;
        end
        ADDR_SELFTEST_LOW: begin
          if (reg_wdata[15:14] == '0) selftest_low_d = reg_wdata[13:0];
        end
        ADDR_SELFTEST_HIGH: begin
          if (reg_wdata[15:14] == '0) selftest_high_d = reg_wdata[13:0];
        end
        default: ;
      endcase
    end
  end

  // Window count against the target
  logic signed [14:0] count_error;
  logic        [13:0] count_distance;
  logic               count_near, count_far;

  assign count_error    = $signed({1'b0, window_count}) - $signed({1'b0, count_target_q});
  assign count_distance = count_error < 0 ? 14'(-count_error) : 14'(count_error);
  assign count_near     = count_distance <= 14'(LOCK_TOLERANCE);
  assign count_far      = count_distance >= 14'(LOSS_TOLERANCE);

  // Centre counts are sums of the up and down counts, so they are compared with twice the target
  logic [15:0]        target_twice;
  logic [15:0]        sum_search, sum_neighbour, error_search, error_neighbour;
  logic               neighbour_nearer, gain_not_positive, out_of_range;
  logic signed [14:0] delta_search, delta_neighbour;

  assign target_twice     = {1'b0, count_target_q, 1'b0};
  assign sum_search       = {1'b0, sum_q[0]};
  assign sum_neighbour    = {1'b0, sum_q[1]};
  assign delta_search     = $signed(delta_q[0]);
  assign delta_neighbour  = $signed(delta_q[1]);
  assign error_search     = sum_search > target_twice ? sum_search - target_twice : target_twice - sum_search;
  assign error_neighbour  = sum_neighbour > target_twice ? sum_neighbour - target_twice
                                                         : target_twice - sum_neighbour;
  assign neighbour_nearer = has_neighbour_q && error_neighbour < error_search;
  assign gain_not_positive = delta_search <= 0 || (has_neighbour_q && delta_neighbour <= 0);
  assign out_of_range     = (search_band_q == 4'd0 && sum_search > target_twice + 16'(2 * EDGE_MARGIN)) ||
                            (search_band_q == 4'd15 && sum_search + 16'(2 * EDGE_MARGIN) < target_twice);

  // Interpolate the gain to the target between the lower and the higher centre
  logic               neighbour_lower;
  logic [15:0]        sum_low, sum_high, target_clamped;
  logic signed [15:0] delta_low, delta_high, delta_span;

  assign neighbour_lower = sum_neighbour < sum_search;
  assign sum_low         = neighbour_lower ? sum_neighbour : sum_search;
  assign sum_high        = neighbour_lower ? sum_search : sum_neighbour;
  assign delta_low       = neighbour_lower ? 16'(delta_neighbour) : 16'(delta_search);
  assign delta_high      = neighbour_lower ? 16'(delta_search) : 16'(delta_neighbour);
  assign delta_span      = delta_high - delta_low;
  assign target_clamped  = target_twice < sum_low  ? sum_low :
                           target_twice > sum_high ? sum_high : target_twice;

  // Clear the trial bit when the count is above the target
  logic       search_above;
  logic [3:0] search_kept;

  assign search_above = count_error > 0;
  assign search_kept  = search_above ? band_q & ~step_q : band_q;

  // A kept band lies above every band kept before it and a cleared band below every band cleared before it,
  // so each count needs comparing with the last kept and the last cleared count only
  logic search_falls;

  assign search_falls = search_above ? above_seen_q && window_count >= above_count_q
                                     : below_seen_q && window_count <= below_count_q;

  // The centre of each measured band must match the count the search took in that band
  logic [14:0] pair_sum, pair_twice;
  logic [15:0] pair_distance;
  logic        pair_seen, pair_misread;

  assign pair_sum      = 15'(up_count_q) + 15'(window_count);
  assign pair_twice    = on_neighbour_q ? {above_count_q, 1'b0} : {below_count_q, 1'b0};
  assign pair_seen     = on_neighbour_q ? above_seen_q : below_seen_q;
  assign pair_distance = pair_sum > pair_twice ? 16'(pair_sum - pair_twice) : 16'(pair_twice - pair_sum);
  assign pair_misread  = (pair_seen && pair_distance > 16'(2 * EDGE_MARGIN)) ||
                         (on_neighbour_q && pair_sum <= sum_q[0]);

  logic       recalibrate, begin_calibration;
  logic       enter_search, search_rejected, retry;
  logic [2:0] retry_cause;

  always_comb begin
    state_d            = state_q;
    timer_d            = timer_q + 1'b1;
    band_d             = band_q;
    trim_d             = trim_q;
    step_d             = step_q;
    search_band_d      = search_band_q;
    has_neighbour_d    = has_neighbour_q;
    on_neighbour_d     = on_neighbour_q;
    pumping_down_d     = pumping_down_q;
    up_count_d         = up_count_q;
    sum_d              = sum_q;
    delta_d            = delta_q;
    delta_final_d      = delta_final_q;
    lock_band_d        = lock_band_q;
    trim_choice_d      = trim_choice_q;
    below_count_d      = below_count_q;
    above_count_d      = above_count_q;
    below_seen_d       = below_seen_q;
    above_seen_d       = above_seen_q;
    release_windows_d  = release_windows_q;
    acquired_d         = acquired_q;
    retries_d          = retries_q;
    repeats_d          = repeats_q;
    locked_d           = locked_q;
    cal_error_d        = cal_error_q;
    cause_d            = cause_q;
    clamped_d          = clamped_q;
    lost_count_d       = lost_count_q;
    lost_vint_d        = lost_vint_q;
    good_d             = good_q;
    last_count_d       = window_done ? window_count : last_count_q;
    selftest_pending_d = selftest_pending_q;
    selftest_active_d  = selftest_active_q;
    selftest_done_d    = selftest_done_q;
    selftest_pass_d    = selftest_pass_q;
    selftest_count_d   = selftest_count_q;
    window_start       = 1'b0;
    window_abort       = 1'b0;
    divide_start       = 1'b0;
    divide_abort       = 1'b0;
    divide_a           = 16'(unsigned'(delta_span < 0 ? -delta_span : delta_span));
    divide_b           = 15'(target_clamped - sum_low);
    divide_c           = sum_high - sum_low;
    enter_search       = 1'b0;
    search_rejected    = 1'b0;
    retry              = 1'b0;
    retry_cause        = CAUSE_NONE;

    unique case (state_q)
      IDLE: ;

      BIAS_FAST: begin
        if (timer_q == TIMER_WIDTH'(BIAS_FAST_CYCLES - 1)) begin
          state_d = BIAS_SETTLE;
          timer_d = '0;
        end
      end

      BIAS_SETTLE: begin
        if (timer_q == TIMER_WIDTH'(BIAS_SETTLE_CYCLES - 1)) enter_search = 1'b1;
      end

      SEARCH: begin
        if (window_done) begin
          window_start = 1'b1;
          if (search_above) begin
            above_count_d = window_count;
            above_seen_d  = 1'b1;
          end else begin
            below_count_d = window_count;
            below_seen_d  = 1'b1;
          end

          if (search_falls) begin
            search_rejected = 1'b1;
          end else if (step_q[0]) begin
            band_d          = search_kept;
            search_band_d   = search_kept;
            has_neighbour_d = search_kept != 4'd15;
            on_neighbour_d  = 1'b0;
            pumping_down_d  = 1'b0;
            state_d         = GAIN;
          end else begin
            band_d = search_kept | (step_q >> 1);
            step_d = step_q >> 1;
          end
        end
      end

      // Force the proportional pump up, then down, in the search band and then its neighbour
      GAIN: begin
        if (window_done) begin
          if (!pumping_down_q) begin
            up_count_d     = window_count;
            pumping_down_d = 1'b1;
            window_start   = 1'b1;
          end else begin
            sum_d[on_neighbour_q]   = pair_sum;
            delta_d[on_neighbour_q] = 15'($signed({1'b0, up_count_q}) - $signed({1'b0, window_count}));
            if (pair_misread) begin
              search_rejected = 1'b1;
            end else if (!on_neighbour_q && has_neighbour_q) begin
              band_d         = search_band_q + 4'd1;
              on_neighbour_d = 1'b1;
              pumping_down_d = 1'b0;
              window_start   = 1'b1;
            end else begin
              state_d = CHECK;
            end
          end
        end
      end

      CHECK: begin
        lock_band_d = neighbour_nearer ? search_band_q + 4'd1 : search_band_q;
        if (!manual_trim_en_q && gain_not_positive) begin
          retry       = 1'b1;
          retry_cause = CAUSE_GAIN_SIGN;
        end else if (!manual_band_en_q && out_of_range) begin
          cause_d     = CAUSE_BAND_RANGE;
          cal_error_d = 1'b1;
          state_d     = FAIL;
        end else if (manual_trim_en_q) begin
          trim_choice_d = manual_trim_q;
          state_d       = RELEASE;
        end else if (has_neighbour_q && sum_neighbour != sum_search) begin
          divide_start = 1'b1;
          state_d      = INTERPOLATE;
        end else begin
          delta_final_d = 16'(delta_search);
          state_d       = LIMIT;
        end
      end

      INTERPOLATE: begin
        if (divide_done) begin
          delta_final_d = delta_span < 0 ? delta_low - signed'(quotient[15:0])
                                         : delta_low + signed'(quotient[15:0]);
          state_d       = LIMIT;
        end
      end

      // Reject a small gain before dividing by it
      LIMIT: begin
        if ($signed(delta_final_q) < DELTA_MIN) begin
          retry       = 1'b1;
          retry_cause = CAUSE_GAIN_LOW;
        end else begin
          divide_a     = gain_target_q;
          divide_b     = 15'd1;
          divide_c     = delta_final_q;
          divide_start = 1'b1;
          state_d      = DIVIDE;
        end
      end

      // Round the trim and clamp it to 1..31
      DIVIDE: begin
        if (divide_done) begin
          if (quotient == '0) begin
            trim_choice_d = 5'd1;
            clamped_d     = 1'b1;
          end else if (quotient > 32'd31) begin
            trim_choice_d = 5'd31;
            clamped_d     = 1'b1;
          end else begin
            trim_choice_d = quotient[4:0];
          end
          state_d = RELEASE;
        end
      end

      RELEASE: begin
        band_d            = lock_band_q;
        trim_d            = trim_choice_q;
        good_d            = '0;
        release_windows_d = '0;
        acquired_d        = 1'b0;
        window_start      = 1'b1;
        state_d           = TRACK;
      end

      TRACK: begin
        if (window_done) begin
          window_start = 1'b1;

          // Report the self-test window
          if (selftest_active_q) begin
            selftest_active_d = 1'b0;
            selftest_done_d   = 1'b1;
            selftest_count_d  = window_count;
            selftest_pass_d   = window_count >= selftest_low_q && window_count <= selftest_high_q;
          end

          // Declare lock after enough good windows in a row
          if (locked_q) begin
            if (count_far) begin
              locked_d     = 1'b0;
              lost_count_d = 1'b1;
              good_d       = '0;
            end
          end else if (count_near && !vint_seen_q) begin
            if (good_q == 2'(LOCK_WINDOWS - 1)) locked_d = 1'b1;
            else good_d = good_q + 1'b1;
          end else begin
            good_d = '0;
          end

          // Take the window after a lock declaration or a request as the self-test
          if (selftest_pending_q || (locked_d && !locked_q)) begin
            selftest_pending_d = 1'b0;
            selftest_active_d  = 1'b1;
            selftest_done_d    = 1'b0;
            selftest_pass_d    = 1'b0;
          end

          // Recalibrate when no lock follows the release within the timeout
          if (!acquired_q) begin
            if (locked_d) begin
              acquired_d = 1'b1;
            end else if (release_windows_q == TIMEOUT_WIDTH'(TIMEOUT_WINDOWS - 1)) begin
              retry       = 1'b1;
              retry_cause = CAUSE_LOCK_TIMEOUT;
            end else begin
              release_windows_d = release_windows_q + 1'b1;
            end
          end
        end

        // Drop lock as soon as vint leaves its window
        if (locked_q && vint_out) begin
          locked_d    = 1'b0;
          lost_vint_d = 1'b1;
          good_d      = '0;
        end
      end

      FAIL: ;

      default: state_d = IDLE;
    endcase

    // Repeat a search whose counts disagree, a bounded number of times
    if (search_rejected) begin
      if (repeats_q == REPEAT_WIDTH'(SEARCH_REPEATS)) begin
        cause_d     = CAUSE_SEARCH;
        cal_error_d = 1'b1;
        state_d     = FAIL;
      end else begin
        repeats_d    = repeats_q + 1'b1;
        enter_search = 1'b1;
      end
    end

    // Recalibrate after a lock timeout or a failed gain check, a bounded number of times
    if (retry) begin
      if (retries_q == RETRY_WIDTH'(RETRY_LIMIT)) begin
        cause_d     = retry_cause;
        cal_error_d = 1'b1;
        state_d     = FAIL;
      end else begin
        retries_d    = retries_q + 1'b1;
        enter_search = 1'b1;
      end
    end

    // Begin the measurement with the search, or with the manual band's gain or release
    if (enter_search) begin
      timer_d       = '0;
      trim_d        = 5'(CAL_TRIM);
      good_d        = '0;
      clamped_d     = 1'b0;
      delta_final_d = '0;
      below_seen_d  = 1'b0;
      above_seen_d  = 1'b0;
      window_start  = 1'b0;
      if (manual_band_en_q) begin
        band_d          = manual_band_q;
        search_band_d   = manual_band_q;
        lock_band_d     = manual_band_q;
        has_neighbour_d = 1'b0;
        if (manual_trim_en_q) begin
          trim_choice_d = manual_trim_q;
          state_d       = RELEASE;
        end else begin
          on_neighbour_d = 1'b0;
          pumping_down_d = 1'b0;
          window_start   = 1'b1;
          state_d        = GAIN;
        end
      end else begin
        band_d       = 4'b1000;
        step_d       = 4'b1000;
        window_start = 1'b1;
        state_d      = SEARCH;
      end
    end

    // Stop the monitor on a failure
    if (state_d == FAIL) begin
      window_start = 1'b0;
      window_abort = 1'b1;
    end

    // Restart the self-test on request; outside track the self-test after the next lock answers it
    if (selftest_request) begin
      selftest_pending_d = state_q == TRACK;
      selftest_active_d  = 1'b0;
      selftest_done_d    = 1'b0;
      selftest_pass_d    = 1'b0;
    end

    // Drop a self-test whose window will not run
    if (enter_search || state_d == FAIL) begin
      selftest_pending_d = 1'b0;
      selftest_active_d  = 1'b0;
    end

    // Start over on request, on enable or after a loss of lock with auto recalibration
    recalibrate       = state_q == TRACK && locked_q && !locked_d && auto_recal_q;
    begin_calibration = (state_q == IDLE && enable_d) || start_request || recalibrate;
    if (begin_calibration) begin
      state_d            = BIAS_FAST;
      timer_d            = '0;
      trim_d             = 5'(CAL_TRIM);
      locked_d           = 1'b0;
      cal_error_d        = 1'b0;
      cause_d            = CAUSE_NONE;
      clamped_d          = 1'b0;
      delta_final_d      = '0;
      good_d             = '0;
      retries_d          = '0;
      repeats_d          = '0;
      window_start       = 1'b0;
      window_abort       = 1'b1;
      divide_start       = 1'b0;
      divide_abort       = 1'b1;
      selftest_pending_d = 1'b0;
      selftest_active_d  = 1'b0;
      if (!recalibrate) begin
        lost_count_d    = 1'b0;
        lost_vint_d     = 1'b0;
        selftest_done_d = 1'b0;
        selftest_pass_d = 1'b0;
      end
    end

    // Power down when disabled
    if (!enable_d) begin
      state_d            = IDLE;
      timer_d            = '0;
      locked_d           = 1'b0;
      window_start       = 1'b0;
      window_abort       = 1'b1;
      divide_start       = 1'b0;
      divide_abort       = 1'b1;
      selftest_pending_d = 1'b0;
      selftest_active_d  = 1'b0;
    end

    // Track the comparator over each window
    vint_seen_d = window_start ? 1'b0 : vint_seen_q | (window_busy & vint_out);
  end

  // Register reads
  always_comb begin
    reg_rdata_d = reg_rdata_q;
    if (reg_rd) begin
      case (reg_addr)
        ADDR_CONTROL:         reg_rdata_d = 16'({manual_trim_en_q, manual_band_en_q, auto_recal_q, 1'b0,
                                                 enable_q});
        ADDR_MANUAL_BAND:     reg_rdata_d = 16'(manual_band_q);
        ADDR_MANUAL_TRIM:     reg_rdata_d = 16'(manual_trim_q);
        ADDR_COUNT_TARGET:    reg_rdata_d = 16'(count_target_q);
        ADDR_GAIN_TARGET:     reg_rdata_d = gain_target_q;
        ADDR_SELFTEST_LOW:    reg_rdata_d = 16'(selftest_low_q);
        ADDR_STATUS:          reg_rdata_d = {1'b0, cause_q, 4'(state_q), 1'b0, selftest_pass_q, selftest_done_q,
                                             lost_vint_q, lost_count_q, clamped_q, cal_error_q, locked_q};
        ADDR_BAND:            reg_rdata_d = 16'(band_q);
        ADDR_TRIM:            reg_rdata_d = 16'(trim_q);
        ADDR_COUNT:           reg_rdata_d = 16'(last_count_q);
        ADDR_DELTA:           reg_rdata_d = delta_final_q;
        ADDR_SELFTEST_COUNT:  reg_rdata_d = 16'(selftest_count_q);
        ADDR_RETRIES:         reg_rdata_d = {8'h00, 4'(repeats_q), 4'(retries_q)};
        ADDR_SELFTEST_HIGH:   reg_rdata_d = 16'(selftest_high_q);
        default:              reg_rdata_d = '0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      enable_q           <= 1'b1;
      auto_recal_q       <= 1'b1;
      manual_band_en_q   <= 1'b0;
      manual_trim_en_q   <= 1'b0;
      manual_band_q      <= 4'd8;
      manual_trim_q      <= 5'd20;
      count_target_q     <= 14'd4096;
      // Near zero error the detector and pumps give 13 to 20% more than the static current that the gain
      // step measures, so the target is 2048 scaled down to centre the trimmed bandwidth near 2.2 MHz
      gain_target_q      <= 16'd1780;
      // The pass window is 4096 within the lock criterion's one count and one more count of the monitor's
      // resolution, still inside the four counts that drop lock
      selftest_low_q     <= 14'd4094;
      selftest_high_q    <= 14'd4098;
      state_q            <= IDLE;
      timer_q            <= '0;
      band_q             <= 4'd8;
      trim_q             <= 5'(CAL_TRIM);
      step_q             <= 4'b1000;
      search_band_q      <= 4'd8;
      has_neighbour_q    <= 1'b0;
      on_neighbour_q     <= 1'b0;
      pumping_down_q     <= 1'b0;
      up_count_q         <= '0;
      sum_q              <= '0;
      delta_q            <= '0;
      delta_final_q      <= '0;
      lock_band_q        <= 4'd8;
      trim_choice_q      <= 5'(CAL_TRIM);
      below_count_q      <= '0;
      above_count_q      <= '0;
      below_seen_q       <= 1'b0;
      above_seen_q       <= 1'b0;
      release_windows_q  <= '0;
      acquired_q         <= 1'b0;
      retries_q          <= '0;
      repeats_q          <= '0;
      locked_q           <= 1'b0;
      cal_error_q        <= 1'b0;
      cause_q            <= CAUSE_NONE;
      clamped_q          <= 1'b0;
      lost_count_q       <= 1'b0;
      lost_vint_q        <= 1'b0;
      good_q             <= '0;
      vint_seen_q        <= 1'b0;
      last_count_q       <= '0;
      selftest_pending_q <= 1'b0;
      selftest_active_q  <= 1'b0;
      selftest_done_q    <= 1'b0;
      selftest_pass_q    <= 1'b0;
      selftest_count_q   <= '0;
      pd_q               <= 1'b1;
      fast_start_q       <= 1'b0;
      pump_en_q          <= 1'b0;
      int_preset_q       <= 1'b1;
      div_rst_q          <= 1'b1;
      cal_up_q           <= 1'b0;
      cal_dn_q           <= 1'b0;
      reg_rdata_q        <= '0;
    end else begin
      enable_q           <= enable_d;
      auto_recal_q       <= auto_recal_d;
      manual_band_en_q   <= manual_band_en_d;
      manual_trim_en_q   <= manual_trim_en_d;
      manual_band_q      <= manual_band_d;
      manual_trim_q      <= manual_trim_d;
      count_target_q     <= count_target_d;
      gain_target_q      <= gain_target_d;
      selftest_low_q     <= selftest_low_d;
      selftest_high_q    <= selftest_high_d;
      state_q            <= state_d;
      timer_q            <= timer_d;
      band_q             <= band_d;
      trim_q             <= trim_d;
      step_q             <= step_d;
      search_band_q      <= search_band_d;
      has_neighbour_q    <= has_neighbour_d;
      on_neighbour_q     <= on_neighbour_d;
      pumping_down_q     <= pumping_down_d;
      up_count_q         <= up_count_d;
      sum_q              <= sum_d;
      delta_q            <= delta_d;
      delta_final_q      <= delta_final_d;
      lock_band_q        <= lock_band_d;
      trim_choice_q      <= trim_choice_d;
      below_count_q      <= below_count_d;
      above_count_q      <= above_count_d;
      below_seen_q       <= below_seen_d;
      above_seen_q       <= above_seen_d;
      release_windows_q  <= release_windows_d;
      acquired_q         <= acquired_d;
      retries_q          <= retries_d;
      repeats_q          <= repeats_d;
      locked_q           <= locked_d;
      cal_error_q        <= cal_error_d;
      cause_q            <= cause_d;
      clamped_q          <= clamped_d;
      lost_count_q       <= lost_count_d;
      lost_vint_q        <= lost_vint_d;
      good_q             <= good_d;
      vint_seen_q        <= vint_seen_d;
      last_count_q       <= last_count_d;
      selftest_pending_q <= selftest_pending_d;
      selftest_active_q  <= selftest_active_d;
      selftest_done_q    <= selftest_done_d;
      selftest_pass_q    <= selftest_pass_d;
      selftest_count_q   <= selftest_count_d;
      pd_q               <= state_d == IDLE;
      fast_start_q       <= state_d == BIAS_FAST;
      pump_en_q          <= state_d == TRACK;
      int_preset_q       <= state_d != TRACK;
      div_rst_q          <= state_d != TRACK;
      cal_up_q           <= state_d == GAIN && !pumping_down_d;
      cal_dn_q           <= state_d == GAIN && pumping_down_d;
      reg_rdata_q        <= reg_rdata_d;
    end
  end

  assign band       = band_q;
  assign ptrim      = trim_q;
  assign pump_en    = pump_en_q;
  assign int_preset = int_preset_q;
  assign cal_up     = cal_up_q;
  assign cal_dn     = cal_dn_q;
  assign div_rst    = div_rst_q;
  assign pd         = pd_q;
  assign fast_start = fast_start_q;
  assign locked     = locked_q;
  assign cal_error  = cal_error_q;
  assign reg_rdata  = reg_rdata_q;

endmodule
