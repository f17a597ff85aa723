* noise (design review R1, R17): .noise of lavrin_bias, lavrin_gm, lavrin_dac and lavrin_int1
* together into node 1 (output v(v1p) - v(v1n)), input-referred to the differential input:
* a source VIN split +-1/2 around VCM by two VCVSs, 1 kohm per side into INP / INN.
* One run per DAC state, clock stopped, the DAC held by its logic: D = 1 (Q high, CLK low),
* D = 0, RZ to p (CLK high, toggle state A forced high), RZ to n (A forced low).
* int1's outputs O2P/O2N are held at 0.5 V and OSP/OSN at 0.45 V (int2's nodes and the gain
* stage's summing nodes). Node 1 is a high-gain node (net conductance tens of nS, and the DAC
* in D = 1 forces 9 uA differential), so a 1 MH inductor between v1p and v1n holds its DC point:
* a short at DC, 1.6 nS at 100 Hz (l_hold_g100_ns, printed), below 1 % of G_in = 19.6 uS.
* Flicker is included (kit models: MOS and rppd 1/f). Sparse solver (not KLU). Sweep 10 Hz ..
* 10 MHz, 20 points a decade: the split of design review R22 integrates the DAC's gain noise
* from 10 Hz, and the loop model reads the pole of the DAC references' noise.
* Each run writes its per-device spectra (plots noise1, 3, 5, 7; the even ones hold the integrals) (ascii) to noise_STATE.raw in the run folder;
* benches/noise_post.py prints noise_1k_nv, noise_band_nv (rms density over 100 Hz..25 kHz),
* and the shares share_gm_nv, share_dac_nv, share_int1_nv, share_bias_nv (rest: the 1 kohm
* drivers), each time-weighted over the states (0.436, 0.436, 0.064, 0.064 of a clock) in power.
Vdd VDD 0 {vdd}
Ib IBIAS 0 0.5u
xbias IBIAS VBP VBN VDD 0 lavrin_bias
* input: VIN split around VCM, 1 kohm per side
Vin VIN 0 dc 0 ac 1
* (a buffered copy of VCM: VCM is the transconductor's replica node, and a load on it
* moves its sinks' reference)
Ecm VCMB 0 VCM 0 1
Ep INPS VCMB VIN 0 0.5
En INNS VCMB VIN 0 -0.5
Rdp INPS INP 1k
Rdn INNS INN 1k
xgm INP INN v1p v1n VCM VBP VBN VDD 0 lavrin_gm
xint1 v1p v1n O2P O2N OSP OSN VBP VDD 0 lavrin_int1
Vo2p O2P 0 0.5
Vo2n O2N 0 0.5
Vosp OSP 0 0.45
Vosn OSN 0 0.45
* v1 DC hold: 1 MH between v1p and v1n
Lhold v1p v1n 1e6
* DAC held by its logic
Vq Q 0 {vdd}
Eqb QB 0 VDD Q 1
Vclk CLK 0 0
Va xdac.a 0 0
xdac Q QB CLK v1p v1n VBP VBN VDD 0 lavrin_dac
.control
set num_threads=1
set filetype=ascii
let lg = 1e9/(2*pi*100*1e6)
echo "l_hold_g100_ns = $&lg"
op
let vdd0 = v(vdd)
set vddv = "$&vdd0"
let x1 = 1000*(v(v1p) - v(v1n))
let vcm1 = (v(v1p) + v(v1n))/2
echo "x1_d1_mv = $&x1"
echo "v1cm_d1_v = $&vcm1"
noise v(v1p,v1n) vin dec 20 10 10meg 1
setplot noise1
write noise_d1.raw all
alter vq dc = 0
op
let x1 = 1000*(v(v1p) - v(v1n))
echo "x1_d0_mv = $&x1"
noise v(v1p,v1n) vin dec 20 10 10meg 1
setplot noise3
write noise_d0.raw all
alter vclk dc = $vddv
alter va dc = $vddv
op
let ip = v(xdac.a)
echo "a_rzp_v = $&ip"
noise v(v1p,v1n) vin dec 20 10 10meg 1
setplot noise5
write noise_rzp.raw all
alter va dc = 0
op
noise v(v1p,v1n) vin dec 20 10 10meg 1
setplot noise7
write noise_rzn.raw all
.endc
