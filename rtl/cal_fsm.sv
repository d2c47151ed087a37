// The calibration FSM runs on VCO/8 and sets the VCO band, the charge-pump trim and the loop's forces
// and holds. After reset it holds vint on the preset, picks the band and then the trim by successive
// approximation, and pulls the frequency onto the reference with forced bursts before and after the
// trim. In track it keeps counting VCO/8 cycles against ref/4 and repeats the pull beyond 500 ppm.
// A window that reaches twice its expected count means the reference has stopped, so we drop cal_done
// and the forces, hold vint and the codes, and pull again once a short window completes (in the band
// search, the search starts again).
module cal_fsm #(
  parameter int PRESET_CYCLES     = 2048,
  parameter int SETTLE_CYCLES     = 16,
  parameter int CYCLES_PER_PERIOD = 5,
  parameter int BAND_PERIODS      = 64,
  parameter int PULL_PERIODS      = 4096,
  parameter int TRIM_PERIODS      = 14848,
  parameter int TRIM_TARGET       = 200,
  parameter int PULL_TOLERANCE    = 2,
  parameter int TRACK_TOLERANCE   = 10,
  parameter int PULL_GAIN         = 16,
  parameter int PULL_ERROR_MAX    = 1023
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ref_clk,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       pd_en, force_up, force_dn, int_hold, vmid_en,
  output logic       cal_done
);

  typedef enum logic [2:0] {PRESET, BAND_SEARCH, PULL, TRIM, REPULL, TRACK, REF_LOST} state_t;
  typedef enum logic [2:0] {SETTLE, MEASURE, EVALUATE, APPROXIMATE, PICK, DECIDE, BURST} phase_t;

  localparam int BAND_COUNT  = BAND_PERIODS * CYCLES_PER_PERIOD;
  localparam int PULL_COUNT  = PULL_PERIODS * CYCLES_PER_PERIOD;
  localparam int TRIM_COUNT  = TRIM_PERIODS * CYCLES_PER_PERIOD;
  localparam int COUNT_W     = $clog2(2 * TRIM_COUNT + 1);
  localparam int PERIOD_W    = $clog2(TRIM_PERIODS);
  localparam int DEVIATION_W = COUNT_W + 2;
  localparam int TIMER_MAX   = PRESET_CYCLES > PULL_ERROR_MAX + 1 ? PRESET_CYCLES : PULL_ERROR_MAX + 1;
  localparam int TIMER_W     = $clog2(TIMER_MAX);
  localparam int GAIN_MAX    = 4 * PULL_GAIN;
  localparam int GAIN_W      = $clog2(GAIN_MAX + 1);

  // reset release synchronised to clk
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // ref/4 in the reference domain
  logic [1:0] ref_div;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_div <= '0;
    else        ref_div <= ref_div + 2'd1;

  // ref/4 into the clk domain
  logic ref_meta, ref_sync, ref_last, ref_edge;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {ref_meta, ref_sync, ref_last} <= '0;
    else          {ref_meta, ref_sync, ref_last} <= {ref_div[1], ref_meta, ref_sync};

  assign ref_edge = ref_sync & ~ref_last;

  // FSM registers
  state_t                     state, state_n;
  phase_t                     phase, phase_n;
  logic [TIMER_W-1:0]         timer, timer_n;
  logic [GAIN_W-1:0]          repeat_count, repeat_count_n;
  logic [4:0]                 code, code_n, probe, probe_n;
  logic                       kept, kept_n, keep, keep_n;
  logic [DEVIATION_W-1:0]     below, below_n, above, above_n;
  logic [1:0]                 slot, slot_n;
  logic [COUNT_W-1:0]         error, error_n, last_error, last_error_n;
  logic                       low, low_n, last_low, last_low_n, first, first_n;
  logic [GAIN_W-1:0]          gain, gain_n;
  logic                       trimmed, trimmed_n;
  logic [3:0]                 band_n;
  logic [4:0]                 trim_n;

  // measurement window
  logic [COUNT_W-1:0]         count, window_limit;
  logic [PERIOD_W-1:0]        periods, window_last;
  logic                       aligned, window_start, window_end, window_lost;
  logic                       count_down, toward_zero, negative;
  logic [DEVIATION_W-1:0]     deviation_start, deviation;

  always_comb
    case (state)
      TRIM: begin
        window_last     = PERIOD_W'(TRIM_PERIODS - 1);
        window_limit    = COUNT_W'(2 * TRIM_COUNT);
        deviation_start = DEVIATION_W'(TRIM_TARGET);
      end
      PULL, REPULL, TRACK: begin
        window_last     = PERIOD_W'(PULL_PERIODS - 1);
        window_limit    = COUNT_W'(2 * PULL_COUNT);
        deviation_start = DEVIATION_W'(PULL_COUNT);
      end
      default: begin
        window_last     = PERIOD_W'(BAND_PERIODS - 1);
        window_limit    = COUNT_W'(2 * BAND_COUNT);
        deviation_start = DEVIATION_W'(BAND_COUNT);
      end
    endcase

  assign window_end  = aligned && ref_edge && periods == window_last;
  assign window_lost = count == window_limit;
  assign count_down  = state == TRIM && (slot == 2'd1 || slot == 2'd2);
  assign toward_zero = count_down ? !negative && deviation != 0 : negative;

  // The count restarts on the first ref/4 edge. The deviation is loaded there with minus the expected
  // count and counts the clk cycles up to the last edge, so it ends as the measured count less the
  // expected one. In the trim only the first window loads it, with -TRIM_TARGET, and the four windows
  // count up, down, down and up, so their counts add up in it. We hold it as sign and magnitude,
  // because an adder or a negation of this width in the evaluation misses 6.5 ns at the slow corner.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count     <= '0;
      periods   <= '0;
      aligned   <= 1'b0;
      deviation <= '0;
      negative  <= 1'b0;
    end else if (window_start) begin
      count     <= '0;
      periods   <= '0;
      aligned   <= 1'b0;
    end else begin
      if (ref_edge && !aligned) begin
        count <= '0;
        if (state != TRIM || slot == 2'd0) begin
          deviation <= deviation_start;
          negative  <= deviation_start != 0;
        end
      end else if (!window_lost) begin
        count <= count + 1'b1;
        if (aligned && phase == MEASURE) begin
          deviation <= toward_zero ? deviation - 1'b1 : deviation + 1'b1;
          negative  <= count_down ? negative || deviation == 0 : negative && deviation != 1;
        end
      end
      if (ref_edge && aligned) periods <= periods + 1'b1;
      if (ref_edge)            aligned <= 1'b1;
    end

  // next state
  logic top;

  always_comb begin
    state_n        = state;
    phase_n        = phase;
    timer_n        = timer;
    repeat_count_n = repeat_count;
    code_n         = code;
    probe_n        = probe;
    kept_n         = kept;
    keep_n         = keep;
    below_n        = below;
    above_n        = above;
    slot_n         = slot;
    error_n        = error;
    last_error_n   = last_error;
    low_n          = low;
    last_low_n     = last_low;
    first_n        = first;
    gain_n         = gain;
    trimmed_n      = trimmed;
    band_n         = band;
    trim_n         = trim;
    window_start   = 1'b0;
    top            = 1'b0;

    case (phase)
      SETTLE:
        if (timer != 0) begin
          timer_n = timer - 1'b1;
        end else if (state == PRESET) begin
          state_n = BAND_SEARCH;
          code_n  = '0;
          probe_n = 5'b01000;
          kept_n  = 1'b0;
          band_n  = 4'd8;
          timer_n = TIMER_W'(SETTLE_CYCLES - 1);
        end else begin
          phase_n      = MEASURE;
          window_start = 1'b1;
        end

      MEASURE:
        if (window_end) begin
          phase_n = EVALUATE;
        end else if (window_lost) begin
          if (state == BAND_SEARCH) begin
            code_n  = '0;
            probe_n = 5'b01000;
            kept_n  = 1'b0;
            band_n  = 4'd8;
            phase_n = SETTLE;
            timer_n = TIMER_W'(SETTLE_CYCLES - 1);
          end else begin
            state_n      = REF_LOST;
            window_start = 1'b1;
          end
        end

      EVALUATE:
        case (state)
          // The decision is registered and the code follows in the next phase, so the zero test and
          // the code update do not share a cycle.
          BAND_SEARCH, TRIM: begin
            if (state == BAND_SEARCH) keep_n = negative || deviation == 0;
            else                      keep_n = negative;
            if (state == TRIM && slot != 2'd3) begin
              slot_n  = slot + 2'd1;
              phase_n = SETTLE;
              timer_n = TIMER_W'(SETTLE_CYCLES - 1);
            end else begin
              phase_n = APPROXIMATE;
            end
          end

          PULL, REPULL, TRACK: begin
            error_n = COUNT_W'(deviation);
            low_n   = negative;
            phase_n = DECIDE;
          end

          default: begin
            if (trimmed) state_n = REPULL;
            else         state_n = PULL;
            first_n = 1'b1;
            gain_n  = GAIN_W'(PULL_GAIN);
            phase_n = SETTLE;
            timer_n = TIMER_W'(SETTLE_CYCLES - 1);
          end
        endcase

      // successive approximation, then one extra trial at code 0 if no bit was kept
      APPROXIMATE: begin
        if (probe == 0) begin
          below_n = deviation;
          kept_n  = 1'b1;
        end else begin
          if (keep) begin
            code_n  = code | probe;
            below_n = deviation;
            kept_n  = 1'b1;
          end else begin
            above_n = deviation;
          end
          probe_n = probe >> 1;
        end
        if (probe_n != 0 || !kept_n) begin
          band_n  = state == BAND_SEARCH ? 4'(code_n | probe_n) : band;
          trim_n  = state == TRIM ? code_n | probe_n : trim;
          slot_n  = 2'd0;
          phase_n = SETTLE;
          timer_n = TIMER_W'(SETTLE_CYCLES - 1);
        end else begin
          phase_n = PICK;
        end
      end

      // The last kept trial is the final code and the last rejected one is the code above it, so
      // both distances are known here.
      PICK: begin
        top    = state == BAND_SEARCH ? code == 5'd15 : code == 5'd31;
        code_n = !top && above < below ? code + 5'd1 : code;
        if (state == BAND_SEARCH) begin
          band_n  = 4'(code_n);
          state_n = PULL;
        end else begin
          trim_n    = code_n;
          trimmed_n = 1'b1;
          state_n   = REPULL;
        end
        first_n = 1'b1;
        gain_n  = GAIN_W'(PULL_GAIN);
        phase_n = SETTLE;
        timer_n = TIMER_W'(SETTLE_CYCLES - 1);
      end

      // Halving the gain when the error changes sign stops an overshoot from growing, and doubling
      // it when less than half the error went keeps a weak integral path from taking too long.
      DECIDE:
        if (state == TRACK) begin
          if (error > COUNT_W'(TRACK_TOLERANCE)) begin
            state_n = REPULL;
            first_n = 1'b1;
            gain_n  = GAIN_W'(PULL_GAIN);
            phase_n = SETTLE;
            timer_n = TIMER_W'(SETTLE_CYCLES - 1);
          end else begin
            phase_n      = MEASURE;
            window_start = 1'b1;
          end
        end else if (error <= COUNT_W'(PULL_TOLERANCE)) begin
          if (state == PULL) begin
            state_n = TRIM;
            code_n  = '0;
            probe_n = 5'b10000;
            kept_n  = 1'b0;
            trim_n  = 5'b10000;
            slot_n  = 2'd0;
            phase_n = SETTLE;
            timer_n = TIMER_W'(SETTLE_CYCLES - 1);
          end else begin
            state_n      = TRACK;
            phase_n      = MEASURE;
            window_start = 1'b1;
          end
        end else begin
          if (!first && low != last_low)
            gain_n = gain > 1 ? gain >> 1 : gain;
          else if (!first && {error, 1'b0} > {1'b0, last_error} && error > COUNT_W'(4 * PULL_TOLERANCE)
                   && gain < GAIN_W'(GAIN_MAX))
            gain_n = gain << 1;
          timer_n        = error > COUNT_W'(PULL_ERROR_MAX) ? TIMER_W'(PULL_ERROR_MAX - 1) : TIMER_W'(error - 1'b1);
          repeat_count_n = gain_n - 1'b1;
          last_error_n   = error;
          last_low_n     = low;
          first_n        = 1'b0;
          phase_n        = BURST;
        end

      BURST:
        if (repeat_count != 0) begin
          repeat_count_n = repeat_count - 1'b1;
        end else if (timer != 0) begin
          timer_n        = timer - 1'b1;
          repeat_count_n = gain - 1'b1;
        end else begin
          phase_n = SETTLE;
          timer_n = TIMER_W'(SETTLE_CYCLES - 1);
        end

      default: phase_n = SETTLE;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= PRESET;
      phase        <= SETTLE;
      timer        <= TIMER_W'(PRESET_CYCLES - 1);
      repeat_count <= '0;
      code         <= '0;
      probe        <= '0;
      kept         <= 1'b0;
      keep         <= 1'b0;
      below        <= '0;
      above        <= '0;
      slot         <= '0;
      error        <= '0;
      last_error   <= '0;
      low          <= 1'b0;
      last_low     <= 1'b0;
      first        <= 1'b1;
      gain         <= GAIN_W'(PULL_GAIN);
      trimmed      <= 1'b0;
    end else begin
      state        <= state_n;
      phase        <= phase_n;
      timer        <= timer_n;
      repeat_count <= repeat_count_n;
      code         <= code_n;
      probe        <= probe_n;
      kept         <= kept_n;
      keep         <= keep_n;
      below        <= below_n;
      above        <= above_n;
      slot         <= slot_n;
      error        <= error_n;
      last_error   <= last_error_n;
      low          <= low_n;
      last_low     <= last_low_n;
      first        <= first_n;
      gain         <= gain_n;
      trimmed      <= trimmed_n;
    end

  // outputs, decoded from the next state so that they change with it
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      band     <= 4'd8;
      trim     <= 5'd16;
      vmid_en  <= 1'b1;
      int_hold <= 1'b1;
      pd_en    <= 1'b0;
      force_up <= 1'b0;
      force_dn <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      band     <= band_n;
      trim     <= trim_n;
      vmid_en  <= state_n == PRESET || state_n == BAND_SEARCH;
      int_hold <= state_n == PRESET || state_n == BAND_SEARCH || state_n == TRIM || state_n == REF_LOST;
      pd_en    <= state_n == TRACK;
      cal_done <= state_n == TRACK;
      force_up <= state_n == TRIM ? slot_n == 2'd0 || slot_n == 2'd3 : phase_n == BURST && low_n;
      force_dn <= state_n == TRIM ? slot_n == 2'd1 || slot_n == 2'd2 : phase_n == BURST && !low_n;
    end

endmodule
