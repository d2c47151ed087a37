Charge pump net charge per event under alternating decisions, on the real loop filter

.param period=1346.8p edge=50p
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

* tracking: detector on, no force, no hold, preset off, trim 16
vpd pd_en 0 {vdd}
vfu force_up 0 0
vfd force_dn 0 0
vih int_hold 0 0
vmid vmid_en 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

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
.ic v(vint_lf)=0.85
.option method=gear

.control
set num_threads=1
save i(vqint) i(vqctrl) v(int_en) v(vdd)
tran 20p 235n

* Windows start 0.6 cycle before each rise of int_en, so each holds one enabled cycle,
* up and down in turn. One enabled cycle settles the divider, then six windows
* (three 42-cycle patterns) are measured; whole patterns also cancel the proportional
* decisions between events.
let cycle = 1346.8p
let half = v(vdd)[0] / 2
let q_int = integ(i(vqint))
let q_ctrl = integ(i(vqctrl))
let swing = 0
let index = 0
while index < 7
  let edge_count = index + 2
  meas tran rise_at when v(int_en)=$&half rise=$&edge_count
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

* One lane's event, and the net charge a lane and event. Where int_en is late against the
* decisions, each window also carries a slice of the next, opposite decision, the event
* taken from the swing shrinks and the figure grows.
let event = abs(swing) / 12
let event_fc = event * 1e15
let net_pct = (q_last - q_first) / (12 * event) * 100
let error_pct = abs(net_pct)

* proportional path: one decision a lane and cycle, its charge from the mid-cycle current
let t_up = 0.2n + 40.5 * cycle
let t_up_end = t_up + 0.35 * cycle
let t_dn = t_up + cycle
let t_dn_end = t_dn + 0.35 * cycle
meas tran i_up avg i(vqctrl) from=$&t_up to=$&t_up_end
meas tran i_dn avg i(vqctrl) from=$&t_dn to=$&t_dn_end
let prop_event_fc = (i_up - i_dn) / 4 * cycle * 1e15
let prop_error_pct = abs(p_last - p_first) / (252 * prop_event_fc * 1e-15) * 100

if abs(span_cycles - 126) < 0.5
  if event_fc > 0.3
    echo "event_fc = $&event_fc"
    echo "net_pct = $&net_pct"
    echo "error_pct = $&error_pct"
  end
  if prop_event_fc > 3
    echo "prop_event_fc = $&prop_event_fc"
    echo "prop_error_pct = $&prop_error_pct"
  end
end
.endc

.end
