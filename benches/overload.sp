* overload (design review R16): the input is driven beyond full scale, +0.48 V for 200
* clocks, then zero for 216 clocks, then -0.48 V for 200 clocks, then zero for 216 clocks.
* benches/overload_post.py counts, after each return to zero, the clocks until the stream
* toggles normally (every 16-clock window holds both values); the 216 clocks watched let it
* count up to the row's 200, and a stream that has not toggled normally by then is counted
* as 201 (not recovered), so the row (at most 200) fails rather than passes unseen. It
* prints overload_clocks (the larger of the two) and x1 and x2 at each return to zero.
* The fixture starts from zero integrator states.
.include $ROOT/benches/modulator.inc
.option interp
.save v(D) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.control
set wr_singlescale
set wr_vecnames
* The input (half on each side) steps at the CLK rises of clocks 200, 416 and 616
* (t = 78.125 ns + k x 78.125 ns); the run ends after clock 832.
alter @vinp[pwl] = [ 0 0.24 15.7031u 0.24 15.7041u 0 32.5781u 0 32.5791u -0.24 48.2031u -0.24 48.2041u 0 ]
alter @vinn[pwl] = [ 0 0.24 15.7031u 0.24 15.7041u 0 32.5781u 0 32.5791u -0.24 48.2031u -0.24 48.2041u 0 ]
tran 1n 65.1u
let d = v(D)
let x1 = v(xdut.v1p) - v(xdut.v1n)
let x2 = v(xdut.v2p) - v(xdut.v2n)
wrdata overload_wave.txt d x1 x2
.endc
.end
