* gnet / intgain (design review R10, R18): net node conductances of int1 and int2, open loop.
* Blocks as in the modulator (bias, transconductor with its inputs at VCM, int1, int2, DAC),
* no gain stage or latch: the summing nodes sp/sn are held at 0.44 V (the gain stage's input
* operating point at tt). The clock is stopped and the DAC is held by its own logic in each
* of its four states: D = 1 and D = 0 (CLK low), RZ to p and RZ to n (CLK high, the DAC's
* toggle flip-flop set through 10 kohm on its slave node, which carries no current once the
* state holds). In each state a .dc sweep of the floating source Vx1 forces x1 = v1p - v1n
* over -40..+40 mV with x2 held at 0 by Vx2, then Vx2 sweeps x2 with x1 held at 0; the
* common modes are left to the circuit. benches/gnet_post.py takes g = -2 dI/dx per state
* and weights the states by their share of a clock for the pattern 1010... (0.436, 0.436,
* 0.064, 0.064), then adds the DAC's switching charge per clock against x1: one transient of
* a second DAC alone (benches/gnet_dacsw.cir, a circuit of its own at the same corner and
* seed: ideal output sources around the v1 common mode, CLK running, D = 1010...) at
* x1 = -20, +20, -20 mV, less that DAC's own weighted static conductance.
* The same sweeps of x1 are repeated with int1's enhancement resistors shorted (Rsh*): the
* node conductance without cancellation, g0; the cancelled fraction is 1 - g_net / g0.
* gcm1_us: node 1's common-mode conductance per side (50 nA into each node, x1 = 0, D = 1).
* isum = i(Vsp) - i(Vsn), the differential current of the held summing nodes, is written
* beside each sweep of x1 and x2: the loop model's G1s and G2s (benches/sndr.py).
* Files written in the run folder: gnet_s<state>_<x1|x2|x1short>.txt, gnet_dacs_s<state>.txt,
* gnet_dacs_tran.txt. Tolerances: abstol 1e-13 A (tighter gave spurious common-mode
* solutions in the sweeps of int1 alone), reltol 1e-6 (4.5 pA on the DAC's 4.5 uA, against
* 600 pA per 10 mV step at 60 nS).
.include $ROOT/benches/gnet_blocks.inc
Vq Q 0 {vdd}
Vqb QB 0 0
Vclk CLK 0 0
xdac Q QB CLK v1p v1n vbp vbn VDD 0 lavrin_dac
* Toggle flip-flop state for the RZ sweeps (slave node low or high).
Vtff TF 0 0
Rtff TF xdac.xtff.s 10k
* Floating forcing sources: x1 = v(v1p) - v(v1n), x2 = v(v2p) - v(v2n).
Vx1 v1p v1n 0
Vx2 v2p v2n 0
* Shorts of int1's enhancement resistors, open (1 Tohm) except in the g0 sweeps.
Rshp xint1.ea1p xint1.sn1 1e12
Rshn xint1.ea1n xint1.sn1 1e12
Rshbp xint1.eb1p xint1.rail1 1e12
Rshbn xint1.eb1n xint1.rail1 1e12
* Common-mode probe of node 1: equal currents into v1p and v1n (zero except in its op).
Icmp 0 v1p dc 0
Icmn 0 v1n dc 0
.option method=gear reltol=1e-6 abstol=1e-13 vntol=1e-8 rshunt=1e11
* One thread a run: ngspice's default of two costs about a quarter more CPU (doc/failures.md).
.option num_threads=1
.control
* No transient operating point: a .dc point that Newton does not solve fails the run
* instead of taking ngspice's 10 us transient from zero, which left v1 still charging and
* read as g_net jumps at cold seeds (doc/failures.md). rshunt 1e11 (10 pS a node, 0.015 %
* of node 1's 67 nS) gives the DAC's off cascode gates, held by fA of leakage in the held
* states, a path that Newton can solve.
optran 1 1 1 0 10u 0
set wr_singlescale
set wr_vecnames
* The deck's {vdd} as a vector, for the logic levels set by alter.
op
let vhi = v(vdd)
set vh = "$&vhi"
* States: 1 = D 1 (Q = 1, CLK low), 2 = D 0 (Q = 0, CLK low), 3 = RZ to p and 4 = RZ to n
* (CLK high, flip-flop slave low or high). Each: the x1 sweep, the x2 sweep, the x1 sweep
* with Re shorted, the second DAC's sweep.
foreach st 1 2 3 4
  if $st = 1
    alter vq dc = $vh
    alter vqb dc = 0
    alter vclk dc = 0
  end
  if $st = 2
    alter vq dc = 0
    alter vqb dc = $vh
  end
  if $st = 3
    alter vclk dc = $vh
    alter vtff dc = 0
  end
  if $st = 4
    alter vtff dc = $vh
  end
  dc vx1 -0.04 0.04 0.01
  let x = v(v1p) - v(v1n)
  let ix1 = i(vx1)
  let ix2 = i(vx2)
  let v1cm = (v(v1p) + v(v1n))/2
  let v2cm = (v(v2p) + v(v2n))/2
  let a = v(xdac.a)
  let isum = i(vsp) - i(vsn)
  wrdata gnet_s{$st}_x1.txt x ix1 ix2 v1cm v2cm a isum
  dc vx2 -0.04 0.04 0.01
  let x = v(v2p) - v(v2n)
  let ix2 = i(vx2)
  let v1cm = (v(v1p) + v(v1n))/2
  let v2cm = (v(v2p) + v(v2n))/2
  let isum = i(vsp) - i(vsn)
  wrdata gnet_s{$st}_x2.txt x ix2 v1cm v2cm isum
  alter rshp = 1e-3
  alter rshn = 1e-3
  alter rshbp = 1e-3
  alter rshbn = 1e-3
  dc vx1 -0.04 0.04 0.01
  let x = v(v1p) - v(v1n)
  let ix1 = i(vx1)
  wrdata gnet_s{$st}_x1short.txt x ix1
  alter rshp = 1e12
  alter rshn = 1e12
  alter rshbp = 1e12
  alter rshbn = 1e12
end
* v1 common mode for the second DAC: the main circuit at x1 = 0 in D = 1.
alter vq dc = $vh
alter vqb dc = 0
alter vclk dc = 0
alter vtff dc = 0
op
let v1cm0 = (v(v1p) + v(v1n))/2
set vc = "$&v1cm0"
echo "v1_cm_x0_v = $vc"
* Common-mode conductance of node 1 per side at x1 = 0, D = 1: 50 nA into each of v1p and
* v1n (the size of the DAC's and the transconductor's common-mode error currents) over the
* rise of v1's common mode.
alter icmp dc = 50n
alter icmn dc = 50n
op
let gcm1 = 50e-9 / ((v(v1p) + v(v1n))/2 - $vc) * 1e6
set gc = "$&gcm1"
echo "gcm1_us = $gc"
alter icmp dc = 0
alter icmn dc = 0
* The second DAC alone is a circuit of its own (benches/gnet_dacsw.cir, same corner and
* seed), so that its transient does not carry the blocks above: its static sweeps in each
* state, then its transient.
shell sh $ROOT/benches/gnet_dacsw.sh $vc
source gnet_dacsw_run.cir
optran 1 1 1 0 10u 0
op
let vhs = v(vdd)
set vh = "$&vhs"
foreach st 1 2 3 4
  if $st = 2
    alter vqs dc = 0
    alter vqbs dc = $vh
  end
  if $st = 3
    alter vclks dc = $vh
    alter vtffs dc = 0
  end
  if $st = 4
    alter vtffs dc = $vh
  end
  dc vxs -0.04 0.04 0.01
  let x = v(op) - v(on)
  let ip = i(edp)
  let in = i(edn)
  wrdata gnet_dacs_s{$st}.txt x ip in
end
* Back to the transient's starting state (data 1, CLK low), flip-flop free. Maximum step
* 1 ns (the edges are held by the truncation error test): gsw 64.98 nS at tt against 64.96
* with 0.2 ns, in 32 s of CPU for the whole deck against 58 s (scratch runs of the tt deck).
alter vqs dc = $vh
alter vqbs dc = 0
alter vclks dc = 0
alter rtffs = 1e12
tran 0.1n 1093.75n 0 1n
let x = v(op) - v(on)
let ip = i(edp)
let in = i(edn)
wrdata gnet_dacs_tran.txt x ip in
.endc
.end
