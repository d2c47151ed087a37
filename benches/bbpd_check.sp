bbpd and out_buf: decision sign, idle lines and data path

.param period=1346.8p skew=0 tdata=1000p
.param tck0={tdata + period/4 - 25p + skew}
.include "$ROOT/cells/bbpd.spice"

vdd vdd 0 {vdd}
vddpd vddpd 0 {vdd}
vddob vddob 0 {vdd}
vss vss 0 0

* quadrature clocks, 50 ps edges through 50 ohm
vc0 c0 0 pulse(0 {vdd} {tck0} 50p 50p {period/2-50p} {period})
vc90 c90 0 pulse(0 {vdd} {tck0+period/4} 50p 50p {period/2-50p} {period})
vc180 c180 0 pulse(0 {vdd} {tck0+period/2} 50p 50p {period/2-50p} {period})
vc270 c270 0 pulse(0 {vdd} {tck0+3*period/4} 50p 50p {period/2-50p} {period})
rc0 c0 ck0 50
rc90 c90 ck90 50
rc180 c180 ck180 50
rc270 c270 ck270 50

* data: PRBS7 for 64 bits, then 32 ones and 32 zeros, 0.8 V p-p around 1.1 V from 100 ohm
vdp sp cm pwl(
+ 0p -0.2 5040p -0.2 5090p 0.2 5714p 0.2 5764p -0.2 9081p -0.2 9131p 0.2 1.043e+04p 0.2
+ 1.048e+04p -0.2 1.312e+04p -0.2 1.317e+04p 0.2 1.379e+04p 0.2 1.384e+04p -0.2 1.447e+04p -0.2 1.452e+04p 0.2 1.514e+04p 0.2
+ 1.519e+04p -0.2 1.716e+04p -0.2 1.721e+04p 0.2 1.986e+04p 0.2 1.991e+04p -0.2 2.12e+04p -0.2 2.125e+04p 0.2 2.188e+04p 0.2
+ 2.193e+04p -0.2 2.39e+04p -0.2 2.395e+04p 0.2 2.457e+04p 0.2 2.462e+04p -0.2 2.524e+04p -0.2 2.529e+04p 0.2 2.659e+04p 0.2
+ 2.664e+04p -0.2 2.794e+04p -0.2 2.799e+04p 0.2 2.996e+04p 0.2 3.001e+04p -0.2 3.063e+04p -0.2 3.068e+04p 0.2 3.13e+04p 0.2
+ 3.135e+04p -0.2 3.198e+04p -0.2 3.203e+04p 0.2 3.265e+04p 0.2 3.27e+04p -0.2 3.4e+04p -0.2 3.405e+04p 0.2 3.736e+04p 0.2
+ 3.741e+04p -0.2 3.804e+04p -0.2 3.809e+04p 0.2 3.871e+04p 0.2 3.876e+04p -0.2 4.14e+04p -0.2 4.145e+04p 0.2 4.342e+04p 0.2
+ 4.347e+04p -0.2 4.41e+04p -0.2 4.415e+04p 0.2 6.565e+04p 0.2 6.57e+04p -0.2)
vdn sn cm pwl(
+ 0p 0.2 5040p 0.2 5090p -0.2 5714p -0.2 5764p 0.2 9081p 0.2 9131p -0.2 1.043e+04p -0.2
+ 1.048e+04p 0.2 1.312e+04p 0.2 1.317e+04p -0.2 1.379e+04p -0.2 1.384e+04p 0.2 1.447e+04p 0.2 1.452e+04p -0.2 1.514e+04p -0.2
+ 1.519e+04p 0.2 1.716e+04p 0.2 1.721e+04p -0.2 1.986e+04p -0.2 1.991e+04p 0.2 2.12e+04p 0.2 2.125e+04p -0.2 2.188e+04p -0.2
+ 2.193e+04p 0.2 2.39e+04p 0.2 2.395e+04p -0.2 2.457e+04p -0.2 2.462e+04p 0.2 2.524e+04p 0.2 2.529e+04p -0.2 2.659e+04p -0.2
+ 2.664e+04p 0.2 2.794e+04p 0.2 2.799e+04p -0.2 2.996e+04p -0.2 3.001e+04p 0.2 3.063e+04p 0.2 3.068e+04p -0.2 3.13e+04p -0.2
+ 3.135e+04p 0.2 3.198e+04p 0.2 3.203e+04p -0.2 3.265e+04p -0.2 3.27e+04p 0.2 3.4e+04p 0.2 3.405e+04p -0.2 3.736e+04p -0.2
+ 3.741e+04p 0.2 3.804e+04p 0.2 3.809e+04p -0.2 3.871e+04p -0.2 3.876e+04p 0.2 4.14e+04p 0.2 4.145e+04p -0.2 4.342e+04p -0.2
+ 4.347e+04p 0.2 4.41e+04p 0.2 4.415e+04p -0.2 6.565e+04p -0.2 6.57e+04p 0.2)
vcm cm 0 1.1
rdp sp din_p 100
rdn sn din_n 100
cdp din_p 0 0.3p
cdn din_n 0 0.3p

xpd vddpd vss din_p din_n ck0 ck90 ck180 ck270 up_a dn_a up_b dn_b d_a d_b bbpd
xob vddob vss d_a d_b ck0 ck180 dout clk_out out_buf

* charge-pump switch drivers
xlua_p lua up_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlua_n lua up_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlda_p lda dn_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlda_n lda dn_a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlub_p lub up_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlub_n lub up_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldb_p ldb dn_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldb_n ldb dn_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pad loads
cdout dout 0 100f
cclk clk_out 0 100f

.control
set num_threads=1
compose bits values
+ 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
+ 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
+ 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let ncyc = 64
let sign_errors = 0
let missed = 0
let idle_errors = 0
let dout_errors = 0
let both = 0
let transitions = 0
let idd_bbpd_ma = -1
let idd_out_buf_ma = -1
let dout_delay_ps = -1

* skew > 0 delays every clock against the data (clock late), so the VCO must speed up
foreach skew_ps 120 -120
  alterparam skew=$skew_ps*1e-12
  reset
  save vdd up_a dn_a up_b dn_b dout clk_out ck0 i(vddpd) i(vddob)
  tran 10p 89.9n
  let vsup = v(vdd)[0]
  let half = vsup/2
  let tck0 = 1000e-12 + 1346.8e-12/4 + $skew_ps*1e-12
  let late = 0
  if $skew_ps gt 0
    let late = 1
  end

  * decisions: lane A of cycle n shows after edge n+1, lane B after edge n+2
  let n = 1
  while n < ncyc - 2
    let a = bits[2*n]
    let b = bits[2*n+1]
    let c = bits[2*n+2]
    let ta = tck0 + (n+1)*1346.8e-12 + 0.6*1346.8e-12
    let tb = ta + 1346.8e-12
    meas tran ua find v(up_a) at=$&ta
    meas tran da find v(dn_a) at=$&ta
    meas tran ub find v(up_b) at=$&tb
    meas tran db find v(dn_b) at=$&tb
    let ua = ua gt half
    let da = da gt half
    let ub = ub gt half
    let db = db gt half
    let both = both + (ua and da) + (ub and db)
    if a = b
      let idle_errors = idle_errors + ua + da
    else
      let transitions = transitions + 1
      let sign_errors = sign_errors + late*da + (1-late)*ua
      let missed = missed + late*(1-ua) + (1-late)*(1-da)
    end
    if b = c
      let idle_errors = idle_errors + ub + db
    else
      let transitions = transitions + 1
      let sign_errors = sign_errors + late*db + (1-late)*ub
      let missed = missed + late*(1-ub) + (1-late)*(1-db)
    end

    * dout: bit 2n while ck0 is high after edge n+1, bit 2n+1 while it is low
    let t1 = tck0 + (n+1)*1346.8e-12 + 1346.8e-12/4 + 100e-12
    let t2 = t1 + 1346.8e-12/2
    meas tran q1 find v(dout) at=$&t1
    meas tran q2 find v(dout) at=$&t2
    let dout_errors = dout_errors + ((q1 gt half) ne a) + ((q2 gt half) ne b)
    let n = n + 1
  end

  if $skew_ps gt 0
    let tfrom = tck0 + 4*1346.8e-12
    let tto = tck0 + 36*1346.8e-12
    meas tran ipd avg i(vddpd) from=$&tfrom to=$&tto
    meas tran iob avg i(vddob) from=$&tfrom to=$&tto
    let idd_bbpd_ma = -ipd*1e3
    let idd_out_buf_ma = -iob*1e3
    meas tran tdout when v(dout)=$&half cross=1 td=$&tfrom
    meas tran tclk when v(clk_out)=$&half cross=1 td=$&tfrom
  end
end

echo "transitions = $&transitions"
echo "sign_errors = $&sign_errors"
echo "missed_decisions = $&missed"
echo "idle_decisions = $&idle_errors"
echo "double_decisions = $&both"
echo "dout_errors = $&dout_errors"
echo "idd_bbpd_ma = $&idd_bbpd_ma"
echo "idd_out_buf_ma = $&idd_out_buf_ma"
.endc

.end
