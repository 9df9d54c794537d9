// Frequency monitor window

module qpll_monitor #(
  parameter int SETTLE_CYCLES = 16,
  parameter int WINDOW_CYCLES = 256,
  parameter int FLUSH_CYCLES  = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [6:0]  mon_cnt,
  output logic        mon_en,
  output logic        mon_clr,
  output logic        busy,
  output logic        done,
  output logic [13:0] count
);

  localparam int TIMER_WIDTH = $clog2(WINDOW_CYCLES);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    OPEN,
    FLUSH,
    READ
  } state_e;

  state_e                 state_q, state_d;
  logic [TIMER_WIDTH-1:0] timer_q, timer_d;
  logic [6:0]             carries_q, carries_d;
  logic [13:0]            count_q, count_d;
  logic                   done_q, done_d;
  logic                   mon_en_q, mon_clr_q;
  logic                   carry_bit, carry_last_q;
  logic                   carry_edge;

  // Synchronise the carry bit
  qpll_sync u_carry_sync (
    .clk,
    .rst_n,
    .d(mon_cnt[6]),
    .q(carry_bit)
  );

  // Count each carry on the falling edge of cnt6
  assign carry_edge = carry_last_q & ~carry_bit;

  always_comb begin
    state_d   = state_q;
    timer_d   = timer_q + 1'b1;
    carries_d = carries_q;
    count_d   = count_q;
    done_d    = 1'b0;

    unique case (state_q)
      IDLE: timer_d = '0;

      SETTLE: begin
        carries_d = '0;
        if (timer_q == TIMER_WIDTH'(SETTLE_CYCLES - 1)) begin
          state_d = OPEN;
          timer_d = '0;
        end
      end

      OPEN: begin
        if (timer_q == TIMER_WIDTH'(WINDOW_CYCLES - 1)) begin
          state_d = FLUSH;
          timer_d = '0;
        end
      end

      // The last carry of the window reaches the edge detector three cycles after the gate closes
      FLUSH: begin
        if (timer_q == TIMER_WIDTH'(FLUSH_CYCLES - 1)) begin
          state_d = READ;
        end
      end

      READ: begin
        count_d = {carries_q, mon_cnt};
        done_d  = 1'b1;
        state_d = IDLE;
      end

      default: state_d = IDLE;
    endcase

    // Add carries while open and flushing
    if ((state_q == OPEN || state_q == FLUSH) && carry_edge && carries_q != '1) begin
      carries_d = carries_q + 1'b1;
    end

    // Restart or stop on request
    if (abort) begin
      state_d = IDLE;
      timer_d = '0;
      done_d  = 1'b0;
    end else if (start) begin
      state_d = SETTLE;
      timer_d = '0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q      <= IDLE;
      timer_q      <= '0;
      carries_q    <= '0;
      carry_last_q <= 1'b0;
      count_q      <= '0;
      done_q       <= 1'b0;
      mon_en_q     <= 1'b0;
      mon_clr_q    <= 1'b0;
    end else begin
      state_q      <= state_d;
      timer_q      <= timer_d;
      carries_q    <= carries_d;
      carry_last_q <= carry_bit;
      count_q      <= count_d;
      done_q       <= done_d;
      mon_en_q     <= state_d == OPEN;
      mon_clr_q    <= state_d == SETTLE;
    end
  end

  assign mon_en  = mon_en_q;
  assign mon_clr = mon_clr_q;
  assign busy    = state_q != IDLE;
  assign done    = done_q;
  assign count   = count_q;

endmodule
