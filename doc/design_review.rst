Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the specification added
three cases (R11 to R13). A review of the first cut, with its benches run at crossings of the ranges,
added R14 to R21. A review of the model and the calibration logic added R22 to R28, and a review of the transistor cells, the
plain decks and the drawn VCO added R29 to R33, the work on it R34, and the start-up rows' conditions R35. Each row gives the failing case, its severity, the fix, and the test or run
that covers it. "Open" means the covering test is not built yet and the case stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A transistor run that starts at the end of a 100 ppm pull is outside the loop's hold range
       (0.25 MHz) and relaxes with a 2.5 us time constant, longer than the run, so slew reads 20 % low
       and the loop can slip.
     - blocking
     - Start codes from the model's calibration at the same corner after 40 us of tracking, then a
       60 ns open-loop run on the whole netlist, its frequency from a line through every clock edge after 12 ns, and up to three
       secant steps of vint while the start is more than 20 ppm off. Slew is the mean of a rising and
       a falling ramp.
     - ``loop.model_vint_v``, ``loop.start_ppm_model``, ``loop.vint_step_mv``, ``loop.start_ppm``,
       ``slew.offset_muis``
     - runs
   * - R2
     - The peak-to-peak definition of jitter transfer puts 0.5 MUI/s at 1.77 MHz, on the 1.8 MHz limit.
     - serious
     - Transfer is taken at the modulation frequency (sine fit), 2.87 MHz per MUI/s.
     - ``model.f3db_mhz`` beside ``model.f3db_pp_mhz``; the transfer script's known-answer tests
     - runs
   * - R3
     - Integral charge per decision below switch charge injection moves the integral balance.
     - serious
     - C_int of 200 pF, integral output enabled one VCO cycle in 21 with Icp/20 a lane (R15), dummy
       switches, break-before-make steering, Icp of 8 uA.
     - ``cp_pulse.error_pct`` (project row cp_pulse_error)
     - runs
   * - R4
     - The band-search point moves outside the VCO budget when a pass switch sits at mid-rail.
     - serious
     - Divider legs switched at the rails, midpoint wired to vint; search at the real preset.
     - ``vco_tune.vmid``, rows vco_vctrl_cal and vco_vctrl_moved
     - runs
   * - R5
     - A regular input pair can't follow vint at ss_1v62_m40.
     - serious
     - Folded cascode with a native nfet_03v3_nvt input pair.
     - ``cp_amp_ac.follow_mv`` and ``cp_amp_ac.pm_deg`` at 0.5, 0.85 and 1.2 V
     - runs
   * - R6
     - Power-up deadlock: no ring, no FSM clock, no preset.
     - serious
     - Preset is the FSM's reset state; the ring runs on every band at vctrl = 0 V.
     - ``vco_start.start_ns`` from a supply ramp with vint at 0 V; ``cal_reset``
     - runs
   * - R7
     - vint leakage during the 16 ms slew trim skews the trim and the handover.
     - serious
     - Up, down, down, up windows; re-pull after the trim; leakage measured and fed to the model.
     - ``lf_hold.leak_pa`` (project row lf_leakage); ``cal_bench``; the model's calibration, with the
       leakage measured at the corner
     - runs
   * - R8
     - The whole-circuit transient may not fit CI.
     - serious
     - Two benches a corner, ``loop`` and ``slew``; the CPU time of a 50 ns slice sets ``minutes``.
     - CPU times in the README; CI's wall time
     - runs
   * - R9
     - Both lanes change together at the output mux, so dout carries runts.
     - minor
     - One lane passes a latch transparent on the opposite phase.
     - ``loop.eye_ui``
     - runs
   * - R10
     - The first trim step is 6.25 %.
     - minor
     - Budget reads 6.25 % at the lowest code.
     - ``model.slew_muis`` and ``model.trim`` at every corner; row slew_agreement
     - runs; agreement pending
   * - R11
     - A pathological line gives one decision every 10 VCO cycles; with an integral enable one cycle in
       eight the decisions can all miss the enabled cycle, so a 74 kHz offset left by calibration is
       never integrated and the line slips.
     - serious
     - Integral enable one VCO cycle in 21 (R15), prime to the 10-cycle decision period, so every
       residue meets it.
     - ``div8.int_en_cycles`` (project row integral_enable_period); project row
       model_pathological_line (a full line at two enable phases, started 100 ppm off at each sign)
     - circuit runs; the model's line slips from 100 ppm at two corners (pending, see the design
       notes)
   * - R12
     - The temperature moves after calibration; Kvco, Icp and R drift, and the 3 dB point leaves
       1.1 to 1.8 MHz although every row recalibrates at its own temperature.
     - serious
     - Budget the change of Kvco * Icp * R after the move within the slew window; a project row for the
       model's 3 dB point at the opposite temperature with band and trim kept.
     - Project row model_moved_bandwidth (``model.f3db_moved_mhz``)
     - runs
   * - R13
     - Data absent for seconds after calibration lets vint leak away, so the loop can't pull in when
       data arrives and cal_done stays high.
     - serious
     - The FSM stays clocked in track, compares VCO/8 with the reference, and beyond 500 ppm drops
       cal_done and repeats the frequency pull.
     - ``cal_bench`` (a frequency jump in track); project row model_late_data (a hold of 2 s of the
       corner's leakage, then data)
     - runs
   * - R14
     - Slow corner, 1.62 V, calibrated at 85 °C: after a move to -40 °C with the band kept, no control
       voltage reaches 742.5 MHz. The ring drifted about 13 % between the two temperatures, and the
       V-to-I ran out of headroom above 1.0 V.
     - serious
     - Corner ss_1v62_85 in the lock. Folded V-to-I with a degenerated native pair (gain within 11 %
       from 0.45 to 1.25 V), a threshold-referenced current and a supply-proportional sink in the
       band reference, so the band holds across the move.
     - ``vco_tune.vctrl_moved_v`` and ``drift_pct`` on the extracted VCO; project rows
       vco_coverage_cal, vco_coverage_moved (0.6 to 1.1 V) and vco_vtoi_gain
     - runs
   * - R15
     - The integral path ramped at 2.4e11 Hz/s, so the fitted slew read 18 to 23 % above the pump-step
       figure, at the top of the slew window, and a temperature move could push it out.
     - serious
     - Integral enable one VCO cycle in 21 (prime to 10) and integral cells at Icp/20, so the slope
       is at most 6.3e10 Hz/s; the proportional resistor follows the drawn VCO's gain.
     - Project rows integral_slope and slew_moved (pump-step slew after the move, 0.40 to
       0.62 MUI/s); ``slew.slew_muis`` and the stretch row
     - runs
   * - R16
     - int_en lagged the decisions by 160 to 320 ps, so each integral window carried a slice of the
       next decision.
     - minor
     - int_en is re-timed by a flop on ck0, so it lands with the decisions.
     - ``cp_pulse.error_pct`` at most 5 % (project row cp_pulse_error)
     - runs
   * - R17
     - The replica amplifiers' top sources ran in triode; the follow error reached 0.65 mV at ff,
       1.62 V, 85 °C.
     - minor
     - The amplifiers get their own bias cell, which holds the fold nodes about 0.25 V below vdd for
       the top sources.
     - ``cp_amp_ac.follow_mv`` at most 0.5 mV (project row cp_amp_follow) and ``rout_ohm``
     - runs
   * - R18
     - Under mismatch the VCO's start from the latched state spread from 1 to 68 ns, and the
       supply-ramp start took 69.7 ns of the 100 at ss_1v62_m40.
     - serious
     - A capacitor from vdd lifts the DAC gates with the supply, so the ring starts as the ramp ends.
     - Project row vco_startup_mismatch, 30 samples at every corner
     - runs
   * - R19
     - One StrongARM mismatch sample did not resolve a 20 mV input, so its offset exceeded the
       bench's input.
     - serious
     - Input pair 5/0.3 µm, latch nmos 3/0.15 µm, precharge 1 µm.
     - ``strongarm_offset.offset_mv`` over 30 samples; strongarm_resolve_mismatch drives 20 mV beyond
       the largest 3 sigma
     - runs
   * - R20
     - The band and trim DAC units were m= copies, which share one mismatch draw, so no run saw their
       mismatch.
     - minor
     - Every unit is its own instance, in the schematic and in the drawn DAC array.
     - ``cp_match`` samples (trim DAC); vco_startup_mismatch samples (band DAC at start);
       ``vco_band_dac`` samples, the band DAC's step error against its mean step at every code
       (project row vco_band_dnl_mismatch, at most 0.5 LSB, 30 samples at every corner; 0.22 to
       0.28 LSB with 1.5 µm units after 0.50 with 1 µm units). The frequency step between bands under
       mismatch is not simulated.
     - runs
   * - R21
     - No single divider ratio puts the preset inside 0.77 to 0.93 V over 1.62 to 1.98 V.
     - minor
     - The preset is ratiometric (0.763 to 0.952 V); the margin is held as coverage instead.
     - ``vco_tune.vmid`` and the coverage rows of R14
     - runs
   * - R22
     - Three of the customer's commands failed as written: ``make cal`` stopped when a row of the model
       bench missed, ``make jtf`` and ``make step`` stopped on a relative path, and ``make jtf`` swept
       another grid than the model bench.
     - serious
     - ``make cal`` prints the calibration whatever a row's verdict; jtf and step run from any folder on
       the last calibrated corner with the bench's own sweep.
     - CI runs ``make cal`` (on its sign-off run's model bench, ``RUN=``; the simulating line of the
       recipe is not run by CI), ``make jtf``, ``make step`` and ``make datasheet`` at ss_1v62_m40;
       tests/test_sweep.py
     - runs
   * - R23
     - The pull ended at two counts, so with the synchroniser's count the hand-over reached 133.6 ppm
       off (band 8 at +135 ppm), and the bench accepted 150 ppm.
     - serious
     - The pull ends at one count (true error under 97.7 ppm).
     - ``cal_bench``: 100 ppm on the behavioural VCO's true frequency at every cal_done and pull end
     - runs
   * - R24
     - The 500 ppm watch was unpinned, since the bench's loop snapped onto 742.5 MHz; and a pull with
       vint at a rail never ended.
     - serious
     - The bench's loop locks onto the data rate; a pull gives up after 24 bursts and returns to the
       preset and band search.
     - ``cal_bench`` cases at ±400 ppm (holds), ±600 ppm (re-pulls), vint at a rail in a pull and a
       re-pull, and twice the nominal integral gain
     - runs
   * - R25
     - 6.5 ns was closed at 100 °C only; sky130hd's or-type cells are slower at -40 °C and 1.60 V, and
       the block missed by 1.64 ns there.
     - minor
     - One-hot states, flags registered ahead, comparisons a phase earlier.
     - ``cal_flow`` at ss_100C_1v60, ss_n40C_1v60 and ff_n40C_1v95, failing on any setup violation
     - runs
   * - R26
     - The model's VCO table ran 1.4 to 2.8 % slow against the whole core and picked a band the chip
       would not.
     - serious
     - The cause is the VCO's bias copy (10.02 to 10.43 µA, not 10 µA); the table is measured through
       the core's own bias cell, ``cp_bias``.
     - Project rows loop_start_model and slew_start_model, the whole core's first start error within
       ±1000 ppm at every corner
     - runs
   * - R27
     - The pathological-line case started from a kick after tracking with no blanking, and its two
       enable phases were one case; in service and after a gap the loop starts elsewhere.
     - serious
     - R11's row kept with its enable phases on the line's first or 21st decision; check-field lines
       in service (±60 ppm) and in acquisition (±480 ppm); the integral rate made independent of the
       transition density (tried in a copy of the model, not built).
     - Project rows model_pathological_service and model_pathological_acquire; R11's row
     - open
   * - R28
     - Late data passed without its re-pull: at ss_1v62_m40 the hold moved the loop 8 to 15 ppm and
       cal_done never dropped.
     - serious
     - Kicks to ±600 ppm that must re-pull, arrivals at ±450 ppm that must not, cal_done high through
       every locked segment.
     - Project rows model_late_data and model_late_repull
     - runs
   * - R29
     - Quadrature had no bench and missed the clock buffer's 10 ps budget on the drawn VCO: ck90,
       ck180 and ck270 sat +1.7, -7.0 and -10.9 ps from a quarter, half and three quarters of the
       period at tt, because the stage's top row was not mirror-symmetric and the buffers were sized
       for equal loads while ck0 drives about six times the gate of ck90.
     - serious
     - The stage drawn mirror-symmetric (ring nodes within 0.7 fF); the clock buffer's drivers sized
       for the loads that the core puts on each phase, with dummy gates on the unused outputs.
     - Project row clock_quadrature (``loop.quad_error_ps``, the core's own clocks at the start
       codes, detector off, data running), with each phase's duty cycle printed
     - runs
   * - R30
     - Half of the charge pump was outside its rows: ``cp_match`` read only the proportional output,
       and ``cp_pulse`` ran at one vint and one trim while the integral switches work near threshold
       at 1.2 V and 1.62 V.
     - serious
     - The integral sinks copy an integral NMOS reference, the integral devices in its model bin;
       ``cp_pulse`` runs vint 0.5, 0.85 and 1.2 V by trims 0, 16 and 31 and takes the worst.
     - Project rows cp_int_mismatch and cp_int_mismatch_systematic; cp_pulse_error at nine points
       (missed at three corners, pending with three attempts)
     - open
   * - R31
     - ``vco_vtoi`` read a w=1 l=1 copy of a DAC unit that is 1.5 by 1.5 µm, so the V-to-I gain and
       spread were misread; the ring's compression of the frequency gain was printed nowhere.
     - minor
     - The bench copies the real unit; ``vco_tune`` prints the frequency gain at 0.5 and 1.2 V against
       the preset's.
     - Project row vco_vtoi_gain; ``vco_tune.kvco_low_vs_preset_pct`` and ``kvco_high_vs_preset_pct``
     - runs
   * - R32
     - The VCO's layout script had grown a rectangle merger, a spacing engine, a row placer and a
       channel router.
     - minor
     - A short script of explicit placement lists and wires by coordinates: the stage drawn once and
       mirrored, starvers in common centroid, ring tracks ordered so that no node runs beside its
       complement.
     - DRC, LVS and the ``vco.toml`` row; the DAC-unit layout fault fails LVS; every extracted-VCO row
     - runs
   * - R33
     - The StrongARM bench drove its clock from an inverter with 50 ps edges into the latch alone,
       while ``clk_buf`` gives the latch slower edges in the core.
     - minor
     - The latch is the ck0 sampler of a ``clk_buf`` with the core's other ck0 loads as real cells;
       every measurement is checked.
     - Rows strongarm_resolve, strongarm_resolve_mismatch and strongarm_kickback
     - runs
   * - R34
     - The plan's loop-filter budget, R times the ripple capacitor at most 0.3 ns, had no row.
     - minor
     - None needed in the cell (0.121 to 0.204 ns at the four corners).
     - Project row lf_rc (``lf_rc.rc_ns``); the planted fault that doubles R leaves it
     - runs
   * - R35
     - The start-up rows named no codes, but the ring's static state holds at band 15 and vctrl 1.2 V.
     - minor
     - The rows and the datasheet name the reset codes (band 8, vctrl 0 V).
     - Rows vco_startup and vco_startup_mismatch
     - runs
