"""Post script of benches/gnet_tran.sp (design review R18): node 1's net conductance from one
long open-loop transient with the DAC switching (pattern 1010...).

Reads gnet_tran_wave.txt (time, x, ix1, v1cm, clk) and averages the forcing source's
current over whole clocks n*T .. m*T (the CLK rises are at n*T): clocks 64..95 (x1 = -20 mV),
128..159 (+20 mV) and 192..223 (-20 mV), 32 clocks (16 data periods) each. Prints
  gnet1_tran_ns = -2 (I_b - (I_a1 + I_a2) / 2) / (x_b - x_a)
  i_a1_na, i_b_na, i_a2_na   the three averages
  drift_na = I_a2 - I_a1     what the a-b-a windows cancel
  v1_cm_v                    v1's common mode, mean over the last window.
Any missing or short file, or x off its set value inside a window, is an error."""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from lavrin.measure import MeasureError, _vector, read_wave  # noqa: E402

T = 78.125e-9
WINDOWS = ((64, 96, -0.02), (128, 160, 0.02), (192, 224, -0.02))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    wave = read_wave(os.path.join(run, "gnet_tran_wave.txt"))
    t, x, i, cm = (_vector(wave, c) for c in ("time", "x", "ix1", "v1cm"))
    avg = []
    for first, last, x_set in WINDOWS:
        begin, end = first * T, last * T
        if t[-1] < end - 1e-12:
            raise MeasureError(f"gnet_tran_wave.txt ends at {t[-1]:.4g} s, needs {end:.4g} s")
        sel = (t >= begin - 1e-15) & (t <= end + 1e-15)
        if np.count_nonzero(sel) < 1000:
            raise MeasureError("gnet_tran_wave.txt: too few points in a window")
        if np.max(np.abs(x[sel] - x_set)) > 1e-4:
            raise MeasureError(f"x1 is not {x_set * 1e3:.0f} mV in clocks {first}..{last - 1}")
        avg.append(np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
        if first == WINDOWS[-1][0]:
            v1cm = float(np.mean(cm[sel]))
    d_i = avg[1] - (avg[0] + avg[2]) / 2.0
    g = -2.0 * d_i / (WINDOWS[1][2] - WINDOWS[0][2])
    print(f"i_a1_na = {avg[0] * 1e9:.4f}")
    print(f"i_b_na = {avg[1] * 1e9:.4f}")
    print(f"i_a2_na = {avg[2] * 1e9:.4f}")
    print(f"drift_na = {(avg[2] - avg[0]) * 1e9:.4f}")
    print(f"gnet1_tran_ns = {g * 1e9:.4f}")
    print(f"v1_cm_v = {v1cm:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as exc:
        print(f"gnet_tran_post: {exc}", file=sys.stderr)
        sys.exit(1)
