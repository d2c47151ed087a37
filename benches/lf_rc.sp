Loop filter: proportional resistance and its time constant with the ripple capacitor

vdd vdd 0 {vdd}
vss vss 0 0

* vref and vint held, as the replica amplifier and the integral capacitor hold them over a
* nanosecond; the preset off
vref_hold vref 0 0.85
vint_hold vint 0 0.85
vmid vmid_en 0 0

* a 100 uA step into vctrl, a pump decision's current and some: 15 mV across 153 ohm
istep 0 vctrl pwl(0 0 100p 0 101p 100u)

xlf vdd vss vctrl vref vint vmid_en loop_filter

.ic v(vctrl)=0.85

.control
set num_threads=1
tran 1p 4n 0 1p

* The step settles as 1 - exp(-t/RC): the resistance from the settled voltage, the time
* constant from the 63.2 % point. Every measurement starts from a sentinel.
let settled = -1
meas tran settled find v(vctrl) at=4n
let prop_ohm = (settled - 0.85) / 100u
let target = 0.85 + 0.632 * (settled - 0.85)
let t63 = -1
meas tran t63 when v(vctrl)=$&target rise=1 td=100p
if (settled gt 0.85) & (t63 gt 100p)
  let rc_ns = (t63 - 100.5p) * 1e9
  echo "prop_ohm = $&prop_ohm"
  echo "rc_ns = $&rc_ns"
end
.endc

.end
