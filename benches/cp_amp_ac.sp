Replica amplifier loop gain with its real load at vint 0.5, 0.85 and 1.2 V

vdd vdd 0 {vdd}
vss vss 0 0

* bias master current and VCO bias load
ibias vdd ibias 20u
xmvco vco_bias vco_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvco vco_bias ibias_vco 0

* vint driven directly, it is only the amplifier's input here
vint vint 0 dc 0.85 ac 1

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
vt4 trim4 {vdd} 0
vmid vmid_en 0 0

xdut vdd vss ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold
+ trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp
xlf vdd vss vctrl vref vint vmid_en loop_filter

.control
set num_threads=1

* The feedback input of the amplifier is its output node, so the loop cannot be cut
* without changing the cell. We take the closed-loop follower gain H = vref/vint
* instead; with a differential input pair H = T/(1+T), so T = H/(1-H).
foreach level 0.5 0.85 1.2
  alter vint dc = $level
  op
  let follow = abs(v(vref) - v(vint)) * 1000
  echo "follow_mv = $&follow"

  ac dec 40 1k 10g
  let gain_closed = v(vref) / v(vint)
  let loop_gain = gain_closed / (1 - gain_closed)
  let loop_db = db(loop_gain)
  let loop_phase = 180 / pi * cph(loop_gain)

  * first fall through 0 dB, interpolated in log frequency
  let points = length(loop_db)
  let index = 1
  let found = 0
  while index < points
    if found = 0
      if loop_db[index - 1] > 0
        if loop_db[index] <= 0
          let found = index
        end
      end
    end
    let index = index + 1
  end

  if found > 0
    let upper = loop_db[found - 1]
    let share = upper / (upper - loop_db[found])
    let unity = real(frequency[found - 1]) * (real(frequency[found]) / real(frequency[found - 1])) ^ share
    let phase = loop_phase[found - 1] + share * (loop_phase[found] - loop_phase[found - 1])
    let pm = 180 + phase
    let unity_mhz = unity / 1e6
    echo "vint_v = $level"
    echo "unity_mhz = $&unity_mhz"
    echo "pm_deg = $&pm"
  end
end
.endc

.end
