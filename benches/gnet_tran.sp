* gnet_tran (design review R18): node 1's net conductance from one long open-loop transient,
* to set beside the static sweeps of benches/gnet.sp. The circuit is gnet.sp's
* (benches/gnet_blocks.inc and the DAC; the summing nodes held at 0.44 V), but the clock
* runs and the DAC is driven by its own logic with the fixed pattern D = 1010... (Q changes
* 3 ns after each CLK rise, inside the RZ phase), its toggle flip-flop free. The floating
* source Vx1 forces x1 = v1p - v1n to -20 mV, +20 mV, -20 mV for 64 clocks each (after 32
* clocks at -20 mV to settle); x2 is held at 0 by Vx2; the common modes are left to the
* circuit. benches/gnet_tran_post.py averages the source's current over the last 32 clocks
* of each window (whole 2-clock data periods) and prints gnet1_tran_ns = -2 (I(+20) - mean
* of the two I(-20)) / 40 mV; the a-b-a windows cancel a linear drift. Tolerances: reltol
* 1e-5, abstol 1e-13 (0.2 nA on the 20 uA of int1 and the transconductor, against 1 nA per
* 20 mV at 50 nS).
.include $ROOT/benches/gnet_blocks.inc
* CLK: 12.8 MHz, 10 ns high, first rise at 78.125 ns; Q: 1 in even clocks, 0 in odd ones.
Vclk CLK 0 pulse(0 {vdd} 78.125n 0.2n 0.2n 9.8n 78.125n)
Vq Q 0 pulse({vdd} 0 81.125n 0.2n 0.2n 77.925n 156.25n)
Vqb QB 0 pulse(0 {vdd} 81.125n 0.2n 0.2n 77.925n 156.25n)
xdac Q QB CLK v1p v1n vbp vbn VDD 0 lavrin_dac
* x1: -20 mV to the rise of clock 96, +20 mV to clock 160, then -20 mV (1 ns ramps).
Vx1 v1p v1n pwl(0 -0.02 7.5u -0.02 7.501u 0.02 12.5u 0.02 12.501u -0.02)
Vx2 v2p v2n 0
.option method=gear reltol=1e-5 abstol=1e-13
* One thread a run: ngspice's default of two costs about a quarter more CPU (doc/failures.md).
.option num_threads=1
.save i(vx1) v(v1p) v(v1n) v(CLK)
.control
set wr_singlescale
set wr_vecnames
tran 1n 17.6u 0 1n
let x = v(v1p) - v(v1n)
let ix1 = i(vx1)
let v1cm = (v(v1p) + v(v1n))/2
let clk = v(CLK)
wrdata gnet_tran_wave.txt x ix1 v1cm clk
.endc
.end
