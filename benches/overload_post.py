"""Post script of the overload bench (design review R16): reads overload_wave.txt and, after
each return of the input to zero (clock 200 after +0.48 V, clock 616 after -0.48 V), counts
the clocks until the stream toggles normally: the first clock from which every 16-clock
window of the 216 clocks watched holds both values of D, so that counts up to the row's 200
can be read. A stream that has not done so within them is counted as 201 (not recovered:
the row, at most 200, fails). Prints
recover_pos_clocks, recover_neg_clocks, overload_clocks (the larger), and x1, x2 (mV) at
each return to zero, analog quantities beside the counts.
A missing or short waveform is an error (non-zero exit)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from lavrin.measure import MeasureError, _vector, read_wave, toggling_from  # noqa: E402

PERIOD = 78.125e-9
FIRST_RISE = 78.125e-9
RETURNS = (("pos", 200), ("neg", 616))
WATCH = 216
WINDOW = 16
NOT_RECOVERED = 201


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wave(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "overload_wave.txt"))
    t, d, x1, x2 = (_vector(wave, n) for n in ("time", "d", "x1", "x2"))
    worst = 0
    for name, first in RETURNS:
        t_d = FIRST_RISE + (first + np.arange(WATCH)) * PERIOD + PERIOD / 2
        if t_d[-1] > t[-1]:
            raise MeasureError(f"overload_wave.txt: ends at {t[-1]:.4g} s, needs {t_d[-1]:.4g} s")
        bits = np.interp(t_d, t, d) > vdd / 2
        k = toggling_from(bits, WINDOW)
        count = k if k <= WATCH - WINDOW else NOT_RECOVERED
        worst = max(worst, count)
        t0 = FIRST_RISE + first * PERIOD + 1e-9
        print(f"recover_{name}_clocks = {count}")
        print(f"x1_at_return_{name}_mv = {np.interp(t0, t, x1) * 1e3:.2f}")
        print(f"x2_at_return_{name}_mv = {np.interp(t0, t, x2) * 1e3:.2f}")
    print(f"overload_clocks = {worst}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        print(f"overload_post: {exc}", file=sys.stderr)
        sys.exit(1)
