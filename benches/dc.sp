* dc: offset, gain error and linearity of the whole modulator at one corner (rows offset,
* gain_error, linearity; design review R5, R8, R12, R16). Three transients at -0.2, 0 and
* +0.2 V differential input (+-half scale), 577 clocks each (64 discarded, 512 counted, the
* bounding rise). benches/dc_post.py takes the corrected mean with x1 = v(v1p) - v(v1n)
* sampled at the CLK rises that bound the counted bits, and prints offset_pct,
* gain_error_pct, inl_pct, the peaks of x1 and x2 inside the counted window at +-half scale,
* and the sign of the x1 change over the first D = 1 clock (R12: -1 expected).
* The fixture (benches/modulator.inc) starts the loop from zero integrator states.
.include $ROOT/benches/modulator.inc
.option interp
.save v(D) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(CLK)
.control
set wr_singlescale
set wr_vecnames
foreach vin -0.2 0 0.2
  alterparam vin = $vin
  reset
  tran 1n 45.2u
  let d = v(D)
  let x1 = v(xdut.v1p) - v(xdut.v1n)
  let x2 = v(xdut.v2p) - v(xdut.v2n)
  let clk = v(CLK)
  wrdata dc_wave_{$vin}.txt d x1 x2 clk
end
.endc
.end
