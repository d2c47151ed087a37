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
.subckt cp_lane vdd vss vbp vcp vbn vcn up dn int_gate pd_en force_up force_dn vctrl vint vref vdump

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

* integral up source, Icp/16
xmiu iu_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=15 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmiuc iu_d vcp iu_s vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* integral switches and dummies at the minimum width, since their channel charge is a
* large share of the 0.7 fC event; 0.5 uA needs no more
xmius1 vint int_up_off iu_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmius2 vdump int_up_on iu_d vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmiud vint int_up_on vint vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* integral down sink, Icp/16; w=8 rather than 7.5 matches the up source at tt
xmid id_s vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmidc id_d vcn id_s vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmids1 vint int_dn_on id_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmids2 vdump int_dn_off id_d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidd vint int_dn_off vint vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends cp_lane

* Folded cascode unity-gain buffer, native input pair
.subckt cp_amp vdd vss ibias vcp vcn inp out

* tail, 40 uA from twice the master's units
xmtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58

* native pair, gm for a 1.2 MHz crossing on the 21 pF of vref; wide for offset
xmin1 fold1 inp tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmin2 fold2 out tail vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.9 ad=5.8 as=5.8 pd=40.58 ps=40.58

* top sources, three diode widths, 30 uA by ratio
* On the pump's vcp the fold nodes sit within 0.25 V of vdd, so these sources run in
* triode and each folded branch carries 2 to 3 uA rather than 10.
xmbsink vbpa ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 uA
xmbdio vbpa vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsrc1 fold1 vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsrc2 fold2 vbpa vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cascodes on the pump's gate biases, wide for a low saturation voltage
xmpc1 mir vcp fold1 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpc2 out vcp fold2 vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnc1 mir vcn mir_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnc2 out vcn out_s vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* low-voltage cascode mirror, long for matching of the two branches
xmm1 mir_s mir vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmm2 out_s mir vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends cp_amp

.subckt cp vdd vss ibias ibias_vco up_a dn_a up_b dn_b int_en pd_en force_up force_dn int_hold trim0 trim1 trim2 trim3 trim4 vctrl vint vref

* bias master, 20 uA into 80 units of 0.25 uA; l=4 for matching of the copies
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=80 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmvco ibias_vco ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 uA to the VCO

* trim DAC, Icp = (16 + trim) units into the PMOS reference
xmdac iref ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac0 dac0 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac1 dac1 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac2 dac2 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac3 dac3 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac4 dac4 ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* cascode gate bias, 1 uA each
* The diodes run at four (PMOS) and ten (NMOS) times the current density of the lane
* sources, which leaves the sources 0.17 to 0.22 V, just above saturation.
xmcps vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcns vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcnd vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* integral enable
xiei vdd vss int_en int_en_n cp_inv
xieg vdd vss int_en_n int_hold int_gate cp_nor2

* lanes
xlane_a vdd vss iref vcp vbn vcn up_a dn_a int_gate pd_en force_up force_dn vctrl vint vref vdump cp_lane
xlane_b vdd vss iref vcp vbn vcn up_b dn_b int_gate pd_en force_up force_dn vctrl vint vref vdump cp_lane

* replica amplifier
xamp vdd vss ibias vcp vcn vint vref cp_amp

* dump for the integral cells' idle current
* An integral event takes its cell's current away from the idle node for one cycle, so that
* node carries a net current while decisions have one sign. On vref the amplifier's 6 kohm
* closed-loop output turned this into -0.5 mV (all up) or +0.25 mV (all down), more than the
* proportional step, and the loop could not slew upwards. A second buffer of vint takes it.
xamp_dump vdd vss ibias vcp vcn vint vdump cp_amp
xcdump vdump vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100  $ 20 pF, the same load as vref so the same phase margin
.ends cp
