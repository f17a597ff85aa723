"""Post script of the gnet and intgain benches (benches/gnet.sp; design review R10, R18).

Reads the sweeps that the deck wrote in the run folder and prints, for node 1 and node 2,
the net node conductance g(x) = -2 dI/dx of the floating forcing source, where I is the
source's current (a node conductance g per side gives I = -g x / 2), sign kept:
  - per DAC state s (1: D = 1, 2: D = 0, 3: RZ to p, 4: RZ to n), g_s on the sweep's points;
  - time-weighted over a clock for the data pattern 1010...: w = 0.436, 0.436, 0.064, 0.064;
  - plus the DAC's switching term on node 1: from the second DAC alone, the charge per clock
    against x1 from its transient, as a conductance (dQ/dx / T), less that DAC's own
    time-weighted static conductance (which the blocks' sweeps already hold).
Figures (gnet): gnet1_ns and gnet2_ns, the least g over -40..+40 mV (between adjacent
points 10 mV apart); gnet_min_ns, the lower of the two; gnet1_x0_ns and gnet2_x0_ns at 0;
g0_1_ns, node 1 with int1's enhancement resistors shorted (no cancellation) at 0;
cancel_frac = 1 - gnet1_x0 / g0_1; gsw_ns, the DAC's switching term; v1_cm_v and v2_cm_v
at 0 in the D = 1 state; and per state g1_s<k>_ns.
(argument intgain): int1_gain_db = 20 log10(G12 / gnet1_x0), G12 from the current that
int1 drives into the held x2 source per volt of x1 (both per side, so the halves cancel),
weighted over the states. A non-positive gnet1_x0 has no DC gain: int1_gain_db = -100
and int1_unstable = 1 (a failing figure, never a pass).
Any missing, short or unreadable file is an error (non-zero exit)."""
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.environ.get("ROOT", os.getcwd()))
from lavrin.measure import MeasureError, _vector, read_wave  # noqa: E402

T = 78.125e-9
WEIGHTS = {1: 0.436, 2: 0.436, 3: 0.064, 4: 0.064}
STEP = 0.01                       # the deck's sweep step (V)
POINTS = 9                        # -40..+40 mV
TRAN_WINDOWS = ((4, -0.02), (8, 0.02), (12, -0.02))   # (first clock, x) of each 2-clock window


def sweep(run, name, cols):
    wave = read_wave(os.path.join(run, name))
    out = [_vector(wave, c) for c in cols]
    if len(out[0]) != POINTS:
        raise MeasureError(f"{name}: {len(out[0])} points, expected {POINTS}")
    if np.max(np.abs(np.diff(out[0]) - STEP)) > 1e-4:
        raise MeasureError(f"{name}: forced x does not step by {STEP * 1e3:.0f} mV")
    return out


def slope_g(x, i):
    """Node conductance between adjacent points and at x = 0 (central difference)."""
    g = -2.0 * np.diff(i) / np.diff(x)
    mid = POINTS // 2
    g0 = -2.0 * (i[mid + 1] - i[mid - 1]) / (x[mid + 1] - x[mid - 1])
    return g, g0


def tran_charge_g(run):
    """Conductance of the second DAC from its transient: the average current over one data
    period (2 clocks) in three windows at x = -20, +20, -20 mV; the two outer windows are
    averaged, so that a linear drift of the DAC's bias nodes cancels (a-b-a)."""
    wave = read_wave(os.path.join(run, "gnet_dacs_tran.txt"))
    t, x, ip, i_n = (_vector(wave, c) for c in ("time", "x", "ip", "in"))
    i_diff = (ip - i_n) / 2.0
    avg = []
    for first, x_set in TRAN_WINDOWS:
        begin, end = first * T, (first + 2) * T
        if t[-1] < end - 1e-12:
            raise MeasureError(f"gnet_dacs_tran.txt: ends at {t[-1]:.4g} s, needs {end:.4g} s")
        sel = (t >= begin - 1e-15) & (t <= end + 1e-15)
        if np.count_nonzero(sel) < 100:
            raise MeasureError("gnet_dacs_tran.txt: too few points in an averaging window")
        if np.max(np.abs(x[sel] - x_set)) > 1e-4:
            raise MeasureError(f"gnet_dacs_tran.txt: x is not {x_set * 1e3:.0f} mV in clocks {first}..{first + 1}")
        avg.append(np.trapezoid(i_diff[sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    d_i = avg[1] - (avg[0] + avg[2]) / 2.0
    return -2.0 * d_i / (TRAN_WINDOWS[1][1] - TRAN_WINDOWS[0][1])


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    g1w = np.zeros(POINTS - 1)
    g2w = np.zeros(POINTS - 1)
    g1x0 = g2x0 = g0x0 = gdac_static = g12 = 0.0
    cm = {}
    per_state = {}
    for s, w in WEIGHTS.items():
        x, ix1, ix2, v1cm, v2cm = sweep(run, f"gnet_s{s}_x1.txt", ("x", "ix1", "ix2", "v1cm", "v2cm"))
        g, g_x0 = slope_g(x, ix1)
        g1w += w * g
        g1x0 += w * g_x0
        per_state[s] = g_x0
        mid = POINTS // 2
        # int1 drives -G12 x1 / 2 per side into the held x2 source's nodes (crossed wiring).
        g12 += w * 2.0 * (ix2[mid + 1] - ix2[mid - 1]) / (x[mid + 1] - x[mid - 1])
        if s == 1:
            cm["v1"], cm["v2"] = v1cm[mid], v2cm[mid]
        x2, ix2b, _, _ = sweep(run, f"gnet_s{s}_x2.txt", ("x", "ix2", "v1cm", "v2cm"))
        g, g_x0 = slope_g(x2, ix2b)
        g2w += w * g
        g2x0 += w * g_x0
        xs, ixs = sweep(run, f"gnet_s{s}_x1short.txt", ("x", "ix1"))
        g0x0 += w * slope_g(xs, ixs)[1]
        xd, ipd, ind = sweep(run, f"gnet_dacs_s{s}.txt", ("x", "ip", "in"))
        gdac_static += w * slope_g(xd, (ipd - ind) / 2.0)[1]
    gsw = tran_charge_g(run) - gdac_static
    g1w += gsw
    g1x0 += gsw
    g0x0 += gsw
    if sys.argv[1:] == ["intgain"]:
        print(f"g12_us = {abs(g12) * 1e6:.4f}")
        print(f"gnet1_x0_ns = {g1x0 * 1e9:.4f}")
        if g1x0 > 0 and g12 != 0:
            print(f"int1_gain_db = {20 * math.log10(abs(g12) / g1x0):.3f}")
            print("int1_unstable = 0")
        else:
            print("int1_gain_db = -100")
            print("int1_unstable = 1")
        return
    for s in WEIGHTS:
        print(f"g1_s{s}_ns = {per_state[s] * 1e9:.4f}")
    print(f"gsw_ns = {gsw * 1e9:.4f}")
    print(f"gdac_static_ns = {gdac_static * 1e9:.4f}")
    print(f"gnet1_x0_ns = {g1x0 * 1e9:.4f}")
    print(f"gnet2_x0_ns = {g2x0 * 1e9:.4f}")
    print(f"g0_1_ns = {g0x0 * 1e9:.4f}")
    print(f"cancel_frac = {1.0 - g1x0 / g0x0:.4f}" if g0x0 > 0 else "cancel_frac = -1")
    print(f"gnet1_ns = {np.min(g1w) * 1e9:.4f}")
    print(f"gnet2_ns = {np.min(g2w) * 1e9:.4f}")
    print(f"gnet_min_ns = {min(np.min(g1w), np.min(g2w)) * 1e9:.4f}")
    print(f"v1_cm_v = {cm['v1']:.4f}")
    print(f"v2_cm_v = {cm['v2']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as exc:
        print(f"gnet_post: {exc}", file=sys.stderr)
        sys.exit(1)
