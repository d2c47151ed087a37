StrongARM latch: resolution of 20 mV beyond the offset, and kickback into the source

* offset3sigma is the largest 3 sigma offset of the four corners, from the strongarm_offset
* row with 30 samples (ss_1v62_85, -17.0 mV)
.param period=1346.8p vcm=1.1 offset3sigma=17m vdiff={20m + offset3sigma}
.option method=gear

vdd vdd 0 {vdd}
vss vss 0 0

* clock driver, 50 ps edges into a kit inverter
vclkin clkin 0 pulse({vdd} 0 500p 50p 50p {period/2-50p} {period})
xmdp clk clkin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdn clk clkin vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input alternates sign every cycle, stepping a quarter period before the sample
* (negative at even clock edges, positive at odd ones)
vsp srcp 0 pulse({vcm+vdiff/2} {vcm-vdiff/2} 163p 100p 100p {period-100p} {2*period})
vsn srcn 0 pulse({vcm-vdiff/2} {vcm+vdiff/2} 163p 100p 100p {period-100p} {2*period})
rsp srcp inp 100
rsn srcn inn 100
cinp inp 0 0.3p
cinn inn 0 0.3p

* replica of the source network without the latch, for the kickback reference
rrp srcp refp 100
rrn srcn refn 100
crp refp 0 0.3p
crn refn 0 0.3p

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

* start the output latch in a known state
.ic v(outp)=0

.control
set num_threads=1
tran 2p 12n

* cycles 2 to 7 alternate in sign, and each is timed to 90 % swing of the slower output
let vsup = v(vdd)[0]
let half = 0.5*vsup
let hi = 0.9*vsup
let lo = 0.1*vsup
let worst = -1
let ok = 1
let cycle = 2
while cycle < 8
  let done_p = -1
  let done_n = -1
  let tstart = 500p + (cycle - 0.2) * 1346.8p
  meas tran tclk when v(clk)=$&half rise=1 td=$&tstart
  if cycle % 2 = 1
    meas tran done_p when v(outp)=$&hi rise=1 td=$&tclk
    meas tran done_n when v(outn)=$&lo fall=1 td=$&tclk
  else
    meas tran done_p when v(outp)=$&lo fall=1 td=$&tclk
    meas tran done_n when v(outn)=$&hi rise=1 td=$&tclk
  end
  let tnext = tclk + 1346.8p
  let done = done_p
  if done_n > done_p
    let done = done_n
  end
  if done < tclk
    let ok = 0
  end
  if done > tnext
    let ok = 0
  end
  if done - tclk > worst
    let worst = done - tclk
  end
  let cycle = cycle + 1
end

let kick = abs(v(inp) - v(refp))
let kickn = abs(v(inn) - v(refn))
meas tran kick_p max kick from=2n to=12n
meas tran kick_n max kickn from=2n to=12n
let kickmax = kick_p
if kick_n > kick_p
  let kickmax = kick_n
end

if ok > 0
  let resolve_ps = worst*1e12
  echo "resolve_ps = $&resolve_ps"
end
let kickback_mv = kickmax*1e3
echo "kickback_mv = $&kickback_mv"
.endc

.end
