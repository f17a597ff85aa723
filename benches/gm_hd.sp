* gm_hd (R2): lavrin_gm alone. Outputs held by voltage sources at 0.5 V (the v1 common mode,
* not VCM). Inputs = VCM +- vs, vs = 0.1 V peak per side (-6 dBFS, 0.2 V differential peak)
* at 5 kHz. Transient over two periods, the second one analysed: DFT of the differential
* output current i(OUTP) - i(OUTN) (currents in the holding sources), harmonics 1..3 by
* correlation over exactly one period of uniformly resampled points.
* DC: vs swept over +-0.2 V per side; gin_us = -d i(OUTP)/d v(INP) at 0 (positive = inverting,
* as specified); i_gm_ua = the block's supply current (its own VDD source) at zero input.
Vdd VDD 0 {vdd}
Vddg VDDG 0 {vdd}
* bias: PMOS unit diode (w=1u l=4u) to VDD fed by a 0.5 uA sink makes VBP
Ib VBP 0 0.5u
xbp0 VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
Vs sig 0 DC 0 SIN(0 0.1 5k)
Binp INP 0 V = v(VCM) + v(sig)
Binn INN 0 V = v(VCM) - v(sig)
Voutp OUTP 0 0.5
Voutn OUTN 0 0.5
xgm INP INN OUTP OUTN VCM VBP VDDG 0 lavrin_gm
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9
.save i(voutp) i(voutn) i(vddg) v(vcm) v(sig) v(xgm.rail)
.control
set num_threads=1
* --- DC transfer
dc vs -0.2 0.2 0.005
let ip = i(voutp)
let gp = deriv(ip)
let g0 = -1e6*gp[40]
let gm2 = -1e6*gp[20]
let gp2 = -1e6*gp[60]
echo "gin_us = $&g0"
echo "gin_m0p1_us = $&gm2"
echo "gin_p0p1_us = $&gp2"
let iq = -1e6*i(vddg)[40]
let vc = v(vcm)[40]
echo "i_gm_ua = $&iq"
echo "vcm_v = $&vc"
* output conductance per side at zero input
alter vs dc = 0
dc voutp 0.45 0.55 0.01
let go = -1e6*(i(voutp)[10] - i(voutp)[0])/0.1
let vr = v(xgm.rail)[5]
echo "v_rail_v = $&vr"
echo "gout_us = $&go"
* --- transient, 5 kHz, 2 periods, second analysed
tran 20n 400u 0 20n
linearize
let y = i(voutp) - i(voutn)
let n = length(y)
let i0 = n/2
let i1 = n - 2
let ys = y[i0,i1]
let ts = time[i0,i1]
let w = 2*pi*5e3*ts
let a1 = mean(ys*cos(w))
let b1 = mean(ys*sin(w))
let a2 = mean(ys*cos(2*w))
let b2 = mean(ys*sin(2*w))
let a3 = mean(ys*cos(3*w))
let b3 = mean(ys*sin(3*w))
let h1 = sqrt(a1*a1 + b1*b1)
let hd2 = 20*log10(sqrt(a2*a2 + b2*b2)/h1)
let hd3 = 20*log10(sqrt(a3*a3 + b3*b3)/h1)
let i1pk = 2e6*h1
echo "hd2_dbc = $&hd2"
echo "hd3_dbc = $&hd3"
echo "i_diff_fund_ua_pk = $&i1pk"
.endc
