"""Post script of the dc and offset benches: reads the waveforms that benches/dc.sp (three
inputs) or benches/offset.sp (zero input; argument `offset`) wrote in the run folder and
prints the dc figures (architecture, "Benches and figures"):
offset_pct, gain_error_pct, inl_pct, the peaks of x1 and x2 inside the counted window at
+-half scale (R5, R16), and (R12) the mean change of x1 = v1p - v1n over a clock whose bit
is 1 and over one whose bit is -1 at zero input, with dx1_sign_d1 (-1 expected: D = 1
lowers x1).
Any missing or short waveform is an error (non-zero exit), never a number."""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from lavrin.measure import (MeasureError, corrected_mean, dc_figures, k_design,  # noqa: E402
                            read_wave, sample_stream, _vector)

PERIOD = 78.125e-9
FIRST_RISE = 78.125e-9      # the fixture's first CLK rise (benches/modulator.inc)
CLOCKS = 64 + 512 + 1


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    m = {}
    offset_only = sys.argv[1:] == ["offset"]
    runs = (("0", "zero"),) if offset_only else (("-0.2", "minus"), ("0", "zero"), ("0.2", "plus"))
    for tag, name in runs:
        wave = read_wave(os.path.join(run, f"dc_wave_{tag}.txt"))
        d, x1 = sample_stream(wave, PERIOD, FIRST_RISE, vdd, CLOCKS)
        m[name] = corrected_mean(d, x1, k_design())
        print(f"m_{name} = {m[name]:.6f}")
        if name == "zero":
            dx = np.diff(x1)
            for bit, label in ((1, "d1"), (-1, "d0")):
                sel = d[:-1] == bit
                if not sel.any():
                    raise MeasureError(f"dc_wave_0.txt: no clock with bit {bit}")
                print(f"dx1_{label}_mv = {1e3 * np.mean(dx[sel]):.4f}")
            print(f"dx1_sign_d1 = {int(np.sign(np.mean(dx[d[:-1] == 1])))}")
        if name != "zero":
            t = _vector(wave, "time")
            win = (t > FIRST_RISE + 64 * PERIOD) & (t <= FIRST_RISE + 576 * PERIOD)
            print(f"x1_peak_{name}_mv = {1e3 * np.max(np.abs(_vector(wave, 'x1')[win])):.3f}")
            print(f"x2_peak_{name}_mv = {1e3 * np.max(np.abs(_vector(wave, 'x2')[win])):.3f}")
    if offset_only:
        print(f"offset_pct = {100.0 * m['zero']:.4f}")
        return
    for key, value in dc_figures(m["minus"], m["zero"], m["plus"]).items():
        print(f"{key} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        print(f"dc_post: {exc}", file=sys.stderr)
        sys.exit(1)
