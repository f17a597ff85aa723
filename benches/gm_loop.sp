* gm_loop: loop gain of lavrin_gm's booster loop (X -> booster -> MC gate -> X), side P
* (lavrin architecture, section Benches and figures; design review R15, R20).
* Tian probe at the cell's 0 V break source vbkp (booster output GPB -> MC gate GP): run 1
* drives the series voltage (acmag of v.xgm.vbkp = 1), run 2 injects 1 A into GPB; with v =
* v(xgm.gpb) and i = i(v.xgm.vbkp) of each run, T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)),
* T > 0 at DC for negative feedback (checked on an ideal one-pole loop of gain 100).
* Loaded as in the modulator: outputs held at 0.5 V, inputs from VCM +- vs through the 1 kohm
* driver, R_in with its body capacitance (kit rppd model). DC differential inputs 0, +-0.2 V
* (vs = +-0.1 V, the -6 dBFS peaks) give phase_margin_deg (worst of the three); +-0.4 V
* (vs = +-0.2 V, full scale) gives pm_fs_deg. Side P carries I_B - i_in at vs > 0 and
* I_B + i_in at vs < 0, so both signs cover both sides.
* The loop that holds the booster source node VSB (a flipped voltage follower: follower NMOS
* source on VSB, its drain SVE driving the gate SVG of the NMOS that sinks VSB's current) is broken
* at the cell's vbks (SVE -> SVG) with the same probe at vs = 0: vsb_t_dc (loop gain at 10 Hz) and,
* where it exceeds 1, vsb_pm_deg = 180 - |phase| at its unity-gain crossing, vsb_ugf_khz.
* A missing unity-gain crossing leaves its measure undefined and voids the run.
Vdd VDD 0 {vdd}
Vddg VDDG 0 {vdd}
Ib VBP 0 0.5u
xbp0 VBP VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xbp1 VBN VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
xbn0 VBN VBN 0 0 sg13_lv_nmos w=1u l=4u ng=1
Vs sig 0 DC 0
Binp INPS 0 V = v(VCM) + v(sig)
Binn INNS 0 V = v(VCM) - v(sig)
Rsp INPS INP 1k
Rsn INNS INN 1k
Voutp OUTP 0 0.5
Voutn OUTN 0 0.5
xgm INP INN OUTP OUTN VCM VBP VBN VDDG 0 lavrin_gm
Ii 0 xgm.gpb DC 0 AC 0
Ivsb 0 xgm.sve DC 0 AC 0
.option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
set num_threads=1
* vs = 0 V per side
alter vs dc = 0
alter v.xgm.vbkp acmag = 1
alter ii acmag = 0
ac dec 20 10 1g
alter v.xgm.vbkp acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
let v1 = ac1.v(xgm.gpb)
let i1 = ac1.i(v.xgm.vbkp)
let v2 = v(xgm.gpb)
let i2 = i(v.xgm.vbkp)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tm = mag(t)
let tp = 180/pi*cph(t)
let tdc = tm[0]
meas ac ugf_0 when tm=1 fall=1
meas ac ph_0 find tp at=ugf_0
let pm = 180 + ph_0
let fu = 1e-6*ugf_0
set pm_0 = "$&pm"
echo "pm_0_deg = $&pm"
echo "ugf_0_mhz = $&fu"
echo "t_dc_0 = $&tdc"
* vs = 0.1 V per side
alter vs dc = 0.1
alter v.xgm.vbkp acmag = 1
alter ii acmag = 0
ac dec 20 10 1g
alter v.xgm.vbkp acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
let v1 = ac3.v(xgm.gpb)
let i1 = ac3.i(v.xgm.vbkp)
let v2 = v(xgm.gpb)
let i2 = i(v.xgm.vbkp)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tm = mag(t)
let tp = 180/pi*cph(t)
let tdc = tm[0]
meas ac ugf_p02 when tm=1 fall=1
meas ac ph_p02 find tp at=ugf_p02
let pm = 180 + ph_p02
let fu = 1e-6*ugf_p02
set pm_p02 = "$&pm"
echo "pm_p02_deg = $&pm"
echo "ugf_p02_mhz = $&fu"
echo "t_dc_p02 = $&tdc"
* vs = -0.1 V per side
alter vs dc = -0.1
alter v.xgm.vbkp acmag = 1
alter ii acmag = 0
ac dec 20 10 1g
alter v.xgm.vbkp acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
let v1 = ac5.v(xgm.gpb)
let i1 = ac5.i(v.xgm.vbkp)
let v2 = v(xgm.gpb)
let i2 = i(v.xgm.vbkp)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tm = mag(t)
let tp = 180/pi*cph(t)
let tdc = tm[0]
meas ac ugf_m02 when tm=1 fall=1
meas ac ph_m02 find tp at=ugf_m02
let pm = 180 + ph_m02
let fu = 1e-6*ugf_m02
set pm_m02 = "$&pm"
echo "pm_m02_deg = $&pm"
echo "ugf_m02_mhz = $&fu"
echo "t_dc_m02 = $&tdc"
* vs = 0.2 V per side
alter vs dc = 0.2
alter v.xgm.vbkp acmag = 1
alter ii acmag = 0
ac dec 20 10 1g
alter v.xgm.vbkp acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
let v1 = ac7.v(xgm.gpb)
let i1 = ac7.i(v.xgm.vbkp)
let v2 = v(xgm.gpb)
let i2 = i(v.xgm.vbkp)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tm = mag(t)
let tp = 180/pi*cph(t)
let tdc = tm[0]
meas ac ugf_p04 when tm=1 fall=1
meas ac ph_p04 find tp at=ugf_p04
let pm = 180 + ph_p04
let fu = 1e-6*ugf_p04
set pm_p04 = "$&pm"
echo "pm_p04_deg = $&pm"
echo "ugf_p04_mhz = $&fu"
echo "t_dc_p04 = $&tdc"
* vs = -0.2 V per side
alter vs dc = -0.2
alter v.xgm.vbkp acmag = 1
alter ii acmag = 0
ac dec 20 10 1g
alter v.xgm.vbkp acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
let v1 = ac9.v(xgm.gpb)
let i1 = ac9.i(v.xgm.vbkp)
let v2 = v(xgm.gpb)
let i2 = i(v.xgm.vbkp)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tm = mag(t)
let tp = 180/pi*cph(t)
let tdc = tm[0]
meas ac ugf_m04 when tm=1 fall=1
meas ac ph_m04 find tp at=ugf_m04
let pm = 180 + ph_m04
let fu = 1e-6*ugf_m04
set pm_m04 = "$&pm"
echo "pm_m04_deg = $&pm"
echo "ugf_m04_mhz = $&fu"
echo "t_dc_m04 = $&tdc"
alter ii acmag = 0
alter vs dc = 0
* VSB follower loop (VSB -> follower NMOS drain SVE -> sink NMOS gate SVG -> VSB), vs = 0:
* Tian probe at the cell's 0 V break source vbks (SVE -> SVG)
alter v.xgm.vbks acmag = 1
alter ivsb acmag = 0
ac dec 20 10 1g
alter v.xgm.vbks acmag = 0
alter ivsb acmag = 1
ac dec 20 10 1g
let v1 = ac11.v(xgm.sve)
let i1 = ac11.i(v.xgm.vbks)
let v2 = v(xgm.sve)
let i2 = i(v.xgm.vbks)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tm = mag(t)
let tp = 180/pi*cph(t)
let tdc = tm[0]
echo "vsb_t_dc = $&tdc"
if tdc > 1
meas ac ugf_vsb when tm=1 fall=1
meas ac ph_vsb find tp at=ugf_vsb
let pm = 180 - abs(ph_vsb)
let fu = 1e-3*ugf_vsb
echo "vsb_pm_deg = $&pm"
echo "vsb_ugf_khz = $&fu"
end
alter ivsb acmag = 0
let pmw = min(min($pm_0, $pm_p02), $pm_m02)
let pmf = min($pm_p04, $pm_m04)
echo "phase_margin_deg = $&pmw"
echo "pm_fs_deg = $&pmf"
.endc
.end
