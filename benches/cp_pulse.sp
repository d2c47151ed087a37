Charge pump net charge per event under alternating decisions, on the real loop filter, at vint 0.5, 0.85 and 1.2 V and trim 0, 16 and 31

.param period=1346.8p edge=50p
.param trim_code=16 vint_start=0.85
.include $ROOT/cells/bbpd.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias master current and VCO bias load
ibias vdd ibias 20u
xmvco vco_bias vco_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvco vco_bias ibias_vco 0

* ck0 as clk_buf drives it, and the real divider for the one-in-21 int_en
vck ck_src 0 pulse(0 {vdd} 0.2n 60p 60p {period/2-60p} {period})
rck ck_src ck0 300
cck ck0 0 10f
xdiv vdd vss ck0 clk_div8 int_en div8
cdiv clk_div8 0 10f

* Decisions from the detector's retiming flops on ck0, alternating every cycle on both
* lanes, so enabled cycles alternate between up and down. Each flop's data changes half a
* cycle before its clock, from a logic source through an inverter.
vdin data_in 0 pulse(0 {vdd} {0.2n+period/2} {edge} {edge} {period-edge} {2*period})
xpdi up_d data_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndi up_d data_in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpdd dn_d up_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xndd dn_d up_d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xfua vdd vss up_d ck0 up_a bbpd_flop
xfda vdd vss dn_d ck0 dn_a bbpd_flop
xfub vdd vss up_d ck0 up_b bbpd_flop
xfdb vdd vss dn_d ck0 dn_b bbpd_flop
cwire_up_a up_a 0 4f
cwire_dn_a dn_a 0 4f
cwire_up_b up_b 0 4f
cwire_dn_b dn_b 0 4f
cwire_int_en int_en 0 4f

* tracking: detector on, no force, no hold, preset off
vpd pd_en 0 {vdd}
vfu force_up 0 0
vfd force_dn 0 0
vih int_hold 0 0
vmid vmid_en 0 0

* trim code as bits, LSB first
vt0 trim0 0 {vdd * (floor(trim_code) - 2 * floor(trim_code / 2))}
vt1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}

xdut vdd vss ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold
+ trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp

* ammeters into the loop filter
vqint vint vint_lf 0
vqctrl vctrl vctrl_lf 0
xlf vdd vss vctrl_lf vref vint_lf vmid_en loop_filter

* VCO control input and its wire
xmvin vdd vctrl_lf vin_s vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.8 ad=2.9 as=2.9 pd=20.58 ps=20.58
ivin vin_s 0 20u
cwire_vctrl vctrl_lf 0 8f

* Gear integration, because trapezoidal rings in the ammeter currents at every edge
.ic v(vint_lf)={vint_start}
.option method=gear

.control
set num_threads=1
save i(vqint) i(vqctrl) v(int_en) v(vdd)

* Windows start 0.6 cycle before each rise of int_en, so each holds one enabled cycle,
* up and down in turn. One enabled cycle settles the divider, then two windows (one
* 42-cycle pattern) are measured; a whole pattern also cancels the proportional decisions
* between events. With four windows the point at 1.2 V and trim 0 moved by 0.001 % of an
* event at tt_1v80_27, so two are enough.
let cycle = 1346.8p
let windows = 2
let stop = 30n + (windows * 21 + 2) * cycle
set stop = "$&stop"
set worst = -1
set points = 0

foreach code 0 16 31
  foreach vint_label 050 085 120
    let level = $vint_label / 100
    set level = "$&level"
    alterparam trim_code = $code
    alterparam vint_start = $level
    reset
    tran 20p $stop

    let half = v(vdd)[0] / 2
    let q_int = integ(i(vqint))
    let q_ctrl = integ(i(vqctrl))
    let swing = 0
    let index = 0
    let t_last = 0
    let valid = 1
    while index <= windows
      let edge_count = index + 2
      let rise_at = -1
      meas tran rise_at when v(int_en)=$&half rise=$&edge_count
      if rise_at < t_last
        let valid = 0
      end
      let t_now = rise_at - 0.6 * cycle
      meas tran q_now find q_int at=$&t_now
      meas tran p_now find q_ctrl at=$&t_now
      if index = 0
        let t_first = t_now
        let q_first = q_now
        let p_first = p_now
      else
        let swing = swing + (1 - 2 * (index % 2)) * (q_now - q_last)
      end
      let t_last = t_now
      let q_last = q_now
      let p_last = p_now
      let index = index + 1
    end
    let span_cycles = (t_last - t_first) / cycle

    * One lane's event, and the net charge a lane and event. Where int_en is late against
    * the decisions, each window also carries a slice of the next, opposite decision, the
    * event taken from the swing shrinks and the figure grows.
    let event = abs(swing) / (2 * windows)
    let event_fc = event * 1e15
    let net_pct = (q_last - q_first) / (2 * windows * event) * 100
    let error_pct = abs(net_pct)

    * proportional path: one decision a lane and cycle, its charge from the mid-cycle current
    let t_up = 0.2n + 40.5 * cycle
    let t_up_end = t_up + 0.35 * cycle
    let t_dn = t_up + cycle
    let t_dn_end = t_dn + 0.35 * cycle
    let i_up = 0
    let i_dn = 0
    meas tran i_up avg i(vqctrl) from=$&t_up to=$&t_up_end
    meas tran i_dn avg i(vqctrl) from=$&t_dn to=$&t_dn_end
    let prop_event_fc = (i_up - i_dn) / 4 * cycle * 1e15
    let prop_error_pct = abs(p_last - p_first) / (42 * windows * prop_event_fc * 1e-15) * 100

    * A trim-0 event is about half the trim-16 one.
    set tag = vint{$vint_label}_trim{$code}
    if valid & (abs(span_cycles - 21 * windows) < 0.5) & (event_fc > 0.15) & (prop_event_fc > 1.5)
      echo "event_{$tag}_fc = $&event_fc"
      echo "net_{$tag}_pct = $&net_pct"
      echo "error_{$tag}_pct = $&error_pct"
      echo "prop_event_fc = $&prop_event_fc"
      echo "prop_error_pct = $&prop_error_pct"
      if error_pct > $worst
        set worst = "$&error_pct"
      end
      let count = $points + 1
      set points = "$&count"
    end
  end
end

* the figure exists only where all nine points measured
if $points = 9
  echo "error_pct = $worst"
end
.endc

.end
