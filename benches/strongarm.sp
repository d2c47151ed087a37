StrongARM latch: resolution of 20 mV beyond the offset, and kickback into the source

* offset3sigma is the largest 3 sigma offset of the four corners, from the strongarm_offset
* row with 30 samples (ss_1v62_85, -17.0 mV)
.param period=1346.8p vcm=1.1 offset3sigma=17m vdiff={20m + offset3sigma}
.option method=gear klu

vdd vdd 0 {vdd}
vss vss 0 0

.include $ROOT/cells/bbpd.spice

* ring phases at 742.5 MHz
* The sources swing rail to rail with 10-90 % edges of 330 ps rising and 213 ps falling, as
* read once on the extracted VCO at 742.5 MHz with clk_buf on its nodes, at tt_1v80_27 (285 and
* 165 ps at ss_1v62_m40); the slower tt edges stand for every corner. The ramps
* below are those edges stretched over the whole swing. Rising order is p1 n2 p3 n4 n1 p2 n3 p4,
* an eighth of a period apart, and ck0 rises with p1.
.param ring_rise=412p ring_fall=266p ring_high={period/2 - ring_rise/2 - ring_fall/2}
.param ring_start={370p - ring_rise/2} eighth={period/8}
vp1 p1 0 pulse(0 {vdd} {ring_start} {ring_rise} {ring_fall} {ring_high} {period})
vn2 n2 0 pulse(0 {vdd} {ring_start + eighth} {ring_rise} {ring_fall} {ring_high} {period})
vp3 p3 0 pulse(0 {vdd} {ring_start + 2*eighth} {ring_rise} {ring_fall} {ring_high} {period})
vn4 n4 0 pulse(0 {vdd} {ring_start + 3*eighth} {ring_rise} {ring_fall} {ring_high} {period})
vn1 n1 0 pulse(0 {vdd} {ring_start + 4*eighth} {ring_rise} {ring_fall} {ring_high} {period})
vp2 p2 0 pulse(0 {vdd} {ring_start + 5*eighth} {ring_rise} {ring_fall} {ring_high} {period})
vn3 n3 0 pulse(0 {vdd} {ring_start + 6*eighth} {ring_rise} {ring_fall} {ring_high} {period})
vp4 p4 0 pulse(0 {vdd} {ring_start + 7*eighth} {ring_rise} {ring_fall} {ring_high} {period})
xclk vdd vss p1 n1 p2 n2 p3 n3 p4 n4 ck0 ck90 ck180 ck270 clk_buf

* the core's other loads on ck0
* ck0 carries the most gate of the four outputs, so its edge is the slowest that a sampler sees.
* The other three samplers are left out, since nothing of theirs reaches ck0.
* The hold latches and retiming flops take their data from the next-stage gates, so they
* switch every cycle as the decisions do. The mux reads the latch's own outp as d_a.
xhold_d vdd vss ln3 ck0 ck180 d_b d180hb bbpd_latch
xhold_e vdd vss lp3 ck0 ck180 e270h e270hb bbpd_latch
xfupa vdd vss lp1 ck0 up_a bbpd_flop
xfdna vdd vss ln1 ck0 dn_a bbpd_flop
xfupb vdd vss lp2 ck0 up_b bbpd_flop
xfdnb vdd vss ln2 ck0 dn_b bbpd_flop
xdiv vdd vss ck0 clk_div8 int_en div8
xout vdd vss outp d_b ck0 ck180 dout clk_out out_buf
cdout dout vss 100f
cclk_out clk_out vss 100f
cwire_ck0 ck0 vss 10f
cwire_ck180 ck180 vss 10f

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

xdut vdd vss ck0 inp inn outp outn strongarm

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
save ck0 outp outn inp inn refp refn

* A 5 ps step limit moves resolve_ps by under 1 ps against a 2 ps limit and saves a third of the run.
tran 2p 6.2n 0 5p

* cycles 2 and 3, one of each sign, each timed from ck0 at the latch to 90 % swing of the
* slower output; cycles 4 and 5 repeated them within 0.3 ps
let vsup = @vdd[dc]
let half = 0.5*vsup
let hi = 0.9*vsup
let lo = 0.1*vsup
let worst = -1
let ok = 1
let cycle = 2
while cycle < 4
  let tclk = -1
  let done_p = -1
  let done_n = -1
  let tstart = 500p + (cycle - 0.2) * 1346.8p
  meas tran tclk when v(ck0)=$&half rise=1 td=$&tstart
  if tclk > 0
    if cycle % 2 = 1
      meas tran done_p when v(outp)=$&hi rise=1 td=$&tclk
      meas tran done_n when v(outn)=$&lo fall=1 td=$&tclk
    else
      meas tran done_p when v(outp)=$&lo fall=1 td=$&tclk
      meas tran done_n when v(outn)=$&hi rise=1 td=$&tclk
    end
  end
  let tnext = tclk + 1346.8p
  let done = done_p
  if done_n > done_p
    let done = done_n
  end
  if tclk < 0
    let ok = 0
  end
  if done_p < tclk
    let ok = 0
  end
  if done_n < tclk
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

* ck0's rising edge at the latch, 10 to 90 %, on the last cycle
let clock_lo = -1
let clock_hi = -1
meas tran clock_lo when v(ck0)=$&lo rise=1 td=$&tstart
meas tran clock_hi when v(ck0)=$&hi rise=1 td=$&tstart
if clock_lo < tstart
  let ok = 0
end
if clock_hi < clock_lo
  let ok = 0
end

let kick = abs(v(inp) - v(refp))
let kickn = abs(v(inn) - v(refn))
let kick_p = -1
let kick_n = -1
meas tran kick_p max kick from=2n to=6.2n
meas tran kick_n max kickn from=2n to=6.2n
if kick_p < 0
  let ok = 0
end
if kick_n < 0
  let ok = 0
end
let kickmax = kick_p
if kick_n > kick_p
  let kickmax = kick_n
end

if ok > 0
  let resolve_ps = worst*1e12
  let kickback_mv = kickmax*1e3
  let clock_rise_ps = (clock_hi - clock_lo)*1e12
  echo "resolve_ps = $&resolve_ps"
  echo "kickback_mv = $&kickback_mv"
  echo "clock_rise_ps = $&clock_rise_ps"
end
.endc

.end
