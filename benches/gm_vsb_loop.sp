* gm_vsb_loop: loop gain of lavrin_gm's VSB loop, the flipped voltage follower that holds the
* boosters' shared source node VSB (lavrin architecture, section Blocks, "Hold point (R21)";
* design review R15: each feedback amplifier's stability shown).
* The loop: VSB -> follower NMOS xf1 (gate SVR, source VSB) -> its drain SVE -> gate SVG of
* the sink NMOS xf2 -> VSB. Broken at the cell's 0 V source vbks (SVE -> SVG) with the Tian
* probe of benches/gm_loop.sp: run 1 drives the series voltage (acmag of v.xgm.vbks = 1),
* run 2 injects 1 A into SVE (the driving side); with v = v(xgm.sve) and i = i(v.xgm.vbks) of
* each run, T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), T > 0 at DC for negative feedback
* (the formula checked on an ideal two-pole loop of DC gain 100: 52.5 deg against 51.8
* computed). The source is 0 V at DC, so every run keeps the cell's operating point.
* Loaded as in the modulator and as benches/gm_loop.sp: outputs held at 0.5 V, inputs from
* VCM +- vs through the 1 kohm driver per side, R_in with its body capacitance, VBP/VBN from
* bias unit diodes. The boosters' currents reach VSB, and they follow the input, so the loop
* is read at the DC differential inputs 0 and +-0.2 V (vs = 0, +-0.1 V: the -6 dBFS peaks)
* and, printed only, +-0.4 V (vs = +-0.2 V, full scale).
* Figures per input (suffix 0, p02, m02, p04, m04): pm_*_deg (180 + phase of T at |T| = 1),
* ugf_*_khz (that frequency), t_dc_* (|T| at 10 Hz). phase_margin_deg: the least of 0 and
* +-0.2 V; pm_fs_deg: the least of +-0.4 V; ugf_max_khz, t_dc_min over 0 and +-0.2 V.
* A missing unity-gain crossing (|T| < 1 at 10 Hz) leaves its measure undefined and voids
* the run.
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
Ivsb 0 xgm.sve DC 0 AC 0
.option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9
.control
set num_threads=1
foreach vsv 0 0.1 -0.1 0.2 -0.2
  if $vsv = 0
    set tag = 0
  end
  if $vsv = 0.1
    set tag = p02
  end
  if $vsv = -0.1
    set tag = m02
  end
  if $vsv = 0.2
    set tag = p04
  end
  if $vsv = -0.2
    set tag = m04
  end
  alter vs dc = $vsv
  alter v.xgm.vbks acmag = 1
  alter ivsb acmag = 0
  ac dec 20 10 1g
  set pv = $curplot
  let v1 = v(xgm.sve)
  let i1 = i(v.xgm.vbks)
  alter v.xgm.vbks acmag = 0
  alter ivsb acmag = 1
  ac dec 20 10 1g
  let v1 = {$pv}.v1
  let i1 = {$pv}.i1
  let v2 = v(xgm.sve)
  let i2 = i(v.xgm.vbks)
  let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let tm = mag(t)
  let tp = 180/pi*cph(t)
  let tdc = tm[0]
  meas ac ugf when tm=1 fall=1
  meas ac ph find tp at=ugf
  let pm = 180 + ph
  let fu = 1e-3*ugf
  echo "pm_{$tag}_deg = $&pm"
  echo "ugf_{$tag}_khz = $&fu"
  echo "t_dc_{$tag} = $&tdc"
  set pm_{$tag} = "$&pm"
  set fu_{$tag} = "$&fu"
  set tdc_{$tag} = "$&tdc"
  alter ivsb acmag = 0
end
let pmw = min(min($pm_0, $pm_p02), $pm_m02)
let pmf = min($pm_p04, $pm_m04)
let fmax = max(max($fu_0, $fu_p02), $fu_m02)
let tmin = min(min($tdc_0, $tdc_p02), $tdc_m02)
echo "phase_margin_deg = $&pmw"
echo "pm_fs_deg = $&pmf"
echo "ugf_max_khz = $&fmax"
echo "t_dc_min = $&tmin"
.endc
.end
