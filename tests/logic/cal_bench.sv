`timescale 1ns/1fs

// Self-checking testbench of cal_fsm with a behavioural VCO, loop filter and reference
module cal_bench;

  localparam real TARGET_HZ    = 742.5e6;
  localparam real REF_HZ       = 74.25e6;
  localparam real CLK_HZ       = TARGET_HZ / 8.0;
  localparam real REF_HALF_NS  = 0.5e9 / REF_HZ;
  localparam real WINDOW_S     = 14848.0 * 4.0 / REF_HZ;
  localparam real BAND_RATIO   = 1.05;
  localparam real PRESET_TAU_S = 3.0e-6;
  localparam real PULL_IN_HZ   = 0.25e6;
  localparam real LEAK_PER_S   = 0.05;
  localparam real PULL_MAX_MS  = 3.0;
  localparam real FREQ_PPM_MAX = 100.0;
  localparam int  BURSTS_MAX   = 24;

  // A forced burst of 16 clk cycles moves the frequency by one count of the 4096-period window
  // when the integral gain is 1.
  localparam real NOMINAL_SLOPE = (1.0 / 20480.0) / (16.0 / CLK_HZ);

  logic       clk = 1'b0, ref_clk = 1'b0, rst_n = 1'b0;
  logic [3:0] band;
  logic [4:0] trim;
  logic       pd_en, force_up, force_dn, int_hold, vmid_en, cal_done;

  cal_fsm u_fsm (.*);

  // behavioural VCO and loop filter
  real band_hz [16];
  real table_scale = 1.0;
  real offset = 0.0;
  real step_per_code_hz = 0.0;
  real integral_gain = 1.0;
  real leak_per_s = LEAK_PER_S;
  real free_ppm = 0.0;
  real data_ppm = 0.0;
  bit  ref_running = 1'b1;

  // vint rails, as offsets of the free-running frequency from the band's at the preset
  bit  rail_on = 1'b0;
  real rail_low = -1.0, rail_high = 1.0;

  function automatic real free_hz();
    return band_hz[band] * table_scale * (1.0 + offset);
  endfunction

  function automatic real vco_hz();
    real forced;
    forced = real'(int'(force_up) - int'(force_dn));
    return free_hz() + forced * step_per_code_hz * (16.0 + real'(trim));
  endfunction

  function automatic real data_hz();
    return TARGET_HZ * (1.0 + data_ppm * 1.0e-6);
  endfunction

  // vint moves by the preset, the forced integral path and leakage, within its rails; pd_en stands
  // for a locked loop that holds the VCO on the data rate while it is within pull-in.
  function automatic void advance(real dt);
    real forced;
    free_ppm = (free_hz() / TARGET_HZ - 1.0) * 1.0e6;
    if (vmid_en) begin
      offset = offset - offset * dt / PRESET_TAU_S;
    end else begin
      offset = offset - leak_per_s * dt;
      forced = real'(int'(force_up) - int'(force_dn));
      if (!int_hold) offset = offset + forced * integral_gain * NOMINAL_SLOPE * dt;
      if (pd_en && (free_hz() - data_hz()) < PULL_IN_HZ && (data_hz() - free_hz()) < PULL_IN_HZ)
        offset = data_hz() / (band_hz[band] * table_scale) - 1.0;
    end
    if (rail_on && offset > rail_high) offset = rail_high;
    if (rail_on && offset < rail_low)  offset = rail_low;
  endfunction

  // the half period is never zero, whatever Verilator assumes of a computed delay
  always begin : vco
    real half_ns;
    half_ns = 4.0e9 / vco_hz();
    /* verilator lint_off ZERODLY */
    #(half_ns);
    /* verilator lint_on ZERODLY */
    advance(half_ns * 1.0e-9);
    clk = ~clk;
  end

  always begin : reference
    #(REF_HALF_NS);
    if (ref_running) ref_clk = ~ref_clk;
  end

  // failures
  string case_name;
  int    failures = 0;
  bit    reported [string];

  function automatic void fail(string message);
    failures++;
    $display("FAIL %s: %s (at %0.3f ms)", case_name, message, $realtime * 1.0e-6);
  endfunction

  function automatic void fail_once(string kind, string message);
    if (!reported.exists(kind)) begin
      reported[kind] = 1'b1;
      fail(message);
    end
  endfunction

  // monitors, sampled on the falling clk edge
  string state_name = "", states [$];
  int    last_state = -1;
  bit    monitor_on = 1'b0;
  bit    last_force_up, last_force_dn, last_cal_done;
  string sampled_state;
  logic [3:0] held_band;
  logic [4:0] held_trim;
  int    held_gain;
  real   last_rise_ns, release_ns, done_ns;
  real   done_ppm [$];
  int    pulls, bursts, pull_bursts, gave_up, halvings, drops;
  int    most_bursts = 0;
  real   worst_done_ppm = 0.0;
  real   pull_start_ns, pull_ms [$], pull_errors [$];
  real   first_ratio = 0.8;
  int    segment_force [$], segment_trim [$];
  longint segment_cycles [$];
  int    current_force, current_trim;
  longint current_cycles;
  int    trials;
  real   trim_end_ppm;

  always @(posedge clk) last_rise_ns = $realtime;

  always @(band or trim)
    if (monitor_on && rst_n && $realtime != last_rise_ns) fail_once("edge", "band or trim changed away from a clk edge");

  function automatic bit in_state(string name);
    return state_name == name;
  endfunction

  function automatic real magnitude(real value);
    return value < 0 ? -value : value;
  endfunction

  function automatic void check_trim_windows();
    int first, last, count, force_order [$];
    longint up_first, down, up_last;
    trials = 0;
    first  = 0;
    while (first < segment_trim.size()) begin
      last = first;
      while (last + 1 < segment_trim.size() && segment_trim[last + 1] == segment_trim[first]) last++;
      count = last - first + 1;
      trials++;
      if (count != 3 || segment_force[first] != 1 || segment_force[first + 1] != 2 || segment_force[last] != 1) begin
        fail($sformatf("trim trial at code %0d forced %0d segments, not up, down, down, up", segment_trim[first], count));
      end else begin
        up_first = segment_cycles[first];
        down     = segment_cycles[first + 1];
        up_last  = segment_cycles[last];
        if (up_first < 74000 || up_first > 75000 || up_last < 74000 || up_last > 75000
            || down < 2 * 74000 || down > 2 * 75000)
          fail($sformatf("trim trial at code %0d has windows of %0d, %0d and %0d cycles",
                         segment_trim[first], up_first, down, up_last));
      end
      first = last + 1;
    end
    if (trials < 5 || trials > 6) fail($sformatf("trim took %0d trials", trials));
  endfunction

  // The first burst of a pull may overshoot by first_ratio, because the FSM learns the integral
  // gain only from its result.
  function automatic void check_pull();
    real duration_ms, earlier, later, growth, overshoot;
    duration_ms = ($realtime - pull_start_ns) * 1.0e-6;
    pull_ms.push_back(duration_ms);
    if (pull_bursts > most_bursts) most_bursts = pull_bursts;
    if (duration_ms > PULL_MAX_MS) fail($sformatf("pull took %0.2f ms", duration_ms));
    if (magnitude(free_ppm) > FREQ_PPM_MAX) fail($sformatf("pull ended with the VCO %0.1f ppm off", free_ppm));
    for (int k = 1; k < pull_errors.size(); k++) begin
      earlier   = magnitude(pull_errors[k - 1]);
      later     = magnitude(pull_errors[k]);
      growth    = k == 1 && first_ratio > 0.8 ? first_ratio : 0.8;
      overshoot = k == 1 && first_ratio > 0.5 ? first_ratio : 0.5;
      if (later > growth * earlier + 100.0)
        fail($sformatf("pull error went from %0.0f to %0.0f ppm", pull_errors[k - 1], pull_errors[k]));
      else if (pull_errors[k] * pull_errors[k - 1] < 0 && later > overshoot * earlier + 100.0)
        fail($sformatf("pull overshot from %0.0f to %0.0f ppm", pull_errors[k - 1], pull_errors[k]));
    end
  endfunction

  function automatic void check_given_up();
    gave_up++;
    if (pull_bursts > BURSTS_MAX)
      fail($sformatf("a pull that could not converge went on for %0d bursts", pull_bursts));
  endfunction

  always @(negedge clk) if (monitor_on && rst_n) begin
    string previous;
    int    force_code;
    bit    entered;

    entered = int'(u_fsm.state) != last_state;
    if (entered) begin
      previous   = state_name;
      last_state = int'(u_fsm.state);
      state_name = u_fsm.state.name();
      states.push_back(state_name);

      if (previous == "TRIM") begin
        segment_force.push_back(current_force);
        segment_trim.push_back(current_trim);
        segment_cycles.push_back(current_cycles);
        if (in_state("REPULL")) begin
          check_trim_windows();
          trim_end_ppm = free_ppm;
        end
      end
      if ((previous == "PULL" || previous == "REPULL") && in_state("PRESET")) begin
        check_given_up();
      end else if ((previous == "PULL" || previous == "REPULL") && !in_state("REF_LOST")) begin
        pull_errors.push_back(free_ppm);
        check_pull();
      end
      if (in_state("PULL") || in_state("REPULL")) begin
        pulls++;
        pull_bursts   = 0;
        pull_start_ns = $realtime;
        pull_errors.delete();
      end
      if (in_state("TRIM")) begin
        segment_force.delete();
        segment_trim.delete();
        segment_cycles.delete();
        current_force  = -1;
        current_cycles = 0;
      end
    end

    if (vmid_en != (in_state("PRESET") || in_state("BAND_SEARCH")))
      fail_once("vmid", $sformatf("vmid_en %0d in %s", vmid_en, state_name));
    if (in_state("TRIM") && !int_hold) fail_once("hold", "int_hold low during the trim");
    if ((pd_en || cal_done) != in_state("TRACK") || pd_en != cal_done)
      fail_once("track", $sformatf("pd_en %0d and cal_done %0d in %s", pd_en, cal_done, state_name));
    if ((force_up || force_dn) && !(in_state("PULL") || in_state("REPULL") || in_state("TRIM")))
      fail_once("force", $sformatf("forced in %s", state_name));
    if (force_up && force_dn) fail_once("both", "forced up and down at once");

    // each code changes only in its own search, its first trial and the final pick included
    if (band != held_band && sampled_state != "BAND_SEARCH" && !in_state("BAND_SEARCH"))
      fail_once("band", $sformatf("band changed in %s", state_name));
    if (trim != held_trim && sampled_state != "TRIM" && !in_state("TRIM"))
      fail_once("trim", $sformatf("trim changed in %s", state_name));
    held_band     = band;
    held_trim     = trim;
    sampled_state = state_name;
    if (vmid_en && in_state("BAND_SEARCH") && !int_hold) fail_once("preset", "int_hold low during the band search");

    // trim windows as segments of constant force and code
    if (in_state("TRIM")) begin
      force_code = force_up ? 1 : force_dn ? 2 : 0;
      if (force_code != current_force || int'(trim) != current_trim) begin
        if (current_force >= 0) begin
          segment_force.push_back(current_force);
          segment_trim.push_back(current_trim);
          segment_cycles.push_back(current_cycles);
        end
        current_force  = force_code;
        current_trim   = int'(trim);
        current_cycles = 0;
      end
      current_cycles++;
    end

    if ((in_state("PULL") || in_state("REPULL")) && ((force_up && !last_force_up) || (force_dn && !last_force_dn))) begin
      bursts++;
      pull_bursts++;
      pull_errors.push_back(free_ppm);
    end
    // the gain returns to its start value with each new pull, which is no halving
    if ((in_state("PULL") || in_state("REPULL")) && !entered && int'(u_fsm.gain) < held_gain) halvings++;
    held_gain = int'(u_fsm.gain);

    if (cal_done && !last_cal_done) begin
      done_ns = $realtime;
      done_ppm.push_back(free_ppm);
      if (magnitude(free_ppm) > magnitude(worst_done_ppm)) worst_done_ppm = free_ppm;
      if (magnitude(free_ppm) > FREQ_PPM_MAX)
        fail($sformatf("cal_done with the VCO %0.1f ppm off", free_ppm));
    end
    if (!cal_done && last_cal_done) drops++;

    last_force_up = force_up;
    last_force_dn = force_dn;
    last_cal_done = cal_done;
  end

  // case set-up
  real trim_ideal;

  task automatic setup(string name, int right_band, real band_offset, real ideal, real gain);
    case_name = name;
    for (int b = 0; b < 16; b++) band_hz[b] = TARGET_HZ * (1.0 + band_offset) * $pow(BAND_RATIO, b - right_band);
    trim_ideal       = ideal;
    step_per_code_hz = 400.0 / WINDOW_S / (16.0 + ideal);
    integral_gain    = gain;
    table_scale      = 1.0;
    leak_per_s       = LEAK_PER_S;
    data_ppm         = 0.0;
    rail_on          = 1'b0;
    rail_low         = -1.0;
    rail_high        = 1.0;
    first_ratio      = 0.8;
  endtask

  // the codes whose step lies within four counts of the best code's distance from the target
  function automatic bit trim_accepted(int code);
    real best, distance;
    best = 1.0e9;
    for (int t = 0; t < 32; t++) begin
      distance = 200.0 * (16.0 + t) / (16.0 + trim_ideal) - 200.0;
      distance = distance < 0 ? -distance : distance;
      if (distance < best) best = distance;
    end
    distance = 200.0 * (16.0 + code) / (16.0 + trim_ideal) - 200.0;
    distance = distance < 0 ? -distance : distance;
    return distance <= best + 4.0;
  endfunction

  // The waits sample on the rising edge, half a cycle after the monitors, so both see the same state.
  task automatic wait_state(string name, real limit_ms, output bit found);
    real deadline;
    deadline = $realtime + limit_ms * 1.0e6;
    found = 1'b0;
    while (!found && $realtime < deadline) begin
      @(posedge clk);
      found = monitor_on && state_name == name;
    end
  endtask

  task automatic wait_done(bit level, real limit_ms, output bit found);
    real deadline;
    deadline = $realtime + limit_ms * 1.0e6;
    found = cal_done == level;
    while (!found && $realtime < deadline) begin
      @(posedge clk);
      found = cal_done == level;
    end
  endtask

  task automatic hold_track(real duration_ms);
    real deadline;
    deadline = $realtime + duration_ms * 1.0e6;
    while ($realtime < deadline) begin
      @(posedge clk);
      if (!cal_done) begin
        fail_once("steady", "cal_done dropped while the VCO stayed on frequency");
        return;
      end
    end
  endtask

  // data rate ramped in steps of 10 us, slowly enough for the locked loop to follow it
  task automatic move_data(real to_ppm, real ramp_ms);
    real from_ppm;
    int  steps;
    from_ppm = data_ppm;
    steps    = int'(ramp_ms * 100.0);
    for (int k = 1; k <= steps; k++) begin
      #(10.0e3);
      data_ppm = from_ppm + (to_ppm - from_ppm) * real'(k) / real'(steps);
    end
  endtask

  // reset, release, and wait for the first cal_done
  task automatic calibrate(int expected_band, real limit_ms, output bit done);
    monitor_on  = 1'b0;
    rst_n       = 1'b0;
    ref_running = 1'b1;
    offset      = -0.5;
    reported.delete();
    states.delete();
    done_ppm.delete();
    pull_ms.delete();
    state_name   = "";
    last_state   = -1;
    pulls        = 0;
    bursts       = 0;
    pull_bursts  = 0;
    gave_up      = 0;
    halvings     = 0;
    drops        = 0;
    trials       = 0;
    trim_end_ppm = 0.0;
    #200;
    if (band !== 4'd8 || trim !== 5'd16 || vmid_en !== 1'b1 || int_hold !== 1'b1 || pd_en !== 1'b0
        || force_up !== 1'b0 || force_dn !== 1'b0 || cal_done !== 1'b0)
      fail("outputs in reset are not band 8, trim 16, vmid_en and int_hold high, the rest low");
    held_band     = band;
    held_trim     = trim;
    held_gain     = int'(u_fsm.gain);
    sampled_state = "";
    last_force_up = 1'b0;
    last_force_dn = 1'b0;
    last_cal_done = 1'b0;
    @(negedge clk);
    rst_n      = 1'b1;
    monitor_on = 1'b1;
    release_ns = $realtime;
    wait_done(1'b1, limit_ms, done);
    if (!done) begin
      fail($sformatf("no cal_done within %0.0f ms", limit_ms));
      return;
    end
    if (int'(band) != expected_band) fail($sformatf("band %0d, expected %0d", band, expected_band));
    if (!trim_accepted(int'(trim))) fail($sformatf("trim %0d, the nearest code to %0.1f is expected", trim, trim_ideal));
  endtask

  function automatic string sequence_text(int from);
    string text = "";
    for (int k = from; k < states.size(); k++) text = {text, k > from ? " " : "", states[k]};
    return text;
  endfunction

  function automatic void expect_sequence(int from, string expected);
    if (sequence_text(from) != expected)
      fail($sformatf("states %s, expected %s", sequence_text(from), expected));
  endfunction

  function automatic void summary();
    string text = "", errors = "";
    foreach (pull_ms[k]) text = {text, $sformatf(" %0.2f", pull_ms[k])};
    foreach (done_ppm[k]) errors = {errors, $sformatf(" %0.1f", done_ppm[k])};
    $display("%s: band %0d, trim %0d, %0d trim trials, pulls of%s ms, %0d bursts, cal_done after %0.2f ms at%s ppm",
             case_name, band, trim, trials, text, bursts, (done_ns - release_ns) * 1.0e-6, errors);
  endfunction

  // cases
  task automatic case_nominal();
    bit   ok;
    int   mark;
    logic [3:0] band_kept;
    logic [4:0] trim_kept;

    setup("nominal", 8, -0.012, 13.1, 1.0);
    calibrate(8, 30.0, ok);
    if (!ok) return;
    expect_sequence(0, "PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    if (trim_end_ppm > -200.0 && trim_end_ppm < 200.0)
      fail($sformatf("the trim ended only %0.0f ppm off, so the re-pull was not exercised", trim_end_ppm));
    summary();
    band_kept = band;
    trim_kept = trim;

    // frequency jump in track
    hold_track(1.0);
    mark = states.size();
    table_scale = 1.002;
    wait_done(1'b0, 0.6, ok);
    if (!ok) fail("cal_done stayed high after a 2000 ppm jump");
    wait_done(1'b1, 3.5, ok);
    if (!ok) fail("cal_done did not return after the jump");
    expect_sequence(mark, "REPULL TRACK");
    if (band != band_kept || trim != trim_kept) fail("the jump changed the codes");
    hold_track(0.5);

    // reference lost in track
    mark = states.size();
    ref_running = 1'b0;
    wait_done(1'b0, 0.5, ok);
    if (!ok) fail("cal_done stayed high without the reference");
    #(0.5e6);
    ref_running = 1'b1;
    wait_done(1'b1, 3.5, ok);
    if (!ok) fail("cal_done did not return with the reference");
    expect_sequence(mark, "REF_LOST REPULL TRACK");
    if (band != band_kept || trim != trim_kept) fail("the lost reference changed the codes");
    $display("%s: jump and lost reference in track recovered with band %0d, trim %0d", case_name, band, trim);
  endtask

  task automatic case_band_zero();
    bit ok;
    setup("band 0", 0, 0.015, -3.0, 0.6);
    calibrate(0, 30.0, ok);
    if (!ok) return;
    expect_sequence(0, "PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    summary();
  endtask

  // The reference also stops for 20 us in the band search, which must start again with vmid_en high.
  task automatic case_band_top();
    bit ok, seen;
    setup("band 15", 15, -0.01, 35.0, 0.6);
    fork
      calibrate(15, 30.0, ok);
      begin
        wait_state("BAND_SEARCH", 0.1, seen);
        if (!seen) begin
          fail("no band search within 0.1 ms");
        end else begin
          #(10.0e3);
          ref_running = 1'b0;
          #(20.0e3);
          if (!in_state("BAND_SEARCH") || band != 4'd8) fail("the band search did not start again without the reference");
          ref_running = 1'b1;
        end
      end
    join
    if (!ok) return;
    expect_sequence(0, "PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    summary();
  endtask

  task automatic case_weak_integral();
    bit ok;
    setup("weak integral", 8, 0.022, 20.1, 0.3);
    calibrate(8, 30.0, ok);
    if (!ok) return;
    expect_sequence(0, "PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    summary();
  endtask

  // Twice the nominal integral gain, so the first burst of each pull overshoots by about its own
  // size and the FSM must halve the gain.
  task automatic case_strong_integral();
    bit ok;
    setup("strong integral", 8, -0.012, 13.1, 2.0);
    first_ratio = 1.1;
    calibrate(8, 30.0, ok);
    if (!ok) return;
    expect_sequence(0, "PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    if (halvings < 2) fail($sformatf("the gain was halved %0d times in two pulls", halvings));
    summary();
  endtask

  task automatic case_lost_in_trim();
    bit ok, seen;
    int mark;
    logic [3:0] band_kept;
    setup("reference lost in trim", 6, 0.008, 9.9, 0.6);
    fork
      calibrate(6, 30.0, ok);
      begin
        wait_state("TRIM", 10.0, seen);
        if (!seen) begin
          fail("no trim within 10 ms");
        end else begin
          #(3.0e6);
          band_kept = band;
          mark = states.size();
          ref_running = 1'b0;
          wait_state("REF_LOST", 2.0, seen);
          if (!seen) fail("no REF_LOST within 2 ms of the reference stopping");
          if (cal_done || force_up || force_dn) fail("cal_done or a force with the reference lost");
          #(1.0e6);
          if (band != band_kept) fail("the band changed without the reference");
          ref_running = 1'b1;
        end
      end
    join
    if (!ok) return;
    expect_sequence(mark, "REF_LOST PULL TRIM REPULL TRACK");
    summary();
  endtask

  // With no integral path and no leakage the VCO stays 135 ppm fast, which the count reads as 2 or
  // 3. The pull must not end there, but give up and search again. The integral path then returns.
  task automatic case_pull_stop();
    bit ok, seen;
    setup("pull stop at +135 ppm", 8, 135.0e-6, 13.1, 0.0);
    leak_per_s = 0.0;
    fork
      calibrate(8, 50.0, ok);
      begin
        wait_state("PULL", 1.0, seen);
        if (seen) wait_state("PRESET", 10.0, seen);
        if (!seen) fail("a pull that could not move the frequency did not go back to the preset within 10 ms");
        integral_gain = 1.0;
      end
    join
    if (!ok) return;
    expect_sequence(0, "PRESET BAND_SEARCH PULL PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    if (gave_up != 1) fail($sformatf("%0d pulls gave up", gave_up));
    summary();
  endtask

  // vint held at a rail, in the first pull and then in a re-pull from track; each time the FSM
  // gives up, and the rail is released once it is back in the preset.
  task automatic case_rail();
    bit ok, seen;
    int mark;
    setup("vint at a rail", 8, -0.02, 13.1, 1.0);
    rail_on   = 1'b1;
    rail_high = 0.005;
    fork
      calibrate(8, 50.0, ok);
      begin
        wait_state("PULL", 1.0, seen);
        if (seen) wait_state("PRESET", 20.0, seen);
        if (!seen) fail("a pull against the upper rail did not go back to the preset within 20 ms");
        rail_on = 1'b0;
      end
    join
    if (!ok) return;
    expect_sequence(0, "PRESET BAND_SEARCH PULL PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    summary();

    hold_track(0.5);
    mark        = states.size();
    rail_on     = 1'b1;
    rail_low    = offset;
    rail_high   = 1.0;
    table_scale = 1.002;
    wait_state("PRESET", 20.0, seen);
    if (!seen) fail("a re-pull against the lower rail did not go back to the preset within 20 ms");
    rail_on = 1'b0;
    wait_done(1'b1, 30.0, ok);
    if (!ok) fail("no cal_done within 30 ms of the rail's release");
    expect_sequence(mark, "REPULL PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    if (gave_up != 2) fail($sformatf("%0d pulls gave up, expected 2", gave_up));
    $display("%s: both stuck pulls gave up, and the calibration ended with band %0d, trim %0d", case_name, band, trim);
  endtask

  function automatic string watch_name(real to_ppm);
    string sign;
    sign = to_ppm > 0 ? "+" : "";
    return $sformatf("watch at %s%0.0f ppm", sign, to_ppm);
  endfunction

  // The data moves in track while the loop follows it. Within 400 ppm the watch holds, beyond
  // 600 ppm it must re-pull, after which the loop is out of pull-in and the FSM tracks again.
  task automatic watch_hold(real to_ppm);
    int mark, drops_before;
    case_name    = watch_name(to_ppm);
    mark         = states.size();
    drops_before = drops;
    move_data(to_ppm, 1.0);
    #(1.5e6);
    if (magnitude(free_ppm - to_ppm) > 1.0) fail($sformatf("the loop did not follow the data, VCO at %0.1f ppm", free_ppm));
    move_data(0.0, 1.0);
    #(0.5e6);
    if (drops != drops_before) fail("cal_done dropped");
    expect_sequence(mark, "");
  endtask

  task automatic watch_repull(real to_ppm);
    bit ok;
    int mark;
    case_name = watch_name(to_ppm);
    mark      = states.size();
    fork
      move_data(to_ppm, 1.0);
      begin
        wait_done(1'b0, 2.0, ok);
        if (!ok) fail("cal_done stayed high");
      end
    join
    wait_done(1'b1, 3.5, ok);
    if (!ok) fail("cal_done did not return after the re-pull");
    move_data(0.0, 1.0);
    hold_track(1.0);
    expect_sequence(mark, "REPULL TRACK");
  endtask

  task automatic case_watch();
    bit ok;
    setup("watch", 8, 0.006, 13.1, 1.0);
    calibrate(8, 30.0, ok);
    if (!ok) return;
    summary();
    hold_track(0.5);
    watch_hold(400.0);
    watch_hold(-400.0);
    watch_repull(600.0);
    watch_repull(-600.0);
    $display("watch: held at +400 and -400 ppm, re-pulled at +600 and -600 ppm, %0d cal_done drops", drops);
  endtask

  initial begin
    case_nominal();
    case_band_zero();
    case_band_top();
    case_weak_integral();
    case_strong_integral();
    case_lost_in_trim();
    case_pull_stop();
    case_rail();
    case_watch();
    $display("most bursts in a converging pull: %0d; worst error at cal_done: %0.1f ppm", most_bursts, worst_done_ppm);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
