* latch: validity of the gain stage and latch decision for near-balanced inputs (design review R23)
* lavrin_gain and lavrin_latch with the DAC as the latch's load (its logic on Q and QB, its
* outputs held at node 1's common mode), CLK from the fixture's pulse through two kit
* inverters. A differential input v enters as int1's feed-forward current, +-G1s v / 2 into
* sp and sn (G1s = 6.5 uS per side). Five inputs, 64 clocks each: exactly 0, +1 uV, -1 uV,
* +10 uV, -10 uV. benches/latch_post.py reads Q, QB and the SR stage's inputs at every CLK
* fall and prints invalid_clocks (Q and QB not complementary), sr_both_clocks (the SR stage's
* set and reset both above VDD/2), the slowest decision and the clocks left undecided.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdd VDD 0 {vdd}
Vddc VDDC 0 {vdd}
Ib IBIAS 0 0.5u
xbias IBIAS vbp vbn VDD 0 lavrin_bias
xgain sp sn gp gn vbp VDD 0 lavrin_gain
xlatch gp gn CLK D qb VDD 0 lavrin_latch
xdac D qb CLK v1p v1n vbp vbn VDD 0 lavrin_dac
cpin D 0 10f
Vv1p v1p 0 0.52
Vv1n v1n 0 0.52
Vclk CLKS 0 pulse({vdd} 0 9.9n 0.2n 0.2n 67.925n 78.125n)
xclk1 CLKB CLKS VDDC 0 sg13g2_inv_1
xclk2 CLK CLKB VDDC 0 sg13g2_inv_1
* input current per side (A): 0 for clocks 0..63, then +-1 uV, +-10 uV as G1s v / 2
.param gs=6.5u tq=78.125n
Iinp 0 sp pwl(0 0 {64*tq} 0 {64*tq+1n} {gs*1u/2} {128*tq} {gs*1u/2} {128*tq+1n} {-gs*1u/2}
+ {192*tq} {-gs*1u/2} {192*tq+1n} {gs*10u/2} {256*tq} {gs*10u/2} {256*tq+1n} {-gs*10u/2})
Iinn 0 sn pwl(0 0 {64*tq} 0 {64*tq+1n} {-gs*1u/2} {128*tq} {-gs*1u/2} {128*tq+1n} {gs*1u/2}
+ {192*tq} {gs*1u/2} {192*tq+1n} {-gs*10u/2} {256*tq} {-gs*10u/2} {256*tq+1n} {gs*10u/2})
* Step aid at the latch's decision (design review R24): a step longer than the latch's
* regeneration time constant (40..80 ps) lets Newton's iteration diverge, and ngspice retries
* from the diverged values until "timestep too small". Two 0.8 ns sines in quadrature, each on
* a 1 pF capacitor of its own, with an amplitude of 1 V only while CLK is high and neither
* OP nor ON has fallen (from the CLK rise to the decision), hold the steps near 30 ps there;
* they load no node of the circuit.
Bws STEPWS 0 V = '1/(1+exp((0.55-v(CLK))/0.05)) / (1+exp((0.3-min(v(xlatch.op),v(xlatch.on)))/0.02)) * sin(6.28318531*time/0.8e-9)'
Bwc STEPWC 0 V = '1/(1+exp((0.55-v(CLK))/0.05)) / (1+exp((0.3-min(v(xlatch.op),v(xlatch.on)))/0.02)) * cos(6.28318531*time/0.8e-9)'
Rws STEPWS STEPS 1
Rwc STEPWC STEPC 1
Cws STEPS 0 1p
Cwc STEPC 0 1p
.option method=gear
* One thread a run: ngspice's default of two costs about a quarter more CPU (doc/failures.md).
.option num_threads=1
.save v(CLK) v(D) v(qb) v(xlatch.s) v(xlatch.r) v(xlatch.op) v(xlatch.on)
.control
set wr_singlescale
set wr_vecnames
tran 1n 25.1u
let clk = v(CLK)
let q = v(D)
let qbv = v(qb)
let s = v(xlatch.s)
let r = v(xlatch.r)
let op = v(xlatch.op)
let on = v(xlatch.on)
wrdata latch_wave.txt clk q qbv s r op on
.endc
.end
