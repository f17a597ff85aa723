* overload (design review R16): the input is driven beyond full scale, +0.48 V for 200
* clocks, then zero for 64 clocks, then -0.48 V for 200 clocks, then zero for 64 clocks.
* benches/overload_post.py counts, after each return to zero, the clocks until the stream
* toggles normally (every 16-clock window holds both values); a stream that has not done so
* within the 64 clocks watched is counted as 201 (not recovered), so the row (at most 200)
* fails rather than passes unseen. It prints overload_clocks (the larger of the two) and x1
* and x2 at each return to zero. The fixture starts from zero integrator states.
.include $ROOT/benches/modulator.inc
.option interp
.save v(D) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
.control
set wr_singlescale
set wr_vecnames
* The input (half on each side) steps at the CLK rises of clocks 200, 264 and 464.
alter @vinp[pwl] = [ 0 0.24 15.7031u 0.24 15.7041u 0 20.7031u 0 20.7041u -0.24 36.3281u -0.24 36.3291u 0 ]
alter @vinn[pwl] = [ 0 0.24 15.7031u 0.24 15.7041u 0 20.7031u 0 20.7041u -0.24 36.3281u -0.24 36.3291u 0 ]
tran 1n 41.4u
let d = v(D)
let x1 = v(xdut.v1p) - v(xdut.v1n)
let x2 = v(xdut.v2p) - v(xdut.v2n)
wrdata overload_wave.txt d x1 x2
.endc
.end
