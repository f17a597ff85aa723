"""model_match: command bench comparing the loop model with the transistor modulator at one
corner (lavrin architecture, section Benches and figures, row model_match).

Transistors: benches/model_match.sp, the whole modulator of the shared fixture
benches/modulator.inc with every cell of $SIGNOFF_NETLIST (the integrators extracted, as
the dc bench gets them), three transients of 577 clocks at -0.2, 0 and +0.2 V differential.
Model: the block runs of benches/loop_params.py at the same corner (gm_hd, gnet, dac_iso;
the noise deck is not run: the transistors' transients are silent, so the model runs with
every noise term at zero), written to lavrin_loop.params in $SIGNOFF_DIR and run by
lavrin.model (Verilator, built in $SIGNOFF_DIR/model) for 577 clocks at each input.
Both give the corrected mean over 512 clocks after 64 discarded (lavrin.measure
.corrected_mean, K of the design); the transistors' stream is sampled as benches/dc_post.py
samples it. Prints each mean (m_tr_*, m_model_*), each difference in %FS and
model_error_pct, the largest of the three. Nothing is read from another corner or run. Any
failed simulation, missing file or unread figure exits non-zero.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd().resolve() / "benches"))
from loop_params import bench_main, print_params, corner_params, env, spice, write  # noqa: E402
import dc_post  # noqa: E402
from lavrin.measure import corrected_mean, k_design, read_wave, sample_stream  # noqa: E402
from lavrin.model import run as run_model  # noqa: E402

INPUTS = (("-0.2", "minus"), ("0", "zero"), ("0.2", "plus"))   # tags as the deck writes them


def main():
    folder = Path(env("SIGNOFF_DIR")).resolve()
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    vdd = float(env("SIGNOFF_VDD"))

    p, figs = corner_params(folder, header, netlist, noise=False)
    pfile = write(folder, p, "model_match.py")
    tr_run, _ = spice("modulator", "model_match.sp", header, netlist, folder)

    worst = 0.0
    lines = []
    for tag, name in INPUTS:
        wave = read_wave(tr_run / f"mm_wave_{tag}.txt")
        d, x1 = sample_stream(wave, dc_post.PERIOD, dc_post.FIRST_RISE, vdd, dc_post.CLOCKS)
        m_tr = corrected_mean(d, x1, k_design())
        r = run_model(pfile, dc_post.CLOCKS, dc=float(tag), workdir=folder / "model")
        m_model = corrected_mean(r["d"], r["x1"], k_design())
        diff = 100.0 * (m_model - m_tr)
        worst = max(worst, abs(diff))
        lines += [f"m_tr_{name} = {m_tr:.6f}", f"m_model_{name} = {m_model:.6f}",
                  f"diff_{name}_pct = {diff:.4f}"]
    print_params(p, figs)
    print("\n".join(lines))
    print(f"model_error_pct = {worst:.4f}")
    return 0


if __name__ == "__main__":
    bench_main("model_match", main)
