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
three times on the whole netlist. Two steps reach 0.5 ppm at tt_1v80_27 (run `loop`, schematic).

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
