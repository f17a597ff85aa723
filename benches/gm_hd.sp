* gm_hd: lavrin_gm alone, linearity, transfer, headroom and output conductance
* (lavrin architecture, section Benches and figures; design review R9, R21).
* Outputs held at 0.5 V (the v1 common mode) by voltage sources; headroom also at 0.45 and
* 0.6 V. Inputs = VCM +- vs through 1 kohm per side (the driver), vs = 0.1 V peak per side at
* -6 dBFS (0.2 V differential peak). Bias built as lavrin_bias: a 0.5 uA sink on a PMOS unit
* diode (VBP), a PMOS unit copy into an NMOS unit diode (VBN).
* Current sign: i(Voutp) > 0 is current pushed by the block into OUTP. The block is
* non-inverting: gin_us = d(i_outp - i_outn)/d(vinp - vinn) at zero input, > 0.
* Harmonics: 5 kHz tone, two periods at a 50 ns step (reltol 1e-7), the second period
* correlated with cos/sin of 1f..3f over exactly 4000 uniform points.
* Numerical floor: an ideal 51 kohm resistor from VCM + vs into a held node, run through the
* same transient and correlation, prints hd3_floor_dbc: -262.7 dBc at tt (signoff sim
* signoff/lavrin.toml gm_hd --corner tt), so the correlation resolves far below -100 dBc. It
* does not test the integration error of a nonlinear circuit; hd2_dbc (about -210 dBc) is the
* bench's own symmetry, since the two sides have no mismatch here.
* Common-mode output current at zero input: i_cm_na, i_cm_045_na, i_cm_060_na are the mean
* of i(Voutp) and i(Voutn) (half their sum) with the outputs at 0.5, 0.45 and 0.6 V;
* i_cm_sum_na is the sum at 0.5 V; i_off_na the differential offset current i(Voutp) -
* i(Voutn) at 0.5 V; i_ss_err_na (and _pct of I_B) its source/sink part, (I_src - I_sink) of
* side P less that of side N; x_diff_mv the boosters' trip-point difference XP - XN, the
* part that R_in turns into current (input offset voltage); x_045_v
* and x_060_v the hold point X at those output voltages; vbpl_v the sources' gate.
* DC transfer over +-FS (vs = +-0.2 V per side), written to gm_hd_dc.txt (vdiff, idiff) in
* the run folder for the loop model's polynomial.
Vdd VDD 0 {vdd}
Vddg VDDG 0 {vdd}
Ib VBP 0 0.5u
xbp0 VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xbp1 VBN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xbn0 VBN VBN 0 0 sg13_lv_nmos w=1u l=4u ng=1
Vs sig 0 DC 0 SIN(0 0.1 5k)
Binp INPS 0 V = v(VCM) + v(sig)
Binn INNS 0 V = v(VCM) - v(sig)
Rsp INPS INP 1k
Rsn INNS INN 1k
Voutp OUTP 0 0.5
Voutn OUTN 0 0.5
xgm INP INN OUTP OUTN VCM VBP VBN VDDG 0 lavrin_gm
* ideal linear reference for the numerical floor
Bref REFS 0 V = 0.3 + v(sig)
Rref REFS REFO 51k
Vref REFO 0 0.3
.option method=gear reltol=1e-7 abstol=1e-14 vntol=1e-9
.save i(voutp) i(voutn) i(vddg) v(vddg) i(vref) v(sig) v(vcm) v(xgm.xp) v(xgm.xn) v(xgm.vbpl)
.save @n.xgm.xmop.nsg13_lv_pmos[ids] @n.xgm.xmon.nsg13_lv_pmos[ids] @n.xgm.xmsp.nsg13_lv_nmos[ids] @n.xgm.xmsn.nsg13_lv_nmos[ids]
.save @n.xgm.xmcp.nsg13_lv_nmos[vds] @n.xgm.xmcp.nsg13_lv_nmos[vdss]
.save @n.xgm.xmcn.nsg13_lv_nmos[vds] @n.xgm.xmcn.nsg13_lv_nmos[vdss]
.save @n.xgm.xbpp.nsg13_lv_pmos[vds] @n.xgm.xbpp.nsg13_lv_pmos[vdss]
.save @n.xgm.xbpn.nsg13_lv_pmos[vds] @n.xgm.xbpn.nsg13_lv_pmos[vdss]
.save @n.xgm.xmsp.nsg13_lv_nmos[vds] @n.xgm.xmsp.nsg13_lv_nmos[vdss]
.save @n.xgm.xmsn.nsg13_lv_nmos[vds] @n.xgm.xmsn.nsg13_lv_nmos[vdss]
.save @n.xgm.xmop.nsg13_lv_pmos[vds] @n.xgm.xmop.nsg13_lv_pmos[vdss]
.save @n.xgm.xmon.nsg13_lv_pmos[vds] @n.xgm.xmon.nsg13_lv_pmos[vdss]
.control
set num_threads=1
* operating point at zero input
op
let iq = -1e6*i(vddg)
let vc = v(vcm)
let xv = v(xgm.xp)
let ib = 1e6*@n.xgm.xmsp.nsg13_lv_nmos[ids]
let icm = 0.5e9*(i(voutp) + i(voutn))
let icms = 1e9*(i(voutp) + i(voutn))
let ioff = 1e9*(i(voutp) - i(voutn))
let vbpl = v(xgm.vbpl)
let isp = @n.xgm.xmop.nsg13_lv_pmos[ids] - @n.xgm.xmsp.nsg13_lv_nmos[ids]
let isn = @n.xgm.xmon.nsg13_lv_pmos[ids] - @n.xgm.xmsn.nsg13_lv_nmos[ids]
let isse = 1e9*(isp - isn)
let isspct = 100*(isp - isn)/@n.xgm.xmsp.nsg13_lv_nmos[ids]
let xdif = 1000*(v(xgm.xp) - v(xgm.xn))
echo "i_gm_ua = $&iq"
echo "vcm_v = $&vc"
echo "x_v = $&xv"
echo "i_b_ua = $&ib"
echo "i_cm_na = $&icm"
echo "i_cm_sum_na = $&icms"
echo "i_off_na = $&ioff"
echo "vbpl_v = $&vbpl"
echo "i_ss_err_na = $&isse"
echo "i_ss_err_pct = $&isspct"
echo "x_diff_mv = $&xdif"
* headroom at both -6 dBFS peaks (vs = +-0.1 V): two-point sweeps, outputs at 0.5, 0.45, 0.6 V
set ibv = "$&ib"
alter voutp dc = 0.5
alter voutn dc = 0.5
dc vs -0.1 0.1 0.2
let xhi = max(vecmax(v(xgm.xp)), vecmax(v(xgm.xn)))
let xlo = min(vecmin(v(xgm.xp)), vecmin(v(xgm.xn)))
let xroom = 1000*(0.5 - 0.12 - xhi)
let xhim = 1000*xhi
let xlom = 1000*xlo
let mcm = 1000*min(vecmin(@n.xgm.xmcp.nsg13_lv_nmos[vds] - @n.xgm.xmcp.nsg13_lv_nmos[vdss]), vecmin(@n.xgm.xmcn.nsg13_lv_nmos[vds] - @n.xgm.xmcn.nsg13_lv_nmos[vdss]))
let bpm = 1000*min(vecmin(@n.xgm.xbpp.nsg13_lv_pmos[vds] - @n.xgm.xbpp.nsg13_lv_pmos[vdss]), vecmin(@n.xgm.xbpn.nsg13_lv_pmos[vds] - @n.xgm.xbpn.nsg13_lv_pmos[vdss]))
let skm = 1000*min(vecmin(@n.xgm.xmsp.nsg13_lv_nmos[vds] - @n.xgm.xmsp.nsg13_lv_nmos[vdss]), vecmin(@n.xgm.xmsn.nsg13_lv_nmos[vds] - @n.xgm.xmsn.nsg13_lv_nmos[vdss]))
let srm = 1000*min(vecmin(@n.xgm.xmop.nsg13_lv_pmos[vds] - @n.xgm.xmop.nsg13_lv_pmos[vdss]), vecmin(@n.xgm.xmon.nsg13_lv_pmos[vds] - @n.xgm.xmon.nsg13_lv_pmos[vdss]))
echo "x_peak_mv = $&xhim"
echo "x_room_mv = $&xroom"
echo "sink_v_mv = $&xlom"
echo "mc_margin_mv = $&mcm"
echo "bp_margin_mv = $&bpm"
echo "sink_margin_mv = $&skm"
echo "source_margin_mv = $&srm"
alter voutp dc = 0.45
alter voutn dc = 0.45
op
let icm = 0.5e9*(i(voutp) + i(voutn))
let xv = v(xgm.xp)
echo "i_cm_045_na = $&icm"
echo "x_045_v = $&xv"
dc vs -0.1 0.1 0.2
let xhi = max(vecmax(v(xgm.xp)), vecmax(v(xgm.xn)))
let xlo = min(vecmin(v(xgm.xp)), vecmin(v(xgm.xn)))
let xroom = 1000*(0.45 - 0.12 - xhi)
let xhim = 1000*xhi
let xlom = 1000*xlo
let mcm = 1000*min(vecmin(@n.xgm.xmcp.nsg13_lv_nmos[vds] - @n.xgm.xmcp.nsg13_lv_nmos[vdss]), vecmin(@n.xgm.xmcn.nsg13_lv_nmos[vds] - @n.xgm.xmcn.nsg13_lv_nmos[vdss]))
let bpm = 1000*min(vecmin(@n.xgm.xbpp.nsg13_lv_pmos[vds] - @n.xgm.xbpp.nsg13_lv_pmos[vdss]), vecmin(@n.xgm.xbpn.nsg13_lv_pmos[vds] - @n.xgm.xbpn.nsg13_lv_pmos[vdss]))
let skm = 1000*min(vecmin(@n.xgm.xmsp.nsg13_lv_nmos[vds] - @n.xgm.xmsp.nsg13_lv_nmos[vdss]), vecmin(@n.xgm.xmsn.nsg13_lv_nmos[vds] - @n.xgm.xmsn.nsg13_lv_nmos[vdss]))
let srm = 1000*min(vecmin(@n.xgm.xmop.nsg13_lv_pmos[vds] - @n.xgm.xmop.nsg13_lv_pmos[vdss]), vecmin(@n.xgm.xmon.nsg13_lv_pmos[vds] - @n.xgm.xmon.nsg13_lv_pmos[vdss]))
echo "x_peak_045_mv = $&xhim"
echo "x_room_045_mv = $&xroom"
echo "sink_v_045_mv = $&xlom"
echo "mc_margin_045_mv = $&mcm"
echo "bp_margin_045_mv = $&bpm"
echo "sink_margin_045_mv = $&skm"
echo "source_margin_045_mv = $&srm"
alter voutp dc = 0.6
alter voutn dc = 0.6
op
let icm = 0.5e9*(i(voutp) + i(voutn))
let xv = v(xgm.xp)
echo "i_cm_060_na = $&icm"
echo "x_060_v = $&xv"
dc vs -0.1 0.1 0.2
let xhi = max(vecmax(v(xgm.xp)), vecmax(v(xgm.xn)))
let xlo = min(vecmin(v(xgm.xp)), vecmin(v(xgm.xn)))
let xroom = 1000*(0.6 - 0.12 - xhi)
let xhim = 1000*xhi
let xlom = 1000*xlo
let mcm = 1000*min(vecmin(@n.xgm.xmcp.nsg13_lv_nmos[vds] - @n.xgm.xmcp.nsg13_lv_nmos[vdss]), vecmin(@n.xgm.xmcn.nsg13_lv_nmos[vds] - @n.xgm.xmcn.nsg13_lv_nmos[vdss]))
let bpm = 1000*min(vecmin(@n.xgm.xbpp.nsg13_lv_pmos[vds] - @n.xgm.xbpp.nsg13_lv_pmos[vdss]), vecmin(@n.xgm.xbpn.nsg13_lv_pmos[vds] - @n.xgm.xbpn.nsg13_lv_pmos[vdss]))
let skm = 1000*min(vecmin(@n.xgm.xmsp.nsg13_lv_nmos[vds] - @n.xgm.xmsp.nsg13_lv_nmos[vdss]), vecmin(@n.xgm.xmsn.nsg13_lv_nmos[vds] - @n.xgm.xmsn.nsg13_lv_nmos[vdss]))
let srm = 1000*min(vecmin(@n.xgm.xmop.nsg13_lv_pmos[vds] - @n.xgm.xmop.nsg13_lv_pmos[vdss]), vecmin(@n.xgm.xmon.nsg13_lv_pmos[vds] - @n.xgm.xmon.nsg13_lv_pmos[vdss]))
echo "x_peak_060_mv = $&xhim"
echo "x_room_060_mv = $&xroom"
echo "sink_v_060_mv = $&xlom"
echo "mc_margin_060_mv = $&mcm"
echo "bp_margin_060_mv = $&bpm"
echo "sink_margin_060_mv = $&skm"
echo "source_margin_060_mv = $&srm"
let srcv = 1000*(v(vddg)[0] - 0.6)
echo "source_v_060_mv = $&srcv"
alter voutp dc = 0.5
alter voutn dc = 0.5
* DC transfer: vs over +-0.2 V per side (+-0.4 V differential, FS)
dc vs -0.2 0.2 0.005
let vdiff = 2*v(sig)
let idiff = i(voutp) - i(voutn)
wrdata gm_hd_dc.txt vdiff idiff
let g = deriv(idiff)/2
let gin = 1e6*g[40]
let gp1 = 1e6*g[50]
let gm1 = 1e6*g[30]
let gp2 = 1e6*g[60]
let gm2 = 1e6*g[20]
let ip4 = 1e6*idiff[80]
let im4 = 1e6*idiff[0]
let ifs = 1e6*(i(voutp)[80] - i(voutp)[40])
let ibr = $ibv/ifs
echo "gin_us = $&gin"
echo "gin_p01_us = $&gp1"
echo "gin_m01_us = $&gm1"
echo "gin_p02_us = $&gp2"
echo "gin_m02_us = $&gm2"
echo "i_p04_ua = $&ip4"
echo "i_m04_ua = $&im4"
echo "i_fs_side_ua = $&ifs"
echo "ib_fs_ratio = $&ibr"
* output conductance per side at zero input: small-signal admittance of each held output
alter vs dc = 0
alter voutp acmag = 1
ac lin 1 1 1
let gop = -1e9*real(i(voutp))
echo "gout_p_ns = $&gop"
alter voutp acmag = 0
alter voutn acmag = 1
ac lin 1 1 1
let gon = -1e9*real(i(voutn))
alter voutn acmag = 0
echo "gout_n_ns = $&gon"
* -6 dBFS tone: two periods, the second correlated
tran 50n 400u 0 50n
linearize
let y = i(voutp) - i(voutn)
let yr = i(vref)
let ys = y[4000,7999]
let yrs = yr[4000,7999]
let ts = time[4000,7999]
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
let r1 = sqrt(mean(yrs*cos(w))^2 + mean(yrs*sin(w))^2)
let r2 = sqrt(mean(yrs*cos(2*w))^2 + mean(yrs*sin(2*w))^2)
let r3 = sqrt(mean(yrs*cos(3*w))^2 + mean(yrs*sin(3*w))^2)
let fl2 = 20*log10(r2/r1)
let fl3 = 20*log10(r3/r1)
let i1pk = 2e6*h1
echo "hd2_dbc = $&hd2"
echo "hd3_dbc = $&hd3"
echo "hd2_floor_dbc = $&fl2"
echo "hd3_floor_dbc = $&fl3"
echo "i_diff_fund_ua_pk = $&i1pk"
.endc
.end
