* Half-rate Alexander phase detector with retiming to ck0

* positive-edge TSPC flop
* Strong y discharge (xm5, xm6) and a weak third stage keep the dip on qb small when
* the flop holds a low, so the charge pump sees no pulse on idle cycles.
.subckt bbpd_flop vdd vss d clk q
xm1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 x clk n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm6 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm7 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 qb clk n3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm9 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bbpd_flop

* static latch, transparent while ck is high, minimum-width keeper
.subckt bbpd_latch vdd vss d ck ckb q qb
xmtn d ck s vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmtp d ckb s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmip qb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin qb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfp1 f1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfp2 s ck f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfn2 s ckb f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmfn1 f2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmop q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmon q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bbpd_latch

* y = not((x1 + x2 + x3) and (z1 + z2 + z3)), pmos at twice the nmos width
.subckt bbpd_oai33 vdd vss x1 x2 x3 z1 z2 z3 y
xmn1 y x1 nm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn2 y x2 nm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn3 y x3 nm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn4 nm z1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn5 nm z2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmn6 nm z3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 px1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 px2 x2 px1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp3 y x3 px2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp4 pz1 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp5 pz2 z2 pz1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp6 y z3 pz2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bbpd_oai33

.subckt bbpd vdd vss din_p din_n ck0 ck90 ck180 ck270 up_a dn_a up_b dn_b d_a d_b

* samplers, d_a is the ck0 sampler's own output latch
xs0 vdd vss ck0 din_p din_n d_a d0b strongarm
xs90 vdd vss ck90 din_p din_n e90 e90b strongarm
xs180 vdd vss ck180 din_p din_n d180 d180b strongarm
xs270 vdd vss ck270 din_p din_n e270 e270b strongarm

* hold the ck180 data and the ck270 edge across the next rising ck0
xhold_d vdd vss d180 ck0 ck180 d_b d180hb bbpd_latch
xhold_e vdd vss e270 ck0 ck180 e270h e270hb bbpd_latch

* lane A: a = d_a, e = e90, b = d180
* up when e equals b and differs from a: the clock is late, so the VCO must speed up
* dn when e equals a and differs from b: the clock is early
xupa vdd vss d_a e90b d180b d0b e90 d180 upa_next bbpd_oai33
xdna vdd vss d0b e90b d180 d_a e90 d180b dna_next bbpd_oai33

* lane B: a = held d180, e = held e270, b = d_a of the next cycle
xupb vdd vss d_b e270hb d0b d180hb e270h d_a upb_next bbpd_oai33
xdnb vdd vss d180hb e270hb d_a d_b e270h d0b dnb_next bbpd_oai33

* retiming to ck0
* Lane A's flops sample d_a while its sampler re-evaluates at the same ck0 edge. Hold
* margin is the sampler's own delay plus the gate delay, at least 100 ps in the
* ff_1v98_85 run of the detector check.
xfupa vdd vss upa_next ck0 up_a bbpd_flop
xfdna vdd vss dna_next ck0 dn_a bbpd_flop
xfupb vdd vss upb_next ck0 up_b bbpd_flop
xfdnb vdd vss dnb_next ck0 dn_b bbpd_flop

.ends bbpd
