Replica amplifier loop gain with its real load at vint 0.5, 0.85 and 1.2 V

vdd vdd 0 {vdd}
vss vss 0 0

* bias master current and VCO bias load
ibias vdd ibias 20u
xmvco vco_bias vco_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvco vco_bias ibias_vco 0

* vint driven directly, it is only the amplifier's input here
vint vint 0 dc 0.85 ac 0

* test current into vref, and an ammeter to the loop filter
iinj 0 vref dc 0 ac 0
vload vref vref_lf 0

* every path idle, so both lanes steer their idle current into vref
vpd pd_en 0 0
vfu force_up 0 0
vfd force_dn 0 0
vie int_en 0 0
vih int_hold 0 {vdd}
vua up_a 0 0
vda dn_a 0 0
vub up_b 0 0
vdb dn_b 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}
vmid vmid_en 0 0

xdut vdd vss ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold
+ trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp
xlf vdd vss vctrl vref_lf vint vmid_en loop_filter

.control
set num_threads=1

* The feedback input is the output node inside the cell, so the loop cannot be cut here.
* Two estimates are taken, each exact under one assumption:
*   follower: T = H/(1-H) with H = vref/vint, exact for a purely differential pair;
*             the tail's common-mode gain is what it leaves out
*   injection: T = Ycp/Yload from a test current into vref, exact when the amplifier's own
*             output admittance is small against its transconductance and the 21 pF load
* pm_deg is the lower of the two.
foreach level 0.5 0.85 1.2
  alter vint dc = $level
  op
  let follow = abs(v(vref) - v(vint)) * 1000
  if follow < 50
    echo "follow_mv = $&follow"
  end

  * closed-loop output resistance, from 1 uA drawn out of vref
  let v_idle = v(vref)
  set v_idle = "$&v_idle"
  alter iinj dc = -1u
  op
  let rout_ohm = ($v_idle - v(vref)) * 1e6
  alter iinj dc = 0
  if rout_ohm > 0
    echo "rout_ohm = $&rout_ohm"
  end

  alter vint ac = 1
  alter iinj ac = 0
  ac dec 40 1k 1g
  let closed = v(vref) / v(vint)
  let loop_gain = closed / (1 - closed)
  let loop_db = db(loop_gain)
  let loop_deg = 180 / pi * cph(loop_gain)
  let unity = 0
  meas ac unity when loop_db=0 fall=1
  let pm_follow = 0
  if unity > 0
    meas ac phase_follow find loop_deg at=$&unity
    let pm_follow = 180 + phase_follow
  end
  let unity_mhz = unity / 1e6

  * dump buffer of the integral cells, follower estimate on its own 20 pF
  let closed_dump = v(xdut.vdump) / v(vint)
  let dump_gain = closed_dump / (1 - closed_dump)
  let dump_db = db(dump_gain)
  let dump_deg = 180 / pi * cph(dump_gain)
  let unity_dump = 0
  meas ac unity_dump when dump_db=0 fall=1
  if unity_dump > 0
    meas ac phase_dump find dump_deg at=$&unity_dump
    let pm_dump_deg = 180 + phase_dump
    echo "pm_dump_deg = $&pm_dump_deg"
  end
  set pm_follow = "$&pm_follow"
  set unity_mhz = "$&unity_mhz"

  alter vint ac = 0
  alter iinj ac = 1
  ac dec 40 1k 1g
  let y_load = i(vload) / v(vref)
  let y_cp = (1 - i(vload)) / v(vref)
  let loop_gain = y_cp / y_load
  let loop_db = db(loop_gain)
  let loop_deg = 180 / pi * cph(loop_gain)
  let unity = 0
  meas ac unity when loop_db=0 fall=1
  let pm_inject = 0
  if unity > 0
    meas ac phase_inject find loop_deg at=$&unity
    let pm_inject = 180 + phase_inject
  end

  let pm_follow = $pm_follow
  if pm_follow > 0
    if pm_inject > 0
      let pm = pm_follow
      if pm_inject < pm
        let pm = pm_inject
      end
      echo "vint_v = $level"
      echo "unity_mhz = $unity_mhz"
      echo "pm_follow_deg = $&pm_follow"
      echo "pm_inject_deg = $&pm_inject"
      echo "pm_deg = $&pm"
    end
  end
end
.endc

.end
