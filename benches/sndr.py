"""sndr: command bench of the loop model at one corner (lavrin architecture, section Benches
and figures, row sndr; design review R22).

The block runs of benches/loop_params.py at the corner (gm_hd, gnet, dac_iso and noise, each
through the corner's $SIGNOFF_HEADER and the cells of $SIGNOFF_NETLIST) give the model's
parameters. It writes the parameter file lavrin_loop.params in $SIGNOFF_DIR, runs the model
(lavrin.model, Verilator, built in $SIGNOFF_DIR/model) for 2^16 clocks at -6 dBFS with a
coherent tone near 5 kHz, and prints sndr_db (Hann FFT over 25 kHz) and, with every noise
term at zero, sndr_noiseless_db, with each parameter and the noise split of
benches/noise_post.py (noise_front_nv, dac_white_nv, dac_gain_noise_ppm, here with the
measured G_in and pulse current). Nothing is read from another corner or run. Any failed
simulation, missing file or unread figure exits non-zero.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path.cwd().resolve() / "benches"))
from loop_params import bench_main, print_params, corner_params, env, noiseless, write  # noqa: E402
from lavrin.measure import sndr_db  # noqa: E402
from lavrin.model import run as run_model  # noqa: E402

CLOCKS = 2 ** 16


def main():
    folder = Path(env("SIGNOFF_DIR")).resolve()
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    p, figs = corner_params(folder, header, netlist, noise=True)
    pfile = write(folder, p, "sndr.py")
    r = run_model(pfile, CLOCKS, dbfs=-6.0, seed=seed, workdir=folder / "model")
    rq = run_model(noiseless(p), CLOCKS, dbfs=-6.0, seed=seed, workdir=folder / "model")
    s = sndr_db(r["d"], r["fs"], 25e3, r["f_sig_hz"])
    sq = sndr_db(rq["d"], rq["fs"], 25e3, rq["f_sig_hz"])

    print_params(p, figs)
    print(f"f_sig_hz = {r['f_sig_hz']:.6g}")
    print(f"amp_v = {r['amp_v']:.6g}")
    print(f"x1_peak_mv = {np.max(np.abs(r['x1'])) * 1e3:.4g}")
    print(f"sndr_noiseless_db = {sq:.3f}")
    print(f"sndr_db = {s:.3f}")
    return 0


if __name__ == "__main__":
    bench_main("sndr", main)
