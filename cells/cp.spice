* Two-lane current-steering charge pump with trimmed reference and replica amplifier

.subckt cp_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_inv

* inverters that rise fast and fall slowly, and the reverse, for break-before-make gates
.subckt cp_inv_rise vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_inv_rise

.subckt cp_inv_fall vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cp_inv_fall

* always-on transmission gate, stands in for one inverter delay
.subckt cp_tg vdd vss a y
xmn a vdd y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp a vss y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_tg

.subckt cp_nand2 vdd vss a b y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends cp_nand2

.subckt cp_nor2 vdd vss a b y
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_nor2

* y = not((a and b) or c)
.subckt cp_aoi21 vdd vss a b c y
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmpc y c mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmna y a stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnb stack b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_aoi21

* One lane: proportional half-current cell into vctrl and integral cell into vint.
* Sources and cascodes sit in the lane so that every lane draws its own mismatch.
.subckt cp_lane vdd vss vbp vcp vbn vcn vbni up dn int_gate pd_en force_up force_dn vctrl vint vref vdump

* decisions
xup vdd vss pd_en up force_up up_off cp_aoi21
xupi vdd vss up_off up_on cp_inv
xdn vdd vss pd_en dn force_dn dn_off cp_aoi21
xdni vdd vss dn_off dn_on cp_inv

* integral gates
* Each steering pair is driven through matched paths (two inverters, or the gate and one
* inverter) so its two switches move together, and the last inverter turns a switch off
* fast and on slowly, so the pair breaks before it makes at both edges. With one inverter
* between the pair, the NMOS switch's channel charge was pumped from vref into vint on
* every event, a quarter of an event at ff_1v98_85.
xiu vdd vss up_on int_gate int_up_n cp_nand2
xiub vdd vss int_up_n int_up_p cp_inv
xiuc vdd vss int_up_p int_up_off cp_inv_rise
xiut vdd vss int_up_n int_up_t cp_tg
xiui vdd vss int_up_t int_up_on cp_inv_rise
xid vdd vss dn_on int_gate int_dn_n cp_nand2
xidb vdd vss int_dn_n int_dn_p cp_inv
xidc vdd vss int_dn_p int_dn_off cp_inv_fall
xidt vdd vss int_dn_n int_dn_t cp_tg
xidi vdd vss int_dn_t int_dn_on cp_inv_fall

* proportional up source, Icp/2; a copy of half the PMOS reference, long for matching
xmpu pu_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpuc pu_d vcp pu_s vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpus1 vctrl up_off pu_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpus2 vref up_on pu_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpud vctrl up_on vctrl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* proportional down sink, Icp/2; a copy of the NMOS reference
xmnd nd_s vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmndc nd_d vcn nd_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnds1 vctrl dn_on nd_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnds2 vref dn_off nd_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndd vctrl dn_off vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integral up source, Icp/20 and about an eighth more, the rate the loop was set up with
* l=20 keeps it in the model bin of the PMOS reference (w of 7 um and more, l up to 20.2 um),
* so its share of the reference moves little with corner and trim.
xmiu iu_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=20 ad=2.436 as=2.436 pd=17.38 ps=17.38
xmiuc iu_d vcp iu_s vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* integral switches and dummies at the minimum width, since their channel charge is a
* large share of the 0.54 fC event; 0.4 uA needs no more
xmius1 vint int_up_off iu_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmius2 vdump int_up_on iu_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiud vint int_up_on vint vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integral down sink, a copy of the integral NMOS reference
xmid id_s vbni vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=20 ad=2.436 as=2.436 pd=17.38 ps=17.38
xmidc id_d vcn id_s vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmids1 vint int_dn_on id_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmids2 vdump int_dn_off id_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidd vint int_dn_off vint vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_lane

* Folded cascode unity-gain buffer, native input pair
.subckt cp_amp vdd vss vbna vbpa vcpa vcna inp out

* tail, 40 uA, four times the bias diode
xmtail tail vbna vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* native pair, gm for a 2.5 MHz crossing on the 21 pF of vref; wide for offset
xmin1 fold1 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmin2 fold2 out tail vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.58 ps=80.58

* top sources, 30 uA each
* Wide for a low saturation voltage: at vref 1.2 V and vdd 1.62 V these and the cascodes
* share 0.42 V.
xmsrc1 fold1 vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=4 ad=55.68 as=55.68 pd=384.6 ps=384.6
xmsrc2 fold2 vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=4 ad=55.68 as=55.68 pd=384.6 ps=384.6

* cascodes, about 8 uA each
xmpc1 mir_hi vcpa fold1 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6
xmpc2 out vcpa fold2 vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=2 ad=46.4 as=46.4 pd=320.6 ps=320.6
* The diode side's drain is lifted about 0.27 V to the middle of the output range, so both PMOS
* cascodes see about the same drain voltage and their DIBL leaves the pair balanced.
xrls mir_hi mir vss sky130_fd_pr__res_high_po w=0.35 l=40
xmnc1 mir vcna mir_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc2 out vcna out_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* low-voltage cascode mirror, long for matching of the two branches
xmm1 mir_s mir vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmm2 out_s mir vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends cp_amp

* Bias of both amplifiers, kept apart from the pump's cascode biases
.subckt cp_amp_bias vdd vss ibias vbna vbpa vcpa vcna

* top-source diode, 10 uA from the master
xmbs vbpa ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmbd vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6

* tail diode, 10 uA from the top-source bias
xmtp vbna vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.6 ps=128.6
xmtn vbna vbna vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS cascode gate
* A diode at the cascodes' current density, its source about 0.25 V below vdd through a resistor,
* so the fold nodes sit as far below vdd and the top sources stay saturated. The cascodes are
* low-threshold: at ss and -40 C a 1.8 V PMOS would put this gate within 0.15 V of vss.
xmcps vcpa ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 2.5 uA
xrcp vdd cp_r vss sky130_fd_pr__res_high_po w=0.35 l=95
xmcpd vcpa vcpa cp_r vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS cascode gate, the same rule, 0.25 V above vss
xmcns vcna vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 2.5 uA
xmcnd vcna vcna cn_r vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrcn cn_r vss vss sky130_fd_pr__res_high_po w=0.35 l=86
.ends cp_amp_bias

* Bias master and the VCO's copy
* The VCO's table for the model is measured through this cell, since the copy's drain sits at the
* VCO's bias pin and not at the master's gate, and the current differs from 10 uA by a few per cent.
.subckt cp_bias vss ibias ibias_vco
* bias master, 20 uA; every copy runs at its 0.25 uA/um at l=4
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmvco ibias_vco ibias vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 10 uA to the VCO
.ends cp_bias

.subckt cp vdd vss ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold trim0 trim1 trim2 trim3 trim4 vctrl vint vref

xbias vss ibias ibias_vco cp_bias

* DAC master, 4 uA into sixteen units
* A unit of w=1 carries about a third less than its share of the w=80 master, so the DAC
* units copy a master built from units of their own.
xmds dac_p ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmdp dac_p dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdm dac_g dac_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmdg00 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg01 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg02 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg03 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg04 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg05 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg06 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg07 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg08 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg09 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg10 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg11 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg12 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg13 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg14 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdg15 dac_g dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim DAC, Icp = (16 + trim) units of 0.25 uA into the PMOS reference
* Every unit is its own instance, so each draws its own mismatch.
xmdac_f00 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f01 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f02 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f03 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f04 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f05 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f06 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f07 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f08 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f09 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f10 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f11 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f12 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f13 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f14 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac_f15 iref dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac0_00 dac0 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac1_00 dac1 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac1_01 dac1 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac2_00 dac2 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac2_01 dac2 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac2_02 dac2 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac2_03 dac2 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3_00 dac3 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3_01 dac3 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3_02 dac3 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3_03 dac3 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3_04 dac3 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3_05 dac3 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3_06 dac3 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3_07 dac3 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_00 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_01 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_02 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_03 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_04 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_05 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_06 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_07 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_08 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_09 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_10 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_11 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_12 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_13 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_14 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4_15 dac4 dac_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit switches, a few mV at 4 uA
xmsw0 iref trim0 dac0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw1 iref trim1 dac1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw2 iref trim2 dac2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw3 iref trim3 dac3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw4 iref trim4 dac4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS reference, two lane units in low-voltage cascode
xmpr pr_s iref vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.6 ps=160.6
xmprc iref vcp pr_s vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* NMOS reference, fed by one PMOS lane unit
xmpn pn_s iref vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpnc vbn vcp pn_s vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnr nr_s vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmnrc vbn vcn nr_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* integral NMOS reference, fed by two copies of a lane's integral up source and cascode
* The integral sinks copy the integral sources here, not the proportional reference, because
* no sizing held the two ratios to their own references together across corners and trims.
* Two copies halve this branch's share of the random mismatch.
xmpi1 pi_s1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=20 ad=2.436 as=2.436 pd=17.38 ps=17.38
xmpic1 vbni vcp pi_s1 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpi2 pi_s2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=20 ad=2.436 as=2.436 pd=17.38 ps=17.38
xmpic2 vbni vcp pi_s2 vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmni1 ni_s1 vbni vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=20 ad=2.436 as=2.436 pd=17.38 ps=17.38
xmnic1 vbni vcn ni_s1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmni2 ni_s2 vbni vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=20 ad=2.436 as=2.436 pd=17.38 ps=17.38
xmnic2 vbni vcn ni_s2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* cascode gate bias, 1 uA each
* The diodes run at four (PMOS) and ten (NMOS) times the current density of the lane
* sources, which leaves the sources 0.17 to 0.22 V, just above saturation.
xmcps vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcns vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcnd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integral enable
xiei vdd vss int_en int_en_n cp_inv
xieg vdd vss int_en_n int_hold int_gate cp_nor2

* lanes
xlane_a vdd vss iref vcp vbn vcn vbni up_a dn_a int_gate pd_en force_up force_dn vctrl vint vref vdump cp_lane
xlane_b vdd vss iref vcp vbn vcn vbni up_b dn_b int_gate pd_en force_up force_dn vctrl vint vref vdump cp_lane

* replica amplifier
xamp_bias vdd vss ibias vbna vbpa vcpa vcna cp_amp_bias
xamp vdd vss vbna vbpa vcpa vcna vint vref cp_amp

* dump for the integral cells' idle current
* An integral event takes its cell's current away from the idle node for one cycle, so that
* node carries a net current while decisions have one sign. On vref this moved vref by more
* than the proportional step, and the loop could not slew upwards. A second buffer of vint
* takes it.
xamp_dump vdd vss vbna vbpa vcpa vcna vint vdump cp_amp
xcdump vdump vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, the same load as vref so the same phase margin
.ends cp
