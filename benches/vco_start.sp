* VCO start-up from the latched state and from a supply ramp

* latched copy: each true node equal to its complement, alternating around the ring
vsup_a vdd_a 0 {vdd}
vctl_a vctrl_a 0 0
ibias_a ibias_a 0 10u
xvco_a vdd_a 0 vctrl_a ibias_a 0 0 0 vdd_a a_p1 a_n1 a_p2 a_n2 a_p3 a_n3 a_p4 a_n4 vco
xbuf_a vdd_a 0 a_p1 a_n1 a_p2 a_n2 a_p3 a_n3 a_p4 a_n4 a_ck0 a_ck90 a_ck180 a_ck270 clk_buf
* clock loads, with a 10 fF wire estimate each
ca0 a_ck0 0 55f
ca90 a_ck90 0 25f
ca180 a_ck180 0 35f
ca270 a_ck270 0 25f
.ic v(a_p1)={vdd} v(a_n1)={vdd} v(a_p2)=0 v(a_n2)=0 v(a_p3)={vdd} v(a_n3)={vdd} v(a_p4)=0 v(a_n4)=0

* ramped copy: vint held at 0 V, so the ring runs on its floor current
vsup_b vdd_b 0 pwl(0 0 10n {vdd})
ibias_b ibias_b 0 10u
* loop filter stand-in: R to vref, ripple capacitor, C_int on vint
xrlf vctrl_b vref_b 0 sky130_fd_pr__res_high_po w=0.35 l=10
xcrip vctrl_b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcint vint_b 0 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* bench leak that defines vint at 0 V in the operating point
rleak vint_b 0 1g
* replica amplifier
evref vref_b 0 vint_b 0 1
xvco_b vdd_b 0 vctrl_b ibias_b 0 0 0 vdd_b b_p1 b_n1 b_p2 b_n2 b_p3 b_n3 b_p4 b_n4 vco
xbuf_b vdd_b 0 b_p1 b_n1 b_p2 b_n2 b_p3 b_n3 b_p4 b_n4 b_ck0 b_ck90 b_ck180 b_ck270 clk_buf
cb0 b_ck0 0 55f
cb90 b_ck90 0 25f
cb180 b_ck180 0 35f
cb270 b_ck270 0 25f

.control
tran 10p 120n 0 10p
let vsup = v(vdd_a)[length(v(vdd_a)) - 1]
let full = 0.8*vsup
let half = 0.5*vsup

* copy a: first time p1 and n1 stand 80% of the supply apart
let diff_a = v(a_p1) - v(a_n1)
meas tran on_a when diff_a=$&full rise=1
if on_a > 0
  meas tran t_a_0 when v(a_p1)=$&half rise=1 td=$&on_a
  meas tran t_a_1 when v(a_n2)=$&half rise=1 td=$&t_a_0
  meas tran t_a_2 when v(a_p3)=$&half rise=1 td=$&t_a_1
  meas tran t_a_3 when v(a_n4)=$&half rise=1 td=$&t_a_2
  meas tran t_a_4 when v(a_n1)=$&half rise=1 td=$&t_a_3
  meas tran t_a_5 when v(a_p2)=$&half rise=1 td=$&t_a_4
  meas tran t_a_6 when v(a_n3)=$&half rise=1 td=$&t_a_5
  meas tran t_a_7 when v(a_p4)=$&half rise=1 td=$&t_a_6
  meas tran t_a_8 when v(a_p1)=$&half rise=2 td=$&on_a
  let low_a = 0
  let high_a = vsup
  meas tran lo_a_p1 min v(a_p1) from=$&t_a_0 to=$&t_a_8
  meas tran hi_a_p1 max v(a_p1) from=$&t_a_0 to=$&t_a_8
  let low_a = max(low_a, lo_a_p1)
  let high_a = min(high_a, hi_a_p1)
  meas tran lo_a_n1 min v(a_n1) from=$&t_a_0 to=$&t_a_8
  meas tran hi_a_n1 max v(a_n1) from=$&t_a_0 to=$&t_a_8
  let low_a = max(low_a, lo_a_n1)
  let high_a = min(high_a, hi_a_n1)
  meas tran lo_a_p2 min v(a_p2) from=$&t_a_0 to=$&t_a_8
  meas tran hi_a_p2 max v(a_p2) from=$&t_a_0 to=$&t_a_8
  let low_a = max(low_a, lo_a_p2)
  let high_a = min(high_a, hi_a_p2)
  meas tran lo_a_n2 min v(a_n2) from=$&t_a_0 to=$&t_a_8
  meas tran hi_a_n2 max v(a_n2) from=$&t_a_0 to=$&t_a_8
  let low_a = max(low_a, lo_a_n2)
  let high_a = min(high_a, hi_a_n2)
  meas tran lo_a_p3 min v(a_p3) from=$&t_a_0 to=$&t_a_8
  meas tran hi_a_p3 max v(a_p3) from=$&t_a_0 to=$&t_a_8
  let low_a = max(low_a, lo_a_p3)
  let high_a = min(high_a, hi_a_p3)
  meas tran lo_a_n3 min v(a_n3) from=$&t_a_0 to=$&t_a_8
  meas tran hi_a_n3 max v(a_n3) from=$&t_a_0 to=$&t_a_8
  let low_a = max(low_a, lo_a_n3)
  let high_a = min(high_a, hi_a_n3)
  meas tran lo_a_p4 min v(a_p4) from=$&t_a_0 to=$&t_a_8
  meas tran hi_a_p4 max v(a_p4) from=$&t_a_0 to=$&t_a_8
  let low_a = max(low_a, lo_a_p4)
  let high_a = min(high_a, hi_a_p4)
  meas tran lo_a_n4 min v(a_n4) from=$&t_a_0 to=$&t_a_8
  meas tran hi_a_n4 max v(a_n4) from=$&t_a_0 to=$&t_a_8
  let low_a = max(low_a, lo_a_n4)
  let high_a = min(high_a, hi_a_n4)
  if t_a_7 < t_a_8 and low_a < 0.1*vsup and high_a > 0.9*vsup
    let start_ns = on_a*1e9
    print start_ns
  end
end

* copy b: first time p1 and n1 stand 80% of the supply apart
let diff_b = v(b_p1) - v(b_n1)
meas tran on_b when diff_b=$&full rise=1
if on_b > 0
  meas tran t_b_0 when v(b_p1)=$&half rise=1 td=$&on_b
  meas tran t_b_1 when v(b_n2)=$&half rise=1 td=$&t_b_0
  meas tran t_b_2 when v(b_p3)=$&half rise=1 td=$&t_b_1
  meas tran t_b_3 when v(b_n4)=$&half rise=1 td=$&t_b_2
  meas tran t_b_4 when v(b_n1)=$&half rise=1 td=$&t_b_3
  meas tran t_b_5 when v(b_p2)=$&half rise=1 td=$&t_b_4
  meas tran t_b_6 when v(b_n3)=$&half rise=1 td=$&t_b_5
  meas tran t_b_7 when v(b_p4)=$&half rise=1 td=$&t_b_6
  meas tran t_b_8 when v(b_p1)=$&half rise=2 td=$&on_b
  let low_b = 0
  let high_b = vsup
  meas tran lo_b_p1 min v(b_p1) from=$&t_b_0 to=$&t_b_8
  meas tran hi_b_p1 max v(b_p1) from=$&t_b_0 to=$&t_b_8
  let low_b = max(low_b, lo_b_p1)
  let high_b = min(high_b, hi_b_p1)
  meas tran lo_b_n1 min v(b_n1) from=$&t_b_0 to=$&t_b_8
  meas tran hi_b_n1 max v(b_n1) from=$&t_b_0 to=$&t_b_8
  let low_b = max(low_b, lo_b_n1)
  let high_b = min(high_b, hi_b_n1)
  meas tran lo_b_p2 min v(b_p2) from=$&t_b_0 to=$&t_b_8
  meas tran hi_b_p2 max v(b_p2) from=$&t_b_0 to=$&t_b_8
  let low_b = max(low_b, lo_b_p2)
  let high_b = min(high_b, hi_b_p2)
  meas tran lo_b_n2 min v(b_n2) from=$&t_b_0 to=$&t_b_8
  meas tran hi_b_n2 max v(b_n2) from=$&t_b_0 to=$&t_b_8
  let low_b = max(low_b, lo_b_n2)
  let high_b = min(high_b, hi_b_n2)
  meas tran lo_b_p3 min v(b_p3) from=$&t_b_0 to=$&t_b_8
  meas tran hi_b_p3 max v(b_p3) from=$&t_b_0 to=$&t_b_8
  let low_b = max(low_b, lo_b_p3)
  let high_b = min(high_b, hi_b_p3)
  meas tran lo_b_n3 min v(b_n3) from=$&t_b_0 to=$&t_b_8
  meas tran hi_b_n3 max v(b_n3) from=$&t_b_0 to=$&t_b_8
  let low_b = max(low_b, lo_b_n3)
  let high_b = min(high_b, hi_b_n3)
  meas tran lo_b_p4 min v(b_p4) from=$&t_b_0 to=$&t_b_8
  meas tran hi_b_p4 max v(b_p4) from=$&t_b_0 to=$&t_b_8
  let low_b = max(low_b, lo_b_p4)
  let high_b = min(high_b, hi_b_p4)
  meas tran lo_b_n4 min v(b_n4) from=$&t_b_0 to=$&t_b_8
  meas tran hi_b_n4 max v(b_n4) from=$&t_b_0 to=$&t_b_8
  let low_b = max(low_b, lo_b_n4)
  let high_b = min(high_b, hi_b_n4)
  if t_b_7 < t_b_8 and low_b < 0.1*vsup and high_b > 0.9*vsup
    let start_ns = on_b*1e9
    print start_ns
  end
end
.endc
.end
