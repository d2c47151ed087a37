// Real-number model of the re-timer loop around the calibration FSM's RTL.
//
// The model steps once per VCO cycle in real time. In each cycle both lanes sample the data's
// nearest boundary at ck90 and ck270 and decide early or late, each decision reaches the charge
// pump a latency later and lasts one cycle, the proportional current sets vctrl about vint through R,
// the integral current moves vint on C_int one cycle in 21, and the VCO's period follows from its
// measured frequency at the band and the cycle's mean vctrl. The FSM runs unchanged on VCO/8 with
// the reference at 74.25 MHz. Every parameter comes from a file that the parameter benches write;
// a second set, blended in by a schedule, stands for the circuit after a temperature move. The data
// is scrambled NRZI from one file, a pathological line, or HD-SDI lines from a second file.
`timescale 1ns / 1ps

module loop_model;

  localparam real F_REF = 74.25e6;
  localparam real UI = 1.0 / 1.485e9;
  localparam int ENABLE_PERIOD = 21;

  // parameter grids: vctrl and vint from 0.30 to 1.40 V by 0.05 V
  localparam int NV = 23;
  localparam real V0 = 0.30;
  localparam real DV = 0.05;
  localparam int BANDS = 16;
  localparam int TRIMS = 32;
  localparam int MAX_BITS = 1 << 20;

  // two parameter sets: 0 at the corner, 1 after the move
  // tables on the grid, by band or trim code: ln f(vctrl), and vctrl - vint against vint
  localparam int LN_FREQ = 0, IDLE = 1, STEP_UP = 2, STEP_DOWN = 3, LEAK = 4;
  real tables [5][2][TRIMS * NV];
  real int_up [2][TRIMS];
  real int_down [2][TRIMS];
  real cint [2];
  real vmid [2];
  real preset_ohm [2];
  real latency [2];
  real width [2];

  // FSM
  logic clk_div8 = 0;
  logic rst_n = 0;
  logic ref_clk = 0;
  logic [3:0] band;
  logic [4:0] trim;
  logic pd_en, force_up, force_down, int_hold, vmid_en, cal_done;

  cal_fsm u_fsm (
    .clk(clk_div8), .rst_n, .ref_clk, .band, .trim, .pd_en, .force_up, .force_dn(force_down),
    .int_hold, .vmid_en, .cal_done
  );

  // data: scrambled bits, and whole HD-SDI lines
  logic data_bits [MAX_BITS];
  int bit_count;
  logic line_bits [MAX_BITS];
  int line_count = 0;
  longint data_origin = 0;

  // loop state
  real t = 0.0;
  real period = 1.0 / 742.5e6;
  real vint;
  real alpha = 0.0;
  longint cycle = 0;
  int enable_phase = 0;
  int enable_decision = -1;

  // one pending decision a lane: start time, sign and whether it meets an integral enable
  real pulse_start [2][4];
  int pulse_sign [2][4];
  bit pulse_enabled [2][4];
  int pulse_count [2];

  // input phase (UI) and the recovered clock's bookkeeping
  real phase_base = 0.0;
  longint boundary_ref;
  bit tracking_phase = 0;

  // ------------------------------------------------------------------------------------------
  // parameter file: "name index value" per line

  task automatic read_parameters(input string path, input int set);
    int fd, index, code;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      code = $fscanf(fd, "%s %d %f\n", name, index, value);
      if (code != 3) begin
        if (code <= 0 && $feof(fd)) break;
        $fatal(1, "%s: unreadable line after %s", path, name);
      end
      case (name)
        "ln_freq": tables[LN_FREQ][set][index] = value;
        "idle": tables[IDLE][set][index] = value;
        "step_up": tables[STEP_UP][set][index] = value;
        "step_down": tables[STEP_DOWN][set][index] = value;
        "leak": tables[LEAK][set][index] = value;
        "int_up": int_up[set][index] = value;
        "int_down": int_down[set][index] = value;
        "cint": cint[set] = value;
        "vmid": vmid[set] = value;
        "preset_ohm": preset_ohm[set] = value;
        "latency": latency[set] = value;
        "width": width[set] = value;
        default: $fatal(1, "%s: unknown parameter %s", path, name);
      endcase
    end
    $fclose(fd);
  endtask

  // bit file: one 0 or 1 a line
  task automatic read_bits(input string path, input int which, output int count);
    int fd, value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    count = 0;
    while (!$feof(fd)) begin
      if ($fscanf(fd, "%d\n", value) != 1) begin
        if ($feof(fd)) break;
        $fatal(1, "%s: unreadable bit after %0d", path, count);
      end
      if (count == MAX_BITS) $fatal(1, "%s holds more than %0d bits", path, MAX_BITS);
      if (which == 0) data_bits[count] = value[0];
      else line_bits[count] = value[0];
      count++;
    end
    $fclose(fd);
    if (count < 1000) $fatal(1, "%s holds %0d bits", path, count);
  endtask

  // ------------------------------------------------------------------------------------------
  // tables, linear in the grid and extended linearly past its ends, blended between the sets

  function automatic real grid(input int kind, input int set, input int row, input real v);
    real position;
    int index;
    position = (v - V0) / DV;
    index = int'($floor(position));
    if (index < 0) index = 0;
    if (index > NV - 2) index = NV - 2;
    return tables[kind][set][row * NV + index]
      + (position - index) * (tables[kind][set][row * NV + index + 1] - tables[kind][set][row * NV + index]);
  endfunction

  function automatic real blend(input real a, input real b);
    return a + alpha * (b - a);
  endfunction

  function automatic real lookup(input int kind, input int row, input real v);
    return blend(grid(kind, 0, row, v), grid(kind, 1, row, v));
  endfunction

  function automatic real frequency(input int code, input real vctrl);
    return $exp(lookup(LN_FREQ, code, vctrl));
  endfunction

  function automatic real idle_vctrl(input int code, input real v);
    return lookup(IDLE, code, v);
  endfunction

  // vctrl - vint for one lane's decision: half the step that both lanes forced give
  function automatic real lane_step(input int code, input real v, input int sign);
    real up, down, rest;
    rest = idle_vctrl(code, v);
    up = lookup(STEP_UP, code, v);
    down = lookup(STEP_DOWN, code, v);
    return sign > 0 ? (up - rest) / 2 : (down - rest) / 2;
  endfunction

  function automatic real lane_integral(input int code, input int sign);
    return sign > 0 ? blend(int_up[0][code], int_up[1][code]) / 2
                    : blend(int_down[0][code], int_down[1][code]) / 2;
  endfunction

  function automatic real leakage(input real v);
    return lookup(LEAK, 0, v);
  endfunction

  // free-running frequency error with the pump idle, ppm
  function automatic real free_ppm(input real v);
    return (frequency(band, v + idle_vctrl(trim, v)) / 742.5e6 - 1.0) * 1e6;
  endfunction

  // d ln f / d vint on the selected band
  function automatic real gain_per_volt(input real v);
    return ($ln(frequency(band, v + 0.01 + idle_vctrl(trim, v + 0.01)))
          - $ln(frequency(band, v - 0.01 + idle_vctrl(trim, v - 0.01)))) / 0.02;
  endfunction

  // ------------------------------------------------------------------------------------------
  // schedule

  typedef struct {
    int id;
    real duration;
    int data;           // 0 none, 1 scrambled, 2 pathological, 3 lines
    int modulation;     // 0 none, 1 sine, 2 step
    real amplitude;     // UI
    real modulation_hz;
    real alpha_end;     // blend reached at the end, or negative to keep it
    real offset_ppm;    // vint set at the start for this free-running frequency error
    real leak_seconds;  // vint moved at the start by this long a hold's leakage
    int trace;          // write every Nth cycle, 0 for none
    int enable_decision;  // line decision, counted from 0, that first meets the integral enable; -1 free
    int stop_on_done;
  } segment_t;

  int data_mode = 0;
  int modulation = 0;
  real amplitude = 0.0;
  real modulation_hz = 0.0;
  real segment_start = 0.0;

  function automatic real input_phase(input real time_s);
    if (modulation == 1) return phase_base + amplitude * $sin(2.0 * 3.14159265358979 * modulation_hz * (time_s - segment_start));
    return phase_base;
  endfunction

  function automatic bit data_at(input longint n);
    longint k, lines;
    k = n - data_origin;
    lines = longint'(line_count);
    if (data_mode == 2) return bit'(k >= 0 ? k / 20 : (k - 19) / 20);
    if (data_mode == 3) return line_bits[int'((k % lines + lines) % lines)];
    return data_bits[int'(n % bit_count)];
  endfunction

  // ------------------------------------------------------------------------------------------
  // one lane's edge sample: decision sign, phase error in UI (positive when the clock is late)

  task automatic sample_edge(input int lane, input real t_edge, output int sign, output real error,
                             output longint boundary);
    real position;
    position = t_edge / UI - input_phase(t_edge);
    boundary = longint'($floor(position + 0.5));
    error = position - boundary;
    sign = 0;
    if (data_mode != 0 && data_at(boundary - 1) != data_at(boundary)) sign = error > 0 ? 1 : -1;
  endtask

  // ------------------------------------------------------------------------------------------
  // main loop

  int trace_fd = 0;
  int slips;
  real worst_error;
  int cal_drops;
  bit last_done = 0;
  string last_state = "";

  task automatic run_cycle(input int trace_every, input int segment_id);
    int code, lane, n, sign;
    real vctrl_mean, overlap, t_edge, error, charge, free, start, stop;
    longint boundary;
    bit enable_now;

    code = int'(trim);

    // edge samples: lane a at ck90, lane b at ck270
    for (lane = 0; lane < 2; lane++) begin
      t_edge = t + (lane == 0 ? 0.25 : 0.75) * period;
      sample_edge(lane, t_edge, sign, error, boundary);
      // Letting go of data that is still there counts as a slip, so that a drop of cal_done cannot
      // hide the slips that it stops the count of.
      if (lane == 0 && !(data_mode != 0 && pd_en)) begin
        if (tracking_phase && data_mode != 0) slips++;
        tracking_phase = 0;
      end
      if (lane == 0 && data_mode != 0 && pd_en) begin
        if (!tracking_phase) begin
          boundary_ref = boundary;
          tracking_phase = 1;
        end else begin
          boundary_ref += 2;
          if (boundary != boundary_ref) begin
            slips++;
            boundary_ref = boundary;
          end
        end
        if (error > worst_error) worst_error = error;
        if (-error > worst_error) worst_error = -error;
        if (trace_every > 0 && cycle % trace_every == 0 && trace_fd != 0)
          $fwrite(trace_fd, "%.12e %.6f %.6f %0d\n", t_edge, input_phase(t_edge),
                  t_edge / UI - boundary_ref - 0.0, segment_id);
      end
      if (sign != 0 && pd_en && pulse_count[lane] < 4) begin
        n = pulse_count[lane]++;
        pulse_start[lane][n] = t_edge + blend(latency[0], latency[1]);
        pulse_sign[lane][n] = sign;
        pulse_enabled[lane][n] = 0;
      end
    end

    // A segment that names a decision places the enable on it, counting from its own first decision
    // in steps of the ten cycles between a pathological line's decisions.
    if (enable_decision >= 0 && pd_en)
      for (lane = 0; lane < 2; lane++)
        for (n = 0; n < pulse_count[lane]; n++)
          if (enable_decision >= 0 && pulse_start[lane][n] < t + period
              && pulse_start[lane][n] >= segment_start + blend(latency[0], latency[1])) begin
            enable_phase = ENABLE_PERIOD - int'((cycle + 10 * enable_decision) % longint'(ENABLE_PERIOD));
            enable_decision = -1;
          end

    // the integral enable, one cycle in 21, lands with the decisions of this cycle
    enable_now = ((cycle + enable_phase) % ENABLE_PERIOD) == 0;

    // pump: decisions and forces over this cycle
    vctrl_mean = vint + idle_vctrl(code, vint);
    charge = 0.0;
    for (lane = 0; lane < 2; lane++) begin
      if (force_up || force_down) begin
        sign = force_up ? 1 : -1;
        vctrl_mean += lane_step(code, vint, sign);
        if (enable_now && !int_hold) charge += sign * lane_integral(code, sign) * period;
      end
      for (n = 0; n < pulse_count[lane]; n++) begin
        start = pulse_start[lane][n];
        stop = start + blend(width[0], width[1]);
        overlap = (stop < t + period ? stop : t + period) - (start > t ? start : t);
        if (overlap > 0) vctrl_mean += lane_step(code, vint, pulse_sign[lane][n]) * overlap / period;
        // a decision meets the enable once, in the cycle where it starts
        if (start < t + period && !pulse_enabled[lane][n]) begin
          pulse_enabled[lane][n] = 1;
          if (enable_now && !int_hold)
            charge += pulse_sign[lane][n] * lane_integral(code, pulse_sign[lane][n]) * blend(width[0], width[1]);
        end
      end
      // drop finished decisions
      n = 0;
      while (n < pulse_count[lane]) begin
        if (pulse_start[lane][n] + blend(width[0], width[1]) <= t + period) begin
          for (int m = n; m < pulse_count[lane] - 1; m++) begin
            pulse_start[lane][m] = pulse_start[lane][m + 1];
            pulse_sign[lane][m] = pulse_sign[lane][m + 1];
            pulse_enabled[lane][m] = pulse_enabled[lane][m + 1];
          end
          pulse_count[lane]--;
        end else n++;
      end
    end

    // integral capacitor: pump, leakage, preset
    vint += (charge + leakage(vint) * period) / blend(cint[0], cint[1]);
    if (vmid_en)
      vint += (blend(vmid[0], vmid[1]) - vint)
            * (1.0 - $exp(-period / (blend(preset_ohm[0], preset_ohm[1]) * blend(cint[0], cint[1]))));

    // VCO
    period = 1.0 / frequency(int'(band), vctrl_mean);
    t += period;
    cycle++;
  endtask

  task automatic report_state();
    string name;
    name = u_fsm.state.name();
    if (name != last_state) begin
      $display("state %.3f us %s band %0d trim %0d vint %.5f ppm %.1f", t * 1e6, name, band, trim,
               vint, free_ppm(vint));
      last_state = name;
    end
  endtask

  task automatic run_segment(input segment_t s);
    real stop, alpha_start, vint_before;
    longint cycles;
    slips = 0;
    worst_error = 0.0;
    cal_drops = 0;
    alpha_start = alpha;
    if (s.alpha_end < 0.0) s.alpha_end = alpha;
    segment_start = t;

    if (s.data == 0 || data_mode == 0) tracking_phase = 0;
    if (s.data == 3 && line_count == 0) $fatal(1, "segment %0d plays lines, but no +lines= file was read", s.id);
    // the pathological pattern and the lines start with the segment that switches to them
    if ((s.data == 2 || s.data == 3) && s.data != data_mode)
      data_origin = longint'($ceil(t / UI - input_phase(t)));
    data_mode = s.data;
    if (s.modulation == 2) begin
      phase_base += s.amplitude;
      modulation = 0;
    end else begin
      modulation = s.modulation;
      amplitude = s.amplitude;
      modulation_hz = s.modulation_hz;
    end
    enable_decision = s.enable_decision;
    vint_before = vint;
    if (s.offset_ppm != 0.0)
      repeat (3) vint += (s.offset_ppm - free_ppm(vint)) * 1e-6 / gain_per_volt(vint);
    if (s.leak_seconds != 0.0) vint += leakage(vint) * s.leak_seconds / blend(cint[0], cint[1]);
    if (vint != vint_before)
      $display("kick %0d vint %.5f to %.5f ppm %.1f", s.id, vint_before, vint, free_ppm(vint));

    stop = t + s.duration;
    while (t < stop) begin
      if (s.alpha_end != alpha_start) alpha = alpha_start + (s.alpha_end - alpha_start) * (1.0 - (stop - t) / s.duration);
      run_cycle(s.trace, s.id);
      clk_div8 = cycle[2];
      ref_clk = ($floor(2.0 * F_REF * t) - 2.0 * $floor(F_REF * t)) >= 0.5;
      #1;
      if (last_done && !cal_done) cal_drops++;
      last_done = cal_done;
      if (cycle % 8 == 0) report_state();
      if (s.stop_on_done != 0 && cal_done) break;
    end
    alpha = s.alpha_end;
    $display("segment %0d time %.4f us band %0d trim %0d vint %.6f ppm %.2f cal_done %0d slips %0d worst_ui %.4f drops %0d",
             s.id, t * 1e6, band, trim, vint, free_ppm(vint), cal_done, slips, worst_error, cal_drops);
  endtask

  // ------------------------------------------------------------------------------------------

  initial begin
    string path, schedule_path, trace_path, bits_path;
    int fd, code;
    segment_t s;
    real reset_s;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "+params= is required");
    read_parameters(path, 0);
    if ($value$plusargs("moved=%s", path)) read_parameters(path, 1);
    else read_parameters(path, 1);
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "+bits= is required");
    read_bits(bits_path, 0, bit_count);
    if ($value$plusargs("lines=%s", bits_path)) read_bits(bits_path, 1, line_count);
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace_fd = $fopen(trace_path, "w");
      $fwrite(trace_fd, "time phase_in phase_out segment\n");
    end
    if (!$value$plusargs("schedule=%s", schedule_path)) $fatal(1, "+schedule= is required");

    // power-up: vint at 0 V, reset held for a microsecond of VCO cycles
    vint = 0.0;
    pulse_count[0] = 0;
    pulse_count[1] = 0;
    reset_s = 1e-6;
    while (t < reset_s) begin
      run_cycle(0, -1);
      clk_div8 = cycle[2];
      ref_clk = ($floor(2.0 * F_REF * t) - 2.0 * $floor(F_REF * t)) >= 0.5;
      #1;
    end
    rst_n = 1;

    fd = $fopen(schedule_path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", schedule_path);
    while (!$feof(fd)) begin
      code = $fscanf(fd, "%d %f %d %d %f %f %f %f %f %d %d %d\n", s.id, s.duration, s.data, s.modulation,
                     s.amplitude, s.modulation_hz, s.alpha_end, s.offset_ppm, s.leak_seconds, s.trace,
                     s.enable_decision, s.stop_on_done);
      if (code <= 0 && $feof(fd)) break;
      if (code != 12) $fatal(1, "%s: unreadable segment", schedule_path);
      run_segment(s);
    end
    $fclose(fd);
    if (trace_fd != 0) $fclose(trace_fd);
    $display("end %.4f us cycles %0d", t * 1e6, cycle);
    $finish;
  end

endmodule
