* VCO alone: floor on the lowest band with vctrl at 0 V, and the highest band at the preset

vsup vdd 0 {vdd}
ibias_src ibias 0 10u
vctl vctrl 0 0
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
xvco vdd 0 vctrl ibias band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 vco

* every ring node drives a first clock-buffer inverter, as in clk_buf
xlp1 b_p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln1 b_p1 p1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp2 b_n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln2 b_n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp3 b_p2 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln3 b_p2 p2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp4 b_n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln4 b_n2 n2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp5 b_p3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln5 b_p3 p3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp6 b_n3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln6 b_n3 n3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp7 b_p4 p4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln7 b_p4 p4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlp8 b_n4 n4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln8 b_n4 n4 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw1 b_p1 0 5f
cw2 b_n1 0 5f
cw3 b_p2 0 5f
cw4 b_n2 0 5f
cw5 b_p3 0 5f
cw6 b_n3 0 5f
cw7 b_p4 0 5f
cw8 b_n4 0 5f

.ic v(p1)=0 v(n1)={vdd}

.control
set num_threads=1
let vsup = @vsup[dc]
let half = 0.5*vsup

* floor: band 0 with vctrl at 0 V
tran 10p 150n 0 10p
let t_first = -1
let t_last = -1
meas tran t_first when v(p1)=$&half rise=3
meas tran t_last when v(p1)=$&half rise=8
if (t_first gt 0) & (t_last gt t_first)
  let floor_mhz = 5/(t_last - t_first)/1e6
  print floor_mhz
end

* the highest band at the preset
alter vb0 dc=$&vsup
alter vb1 dc=$&vsup
alter vb2 dc=$&vsup
alter vb3 dc=$&vsup
let preset = 0.475*vsup
alter vctl dc=$&preset
tran 5p 60n 0 5p
let t_first = -1
let t_last = -1
meas tran t_first when v(p1)=$&half rise=10
meas tran t_last when v(p1)=$&half rise=30
if (t_first gt 0) & (t_last gt t_first)
  let top_mhz = 20/(t_last - t_first)/1e6
  print top_mhz
end
.endc
.end
