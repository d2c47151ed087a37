* Re-timer core: detector, charge pump, loop filter, VCO, clock buffer, divider and output mux

.subckt retimer_core vdd vss din_p din_n ibias dout clk_out clk_div8 band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 pd_en force_up force_dn int_hold vmid_en

xbbpd vdd vss din_p din_n ck0 ck90 ck180 ck270 up_a dn_a up_b dn_b d_a d_b bbpd
xcp vdd vss ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold
+ trim0 trim1 trim2 trim3 trim4 vctrl vint vref cp
xlf vdd vss vctrl vref vint vmid_en loop_filter
xvco vdd vss vctrl ibias_vco band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4 vco
xclk vdd vss p1 n1 p2 n2 p3 n3 p4 n4 ck0 ck90 ck180 ck270 clk_buf
xdiv vdd vss ck0 clk_div8 int_en div8
xout vdd vss d_a d_b ck0 ck180 dout clk_out out_buf

* wire estimates: quadrature clocks run about 60 um to the latches and mux
cwire_ck0 ck0 vss 10f
cwire_ck90 ck90 vss 8f
cwire_ck180 ck180 vss 10f
cwire_ck270 ck270 vss 8f
* decisions and enables run about 40 um to the pump
cwire_up_a up_a vss 4f
cwire_dn_a dn_a vss 4f
cwire_up_b up_b vss 4f
cwire_dn_b dn_b vss 4f
cwire_int_en int_en vss 4f
* vctrl crosses from the filter to the VCO, about 80 um
cwire_vctrl vctrl vss 8f
.ends retimer_core
