* gnet / intgain (design-review R7): the whole modulator, clock running, built from its
* blocks as in spice/lavrin.spice but with two floating voltage sources: Vx1 between v1p and
* v1n, Vx2 between v2p and v2n. Each forces only the differential state (x1, x2) and leaves
* the common mode to the circuit. After 4 us of settling, eighteen segments of 8 clocks:
*   segments 0..8: x1 = -40, -38, -40 | -1, +1, -1 | +38, +40, +38 mV (three a-b-a groups:
*   the two a's are averaged, so a linear drift of the common mode cancels); x2 held at 0,
*   but at +20 mV in the middle group, so that G2s x2 sets D there while x1 crosses zero;
*   segments 9..17: x2 = the same values; x1 held at 0, but at +20 mV in the middle group.
* benches/gnet_post.py averages the forcing currents over the last 6 whole clocks of each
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
* Segment k spans 4us + k*8T .. 4us + (k+1)*8T, T = 78.125 ns (8T = 625 ns); each step
* of the forcing takes 1 ns at the segment's start. Any 6T window holds whole clocks.
Vx1 v1p v1n pwl(0 0 4.0000u 0 4.0010u -40m 4.6250u -40m 4.6260u -38m 5.2500u -38m 5.2510u -40m
+ 5.8750u -40m 5.8760u -1m 6.5000u -1m 6.5010u 1m 7.1250u 1m 7.1260u -1m
+ 7.7500u -1m 7.7510u 38m 8.3750u 38m 8.3760u 40m 9.0000u 40m 9.0010u 38m
+ 9.6250u 38m 9.6260u 0m 11.5000u 0m 11.5010u 20m 13.3750u 20m 13.3760u 0m)
Vx2 v2p v2n pwl(0 0 5.8750u 0m 5.8760u 20m 7.7500u 20m 7.7510u 0m 9.6250u 0m 9.6260u -40m
+ 10.2500u -40m 10.2510u -38m 10.8750u -38m 10.8760u -40m 11.5000u -40m
+ 11.5010u -1m 12.1250u -1m 12.1260u 1m 12.7500u 1m 12.7510u -1m 13.3750u -1m
+ 13.3760u 38m 14.0000u 38m 14.0010u 40m 14.6250u 40m 14.6260u 38m 15.2500u 38m)
.option interp
.save i(Vx1) i(Vx2) v(D) v(v1p) v(v1n)
.control
set wr_singlescale
set wr_vecnames
tran 1n 15.3u
let ix1 = i(Vx1)
let ix2 = i(Vx2)
let d = v(D)
let v1cm = (v(v1p) + v(v1n)) / 2
wrdata gnet_wave.txt ix1 ix2 d v1cm
.endc
.end
