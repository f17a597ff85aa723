* gnet / intgain (design-review R7): the whole modulator, clock running, built from its
* blocks as in spice/lavrin.spice but with two floating voltage sources: Vx1 between v1p and
* v1n, Vx2 between v2p and v2n. Each forces only the differential state (x1, x2) and leaves
* the common mode to the circuit. Twelve segments of 12 clocks each, after 2 us settling:
*   segments 0..5: x1 = -40, -38, +1, +3, +38, +40 mV with x2 held at 0;
*   segments 6..11: x2 = the same values with x1 held at 0.
* benches/gnet_post.py averages the forcing currents over the last 8 whole clocks of each
* segment and takes g = -2 dI/dx per node for each pair (sign kept), with D checked constant
* within a pair, so the DAC's charge cancels. It prints gnet1_ns, gnet2_ns, gnet_min_ns, v1's
* common mode, and (argument intgain) int1_gain_db = G12's short-circuit current over the
* forcing current.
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
* Segment k spans 2us + k*12T .. 2us + (k+1)*12T, T = 78.125 ns (12T = 937.5 ns); each step
* of the forcing takes 1 ns at the segment's start. Any 8T window holds whole clocks.
Vx1 v1p v1n pwl(0 0 2u 0 2.001u -40m 2.9375u -40m 2.9385u -38m 3.875u -38m 3.876u 1m
+ 4.8125u 1m 4.8135u 3m 5.75u 3m 5.751u 38m 6.6875u 38m 6.6885u 40m 7.625u 40m 7.626u 0)
Vx2 v2p v2n pwl(0 0 7.625u 0 7.626u -40m 8.5625u -40m 8.5635u -38m 9.5u -38m 9.501u 1m
+ 10.4375u 1m 10.4385u 3m 11.375u 3m 11.376u 38m 12.3125u 38m 12.3135u 40m 13.25u 40m)
.option interp
.save i(Vx1) i(Vx2) v(D) v(v1p) v(v1n)
.control
set wr_singlescale
set wr_vecnames
tran 1n 13.25u
let ix1 = i(Vx1)
let ix2 = i(Vx2)
let d = v(D)
let v1cm = (v(v1p) + v(v1n)) / 2
wrdata gnet_wave.txt ix1 ix2 d v1cm
.endc
.end
