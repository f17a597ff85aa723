* gain_loop (design review R15): loop gain of one side's TIA feedback loop of lavrin_gain,
* Tian / Middlebrook double injection (exact for a bilateral break), at the operating point,
* loaded by lavrin_latch with CLK held high (decision phase: input pair conducting).
* The loop (inverter SP -> GN, rppd Rf GN -> SP) is internal to the cell, so the deck holds
* gain_loop_cut: lavrin_gain with the SP side's Rf lifted from GN onto pin YB. The probe sits
* between GN (return side: inverter output, wire load, latch input) and YB (forward side: Rf).
* The cut copy must track spice/lavrin_gain.spice: the deck instantiates the cell itself too
* and prints no figure unless both agree (DC v(gn) within 0.5 mV, closed-loop transimpedance
* v(gn)/i(sp) within 1 % at 1 MHz and at the unity-gain frequency).
* Run 1: voltage injection Vi = 1 (GN - YB), Tv = -v(gn)/v(yb).
* Run 2: current injection Ii = 1 into GN, Ti = (1 - i(vi))/i(vi) (i(vi): from GN into Rf).
* T = (Tv Ti - 1)/(Tv + Ti + 2); phase_margin_deg = 180 + phase(T) at |T| = 1 (phase
* unwrapped from 0 at low frequency); ugf_mhz = that frequency; t_dc_db = |T| at 1 kHz.
Vdd VDD 0 {vdd}
Ibias VBP 0 0.5u
xdbp VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
Vclk CLK 0 {vdd}
* cut copy under test
xcut SP SN GP GN YB VBP VDD 0 gain_loop_cut
Vi GN YB dc 0 ac 1
Ii 0 GN dc 0 ac 0
xlatch GP GN CLK Q QB VDD 0 lavrin_latch
cq Q 0 20f
cqb QB 0 20f
* the cell itself, closed loop, same load, ac current into its summing node
xref RSP RSN RGP RGN VBP VDD 0 lavrin_gain
xlref RGP RGN CLK RQ RQB VDD 0 lavrin_latch
crq RQ 0 20f
crqb RQB 0 20f
Isp 0 RSP dc 0 ac 0
* closed-loop copy for the comparison: cut copy with YB tied to GN through a 0 V source
xcc CSP CSN CGP CGN CYB VBP VDD 0 gain_loop_cut
Vcc CGN CYB dc 0
xlcc CGP CGN CLK CQ CQB VDD 0 lavrin_latch
ccq CQ 0 20f
ccqb CQB 0 20f
Icsp 0 CSP dc 0 ac 0

.subckt gain_loop_cut SP SN GP GN YB VBP VDD VSS
* spice/lavrin_gain.spice, line for line, with xrfp's GN terminal on YB
xmr RAIL VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1 m=3
xcr RAIL VSS cap_cmim w=30u l=30u
xnp GN SP VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpp GN SP RAIL RAIL sg13_lv_pmos w=4u l=0.13u ng=1
xrfp SP YB VSS rppd w=0.5u l=300u b=0
xnn GP SN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
xpn GP SN RAIL RAIL sg13_lv_pmos w=4u l=0.13u ng=1
xrfn SN GP VSS rppd w=0.5u l=300u b=0
cwire_sp SP VSS 5f
cwire_sn SN VSS 5f
cwire_gp GP VSS 5f
cwire_gn GN VSS 5f
.ends gain_loop_cut

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let dvdc = 1000*abs(v(rgn) - v(gn))
let dvcc = 1000*abs(v(rgn) - v(cgn))
echo "replica_dc_mv = $&dvdc"
let vgn = v(gn)
echo "vgn_v = $&vgn"
* run 1: voltage injection
ac dec 50 1k 10g
let tv = -v(gn)/v(yb)
* run 2: current injection; the two closed-loop copies get 1 A into their summing nodes
alter @vi[acmag] = 0
alter @ii[acmag] = 1
alter @isp[acmag] = 1
alter @icsp[acmag] = 1
ac dec 50 1k 10g
let iv = i(vi)
let ti = (1 - iv)/iv
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = db(t)
let tph = 180/pi*cph(t)
let zref = mag(v(rgn))
let zcc = mag(v(cgn))
let zerr = 100*abs(zref - zcc)/zref
meas ac ugf when tmag=0 fall=1
meas ac phu find tph when tmag=0 fall=1
meas ac tdc find tmag at=1k
meas ac e1 find zerr at=1meg
meas ac e2 find zerr when tmag=0 fall=1
let pm = 180 + phu
let ugf_mhz = ugf/1e6
echo "replica_z_err_1meg_pct = $&e1"
echo "replica_z_err_ugf_pct = $&e2"
if op1.dvdc < 0.5
if op1.dvcc < 0.5
if e1 < 1
if e2 < 1
echo "phase_margin_deg = $&pm"
echo "ugf_mhz = $&ugf_mhz"
echo "t_dc_db = $&tdc"
end
end
end
end
.endc
