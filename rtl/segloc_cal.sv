// Start-up calibration search of the Segloc lane. After reset or a restart pulse it steps the
// code from 0 to 63, waits for the DAC and the lock to settle, and counts toggles of the
// synchronised latch sample, so that a code with at most TOGGLE_LIMIT toggles reads as locked.
// The longest run of locked codes, with holes of up to two codes bridged, sets the final code to
// its centre plus the signed offset, saturated to 0..63. Fail is raised when that run is missing,
// too short to be a lock or touches code 0 or 63, as it does when the sample never toggles.
`default_nettype none
module segloc_cal #(
  parameter int SETTLE_CYCLES = 16,    // 64 ns against 26 ns of DAC settling and re-lock, plus the synchroniser
  parameter int COUNT_CYCLES  = 512,   // a beat aliased to within about 0.5 MHz of DC reads as locked
  parameter int TOGGLE_LIMIT  = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       restart,
  input  logic       sample,
  input  logic [5:0] offset,
  output logic [5:0] code,
  output logic       busy,
  output logic       done,
  output logic       fail
);

  // A hole of up to BRIDGE unlocked codes inside a run is a locked phase within the latch's
  // aperture, which toggles the sample as an unlocked code would.
  localparam int BRIDGE = 2;

  // A false lock from a beat aliased near DC gives a run of one or two codes, while the
  // narrowest true run of the lane spans about 16 codes. A shorter longest run fails.
  localparam int MIN_RUN = 8;

  localparam int TIMER_MAX = SETTLE_CYCLES > COUNT_CYCLES ? SETTLE_CYCLES : COUNT_CYCLES;
  localparam int TIMER_WIDTH = $clog2(TIMER_MAX);
  localparam int TOGGLE_WIDTH = $clog2(TOGGLE_LIMIT + 2);
  localparam int HOLE_WIDTH = $clog2(BRIDGE + 1);

  typedef enum logic [1:0] {SETTLE, COUNT, RESULT, FINISHED} state_t;

  // reset release
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n <= reset_meta;
    end
  end

  // sample synchroniser and toggle detection
  logic sample_meta, sample_sync, sample_last;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      sample_meta <= 1'b0;
      sample_sync <= 1'b0;
      sample_last <= 1'b0;
    end else begin
      sample_meta <= sample;
      sample_sync <= sample_meta;
      sample_last <= sample_sync;
    end
  end

  wire toggle = sample_sync ^ sample_last;

  // search state
  state_t state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [TOGGLE_WIDTH-1:0] toggles;
  logic in_run, found;
  logic [HOLE_WIDTH-1:0] hole;
  logic [5:0] run_start, best_start, best_end;

  wire timer_done = timer == '0;
  wire [TOGGLE_WIDTH-1:0] toggles_next = toggles + TOGGLE_WIDTH'(toggle && toggles <= TOGGLE_WIDTH'(TOGGLE_LIMIT));
  wire locked = toggles_next <= TOGGLE_WIDTH'(TOGGLE_LIMIT);
  wire [5:0] candidate_start = in_run ? run_start : code;
  wire longer = !found || (code - candidate_start) > (best_end - best_start);

  // result
  wire [6:0] centre_sum = {1'b0, best_start} + {1'b0, best_end};
  wire [5:0] centre = 6'(centre_sum >> 1);
  wire signed [7:0] target = $signed({2'b00, centre}) + $signed({{2{offset[5]}}, offset});
  wire [5:0] saturated = target < 0 ? 6'd0 : target > 63 ? 6'd63 : target[5:0];
  wire too_short = best_end - best_start < 6'(MIN_RUN - 1);
  wire failed = !found || too_short || best_start == 6'd0 || best_end == 6'd63;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state <= SETTLE;
      timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
      toggles <= '0;
      in_run <= 1'b0;
      found <= 1'b0;
      hole <= '0;
      run_start <= '0;
      best_start <= '0;
      best_end <= '0;
      code <= '0;
      busy <= 1'b1;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (restart) begin
      state <= SETTLE;
      timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
      toggles <= '0;
      in_run <= 1'b0;
      found <= 1'b0;
      hole <= '0;
      code <= '0;
      busy <= 1'b1;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          timer <= timer - 1'b1;
          if (timer_done) begin
            state <= COUNT;
            timer <= TIMER_WIDTH'(COUNT_CYCLES - 1);
            toggles <= '0;
          end
        end

        COUNT: begin
          timer <= timer - 1'b1;
          toggles <= toggles_next;
          if (timer_done) begin
            // run tracking
            if (locked) begin
              if (!in_run)
                run_start <= code;
              in_run <= 1'b1;
              hole <= '0;
              if (longer) begin
                best_start <= candidate_start;
                best_end <= code;
                found <= 1'b1;
              end
            end else if (in_run) begin
              if (hole == HOLE_WIDTH'(BRIDGE))
                in_run <= 1'b0;
              else
                hole <= hole + 1'b1;
            end

            // next code
            if (code == 6'd63) begin
              state <= RESULT;
            end else begin
              state <= SETTLE;
              timer <= TIMER_WIDTH'(SETTLE_CYCLES - 1);
              code <= code + 1'b1;
            end
          end
        end

        RESULT: begin
          state <= FINISHED;
          code <= failed ? 6'd32 : saturated;
          fail <= failed;
          busy <= 1'b0;
          done <= 1'b1;
        end

        default: ;
      endcase
    end
  end

endmodule

`default_nettype wire
