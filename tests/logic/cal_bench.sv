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
  localparam real FREQ_PPM_MAX = 150.0;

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
  real free_ppm = 0.0;
  bit  ref_running = 1'b1;

  function automatic real free_hz();
    return band_hz[band] * table_scale * (1.0 + offset);
  endfunction

  function automatic real vco_hz();
    real forced;
    forced = real'(int'(force_up) - int'(force_dn));
    return free_hz() + forced * step_per_code_hz * (16.0 + real'(trim));
  endfunction

  // vint moves by the preset, the forced integral path and leakage; pd_en stands for a locked
  // loop that holds the VCO on the data rate while it is within pull-in.
  function automatic void advance(real dt);
    real forced;
    free_ppm = (free_hz() / TARGET_HZ - 1.0) * 1.0e6;
    if (vmid_en) begin
      offset = offset - offset * dt / PRESET_TAU_S;
    end else begin
      offset = offset - LEAK_PER_S * dt;
      forced = real'(int'(force_up) - int'(force_dn));
      if (!int_hold) offset = offset + forced * integral_gain * NOMINAL_SLOPE * dt;
      if (pd_en && (free_hz() - TARGET_HZ) < PULL_IN_HZ && (TARGET_HZ - free_hz()) < PULL_IN_HZ)
        offset = TARGET_HZ / (band_hz[band] * table_scale) - 1.0;
    end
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
  real   last_rise_ns, release_ns, done_ns;
  real   done_ppm [$];
  int    pulls, bursts;
  real   pull_start_ns, pull_ms [$], pull_errors [$];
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

  function automatic void check_pull();
    real duration_ms, earlier, later;
    duration_ms = ($realtime - pull_start_ns) * 1.0e-6;
    pull_ms.push_back(duration_ms);
    if (duration_ms > PULL_MAX_MS) fail($sformatf("pull took %0.2f ms", duration_ms));
    for (int k = 1; k < pull_errors.size(); k++) begin
      earlier = pull_errors[k - 1] < 0 ? -pull_errors[k - 1] : pull_errors[k - 1];
      later  = pull_errors[k] < 0 ? -pull_errors[k] : pull_errors[k];
      if (later > 0.8 * earlier + 100.0)
        fail($sformatf("pull error went from %0.0f to %0.0f ppm", pull_errors[k - 1], pull_errors[k]));
      else if (pull_errors[k] * pull_errors[k - 1] < 0 && later > 0.5 * earlier + 100.0)
        fail($sformatf("pull overshot from %0.0f to %0.0f ppm", pull_errors[k - 1], pull_errors[k]));
    end
  endfunction

  always @(negedge clk) if (monitor_on && rst_n) begin
    string previous;
    int    force_code;

    if (int'(u_fsm.state) != last_state) begin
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
      if ((previous == "PULL" || previous == "REPULL") && !in_state("REF_LOST")) begin
        pull_errors.push_back(free_ppm);
        check_pull();
      end
      if (in_state("PULL") || in_state("REPULL")) begin
        pulls++;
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

    // each code changes only in its own search, the final pick included
    if (band != held_band && sampled_state != "BAND_SEARCH") fail_once("band", $sformatf("band changed in %s", state_name));
    if (trim != held_trim && sampled_state != "TRIM") fail_once("trim", $sformatf("trim changed in %s", state_name));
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
      pull_errors.push_back(free_ppm);
    end

    if (cal_done && !last_cal_done) begin
      done_ns = $realtime;
      done_ppm.push_back(free_ppm);
      if (free_ppm > FREQ_PPM_MAX || free_ppm < -FREQ_PPM_MAX)
        fail($sformatf("cal_done with the VCO %0.0f ppm off", free_ppm));
    end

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

  // reset, release, and wait for the first cal_done
  task automatic calibrate(int expected_band, output bit done);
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
    trials       = 0;
    trim_end_ppm = 0.0;
    #200;
    if (band !== 4'd8 || trim !== 5'd16 || vmid_en !== 1'b1 || int_hold !== 1'b1 || pd_en !== 1'b0
        || force_up !== 1'b0 || force_dn !== 1'b0 || cal_done !== 1'b0)
      fail("outputs in reset are not band 8, trim 16, vmid_en and int_hold high, the rest low");
    held_band     = band;
    held_trim     = trim;
    sampled_state = "";
    last_force_up = 1'b0;
    last_force_dn = 1'b0;
    last_cal_done = 1'b0;
    @(negedge clk);
    rst_n      = 1'b1;
    monitor_on = 1'b1;
    release_ns = $realtime;
    wait_done(1'b1, 30.0, done);
    if (!done) begin
      fail("no cal_done within 30 ms");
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
    string text = "";
    foreach (pull_ms[k]) text = {text, $sformatf(" %0.2f", pull_ms[k])};
    $display("%s: band %0d, trim %0d, %0d trim trials, pulls of%s ms, %0d bursts, cal_done after %0.2f ms",
             case_name, band, trim, trials, text, bursts, (done_ns - release_ns) * 1.0e-6);
  endfunction

  // cases
  task automatic case_nominal();
    bit   ok;
    int   mark;
    logic [3:0] band_kept;
    logic [4:0] trim_kept;

    setup("nominal", 8, -0.012, 13.1, 1.0);
    calibrate(8, ok);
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
    calibrate(0, ok);
    if (!ok) return;
    expect_sequence(0, "PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    summary();
  endtask

  // The reference also stops for 20 us in the band search, which must start again with vmid_en high.
  task automatic case_band_top();
    bit ok, seen;
    setup("band 15", 15, -0.01, 35.0, 0.6);
    fork
      calibrate(15, ok);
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
    calibrate(8, ok);
    if (!ok) return;
    expect_sequence(0, "PRESET BAND_SEARCH PULL TRIM REPULL TRACK");
    summary();
  endtask

  task automatic case_lost_in_trim();
    bit ok, seen;
    int mark;
    logic [3:0] band_kept;
    setup("reference lost in trim", 6, 0.008, 9.9, 0.6);
    fork
      calibrate(6, ok);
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

  initial begin
    case_nominal();
    case_band_zero();
    case_band_top();
    case_weak_integral();
    case_lost_in_trim();
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
