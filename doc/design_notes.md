# Design notes

Failures met while building the first cut, each with its cause and the fix. Figures are from the
schematic unless a note says otherwise.

## Integral enable missed pathological decisions

A divide-by-eight enable meets a decision every ten VCO cycles only on one parity, so on a
pathological line the integral path could see no charge at all. The enable chain in `div8` now
counts modulo nine. Nine and ten share no factor, so every ninth decision meets an enabled cycle
whatever the start state. All 32 start states of the five flops fall into the nine-state loop, so the
chain needs no reset. The `div8` bench prints the enable period (9.0 cycles at every corner).

## Pump-step search saw only one trim bit

The first pump-step deck wrote the five trim sources on one line, so ngspice read one source with
junk after it and held the other four bits at zero. Every code then gave the same step. Each source
now has its own line, and the step rises monotonically from trim 0 to trim 31.

## Block search and whole netlist disagree by 1.3 %

The band and control-voltage search runs on the VCO and clock buffer alone. On the whole core the
same vint ran 13300 ppm fast at tt_1v80_27 (752.4 MHz), because the latches, the output mux and the
divider load the clock buffer differently from the block bench. One secant step from the block's gain
left 36 ppm, still outside the 20 ppm start window. The start check now iterates the secant step up to
three times on the whole netlist. Two steps reach 0.5 ppm at tt_1v80_27 (run `loop`, schematic). That
figure came from the two-edge reading that "Locked slew with the drawn VCO" below found about 130 ppm
off; the start check now fits all its edges.

## Solver choice moves the frequency

The same open-loop deck ran 480 ppm apart with KLU and with the default sparse solver. The cause was
not traced. Every whole-circuit deck uses KLU, the start check included, so the start frequency is
measured with the solver that runs the loop.

## Comparisons in ngspice's control language

`let ok = a > b` in a control block is read as a redirection of the output to a file named `b`, so
the flag silently kept its old value and a stray file appeared in the run folder. The benches use
`gt`, `lt` and `eq` in every `let`. Inside an `if`, `>` works as a comparison.

A `meas ... from=t_first` took the vector's name literally rather than its value. The value is now
passed as `$&t_first`.

## Slow VCO start from the supply ramp

From a supply ramp with vint at 0 V the ring sits still from about 16 ns to 57 ns. The 5 µA floor
current has to charge the band DAC's mirror gate (about 1 pF), so the bias stays near vdd and the
starving devices are almost off. The start takes 69 to 70 ns at tt_1v80_27 and ss_1v62_m40, within
the 100 ns of the specification's start-up row (run `vco_start`, schematic). A larger floor current
or a smaller DAC unit gate would shorten it if more margin is needed.

## Whole-circuit runs started far from the lock phase

The first locked run at tt_1v80_27 started with the input's phase wherever the ring's start-up
left it. The recovered phase then ramped for the whole 0.7 µs run (0.23 to 0.43 UI), because at
0.5 MUI/s a slew PLL needs up to 1 µs to cover half a UI, and the figure read as 0.19 UI p-p of
jitter. Every whole-circuit deck now starts the ring from one snapshot of its running state, so the
clock's start phase is the same in every deck, and a scan of the input delay with the detector off
finds the lock point, at which the locked run then starts.

A first version swept the input delay over one UI and back within 32 ns and read the decisions
against it. At that rate the detector's latency of a few cycles moved the answer by a quarter of a UI,
and one half of the sweep showed no up decision at all. Held delays give clean answers (at tt_1v80_27,
down at 0 to 0.375 UI and up at 0.5 to 0.875 UI, 20 decisions each), so the scan now holds the delay
for 25 ns at four points and bisects the quarter UI that holds the lock point three times.

## Integral down switches pumped charge into vint

The NMOS steering pair of the integral down cell turned its vref switch off one inverter before it
turned the vint switch on. Part of the switch channel charge was pumped from vref into vint on every
event, and `cp_pulse` read 13 %, 11 % and 25 % of an event (tt, ss, ff) with the enable aligned to the
decisions. The integral switches are now minimum width, each pair is driven through matched paths (an
always-on transmission gate stands in for one inverter), and the last inverters switch off fast and on
slowly, so both pairs break before they make at both edges. The pumped charge fell from 734 to 785 aC
to 4 to 38 aC per on and off cycle (run `cp_pulse`, schematic).

## Integral events moved vref

The integral cells first steered their idle current into vref, as the proportional cells do. An
integral event takes its cell's current away from the idle node for one cycle, so with decisions of
one sign the idle node carries a net current of about 70 nA. The replica amplifier's closed-loop
output resistance is about 6 kΩ (100 nA into vref moved it 0.62 mV at tt_1v80_27), so vref sat
0.55 mV below vint with all decisions up and 0.25 mV above with all down. Against a proportional step
of 0.37 mV the loop could slew down but not up (runs `slew` at tt_1v80_27, schematic). The proportional
cells do not have this problem, because their current reaches vref through R whichever way they steer.
The integral cells' idle current now goes to its own node, held at vint by a second copy of the
amplifier with 20 pF. In a pump bench with vint on C_int, vref then stays within 0.04 mV of its idle
offset for both signs. The second amplifier has its own phase-margin row.

## Replica amplifier bias

The amplifier's top PMOS sources ran in triode at every corner, so each folded branch carried 2 to
3 µA instead of 10 µA, and the follow error reached 0.65 mV at ff, 1.62 V, 85 °C. The amplifiers now
have their own bias cell, and the follow error is 0.004 to 0.32 mV over 0.5 to 1.2 V at the four
corners (run `cp_amp_ac`, schematic).

## Operating point of the whole core at ss_1v62_m40

At ss_1v62_m40 the DC operating point of the core failed with the ring's snapshot at p1 high
(gmin and source stepping both failed), and ngspice's fallback, a pseudo-transient of the running
ring, would have taken hours. With the clock buffer removed the point converged, so the clocked
latches at the snapshot's clock levels were the cause. Rotating the snapshot by two phases (p3, n4, n1
and p2 high) converges at all three corners. The whole-circuit decks limit the fallback to 2 ps, and
its note fails the run, so a lost operating point can never pass silently.

## Clock phase near the half-period boundary

The phase measurement first assigned each clock edge to the nearest ideal edge and then unwrapped.
At ff_1v98_85 the locked phase sat near the half-period boundary, so two edges fell on one ideal
period and the measurement refused the run. Each edge is now counted as the next period's after a
check that the edges are one period apart.

## Amplifier phase-margin draft

The first `cp_amp_ac` draft had the trim4 source's nodes swapped, so trim4 floated and every
operating point failed, and the printed figures came from ngspice's transient fallback.

## Leakage read at the default gmin

ngspice puts 1 pS across every junction. At ff_1v98_85 that alone gave ±6 pA into vint, so
`lf_hold` sets gmin to 1e-15 S. 1e-17 S gives the same 1.94 pA.

## Integral enable lags the decisions

In a scratch run of the divider and the detector's flop, int_en lagged the decisions by 160 to
320 ps, so each integral window carried a slice of the next decision and `cp_pulse` read 8.1 % at
tt_1v80_27. Latching each lane's decision while the window is open brought every corner under 1 %
but added 50 MOSFETs. int_en now comes from a flop on ck0 in the divider, and `cp_pulse` reads 0.6
to 2.1 % at the four corners (schematic).

## Locked slew above the pump-step estimate

The slew that `slew` measures (0.588 to 0.610 MUI/s over the three corners) lies 18 to 23 % above
the figure that the forced pump step predicts (0.495 to 0.507 MUI/s), and the rising ramp is faster
than the falling one (offset 0.10 to 0.17 MUI/s). During a ramp every decision has one sign, so vint
ramps too: 0.35 mV/µs at tt_1v80_27, or 2.4e11 Hz/s at the VCO, against the plan's 1e11 Hz/s for the
integral slope. Over the 20 to 80 % fit window of a 0.3 UI ramp the integral path adds about a fifth
to the proportional slew. The row still holds at every corner, but with 0.01 MUI/s of margin at
ff_1v98_85. The integral current (or the enable rate) has to come down by about 2.4 times together
with the model, which must carry the same integral path for the slew agreement row.

The integral enable is now one VCO cycle in 21 and the integral cells run at Icp/20, so the integral
slope at the VCO is 3.2e10 to 6.3e10 Hz/s at the four corners and after the temperature moves (run
`slew_moved`, extracted VCO).

## StrongARM offset under mismatch

With a 3/0.15 µm input pair the latch's input-referred offset had a sigma of 12.8 mV at ss_1v62_85,
so a 20 mV input failed to resolve in some mismatch samples. The kit scales the nfet threshold
mismatch by about 1.42 at L = 0.15 µm, so the pair alone gave 11.8 mV and the 1.5/0.15 latch nmos
added about 6 mV. The pair is now 5/0.3 µm and the latch nmos 3/0.15 µm, which gives a sigma of 5.0 to
5.4 mV at the four corners (run `strongarm_offset`, 30 samples, schematic). The resolve test drives
20 mV beyond the largest 3 sigma, 17 mV at ss_1v62_85.

The input area is limited by kickback, which is mostly common mode from the pair's channel charge. A
6/0.5 µm pair kicked 12.5 mV at ff_1v98_85 against the 10 mV row. 5/0.3 µm peaks at 7.7 mV (ff,
1.98 V, -40 °C). A clock-to-input neutralising capacitor of 1 to 2.5 fF would help, but the smallest
MIM cap is about 8 fF, and a small nmos used as a capacitor cost 46 % more clock charge.

The wider latch nmos first left the 0.5 µm precharge devices too weak to reach vdd before the next
edge at ss, so the latch showed 24 to 39 mV of hysteresis at ss_1v62_m40, and with a 4/0.15 µm latch
the nominal resolve run there never flipped. The precharge devices are now 1 µm wide, and the
hysteresis is 1.2 to 4.1 mV at every corner and crossing.

## Drawn ring 3.4 times slower than its schematic

The first drawing of the VCO put 25 to 30 fF of wiring on each ring node, against about 11 fF of
devices, so the extracted ring ran at 84 MHz on its lowest band where the schematic ran at 288 MHz.
Every pin left its device on metal1 and crossed to a metal3 track, the ring ports ran in full-height
columns at the stage's right edge, and the links between stages were stretched to the longest one
(52 µm). Three changes brought the wiring to 18 to 25 fF a node. The stage is two rows, switches above
starvers, with the ring ports in a gap next to its edge, each running to one edge only. Stages 1 and
3 are turned so that all eight links lie in one channel between the two rows of stages, and the
longest link is about 9 µm. Complementary nodes keep quiet nets between their tracks. With the final devices below, which are
larger, the wiring is 22 to 28 fF a node.

That was still too much for the first cut's devices, so the ring was resized for its wiring. The
switches are 9 µm PMOS and 4.5 µm low-threshold NMOS, the keepers a third of them, and each starver
carries four times the bias diode's current. The whole core draws 2.56 mA at tt_1v80_27 (run `loop`,
extracted VCO with quarter-size keepers), against 1.81 mA with the schematic VCO.

## Ring held in its common-mode state

With keepers at a quarter of the switches the ring ran about 15 % faster than with half-size keepers, but
one mismatch sample at ss_1v62_85 never started from the supply ramp. Each true node sat equal to its
complement, high and low in turn around the ring (1.42 V and 0.09 V), and the difference grew by only
10 mV in 110 ns. Four pseudo-differential stages invert the common mode an even number of times, so
this state is a DC solution, and only the keepers' cross-coupling makes it unstable. At a quarter size
their loop gain was close to one. Keepers at a third start every sample within 11 ns at ss_1v62_85
(30 samples), and the starvers went from 3.5 to 4 times the diode to win back the speed.

## Band coverage of the drawn ring

With wiring a fixed share of each node, the drawn ring at ss_1v62_m40 ran 1.5 times slower than at
ff_1v98_85 on its top band, against 1.2 in the schematic. The band DAC, sixteen always-on units and
fifteen switched, spans 1.94, which left ss_1v62_m40 on band 15 with no margin. Low-threshold NMOS
switches took the spread to 1.46. A current of (vdd - Vgs)/R now leaves the fold node, about 9 µA at
1.8 V, 15 % more at 1.98 V and less at 1.62 V. With fourteen always-on units the selected bands are
7, 14, 11 and 6 at the four corners (tt, ss cold, ss hot, ff), and the band step stays at most 4.9 %
(run `vco_tune`, extracted VCO).

At 1.62 V the drawn ring runs 5 to 7 % faster hot than cold, where the schematic ran slower. A larger
threshold-referenced current cut the drift but also the VCO gain, so the control voltage moved
further. A degeneration of 32 kΩ with 16 µA tails raised the gain to 39 to 81 %/V, and the moved
control voltage now stays within 0.63 to 0.92 V at every corner.

## Loop resistor follows the VCO gain

The proportional step is Kvco · Icp · R, so each change of the VCO's gain moved the trim code. With
the drawn ring's 300 to 600 MHz/V the 87 Ω of the first cut needed trim codes outside the range. R is
now 153 Ω, and the slew trim lands on codes 8 to 23 at the four corners (run `slew_moved`).

## VCO bench windows

`vco_tune` measured ten cycles in 26 ns, which the low bands of the drawn ring could not fill at
0.48 V, so the gain point at ff_1v98_85 had no frequency. The window is now 40 ns. In `vco_ring` the
floor figure, set in the first transient's plot, was gone after the second transient, so each figure
is printed right after its own run.

## Locked slew with the drawn VCO

With the extracted VCO the two ramps of `slew` differed by a factor of two: 0.704 MUI/s rising and
0.348 MUI/s falling at tt_1v80_27 (clean-clone run at commit 9d48604). At the other three corners the
falling ramp did not reach 80 % of its step within the bench's 0.7 µs, so the bench stopped without a
figure.

Cause: the start check read the frequency wrongly. It took the time between clock edges 10 and 28
of a 40 ns open-loop run. With the detector running, each edge moves by up to about 2.5 ps with the
data, and every start check sends the same data at the same delay, so those two edges carried the
same error each time: the two-edge reading was 120 to 155 ppm above a line fitted through all the
edges, at all four corners (read off the `start_check*.txt` tables of that run). A 400 ns open-loop run
at tt_1v80_27 put the true start at -119 ppm where the check had read -1.5 ppm. The loop therefore
started about 120 ppm slow, and the integral path, at most 6.5e10 Hz/s, cannot take that out within
the bench's 0.8 µs. A frequency offset of 120 ppm moves the phase by 0.18 MUI/s by itself, which is
the offset the bench printed (0.178 MUI/s); it adds to one ramp and takes from the other. The
schematic VCO's smaller offset (0.028 MUI/s) was this error landing differently. An earlier block run
(vctrl pulses on the extracted VCO alone) had already shown that the VCO's own response was not the
cause.

Fix: the start check fits a line through every rising edge after 12 ns of a 60 ns run
(`phase.mean_frequency`, with known-answer tests); on the same 400 ns run the fit over 13 to 38 ns
read -116 ppm against the true -119. `slew` at ss_1v62_m40 with the fix (`signoff sim`, extracted
VCO): rising 0.567, falling 0.541 MUI/s, offset 0.013, slew 0.554 MUI/s, against no figure before.
In the clean-clone run of `.ci/run` at commit 092e2a3 the slew is 0.531 to 0.549 MUI/s at the four
corners, with offsets of 0.014 to 0.051 MUI/s.

## Band DAC step error under mismatch

The first run of the new `vco_band_dac` bench (30 mismatch samples at each of the four corners,
clean-clone `.ci/run` at commit f62d44c, extracted VCO) put the largest step error of the band DAC's
current at 0.501 LSB in one sample at ss_1v62_m40, against the row's 0.5 LSB; at tt_1v80_27 the worst
of 30 was 0.376 LSB. The units were 1 by 1 µm, and a carry such as 7 to 8 sets fifteen units' draws
against one another. Fix: every unit and dummy is 1.5 by 1.5 µm (2.25 times the area, two thirds of
the mismatch, the same W/L), and the capacitor that lifts the DAC gates with the supply grew with
their gate area, from 15 by 15 to 22.5 by 22.5 µm. At ss_1v62_m40 (`signoff sim`, 30 samples) the
worst step error is now 0.282 LSB, the supply-ramp start under mismatch at most 10.7 ns, and
`vco_tune` selects band 13 with vctrl_cal 0.778 V and vctrl_moved 0.673 V. The drawn cell grew from
34 679 to 37 568 µm².
In the clean-clone run at commit 092e2a3 the worst of 30 samples is 0.22 to 0.28 LSB at the four
corners.

## Whole-circuit time-outs under CI's load

In CI the four corners of `loop` and `slew` run at once, twelve ngspice threads on 8 cores. In the
clean-clone run at commit f62d44c `slew` took 41 to 44 minutes a corner against its 45-minute
time-out. In the next run (commit ac9b978) every phase of the same benches ran about a third slower
(three start checks took 7 minutes against 4), and the slew ramps were stopped at 0.61 of their 0.8 µs,
so that run failed. The time-outs of `loop` and `slew` are now 90 minutes. They guard against a hung
run; no figure depends on them.

## Calibration bench sampled the state before its monitor

The first run of `cal_bench` reported seven failures, at least one in every case. Each state sequence
ended before TRACK, and the summary put cal_done before the release of reset. The FSM was right. The
cases waited for cal_done on the falling clk edge, the edge on which the monitor records the state, and
Verilator ran the waiting task first, so a case checked its sequence before the monitor had seen TRACK.
The waits now sample on the rising edge, half a cycle after the monitor, and the run reports no
failures.

## Counters mapped as ripple chains

The sky130hd platform of the stock flow maps every adder onto the library's half and full adder
cells, so a 21-bit counter in a trial netlist became a chain of ha_4 cells at about 0.29 ns a bit
at ss_100C_1v60. That netlist missed 6.5 ns by 0.42 ns after routing. The calibration flow now leaves
the adders to ABC (`ADDER_MAP_FILE` empty in `flow/cal_fsm/config.mk`), which builds the carry from
gates, and the trial netlist then closed with 1.68 ns of slack.

## Calibration FSM misses 6.5 ns at the slow corner

The FSM closes at the fast corner with 3.77 ns of setup slack, but at ss_100C_1v60 the routed block
misses 6.5 ns by 1.44 ns, with 98 failing endpoints and a total of -115 ns (run `cal_flow`, 3079
cells). Nearly every failing endpoint is a next-state register of the evaluation step (`above`,
`below`, `step`, `code`, `band`, `trim`, `timer`, `slot`, `phase`) or an output flop decoded from
the next state (`force_up`, `force_dn`). The worst path starts at `deviation`, adds it to `step`,
takes the sign, and from it updates the successive-approximation code and the next trial's band or
trim within one cycle, about 20 cells deep. The flow cannot recover that. Its setup repair left
-1.21 ns after the clock tree, and a core utilisation of 50 % instead of 35 % only moved the slack
to -1.26 ns at 27 % more CPU time. The step needs a register in the middle, for example `result`
and `keep` registered in a phase of their own before the code update. Because the evaluation runs
once a window, one more cycle costs nothing.

A register for `result` and `keep` alone was not enough, and the block still missed by 1.30 ns.
At this corner ABC builds a 21-bit addition, and even the negation that takes a magnitude, as a
chain of or3 and or4 cells of about 0.8 ns each. The arithmetic moved into the deviation
counter instead. It is loaded on the window's first ref/4 edge with minus the expected count and counts
every clk cycle up to the last edge. In the trim only the first window loads it, with -200, and the
four windows count up, down, down and up, so their counts add up in it and the expected counts
cancel. The counter is held as sign and magnitude, so `error`, `above` and `below` are plain copies
and the pick compares two magnitudes. The evaluation registers `keep` and updates the code in a
phase of its own (APPROXIMATE), one cycle later. The outputs are still registered from the next
state, which is now shallow, so the force and hold lines into the loop stay free of glitches.
`cal_bench` reports the same codes, trials, pulls and bursts as before, and `cal_reset` finds no
unknown output.

| corner | setup slack | hold slack |
|---|---|---|
| ss_100C_1v60 | 0.125 ns | 0.454 ns |
| ff_n40C_1v95 | 4.023 ns | 0.094 ns |

The routed block has 1872 cells in 13,837 µm² and no routing violations, against 3079 cells before.
The flow now takes 5.7 min of CPU time (3.8 min on two threads) instead of 12, with the same
settings. Most of what is left is routing. Pin access runs once in global and once in detailed
routing, about 2 min together, and the detailed router takes about 2.4 min.

## Calibration FSM misses 6.5 ns cold

sky130hd's or-type cells are 30 to 38 % slower at -40 °C than at 100 °C at 1.60 V, while its nand
cells are not, and the routed block above missed 6.5 ns at ss_n40C_1v60 by 1.64 ns with 70 failing
endpoints (its netlist from the clean-clone run, timed at that corner). The states and phases are
now one-hot, the timer and repeat counters end on a sign bit instead of a zero test, the window's
last-period and reference-lost flags are registered a cycle ahead, and the wide comparisons sit in
the evaluation phase with the pick's comparison in a phase of its own. A first try still missed by
0.015 ns cold: the timer's 11-bit zero test (or4 into or4, 3.1 ns) drove `window_start`, which gated
the deviation counter. The timer now ends on its sign bit, and the counter no longer waits on
`window_start`. `cal_flow` times the block at all three corners and fails on a non-empty
setup-violation report (run `cal_flow` on the calibration work's branch, 1838 cells, 13,656 µm²):

| corner | setup slack | hold slack |
|---|---|---|
| ss_100C_1v60 | 1.174 ns | 0.522 ns |
| ss_n40C_1v60 | 0.568 ns | 0.520 ns |
| ff_n40C_1v95 | 4.087 ns | 0.107 ns |

## Pull ended up to three counts off

The pull stopped at a synchronised error of two counts. One count is 48.8 ppm and the synchroniser
adds ±1, so the true error reached just under three counts: a `cal_bench` case with band 8 at
+135 ppm, no integral gain and no leakage handed over 133.6 ppm off, and the bench accepted 150 ppm.
The pull now stops at one count, so the true error stays under 97.7 ppm, and `cal_bench` checks
100 ppm on the behavioural VCO's true frequency at every cal_done and at the end of every pull
(worst -80.3 ppm, band 15 case). With the tolerance set back to two counts in a scratch copy, the
bench fails at -106.7 and 133.6 ppm. In the model, on the parameters of the run at 8f6b31a, the
hand-over error reads -26, -62, +62.6 and -55 ppm at the four corners (+76.5 before at ss_1v62_85).

## A pull at a rail never ended

With vint at a rail the frequency error never falls and the FSM stayed in PULL. A pull or re-pull
that has not converged after 24 bursts now goes back to the preset, so vint settles on vmid again,
and the band search and the trim run again. The converging pulls of `cal_bench` take at most 7
bursts; a script of the burst rule put the worst from the band search's largest start (about 700
counts) at 12 bursts with the integral path at 0.25 to 3.5 times nominal (the script is not in the
project). `cal_bench` clamps the behavioural vint at a rail, in a pull and in a re-pull from track.

## Calibration bench snapped onto frequency

In track the bench's behavioural loop jumped to 742.5 MHz, and its only jump was 2000 ppm, so any
watch from about 50 to 1900 ppm passed. The loop now locks onto the data rate, and the data ramps to
±400 ppm (cal_done holds) and ±600 ppm (REPULL, then TRACK). Set to 7 counts, the watch fails the
±400 cases, and set to 13 counts it fails the ±600 cases (scratch copies). A case with twice the
nominal integral gain runs the gain-halving path twice.

## Model's temperature move ran back

The first schedule for the temperature move ramped the blend between the corner's parameters and the
moved ones to 1 over 2 ms, and the loop tracked it without a slip. The next segment then slipped 1689
times: every segment carried a blend target, 0 by default, so the segment after the move ramped the
circuit back to the corner's temperature. A segment now keeps the blend unless it names a target
(a negative target means keep), and the moved runs hold it at 1 after the ramp.

## Model trace times rounded to 10 ns

The first jitter-transfer sweep stopped with "time does not increase". The trace printed its times
with six digits, which at 17 ms of calibration is 10 ns, coarser than the two VCO cycles between
rows. Times are now printed with twelve digits.

## Pathological line from 100 ppm off

In the model, a pathological line (one transition in 20 bits) started 100 ppm off the data rate slips
once at each sign at tt_1v80_27 and ss_1v62_m40, and never at ff_1v98_85 (model bench runs at the
commit that added scripts/params.py). At tt_1v80_27 it pulls in without a slip from 70 ppm (worst
phase error 0.17 UI) and slips from 100 ppm. The cause is the loop's own arithmetic. On such a line
one lane decides once in ten VCO cycles, so the proportional path holds only Δf/20, about 25 kHz, and
the integral slope is a tenth of its scrambled-data value of about 4.5e10 Hz/s. The remaining
offset of about 50 kHz takes some 11 µs to integrate away, and the phase moves by about
(50 kHz)² / (2 · 4.5e9 Hz/s), roughly half a UI, in that time. Raising the integral slope would take
out the slip but breaks its 1e11 Hz/s budget at ff_1v98_85, where it already reads 6.3e10. The
calibration hands over within 100 ppm and tracking on scrambled data then brings the offset to a few
ppm, so a slip needs a pathological line straight after the pull. The row stays in the pending list
with its figure; one attempt is recorded here (the design as it stands), two more are owed.

Attempt 2 works at that cause in a scratch copy of the model (not in the product): each integral
enable arms a window, and the first decision inside it reaches C_int, so that the integral rate no
longer follows the transition density. On the parameters of the clean-clone run at 72cdbc2 the full
line from 100 ppm then slips 0 times at all four corners (6, 6, 7 and 0 in the model as it stands),
the model's integral slope on scrambled data reads 3.3e10 to 5.4e10 Hz/s against the 1e11 budget,
the slew 0.47 to 0.55 MUI/s, and check-field lines arriving 480 ppm off leave 0, 2, 2 and 0 later
lines unlocked instead of 4, 5, 5 and 2. Landing it needs a latch per enable window in `cp` or
`div8` that passes the first up or down decision of the window to the integral cells, and then the
`integral_slope`, `slew_moved` and slew rows on transistors; that latch is not built.

## Scrambler taps reversed

The pattern's scrambler fed back the outputs 4 and 9 bits earlier. Sent LSB first, that form does not
turn the check field's PLL words (200h, 110h) or equalizer words (300h, 198h) into one transition in
20 bits from any of its 512 start states; feeding back the outputs 5 and 9 bits earlier does, as
SMPTE's x^9 + x^4 + 1 does for LSB-first words. The taps are now 5 and 9, and a test pins them through
the check-field words. Every bench that uses the pattern (the model, `loop`, `slew`) got a new
scrambled sequence with it; at tt_1v80_27 the model's 3 dB point moved from 1.4359 to 1.4276 MHz and
its slew from 0.5576 to 0.5756 MUI/s (model bench before and after the change).

## Integral enable phase on a pathological line

The model's pathological cases shifted the integral enable by a count that added up from one case to
the next (0, 10, 10, 20), so the two "phases" were the same case one decision apart. The enable now
names the line's decision that first meets it: the first, or only the 21st. The phase matters. At
tt_1v80_27 from +100 ppm the line slips once when its first decision meets the enable and three times
when only the 21st does, since after a slip the decision cadence moves against the enable.

## A drop of cal_done hid slips

The model's slip counter stopped whenever pd_en fell, so a re-pull on live data read as no slip.
Releasing tracked data while data is present now counts as a slip.

## Late data passed without its re-pull

The late-data case leaked vint for the equivalent of 2 s, which moved the loop by -799, +28.5, +6026
and -15 907 ppm at the four corners (model bench runs on the working tree of the model's check-field
lines), so at ss_1v62_m40 cal_done never dropped and the pull was never tried. The cases are now kicks
to ±600 ppm, beyond the watch, where a drop is required, and arrivals at ±450 ppm, inside it, where
none is allowed; the leak hold stays as a third case. cal_done must be high through every arrival
and locked segment.

## Slew trim codes from the model's pump table

The model calibrates to trim 11 at tt_1v80_27, 22 at ss_1v62_m40 and ss_1v62_85, and 7 at ff_1v98_85,
where the block searches it replaces chose 11, 24, 24 and 6. In the clean-clone CI run at commit
15b8db9 the transistor ramps started from these codes read 0.543, 0.512, 0.519 and 0.557 MUI/s, and
`slew.slew_error_pct` against the model's own ramps at the same corner read 8.1, 3.2, 4.0 and 4.2 %,
inside the 15 % row. Separate model bench runs with an earlier parameter script had read the model's
slew 10 to 15 % below the older transistor figures and had put the agreement row on the pending list
before the two ran together.

## Model's VCO table against the whole core

The model's VCO table was measured on the VCO and clock buffer with the latches' loads estimated
(55, 25, 35 and 25 fF) and an ideal 10 µA bias. At the model's vint the whole core then ran fast by
+13 709, +379, +5 322 and +28 263 ppm at tt_1v80_27, ss_1v62_m40, ss_1v62_85 and ff_1v98_85 (first
start checks of `loop` in the clean-clone run at 8f6b31a), which at tt and ff moved the preset's
nearest band from 7 to 6, and two secant steps were needed before every locked run. Measuring the
table in the core costs about 1.3 s of CPU a nanosecond against 0.23 s, for some 46 points of 15 ns
in three benches at every corner, so the cause was looked for first.

It is the bias, not the loads. Scratch runs on the netlists of the clean-clone run at 72cdbc2 (30 ns,
detector off, static data, band and vint of the model's calibration there) put an ammeter in the
core's VCO bias: the pump's 40/4 copy of its 80/4 master delivers 10.26, 10.02, 10.14 and 10.43 µA at
the four corners, since its drain sits at the VCO's bias pin and not at the master's gate voltage. The
VCO and clock buffer alone at the core's mean vctrl ran 13 708 ppm fast at tt with 10.26 µA, against
1 ppm with 10 µA, and the core ran 13 742 ppm fast. The master and its VCO copy are now a cell of
their own, `cp_bias`, inside `cp`, and the table's circuit takes its bias through that cell from the
bench's 20 µA. Against the whole core at the same vctrl, the table's circuit then reads -25 to +21 ppm
on bands 0, the selected band and 15 at tt_1v80_27, ss_1v62_m40 and ff_1v98_85, and +2 ppm on the
selected band at ss_1v62_85 (the same scratch runs, extracted VCO). The estimated latch loads therefore
cost less than 30 ppm. The rows `loop_start_model` and `slew_start_model` hold the whole core's
first start error at the model's codes within ±1000 ppm at every corner.

The VCO block benches (`vco_tune`, `vco_start`, `vco_vtoi`, `vco_band_dac`) still bias the VCO
with an ideal 10 µA, which is the VCO's own specification; in the core it runs 0.2 to 4.3 % more.

## VCO tables from a band staircase

The model's VCO tables were first measured as a staircase, every band in one transient for 14 ns
each. The levels did not settle. Switching a group of band units moves their drains by about a volt,
and their gate-drain capacitance kicks the DAC gate node, which recovers slowly through the master
units and the gate-lift capacitor. After the change from band 7 to 8 the frequency was still 3.9 %
low 14 ns later, and other levels were up to 0.75 % off (tt_1v80_27, extracted VCO). A step of
vctrl settles no faster, with a time constant of about 9 ns on the same node. Every point now runs
from its own operating point, one after another in one ngspice process. From there the ring starts
up to 6 % fast, and hot there is a tail of a few hundred ppm that decays over about 5 ns, so the
frequency is read over two periods after both 7 periods and 10 ns. Against 40 ns runs read after
20 ns the tables agree within 48 to 320 ppm at tt_1v80_27, ss_1v62_m40, ff_1v98_85 and tt at 85 °C.
By the same reference, the window of `vco_tune` (nine periods from 4 ns) reads 260 to 820 ppm high
on bands 0 to 15 at tt_1v80_27.

## Pump operating points from scratch

In ngspice's HSPICE mode every `op`, and every point of a `.dc` sweep, starts from zero. The replica
amplifiers stop the direct Newton iteration there, so each point fell back to gmin stepping, about
0.3 s, and the 384 pump states of the model took 75 s. Sweeping the states from one to the next in
the default mode did not help either, since the Jacobian went singular inside the pump's logic
gates as they crossed their thresholds, even in steps of 45 mV. Each state now starts from a
`.nodeset` of the analog nodes of a solution at the same vint, found as the nodes away from the
rails that move less than 50 mV between three states that differ in every trim bit and force. Every
point then converges directly in about 20 ms, with the same results to the last printed digit.

## Leakage operating point with KLU

With gmin at 1e-15 S and KLU, the leakage deck lost its operating point at ss_1v62_m40. Gmin and
source stepping failed, ngspice fell back to a transient operating point and read 1.7 µA at 1.2 V.
The default solver converges there and reads 0.011, -0.001 and -0.006 pA at 0.5, 0.85 and 1.2 V,
so the leakage deck does not use KLU. A fallback to the transient operating point fails the run.

## Detector latency from transitions near a data latch

The first latency bench toggled the data at eighths of a period from a start of unknown clock
phase and kept the transitions more than 60 ps from every clock edge. At ss_1v62_m40 one of them,
62 ps after ck0, gave lane B's down decision instead of lane A's up, because the StrongARM samples
later than its clock's crossing of vdd/2. A first run with the data still now gives the edge
clocks, and the second places every transition an eighth of a period from ck90 or ck270, about
170 ps from every latch's clock. Each must give exactly the expected decision.

## Detector latency run too short at -40 C

In the clean-clone run at 15b8db9, `model_moved` gave no value at tt_1v80_27. Its parameter script
was an earlier version whose VCO curve deck stopped with "timestep too small" at -40 C. The final
script, run alone on the same bench, then stopped in the detector's latency: the first of its two
runs, 8 ns long, fits the edge clocks from 4 ns on, and on the ring at -40 C ck270 crossed only twice
in that span, where the fit needs three. The clock run is now 12 ns, which leaves six edges a lane.

## Whole-circuit maximum step

The locked runs of `loop` and `slew` take a 5 ps maximum step, which binds on nearly every point, and
the two benches hold most of CI's CPU time. 10 ps against 5 ps at tt_1v80_27 (`signoff sim` at
8f6b31a, the same start codes and lock phase, the open-loop runs before the locked one at 5 ps) took
952 s against 1407 s for the locked run, and the figures moved far beyond any tolerance: `loop.dj_ui`
0.0551 against 0.0143 UI, `loop.eye_ui` 0.796 against 0.842, 0 errors in both, and in `slew` the
rising ramp ran at about 0.8 MUI/s and the falling one at about 0.2 MUI/s, so the falling phase
never crossed the fit window and the bench stopped.

A finer run and a step between were then compared at tt_1v80_27, on copies of the working tree with
the VCO table through `cp_bias` (band 6, trim 11, the same start codes and lock phase in each, the
locked run alone changed):

| maximum step | 2.5 ps | 5 ps | 7 ps |
|---|---|---|---|
| `loop.errors` | 0 | 0 | 0 |
| `loop.dj_ui` | 0.0163 | 0.0127 | 0.0254 |
| `loop.eye_ui` | 0.8345 | 0.8407 | 0.8282 |
| `loop.idd_ma` | 2.7082 | 2.7086 | 2.7091 |
| locked `loop` run, wall time | not timed | 14.1 min | 11.0 min |
| `slew.slew_rise_muis`, `slew_fall_muis` | not run | 0.5154, 0.4525 | 0.6005, 0.3673 |
| `slew.slew_muis`, `offset_muis` | not run | 0.4839, 0.0314 | 0.4839, 0.1166 |

At 5 ps the loop's figures lie within 0.004 UI and 0.006 UI of the 2.5 ps run, which is about as
close as 2.5 ps of edge placement allows; at 7 ps the jitter doubles. In `slew` the mean of the two
ramps is the same to four digits at 5 and 7 ps, but at 7 ps the ramps split by an offset of
0.117 MUI/s against 0.031 at 5 ps, some 60 ppm more frequency error from the integration, which the
mean cancels; at 10 ps that split
stopped the bench, so 7 ps leaves too little margin at the other corners. The step stays at 5 ps in
both benches. The `slew` run at 2.5 ps was stopped before its ramps ended, to leave the machine to
CI, so 5 ps is shown converged on `loop` alone. The `slew` runs above use the scrambler with taps 5
and 9 and the `loop` runs the one before, so the two benches' columns are not one tree.

## CI wall time

The clean-clone run of `.ci/run` took 90.0 and 76.3 min at 8f6b31a and 72cdbc2, and 77.1 min at
756d3f6 (04:04 to 05:21 UTC), against an aim of 75. Each bench's runs are packed onto the 8 cores,
so the wall time follows the CPU time of the whole run, and it moves by several per cent from run to
run with the machine: at 756d3f6 `loop` and `slew` took 5 % longer a run than at 72cdbc2, although
each made one start check fewer. Three pieces of work did not serve their rows and were taken out.

- `vco_start` ran every sample for 120 ns, while the latest of its 240 starts at 756d3f6 came at
  10.9 ns. A 40 ns run comes first now, and the full 120 ns run follows, from the beginning, only
  where a copy has not started. Run with signoff's start-up file, a sample forced through both runs
  (first run cut to 5 ns) prints the same start times as its 120 ns run in the clean-clone run, to
  the digit (ss_1v62_m40 sample 8, 2.19453 and 10.7306 ns), so the second run draws the same
  mismatch; run without that file, ngspice read another draw for the same deck. The 62
  figures of `signoff sim` at ss_1v62_m40 equal those of the clean-clone run.
- The charge-pump fault ran its 120 mismatch samples one after another in the fault run (9.6 min at
  72cdbc2). It is judged on a nominal row, `cp_mismatch_systematic` (at most 1 %, 0.26 to 0.37 %
  at 756d3f6; 9.8 % under the fault), and took 26 s.
- The loop-filter fault reran the model bench at four corners (6.0 min at 756d3f6). It is judged on
  `slew_moved` (0.749 MUI/s at ff_1v98_85 under the fault, against at most 0.62).

The VCO table through `cp_bias` already took one start check out of every `loop` and `slew` run.
The step of the locked runs stays at 5 ps ("Whole-circuit maximum step" above).
With those three out, the clean-clone run at b0d6a43 took 67.2 min (06:08 to 07:15 UTC), with
the figures of the run at 756d3f6 in every row of the README's results table; the faults took
249 s against 361.

Issue 13 added about 18 CPU-minutes (the quadrature run in `vco_tune`, nine points in `cp_pulse`,
a clock buffer and the core's loads in every `strongarm` sample) to a run that had about 2 minutes
of wall time left under the aim. Two repeats went out first. The lock scan of `loop` and `slew` ran
six open-loop runs of 25 ns after the start checks (about 4.5 of each run's 12 minutes of
preamble); its probes now sit one after another in the start checks' own 60 ns runs, which hold
the detector off and so do not care where the input sits: the first check holds the input at 0,
1/4, 1/2 and 3/4 UI in turn, each for 14 ns, and the second at seven points 1/32 UI apart inside
the quarter that holds the change from up to down. Decisions within 2.7 ns (four UI) of each step
are left out, and each probe's delay is corrected for the clock's measured frequency error over
the run. In a scratch bench that ran both methods on the same start codes (signoff sim of a copy
of the configuration), the new scan read 0.465, 0.632 and 0.294 UI at tt_1v80_27, ss_1v62_m40 and
ff_1v98_85, and the six-run bisection 0.484, 0.641 and 0.297 UI, within the bisection's own 1/32
UI. And `model_moved` measured the corner's parameters and calibrated again (about 3 minutes on two
threads a corner) only to find the band that `model` had already found; the temperature move is
now part of the `model` bench, on the model run's own band.

The clean-clone run at 8dd0536 with those two changes still took 79.1 min (4744 s), because the
whole core now simulates slower: the same 60 ns start-check deck at tt_1v80_27, run alone on an idle
machine, took 94 s of CPU with the new cells and 77 s with those of the run at b0d6a43 (82 s with
only the old VCO, 79 s with only the old clock buffer). The new drawing has 214 devices in the
extracted VCO against 179 (the split tails, V-to-I pair and starvers), and the clock buffer seven
more. `loop` took 51 to 55 min a corner against 45 to 48. Three more pieces of work went out.

- `vco_tune` ran the whole core for 30 ns at 2 ps steps to read the clocks' quadrature (2.8 of its
  6.8 minutes), while every `loop` and `slew` run already holds two 60 ns runs of the same core
  with the detector off and data running. The quadrature is now read from the last start check,
  at the model's start codes, and the row `clock_quadrature` takes `loop.quad_error_ps`. The start
  checks step at most 5 ps; on the second start check of `loop` at tt_1v80_27 in the run at 8dd0536,
  rerun alone with the clocks saved, ck90, ck180 and ck270 read -1.24, +2.67 and -0.96 ps at 5 ps
  steps and -1.21, +2.70 and -0.92 ps at 2 ps.
- The loop-filter fault reran `slew_moved` at four corners in the faults' serial phase (about 2.3
  of its 3.6 minutes). The plan's loop-filter budget, R times C_ripple at most 0.3 ns, had no row;
  `lf_rc` reads it from a current step into vctrl (0.121 to 0.204 ns at the four corners) in about
  a second, and the fault, which doubles R, reads 0.311 and 0.387 ns at tt_1v80_27 and ss_1v62_m40
  (`signoff sim` on a patched copy).
- `vco_start`'s first run is 25 ns instead of 40: the latest start came at 10.9 ns in the run at
  756d3f6 and at 10.7 ns in the run at 8dd0536 (248 starts each), and a copy that has not started
  by the end of the first run still gets the full 120 ns run from the beginning. At ss_1v62_m40
  with 30 samples, `vco_start` printed the same start times as in the run at 8dd0536, and no copy
  needed the long run.

A second clean-clone run with those three changes, at 5dc293c, was stopped after 31 minutes: its
`loop` and `slew` runs started at 6.1 min against 7.1 and their preambles took as long as before,
so it was heading for about 76 minutes. Two more repeats went out. CI ran `make cal` beside the
sign-off run, which simulated the model bench at ss_1v62_m40 a second time (6 minutes on two
threads at the start of the run, where every core is busy); CI now runs it on the sign-off run's
own model bench (`RUN=build/signoff/retimer`), so the recipe's simulating line is no longer run
in CI. And every `loop`, `slew` and `model` run and `make cal` verilated the same model and FSM
for itself (about 45 s of one thread each, thirteen times); `make model` now builds it once
before the sign-off, and a bench refuses a binary that is missing or older than its sources.
The clean-clone run at 789e556 then took 65.2 min (3911 s): `loop` and `slew` started at 5.0 min,
their preambles took 8.6 min against 10.6, and the faults 36 s against 215.

## Customer's model commands as written

In a clean clone `make cal CORNER=ss_1v62_m40` stopped after the model bench, because `signoff sim`
exits non-zero when any row of the bench misses (`model_pathological_line`), so the calibration's
steps were never printed. `make jtf` and `make step` then stopped on the model binary's relative path,
because the model runs in its own folder. `make jtf` also swept its own frequency grid and read
another 3 dB point than the bench (1.406 against 1.425 MHz at ss_1v62_m40), `make step` had another
history before the step than the bench, and a bare `make jtf` after `make cal` recalibrated at
tt_1v80_27. `make cal` now prints the calibration whenever the bench's log holds a finished one, and
records its corner. `make jtf` and `make step` take that corner when none is given, print it, and
run the bench's own schedule (the grid scaled by 0.2 UI over the amplitude, the step after the same
sweep). At tt_1v80_27 they read 1.4359 MHz and 0.7512 µs, the model bench's own figures. CI runs
the four commands at ss_1v62_m40.

## Datasheet states

The first datasheet generator labelled both stretch rows "not run", because the sign-off judges
stretch rows in its table and notes and gives them no item. It left the StrongARM offset row empty,
because a row with a statistic is written as "tt_1v80_27, 3sigma of 30 samples" and the corner was
read with its comma. It called `model_moved` a schematic run. The generator now takes stretch states
from the run's own table, reads the corner up to the first space or comma and fails on any other
place, and names `model_moved` a model run.

## Clock quadrature in the core

In the core the clock buffer's four outputs drove very different gate loads (about 42 µm of gate on
ck0, 13.8 µm on ck180 and 7 µm on ck90 and ck270), while its load pads assumed 45 fF on ck0 and
equal delays everywhere. A scratch run of the core with the detector off at tt_1v80_27 (the start
check's deck from the clean-clone run at b0d6a43, 2 ps steps, clocks saved) put ck90, ck180 and
ck270 at -7.1, -17.2 and -19.6 ps from a quarter, half and three quarters of the period. Of that,
ck0's own buffer was about 9 ps late, and the drawn ring gave +1.7, -6.4 and -10.3 ps, because
ring nodes n1 to n3 carried 27 to 28 fF of wiring against 22.5 to 24 fF on p1 to p3.

The output drivers are now sized for their loads (12/6 µm on ck0, 5.6/2.8 on ck180, 4/2 on ck90 and
ck270), every second inverter is 3/1.5 µm and carries dummy gates up to the ck0 driver's 18 µm, and
the pads are gone. A first try that also scaled the second inverters down to 0.84/0.42 µm left ck90
38 ps late at ss_1v62_m40, because the narrow NMOS loses drive cold and at low supply, so every
NMOS in the second and third stages stays at 1.5 µm or more. Scratch runs on the old drawing then
matched the four buffer delays within 3 ps at tt_1v80_27, ss_1v62_85 and ff_1v98_85. The new
drawing's stage is mirror-symmetric (ring nodes at 25.4 to 26.1 fF of wiring). In the clean-clone
run at 8dd0536, which still read the clocks in `vco_tune` (band selected, trim 16, 2 ps steps), the
largest error was 2.83, 2.87, 2.69 and 2.87 ps at tt_1v80_27, ss_1v62_m40, ss_1v62_85 and ff_1v98_85
(ck90, ck180 and ck270 at -1.11, +2.83 and -0.80 ps at tt_1v80_27), duty cycles 52.8 to 54.5 %. The
row now reads the clocks in `loop`'s last start check ("CI wall time" above).

## VCO layout script

The drawing script had grown a rectangle merger, a spacing engine, a row placer and a channel
router (612 code lines). It is now 273 code lines of placement lists and wires by coordinates, with
the stage drawn once, its right half the mirror of its left with p and n exchanged, and placed four
times in folded order. The first ring channel ordered its tracks p1 n1 p2 n2, so each node ran
beside its complement, and the Miller effect of about 4 fF of coupling a pair slowed the top band by
7 % (878.8 against 943.6 MHz at tt_1v80_27 in `vco_ring`). The tracks are now ordered p1 n2 p3 n4 n1
p2 n3 p4, so neighbours are 45 degrees apart, and the top band reads 949.9 MHz. Two DRC errors on the
way: a gate strap thinner than its pads left a metal1 notch, and the MIM caps' via stacks had a
metal3 pad under minimum area. At ss_1v62_m40 `vco_coverage_moved` now reads 0.6354 V against
0.6726 V before, inside its 0.6 V floor with less margin.

## Charge pump's integral output

`cp_match` read only the proportional output. Read on the integral output too, the up/down mismatch
was 3.4 to 6.2 % nominally at ss_1v62_m40, because the integral sink and source (w=6.8 and 6, l=15)
sat in another model bin from their references (l=10), and the w=6.8 correction held at one corner
only. The integral sinks now copy an integral NMOS reference fed by two copies of a lane's integral
source and cascode, and the integral devices are w=8.4 l=20, in the reference's bin. Nominal integral
mismatch is now 0.03 to 0.20 % at the four corners, and 1.91 % at worst in 30 samples a corner
(ss_1v62_m40, clean-clone run at 8dd0536).

`cp_pulse` at vint 0.5, 0.85 and 1.2 V and trims 0, 16 and 31 misses its 5 % at three corners (9.23 %
at ss_1v62_m40, trim 0, vint 1.2 V). The error is a nearly fixed 0.03 fC for each up-and-down pair,
so it weighs most against the 0.3 fC event at trim 0. Switches at 0.84 µm with 0.42 µm dummies made
it worse (16.4 %), and removing the dummies moved the miss to another corner (5.8 % at ss_1v62_85).
It stays in the pending list. The likely fix is integral switches that stay in strong inversion
over 0.5 to 1.2 V at 1.62 V, or a larger integral event at trim 0.

## Block benches closer to the core

`vco_vtoi` read the V-to-I current through a w=1 l=1 copy of a DAC unit that is 1.5 by 1.5 µm, so its
gain and spread were both misread (17.62 µA/V and 7.41 % against 19.81 µA/V and 3.95 % at tt_1v80_27
with the same bias). It copies the real unit now. The VCO's block benches bias it through `cp_bias`,
as the core does. The StrongARM bench clocked its latch from an inverter with 50 ps edges; it is now
the ck0 sampler of a `clk_buf` with the core's other ck0 loads, and each of its measurements is
checked, since a failed clock measurement had printed a `resolve_ps` of -1e12 on a truncated run.
