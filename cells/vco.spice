* Current-starved four-stage ring with native V-to-I, temperature-tracking bias and 4-bit band DAC
.subckt vco vdd vss vctrl ibias band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 p4 n4

* bias mirrors from ibias
xmib ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 10 uA diode; l=2 keeps the mirror ratios steady over temperature
xcbias ibias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ about 1.8 pF, holds the mirror gates low while vdd ramps
xmfold nfold ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=50.4 l=2 ad=14.62 as=14.62 pd=101.4 ps=101.4  $ fold source, 31.5 uA
xmtp ntail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=19.2 l=2 ad=5.568 as=5.568 pd=38.98 ps=38.98  $ tail reference, 12 uA
xmca nctat_in ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98  $ 2 uA into the threshold reference
xmtd ntail ntail vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ratiometric reference at half of vdd, four equal segments
xrdiv1 vdd vr1 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdiv2 vr1 vmidr vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdiv3 vmidr vr3 vss sky130_fd_pr__res_high_po w=0.35 l=50
xrdiv4 vr3 vss vss sky130_fd_pr__res_high_po w=0.35 l=50
xcmid vmidr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ filters supply noise, about 10 ns

* V-to-I, degenerated native pair folded at the reference side
xmva1 vdd vctrl sa vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ native, follows vctrl down to 0.45 V at ss and -40 C
xmva2 vdd vctrl sa vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmvb1 nfold vmidr sb vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmvb2 nfold vmidr sb vss sky130_fd_pr__nfet_03v3_nvt w=5 l=0.8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrdeg1 sa sdeg vss sky130_fd_pr__res_high_po w=0.35 l=16  $ two halves, 32 kohm sets the gain
xrdeg2 sdeg sb vss sky130_fd_pr__res_high_po w=0.35 l=16
xmta sa ntail vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 16 uA, linear over +-0.5 V with the degeneration
xmtb sb ntail vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcasc nsum sb nfold nfold sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ gate on sb keeps xmvb in saturation at every corner

* threshold-referenced current
* About 8 uA of Vgs/R, falling about 18 % from -40 to 85 C, goes twice into nfold. It cancels
* the ring's own speed-up when hot, so the band holds when the temperature moves.
xmct1 nctat_in nctg vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ wide, near threshold for a steep Vgs slope
xmct2 nctat nctat_in nctg vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrct nctg vss vss sky130_fd_pr__res_high_po w=0.35 l=60  $ about 60 kohm
xmctd nctat nctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcto nfold nctat vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* supply-proportional sink
* About 9 uA of (vdd - Vgs)/R leaves nfold, 15 % more at 1.98 V and 15 % less at 1.62 V, and
* more when hot. It offsets the drawn ring's speed-up with supply and when hot at low supply.
xrsup vdd nsup vss sky130_fd_pr__res_high_po w=0.35 l=40  $ about 40 kohm, 30 uA at 1.8 V
xmsd nsup nsup vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmss nfold nsup vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ three tenths of the diode

* The floor current alone would take about 90 ns to charge the DAC gates after a supply ramp (40 ns
* with 1 um units, scaled by the gate area).
xcsum vdd nsum sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5  $ about 1 pF, lifts the DAC gates with vdd; six times their gate area, as with 1 um units

* band DAC: four master units, fourteen always on, binary groups of 1, 2, 4 and 8
xmum0 nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ unit, 4.6 uA at the preset; 1.5/1.5 has 2.25 times the area of 1/1, whose step error reached 0.50 LSB, and two thirds of its mismatch
xmum1 nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmum2 nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmum3 nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon0 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon1 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon2 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon3 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon4 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon5 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon6 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon7 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon8 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon9 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon10 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon11 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon12 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmuon13 pbias nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub0_0 dac0 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xms0 pbias band0 dac0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ switches scale with their groups
xmub1_0 dac1 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub1_1 dac1 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xms1 pbias band1 dac1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmub2_0 dac2 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub2_1 dac2 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub2_2 dac2 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub2_3 dac2 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xms2 pbias band2 dac2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmub3_0 dac3 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub3_1 dac3 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub3_2 dac3 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub3_3 dac3 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub3_4 dac3 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub3_5 dac3 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub3_6 dac3 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmub3_7 dac3 nsum vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xms3 pbias band3 dac3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* starver bias
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ a quarter of each starver
xmpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmnb nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.35 ad=1.624 as=1.624 pd=11.78 ps=11.78

* stage 1, inputs crossed
xmspp1 spp1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ starver, low-Vt for headroom; four times the bias diode, for the drawn ring's wiring
xmipp1 p1 n4 spp1 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ switch, twice the NMOS, sized for the drawn ring's wiring
xmkpp1 p1 n1 spp1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ keeper, a third of the switch
xminp1 p1 n4 snp1 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmknp1 p1 n1 snp1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsnp1 snp1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.35 ad=6.496 as=6.496 pd=45.38 ps=45.38  $ starver
xmspn1 spn1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmipn1 n1 p4 spn1 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmkpn1 n1 p1 spn1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xminn1 n1 p4 snn1 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmknn1 n1 p1 snn1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsnn1 snn1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.35 ad=6.496 as=6.496 pd=45.38 ps=45.38

* stage 2
xmspp2 spp2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmipp2 p2 p1 spp2 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmkpp2 p2 n2 spp2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xminp2 p2 p1 snp2 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmknp2 p2 n2 snp2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsnp2 snp2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.35 ad=6.496 as=6.496 pd=45.38 ps=45.38
xmspn2 spn2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmipn2 n2 n1 spn2 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmkpn2 n2 p2 spn2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xminn2 n2 n1 snn2 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmknn2 n2 p2 snn2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsnn2 snn2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.35 ad=6.496 as=6.496 pd=45.38 ps=45.38

* stage 3
xmspp3 spp3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmipp3 p3 p2 spp3 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmkpp3 p3 n3 spp3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xminp3 p3 p2 snp3 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmknp3 p3 n3 snp3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsnp3 snp3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.35 ad=6.496 as=6.496 pd=45.38 ps=45.38
xmspn3 spn3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmipn3 n3 n2 spn3 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmkpn3 n3 p3 spn3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xminn3 n3 n2 snn3 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmknn3 n3 p3 snn3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsnn3 snn3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.35 ad=6.496 as=6.496 pd=45.38 ps=45.38

* stage 4
xmspp4 spp4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmipp4 p4 p3 spp4 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmkpp4 p4 n4 spp4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xminp4 p4 p3 snp4 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmknp4 p4 n4 snp4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsnp4 snp4 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.35 ad=6.496 as=6.496 pd=45.38 ps=45.38
xmspn4 spn4 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmipn4 n4 n3 spn4 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xmkpn4 n4 p4 spn4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xminn4 n4 n3 snn4 vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmknn4 n4 p4 snn4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsnn4 snn4 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=22.4 l=0.35 ad=6.496 as=6.496 pd=45.38 ps=45.38
.ends vco
