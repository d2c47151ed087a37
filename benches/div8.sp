Divider and integral enable at the VCO rate and at the fastest band-search rate

.param period=1.3468n
vdd vdd 0 {vdd}
vss vss 0 0

* ck0 as clk_buf drives it: full swing, 60 ps edges, through its output resistance
vck ck_src 0 pulse(0 {vdd} 0.2n 60p 60p {period/2-60p} {period})
rck ck_src ck0 300
cck ck0 0 10f

xdut vdd vss ck0 clk_div8 int_en div8

* next stages: the FSM's clock pin, and the charge pump's enable inverter with its wire
cdiv clk_div8 0 10f
xlp int_en_n int_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xln int_en_n int_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cwire int_en 0 4f

.control
set num_threads=1
save clk_div8 int_en vdd

* VCO rate
tran 5p 180n
let half = 0.5 * v(vdd)[0]
let clock = 1.3468e-9
let div_a = -1
let div_b = -1
let en_a = -1
let en_b = -1
let en_fall = -1
meas tran div_a when v(clk_div8)=$&half rise=2
meas tran div_b when v(clk_div8)=$&half rise=10
meas tran en_a when v(int_en)=$&half rise=2
meas tran en_b when v(int_en)=$&half rise=6
meas tran en_fall when v(int_en)=$&half fall=1 td=$&en_a
if (div_a > 0) & (div_b > div_a) & (en_a > 0) & (en_b > en_a) & (en_fall > en_a)
  let ratio = (div_b - div_a) / (8 * clock)
  let int_en_cycles = (en_b - en_a) / (4 * clock)
  let int_en_width = (en_fall - en_a) / clock
  print ratio int_en_cycles int_en_width
end

* fastest band-search rate, twice the VCO rate
alterparam period=0.6734n
reset
tran 5p 120n
let half = 0.5 * v(vdd)[0]
let clock = 0.6734e-9
let fdiv_a = -1
let fdiv_b = -1
let fen_a = -1
let fen_b = -1
meas tran fdiv_a when v(clk_div8)=$&half rise=2
meas tran fdiv_b when v(clk_div8)=$&half rise=10
meas tran fen_a when v(int_en)=$&half rise=2
meas tran fen_b when v(int_en)=$&half rise=6
if (fdiv_a > 0) & (fdiv_b > fdiv_a) & (fen_a > 0) & (fen_b > fen_a)
  let ratio_fast = (fdiv_b - fdiv_a) / (8 * clock)
  let int_en_cycles_fast = (fen_b - fen_a) / (4 * clock)
  print ratio_fast int_en_cycles_fast
end
.endc
.end
