"""Generator of the datasheet's plots (doc/datasheet.md), from recorded runs.

    python3 doc/datasheet.py sndr-runs [--runs DIR]   the sndr command bench at the five
                                                      corners (the model's parameters and
                                                      the gnet sweeps), one corner at a time
    python3 doc/datasheet.py dc-runs [--runs DIR] [--corners C,C]
                                                      the whole modulator (transistors) at
                                                      five DC inputs, every corner
    python3 doc/datasheet.py plots [--runs DIR]       the PNGs in doc/ from those runs
    python3 doc/datasheet.py figures [--runs DIR]     the datasheet's figures from the sndr
                                                      runs, a table row a corner

`make datasheet-runs` makes both sets of runs (outside CI: about 2 CPU-hours, at most 2
cores); `make datasheet` the plots. DIR is build/datasheet unless given. The five inputs
are -0.2, -0.1, 0, +0.1, +0.2 V (+-half scale): the dc bench's three among them, so that
`figures` also gives offset, gain error and linearity at every corner.

Runs. Each set goes through `signoff sim signoff/lavrin.toml` (the project's sign-off
command) into DIR/sndr and DIR/dc5/CORNER, and a file run.txt beside it records the
command, the commit (`git rev-parse --short HEAD`) and whether the circuits, benches or
model differed from that commit (`dirty`). The dc inputs use the offset bench
(benches/offset.sp: the dc deck at one input, 577 clocks, 64 discarded and 512 counted,
corrected mean printed as m_zero) with its input parameter vin set by `--at`.

Plots (each title names the run that made it: command, corner, commit):
  doc/spectrum_tt.png   the model's output spectrum at -6 dBFS, tt parameters
  doc/sndr_level.png    the model's SNDR against input level, -80..0 dBFS, tt and the
                        corner with the lowest sndr_db
  doc/dc_transfer.png   the corrected mean against DC input (transistors), every corner
  doc/gnet.png          node 1's net conductance g_net against x1, every corner (the gnet
                        sweeps of the sndr runs, benches/gnet_post.py's arithmetic)
The layouts (doc/layout_int1.png, doc/layout_int2.png) come from `make pngs`.

A missing run, corner, file or figure, a failed simulation or a dirty record stops the
script with a message and a non-zero exit; nothing is drawn from a partial set.
"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

CONFIG = "signoff/lavrin.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold")
DC_INPUTS = (-0.2, -0.1, 0.0, 0.1, 0.2)            # V differential: +-half scale, the dc bench's three among them
LEVELS = tuple(range(-80, 1, 5))                    # dBFS, SNDR against level
CLOCKS = 2 ** 16                                    # as the sndr bench
SEED = 1                                            # as the sndr bench without a sample
U_FS = 0.4
BAND = 25e3
WATCHED = ("spice", "benches", "model", "lavrin", "signoff")   # what a run depends on
PNG_LIMIT = 200_000                                 # bytes


class DatasheetError(Exception):
    pass


# Runs.

def git(*args):
    res = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if res.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)}: {res.stderr.strip()}")
    return res.stdout.strip()


def record(folder, command):
    """run.txt beside a set of runs: the command, the commit and whether the tree differed."""
    dirty = git("status", "--porcelain", "--", *WATCHED)
    text = (f"command = {' '.join(command)}\n"
            f"commit = {git('rev-parse', '--short', 'HEAD')}\n"
            f"dirty = {'yes' if dirty else 'no'}\n")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.txt").write_text(text)


def read_record(folder):
    path = folder / "run.txt"
    if not path.is_file():
        raise DatasheetError(f"{path}: no record of the run (run `make datasheet-runs`)")
    rec = {}
    for line in path.read_text().splitlines():
        key, _, val = line.partition(" = ")
        rec[key.strip()] = val.strip()
    for key in ("command", "commit", "dirty"):
        if not rec.get(key):
            raise DatasheetError(f"{path}: no '{key}' line")
    if rec["dirty"] != "no":
        raise DatasheetError(f"{path}: the run was made on a tree that differed from commit "
                             f"{rec['commit']} in {', '.join(WATCHED)}: rerun it at a commit")
    return rec


def signoff_sim(args, log):
    """Runs signoff sim; a row that misses its limit still exits non-zero, so the exit code
    is kept in the log and each figure is checked afterwards by the caller."""
    with open(log, "w") as fh:
        res = subprocess.run(["signoff", "sim", *args], cwd=ROOT, stdout=fh,
                             stderr=subprocess.STDOUT, text=True)
    return res.returncode


def figures(path):
    """name = value lines of a log (the last value of a name)."""
    out = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        m = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def sndr_corner(runs, corner):
    """Parameter file and printed figures of the sndr bench at one corner."""
    folder = runs / "sndr" / "spec" / "sndr" / corner
    params = folder / "lavrin_loop.params"
    log = folder / "command.log"
    if not params.is_file() or not log.is_file():
        raise DatasheetError(f"{folder}: no parameter file or log of the sndr bench at {corner}")
    figs = figures(log)
    for key in ("sndr_db", "sndr_noiseless_db"):
        if key not in figs or not math.isfinite(figs[key]):
            raise DatasheetError(f"{log}: no figure {key}")
    return params, figs


def dc_corner(runs, corner):
    """Corrected mean at each DC input at one corner: {vin: m}, and the runs that stopped:
    {vin: "stopped at T us (ngspice message)"}. A run folder that is missing, or that holds
    neither a corrected mean nor a recorded stop, is an error."""
    folder = runs / "dc5" / corner / "spec" / "offset"
    means, stopped = {}, {}
    for vin in DC_INPUTS:
        run = folder / f"{corner}_vin_{float(vin)!r}"      # signoff's name for the --at run
        logs = sorted(run.glob("*.log"))
        if not logs:
            raise DatasheetError(f"{run}: no run at vin = {vin:+.2f} V, {corner} "
                                 f"(run `make datasheet-dc`)")
        text = "\n".join(log.read_text(errors="replace") for log in logs)
        m = re.search(r"^\s*m_zero\s*=\s*(\S+)\s*$", text, re.M)
        stop = re.search(r"Timestep too small; time = (\S+),", text)
        if m and not stop:
            means[vin] = float(m.group(1))
        elif stop:
            stopped[vin] = f"stopped at {float(stop.group(1)) * 1e6:.2f} us (timestep too small)"
        else:
            raise DatasheetError(f"{run}: neither a corrected mean nor a recorded stop in "
                                 f"{', '.join(l.name for l in logs)}")
    return means, stopped


def cmd_sndr_runs(args):
    runs = Path(args.runs)
    out = runs / "sndr"
    cmd = [CONFIG, "sndr", "--corner", ",".join(CORNERS), "-j", "1", "--out", str(out)]
    runs.mkdir(parents=True, exist_ok=True)
    tmp = runs / "sndr.record"         # signoff empties its --out folder first
    record(tmp, ["signoff", "sim", *cmd])
    rc = signoff_sim(cmd, runs / "sndr.log")
    if not out.is_dir():
        raise DatasheetError(f"{out}: signoff wrote no run folder (exit {rc}); see {runs}/sndr.log")
    (tmp / "run.txt").replace(out / "run.txt")
    tmp.rmdir()
    with (out / "run.txt").open("a") as fh:
        fh.write(f"exit = {rc}\n")
    for corner in CORNERS:
        _, figs = sndr_corner(runs, corner)
        print(f"sndr {corner}: sndr_db = {figs['sndr_db']:.3f}, "
              f"sndr_noiseless_db = {figs['sndr_noiseless_db']:.3f}")
    return 0


def cmd_dc_runs(args):
    runs = Path(args.runs)
    corners = args.corners.split(",") if args.corners else list(CORNERS)
    for corner in corners:
        if corner not in CORNERS:
            raise DatasheetError(f"unknown corner {corner}")
        out = runs / "dc5" / corner
        cmd = [CONFIG, "offset", "--corner", corner, "--samples", "0",
               "--at", "vin=" + ",".join(f"{v:g}" for v in DC_INPUTS), "-j", "2", "--out", str(out)]
        (runs / "dc5").mkdir(parents=True, exist_ok=True)
        tmp = runs / "dc5" / f"{corner}.record"
        record(tmp, ["signoff", "sim", *cmd])
        rc = signoff_sim(cmd, runs / "dc5" / f"{corner}.log")
        if not out.is_dir():
            raise DatasheetError(f"{out}: signoff wrote no run folder (exit {rc}); "
                                 f"see {runs}/dc5/{corner}.log")
        (tmp / "run.txt").replace(out / "run.txt")
        tmp.rmdir()
        with (out / "run.txt").open("a") as fh:
            fh.write(f"exit = {rc}\n")
        means, stopped = dc_corner(runs, corner)
        print(f"dc {corner}: " + ", ".join(
            [f"m({v:+.2f} V) = {m:+.5f}" for v, m in sorted(means.items())]
            + [f"{v:+.2f} V {why}" for v, why in sorted(stopped.items())]))
    return 0


# Plots.

def plt_module():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "figure.dpi": 100})
    return plt


def source_line(rec, corner=None):
    cmd = rec["command"]
    if corner:
        cmd = re.sub(r"--corner \S+", f"--corner {corner}", cmd)
    cmd = re.sub(r" --out \S+| -j \d+", "", cmd)
    return f"{cmd}, commit {rec['commit']}"


def save(fig, name):
    path = ROOT / "doc" / name
    fig.text(0.995, 0.005, "made by doc/datasheet.py (make datasheet)", ha="right", va="bottom",
             fontsize=6, color="0.4")
    fig.savefig(path, dpi=100)
    size = path.stat().st_size
    if size > PNG_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, over {PNG_LIMIT}")
    print(f"wrote doc/{name} ({size // 1024} kB)")


def model_work(runs):
    return (runs / "model").resolve()


def plot_spectrum(runs, rec):
    import numpy as np
    from lavrin import model
    from lavrin.measure import sndr_analysis
    params, figs = sndr_corner(runs, "tt")
    r = model.run(str(params), CLOCKS, dbfs=-6.0, seed=SEED, workdir=model_work(runs))
    a = sndr_analysis(r["d"], r["fs"], BAND, r["f_sig_hz"])
    if abs(a["sndr_db"] - figs["sndr_db"]) > 0.01:
        raise DatasheetError(f"model at tt: SNDR {a['sndr_db']:.3f} dB here against the bench's "
                             f"{figs['sndr_db']:.3f} dB: not the same run")
    d = np.asarray(r["d"], dtype=float)
    n = len(d)
    w = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    spec = np.abs(np.fft.rfft(w * (d - d.mean()))) ** 2
    full = (n / 4.0) ** 2                  # bin power of a full-scale sine (d's peak 1) through Hann
    f = np.arange(len(spec)) * r["fs"] / n
    plt = plt_module()
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    ax.semilogx(f[1:], 10 * np.log10(spec[1:] / full + 1e-30), lw=0.5, color="C0")
    ax.axvline(BAND, color="C3", lw=0.8, ls="--")
    ax.text(BAND * 1.1, -20, "25 kHz", color="C3")
    ax.set_xlim(100, r["fs"] / 2)
    ax.set_ylim(-170, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per bin (Hann, 2^16 clocks)")
    ax.grid(True, which="both", lw=0.3)
    ax.set_title(f"Loop model, -6 dBFS at {r['f_sig_hz']:.0f} Hz, seed {SEED}: SNDR "
                 f"{a['sndr_db']:.1f} dB (noiseless {figs['sndr_noiseless_db']:.1f} dB)\n"
                 f"parameters: {source_line(rec, 'tt')}")
    fig.tight_layout()
    save(fig, "spectrum_tt.png")
    plt.close(fig)


def plot_sndr_level(runs, rec):
    from lavrin import model
    from lavrin.measure import sndr_db, worst_case
    sndr = {c: sndr_corner(runs, c)[1]["sndr_db"] for c in CORNERS}
    worst, worst_db = worst_case(sndr, key="sndr_db")
    shown = ["tt"] if worst == "tt" else ["tt", worst]
    plt = plt_module()
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for i, corner in enumerate(shown):
        params, _ = sndr_corner(runs, corner)
        vals = []
        for level in LEVELS:
            r = model.run(str(params), CLOCKS, dbfs=float(level), seed=SEED,
                          workdir=model_work(runs))
            vals.append(sndr_db(r["d"], r["fs"], BAND, r["f_sig_hz"]))
        ax.plot(LEVELS, vals, "o-", ms=3, lw=1, color=f"C{i}",
                label=f"{corner} (sndr_db {sndr[corner]:.1f} dB at -6 dBFS)")
        peak = max(vals)
        print(f"sndr against level at {corner}: peak {peak:.2f} dB at "
              f"{LEVELS[vals.index(peak)]} dBFS")
    ax.axhline(78, color="C3", lw=0.8, ls="--")
    ax.text(-79, 79, "row sndr: 78 dB at -6 dBFS", color="C3")
    ax.set_xlabel("input level (dBFS, full scale 0.4 V differential)")
    ax.set_ylabel("SNDR in 25 kHz (dB)")
    ax.grid(True, lw=0.3)
    ax.legend(loc="upper left", bbox_to_anchor=(0.0, 0.93))
    ax.set_title(f"Loop model, SNDR against level, 2^16 clocks, seed {SEED}; worst corner "
                 f"{worst}\nparameters: {source_line(rec, ','.join(shown))}")
    fig.tight_layout()
    save(fig, "sndr_level.png")
    plt.close(fig)


def plot_dc(runs):
    import numpy as np
    plt = plt_module()
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(7.2, 4.2))
    recs, notes = {}, []
    for i, corner in enumerate(CORNERS):
        recs[corner] = read_record(runs / "dc5" / corner)
        means, stopped = dc_corner(runs, corner)
        v = np.array(sorted(means))
        m = np.array([means[k] for k in v])
        ax.plot(v, m, "o-", ms=3, lw=1, color=f"C{i}", label=corner)
        bx.plot(v, 100 * (m - v / U_FS), "o-", ms=3, lw=1, color=f"C{i}", label=corner)
        for vin, why in sorted(stopped.items()):
            ax.plot([vin], [vin / U_FS], "x", ms=6, color=f"C{i}")
            notes.append(f"{corner} {vin:+.2f} V {why.split(' (')[0]}")
    commits = sorted({r["commit"] for r in recs.values()})
    ax.set_xlabel("DC input (V differential)")
    ax.set_ylabel("corrected mean")
    ax.grid(True, lw=0.3)
    ax.legend()
    bx.set_xlabel("DC input (V differential)")
    bx.set_ylabel("corrected mean - input / 0.4 V (%FS)")
    bx.grid(True, lw=0.3)
    cmd = re.sub(r", commit \S+$", "", source_line(recs["tt"], "C"))
    title = (f"Whole modulator (transistors, int1 and int2 extracted), 577 clocks an input\n"
             f"{cmd}, C each corner, commit {', '.join(commits)}")
    if notes:
        rows = ["; ".join(notes[i:i + 3]) for i in range(0, len(notes), 3)]
        title += "\nx: no figure, the run " + ";\n".join(rows)
        print("dc runs without a figure: " + "; ".join(notes))
    fig.suptitle(title, fontsize=7)
    fig.tight_layout()
    save(fig, "dc_transfer.png")
    plt.close(fig)


def plot_gnet(runs, rec):
    import numpy as np
    import gnet_post
    plt = plt_module()
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for i, corner in enumerate(CORNERS):
        folder = runs / "sndr" / "spec" / "sndr" / corner / "gnet"
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no gnet sweeps at {corner}")
        try:
            g1w = np.zeros(gnet_post.POINTS - 1)
            xs = None
            for s, w in gnet_post.WEIGHTS.items():
                x, ix1 = gnet_post.sweep(str(folder), f"gnet_s{s}_x1.txt", ("x", "ix1"))
                g, _ = gnet_post.slope_g(x, ix1)
                g1w += w * g
                xs = x
            gdac = 0.0
            for s, w in gnet_post.WEIGHTS.items():
                xd, ipd, ind = gnet_post.sweep(str(folder), f"gnet_dacs_s{s}.txt", ("x", "ip", "in"))
                gdac += w * gnet_post.slope_g(xd, (ipd - ind) / 2.0)[1]
            g1w += gnet_post.tran_charge_g(str(folder)) - gdac
        except gnet_post.MeasureError as exc:
            raise DatasheetError(f"{folder}: {exc}") from None
        mid = (xs[1:] + xs[:-1]) / 2
        ax.plot(1e3 * mid, 1e9 * g1w, "o-", ms=3, lw=1, color=f"C{i}", label=corner)
    ax.axhline(0, color="k", lw=0.6)
    ax.set_xlabel("x1 = v1p - v1n (mV)")
    ax.set_ylabel("g_net of node 1 (nS), clock-weighted")
    ax.grid(True, lw=0.3)
    ax.legend()
    ax.set_title("Node 1's net conductance (schematic blocks, int1 and int2 extracted; gnet sweeps)\n"
                 f"{source_line(rec)}")
    fig.tight_layout()
    save(fig, "gnet.png")
    plt.close(fig)


def cmd_plots(args):
    runs = Path(args.runs)
    rec = read_record(runs / "sndr")
    for corner in CORNERS:
        sndr_corner(runs, corner)
    for corner in CORNERS:
        dc_corner(runs, corner)
    for name in ("layout_int1.png", "layout_int2.png"):
        path = ROOT / "doc" / name
        if not path.is_file():
            raise DatasheetError(f"{path}: missing (make pngs)")
        if path.stat().st_size > PNG_LIMIT:
            raise DatasheetError(f"{path}: over {PNG_LIMIT} bytes")
    plot_spectrum(runs, rec)
    plot_sndr_level(runs, rec)
    plot_gnet(runs, rec)
    plot_dc(runs)
    return 0


NOISE_SHARES = ("share_gm_nv", "share_int1_nv", "share_bias_nv", "share_dac_nv", "noise_band_nv")
SNDR_FIGS = ("sndr_db", "sndr_noiseless_db", "x1_peak_mv", "gin_us", "noise_front_nv",
             "dac_white_nv", "dac_gain_noise_ppm")


def noise_shares(runs, corner):
    """Each block's share (benches/noise_post.py on the sndr run's noise spectra)."""
    folder = (runs / "sndr" / "spec" / "sndr" / corner / "noise").resolve()
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no noise run (make datasheet-sndr)")
    import loop_params
    try:
        figs = loop_params.post("noise_post.py", folder)
    except loop_params.BenchError as exc:
        raise DatasheetError(f"{folder}: {exc}") from None
    for key in NOISE_SHARES:
        if key not in figs:
            raise DatasheetError(f"{folder}: noise_post.py printed no {key}")
    return figs


def cmd_figures(args):
    from lavrin.measure import dc_figures
    runs = Path(args.runs)
    rec = read_record(runs / "sndr")
    if (runs / "dc5").is_dir():
        print("# dc5: corrected mean at each input (transistors); offset, gain error and")
        print("# linearity as the dc bench reads them from -0.2, 0, +0.2 V (lavrin.measure.dc_figures)")
        print("| Corner | " + " | ".join(f"m({v:+.1f} V)" for v in DC_INPUTS)
              + " | offset_pct | gain_error_pct | inl_pct | commit |")
        print("|---" * (len(DC_INPUTS) + 5) + "|")
        for corner in CORNERS:
            crec = read_record(runs / "dc5" / corner)
            means, stopped = dc_corner(runs, corner)
            cells = [f"{means[v]:+.5f}" if v in means else stopped[v] for v in DC_INPUTS]
            if all(v in means for v in (-0.2, 0.0, 0.2)):
                f = dc_figures(means[-0.2], means[0.0], means[0.2])
                cells += [f"{f['offset_pct']:.4f}", f"{f['gain_error_pct']:.3f}", f"{f['inl_pct']:.4f}"]
            else:
                cells += ["no figure"] * 3
            print(f"| {corner} | " + " | ".join(cells) + f" | {crec['commit']} |")
    print(f"# {source_line(rec)}")
    print("| Corner | " + " | ".join(SNDR_FIGS + NOISE_SHARES) + " |")
    print("|---" * (1 + len(SNDR_FIGS) + len(NOISE_SHARES)) + "|")
    for corner in CORNERS:
        _, figs = sndr_corner(runs, corner)
        missing = [k for k in SNDR_FIGS if k not in figs]
        if missing:
            raise DatasheetError(f"sndr at {corner}: no figure {', '.join(missing)}")
        shares = noise_shares(runs, corner)
        print(f"| {corner} | " + " | ".join(f"{figs[k]:.4g}" for k in SNDR_FIGS) + " | "
              + " | ".join(f"{shares[k]:.4g}" for k in NOISE_SHARES) + " |")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 doc/datasheet.py", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="what", required=True)
    for name in ("sndr-runs", "dc-runs", "plots", "figures"):
        p = sub.add_parser(name)
        p.add_argument("--runs", default=str(ROOT / "build" / "datasheet"))
        if name == "dc-runs":
            p.add_argument("--corners", help="corners, with commas (default: all five)")
    args = ap.parse_args(argv)
    fn = {"sndr-runs": cmd_sndr_runs, "dc-runs": cmd_dc_runs, "plots": cmd_plots,
          "figures": cmd_figures}[args.what]
    try:
        return fn(args)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    except Exception as exc:          # a model or measurement error: never a plot
        print(f"datasheet: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
