// qpll_ctrl reset test

`timescale 1ns / 1ps

module qpll_ctrl_reset_tb;

  localparam real HALF_PERIOD_NS = 3.333;
  localparam int  SEED           = 20261;
  localparam int  WAIT_LIMIT     = 40000;
  localparam int  OUTPUT_BITS    = 36;

  // Controller states, as coded in qpll_ctrl
  localparam logic [3:0] IDLE        = 4'd0;
  localparam logic [3:0] BIAS_FAST   = 4'd1;
  localparam logic [3:0] BIAS_SETTLE = 4'd2;
  localparam logic [3:0] SEARCH      = 4'd3;
  localparam logic [3:0] GAIN        = 4'd4;
  localparam logic [3:0] INTERPOLATE = 4'd6;
  localparam logic [3:0] DIVIDE      = 4'd8;
  localparam logic [3:0] TRACK       = 4'd10;
  localparam logic [3:0] FAIL        = 4'd11;

  // Failure causes and counters, as coded in qpll_ctrl
  localparam logic [2:0] CAUSE_GAIN_SIGN    = 3'd1;
  localparam logic [2:0] CAUSE_LOCK_TIMEOUT = 3'd4;
  localparam logic [2:0] CAUSE_SEARCH       = 3'd5;
  localparam int         RETRIES            = 0;
  localparam int         REPEATS            = 1;
  localparam int         RELEASE_WINDOWS    = 2;

  // Self-test flags, as in qpll_ctrl
  localparam int SELFTEST_PENDING = 0;
  localparam int SELFTEST_ACTIVE  = 1;
  localparam int SELFTEST_DONE    = 2;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_wr = 1'b0;
  logic        reg_rd = 1'b0;
  logic [15:0] reg_rdata;
  logic [3:0]  band;
  logic [4:0]  ptrim;
  logic        pump_en, int_preset, cal_up, cal_dn, div_rst, pd, fast_start, mon_en, mon_clr;
  logic [6:0]  mon_cnt = '0;
  logic        vint_low = 1'b0;
  logic        vint_high = 1'b0;
  logic        locked, cal_error;

  qpll_ctrl dut (.*);

  always #(HALF_PERIOD_NS) clk = ~clk;

  integer seed = SEED;
  logic   reset_seen = 1'b0;
  logic   quiet_bus = 1'b0;
  logic   quiet_vint = 1'b0;
  int     gain_per_window = 50;
  int     band_offset = -15;
  int     band_slope = 40;
  int     track_offset = 0;
  int     reached = 0;
  longint fine_count = 0;

  logic [OUTPUT_BITS-1:0] outputs, unknown_mask = '0;
  int                     unknown_samples = 0;

  assign outputs = {reg_rdata, band, ptrim, pump_en, int_preset, cal_up, cal_dn, div_rst, pd, fast_start,
                    mon_en, mon_clr, locked, cal_error};

  // Record every output bit that is x or z once reset has been asserted
  task automatic sample_outputs();
    if (reset_seen) begin
      for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          unknown_mask[bit_index] = 1'b1;
          unknown_samples++;
        end
      end
    end
  endtask

  always @(negedge clk) sample_outputs();

  // Model the prescaler: 4096 counts a window in lock, band_slope a band, the gain when forced up or down
  always @(posedge clk) begin
    int rate;
    #1;
    rate = 4096 + band_slope * (int'(band) - 8) + band_offset;
    if (cal_up) rate += gain_per_window;
    if (cal_dn) rate -= gain_per_window;
    if (pump_en) rate = 4096 + track_offset + $unsigned($random(seed)) % 2;
    if (mon_clr) fine_count = 0;
    else if (mon_en) fine_count += rate;
    mon_cnt   = 7'((fine_count >> 8) & 127);
    vint_low  = $unsigned($random(seed)) % 400 == 0 && !quiet_vint;
    vint_high = $unsigned($random(seed)) % 400 == 0 && !quiet_vint;
  end

  // Drive random register traffic; writes avoid the control, target and gain registers
  always @(posedge clk) begin
    #1;
    reg_rd   = $random(seed);
    reg_addr = $random(seed);
    reg_wdata = $random(seed);
    reg_wr   = !quiet_bus && $unsigned($random(seed)) % 32 == 0 && reg_addr > 4'd4;
    if (reg_wr && (reg_addr == 4'd5 || reg_addr == 4'd13)) reg_wdata[15:14] = '0;
  end

  // Assert the reset between clock edges, hold it a few cycles and release it
  task automatic pulse_reset(input string where);
    int offset_ps;
    offset_ps = $unsigned($random(seed)) % 6000 + 300;
    @(posedge clk);
    #(offset_ps / 1000.0);
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #0.1;
    sample_outputs();
    $display("reset during %s at %.3f us", where, $realtime / 1000.0);
    repeat ($unsigned($random(seed)) % 5 + 1) @(posedge clk);
    #(($unsigned($random(seed)) % 6000 + 300) / 1000.0);
    rst_n = 1'b1;
  endtask

  // Wait until a retry counter reaches a value
  task automatic await_counter(input int counter, input int value, input string where);
    int cycles, reading;
    cycles = 0;
    forever begin
      case (counter)
        RETRIES: reading = int'(dut.retries_q);
        REPEATS: reading = int'(dut.repeats_q);
        default: reading = int'(dut.release_windows_q);
      endcase
      if (reading >= value) break;
      @(posedge clk);
      cycles++;
      if (cycles > WAIT_LIMIT) begin
        $display("ERROR: counter %0d did not reach %0d for the reset during %s", counter, value, where);
        $fatal(1);
      end
    end
  endtask

  // Wait for a failure and check its cause
  task automatic await_failure(input logic [2:0] cause, input string where);
    int cycles;
    cycles = 0;
    while (dut.state_q != FAIL) begin
      @(posedge clk);
      cycles++;
      if (cycles > WAIT_LIMIT) begin
        $display("ERROR: no failure for the reset during %s", where);
        $fatal(1);
      end
    end
    if (dut.cause_q !== cause) begin
      $display("ERROR: cause %0d, not %0d, for the reset during %s", dut.cause_q, cause, where);
      $fatal(1);
    end
  endtask

  function automatic logic selftest_flag(input int flag);
    case (flag)
      SELFTEST_PENDING: return dut.selftest_pending_q;
      SELFTEST_ACTIVE:  return dut.selftest_active_q;
      default:          return dut.selftest_done_q;
    endcase
  endfunction

  // Write the control register with the random traffic held off
  task automatic write_control(input logic [15:0] value);
    quiet_bus = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    reg_wr    = 1'b1;
    reg_addr  = 4'd0;
    reg_wdata = value;
    @(posedge clk);
    #1;
    reg_wr    = 1'b0;
    quiet_bus = 1'b0;
  endtask

  // Request a rerun as a window starts in lock, once the self-test after lock has finished
  task automatic request_selftest(input string where);
    int cycles;
    cycles = 0;
    while (!(locked === 1'b1 && dut.selftest_done_q === 1'b1 && dut.u_monitor.state_q == 1)) begin
      @(posedge clk);
      cycles++;
      if (cycles > WAIT_LIMIT) begin
        $display("ERROR: no finished self-test in lock before the request for %s", where);
        $fatal(1);
      end
    end
    write_control(16'h0025);
  endtask

  // Wait for a self-test flag in lock, then a random number of cycles, and reset
  task automatic reset_in_selftest(input int flag, input int spread, input string where);
    int cycles;
    cycles = 0;
    while (!(locked === 1'b1 && selftest_flag(flag) === 1'b1)) begin
      @(posedge clk);
      cycles++;
      if (cycles > WAIT_LIMIT) begin
        $display("ERROR: self-test flag %0d not reached in lock for the reset during %s", flag, where);
        $fatal(1);
      end
    end
    repeat ($unsigned($random(seed)) % (spread + 1)) @(posedge clk);
    if (selftest_flag(flag) !== 1'b1) begin
      $display("ERROR: self-test flag %0d fell before the reset during %s", flag, where);
      $fatal(1);
    end
    pulse_reset(where);
    reached++;
  endtask

  // Wait for a controller state and, if given, a monitor state, then a random number of cycles
  task automatic reset_in(input logic [3:0] state, input int monitor_state, input int spread, input string where);
    int cycles;
    cycles = 0;
    while (!(dut.state_q == state && (monitor_state < 0 || dut.u_monitor.state_q == monitor_state))) begin
      @(posedge clk);
      cycles++;
      if (cycles > WAIT_LIMIT) begin
        $display("ERROR: state %0d not reached for the reset during %s", state, where);
        $fatal(1);
      end
    end
    repeat ($unsigned($random(seed)) % (spread + 1)) @(posedge clk);
    if (dut.state_q != state) begin
      $display("ERROR: left state %0d before the reset during %s", state, where);
      $fatal(1);
    end
    pulse_reset(where);
    reached++;
  endtask

  initial begin
    repeat (3) @(posedge clk);
    pulse_reset("power-up");

    // Reset in each phase of a calibration
    reset_in(BIAS_FAST, -1, 100, "the fast start");
    reset_in(BIAS_SETTLE, -1, 100, "the bias settling");
    reset_in(SEARCH, 2, 200, "a search window");
    reset_in(SEARCH, 1, 10, "a search window's clear");
    reset_in(GAIN, 2, 200, "a gain window");
    reset_in(GAIN, 3, 1, "a gain window's flush");
    reset_in(INTERPOLATE, -1, 20, "the interpolation");
    reset_in(DIVIDE, -1, 20, "the trim division");
    reset_in(TRACK, 2, 200, "acquisition");

    // Reset in lock
    for (int cycles = 0; locked !== 1'b1; cycles++) begin
      if (cycles > WAIT_LIMIT) begin
        $display("ERROR: no lock for the reset in lock");
        $fatal(1);
      end
      @(posedge clk);
    end
    repeat ($unsigned($random(seed)) % 300) @(posedge clk);
    pulse_reset("lock");
    reached++;

    // Reset in the self-test window after lock and after the self-test, with the comparator quiet so that lock holds
    quiet_vint = 1'b1;
    reset_in_selftest(SELFTEST_ACTIVE, 200, "the self-test window after lock");
    reset_in_selftest(SELFTEST_DONE, 200, "a finished self-test");

    // Reset with a rerun pending and in the rerun's window
    request_selftest("a pending rerun");
    reset_in_selftest(SELFTEST_PENDING, 100, "a pending rerun");
    request_selftest("a rerun window");
    reset_in_selftest(SELFTEST_ACTIVE, 200, "a rerun window");
    quiet_vint = 1'b0;

    // Reset after a failed calibration, and in a recalibration after a failed gain check
    gain_per_window = 0;
    await_counter(RETRIES, 1, "a recalibration after a failed gain check");
    reset_in(GAIN, 2, 200, "a recalibration after a failed gain check");
    await_failure(CAUSE_GAIN_SIGN, "a failed calibration");
    reset_in(FAIL, -1, 50, "a failed calibration");
    gain_per_window = 50;

    // Reset while acquisition counts towards the lock timeout, in a recalibration after it and after the last
    track_offset = 10;
    await_counter(RELEASE_WINDOWS, 3, "acquisition towards the lock timeout");
    reset_in(TRACK, 2, 200, "acquisition towards the lock timeout");
    await_counter(RETRIES, 2, "a search after a lock timeout");
    reset_in(SEARCH, 2, 200, "a search after a lock timeout");
    await_failure(CAUSE_LOCK_TIMEOUT, "a failure by the lock timeout");
    reset_in(FAIL, -1, 50, "a failure by the lock timeout");
    track_offset = 0;

    // Reset in a repeated search and after the last repeat
    band_slope = -40;
    await_counter(REPEATS, 2, "a repeated search");
    reset_in(SEARCH, 2, 200, "a repeated search");
    await_failure(CAUSE_SEARCH, "a failure by the search repeats");
    reset_in(FAIL, -1, 50, "a failure by the search repeats");
    band_slope = 40;

    // Reset while disabled
    quiet_bus = 1'b1;
    repeat (5) @(posedge clk);
    #1;
    reg_wr = 1'b1;
    reg_addr = 4'd0;
    reg_wdata = 16'h0004;
    @(posedge clk);
    #1;
    reg_wr = 1'b0;
    quiet_bus = 1'b0;
    reset_in(IDLE, -1, 50, "power-down");

    // Reset at random points
    for (int trial = 0; trial < 20; trial++) begin
      repeat ($unsigned($random(seed)) % 3000 + 20) @(posedge clk);
      pulse_reset($sformatf("random point %0d", trial));
    end
    repeat (500) @(posedge clk);

    $display("reset_states = %0d", reached);
    $display("reset_unknown_samples = %0d", unknown_samples);
    $display("reset_unknowns = %0d", $countones(unknown_mask));
    $finish;
  end

endmodule
