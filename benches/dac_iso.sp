* dac_iso (R6): lavrin_dac with OUTP and OUTN forced by voltage sources 20 mV apart around
* 0.5 V (the v1 common mode). Conductance between OUTP and OUTN with CLK held high (RZ) and
* held low with Q = 1 and Q = 0: g = d i(OUTN source) / d v(OUTP) with OUTN held at 0.49 V,
* from a DC sweep of OUTP over 0.49..0.51 V (slope averaged over the 20 mV). Pulse charge per
* clock for Q = 1 with CLK running (12.8 MHz, high 10 ns); the DAC current in each state;
* headroom of source and sink (Vds less the model's saturation voltage vdss).
Vdd VDD 0 {vdd}
* bias as in lavrin_bias: PMOS unit diode (w=1u l=4u) fed by a 0.5 uA sink makes VBP;
* a unit P mirror into an NMOS unit diode makes VBN
Ib VBP 0 0.5u
xbp0 VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xbp1 VBN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xbn0 VBN VBN 0 0 sg13_lv_nmos w=1u l=4u ng=1
Vq Q 0 1.5
Eqb QB 0 VDD Q 1
Vclk CLK 0 0
Voutp OUTP 0 0.51
Voutn OUTN 0 0.49
xdac Q QB CLK OUTP OUTN VBP VBN VDD 0 lavrin_dac
* TFF state for the RZ operating point (slave node S low: A = 1, RZ on OUTP)
.nodeset v(xdac.xtff.s)=0
.option method=gear reltol=1e-5 abstol=1e-15
.control
set num_threads=1
* Q sources above VDD are clipped by the logic; Q = 1.5 V / 0 V are valid at every corner
* --- Q = 1, CLK low (data phase, D = 1)
dc voutp 0.49 0.51 0.001
let g = 1e9*(i(voutn)[20] - i(voutn)[0]) / 0.02
let ip = 1e6*i(voutp)[10]
let in = -1e6*i(voutn)[10]
echo "g_pn_d1_ns = $&g"
echo "i_dac_ua = $&ip"
echo "i_dac_d1_outn_ua = $&in"
* --- Q = 0, CLK low
alter vq dc = 0
dc voutp 0.49 0.51 0.001
let g = 1e9*(i(voutn)[20] - i(voutn)[0]) / 0.02
let ip = -1e6*i(voutp)[10]
let in = 1e6*i(voutn)[10]
echo "g_pn_d0_ns = $&g"
echo "i_dac_d0_ua = $&ip"
echo "i_dac_d0_outn_ua = $&in"
* --- CLK high: RZ, source and sink both on one node
alter vclk dc = 1.5
dc voutp 0.49 0.51 0.001
let g = 1e9*(i(voutn)[20] - i(voutn)[0]) / 0.02
let ip = 1e6*i(voutp)[10]
let in = 1e6*i(voutn)[10]
echo "g_pn_rz_ns = $&g"
echo "i_rz_outp_ua = $&ip"
echo "i_rz_outn_ua = $&in"
* --- headroom at D = 1: sink margins at the lowest v1 (0.43 V), source at the highest (0.62 V)
alter vq dc = 1.5
alter vclk dc = 0
op
let vxn = v(xdac.xn)
let vxs = v(vdd) - v(xdac.xs)
let mns = 1000*(vxn - @n.xdac.xmns.nsg13_lv_nmos[vdss])
let mnc = 1000*(0.43 - vxn - @n.xdac.xmkn.nsg13_lv_nmos[vdss])
let mps = 1000*(vxs - @n.xdac.xmps.nsg13_lv_pmos[vdss])
let mpc = 1000*(v(vdd) - vxs - 0.62 - @n.xdac.xmcp.nsg13_lv_pmos[vdss])
echo "sink_mirror_margin_mv = $&mns"
echo "sink_cascode_margin_mv = $&mnc"
echo "source_mirror_margin_mv = $&mps"
echo "source_cascode_margin_mv = $&mpc"
* --- pulse charge: Q = 1, CLK running; 8 whole clocks after 5
alter @vclk[pulse] = [ 0 1.5 10n 0.1n 0.1n 9.9n 78.125n ]
tran 0.2n 1.0375u
meas tran qp integ i(voutp) from=0.390625u to=1.015625u
meas tran qn integ i(voutn) from=0.390625u to=1.015625u
let qpf = qp/8*1e15
let qnf = -qn/8*1e15
echo "q_pulse_fc = $&qpf"
echo "q_pulse_outn_fc = $&qnf"
.endc
