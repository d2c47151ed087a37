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

Every figure below comes from one run of `.ci/run` in a clean clone on this machine at commit 092e2a3
(`signoff run signoff/retimer.toml`, then `signoff run signoff/vco.toml`); the commit after it changed
only documents. The VCO is its extracted layout
(capacitance only) in every bench that holds it, the whole-circuit `loop` and `slew` included. Every
other block is its schematic, with junction areas and estimated wire loads. The real-number model is
not built yet, so no figure comes from the model. The run ends in SIGNOFF OPEN for the re-timer, with
every item that failed in `signoff/pending`, and in SIGNOFF PASS for the drawn VCO.

Locked rows of the specification:

| row | limit | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_85 |
|---|---|---|---|---|---|
| VCO control voltage at 742.5 MHz, selected band (`vco_tune.vctrl_cal_v`) | 0.5 to 1.2 V | 0.841 | 0.778 | 0.773 | 0.930 |
| same band after the temperature moves (`vco_tune.vctrl_moved_v`) | 0.5 to 1.2 V | 0.849 (to -40 °C), 0.860 (to 85 °C) | 0.673 | 0.886 | 0.874 |
| VCO start-up (`vco_start.start_ns`, latched state and supply ramp) | at most 100 ns | 2.2, 10.3 | 1.5, 10.4 | 2.5, 10.7 | 3.2, 10.3 |
| charge-pump up/down mismatch, worst of 30 samples (`cp_match.mismatch_pct`) | at most 3 % | 1.20 | 1.44 | 1.07 | 1.05 |
| replica amplifier phase margin (`cp_amp_ac.pm_deg`) | at least 60° | 80.7 | 81.7 | 81.7 | 79.2 |
| locked phase slew (`slew.slew_muis`) | 0.40 to 0.62 MUI/s | 0.543 | 0.541 | 0.549 | 0.531 |
| sampling errors (`loop.errors`) | 0 | 0 | 0 | 0 | 0 |
| recovered-clock jitter, noiseless (`loop.dj_ui`) | at most 0.1 UI p-p | 0.015 | (0.020) | (0.021) | (0.013) |
| supply current while locked (`loop.idd_ma`) | at most 6 mA | 2.71 | (2.38) | (2.45) | (3.27) |
| slew agreement, model against transistors | at most 15 % | not measured: the model is not built yet | | | |
| jitter-transfer 3 dB point and step settling (model) | 1.1 to 1.8 MHz, 1.5 µs | not measured: the model is not built yet | | | |
| calibration logic rows | | not measured: the calibration logic is not built yet | | | |

Figures in parentheses are printed at corners where the specification sets no limit. The locked slew
is met at all four corners, and so is the stretch row for slew within 10 % of 0.5 MUI/s (0.531 to
0.549). The two ramps now differ by 0.014 to 0.051 MUI/s; before the start check fitted all its
clock edges they differed by a factor of two (see the design notes, "Locked slew with the drawn VCO").

Rows of the project's own:

| row | limit | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_85 |
|---|---|---|---|---|---|
| control voltage at the selected band (`vco_tune.vctrl_cal_v`), extracted VCO | 0.6 to 1.1 V | 0.841 | 0.778 | 0.773 | 0.930 |
| the same after the temperature move (`vco_tune.vctrl_moved_v`) | 0.6 to 1.1 V | 0.849, 0.860 | 0.673 | 0.886 | 0.874 |
| band step around the selected band (`vco_tune.band_step_pct`) | at most 6 % | 3.94 | 2.24 | 2.25 | 4.59 |
| V-to-I gain at 0.45 and 1.25 V against the preset (`vco_vtoi.vtoi_spread_pct`) | at most 25 % | 7.7 | 8.7 | 4.2 | 11.8 |
| VCO start-up, worst of 30 mismatch samples (`vco_start.start_ns`) | at most 100 ns | 10.6 | 10.7 | 10.9 | 10.4 |
| band DAC step error against its mean step, worst of 30 mismatch samples (`vco_band_dac.dnl_max`) | at most 0.5 LSB | 0.24 | 0.28 | 0.25 | 0.22 |
| pump-step slew after the temperature move (`slew_moved.slew_moved_muis`) | 0.40 to 0.62 MUI/s | 0.497, 0.487 | 0.545 | 0.454 | 0.513 |
| integral slope at the VCO, at the corner and after the move (`slew_moved.integral_slope_hz_s`) | at most 1e11 Hz/s | 4.6e10 | 3.7e10 | 3.4e10 | 6.3e10 |
| net charge error per integral event (`cp_pulse.error_pct`) | at most 5 % | 0.56 | 1.30 | 2.13 | 1.28 |
| replica amplifier follow error at 0.5, 0.85, 1.2 V (`cp_amp_ac.follow_mv`) | at most 0.5 mV | 0.13, 0.03, 0.14 | 0.14, 0.04, 0.18 | 0.18, 0.06, 0.32 | 0.12, 0.004, 0.16 |
| phase margin of the integral dump buffer (`cp_amp_ac.pm_dump_deg`) | at least 60° | 80.2 | 81.2 | 81.2 | 78.6 |
| leakage into vint with every path off (`lf_hold.leak_pa`) | at most 10 pA | 0.14 | 0.01 | 1.75 | 1.94 |
| StrongARM offset, 3 sigma of 30 samples (`strongarm_offset.offset_mv`) | within ±25 mV | -16.2, +14.3 | -16.2, +14.2 | -17.0, +15.3 | -15.9, +14.0 |
| StrongARM, 20 mV beyond 3 sigma resolved (`strongarm.resolve_ps`), nominal and worst of 30 samples | at most 673 ps | 304, 313 | 386, 398 | 420, 435 | 260, 267 |
| StrongARM kickback (`strongarm.kickback_mv`) | at most 10 mV | 6.6 | 5.5 | 5.7 | 7.5 |
| integral enable period (`div8.int_en_cycles`) | 20.5 to 21.5 cycles | 21.0 | 21.0 | 21.0 | 21.0 |
| divide ratio at twice the VCO rate (`div8.ratio_fast`) | 7.9 to 8.1 | 8.000 | 8.000 | 8.000 | 8.000 |
| VCO alone, lowest band at vctrl = 0 V (`vco_ring.floor_mhz`, `vco.toml`) | at least 100 MHz | 203 | 255 | 265 | 148 |
| VCO alone, highest band at the preset (`vco_ring.top_mhz`, `vco.toml`) | at most 1114 MHz | 944 | 770 | 800 | 981 |

Figures the benches print beside the rows, from the same runs:

| figure | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_85 |
|---|---|---|---|---|
| preset vint, `vmid` (V) | 0.857 | 0.763 | 0.778 | 0.952 |
| band, trim | 7, 11 | 13, 24 | 11, 24 | 7, 6 |
| VCO gain at the band (%/V) | 66.1 | 43.1 | 39.7 | 85.9 |
| VCO gain at 0.5 and 1.2 V (%/V) | 104.6, 42.2 | 63.0, 24.4 | 57.7, 23.1 | 157.2, 59.7 |
| drift with the band and vctrl kept, 85 °C against -40 °C (%) | -0.6 | 4.3 | 4.9 | -5.2 |
| slew predicted from the forced pump step (MUI/s) | 0.498 | 0.495 | 0.504 | 0.490 |
| start error of the block search on the whole core (ppm) | +13298 | +614 | +4999 | +27459 |
| vint correction by secant steps (mV) | -20.29 | -1.43 | -12.59 | -32.22 |
| start error after the correction, `start_ppm` | -3.28 | -2.48 | +1.21 | -2.93 |
| rising and falling ramp (MUI/s) | 0.567, 0.518 | 0.555, 0.528 | 0.569, 0.528 | 0.582, 0.480 |
| dout eye opening (UI) | 0.841 | 0.784 | 0.825 | 0.847 |
| replica amplifier closed-loop output resistance at 0.5 to 1.2 V (Ω) | 2635 to 2843 | 2307 to 2477 | 3060 to 3260 | 2921 to 3120 |

The block search runs on the VCO and clock buffer alone, so its start error on the whole core is
large. The secant steps on the whole netlist take it within 20 ppm before the locked runs start.

The tables above come from the run at commit 092e2a3, before the model and the calibration logic
landed. The model's figures below come from the clean-clone run of `.ci/run` at commit 15b8db9
(benches `model`, `model_moved` and `slew`). They are model figures, with parameters from transistor
benches at the same corner and the extracted VCO. That run ended in SIGNOFF FAIL, because
`model_moved` stopped at tt_1v80_27 (see the design notes, "Detector latency run too short at
-40 C"); every other item passed or was pending.

| model figure | limit | tt_1v80_27 | ss_1v62_m40 | ss_1v62_85 | ff_1v98_85 |
|---|---|---|---|---|---|
| 3 dB point at 0.2 UI p-p (`model.f3db_mhz`) | 1.1 to 1.8 MHz | 1.380 | 1.431 | 1.389 | 1.353 |
| the same from the peak-to-peak ratio (`model.f3db_pp_mhz`) | | 1.946 | 2.008 | 1.977 | 1.928 |
| jitter peaking (`model.peaking_db`, stretch) | below 0.1 dB | 0.004 | 0.005 | 0.004 | 0.009 |
| 0.5 UI step settled within 0.05 UI (`model.settle_us`) | at most 1.5 µs | 0.877 | 0.861 | 0.804 | 0.829 |
| band, trim after calibration | | 7, 11 | 13, 22 | 11, 22 | 7, 7 |
| calibration time (`model.cal_us`) | | 17 220 µs | 17 890 µs | 17 833 µs | 17 448 µs |
| model slew of ±0.3 UI steps, in `slew` (`slew.model_slew_muis`) | | 0.502 | 0.529 | 0.541 | 0.534 |
| transistor slew against it (`slew.slew_error_pct`) | at most 15 % | 8.1 | 3.2 | 4.0 | 4.2 |
| slips on a pathological line from 100 ppm off (`model.path_slips`) | 0 | 4 | 4 | 6 | 0 |
| late data locks (`model.late_locked`) | 1 | 1 | 1 | 1 | 1 |
| 3 dB point after the temperature move (`model_moved.f3db_moved_mhz`) | 1.1 to 1.8 MHz | no value | 1.517 | 1.274 | 1.534 |
| start error on the whole core at the model's vint (`slew.start_ppm_model`) | | +13 564 | +338 | +5 248 | +27 728 |
| start error after the secant steps (`slew.start_ppm`) | within 20 ppm | +3.3 | +18.6 | -1.1 | +5.2 |

The transistor slew in that run was 0.543, 0.512, 0.519 and 0.557 MUI/s, so the stretch row
(0.45 to 0.55) is missed at ff_1v98_85.

Rows that are not met yet, and the parts of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

## VCO layout

The VCO core is the one drawn block. `layout/vco.tcl` is a Magic script that places the kit's device
generators in rows, each device in its own guard ring, and wires them on metal2 stubs and metal3
tracks. The four stages are one cell, placed as the plan's Layout section asks: stages 1 and 3 turned
above stages 2 and 4, so that all eight links lie in the channel between them and are drawn equally
long. The V-to-I pair sits in common centroid about its degeneration resistors, and the band DAC is
one row with the binary groups and master units about the single unit of bit 0, the always-on units
around them and a dummy at each end. The preset copy's four divider resistors are interleaved,
upper and lower pairs about one centroid.

![VCO layout](doc/vco_layout.png)

The plot is generated from the GDS by `make vco-plot` (`layout/plot.py`).

| figure | value |
|---|---|
| area (`vco.area_um2`) | 37 568 µm² |
| wiring capacitance, all nets (`vco.wiring_fF`) | 2065 fF |
| wiring capacitance of each ring node | 22 to 28 fF |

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

`.ci/run` installs what it uses, runs `make test`, draws the VCO, prints `signoff/pending`, and runs
`signoff run` on every configuration in `signoff/`: `retimer.toml` for every block and the whole
circuit, and `vco.toml` for the drawn VCO alone (DRC, LVS, extraction, one short bench and the planted
layout fault). It fails on SIGNOFF FAIL.

| target | what it does |
|---|---|
| `make tran CORNER=...` | `loop` bench at one corner: start codes, start check, locked run |
| `make slew CORNER=...` | `slew` bench at one corner |
| `make corners` | `signoff run signoff/retimer.toml`, every bench at every corner |
| `make test` | Python tests |
| `make cal CORNER=...` | the `model` bench at one corner through `signoff sim`, then the calibration's steps and codes |
| `make jtf AMP=0.2UI` | the model's jitter transfer swept at that amplitude (from the `make cal` folder); prints the 3 dB point and peaking, writes `build/model/CORNER/jtf.csv` and `.png` |
| `make step STEP=0.5UI` | the model's recovery from that input phase step; prints the settling time and direction, writes `step.csv` and `.png` |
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
clocks stopped) and `cal_flow` (the stock OpenROAD flow on sky130hd at 6.5 ns, timed at its slow and
fast corners with a 5 % derate). The planted fault `tests/faults/band_keep_compare.patch` keeps a band
bit on the wrong compare, and `cal_bench` catches it. The planted circuit fault
`tests/faults/lf_resistor_half.patch` leaves out one half of the proportional resistor, which the trim
range cannot take back at the fast corner, and the model's 3 dB point leaves its window there.

## How the whole-circuit runs start

The `loop` and `slew` benches take band, trim and vint from the model's calibration at the same
corner, after 40 µs of tracking on scrambled data, inside the same command bench. A 60 ns run of the whole core with the detector off then measures the start frequency from a line
fitted through every clock edge after 12 ns (the data moves single edges by a few ps), and secant
steps of vint bring it within 20 ppm. Short runs with the detector off then hold the input at four
delays and bisect between them to find the delay at which the decisions change from up to down, so
the locked run starts at the lock point. Both benches print the model's vint, the start error it gives on
the whole core, the correction and the final start error. `slew` also runs the model's own ±0.3 UI
steps and prints `slew_error_pct` against it.

Every whole-circuit deck starts the ring from one snapshot of its running state, so the clock's phase
at the start is the same in every deck. Static control inputs are driven through 2 kΩ from logic
levels, as the calibration registers would drive them. The data is scrambled NRZI (x^9 + x^4 + 1, then
NRZI) with a pathological stretch of one transition in 20 bits, driven through 100 Ω with 0.3 pF at
each pin. Every output is loaded with 100 fF.

## CPU time

Time of one run of each bench, read from the run folders of a clean-clone run with every core busy:
`loop`, `slew` and `vco_band_dac` from the run above, the others from the run at commit 9d48604 (their
benches and cells have not changed since, except the VCO's DAC units). Each run is one ngspice thread, so these are close to its CPU time; `slew` runs its two
ramps in two threads. The `minutes` of each bench in `signoff/retimer.toml` is set above these.

| bench | time of one run |
|---|---|
| `vco_tune` | 2.6 to 3.2 min a corner |
| `vco_vtoi` | under 1 s |
| `vco_start` | 47 to 51 s a corner; 23 to 32 s a sample, 30 samples a corner |
| `vco_band_dac` | under 1 s a sample, 30 samples a corner |
| `slew_moved` | 2.3 to 2.6 min a corner |
| `cp_match` | 7 to 19 s a sample, 30 samples a corner |
| `cp_amp_ac` | 4 to 5 s |
| `cp_pulse` | 1.6 to 2.2 min |
| `lf_hold` | 2 to 4 s |
| `strongarm` | 2 to 3 s; 1.4 to 2.8 s a sample |
| `strongarm_offset` | 2.1 to 3.5 s a sample |
| `div8` | 45 to 50 s |
| `loop` | 39 to 46 min a corner |
| `slew` | 46 to 49 min a corner, in two threads |
| `vco_ring` (`vco.toml`) | under 40 s for the four corners |
| `cal_flow` | 3.8 min of wall time and 5.7 min of CPU time in two threads, once (`signoff sim`, outside the clean-clone run, after the FSM was pipelined) |

One whole run of `.ci/run` (tests, the VCO drawing, then both configurations with their planted
faults) took 65.3 min of wall time on 8 cores in a clean clone with an empty HOME, above the aim of
60 min. The work is CPU-bound: the four corners of `loop` and `slew` run twelve ngspice threads at
once, and the same benches ran about a third slower in one run than in the one before it (59.2 min,
at commit f62d44c).

## Documents

- `doc/design_review.rst` holds the review of the plan: each failing case, its severity, the fix and
  the test or run that covers it.
- `doc/design_notes.md` records the design failures met so far, with cause and fix.
