* Loop filter: proportional resistor, ripple, vref and integral capacitors, vmid preset

.subckt loop_filter vdd vss vctrl vref vint vmid_en

* proportional resistor, 153 ohm: delta-f of 0.5 MHz near trim 12 with the drawn VCO's 300 to 600 MHz/V
xrprop1 vctrl vref vss sky130_fd_pr__res_high_po w=5.73 l=4.1
xrprop2 vctrl vref vss sky130_fd_pr__res_high_po w=5.73 l=4.1

* ripple capacitor, 1 pf, keeps R*C at 0.12 to 0.20 ns over the corners, under the 0.3 ns budget
xcrip vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* vref decoupling, 20 pf, dominant pole of the replica amplifier
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* integral capacitor, 4 x 50 pf
xcint1 vint vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xcint2 vint vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xcint3 vint vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xcint4 vint vss sky130_fd_pr__cap_mim_m3_1 w=158 l=158

* vmid preset divider, switched at the rails
xmen_p vmid_en_n vmid_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmen_n vmid_en_n vmid_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtop top vmid_en_n vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrtop top vint vss sky130_fd_pr__res_high_po w=1.41 l=88
xrbot vint bot vss sky130_fd_pr__res_high_po w=1.41 l=76
xmbot bot vmid_en vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends loop_filter
