* VCO V-to-I gain over the control range

* cp_bias is not a library cell, so signoff does not supply it. The pump's file brings it in.
.include $ROOT/cells/cp.spice

vsup vdd 0 {vdd}
vctl vctrl 0 0.8

* bias as in the core: 20 uA into the pump's bias master, its copy into the VCO
ibias_src vdd ibias_in 20u
xbias 0 ibias_in ibias cp_bias
xvco vdd 0 vctrl ibias 0 0 0 vdd p1 n1 p2 n2 p3 n3 p4 n4 vco

* preset, from the loop filter alone
ven vmid_en 0 {vdd}
xlf vdd 0 lf_vctrl vint vint vmid_en loop_filter

* The V-to-I's output is the current of the four master units. A bench copy of one unit, held
* at the masters' gate and drain voltage, reads it on any view of the VCO. The copy must be
* drawn as the DAC units are, because a unit of another size reads another gain and spread.
ecopy copy 0 xvco.nsum 0 1
vsense copy copy_d 0
xunit copy_d copy_d 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

.control
set num_threads=1
op
let vmid = v(vint)
let step = 0.02

* Each op opens a new plot, so values are carried in variables.
set vmid = $&vmid
set step = $&step
let preset_low = vmid - step
let preset_high = vmid + step
set preset_low = $&preset_low
set preset_high = $&preset_high
set bottom_low = 0.43
set bottom_high = 0.47
set top_low = 1.23
set top_high = 1.27

* gain in uA/V at the preset and at both ends of the control range
alter vctl dc = $preset_low
op
let current = 4e6 * i(vsense)
set i_preset_low = $&current
alter vctl dc = $preset_high
op
let current = 4e6 * i(vsense)
set i_preset_high = $&current
alter vctl dc = $bottom_low
op
let current = 4e6 * i(vsense)
set i_bottom_low = $&current
alter vctl dc = $bottom_high
op
let current = 4e6 * i(vsense)
set i_bottom_high = $&current
alter vctl dc = $top_low
op
let current = 4e6 * i(vsense)
set i_top_low = $&current
alter vctl dc = $top_high
op
let current = 4e6 * i(vsense)
set i_top_high = $&current

let gain_preset = ($i_preset_high - $i_preset_low) / (2 * $step)
let gain_bottom = ($i_bottom_high - $i_bottom_low) / (2 * $step)
let gain_top = ($i_top_high - $i_top_low) / (2 * $step)
let vmid = $vmid
let vtoi_ua_v = gain_preset
let vtoi_low_pct = 100 * (gain_bottom / gain_preset - 1)
let vtoi_high_pct = 100 * (gain_top / gain_preset - 1)
let vtoi_spread_pct = abs(vtoi_low_pct)
if abs(vtoi_high_pct) > vtoi_spread_pct
  let vtoi_spread_pct = abs(vtoi_high_pct)
end
print vmid vtoi_ua_v vtoi_low_pct vtoi_high_pct vtoi_spread_pct
.endc

.end
