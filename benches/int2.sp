* int2: lavrin_int2 alone (extracted), net node conductance of the second integrator
* The block with the loads it sees: VBP from a unit PMOS diode (w=1u l=4u to VDD) fed by a
* 0.5 uA sink, as lavrin_bias gives it; OSP/OSN held at 0.45 V (the gain stage's summing
* nodes) by voltage sources. A floating source Vx forces x2 = v2p - v2n over -40..+40 mV
* and leaves the common mode to the block.
* g = -2 dI/dx of Vx, the net node conductance g0 + G_A1 - G_A2 of one side, sign kept.
* Figures: gnet2_ns (the least g over the sweep), gnet2_0_ns (g at x2 = 0), g2s_us (G2s,
* d(i_in(OSP) - i_in(OSN)) / dx2 at x2 = 0), v2_cm_v (common mode at x2 = 0).
Vdd VDD 0 {vdd}
Ib VBP 0 0.5u
Xbias VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u
Vosp OSP 0 0.45
Vosn OSN 0 0.45
Vx V2P V2N dc 0
xdut V2P V2N OSP OSN VBP VDD 0 lavrin_int2
* Tolerances as in benches/int1.sp: reltol 1e-7 with abstol 1e-16 failed the operating point
* at ss_cold, ff_hot and sf_cold (`signoff sim signoff/lavrin_int2.toml int2`); abstol
* 1e-14 A is far below the node's current change of a 2 mV step (about 0.2 nA here). itl2
* 500 as there (at the default 50, single points of the sweep stop short).
.option reltol=1e-6 abstol=1e-14 vntol=1e-10 itl2=500
* One thread a run: ngspice's default of two costs about a quarter more CPU (doc/failures.md).
.option num_threads=1
.control
dc Vx -40m 40m 2m
* Index 20 of the 41 points is x2 = 0.
let g = -2 * deriv(i(Vx))
let gm2s = -deriv(i(Vosp) - i(Vosn))
let gnet2_ns = vecmin(g) * 1e9
let gnet2_0_ns = g[20] * 1e9
let g2s_us = gm2s[20] * 1e6
let v2_cm_v = (v(V2P)[20] + v(V2N)[20]) / 2
print gnet2_ns gnet2_0_ns g2s_us v2_cm_v
.endc
.end
