// The calibration FSM runs on VCO/8 and sets the VCO band, the charge-pump trim and the loop's forces
// and holds. After reset it holds vint on the preset, picks the band and then the trim by successive
// approximation, and pulls the frequency onto the reference with forced bursts before and after the
// trim, going back to the preset when a pull does not converge. In track it keeps counting VCO/8
// cycles against ref/4 and repeats the pull beyond 500 ppm. A window that reaches twice its expected
// count means the reference has stopped, so we drop cal_done and the forces, hold vint and the codes,
// and pull again once a short window completes (in the band search, the search starts again).
module cal_fsm #(
  parameter int PRESET_CYCLES     = 2048,
  parameter int SETTLE_CYCLES     = 16,
  parameter int CYCLES_PER_PERIOD = 5,
  parameter int BAND_PERIODS      = 64,
  parameter int PULL_PERIODS      = 4096,
  parameter int TRIM_PERIODS      = 14848,
  parameter int TRIM_TARGET       = 200,
  parameter int PULL_TOLERANCE    = 1,
  parameter int TRACK_TOLERANCE   = 10,
  parameter int PULL_GAIN         = 16,
  parameter int PULL_ERROR_MAX    = 1023,
  // Worked through from the band search's worst start (about 700 counts, half a 6 % band step and
  // a count of the band window), a pull takes at most 12 bursts with the integral path at 0.25 to
  // 3.5 times nominal. We allow twice that before we take vint to be held at a rail.
  parameter int PULL_BURSTS       = 24
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ref_clk,
  output logic [3:0] band,
  output logic [4:0] trim,
  output logic       pd_en, force_up, force_dn, int_hold, vmid_en,
  output logic       cal_done
);

  // One-hot states and phases, so that each decode is a single flop. At -40 C the sky130hd OR-type
  // cells are a third slower than at 100 C, and a decoded binary state did not fit in 6.5 ns.
  typedef enum logic [6:0] {
    PRESET      = 7'b0000001,
    BAND_SEARCH = 7'b0000010,
    PULL        = 7'b0000100,
    TRIM        = 7'b0001000,
    REPULL      = 7'b0010000,
    TRACK       = 7'b0100000,
    REF_LOST    = 7'b1000000
  } state_t;

  typedef enum logic [7:0] {
    SETTLE      = 8'b00000001,
    MEASURE     = 8'b00000010,
    EVALUATE    = 8'b00000100,
    APPROXIMATE = 8'b00001000,
    COMPARE     = 8'b00010000,
    PICK        = 8'b00100000,
    DECIDE      = 8'b01000000,
    BURST       = 8'b10000000
  } phase_t;

  localparam int BAND_COUNT    = BAND_PERIODS * CYCLES_PER_PERIOD;
  localparam int PULL_COUNT    = PULL_PERIODS * CYCLES_PER_PERIOD;
  localparam int TRIM_COUNT    = TRIM_PERIODS * CYCLES_PER_PERIOD;
  localparam int COUNT_W       = $clog2(2 * TRIM_COUNT + 1);
  localparam int PERIOD_W      = $clog2(TRIM_PERIODS);
  localparam int DEVIATION_W   = COUNT_W + 2;
  localparam int TIMER_MAX     = PRESET_CYCLES > PULL_ERROR_MAX + 1 ? PRESET_CYCLES : PULL_ERROR_MAX + 1;
  localparam int TIMER_W       = $clog2(TIMER_MAX) + 1;
  localparam int GAIN_MAX      = 4 * PULL_GAIN;
  localparam int GAIN_W        = $clog2(GAIN_MAX + 1);
  localparam int REPEAT_W      = GAIN_W + 1;
  localparam int GAIN_UP_ERROR = 8;
  localparam int BURST_W       = $clog2(PULL_BURSTS);

  function automatic logic in_set(logic [6:0] states, logic [6:0] set);
    return |(states & set);
  endfunction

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
  state_t                 state, state_n;
  phase_t                 phase, phase_n;
  logic [TIMER_W-1:0]     timer, timer_n;
  logic [REPEAT_W-1:0]    repeat_count, repeat_count_n;
  logic [TIMER_W-1:0]     length, length_n;
  logic [BURST_W-1:0]     burst_count, burst_count_n;
  logic [4:0]             code, code_n, probe, probe_n;
  logic                   kept, kept_n, keep, keep_n, step_up, step_up_n;
  logic [DEVIATION_W-1:0] below, below_n, above, above_n;
  logic [1:0]             slot, slot_n;
  logic [COUNT_W-1:0]     error, error_n;
  logic                   low, low_n, first, first_n;
  logic                   settled, settled_n, beyond, beyond_n;
  logic                   reversed, reversed_n, slow, slow_n;
  logic [GAIN_W-1:0]      gain, gain_n;
  logic                   trimmed, trimmed_n;
  logic [3:0]             band_n;
  logic [4:0]             trim_n;

  // The timer and the repeat count are loaded with two less than the cycles they stand for and end
  // on their sign bit, because an 11-bit zero test of OR cells took 3.1 ns of the cycle at -40 C.
  logic expired;

  assign expired = timer[TIMER_W-1];

  logic in_preset, in_band, in_pull, in_trim, in_repull, in_track, in_lost;
  logic at_settle, at_measure, at_evaluate, at_approximate, at_compare, at_pick, at_decide, at_burst;

  assign {in_lost, in_track, in_repull, in_trim, in_pull, in_band, in_preset} = state;
  assign {at_burst, at_decide, at_pick, at_compare, at_approximate, at_evaluate, at_measure, at_settle} = phase;

  // measurement window
  logic [COUNT_W-1:0]     count, window_limit;
  logic [PERIOD_W-1:0]    periods, window_last;
  logic                   aligned, final_period, window_lost, window_start, window_end;
  logic                   count_down, toward_zero, negative, zero, one;
  logic [DEVIATION_W-1:0] deviation_start, deviation;

  always_comb
    if (in_trim) begin
      window_last     = PERIOD_W'(TRIM_PERIODS - 1);
      window_limit    = COUNT_W'(2 * TRIM_COUNT);
      deviation_start = DEVIATION_W'(TRIM_TARGET);
    end else if (in_set(state, PULL | REPULL | TRACK)) begin
      window_last     = PERIOD_W'(PULL_PERIODS - 1);
      window_limit    = COUNT_W'(2 * PULL_COUNT);
      deviation_start = DEVIATION_W'(PULL_COUNT);
    end else begin
      window_last     = PERIOD_W'(BAND_PERIODS - 1);
      window_limit    = COUNT_W'(2 * BAND_COUNT);
      deviation_start = DEVIATION_W'(BAND_COUNT);
    end

  assign window_end  = aligned && ref_edge && final_period;
  assign count_down  = in_trim && (slot == 2'd1 || slot == 2'd2);
  assign toward_zero = count_down ? !negative && !zero : negative;
  assign one         = deviation == DEVIATION_W'(1);

  // The count restarts on the first ref/4 edge. The last period and the lost window are flagged a
  // cycle ahead, so that no wide comparison lies in front of the next-state logic.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count        <= '0;
      periods      <= '0;
      aligned      <= 1'b0;
      final_period <= 1'b0;
      window_lost  <= 1'b0;
    end else if (window_start) begin
      count        <= '0;
      periods      <= '0;
      aligned      <= 1'b0;
      final_period <= 1'b0;
      window_lost  <= 1'b0;
    end else begin
      if (ref_edge && !aligned) begin
        count       <= '0;
        window_lost <= 1'b0;
      end else if (!window_lost) begin
        count       <= count + 1'b1;
        window_lost <= count == window_limit - 1'b1;
      end
      if (ref_edge && aligned) begin
        periods      <= periods + 1'b1;
        final_period <= periods == window_last - 1'b1;
      end
      if (ref_edge) aligned <= 1'b1;
    end

  // The deviation is loaded on the first ref/4 edge with minus the expected count and counts the
  // clk cycles up to the last edge, so it ends as the measured count less the expected one. In the
  // trim only the first window loads it, with -TRIM_TARGET, and the four windows count up, down,
  // down and up, so their counts add up in it. We hold it as sign and magnitude, with a flag for
  // zero, because an adder or a negation of this width in the evaluation misses 6.5 ns at the slow
  // corner. It takes no window_start, which the zero test of the timer made too late at -40 C. A
  // load in that cycle is repeated on the window's first edge, and it counts only in MEASURE.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      deviation <= '0;
      negative  <= 1'b0;
      zero      <= 1'b1;
    end else if (ref_edge && !aligned) begin
      if (!in_trim || slot == 2'd0) begin
        deviation <= deviation_start;
        negative  <= deviation_start != 0;
        zero      <= deviation_start == 0;
      end
    end else if (!window_lost && aligned && at_measure) begin
      deviation <= toward_zero ? deviation - 1'b1 : deviation + 1'b1;
      negative  <= count_down ? negative || zero : negative && !one;
      zero      <= toward_zero && one;
    end

  // next state
  logic top;

  always_comb begin
    state_n        = state;
    phase_n        = phase;
    timer_n        = timer;
    repeat_count_n = repeat_count;
    length_n       = length;
    burst_count_n  = burst_count;
    code_n         = code;
    probe_n        = probe;
    kept_n         = kept;
    keep_n         = keep;
    step_up_n      = step_up;
    below_n        = below;
    above_n        = above;
    slot_n         = slot;
    error_n        = error;
    low_n          = low;
    first_n        = first;
    settled_n      = settled;
    beyond_n       = beyond;
    reversed_n     = reversed;
    slow_n         = slow;
    gain_n         = gain;
    trimmed_n      = trimmed;
    band_n         = band;
    trim_n         = trim;
    window_start   = 1'b0;
    top            = 1'b0;

    unique case (1'b1)
      at_settle:
        if (!expired) begin
          timer_n = timer - 1'b1;
        end else if (in_preset) begin
          state_n = BAND_SEARCH;
          code_n  = '0;
          probe_n = 5'b01000;
          kept_n  = 1'b0;
          band_n  = 4'd8;
          timer_n = TIMER_W'(SETTLE_CYCLES - 2);
        end else begin
          phase_n      = MEASURE;
          window_start = 1'b1;
        end

      at_measure:
        if (window_end) begin
          phase_n = EVALUATE;
        end else if (window_lost) begin
          if (in_band) begin
            code_n  = '0;
            probe_n = 5'b01000;
            kept_n  = 1'b0;
            band_n  = 4'd8;
            phase_n = SETTLE;
            timer_n = TIMER_W'(SETTLE_CYCLES - 2);
          end else begin
            state_n      = REF_LOST;
            window_start = 1'b1;
          end
        end

      // The decisions are registered here and used in the next phase, so that the wide comparisons
      // and the code or burst updates do not share a cycle.
      at_evaluate:
        if (in_band || in_trim) begin
          keep_n = in_band ? negative || zero : negative;
          if (in_trim && slot != 2'd3) begin
            slot_n  = slot + 2'd1;
            phase_n = SETTLE;
            timer_n = TIMER_W'(SETTLE_CYCLES - 2);
          end else begin
            phase_n = APPROXIMATE;
          end
        end else if (in_lost) begin
          if (trimmed) state_n = REPULL;
          else         state_n = PULL;
          first_n = 1'b1;
          gain_n  = GAIN_W'(PULL_GAIN);
          phase_n = SETTLE;
          timer_n = TIMER_W'(SETTLE_CYCLES - 2);
        end else begin
          // error still holds the previous window's, and low its sign
          error_n    = COUNT_W'(deviation);
          low_n      = negative;
          settled_n  = deviation <= DEVIATION_W'(PULL_TOLERANCE);
          beyond_n   = deviation > DEVIATION_W'(TRACK_TOLERANCE);
          length_n   = deviation > DEVIATION_W'(PULL_ERROR_MAX) ? TIMER_W'(PULL_ERROR_MAX - 2)
                                                                 : TIMER_W'(deviation) - TIMER_W'(2);
          reversed_n = negative != low;
          slow_n     = deviation > DEVIATION_W'(GAIN_UP_ERROR) && {deviation, 1'b0} > {3'b0, error};
          phase_n    = DECIDE;
        end

      // successive approximation, then one extra trial at code 0 if no bit was kept
      at_approximate: begin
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
          band_n  = in_band ? 4'(code_n | probe_n) : band;
          trim_n  = in_trim ? code_n | probe_n : trim;
          slot_n  = 2'd0;
          phase_n = SETTLE;
          timer_n = TIMER_W'(SETTLE_CYCLES - 2);
        end else begin
          phase_n = COMPARE;
        end
      end

      // The last kept trial is the final code and the last rejected one is the code above it, so
      // both distances are known here.
      at_compare: begin
        top       = in_band ? code == 5'd15 : code == 5'd31;
        step_up_n = !top && above < below;
        phase_n   = PICK;
      end

      at_pick: begin
        code_n = step_up ? code + 5'd1 : code;
        if (in_band) begin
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
        timer_n = TIMER_W'(SETTLE_CYCLES - 2);
      end

      // Halving the gain when the error changes sign stops an overshoot from growing, and doubling
      // it when less than half the error went keeps a weak integral path from taking too long.
      at_decide:
        if (in_track) begin
          if (beyond) begin
            state_n = REPULL;
            first_n = 1'b1;
            gain_n  = GAIN_W'(PULL_GAIN);
            phase_n = SETTLE;
            timer_n = TIMER_W'(SETTLE_CYCLES - 2);
          end else begin
            phase_n      = MEASURE;
            window_start = 1'b1;
          end
        end else if (settled) begin
          if (in_pull) begin
            state_n = TRIM;
            code_n  = '0;
            probe_n = 5'b10000;
            kept_n  = 1'b0;
            trim_n  = 5'b10000;
            slot_n  = 2'd0;
            phase_n = SETTLE;
            timer_n = TIMER_W'(SETTLE_CYCLES - 2);
          end else begin
            state_n      = TRACK;
            phase_n      = MEASURE;
            window_start = 1'b1;
          end
        end else if (!first && burst_count == BURST_W'(PULL_BURSTS - 1)) begin
          // no convergence, so vint is taken to be at a rail
          state_n   = PRESET;
          trimmed_n = 1'b0;
          phase_n   = SETTLE;
          timer_n   = TIMER_W'(PRESET_CYCLES - 2);
        end else begin
          if (!first && reversed)
            gain_n = gain > 1 ? gain >> 1 : gain;
          else if (!first && slow && gain < GAIN_W'(GAIN_MAX))
            gain_n = gain << 1;
          timer_n        = length;
          repeat_count_n = REPEAT_W'(gain_n) - REPEAT_W'(2);
          burst_count_n  = first ? '0 : burst_count + 1'b1;
          first_n        = 1'b0;
          phase_n        = BURST;
        end

      // error times gain cycles
      at_burst:
        if (!repeat_count[REPEAT_W-1]) begin
          repeat_count_n = repeat_count - 1'b1;
        end else if (!expired) begin
          timer_n        = timer - 1'b1;
          repeat_count_n = REPEAT_W'(gain) - REPEAT_W'(2);
        end else begin
          phase_n = SETTLE;
          timer_n = TIMER_W'(SETTLE_CYCLES - 2);
        end

      default: phase_n = SETTLE;
    endcase
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= PRESET;
      phase        <= SETTLE;
      timer        <= TIMER_W'(PRESET_CYCLES - 2);
      repeat_count <= '0;
      length       <= '0;
      burst_count  <= '0;
      code         <= '0;
      probe        <= '0;
      kept         <= 1'b0;
      keep         <= 1'b0;
      step_up      <= 1'b0;
      below        <= '0;
      above        <= '0;
      slot         <= '0;
      error        <= '0;
      low          <= 1'b0;
      first        <= 1'b1;
      settled       <= 1'b0;
      beyond       <= 1'b0;
      reversed     <= 1'b0;
      slow         <= 1'b0;
      gain         <= GAIN_W'(PULL_GAIN);
      trimmed      <= 1'b0;
    end else begin
      state        <= state_n;
      phase        <= phase_n;
      timer        <= timer_n;
      repeat_count <= repeat_count_n;
      length       <= length_n;
      burst_count  <= burst_count_n;
      code         <= code_n;
      probe        <= probe_n;
      kept         <= kept_n;
      keep         <= keep_n;
      step_up      <= step_up_n;
      below        <= below_n;
      above        <= above_n;
      slot         <= slot_n;
      error        <= error_n;
      low          <= low_n;
      first        <= first_n;
      settled       <= settled_n;
      beyond       <= beyond_n;
      reversed     <= reversed_n;
      slow         <= slow_n;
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
      vmid_en  <= in_set(state_n, PRESET | BAND_SEARCH);
      int_hold <= in_set(state_n, PRESET | BAND_SEARCH | TRIM | REF_LOST);
      pd_en    <= in_set(state_n, TRACK);
      cal_done <= in_set(state_n, TRACK);
      force_up <= in_set(state_n, TRIM) ? slot_n == 2'd0 || slot_n == 2'd3 : |(phase_n & BURST) && low_n;
      force_dn <= in_set(state_n, TRIM) ? slot_n == 2'd1 || slot_n == 2'd2 : |(phase_n & BURST) && !low_n;
    end

endmodule
