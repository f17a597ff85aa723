* model_match: the whole modulator for the loop model's comparison (row model_match; run by
* benches/model_match.py through the corner's header and cells). Three transients at -0.2, 0
* and +0.2 V differential input, 577 clocks each (64 discarded, 512 counted, the bounding
* rise), as benches/dc.sp, saving only D and node 1 (the corrected mean's inputs).
* The fixture (benches/modulator.inc) starts the loop from zero integrator states.
.include $ROOT/benches/modulator.inc
.option interp
.save v(D) v(xdut.v1p) v(xdut.v1n)
.control
set wr_singlescale
set wr_vecnames
foreach vin -0.2 0 0.2
  alterparam vin = $vin
  reset
  tran 1n 45.2u
  let d = v(D)
  let x1 = v(xdut.v1p) - v(xdut.v1n)
  wrdata mm_wave_{$vin}.txt d x1
end
.endc
.end
