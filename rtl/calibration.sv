// Successive-approximation search of the bias code against the tone phase.
module calibration #(
  parameter int SETTLE_PERIODS = 12,  // tone periods with clamp high before the reads
  parameter int MAX_SEARCHES = 3      // searches before done is given anyway
) (
  input  logic       clk,     // 32 kHz system clock
  input  logic       rst_n,
  input  logic       tone,    // tone reference, edges on falling clk
  input  logic       start,
  input  logic       cmp,
  output logic       strobe,
  output logic       clamp,   // comparator's latch inputs held while high
  output logic       cmp_en,
  output logic [4:0] code,
  output logic       busy,
  output logic       done
);

  // STATE CODES
  // Consecutive states differ in one bit, so the clamp and strobe decode sees
  // one state change at a time. The end of a search (FALL_HOLD to IDLE)
  // changes two bits, and with the tone high at that edge both codes between
  // them decode clamp high and the strobe low. The attribute keeps synthesis
  // from recoding the states.
  typedef enum logic [2:0] {
    IDLE      = 3'b000,
    SETTLE    = 3'b001,
    RISE_OPEN = 3'b011,
    RISE_HOLD = 3'b111,
    GAP       = 3'b110,
    FALL_OPEN = 3'b100,
    FALL_HOLD = 3'b101
  } state_t;

  (* fsm_encoding = "none" *)
  state_t     state;
  logic       finished;
  logic       tone_q;
  logic       start_q;
  logic       first_read;     // rising-to-falling read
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

  // CLAMP AND STROBE
  // Both are decoded from tone, tone_q and the state, so clamp falls within a
  // gate delay of the read's first tone edge and the latch fires within a gate
  // delay of the second. The clock latency adds no phase. Each *_OPEN state is
  // entered where the tone level already holds clamp high, and each *_HOLD
  // state where clamp and strobe are 0 on both sides of the edge, so neither
  // output can pass a runt pulse whichever of state and tone_q switches first.
  always_comb begin
    clamp  = 1'b1;
    strobe = 1'b0;
    case (state)
      RISE_OPEN: clamp = ~tone;
      RISE_HOLD: begin
        clamp  = 1'b0;
        strobe = tone_fell;
      end
      FALL_OPEN: clamp = tone;
      FALL_HOLD: begin
        clamp  = 1'b0;
        strobe = tone_rose;
      end
      default: ;
    endcase
  end

  assign cmp_en = busy;
  assign busy   = (state != IDLE);
  assign done   = finished;

  // DECISION TABLE
  // A read gives the sign of V_B(t2) - V_B(t1). Rising-to-falling 0 and
  // falling-to-rising 1 means the output leads. Equal reads keep the bit.
  wire leads = ~first_read & cmp;
  wire lags  = first_read & ~cmp;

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
      first_read  <= 1'b0;
      checking    <= 1'b0;
      check_upper <= 1'b0;
      finished    <= 1'b0;
    end else begin
      start_q <= start;

      case (state)
        IDLE:
          if (start && !start_q) begin
            state     <= SETTLE;
            finished  <= 1'b0;
            code      <= 5'd16;
            bit_index <= 3'd4;
            periods   <= 4'd0;
            searches  <= 2'd1;
            checking  <= 1'b0;
          end

        // The rise that ended the last read counts as the first period, so a
        // trial is 14 periods long. After a start the count begins at 0, so
        // the first trial settles at least 12 periods too.
        SETTLE: begin
          if (tone_rose && periods != SETTLE_PERIODS) periods <= periods + 4'd1;
          if (tone_fell && periods == SETTLE_PERIODS) state <= RISE_OPEN;
        end

        RISE_OPEN:
          if (tone_rose) state <= RISE_HOLD;

        // cmp was latched by this edge's strobe, half a clk period earlier
        RISE_HOLD:
          if (tone_fell) begin
            first_read <= cmp;
            state      <= GAP;
          end

        GAP:
          if (tone_rose) state <= FALL_OPEN;

        FALL_OPEN:
          if (tone_fell) state <= FALL_HOLD;

        // The decision is taken where the strobe falls, so the next code
        // settles from the same edge as clamp.
        FALL_HOLD:
          if (tone_rose) begin
            periods <= 4'd1;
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
              code     <= result;
              finished <= 1'b1;
              state    <= IDLE;
            end
          end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
