// Band and tuning-slope calibration of the puttank VCO by counting the divided clock against clk_ref.
module puttank_cal (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       start,
  input  logic       div,
  output logic [3:0] band,
  output logic [3:0] trim,
  output logic       en,
  output logic       clamp,
  output logic       level,
  output logic       hold,
  output logic       done
);
  localparam int SETTLE_CYCLES = 50;   // 2 us at 25 MHz
  localparam int WINDOW_CYCLES = 80;   // 3.2 us, 5 MHz a count at the VCO
  localparam int SLOPE_CYCLES = 5120;  // 204.8 us, 78.125 kHz a count at the VCO
  localparam int DRAIN_CYCLES = 2;
  localparam int TIMER_BITS = 13;
  localparam int COUNT_BITS = 16;
  localparam logic [COUNT_BITS - 1:0] TARGET = 16'd500;  // 2.5 GHz
  localparam logic [3:0] MIDDLE_TRIM = 4'd8;

  // Slope thresholds in counts of one long window, j = 0 first: round(410 * 1.03 ** (7.5 - j))
  localparam int STEPS = 15;
  localparam logic [STEPS * COUNT_BITS - 1:0] THRESHOLDS = {
    16'd512, 16'd497, 16'd482, 16'd468, 16'd455, 16'd441, 16'd429, 16'd416,
    16'd404, 16'd392, 16'd381, 16'd370, 16'd359, 16'd348, 16'd338
  };

  typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, DRAIN, DECIDE, FINISHED} state_t;
  typedef enum logic [2:0] {SEARCH, OWN, NEIGHBOUR, SLOPE_LOW, SLOPE_HIGH, RECHECK} phase_t;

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
  logic                    second, next_second;            // the second slope count is under way
  logic [TIMER_BITS - 1:0] timer, load;                    // load is taken while reload is high
  logic                    reload, expired;
  logic [3:0]              trial_bit, next_trial_bit;      // one-hot, zero once the search is over
  logic [3:0]              found, next_found;
  logic [3:0]              best, next_best;                // closest code of the recheck so far
  logic [3:0]              code, next_code;
  logic [3:0]              next_trim;
  logic [COUNT_BITS - 1:0] found_count, next_found_count;  // of the found code, or of the best in the recheck
  logic [COUNT_BITS - 1:0] lower_count, next_lower_count;  // long window at the lower tap
  logic [COUNT_BITS - 1:0] captured;                       // count after it has crossed back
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

  // TRIM STEP
  // The slope is the upper tap's count less the lower tap's. Each threshold that it lies under raises
  // the trim by one from a correction of -8.
  logic signed [COUNT_BITS:0] slope;
  logic [3:0]                 under;
  logic signed [5:0]          stepped;
  logic [3:0]                 stepped_trim;

  assign slope = $signed({1'b0, captured}) - $signed({1'b0, lower_count});

  always_comb begin
    under = '0;
    for (int j = 0; j < STEPS; j++)
      if (slope < $signed({1'b0, THRESHOLDS[(STEPS - 1 - j) * COUNT_BITS +: COUNT_BITS]})) under = under + 1'b1;
  end

  assign stepped = $signed({2'b00, trim}) + $signed({2'b00, under}) - 6'sd8;
  assign stepped_trim = stepped < 0 ? 4'd0 : stepped > 15 ? 4'd15 : stepped[3:0];

  // SEQUENCE
  always_comb begin
    logic begin_slope;
    begin_slope = 1'b0;
    next_state = state;
    next_phase = phase;
    next_second = second;
    reload = 1'b0;
    load = '0;
    next_trial_bit = trial_bit;
    next_found = found;
    next_best = best;
    next_code = code;
    next_trim = trim;
    next_found_count = found_count;
    next_lower_count = lower_count;

    case (state)
      IDLE, FINISHED:
        if (start) begin
          next_state = SETTLE;
          next_phase = SEARCH;
          next_second = 1'b0;
          reload = 1'b1;
          load = TIMER_BITS'(SETTLE_CYCLES - 1);
          next_trial_bit = 4'b1000;
          next_code = 4'b1000;
          next_trim = MIDDLE_TRIM;
        end

      SETTLE:
        if (expired) begin
          next_state = WINDOW;
          reload = 1'b1;
          load = phase == SLOPE_LOW || phase == SLOPE_HIGH ? TIMER_BITS'(SLOPE_CYCLES - 1)
                                                           : TIMER_BITS'(WINDOW_CYCLES - 1);
        end

      WINDOW:
        if (expired) begin
          next_state = DRAIN;
          reload = 1'b1;
          load = TIMER_BITS'(DRAIN_CYCLES - 1);
        end

      DRAIN:
        if (expired) next_state = DECIDE;

      DECIDE: begin
        next_state = SETTLE;
        reload = 1'b1;
        load = TIMER_BITS'(SETTLE_CYCLES - 1);
        case (phase)
          // A kept bit makes the trial the found code, so found_count holds the found code's count,
          // and a found code other than 0 is known to count above 500. Code 0 is never a trial, so
          // when no bit is kept its side of the target is unknown and it is counted on its own.
          SEARCH: begin
            load = '0;
            if (above) next_found_count = captured;
            if (trial_bit != 4'b0001) begin
              next_code = kept | (trial_bit >> 1);
              next_trial_bit = trial_bit >> 1;
            end else begin
              next_trial_bit = '0;
              next_found = kept;
              next_code = kept;
              if (kept == 4'd0) next_phase = OWN;
              else if (kept == 4'd15) begin_slope = 1'b1;
              else begin
                next_phase = NEIGHBOUR;
                next_code = kept + 1'b1;
              end
            end
          end

          // code 0 has its neighbour at code 1 above the target and none below
          OWN: begin
            load = '0;
            next_found_count = captured;
            if (above) begin
              next_phase = NEIGHBOUR;
              next_code = 4'd1;
            end else begin_slope = 1'b1;
          end

          // the found code wins a tie
          NEIGHBOUR: begin
            if (distance >= found_distance) next_code = found;
            begin_slope = 1'b1;
          end

          SLOPE_LOW: begin
            next_phase = SLOPE_HIGH;
            next_lower_count = captured;
          end

          SLOPE_HIGH: begin
            next_trim = stepped_trim;
            if (second) next_state = FINISHED;
            else begin
              next_phase = RECHECK;
              next_code = found;
            end
          end

          // The found code is counted first, then the code below and the code above it where they
          // exist. A code replaces the best one only when it is strictly closer to the target.
          default: begin
            if (code == found || distance < found_distance) begin
              next_best = code;
              next_found_count = captured;
            end
            if (code == found && found != 4'd0) next_code = found - 1'b1;
            else if (code != 4'(found + 1'b1) && found != 4'd15) next_code = found + 1'b1;
            else begin
              next_phase = SLOPE_LOW;
              next_second = 1'b1;
              next_code = next_best;
            end
          end
        endcase

        if (begin_slope) begin
          next_phase = SLOPE_LOW;
          load = TIMER_BITS'(SETTLE_CYCLES - 1);
          next_found = next_code;
        end
      end

      default: next_state = IDLE;
    endcase
  end

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      phase <= SEARCH;
      second <= 1'b0;
      trial_bit <= '0;
      found <= '0;
      best <= '0;
      code <= '0;
      found_count <= '0;
      lower_count <= '0;
      captured <= '0;
      window <= 1'b0;
      band <= '0;
      trim <= MIDDLE_TRIM;
      en <= 1'b0;
      clamp <= 1'b0;
      level <= 1'b0;
      hold <= 1'b0;
      done <= 1'b0;
    end else begin
      state <= next_state;
      phase <= next_phase;
      second <= next_second;
      trial_bit <= next_trial_bit;
      found <= next_found;
      best <= next_best;
      code <= next_code;
      found_count <= next_found_count;
      lower_count <= next_lower_count;
      if (state == DRAIN && expired) captured <= count;
      window <= next_state == WINDOW;
      band <= next_state == IDLE ? 4'd0 : next_code;
      trim <= next_trim;
      en <= next_state != IDLE;
      clamp <= next_state != IDLE && next_state != FINISHED;
      level <= next_state != IDLE && next_state != FINISHED && next_phase == SLOPE_LOW;
      hold <= next_state != IDLE && next_state != FINISHED;
      done <= next_state == FINISHED;
    end

  // TIMER
  // Its own process, so the sequence is evaluated again only when the timer runs out.
  assign expired = timer == 0;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) timer <= '0;
    else if (reload) timer <= load;
    else if (!expired) timer <= timer - 1'b1;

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
