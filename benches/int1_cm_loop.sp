* int1_cm_loop: loop gain of int1's common-mode replica loop on SN1 (lavrin architecture,
* section Blocks, "Integrators"; design review R15: each feedback amplifier's stability shown).
* The loop: the replica unit (gate REF1, PMOS on RAIL1, NMOS source on SN1) drives FB1, the
* gate of the SN1 sink; SN1 moves the replica's source and, through the A units, v1's common
* mode and with it RAIL1, the replica PMOS's source. Every path of the loop passes the sink's
* gate, so the loop is broken there: benches/int1_cm_cut.sh copies the lavrin_int1 of this
* run's cells (the drawn block, extracted; the schematic under --schematic) with the sink's
* gate on FB1_CUT and a 0 V source vbkc from FB1 to FB1_CUT, and writes a second circuit of
* the same blocks, corner and seed around that copy, which the deck sources. The Tian probe
* of benches/gm_loop.sp: run 1 drives vbkc's series voltage (acmag 1), run 2 injects 1 A
* into FB1 (the driving side); with v = v(xint1.fb1) and i = i(v.xint1.vbkc) of each run,
* T = -1/(1 - 1/(2 (i1 v2 - v1 i2) + v1 + i2)), T > 0 at DC for negative feedback (the
* formula checked on an ideal two-pole loop of DC gain 100: 52.5 deg against 51.8 computed).
* vbkc is 0 V at DC, so the cut circuit keeps the operating point.
* Loaded as in the modulator: the blocks of benches/gnet_blocks.inc (bias, transconductor
* with its inputs at VCM, int1, int2; the gain stage's summing nodes held at 0.44 V) and the
* DAC held by its own logic in each of its four states as in benches/gnet.sp (D = 1, D = 0,
* RZ to p, RZ to n: its outputs load v1 in each), benches/int1_cm_loop.inc. x1 is held at
* 0 and +-40 mV (the swing of R5) and x2 at 0 by floating sources, as the modulator's loop
* holds them in band. With both differential modes left free in .ac instead (a 1 GH choke
* in series with each holding source), the crossover and the margin read the same (46.0
* against 46.5 deg at tt, x1 = 0, D = 1), but below about 30 Hz the cut circuit then has a
* slow real pole in the right half plane (node 1's static differential conductance with
* its common mode left open, about 2.8 nS over 37 pF a side) and T(0) turns negative: the
* closed loop is stable either way (one counter-clockwise turn of T around -1; a 20 pA step
* into FB1 of the uncut circuit rings at about 40 kHz and settles within two periods).
* Check of the cut: this deck's own circuit (the cell uncut) gives FB1's driving-point
* impedance at each point (1 A into FB1); the cut circuit with vbkc at 0 V in run 2 gives
* the same impedance. cut_err_pct, their largest difference over 1 Hz..1 GHz and every
* point, must stay under 0.1 %, or the deck prints no phase margin.
* Figures: pm_s<state>_<x1>_deg per point (x1 tag x0, p40, m40), 180 + the phase of T at
* |T| = 1 with the phase taken continuously from 1 Hz; phase_margin_deg, the least of them,
* printed only where T at 1 Hz is real-positive above 1 at every point (t_dc_not_positive = 0); ugf_khz and t_dc (|T| at 1 Hz) at that point; t_dc_min over the points; v1_cm_v
* and fb1_v at x1 = 0, D = 1. A missing unity-gain crossing leaves its measure undefined and
* voids the run.
.include $ROOT/benches/gnet_blocks.inc
.include $ROOT/benches/int1_cm_loop.inc
.option method=gear reltol=1e-6 abstol=1e-14 vntol=1e-9 rshunt=1e11 itl1=1000
.control
set num_threads=1
* No transient operating point (as benches/gnet.sp): a point that Newton does not solve fails
* the run instead of taking ngspice's transient from zero (at sf_cold, RZ to p at x1 = -40 mV,
* that fallback left the loop in another state). rshunt 1e11 (10 pS a node, 1 % of FB1's
* conductance) gives the DAC's off cascode gates, held by fA of leakage, a path that Newton
* can solve. itl1 1000: at sf_cold the operating point of RZ to p at x1 = -40 mV failed at
* the default 100 iterations and every stepping after them.
optran 1 1 1 0 10u 0
op
let vhi = v(vdd)
set vh = "$&vhi"
let v1cm = (v(v1p) + v(v1n))/2
let vfb = v(xint1.fb1)
echo "v1_cm_v = $&v1cm"
echo "fb1_v = $&vfb"
* The cell uncut: FB1's driving-point impedance at each point.
alter ifb acmag = 1
set zpls = ( )
foreach st 1 2 3 4
  if $st = 1
    alter vq dc = $vh
    alter vqb dc = 0
    alter vclk dc = 0
    alter vtff dc = 0
  end
  if $st = 2
    alter vq dc = 0
    alter vqb dc = $vh
  end
  if $st = 3
    alter vclk dc = $vh
    alter vtff dc = 0
  end
  if $st = 4
    alter vtff dc = $vh
  end
  foreach xv 0 0.04 -0.04
    if $xv = 0
      set tag = s{$st}_x0
    end
    if $xv = 0.04
      set tag = s{$st}_p40
    end
    if $xv = -0.04
      set tag = s{$st}_m40
    end
    alter vx1 dc = $xv
    ac dec 20 1 1g
    let zfb = v(xint1.fb1)
    set zpls = ( $zpls $curplot )
  end
end
* The cut circuit (same corner and seed), then the Tian probe at each point.
shell sh $ROOT/benches/int1_cm_cut.sh
source int1_cm_run.cir
optran 1 1 1 0 10u 0
set pmw = 1000
set tdcmin = 1e30
set errmax = 0
set np = 0
set tdcneg = 0
foreach st 1 2 3 4
  if $st = 1
    alter vq dc = $vh
    alter vqb dc = 0
    alter vclk dc = 0
    alter vtff dc = 0
  end
  if $st = 2
    alter vq dc = 0
    alter vqb dc = $vh
  end
  if $st = 3
    alter vclk dc = $vh
    alter vtff dc = 0
  end
  if $st = 4
    alter vtff dc = $vh
  end
  foreach xv 0 0.04 -0.04
    if $xv = 0
      set tag = s{$st}_x0
    end
    if $xv = 0.04
      set tag = s{$st}_p40
    end
    if $xv = -0.04
      set tag = s{$st}_m40
    end
    alter vx1 dc = $xv
    alter v.xint1.vbkc acmag = 1
    alter ifb acmag = 0
    ac dec 20 1 1g
    set pv = $curplot
    let v1 = v(xint1.fb1)
    let i1 = i(v.xint1.vbkc)
    alter v.xint1.vbkc acmag = 0
    alter ifb acmag = 1
    ac dec 20 1 1g
    let v1 = {$pv}.v1
    let i1 = {$pv}.i1
    let v2 = v(xint1.fb1)
    let i2 = i(v.xint1.vbkc)
    let npn = $np + 1
    set np = "$&npn"
    set zp = $zpls[$np]
    let zref = {$zp}.zfb
    let err = 100*vecmax(mag(v2 - zref)/mag(zref))
    let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let tm = mag(t)
    let tp = 180/pi*cph(t)
    let tdc = tm[0]
    let tre0 = real(t[0])
    meas ac ugf when tm=1 fall=1
    meas ac ph find tp at=ugf
    let pm = 180 + ph
    let fu = 1e-3*ugf
    echo "pm_{$tag}_deg = $&pm"
    let lower = tre0 - 1
    if lower < 0
      set tdcneg = 1
    end
    let lower = pm - $pmw
    if lower < 0
      set pmw = "$&pm"
      set fuw = "$&fu"
      set tdcw = "$&tdc"
    end
    let lower = tdc - $tdcmin
    if lower < 0
      set tdcmin = "$&tdc"
    end
    let higher = err - $errmax
    if higher > 0
      set errmax = "$&err"
    end
    alter ifb acmag = 0
  end
end
echo "cut_err_pct = $errmax"
echo "t_dc_not_positive = $tdcneg"
let ok = $errmax
let okt = $tdcneg
if ok < 0.1 & okt < 0.5
  echo "phase_margin_deg = $pmw"
  echo "ugf_khz = $fuw"
  echo "t_dc = $tdcw"
  echo "t_dc_min = $tdcmin"
end
.endc
.end
