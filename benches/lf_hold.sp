Leakage into vint with every charge pump path and the preset off

vdd vdd 0 {vdd}
vss vss 0 0

* bias master current and VCO bias load
ibias vdd ibias 20u
xmvco vco_bias vco_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvco vco_bias ibias_vco 0

* vint held through an ammeter; a positive current is leakage charging vint
vhold hold 0 0.85
vleak hold vint 0

* detector off, no force, integral hold, preset off, trim 16
vpd pd_en 0 0
vfu force_up 0 0
vfd force_dn 0 0
vie int_en 0 0
vih int_hold 0 {vdd}
vmid vmid_en 0 0
vua up_a 0 0
vda dn_a 0 0
vub up_b 0 0
vdb dn_b 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

xdut vdd vss ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold
+ trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp
xlf vdd vss vctrl vref vint vmid_en loop_filter

* The default gmin of 1 pS across every junction would add about 1 pA a device, as much
* as the leakage itself, so it is lowered.
.option gmin=1e-15

.control
set num_threads=1
set worst = -1
foreach level 0.5 0.85 1.2
  alter vhold dc = $level
  op
  let follow = abs(v(vref) - v(vint))
  let leak = -i(vleak) * 1e12
  if follow < 0.01
    echo "vint_v = $level"
    echo "leak_signed_pa = $&leak"
    let size = abs(leak)
    if size > $worst
      set worst = "$&size"
    end
  else
    set worst = -2
    break
  end
end
if $worst >= 0
  echo "leak_pa = $worst"
end
.endc

.end
