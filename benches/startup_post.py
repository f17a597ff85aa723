"""Post script of the startup bench: reads startup_wave.txt from the run folder.
startup_clocks: the first clock from which every 16-clock window of the 100 clocks simulated
holds both values of D; a stream that does not toggle so by clock 84 is counted as 201 (not
seen to start within the run: the row, at most 200, fails rather than passes unseen). Also prints
first_toggle_ns (time of the first change of D after the supply ramp), x1_at_toggle_mv and
x1_end_mv (x1 = v1p - v1n at the last clock), analog quantities beside the count. D is read
at the middle of each clock against half of the supply at that time.
A missing or short waveform is an error (non-zero exit)."""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from lavrin.measure import MeasureError, _vector, read_wave, toggling_from  # noqa: E402

PERIOD = 78.125e-9
FIRST_RISE = 78.125e-9
CLOCKS = 100
WINDOW = 16
NOT_SEEN = 201


def main():
    wave = read_wave(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "startup_wave.txt"))
    t, d, x1, vdd = (_vector(wave, n) for n in ("time", "d", "x1", "vddv"))
    t_d = FIRST_RISE + np.arange(CLOCKS) * PERIOD + PERIOD / 2
    if t_d[-1] > t[-1]:
        raise MeasureError(f"startup_wave.txt: ends at {t[-1]:.4g} s, needs {t_d[-1]:.4g} s")
    bits = np.interp(t_d, t, d) > 0.5 * np.interp(t_d, t, vdd)
    k = toggling_from(bits, WINDOW)
    print(f"startup_clocks = {k if k <= CLOCKS - WINDOW else NOT_SEEN}")
    changes = np.nonzero(bits[1:] != bits[:-1])[0]
    k = changes[0] + 1 if changes.size else CLOCKS - 1
    print(f"first_toggle_ns = {t_d[k] * 1e9:.2f}")
    print(f"x1_at_toggle_mv = {np.interp(t_d[k], t, x1) * 1e3:.3f}")
    print(f"x1_end_mv = {np.interp(t_d[-1], t, x1) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        print(f"startup_post: {exc}", file=sys.stderr)
        sys.exit(1)
