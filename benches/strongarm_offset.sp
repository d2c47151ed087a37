StrongARM latch: input-referred offset from a binary search after each output state

.param period=1346.8p vcm=1.1
.option method=gear

vdd vdd 0 {vdd}
vss vss 0 0

* clock driver, 50 ps edges into a kit inverter
vclkin clkin 0 pulse({vdd} 0 500p 50p 50p {period/2-50p} {period})
xmdp clk clkin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn clk clkin vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input: common mode, the trial value, and a preset for the first clock edge
* The preset leaves the output latch in a known state before the trial edge, because the
* threshold can depend on the state that the previous decision left behind. The search
* sets both the trial and the preset sources with alter.
vcm cm 0 {vcm}
vtrialp trialp cm dc 0
vtrialn trialn cm dc 0
vpresetp srcp trialp pulse(0 0 1.3n 100p 100p 10n 20n)
vpresetn srcn trialn pulse(0 0 1.3n 100p 100p 10n 20n)
rsp srcp inp 100
rsn srcn inn 100
cinp inp 0 0.3p
cinn inn 0 0.3p

xdut vdd vss clk inp inn outp outn strongarm

* next stage: four logic gate inputs on each output
xlp1 lp1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln1 lp1 outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp2 lp2 outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 lp2 outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp3 lp3 outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 lp3 outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp4 lp4 outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln4 lp4 outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp5 ln1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln5 ln1 outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp6 ln2 outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln6 ln2 outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp7 ln3 outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln7 ln3 outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlp8 ln4 outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln8 ln4 outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ic v(outp)=0

.control
set num_threads=1
save outp outn

* first edge at 0.55 ns takes the preset, the trial edge comes one period later
let vsup = @vdd[dc]
let half = 0.5*vsup
let tpreset = 1.2n
let ttrial = 2.45n
let span = 100m
let preset = 200m
let steps = 10
let ok = 1
let threshold = vector(2)

* search once after a high and once after a low decision
let state = 0
while state < 2
  let sign = 1 - 2*state
  let amplitude = sign*preset/2
  alter @vpresetp[pulse] = [ $&amplitude 0 1.3n 100p 100p 10n 20n ]
  let amplitude = -sign*preset/2
  alter @vpresetn[pulse] = [ $&amplitude 0 1.3n 100p 100p 10n 20n ]
  let low = -span
  let high = span
  let step = 0
  while step < steps
    let trial = (low + high)/2
    let halftrial = trial/2
    alter vtrialp dc = $&halftrial
    let halftrial = -trial/2
    alter vtrialn dc = $&halftrial
    tran 5p 2.5n
    let preset_p = -1
    let trial_p = -1
    let trial_n = -1
    meas tran preset_p find v(outp) at=$&tpreset
    meas tran trial_p find v(outp) at=$&ttrial
    meas tran trial_n find v(outn) at=$&ttrial
    if preset_p < -0.5
      let ok = 0
    end
    if trial_p < -0.5
      let ok = 0
    end
    if trial_n < -0.5
      let ok = 0
    end

    * the preset must have set the state we asked for
    if sign > 0
      if preset_p < half
        let ok = 0
      end
    else
      if preset_p > half
        let ok = 0
      end
    end

    if trial_p > trial_n
      let high = trial
    else
      let low = trial
    end
    destroy all
    let step = step + 1
  end
  let threshold[state] = (low + high)/2

  * a threshold at the end of the range was never bracketed
  if abs(threshold[state]) > 0.98*span
    let ok = 0
  end
  let state = state + 1
end

if ok > 0
  let offset_mv = 1e3*(threshold[0] + threshold[1])/2
  let hysteresis_mv = 1e3*(threshold[1] - threshold[0])
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
end
.endc

.end
