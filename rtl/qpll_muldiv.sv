// Sequential rounded multiply-divide

module qpll_muldiv #(
  parameter int A_WIDTH = 16,
  parameter int B_WIDTH = 15,
  parameter int C_WIDTH = 16
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               abort,
  input  logic [A_WIDTH-1:0] a,
  input  logic [B_WIDTH-1:0] b,
  input  logic [C_WIDTH-1:0] c,
  output logic               busy,
  output logic               done,
  output logic [A_WIDTH+B_WIDTH:0] quotient
);

  localparam int Q_WIDTH    = A_WIDTH + B_WIDTH + 1;
  localparam int STEP_WIDTH = $clog2(Q_WIDTH + 1);

  typedef enum logic [1:0] {
    IDLE,
    MULTIPLY,
    DIVIDE
  } state_e;

  state_e                state_q, state_d;
  logic [STEP_WIDTH-1:0] step_q, step_d;
  logic [Q_WIDTH-1:0]    multiplicand_q, multiplicand_d;
  logic [B_WIDTH-1:0]    multiplier_q, multiplier_d;
  logic [C_WIDTH-1:0]    divisor_q, divisor_d;
  logic [Q_WIDTH-1:0]    accumulator_q, accumulator_d;
  logic [C_WIDTH:0]      remainder_q, remainder_d;
  logic [C_WIDTH:0]      remainder_shift;
  logic                  done_q, done_d;

  // Shift the next dividend bit into the partial remainder
  assign remainder_shift = {remainder_q[C_WIDTH-1:0], accumulator_q[Q_WIDTH-1]};

  always_comb begin
    state_d        = state_q;
    step_d         = step_q + 1'b1;
    multiplicand_d = multiplicand_q;
    multiplier_d   = multiplier_q;
    divisor_d      = divisor_q;
    accumulator_d  = accumulator_q;
    remainder_d    = remainder_q;
    done_d         = 1'b0;

    unique case (state_q)
      IDLE: step_d = '0;

      // Add a shifted copy of a for each set bit of b
      MULTIPLY: begin
        if (multiplier_q[0]) begin
          accumulator_d = accumulator_q + multiplicand_q;
        end
        multiplicand_d = multiplicand_q << 1;
        multiplier_d   = multiplier_q >> 1;
        if (step_q == STEP_WIDTH'(B_WIDTH - 1)) begin
          state_d     = DIVIDE;
          step_d      = '0;
          remainder_d = '0;
        end
      end

      // Restoring division, the quotient bits replacing the dividend from the right
      DIVIDE: begin
        if (remainder_shift >= {1'b0, divisor_q}) begin
          remainder_d   = remainder_shift - {1'b0, divisor_q};
          accumulator_d = {accumulator_q[Q_WIDTH-2:0], 1'b1};
        end else begin
          remainder_d   = remainder_shift;
          accumulator_d = {accumulator_q[Q_WIDTH-2:0], 1'b0};
        end
        if (step_q == STEP_WIDTH'(Q_WIDTH - 1)) begin
          state_d = IDLE;
          done_d  = 1'b1;
        end
      end

      default: state_d = IDLE;
    endcase

    // Load the operands, half the divisor first so that the quotient rounds to nearest
    if (abort) begin
      state_d = IDLE;
      done_d  = 1'b0;
    end else if (start) begin
      state_d        = MULTIPLY;
      step_d         = '0;
      multiplicand_d = Q_WIDTH'(a);
      multiplier_d   = b;
      divisor_d      = c;
      accumulator_d  = Q_WIDTH'(c >> 1);
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q        <= IDLE;
      step_q         <= '0;
      multiplicand_q <= '0;
      multiplier_q   <= '0;
      divisor_q      <= '0;
      accumulator_q  <= '0;
      remainder_q    <= '0;
      done_q         <= 1'b0;
    end else begin
      state_q        <= state_d;
      step_q         <= step_d;
      multiplicand_q <= multiplicand_d;
      multiplier_q   <= multiplier_d;
      divisor_q      <= divisor_d;
      accumulator_q  <= accumulator_d;
      remainder_q    <= remainder_d;
      done_q         <= done_d;
    end
  end

  assign busy     = state_q != IDLE;
  assign done     = done_q;
  assign quotient = accumulator_q;

endmodule
