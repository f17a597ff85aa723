* dac_iso (design review R6, R4, R17): lavrin_dac alone, fed by lavrin_bias (IBIAS sunk 0.5 uA).
* Figures:
*   g_pn_d1_ns, g_pn_d0_ns, g_pn_rz_ns: conductance between OUTP and OUTN (nS) with CLK held low
*     and Q = 1 / Q = 0, and with CLK held high (RZ): OUTN held at 0.49 V, OUTP swept
*     0.49..0.51 V, g = d i(OUTN source) / d v(OUTP) over the 20 mV.
*   i_snk_ua, i_src_ua, i_mismatch_pct: sink and source currents at D = 1 (OUTP = OUTN = 0.5 V)
*     and 100 (i_src - i_snk) / i_snk (their difference is a common-mode error current into v1).
*   gout_p_ns, gout_n_ns: output conductance of OUTP (sink) and OUTN (source) at D = 1
*     (static, CLK low), -d i / d v from 0.50 to 0.52 V.
*   i_diff_na: i_src - i_snk in nA (the common-mode current into node 1; with i_mismatch_pct,
*     the figure of the source/sink matching under mismatch samples).
*   sink_mirror_margin_mv, sink_cascode_margin_mv, source_mirror_margin_mv,
*     source_cascode_margin_mv: Vds - vdss (the model's saturation voltage) of each device at
*     (the sink mirror is a stack of two devices: its top device's own Vds, XN - XNM, and vdss)
*     D = 1 with VDD = 1.08 V, the sink's output (OUTP) at the lowest v1 0.43 V and the source's
*     (OUTN) at the highest 0.62 V (lavrin architecture, section Node-1 headroom (R4));
*     margin_min_mv = the least of the four.
*   q_d1_outp_fc, q_d1_outn_fc, q_d0_outp_fc, q_d0_outn_fc: charge into each node per clock
*     (fC) with CLK running (12.8 MHz, 10 ns high), averaged over 8 clocks, OUTP and
*     OUTN held at 0.5 V; q_d1_fc, q_d0_fc = (q_outp - q_outn)/2: the charge per clock seen by
*     x1 = v1p - v1n per node (Q- for D = 1, negative; Q+ for D = 0, positive).
*   vcn_clocked_shift_mv, vcp_clocked_shift_mv: mean VCN / VCP with CLK running less their
*     static values (the cascode gate charge passes through R_t): the margins move by as much.
*   t_start_us: start-up from a VDD ramp 0 -> vdd in 1 us (CLK low, D = 1, outputs held at
*     0.5 V): time at which the lesser of sink and source current first reaches 90 % of its
*     DC value; i_start_3us_ua: that lesser current at 3 us.
* DC analyses use the DC values; the transient ramps VDD from 0 and starts CLK at 6 us.
Vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
Ib IBIAS 0 0.5u
xbias IBIAS VBP VBN VDD 0 lavrin_bias
Vq Q 0 dc {vdd} pwl(0 {vdd} 8.1104u {vdd} 8.1105u 0)
Eqb QB 0 VDD Q 1
Vclk CLK 0 dc {vdd} pulse(0 {vdd} 6u 0.1n 0.1n 9.9n 78.125n)
Voutp OUTP 0 0.5
Voutn OUTN 0 0.5
xdac Q QB CLK OUTP OUTN VBP VBN VDD 0 lavrin_dac
* RZ state held for the DC analyses: 1 kohm from the toggle output A to VDD (RZ to OUTP; a
* sweep otherwise may restart in the other state), lifted to 1e15 ohm before the transient
Rfa xdac.a FA 1k
Vfa FA 0 {vdd}
.option method=gear reltol=1e-6 abstol=1e-15
* the isolation slopes resolve pA: reltol 1e-6 for the operating points, 1e-5 for the rest
.control
set num_threads=1
* Each isolation slope is a dc sweep started from an operating point of its own first point
* (gmin and source stepping there); two separate operating points scatter by +-0.2 nS.
* CLK high first (RZ: source and sink both on one node), from its own operating point
alter voutn dc = 0.49
alter voutp dc = 0.49
op
let vdd0 = v(vdd)
set vddv = "$&vdd0"
dc voutp 0.49 0.51 0.001
let g = 1e9*(i(voutn)[20] - i(voutn)[0]) / 0.02
echo "g_pn_rz_ns = $&g"
* static currents at D = 1, outputs at 0.5 V
alter vclk dc = 0
alter voutp dc = 0.5
alter voutn dc = 0.5
op
let isnk = -1e6*i(voutp)
let isrc = 1e6*i(voutn)
let mis = 100*(isrc - isnk)/isnk
echo "i_snk_ua = $&isnk"
echo "i_src_ua = $&isrc"
echo "i_mismatch_pct = $&mis"
let idiff = 1000*(isrc - isnk)
echo "i_diff_na = $&idiff"
set isnkv = "$&isnk"
set isrcv = "$&isrc"
let vcn0 = v(xdac.xn1)
let vcp0 = v(xdac.xp1)
set vcn0v = "$&vcn0"
set vcp0v = "$&vcp0"
let ia = i(voutp)
set iav = "$&ia"
let ia = i(voutn)
set ibv = "$&ia"
* output conductance per side, D = 1 (each side moved alone by +20 mV)
alter voutp dc = 0.52
op
let gp = -1e9*(i(voutp) - $iav) / 0.02
echo "gout_p_ns = $&gp"
alter voutp dc = 0.5
alter voutn dc = 0.52
op
let gn = -1e9*(i(voutn) - $ibv) / 0.02
echo "gout_n_ns = $&gn"
* conductance between OUTP and OUTN: Q = 1, CLK low
alter voutn dc = 0.49
alter voutp dc = 0.49
op
dc voutp 0.49 0.51 0.001
let g = 1e9*(i(voutn)[20] - i(voutn)[0]) / 0.02
echo "g_pn_d1_ns = $&g"
* Q = 0, CLK low
alter vq dc = 0
alter voutp dc = 0.49
op
dc voutp 0.49 0.51 0.001
let g = 1e9*(i(voutn)[20] - i(voutn)[0]) / 0.02
echo "g_pn_d0_ns = $&g"
option reltol=1e-5 abstol=1e-15
* headroom at D = 1, VDD = 1.08 V: sink on OUTP at 0.43 V, source on OUTN at 0.62 V
option reltol=1e-5 abstol=1e-15
alter vclk dc = 0
alter vq dc = 1.08
alter vdd dc = 1.08
alter voutp dc = 0.43
alter voutn dc = 0.62
op
let mns = 1000*(v(xdac.xn) - v(xdac.xnm) - @n.xdac.xmns.nsg13_lv_nmos[vdss])
let mnc = 1000*(0.43 - v(xdac.xn) - @n.xdac.xmkp.nsg13_lv_nmos[vdss])
let mps = 1000*(v(vdd) - v(xdac.xs) - @n.xdac.xmps.nsg13_lv_pmos[vdss])
let mpc = 1000*(v(xdac.xs) - 0.62 - @n.xdac.xmcn.nsg13_lv_pmos[vdss])
let mmin = mns
if mnc < mmin
let mmin = mnc
end
if mps < mmin
let mmin = mps
end
if mpc < mmin
let mmin = mpc
end
echo "sink_mirror_margin_mv = $&mns"
echo "sink_cascode_margin_mv = $&mnc"
echo "source_mirror_margin_mv = $&mps"
echo "source_cascode_margin_mv = $&mpc"
echo "margin_min_mv = $&mmin"
* transient: start-up from the VDD ramp, then Q+ / Q- with CLK running from 6 us
* (D = 1 until just after the CLK rise at 8.109 us, then D = 0; each charge over 8 clocks
* from the 13th and the 33rd clock)
alter vdd dc = $vddv
alter vq dc = $vddv
alter vclk dc = 0
alter rfa = 1e15
alter voutp dc = 0.5
alter voutn dc = 0.5
save i(voutp) i(voutn) v(xdac.xn1) v(xdac.xp1)
tran 0.5n 9.2u
let isn = -i(voutp)
let isr = i(voutn)
let ilo = (isn + isr - abs(isn - isr))/2
let itgt = 0.9e-6*$isnkv
if $isrcv < $isnkv
let itgt = 0.9e-6*$isrcv
end
meas tran tst when ilo=itgt rise=1
meas tran i3 find ilo at=3u
meas tran qd1p integ i(voutp) from=7.015625u to=7.640625u
meas tran qd1n integ i(voutn) from=7.015625u to=7.640625u
meas tran qd0p integ i(voutp) from=8.5u to=9.125u
meas tran qd0n integ i(voutn) from=8.5u to=9.125u
let t_start_us = tst*1e6
let i_start_3us_ua = i3*1e6
echo "t_start_us = $&t_start_us"
echo "i_start_3us_ua = $&i_start_3us_ua"
* cascode gate charge moves VCN / VCP with CLK running (D = 0 window against the D = 1 op)
meas tran vcna avg v(xdac.xn1) from=8.5u to=9.125u
meas tran vcpa avg v(xdac.xp1) from=8.5u to=9.125u
let dvcn = 1000*(vcna - $vcn0v)
let dvcp = 1000*(vcpa - $vcp0v)
echo "vcn_clocked_shift_mv = $&dvcn"
echo "vcp_clocked_shift_mv = $&dvcp"
* charge into the node from the DAC = integral of the current into the holding source's + terminal
let q1p = qd1p/8*1e15
let q1n = qd1n/8*1e15
let q0p = qd0p/8*1e15
let q0n = qd0n/8*1e15
let q1 = (q1p - q1n)/2
let q0 = (q0p - q0n)/2
echo "q_d1_outp_fc = $&q1p"
echo "q_d1_outn_fc = $&q1n"
echo "q_d0_outp_fc = $&q0p"
echo "q_d0_outn_fc = $&q0n"
echo "q_d1_fc = $&q1"
echo "q_d0_fc = $&q0"
.endc
