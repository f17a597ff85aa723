* int1: lavrin_int1 (extracted), DC gain of the first integrator, with the loads it sees:
* on node 1 the transconductor lavrin_gm (inputs at VCM through the fixture's 1 kohm, from
* VCVSs that draw no current from VCM) and the DAC lavrin_dac held in its D = 1 state (clock
* stopped), both schematics, biased by lavrin_bias; the enhancement resistor cancels part of
* their output conductances, so the block without them has a negative node conductance
* (-17 nS at tt) by design. The DAC's switching charge (about 20 nS at tt, benches/gnet.sp)
* is left out here: it adds conductance, so this gain is the higher estimate; the row
* int1_gain of the modulator (bench intgain) holds it. O2P/O2N are held at 0.5 V (int2's
* nodes) and OSP/OSN at 0.44 V (the gain stage's summing nodes) by voltage sources, so the
* output currents are short-circuit currents. A floating source Vx forces x1 = v1p - v1n over -40..+40 mV and
* leaves the common mode to the block.
* g = -2 dI/dx of Vx (the net node conductance g0 + G_A1 - G_A2 of one side, sign kept);
* G12 = d(i_in(O2P) - i_in(O2N)) / dx1, i_in the short-circuit current into the block's
* output (positive for the designed inverting output: v1p up sinks current from O2P). This
* is the G12 of the loop equation C2 dx2/dt = G12 x1 (lavrin architecture, section Signal
* flow; 13 uS there), one side's transconductance, as g is one side's conductance, and the
* same ratio as the intgain figure of benches/gnet_post.py.
* int1_gain_db = 20 log10(G12 / g) at x1 = 0, and -100 when g or G12 is not positive.
* Figures: int1_gain_db, gnet1_ns (g at x1 = 0), gnet1_min_ns (least g over the sweep),
* g12_us, v1_cm_v (common mode at x1 = 0).
Vdd VDD 0 {vdd}
.include $ROOT/spice/lavrin_bias.spice
.include $ROOT/spice/lavrin_gm.spice
.include $ROOT/spice/lavrin_dac.spice
Ib IBIAS 0 0.5u
xbias IBIAS VBP VBN VDD 0 lavrin_bias
Einp INPS 0 VCM 0 1
Rinp INPS INP 1k
Einn INNS 0 VCM 0 1
Rinn INNS INN 1k
xgm INP INN V1P V1N VCM VBP VBN VDD 0 lavrin_gm
Vq Q 0 {vdd}
Vqb QB 0 0
Vclk CLK 0 0
xdac Q QB CLK V1P V1N VBP VBN VDD 0 lavrin_dac
Vo2p O2P 0 0.5
Vo2n O2N 0 0.5
Vosp OSP 0 0.44
Vosn OSN 0 0.44
Vx V1P V1N dc 0
xdut V1P V1N O2P O2N OSP OSN VBP VDD 0 lavrin_int1
* Tolerances: the node's own current is about 0.13 nA at 40 mV against 0.09 uA units, and a
* 2 mV step moves it about 6 pA; abstol 1e-14 A keeps the scatter of g near 0.3 nS. Tighter
* (reltol 1e-7, abstol 1e-16 or 1e-15) the Newton steps fail at some points (the operating
* point at tt among them), and the fallback lands in the bench's second state with v1 about
* 0.2 V and the rail near 0.55 V (its current then leaves through the output PMOS into the
* held outputs). itl2 500: at the default 50 iterations single points of the sweep stopped
* short (g read -29 and -469 nS against 3 to 4 nS beside). Figures from
* `signoff sim signoff/lavrin_int1.toml int1 --schematic` at tt, ss_cold and sf_cold.
.option reltol=1e-6 abstol=1e-14 vntol=1e-10 itl2=500
* One thread a run: ngspice's default of two costs about a quarter more CPU (doc/failures.md).
.option num_threads=1
.control
dc Vx -40m 40m 2m
* Index 20 of the 41 points is x1 = 0.
let g = -2 * deriv(i(Vx))
let gm12 = -deriv(i(Vo2p) - i(Vo2n))
let gnet1_ns = g[20] * 1e9
let gnet1_min_ns = vecmin(g) * 1e9
let g12_us = gm12[20] * 1e6
let v1_cm_v = (v(V1P)[20] + v(V1N)[20]) / 2
let int1_gain_db = -100
if gnet1_ns > 0
  if g12_us > 0
    let int1_gain_db = 20 * log10(g12_us * 1e3 / gnet1_ns)
  end
end
print int1_gain_db gnet1_ns gnet1_min_ns g12_us v1_cm_v
.endc
.end
