"""Post script of the latch bench (benches/latch.sp, design review R23): reads latch_wave.txt
and prints, over the five inputs of 64 clocks each (0, +1 uV, -1 uV, +10 uV, -10 uV):
invalid_clocks    clocks whose Q and QB are not complementary at the CLK fall (each within
                  10 % of its rail, on opposite rails);
sr_both_clocks    clocks in which the SR stage's set and reset were both above VDD/2 at once;
decision_max_ns   the slowest decision: CLK rise (50 %) to set or reset rising through VDD/2,
                  over the clocks that decided;
undecided_N       clocks of input N (zero, p1u, m1u, p10u, m10u) with neither set nor reset by
                  the CLK fall (the latch held its last state: one bit, not an invalid output);
q_mean_N          mean of D over the input's clocks (+1 uV and +10 uV must lean to 1).
Any missing or short waveform is an error (non-zero exit), never a number."""
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from lavrin.measure import MeasureError, read_wave, _vector  # noqa: E402

PERIOD = 78.125e-9
FIRST_RISE = 78.125e-9      # the pulse source's first fall, through two inverters
HIGH = 10e-9                # CLK high
INPUTS = ("zero", "p1u", "m1u", "p10u", "m10u")
CLOCKS = 64                 # clocks of each input


def crossing(t, v, level, t0, t1):
    """First time in [t0, t1] at which v rises through level, or None."""
    sel = np.nonzero((t >= t0) & (t <= t1))[0]
    if len(sel) < 2:
        raise MeasureError(f"no samples in {t0:.3e}..{t1:.3e} s")
    above = v[sel] > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    if len(idx) == 0:
        return None
    i = sel[idx[0]]
    return float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    w = read_wave(os.path.join(run, "latch_wave.txt"))
    t = _vector(w, "time")
    clk, q, qb, s, r = (_vector(w, n) for n in ("clk", "q", "qbv", "s", "r"))
    n_total = len(INPUTS) * CLOCKS
    if t[-1] < FIRST_RISE + n_total * PERIOD:
        raise MeasureError(f"latch_wave.txt ends at {t[-1]:.4e} s, before clock {n_total}")
    invalid = both = 0
    slowest = 0.0
    for j, name in enumerate(INPUTS):
        undecided = 0
        bits = []
        for k in range(j * CLOCKS, (j + 1) * CLOCKS):
            t_nom = FIRST_RISE + k * PERIOD
            # the CLK rise and fall of this clock, from the waveform (the inverters delay it)
            t_rise = crossing(t, clk, vdd / 2, t_nom - 2e-9, t_nom + 3e-9)
            if t_rise is None:
                raise MeasureError(f"no CLK rise near {t_nom:.4e} s")
            fall_sel = (t > t_rise + HIGH - 2e-9) & (t < t_rise + HIGH + 3e-9)
            tf = t[fall_sel]
            down = np.nonzero((clk[fall_sel][:-1] > vdd / 2) & (clk[fall_sel][1:] <= vdd / 2))[0]
            if len(down) == 0:
                raise MeasureError(f"no CLK fall after {t_rise:.4e} s")
            t_fall = float(tf[down[0]])
            qf = float(np.interp(t_fall, t, q))
            qbf = float(np.interp(t_fall, t, qb))
            ok = (qf > 0.9 * vdd and qbf < 0.1 * vdd) or (qf < 0.1 * vdd and qbf > 0.9 * vdd)
            invalid += 0 if ok else 1
            bits.append(1 if qf > vdd / 2 else -1)
            win = (t >= t_rise) & (t <= t_fall)
            if np.any(np.minimum(s[win], r[win]) > vdd / 2):
                both += 1
            ts = crossing(t, s, vdd / 2, t_rise, t_fall)
            tr = crossing(t, r, vdd / 2, t_rise, t_fall)
            times = [x for x in (ts, tr) if x is not None]
            if times:
                slowest = max(slowest, min(times) - t_rise)
            else:
                undecided += 1
        print(f"undecided_{name} = {undecided}")
        print(f"q_mean_{name} = {np.mean(bits):.4f}")
    print(f"invalid_clocks = {invalid}")
    print(f"sr_both_clocks = {both}")
    print(f"decision_max_ns = {1e9 * slowest:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        print(f"latch_post: {exc}", file=sys.stderr)
        sys.exit(1)
