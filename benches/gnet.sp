* gnet / intgain (design-review R7): the whole modulator, clock running, built from its
* blocks as in spice/lavrin.spice but with two floating voltage sources: Vx1 between v1p and
* v1n, Vx2 between v2p and v2n. Each forces only the differential state (x1, x2) and leaves
* the common mode to the circuit. After 2 us of settling, eighteen segments of 6 clocks:
*   segments 0..8: x1 = -40, -20, -40 | -10, +10, -10 | +40, +20, +40 mV (three a-b-a
*   groups: the two a's are averaged, so a linear drift of the common mode cancels); x2
*   held at 0, but at +40 mV in the middle group, so that G2s x2 sets D while x1 crosses 0;
*   segments 9..17: x2 = the same values; x1 held at 0, but at +40 mV in the middle group.
* Steps of 20 mV: the forcing source carries the DAC's 3.7 uA average, and the node's own
* term is about 1 nA for 100 nS (a run at reltol 1e-4 scatters by about 0.4 nA).
* benches/gnet_post.py averages the forcing currents over the last 4 whole clocks of each
* segment and takes g = -2 dI/dx per node for each group (sign kept), with D checked the
* same in a group's three segments, so the DAC's charge cancels. It prints gnet1_ns,
* gnet2_ns, gnet_min_ns, v1's common mode, and (argument intgain) int1_gain_db = G12's
* short-circuit current over the forcing current.
.param vin=0
Vdd VDD 0 {vdd}
Ib IBIAS 0 0.5u
Vclk CLK 0 pulse(0 {vdd} 78.125n 0.2n 0.2n 9.8n 78.125n)
xbias IBIAS vbp vbn VDD 0 lavrin_bias
xgm VCM VCM v1p v1n VCM vbp VDD 0 lavrin_gm
xint1 v1p v1n v2n v2p sp sn vbp VDD 0 lavrin_int1
xint2 v2p v2n sp sn vbp VDD 0 lavrin_int2
xgain sp sn gp gn vbp VDD 0 lavrin_gain
xlatch gp gn CLK D qb VDD 0 lavrin_latch
xdac D qb CLK v1p v1n vbp vbn VDD 0 lavrin_dac
* Segment k spans 2us + k*6T .. 2us + (k+1)*6T, T = 78.125 ns (6T = 468.75 ns); each step
* of the forcing takes 1 ns at the segment's start. Any 4T window holds whole clocks.
Vx1 v1p v1n pwl(0 0 2.000000u 0m 2.001000u -40m 2.468750u -40m 2.469750u -20m 2.937500u -20m
+ 2.938500u -40m 3.406250u -40m 3.407250u -10m 3.875000u -10m 3.876000u 10m
+ 4.343750u 10m 4.344750u -10m 4.812500u -10m 4.813500u 40m 5.281250u 40m 5.282250u 20m
+ 5.750000u 20m 5.751000u 40m 6.218750u 40m 6.219750u 0m 7.625000u 0m 7.626000u 40m
+ 9.031250u 40m 9.032250u 0m)
Vx2 v2p v2n pwl(0 0 3.406250u 0m 3.407250u 40m 4.812500u 40m 4.813500u 0m 6.218750u 0m 6.219750u -40m
+ 6.687500u -40m 6.688500u -20m 7.156250u -20m 7.157250u -40m 7.625000u -40m
+ 7.626000u -10m 8.093750u -10m 8.094750u 10m 8.562500u 10m 8.563500u -10m
+ 9.031250u -10m 9.032250u 40m 9.500000u 40m 9.501000u 20m 9.968750u 20m 9.969750u 40m)
.option interp
.save i(Vx1) i(Vx2) v(D) v(v1p) v(v1n)
.control
set wr_singlescale
set wr_vecnames
tran 1n 10.5u
let ix1 = i(Vx1)
let ix2 = i(Vx2)
let d = v(D)
let v1cm = (v(v1p) + v(v1n)) / 2
wrdata gnet_wave.txt ix1 ix2 d v1cm
.endc
.end
