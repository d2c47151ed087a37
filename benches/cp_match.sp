Charge pump up/down mismatch of the proportional and integral outputs over output voltage at trim 0, 16 and 31

vdd vdd 0 {vdd}
vss vss 0 0

* bias master current and VCO bias load
ibias vdd ibias 20u
xmvco vco_bias vco_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvco vco_bias ibias_vco 0

* every output held at one voltage, one ammeter each
vout out 0 0.85
vmeas_ctrl out vctrl 0
vmeas_int out vint 0
vmeas_ref out vref 0

* static controls; the pumps are steered by force_up and force_dn
vpd pd_en 0 0
vfu force_up 0 0
vfd force_dn 0 0
vie int_en 0 {vdd}
vih int_hold 0 0
vua up_a 0 0
vda dn_a 0 0
vub up_b 0 0
vdb dn_b 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0

xdut vdd vss ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold
+ trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp

.control
op
let supply = v(vdd)
set logic_high = "$&supply"

* trim codes as bit patterns, LSB first
foreach code 0 16 31
  let bits = $code
  foreach source vt0 vt1 vt2 vt3 vt4
    let level = $logic_high * (floor(bits / 2) * 2 ne bits)
    alter $source dc = $&level
    let bits = floor(bits / 2)
  end

  alter vfd dc = 0
  alter vfu dc = $logic_high
  dc vout 0.5 1.2 0.175
  set up_plot = $curplot
  let up_ctrl = -i(vmeas_ctrl)
  let up_int = -i(vmeas_int)

  alter vfu dc = 0
  alter vfd dc = $logic_high
  dc vout 0.5 1.2 0.175
  let down_ctrl = i(vmeas_ctrl)
  let down_int = i(vmeas_int)
  let up_ctrl = {$up_plot}.up_ctrl
  let up_int = {$up_plot}.up_int

  let mismatch_pct = vecmax(abs(up_ctrl - down_ctrl) / (up_ctrl + down_ctrl) * 200)
  if vecmin(up_ctrl) > 1u
    if vecmin(down_ctrl) > 1u
      print mismatch_pct
    end
  end

  * integral output, about a tenth of the proportional current
  let int_mismatch_pct = vecmax(abs(up_int - down_int) / (up_int + down_int) * 200)
  if vecmin(up_int) > 0.1u
    if vecmin(down_int) > 0.1u
      print int_mismatch_pct
    end
  end
end
.endc

.end
