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

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, in one
run of `.ci/run` (`signoff run signoff/retimer.toml`) on this machine. No block is drawn yet, so no
figure comes from an extracted layout, and the real-number model is not built yet, so none comes from
the model. That run ends in SIGNOFF OPEN: every item that failed stands in `signoff/pending`.

Locked rows of the specification:

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 |
|---|---|---|---|---|
| VCO control voltage at 742.5 MHz, selected band (`vco_tune.vctrl_cal_v`) | 0.5 to 1.2 V | 0.877 | 0.772 | 0.947 |
| same band after the temperature moves (`vco_tune.vctrl_moved_v`) | 0.5 to 1.2 V | 0.961 (to -40 °C), 0.826 (to 85 °C) | 0.586 | 1.046 |
| VCO start-up (`vco_start.start_ns`, latched state and supply ramp) | at most 100 ns | 5.8, 69.2 | 3.0, 69.7 | 5.9, 27.4 |
| charge-pump up/down mismatch, worst of 30 samples (`cp_match.mismatch_pct`) | at most 3 % | 1.34 | 1.62 | 1.22 |
| replica amplifier phase margin (`cp_amp_ac.pm_deg`) | at least 60° | 86.9 | 86.8 | 86.6 |
| locked phase slew (`slew.slew_muis`) | 0.40 to 0.62 MUI/s | 0.603 | 0.588 | 0.610 |
| sampling errors (`loop.errors`) | 0 | 0 | 0 | 0 |
| recovered-clock jitter, noiseless (`loop.dj_ui`) | at most 0.1 UI p-p | 0.024 | (0.037) | (0.015) |
| supply current while locked (`loop.idd_ma`) | at most 6 mA | 1.65 | (1.48) | (1.90) |
| slew agreement, model against transistors | at most 15 % | not measured: the model is not built yet | | |
| jitter-transfer 3 dB point and step settling (model) | 1.1 to 1.8 MHz, 1.5 µs | not measured: the model is not built yet | | |
| calibration logic rows | | not measured: the calibration logic is not built yet | | |

Figures in parentheses are printed at corners where the specification sets no limit. The stretch row
for slew within 10 % of 0.5 MUI/s is missed at every corner (0.588 to 0.610 MUI/s), because the
integral path adds to the proportional slew during a 0.3 UI ramp (see the design notes).

Rows of the project's own:

| row | limit | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 |
|---|---|---|---|---|
| net charge error per integral event (`cp_pulse.error_pct`) | at most 10 % | 8.1 | 4.9 | 4.8 |
| phase margin of the integral dump buffer (`cp_amp_ac.pm_dump_deg`) | at least 60° | 87.0 | 87.0 | 86.8 |
| leakage into vint with every path off (`lf_hold.leak_pa`) | at most 10 pA | 0.14 | 0.01 | 1.94 |
| StrongARM, 20 mV resolved (`strongarm.resolve_ps`) | at most 673 ps | 296 | 393 | 244 |
| StrongARM kickback (`strongarm.kickback_mv`) | at most 10 mV | 3.5 | 2.8 | 4.1 |
| integral enable period (`div8.int_en_cycles`) | 8.5 to 9.5 cycles | 9.0 | 9.0 | 9.0 |
| divide ratio at 1.5 times the VCO rate (`div8.ratio_fast`) | 7.9 to 8.1 | 8.000 | 8.000 | 8.000 |

Figures the benches print beside the rows, from the same runs:

| figure | tt_1v80_27 | ss_1v62_m40 | ff_1v98_85 |
|---|---|---|---|
| preset vint, `vmid` (V) | 0.857 | 0.763 | 0.952 |
| band, trim | 4, 18 | 11, 21 | 3, 17 |
| VCO gain at the band (%/V) | 92.2 | 77.0 | 103.5 |
| slew predicted from the forced pump step (MUI/s) | 0.507 | 0.497 | 0.495 |
| start error of the block search on the whole core (ppm) | +13290 | -5526 | +30810 |
| vint correction by secant steps (mV) | -14.48 | +7.14 | -29.87 |
| start error after the correction, `start_ppm` | -0.40 | +0.42 | -3.29 |
| rising and falling ramp (MUI/s) | 0.721, 0.485 | 0.756, 0.420 | 0.707, 0.512 |
| slew offset, `offset_muis` (MUI/s) | 0.118 | 0.168 | 0.097 |
| dout eye opening (UI) | 0.877 | 0.818 | 0.889 |
| replica amplifier follow error at 0.5, 0.85, 1.2 V (mV) | 0.04, 0.12, 0.34 | 0.04, 0.10, 0.31 | 0.03, 0.14, 0.37 |

The block search runs on the VCO and clock buffer alone, so its start error on the whole core is
large. The secant steps on the whole netlist take it within 20 ppm before the locked runs start.

Rows that are not met yet, and the parts of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

## VCO layout

The VCO core is the one drawn block. `layout/vco.tcl` is a Magic script that places the kit's device
generators in rows, each device in its own guard ring, and wires them on metal2 stubs and metal3
tracks. The four stages are one cell, placed as the plan's Layout section asks: stages 1 and 3 turned
above stages 2 and 4, so that all eight links lie in the channel between them and are drawn equally
long. The V-to-I pair sits in common centroid about its degeneration resistors, and the band DAC is
one row with the binary groups and master units about the single unit of bit 0, the always-on units
around them and a dummy at each end.

![VCO layout](doc/vco_layout.png)

| figure | value |
|---|---|
| area (`vco.area_um2`) | AREA µm² |
| wiring capacitance, all nets (`vco.wiring_fF`) | WIRING fF |
| wiring capacitance of each ring node | RING fF |

DRC (the kit's KLayout deck and Magic's full rules) and LVS are clean in `signoff run signoff/vco.toml`.
The planted fault `tests/faults/vco_dac_unit_open.patch` leaves one unit of band bit 3 off its bus, and
LVS catches it.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45,
Magic and Netgen, KLayout's Python module (in `$PYTHON_EXE`, for the layout plot only) and the SKY130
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
| `make cal`, `make jtf`, `make step` | not built yet (the model and the calibration logic); they stop with a message |
| `make vco-layout` | draws the VCO core into `build/layout/vco.gds` with Magic |
| `make vco-lvs`, `make vco-pex` | DRC and LVS of the drawn VCO, and its extracted netlist in `build/extracted/vco.spice` |
| `make vco-plot` | redraws `doc/vco_layout.png` from the GDS |
| `make datasheet` | not built yet; it stops with a message |

## How the whole-circuit runs start

Until the model exists, the `loop` and `slew` benches find their own start codes with the
calibration's rules, inside the same command bench and at the same corner. The band is the one
nearest 742.5 MHz at the vint that the real preset divider gives, vint is then searched on the VCO
block, and the trim is the code whose forced up and down pump step gives the slew nearest 0.5 MUI/s.
A 40 ns run of the whole core with the detector off then measures the start frequency, and secant
steps of vint bring it within 20 ppm. Short runs with the detector off then hold the input at four
delays and bisect between them to find the delay at which the decisions change from up to down, so
the locked run starts at the lock point. Both benches print the block search's vint, the correction and the final start error.

Every whole-circuit deck starts the ring from one snapshot of its running state, so the clock's phase
at the start is the same in every deck. Static control inputs are driven through 2 kΩ from logic
levels, as the calibration registers would drive them. The data is scrambled NRZI (x^9 + x^4 + 1, then
NRZI) with a pathological stretch of one transition in 20 bits, driven through 100 Ω with 0.3 pF at
each pin. Every output is loaded with 100 fF.

## CPU time

CPU time of one run of each bench at tt_1v80_27, on this machine with other runs sharing its
8 cores. The `minutes` of each bench in `signoff/retimer.toml` is set from these.

| bench | CPU time |
|---|---|
| `vco_tune` | 47 to 62 s |
| `vco_start` | 16 to 17 s |
| `cp_match` | 4.5 to 6 s a sample, 30 samples |
| `cp_amp_ac` | about 4 s |
| `cp_pulse` | about 30 s |
| `lf_hold` | 2 to 3 s |
| `strongarm` | about 15 s |
| `div8` | about 26 s |
| `loop` | 17.3 min (a 50 ns slice of its locked run takes 43 s) |
| `slew` | 30.0 min in two threads, 18.1 min wall |

One whole run of `.ci/run` (tests, then `signoff run signoff/retimer.toml` with its planted fault)
took 24.8 min of wall time and 178 min of CPU time in a clean clone with an empty HOME.

## Documents

- `doc/design_review.rst` holds the review of the plan: each failing case, its severity, the fix and
  the test or run that covers it.
- `doc/design_notes.md` records the design failures met so far, with cause and fix.
