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
| `loop_filter` | 87 Ω res_high_po, 1 pF ripple capacitor, 20 pF on vref, 200 pF integral capacitor, vmid preset divider switched at the rails |
| `vco` | four pseudo-differential current-starved stages with keepers, V-to-I, 4-bit band bank |
| `clk_buf` | restores the four quadrature phases to full swing |
| `div8` | VCO/8 for the calibration, and the integral enable, one VCO cycle in nine |
| `out_buf` | 2:1 mux to full-rate dout (one lane delayed half a cycle by a latch), and clk_out |

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, in
runs of `signoff sim signoff/retimer.toml BENCH --corner CORNER` on this machine. No block is drawn
yet, so no figure comes from an extracted layout, and the real-number model is not built yet, so none
comes from the model.

RESULTS_TABLE

Rows that are not met yet, and the parts of the specification not built yet, are listed in
`signoff/pending`, which CI prints.

## Running it

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45
and the SKY130 kit under `$PDK_ROOT`. Only a verdict of SIGNOFF PASS from `signoff run` is signed off.
A verdict of SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make tran CORNER=tt_1v80_27     # the whole re-timer at one corner; prints the loop's figures
make test                       # known-answer tests of the measurement scripts
```

`.ci/run` installs what it uses, runs `make test`, prints `signoff/pending`, and runs `signoff run` on
every configuration in `signoff/`. It fails on SIGNOFF FAIL.

| target | what it does |
|---|---|
| `make tran CORNER=...` | `loop` bench at one corner: start codes, start check, locked run |
| `make slew CORNER=...` | `slew` bench at one corner |
| `make corners` | `signoff run signoff/retimer.toml`, every bench at every corner |
| `make test` | Python tests |
| `make cal`, `make jtf`, `make step` | not built yet (the model and the calibration logic); they stop with a message |
| `make vco-layout`, `make vco-lvs`, `make vco-pex` | not built yet (the VCO layout); they stop with a message |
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

CPU_TABLE

## Documents

- `doc/design_review.rst` holds the review of the plan: each failing case, its severity, the fix and
  the test or run that covers it.
- `doc/design_notes.md` records the design failures met so far, with cause and fix.
