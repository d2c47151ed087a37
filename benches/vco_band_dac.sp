* VCO band DAC linearity: the VCO's supply current at each of the sixteen band codes, ring held

* cp_bias is not a library cell, so signoff does not supply it. The pump's file brings it in.
.include $ROOT/cells/cp.spice

* Every ring node is held at 0 V, so each stage's PMOS starver drives its saturated current into
* it: the supply current moves with the band code through the DAC's units, the starver bias diodes
* and the eight starvers, as the ring's speed does. (In DC the ring has no latched state that holds
* at every code.) Every unit is its own instance, so under mismatch each step shows its own units'
* draws.
vsup vdd 0 {vdd}
vctl vctrl 0 {vdd/2}

* bias as in the core: 20 uA into the pump's bias master, its copy into the VCO
ibias_src vdd ibias_in 20u
xbias 0 ibias_in ibias cp_bias
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
xvco vdd 0 vctrl ibias band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 vco
vp1 p1 0 0
vn1 n1 0 0
vp2 p2 0 0
vn2 n2 0 0
vp3 p3 0 0
vn3 n3 0 0
vp4 p4 0 0
vn4 n4 0 0

.control
set num_threads=1
let vs = @vsup[dc]

* Each op makes a new plot, so each code's current is kept in a variable.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let v0 = vs*(c - 2*floor(c/2))
  let v1 = vs*(floor(c/2) - 2*floor(c/4))
  let v2 = vs*(floor(c/4) - 2*floor(c/8))
  let v3 = vs*floor(c/8)
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  alter vb3 dc = $&v3
  op
  let ic = -i(vsup)
  set i_{$code} = $&ic
end

let cur = vector(16)
let cur[0] = $i_0
let cur[1] = $i_1
let cur[2] = $i_2
let cur[3] = $i_3
let cur[4] = $i_4
let cur[5] = $i_5
let cur[6] = $i_6
let cur[7] = $i_7
let cur[8] = $i_8
let cur[9] = $i_9
let cur[10] = $i_10
let cur[11] = $i_11
let cur[12] = $i_12
let cur[13] = $i_13
let cur[14] = $i_14
let cur[15] = $i_15

* One LSB is the mean step from code 0 to code 15. Each step's error against it is its DNL; the
* smallest step, in LSB, is negative when the DAC is not monotonic.
let lsb = (cur[15] - cur[0])/15
let steps = (cur[1,15] - cur[0,14])/lsb
let dnl_max = vecmax(abs(steps - 1))
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let lsb_ua = lsb*1e6

print lsb_ua
print dnl_max
print step_min
print step_max
.endc
.end
