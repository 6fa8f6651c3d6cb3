// Band calibration of the puttank VCO by counting the divided clock against clk_ref.
module puttank_cal (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       start,
  input  logic       div,
  output logic [3:0] band,
  output logic       en,
  output logic       clamp,
  output logic       hold,
  output logic       done
);
  localparam int SETTLE_CYCLES = 50;  // 2 us at 25 MHz
  localparam int WINDOW_CYCLES = 80;  // 3.2 us, 5 MHz a count at the VCO
  localparam int DRAIN_CYCLES = 2;
  localparam int COUNT_BITS = 10;
  localparam logic [COUNT_BITS - 1:0] TARGET = 10'd500;  // 2.5 GHz

  typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, DRAIN, DECIDE, FINISHED} state_t;
  typedef enum logic [1:0] {SEARCH, OWN, NEIGHBOUR} phase_t;

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // REFERENCE DOMAIN REGISTERS
  state_t                  state, next_state;
  phase_t                  phase, next_phase;
  logic [6:0]              timer, next_timer;
  logic [3:0]              trial_bit, next_trial_bit;  // one-hot, zero once the search is over
  logic [3:0]              found, next_found;
  logic [3:0]              code, next_code;
  logic [COUNT_BITS - 1:0] found_count, next_found_count;
  logic [COUNT_BITS - 1:0] captured;                    // count after it has crossed back
  logic                    window;

  logic [COUNT_BITS - 1:0] count;  // div domain, still while it is sampled

  // COMPARISONS
  logic                    above;
  logic [COUNT_BITS - 1:0] distance, found_distance;
  logic [3:0]              kept;

  assign above = captured > TARGET;
  assign distance = above ? captured - TARGET : TARGET - captured;
  assign found_distance = found_count > TARGET ? found_count - TARGET : TARGET - found_count;
  assign kept = above ? code : code & ~trial_bit;

  // SEQUENCE
  always_comb begin
    next_state = state;
    next_phase = phase;
    next_timer = timer == 0 ? timer : timer - 1'b1;
    next_trial_bit = trial_bit;
    next_found = found;
    next_code = code;
    next_found_count = found_count;

    case (state)
      IDLE, FINISHED:
        if (start) begin
          next_state = SETTLE;
          next_phase = SEARCH;
          next_timer = 7'(SETTLE_CYCLES - 1);
          next_trial_bit = 4'b1000;
          next_code = 4'b1000;
        end

      SETTLE:
        if (timer == 0) begin
          next_state = WINDOW;
          next_timer = 7'(WINDOW_CYCLES - 1);
        end

      WINDOW:
        if (timer == 0) begin
          next_state = DRAIN;
          next_timer = 7'(DRAIN_CYCLES - 1);
        end

      DRAIN:
        if (timer == 0) next_state = DECIDE;

      DECIDE: begin
        next_state = SETTLE;
        next_timer = '0;
        case (phase)
          // A kept bit makes the trial the found code, so found_count holds the found code's count,
          // and a found code other than 0 is known to count above 500. Code 0 is never a trial, so
          // when no bit is kept its side of the target is unknown and it is counted on its own.
          SEARCH: begin
            if (above) next_found_count = captured;
            if (trial_bit != 4'b0001) begin
              next_code = kept | (trial_bit >> 1);
              next_trial_bit = trial_bit >> 1;
            end else begin
              next_trial_bit = '0;
              next_found = kept;
              next_code = kept;
              if (kept == 4'd0) next_phase = OWN;
              else if (kept == 4'd15) next_state = FINISHED;
              else begin
                next_phase = NEIGHBOUR;
                next_code = kept + 1'b1;
              end
            end
          end

          // code 0 has its neighbour at code 1 above the target and none below
          OWN: begin
            next_found_count = captured;
            if (above) begin
              next_phase = NEIGHBOUR;
              next_code = 4'd1;
            end else next_state = FINISHED;
          end

          // the found code wins a tie
          default: begin
            if (distance >= found_distance) next_code = found;
            next_state = FINISHED;
          end
        endcase
      end

      default: next_state = IDLE;
    endcase
  end

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      phase <= SEARCH;
      timer <= '0;
      trial_bit <= '0;
      found <= '0;
      code <= '0;
      found_count <= '0;
      captured <= '0;
      window <= 1'b0;
      band <= '0;
      en <= 1'b0;
      clamp <= 1'b0;
      hold <= 1'b0;
      done <= 1'b0;
    end else begin
      state <= next_state;
      phase <= next_phase;
      timer <= next_timer;
      trial_bit <= next_trial_bit;
      found <= next_found;
      code <= next_code;
      found_count <= next_found_count;
      if (state == DRAIN && timer == 0) captured <= count;
      window <= next_state == WINDOW;
      band <= next_state == IDLE ? 4'd0 : next_code;
      en <= next_state != IDLE;
      clamp <= next_state != IDLE && next_state != FINISHED;
      hold <= next_state != IDLE && next_state != FINISHED;
      done <= next_state == FINISHED;
    end

  // DIV DOMAIN
  // The window reaches the counter through two flops, so it opens and closes with the same latency.
  // The counter stops two or three div cycles after the window closes, well inside the two reference
  // cycles of DRAIN, so every bit of count is settled when captured samples it.
  logic window_meta, window_sync, window_last;

  always_ff @(posedge div or negedge reset_n)
    if (!reset_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
      window_last <= 1'b0;
      count <= '0;
    end else begin
      window_meta <= window;
      window_sync <= window_meta;
      window_last <= window_sync;
      if (window_sync && !window_last) count <= 1;
      else if (window_sync && count != '1) count <= count + 1'b1;
    end
endmodule
