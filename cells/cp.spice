* Two-lane current-steering charge pump with trimmed reference and replica amplifier

.subckt cp_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_inv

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
.subckt cp_lane vdd vss vbp vcp vbn vcn up dn int_gate pd_en force_up force_dn vctrl vint vref

* decisions
xup vdd vss pd_en up force_up up_off cp_aoi21
xupi vdd vss up_off up_on cp_inv
xdn vdd vss pd_en dn force_dn dn_off cp_aoi21
xdni vdd vss dn_off dn_on cp_inv
xiu vdd vss up_on int_gate int_up_off cp_nand2
xiui vdd vss int_up_off int_up_on cp_inv
xid vdd vss dn_on int_gate int_dn_off cp_nand2
xidi vdd vss int_dn_off int_dn_on cp_inv

* proportional up source, Icp/2
xmpu pu_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmpuc pu_d vcp pu_s vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpus1 vctrl up_off pu_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpus2 vref up_on pu_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpud vctrl up_on vctrl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* proportional down sink, Icp/2
xmnd nd_s vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmndc nd_d vcn nd_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnds1 vctrl dn_on nd_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnds2 vref dn_off nd_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmndd vctrl dn_off vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integral up source, Icp/16
xmiu iu_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmiuc iu_d vcp iu_s vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmius1 vint int_up_off iu_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmius2 vref int_up_on iu_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiud vint int_up_on vint vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* integral down sink, Icp/16
xmid id_s vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmidc id_d vcn id_s vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmids1 vint int_dn_on id_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmids2 vref int_dn_off id_d vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmidd vint int_dn_off vint vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_lane

* Folded cascode unity-gain buffer, native input pair
.subckt cp_amp vdd vss ibias vcp vcn inp out
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin1 fold1 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmin2 fold2 out tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58

* top sources and their bias
xmbsink vbpa ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbdio vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc1 fold1 vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsrc2 fold2 vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascodes
xmpc1 mir vcp fold1 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc2 out vcp fold2 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnc1 mir vcn mir_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc2 out vcn out_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* low-voltage cascode mirror
xmm1 mir_s mir vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm2 out_s mir vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends cp_amp

.subckt cp vdd vss ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold trim0 trim1 trim2 trim3 trim4 vctrl vint vref

* bias master, 0.25 uA a unit
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=80 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvco ibias_vco ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trim DAC, Icp = (16 + trim) units into the PMOS reference
xmdac iref ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac0 dac0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac1 dac1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac2 dac2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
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

* cascode gate bias, 1 uA each
xmcps vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcns vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcnd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integral enable
xiei vdd vss int_en int_en_n cp_inv
xieg vdd vss int_en_n int_hold int_gate cp_nor2

* lanes
xlane_a vdd vss iref vcp vbn vcn up_a dn_a int_gate pd_en force_up force_dn vctrl vint vref cp_lane
xlane_b vdd vss iref vcp vbn vcn up_b dn_b int_gate pd_en force_up force_dn vctrl vint vref cp_lane

* replica amplifier
xamp vdd vss ibias vcp vcn vint vref cp_amp
.ends cp
