* StrongARM latch with NAND set-reset output latch

.subckt strongarm vdd vss clk inp inn outp outn

* tail and input pair
* The pair's area sets the offset (3.5 mV threshold sigma per device at 1.5 um2), and its
* channel charge sets the common-mode kickback into the 0.3 pF pins (7.10 mV at ff_1v98_85,
* 5.12 mV at ss_1v62_m40, clocked from clk_buf's ck0 in the strongarm bench; the ff, 1.98 V,
* -40 C crossing has not been rerun with that clock). It is 0.3 um long because the kit's
* mismatch rises steeply below that.
xmtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xminp dp inp tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58
xminn dn inn tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.3 ad=1.45 as=1.45 pd=10.58 ps=10.58

* regenerative pair, pmos kept small so xp and xn fall fast
* about a quarter of the nmos pair's threshold spread reaches the input
xmnp xp xn dp vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnn xn xp dn vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpp xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmpn xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* precharge, sized to settle within the low half period
* xp and xn carry the wider latch pair and the output gates. At 0.5 um they were not back
* at vdd by the next edge at ss, and the residue gave 20 to 39 mV of hysteresis.
xmrxp xp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrxn xn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmrdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output latch, outp = nand(xp, outn), sized for four logic gates and a 5 fF pin
* The xp and xn devices sit at the bottom of the nmos stacks. Placed at the top, their gate
* capacitance depends on the stored state and the latch gains more than 20 mV of hysteresis.
xmsp1 outp xp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsp3 outp outn sp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsp4 sp xp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsn1 outn xn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsn2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsn3 outn outp sn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmsn4 sn xn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends strongarm
