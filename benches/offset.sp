* offset: zero input only, for the mismatch samples (row offset_mismatch). 577 clocks from
* the fixture's start (zero integrator states); benches/dc_post.py offset takes the
* corrected mean over 512 clocks after 64 discarded, x1 = v(v1p) - v(v1n) sampled at the
* CLK rises that bound the counted bits, and prints offset_pct.
.include $ROOT/benches/modulator.inc
.option interp
.save v(D) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.control
set wr_singlescale
set wr_vecnames
tran 1n 45.2u
let d = v(D)
let x1 = v(xdut.v1p) - v(xdut.v1n)
let x2 = v(xdut.v2p) - v(xdut.v2n)
wrdata dc_wave_0.txt d x1 x2
.endc
.end
