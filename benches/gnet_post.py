"""Post script of the gnet and intgain benches (benches/gnet.sp, design-review R7).

For each forcing segment k (12 clocks from 2 us + 12 k T) the forcing currents i(Vx1),
i(Vx2) are averaged over the segment's last 8 whole clocks. A floating source of value x
between the p and n nodes carries i = -g x / 2 for a node conductance g (half circuit), so
per pair of points g = -2 (i_b - i_a) / (x_b - x_a), sign kept. D is sampled at mid-clock in
each window; a pair whose two windows hold different D patterns is an error (the DAC's
charge would not cancel), never a number.

Prints (gnet): gnet1_ns (lowest g of node 1 over x1 = -39, +2, +39 mV), gnet2_ns (node 2),
gnet_min_ns, v1_cm_v; (argument intgain): int1_gain_db = 20 log10 of G12's short-circuit
current change over the forcing current change at x1 = +2 mV. A node whose g is not
positive has no stable DC point: its gain is printed as 0 dB with int1_unstable = 1.
"""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from lavrin.measure import MeasureError, _vector, read_wave  # noqa: E402

T = 78.125e-9
START = 2e-6
SEG = 12 * T
X = [-40e-3, -38e-3, 1e-3, 3e-3, 38e-3, 40e-3]


def window_stats(t, v, d, k, vdd):
    end = START + (k + 1) * SEG
    begin = end - 8 * T
    if end > t[-1] + 1e-12:
        raise MeasureError(f"gnet_wave.txt: ends at {t[-1]:.4g} s, segment {k} needs {end:.4g} s")
    sel = (t >= begin) & (t <= end)
    avg = np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    mids = begin + (np.arange(8) + 0.5) * T + 0.5 * T  # CLK rises at m*T: mid-clock is +T/2
    mids = np.minimum(mids, end)
    pattern = tuple(np.interp(mids, t, d) > vdd / 2)
    return avg, pattern


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wave(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "gnet_wave.txt"))
    t, ix1, ix2, d, v1cm = (_vector(wave, n) for n in ("time", "ix1", "ix2", "d", "v1cm"))
    g = {1: [], 2: []}
    gain_ratio = None
    for node, first in ((1, 0), (2, 6)):
        forced = ix1 if node == 1 else ix2
        for pair in range(3):
            ka, kb = first + 2 * pair, first + 2 * pair + 1
            ia, pa = window_stats(t, forced, d, ka, vdd)
            ib, pb = window_stats(t, forced, d, kb, vdd)
            if pa != pb:
                raise MeasureError(f"gnet_wave.txt: D differs between segments {ka} and {kb}")
            dx = X[2 * pair + 1] - X[2 * pair]
            g[node].append(-2.0 * (ib - ia) / dx)
            if node == 1 and pair == 1:
                i2a, _ = window_stats(t, ix2, d, ka, vdd)
                i2b, _ = window_stats(t, ix2, d, kb, vdd)
                gain_ratio = (i2b - i2a) / (ib - ia)
    g1, g2 = min(g[1]), min(g[2])
    if sys.argv[1:] == ["intgain"]:
        if g[1][1] > 0:
            print(f"int1_gain_db = {20 * math.log10(abs(gain_ratio)):.3f}")
            print("int1_unstable = 0")
        else:
            print("int1_gain_db = 0")
            print("int1_unstable = 1")
        print(f"g12_over_g1 = {gain_ratio:.4g}")
        return
    for i, x in enumerate((-39, 2, 39)):
        print(f"gnet1_at_{'m' if x < 0 else 'p'}{abs(x)}mv_ns = {g[1][i] * 1e9:.4f}")
        print(f"gnet2_at_{'m' if x < 0 else 'p'}{abs(x)}mv_ns = {g[2][i] * 1e9:.4f}")
    print(f"gnet1_ns = {g1 * 1e9:.4f}")
    print(f"gnet2_ns = {g2 * 1e9:.4f}")
    print(f"gnet_min_ns = {min(g1, g2) * 1e9:.4f}")
    sel = (t > START) & (t < START + 6 * SEG)
    print(f"v1_cm_v = {np.mean(v1cm[sel]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        print(f"gnet_post: {exc}", file=sys.stderr)
        sys.exit(1)
