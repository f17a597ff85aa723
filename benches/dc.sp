* dc: offset, gain error and linearity of the whole modulator at one corner.
* Three transients at -0.2, 0, +0.2 V differential input (+-half scale), 600 clocks each;
* benches/dc_post.py takes the corrected mean over 512 clocks after 64 discarded and prints
* offset_pct, gain_error_pct, inl_pct and the peaks of x1 and x2 at +-half scale (R5, R8).
.include $ROOT/benches/modulator.inc
.option interp
.save v(D) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.control
set wr_singlescale
set wr_vecnames
alterparam vin = -0.2
reset
tran 1n 47.2u
let d = v(D)
let x1 = v(xdut.v1n) - v(xdut.v1p)
let x2 = v(xdut.v2n) - v(xdut.v2p)
wrdata dc_wave_-0.2.txt d x1 x2
alterparam vin = 0
reset
tran 1n 47.2u
let d = v(D)
let x1 = v(xdut.v1n) - v(xdut.v1p)
let x2 = v(xdut.v2n) - v(xdut.v2p)
wrdata dc_wave_0.txt d x1 x2
alterparam vin = 0.2
reset
tran 1n 47.2u
let d = v(D)
let x1 = v(xdut.v1n) - v(xdut.v1p)
let x2 = v(xdut.v2n) - v(xdut.v2p)
wrdata dc_wave_0.2.txt d x1 x2
.endc
.end
