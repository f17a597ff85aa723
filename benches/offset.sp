* offset: zero input only, for the mismatch samples. 600 clocks; benches/dc_post.py offset
* takes the corrected mean over 512 clocks after 64 discarded and prints offset_pct.
.include $ROOT/benches/modulator.inc
.option interp
.save v(D) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.control
set wr_singlescale
set wr_vecnames
tran 1n 47.2u
let d = v(D)
let x1 = v(xdut.v1n) - v(xdut.v1p)
let x2 = v(xdut.v2n) - v(xdut.v2p)
wrdata dc_wave_0.txt d x1 x2
.endc
.end
