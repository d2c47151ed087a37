# buttresslock

buttresslock is a clock-and-data re-timer for 1.485 Gb/s HD-SDI on SKY130, built at transistor
level for a studio router's crosspoint and re-timer chip. It recovers a 742.5 MHz half-rate clock
from the incoming data and re-times the data with it. The loop is a slew PLL: a bang-bang phase
detector drives a charge pump whose proportional path dominates, so while the decisions keep one
sign the recovered phase moves at a fixed slew rate. Large input jitter is cut down to a triangle
of limited slope, and small disturbances such as VCO noise still see a wide loop. The slew sets the
jitter-transfer 3 dB point (about 2.9 MHz per MUI/s at 0.2 UI p-p), so a calibration trims the
charge-pump current to 0.5 MUI/s at start-up, which puts the 3 dB point near 1.44 MHz.

```
 din_p/n ──► bbpd ──up/dn, 2 lanes──► cp ──vctrl, vint──► loop_filter
              ▲                        ▲  (vref from the replica amplifier)   │ vctrl
              │ ck0 ck90 ck180 ck270   │ trim, force, hold                     ▼
            clk_buf ◄────────────────────────────────────────────── vco (band[3:0]) ──► div8 ──► calibration
 bbpd lanes ──► out_buf (2:1 mux) ──► dout, clk_out                               int_en ──► cp
```

Each block is one hand-written SPICE file in `cells/`. `retimer_core` joins them and takes the
calibration codes (band, trim, pd_en, force_up, force_dn, int_hold, vmid_en) as inputs.

| block | what it does |
|---|---|
| `strongarm` | StrongARM latch with an SR output latch, NMOS input pair |
| `bbpd` | Alexander detector: four latches on ck0, ck90, ck180 and ck270, retiming, one up or down per lane and cycle |
| `cp` | two-lane current-steering charge pump, proportional and integral outputs, 5-bit trim, folded-cascode replica amplifier with a native input pair |
| `loop_filter` | 153 Ω res_high_po, 1 pF ripple capacitor, 20 pF on vref, 200 pF integral capacitor, vmid preset divider switched at the rails |
| `vco` | four pseudo-differential current-starved stages with keepers, folded native V-to-I, threshold-referenced and supply-proportional band reference, 4-bit band DAC of unit devices; drawn (`layout/vco.tcl`) |
| `clk_buf` | restores the four quadrature phases to full swing |
| `div8` | VCO/8 for the calibration, and the integral enable, one VCO cycle in 21 |
| `out_buf` | 2:1 mux to full-rate dout (one lane delayed half a cycle by a latch), and clk_out |
| `cal_fsm` | calibration FSM in SystemVerilog (`rtl/cal_fsm.sv`), clocked at VCO/8: preset, band search, frequency pull, slew trim, re-pull, and track with a 500 ppm frequency watch |

## Results

Every row of the specification and of the project, with its figure at each corner, its state and
what was simulated, is in the [datasheet](doc/datasheet.md), which `make datasheet` writes from a
sign-off run. The datasheet committed here comes from the clean-clone run of `.ci/run` at commit
789e556 (the commit after it changes only documents). That run ended in SIGNOFF OPEN for the
re-timer, with three items open (`model_pathological_line`, `model_pathological_acquire` and
`cp_pulse_error`, all on the pending list), and in SIGNOFF PASS for the drawn VCO. All three planted
faults of the re-timer and the layout fault of the VCO were caught.

The VCO is its extracted layout (capacitance only) in every bench that holds it, `loop` and `slew`
included. Every other block is its schematic, with junction areas and estimated wire loads. Model
figures come from the real-number model with parameters measured by transistor benches at the same
corner. The main figures of that run:

| row | limit | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_85 |
|---|---|---|---|---|---|
| jitter-transfer 3 dB point at 0.2 UI p-p, model (`model.f3db_mhz`) | 1.1 to 1.8 MHz | 1.437 | 1.399 | 1.438 | 1.452 |
| the same after the temperature move, band and trim kept (`model.f3db_moved_mhz`) | 1.1 to 1.8 MHz | 1.384, 1.444 | 1.528 | 1.133 | 1.470 |
| 0.5 UI step settled within 0.05 UI, model (`model.settle_us`) | at most 1.5 µs | 0.845 | 0.811 | 0.876 | 0.741 |
| locked phase slew, transistors (`slew.slew_muis`) | 0.40 to 0.62 MUI/s | 0.485 | 0.505 | 0.491 | 0.518 |
| slew, model against transistors (`slew.slew_error_pct`) | at most 15 % | 5.3 | 1.4 | 1.1 | 6.9 |
| sampling errors, transistors (`loop.errors`) | 0 | 0 | 0 | 0 | 0 |
| recovered-clock jitter, noiseless (`loop.dj_ui`) | at most 0.1 UI p-p | 0.0112 |  |  |  |
| supply current while locked (`loop.idd_ma`) | at most 6 mA | 2.72 |  |  |  |
| whole core's first start error at the model's codes (`loop.start_ppm_model`) | ±1000 ppm | -315 | +326 | -24 | -61 |
| clock quadrature error in the core at the start codes (`loop.quad_error_ps`) | at most 10 ps | 2.67 | 3.16 | 2.97 | 2.96 |
| VCO control voltage at the selected band, extracted (`vco_tune.vctrl_cal_v`) | 0.5 to 1.2 V | 0.841 | 0.748 | 0.795 | 0.931 |
| charge-pump mismatch, worst of 30 samples (`cp_match.mismatch_pct`) | at most 3 % | 1.59 | 1.91 | 1.40 | 1.39 |
| the same on the integral output (`cp_match.int_mismatch_pct`) | at most 3 % | 1.38 | 1.91 | 1.16 | 1.15 |
| charge error per integral event, worst of nine points (`cp_pulse.error_pct`) | at most 5 % | 6.79 | 9.23 | 6.21 | 3.60 |
| loop filter's R times C_ripple (`lf_rc.rc_ns`) | at most 0.3 ns | 0.156 | 0.194 | 0.204 | 0.121 |
| slips on a full pathological line from 100 ppm off, model (`model.path_slips`) | 0 | 8 | 6 | 4 | 0 |
| slips on check-field lines in service, model (`model.service_slips`) | 0 | 0 | 0 | 0 | 0 |
| check-field lines after the first not locked, arrival 480 ppm off, model (`model.acquire_unlocked_lines`) | 0 | 4 | 4 | 4 | 2 |
| re-pulls after data arrives 600 ppm off, fewer of two signs, model (`model.late_cal_drops`) | at least 1 | 1 | 1 | 1 | 1 |

The three rows that miss stand in `signoff/pending` with their reasons and attempts (see the design
notes, "Pathological line from 100 ppm off" and "Charge pump's integral output"). Both stretch rows
are met: slew within 10 % of 0.5 MUI/s (0.485 to 0.518) and jitter peaking below 0.1 dB (0.0076 dB
at most). The calibration logic closes at 6.5 ns at its slow corner at 100 °C and at -40 °C and at
its fast corner (slacks in the design notes, "Calibration FSM misses 6.5 ns cold"). Rows that are
not met yet, and the parts of the specification not built yet, are listed in `signoff/pending`,
which CI prints.

## VCO layout

The VCO core is the one drawn block. `layout/vco.tcl` is a Magic script of 273 code lines (339 with
comments): a few procedures that place one of the kit's device generators at given coordinates and
draw a wire, then explicit placement lists for the ring stage, the bias mirrors, the V-to-I, the tail
and band switches and the band DAC, and each net's metal3 track by name. It has no placer and no
router. The stage is drawn once, its right half the mirror of its left with p and n exchanged, and
placed four times: stages 1 and 3 above the ring channel, 2 and 4 turned below it, so that every link
spans the whole channel and all eight ring nodes carry the same wire. The channel's tracks are ordered
p1 n2 p3 n4 n1 p2 n3 p4, so that no node runs beside its complement or a stage's input beside its
output. The two starvers of each type share one device with drains in the order A B B A. The V-to-I
pair sits in common centroid about its degeneration resistors, the tails A B diode B A, the preset
divider's four resistors interleaved about one centroid, and the band DAC is one row with the binary
groups and master units about the single unit of bit 0, the always-on units around them and a dummy
at each end.

![VCO layout](doc/vco_layout.png)

The plot is generated from the GDS by `make vco-plot` (`layout/plot.py`).

| figure | value |
|---|---|
| area (`vco.area_um2`) | 30 320 µm² (134.28 by 225.8 µm) |
| wiring capacitance, all nets (`vco.wiring_fF`) | 1843 fF |
| wiring capacitance of each ring node | 25.4 to 26.1 fF |

The figures come from `signoff run signoff/vco.toml` in the clean-clone runs at 8dd0536 and 789e556
(the ring nodes summed from the extracted netlist of the run at 8dd0536; the drawing is the same).

DRC (the kit's KLayout deck and Magic's full rules) and LVS are clean in `signoff run signoff/vco.toml`.
The planted fault `tests/faults/vco_dac_unit_open.patch` leaves one unit of band bit 3 off its bus, and
LVS catches it.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
Magic and Netgen, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts in `$FLOW_HOME`,
matplotlib (for the make targets' plots), KLayout's Python module (in `$PYTHON_EXE`, for the layout plot only) and the SKY130
kit under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS from `signoff run` is signed off.
A verdict of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make tran CORNER=tt_1v80_27     # the whole re-timer at one corner; prints the loop's figures
make test                       # known-answer tests of the measurement scripts
```

`.ci/run` installs what it uses, runs `make test`, draws the VCO, builds the loop model's binary
(`make model`), prints `signoff/pending`, and runs `signoff run` on every configuration in
`signoff/`: `retimer.toml` for every block and the whole circuit, and `vco.toml` for the drawn VCO
alone (DRC, LVS, extraction, one short bench and the planted layout fault). The configurations run
side by side, each into its own log under `build/`, which CI prints as each ends. CI then runs
`make cal CORNER=ss_1v62_m40 RUN=build/signoff/retimer` on the model bench's run of that sign-off
run (the simulation that `make cal` would otherwise repeat), `make jtf AMP=0.2UI`,
`make step STEP=0.5UI` and `make datasheet`. It fails on SIGNOFF FAIL or when one of the make
commands fails. The line of `make cal` that simulates (`signoff sim` of the model bench) is not run
by CI.

| target | what it does |
|---|---|
| `make tran CORNER=...` | `loop` bench at one corner: start codes, start check, locked run |
| `make slew CORNER=...` | `slew` bench at one corner |
| `make corners` | `signoff run signoff/retimer.toml`, every bench at every corner |
| `make test` | Python tests |
| `make cal CORNER=...` | the `model` bench at one corner through `signoff sim`, then the calibration's steps and codes from its log; it fails only when the log holds no finished calibration, and it records the corner for `jtf` and `step`; with `RUN=build/signoff/retimer` it takes the bench's run of that corner from a sign-off run instead of simulating it |
| `make model` | verilates the loop model and the calibration FSM once into `build/model_bin`, for every bench and target that runs the model |
| `make jtf AMP=0.2UI` | the model's jitter transfer at that amplitude, on the corner given or else the one that `make cal` ran last; the bench's grid, scaled by 0.2 UI over the amplitude; prints the corner, the 3 dB point and peaking, writes `build/model/CORNER/jtf.csv` and `.png` |
| `make step STEP=0.5UI` | the model's recovery from that input phase step, after the same calibration and sweep as the bench; prints the corner, the settling time and direction, writes `step.csv` and `.png` |
| `make vco-layout` | draws the VCO core into `build/layout/vco.gds` with Magic |
| `make vco-lvs`, `make vco-pex` | DRC and LVS of the drawn VCO, and its extracted netlist in `build/extracted/vco.spice` |
| `make vco-plot` | redraws `doc/vco_layout.png` from the GDS |
| `make datasheet` | `scripts/datasheet.py`: `doc/datasheet.md` and its plots from the last `make corners` run |

## Real-number model and calibration logic

The loop model (`model/loop_model.sv`) is real-number SystemVerilog run by Verilator around the
calibration FSM's RTL, unchanged. It steps once per VCO cycle in real time: both lanes sample the
nearest data boundary at ck90 and ck270, each decision reaches the pump a measured latency later and
lasts one cycle, the proportional current sets vctrl about vint, the integral current moves vint on
C_int one cycle in 21 (with leakage and the preset), and the VCO's period follows from its frequency
table at the band and the cycle's mean vctrl. The FSM runs on VCO/8, and the reference is an exact
74.25 MHz.

Every parameter is measured at the same corner inside the bench that uses it (`scripts/params.py`):
the VCO's frequency at the preset for all 16 bands and against vctrl on the bands near the selection
(extracted VCO with its clock buffer and the latches' loads), vctrl against vint idle and forced up
and down at every trim code and three vint levels, the integral current forced up and down at every
trim code, C_int, vint's leakage, the preset voltage and its source resistance, and the detector's
latency. `scripts/loop_model.py` turns them into the model's tables and runs schedules of segments
(data, phase modulation or steps, frequency offsets, a blend towards the moved temperature).
`scripts/transfer.py` fits the output phase with a sine at the modulation frequency, with
known-answer tests.

The calibration logic has three benches with no corners: `cal_bench` (a Verilator testbench around
the FSM with a behavioural VCO and reference), `cal_reset` (Icarus, outputs after reset with the
clocks stopped) and `cal_flow` (the stock OpenROAD flow on sky130hd at 6.5 ns, timed at ss_100C_1v60, ss_n40C_1v60 and
ff_n40C_1v95 with a 5 % derate). The planted fault `tests/faults/band_keep_compare.patch` keeps a band
bit on the wrong compare, and `cal_bench` catches it. The planted circuit fault
`tests/faults/lf_resistor_half.patch` leaves out one half of the proportional resistor. It is judged
on the loop filter's own row `lf_rc`, R times the ripple capacitor at most 0.3 ns (the plan's
budget), which it leaves at tt_1v80_27, ss_1v62_m40 and ss_1v62_85 (0.311 ns at tt_1v80_27 and
0.387 ns at ss_1v62_m40, `signoff sim` on a patched copy); the trim range cannot take it back at the
fast corner either, where the model's 3 dB point and the pump-step slew of `slew_moved` leave their
windows (1.90 MHz and 0.741 MUI/s in the fault runs of the clean-clone runs at 756d3f6 and 8dd0536).

## How the whole-circuit runs start

The `loop` and `slew` benches take band, trim and vint from the model's calibration at the same
corner, after 40 µs of tracking on scrambled data, inside the same command bench. A 60 ns run of
the whole core with the detector off then measures the start frequency from a line fitted
through every clock edge after 12 ns (the data moves single edges by a few ps), and secant
steps of vint bring it within 20 ppm. The same runs find the delay at which the decisions change
from up to down, so that the locked run starts at the lock point: with the detector off the input's
delay does not reach the clock, so the first start check holds the input at 0, 1/4, 1/2 and 3/4 UI
in turn, and the second at seven points 1/32 UI apart inside the quarter that holds the change
(a 60 ns run of its own when the first check already meets 20 ppm). The last of these runs also
gives the quadrature and duty cycle of the four clocks as the core loads them, at the start codes
(`loop.quad_error_ps`). Both benches print the model's vint, the start error it gives on
the whole core, the correction and the final start error. `slew` also runs the model's own ±0.3 UI
steps and prints `slew_error_pct` against it.

The model's VCO table is measured on the VCO and clock buffer with the latches' loads estimated and
the core's own bias cell (`cp_bias`); against the whole core at the same vctrl it reads within
25 ppm (scratch runs in the design notes). At the model's vint the whole core's first start error
then reads -315, +326, -24 and -61 ppm at tt_1v80_27, ss_1v62_m40, ss_1v62_85 and ff_1v98_85
(run at 789e556; -416, -283, +207 and -213 ppm at b0d6a43, before the new drawing), held within ±1000 ppm by the rows `loop_start_model` and `slew_start_model`,
and one secant step brings every corner within 20 ppm. With the ideal 10 µA of the block benches
in the table the core had run fast by +13 709, +379, +5 322 and +28 263 ppm (run at 8f6b31a), and
two secant steps were needed. `loop` and `slew` make these runs each, with the same result.

Every whole-circuit deck starts the ring from one snapshot of its running state, so the clock's phase
at the start is the same in every deck. Static control inputs are driven through 2 kΩ from logic
levels, as the calibration registers would drive them. The data is scrambled NRZI (x^9 + x^4 + 1, then
NRZI) with a pathological stretch of one transition in 20 bits, driven through 100 Ω with 0.3 pF at
each pin. Every output is loaded with 100 fF.

## CPU time

Wall time of one run of each bench, read from the run folders of the clean-clone run at commit
789e556, in which every core was busy for most of the run (the four corners of `loop` and `slew`
alone run twelve ngspice threads on 8 cores). Each run is one ngspice thread, except that `slew` runs
its two ramps in two threads and the parameter measurement of `loop`, `slew` and `model` runs two,
so these are close to CPU time and above a run on an idle machine. The `minutes` of each bench in
`signoff/retimer.toml` is set above these.

| bench | time of one run |
|---|---|
| `loop` | 43.2 to 43.9 min a corner |
| `slew` | 48.2 to 51.0 min a corner, its ramps in two threads |
| `model` | 7.1 to 9.4 min a corner, the temperature move included |
| `vco_tune` | 3.0 to 3.4 min a corner |
| `cp_pulse` | 3.2 to 3.3 min a corner |
| `slew_moved` | 1.9 to 2.3 min a corner |
| `div8` | 37 to 41 s a corner |
| `vco_start` | 6 to 24 s a run, 30 samples and the nominal run a corner |
| `cp_match` | 6 to 24 s a sample, 30 samples and the nominal run a corner |
| `strongarm`, `strongarm_offset` | 1.8 to 11.5 s a run, 30 samples a corner |
| `vco_band_dac` | under 2 s a sample, 30 samples a corner |
| `cp_amp_ac`, `lf_hold`, `lf_rc`, `vco_vtoi` | under 8 s a corner |
| `cal_flow` | 4.7 min, once |
| `cal_bench`, `cal_reset` | 56 s and under 1 s, once |

The runs add up to about 510 minutes, of which `loop` and `slew` take 375. Of each of their runs,
about 8.6 minutes go to the parameter measurement with the model's calibration and to two start
checks, whose runs also hold the lock scan and the clocks' quadrature (at tt_1v80_27 in `loop`: 4.9,
1.9 and 1.7 min), and the rest to the locked transients with a 5 ps maximum step. A 10 ps step
moves the figures far too much, and 7 ps moves the slew's rising and falling halves apart (see the
design notes, "Whole-circuit maximum step"). The planted faults then rerun `cp_match` (its nominal
runs), `lf_rc` and `cal_bench`, in 36 s.

The whole `.ci/run` at 789e556 (tests, the VCO drawing, the model's binary, both configurations side
by side, then `make cal` on the sign-off run, `make jtf`, `make step` and `make datasheet`) took
65.2 minutes (3911 s) of wall time on 8 cores in a clean clone with an empty HOME, within the aim
of 75 minutes and CI's limit of 120. The run is CPU-bound; the earlier runs and what was taken out
of them are in the design notes ("CI wall time").

## Documents

- `doc/design_review.rst` holds the review of the plan: each failing case, its severity, the fix and
  the test or run that covers it.
- `doc/design_notes.md` records the design failures met so far, with cause and fix.
