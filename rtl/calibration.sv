// Successive-approximation search of the bias code against the tone phase.
module calibration #(
  parameter int SETTLE_PERIODS = 12,  // tone periods before each read
  parameter int MAX_SEARCHES = 3      // searches before done is given anyway
) (
  input  logic       clk,     // 32 kHz system clock
  input  logic       rst_n,
  input  logic       tone,    // tone reference, edges on falling clk
  input  logic       start,
  input  logic       cmp,
  output logic       strobe,
  output logic       cmp_en,
  output logic [4:0] code,
  output logic       busy,
  output logic       done
);

  typedef enum logic [2:0] {IDLE, SETTLE, READ_RISE, READ_FALL, DECIDE, FINISHED} state_t;

  state_t     state;
  logic       tone_q;
  logic       start_q;
  logic       rise_read;
  logic       checking;       // rechecking the final code and the code above
  logic       check_upper;
  logic [4:0] result;
  logic [2:0] bit_index;
  logic [3:0] periods;
  logic [1:0] searches;

  // TONE EDGES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) tone_q <= 1'b0;
    else        tone_q <= tone;

  wire tone_rose = tone & ~tone_q;
  wire tone_fell = ~tone & tone_q;

  // The latch evaluates from the tone edge to the next rising clk edge, so the
  // clock latency adds no phase to the read. Only the two read edges of a
  // trial strobe, which keeps the latch's kickback off node B while it settles.
  assign strobe = (state == READ_RISE && tone_rose) || (state == READ_FALL && tone_fell);

  assign cmp_en = busy;
  assign busy   = (state != IDLE) && (state != FINISHED);
  assign done   = (state == FINISHED);

  // decision table: rising 1 and falling 0 means the output leads
  wire leads = rise_read & ~cmp;
  wire lags  = ~rise_read & cmp;

  // trial codes
  wire [4:0] bit_mask = 5'd1 << bit_index;
  wire [4:0] decided  = leads ? (code & ~bit_mask) : code;
  wire [4:0] next_try = decided | (bit_mask >> 1);

  // a read that contradicts the result restarts the search
  wire contradicts = check_upper ? lags : leads;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      start_q     <= 1'b0;
      code        <= 5'd16;
      result      <= 5'd16;
      bit_index   <= 3'd4;
      periods     <= 4'd0;
      searches    <= 2'd0;
      rise_read   <= 1'b0;
      checking    <= 1'b0;
      check_upper <= 1'b0;
    end else begin
      start_q <= start;

      case (state)
        IDLE, FINISHED:
          if (start && !start_q) begin
            state     <= SETTLE;
            code      <= 5'd16;
            bit_index <= 3'd4;
            periods   <= 4'd0;
            searches  <= 2'd1;
            checking  <= 1'b0;
          end

        // The read state is entered at the tone's fall before the read, not
        // at the last settling rise. There tone_q and the state would change
        // on the same clk edge, and the strobe decode could give a runt pulse.
        SETTLE: begin
          if (tone_rose && periods != SETTLE_PERIODS) periods <= periods + 4'd1;
          if (tone_fell && periods == SETTLE_PERIODS) state <= READ_RISE;
        end

        // cmp was latched by this edge's strobe, half a clk period earlier
        READ_RISE:
          if (tone_rose) begin
            rise_read <= cmp;
            state     <= READ_FALL;
          end

        READ_FALL:
          if (tone_fell) state <= DECIDE;

        DECIDE: begin
          periods <= 4'd0;
          state   <= SETTLE;

          if (!checking) begin
            if (bit_index != 3'd0) begin
              code      <= next_try;
              bit_index <= bit_index - 3'd1;
            end else begin
              // recheck the result and the code above, because a load step
              // during one read can flip a decision
              code        <= decided;
              result      <= decided;
              checking    <= 1'b1;
              check_upper <= 1'b0;
            end

          end else if (contradicts && searches != MAX_SEARCHES) begin
            code      <= 5'd16;
            bit_index <= 3'd4;
            searches  <= searches + 2'd1;
            checking  <= 1'b0;

          end else if (!contradicts && !check_upper && result != 5'd31) begin
            code        <= result + 5'd1;
            check_upper <= 1'b1;

          end else begin
            code  <= result;
            state <= FINISHED;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
