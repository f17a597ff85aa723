"""Post script of the gnet and intgain benches (benches/gnet.sp, design-review R7).

For each forcing segment k (6 clocks from 2 us + 6 k T) the forcing currents i(Vx1),
i(Vx2) are averaged over the segment's last 4 whole clocks; each a-b-a group gives
dI/dx = (I_b - (I_a1 + I_a2)/2) / (x_b - x_a), which cancels a linear drift. A floating source of value x
between the p and n nodes carries i = -g x / 2 for a node conductance g (half circuit), so
per group g = -2 dI/dx, sign kept. D is sampled at mid-clock in each window; a group
whose windows hold different D patterns is an error (the DAC's
charge would not cancel), never a number.

Prints (gnet): gnet1_ns (lowest g of node 1 over the groups centred at x1 = -30, 0, +30 mV,
which span -40..+40 mV), gnet2_ns (node 2),
gnet_min_ns, v1_cm_v; (argument intgain): int1_gain_db = 20 log10 of G12's short-circuit
current change over the forcing current change at x1 = 0 (-10 to +10 mV). A node whose g is not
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
SEG = 6 * T
AVG = 4                      # whole clocks averaged at the end of each segment
GROUPS = [(-40e-3, -20e-3), (-10e-3, 10e-3), (40e-3, 20e-3)]   # (a, b) of each a-b-a group


def window_stats(t, v, d, k, vdd):
    end = START + (k + 1) * SEG
    begin = end - AVG * T
    if end > t[-1] + 1e-12:
        raise MeasureError(f"gnet_wave.txt: ends at {t[-1]:.4g} s, segment {k} needs {end:.4g} s")
    sel = (t >= begin) & (t <= end)
    avg = np.trapezoid(v[sel], t[sel]) / (t[sel][-1] - t[sel][0])
    mids = begin + (np.arange(AVG) + 0.5) * T
    pattern = tuple(np.interp(mids, t, d) > vdd / 2)
    return avg, pattern


def group_slope(t, i_forced, i_other, d, first, vdd):
    """dI/dx of the forced source (and of the other source) over one a-b-a group."""
    (ia1, p1), (ib, p2), (ia2, p3) = (window_stats(t, i_forced, d, first + j, vdd) for j in range(3))
    if not p1 == p2 == p3:
        raise MeasureError(f"gnet_wave.txt: D differs within segments {first}..{first + 2}")
    oa1, ob, oa2 = (window_stats(t, i_other, d, first + j, vdd)[0] for j in range(3))
    xa, xb = GROUPS[(first % 9) // 3]
    dx = xb - xa
    return (ib - (ia1 + ia2) / 2) / dx, (ob - (oa1 + oa2) / 2) / dx


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    wave = read_wave(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "gnet_wave.txt"))
    t, ix1, ix2, d, v1cm = (_vector(wave, n) for n in ("time", "ix1", "ix2", "d", "v1cm"))
    g = {1: [], 2: []}
    gain_ratio = None
    for node, first, forced, other in ((1, 0, ix1, ix2), (2, 9, ix2, ix1)):
        for grp in range(3):
            s_forced, s_other = group_slope(t, forced, other, d, first + 3 * grp, vdd)
            g[node].append(-2.0 * s_forced)
            if node == 1 and grp == 1:
                gain_ratio = s_other / s_forced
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
    for i, x in enumerate(("m30", "p0", "p30")):
        print(f"gnet1_at_{x}mv_ns = {g[1][i] * 1e9:.4f}")
        print(f"gnet2_at_{x}mv_ns = {g[2][i] * 1e9:.4f}")
    print(f"gnet1_ns = {g1 * 1e9:.4f}")
    print(f"gnet2_ns = {g2 * 1e9:.4f}")
    print(f"gnet_min_ns = {min(g1, g2) * 1e9:.4f}")
    sel = (t > START) & (t < START + 9 * SEG)
    print(f"v1_cm_v = {np.mean(v1cm[sel]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        print(f"gnet_post: {exc}", file=sys.stderr)
        sys.exit(1)
