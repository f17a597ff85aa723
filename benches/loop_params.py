"""Block runs at one corner that give the loop model's parameters (lavrin architecture,
sections "Model and logic" and "Benches and figures"; design review R22). Shared by the
command benches benches/sndr.py and benches/model_match.py.

Each block run is a deck of benches/ run as it stands through the corner's $SIGNOFF_HEADER
and the cells of $SIGNOFF_NETLIST, in a folder of its own under $SIGNOFF_DIR (a deck's
`.include $ROOT/...` lines are read in, and $ROOT and $PDK_ROOT named, as the sign-off tool
does for a plain deck):
  gm_hd.sp   lavrin_gm alone: its DC transfer over +-FS (gm_hd_dc.txt), fitted by a
             polynomial of degree 5: G_in(u);
  gnet.sp    the open-loop static sweeps: g1 and g2 (gnet1_x0_ns, gnet2_x0_ns of
             benches/gnet_post.py, the DAC's switching term included), G12 (its intgain
             figure g12_us), G1s and G2s (the summing nodes' differential current isum per
             volt of x1 and of x2, time-weighted over the DAC's states as gnet_post does);
  dac_iso.sp the DAC's charge per clock with CLK running: Q+ = -2 q_d1_fc, Q- = 2 q_d0_fc
             (differential, x1 = v1p - v1n);
  noise.sp   (with noise only) the split by device of benches/noise_post.py
             (noise_front_nv, dac_white_nv, dac_gain_noise_ppm), and from the same spectra
             the model's noise terms: the front end as white + 1/f (fit over 10 Hz .. 25 kHz),
             the main devices' white floor as dac_white, and the band-limited part (every
             device upstream of the main gates, plus the main devices' own 1/f) as white
             below a pole with a 1/f corner (fit over 10 Hz .. 10 MHz). Currents are
             input-referred densities times G_in. Each is an estimate from .noise: ngspice
             has no periodic noise analysis.
The gain stage delay t_d is the design budget of lavrin/loop.py (3 ns), not a run.
Nothing is read from another corner or run. Any failed simulation, missing file or unread
figure raises BenchError.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd().resolve()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from lavrin import loop  # noqa: E402
from lavrin.model import write_params  # noqa: E402
import noise_post  # noqa: E402

WEIGHTS = {1: 0.436, 2: 0.436, 3: 0.064, 4: 0.064}   # DAC states over a clock (gnet_post)
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
NOISE_TERMS = ("fe_white", "fe_fc", "dac_white", "dac_ref", "dac_ref_fc")


class BenchError(Exception):
    pass


def env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"${name} is not set (run through signoff)")
    return val


def flatten(path, seen=()):
    """Lines of a deck with its `.include $ROOT/...` lines read in, and $PDK_ROOT and $ROOT
    named."""
    path = Path(path)
    if path in seen:
        raise BenchError(f"{path}: included in itself")
    out = []
    for line in path.read_text().splitlines():
        m = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.I)
        if m:
            out += flatten(ROOT / m.group(1), seen + (path,))
            continue
        if "$PDK_ROOT" in line:
            line = line.replace("$PDK_ROOT", env("PDK_ROOT"))
        out.append(line.replace("$ROOT", str(ROOT)))
    return out


def spice(name, deck, header, netlist, folder):
    """Run benches/<deck> at the corner in folder/<name>; returns (folder, printed figures)."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    body = flatten(ROOT / "benches" / deck)
    body = [ln for ln in body[1:] if not re.match(r"\s*\.end\s*$", ln, re.I)]
    text = [f"* {name}: {deck} at corner {os.environ.get('SIGNOFF_CORNER', '?')} "
            f"(benches/loop_params.py)",
            f".include {header}", f".include {netlist}"] + body + [".end"]
    (run / "run.sp").write_text("\n".join(text) + "\n")
    kit = Path(env("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    init += [f"osdi {kit / o}" for o in OSDI]
    (run / ".spiceinit").write_text("\n".join(init) + "\n")
    e = dict(os.environ, OMP_NUM_THREADS="1", ROOT=str(ROOT))
    res = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, env=e)
    log = res.stdout + res.stderr
    (run / "run.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if re.search(r"^\s*error|simulation\(s\) aborted|timestep too small|no such vector", ln, re.I)]
    if res.returncode != 0 or bad:
        raise BenchError(f"{deck}: ngspice failed (exit {res.returncode}) in {run}: "
                         + "; ".join(bad[:3]))
    figs = {}
    for ln in res.stdout.splitlines():
        m = re.match(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", ln)
        if m:
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return run, figs


def need(figs, key, deck):
    if key not in figs or not math.isfinite(figs[key]):
        raise BenchError(f"{deck}: no figure {key}")
    return figs[key]


def post(script, run, *args):
    """Figures printed by a bench's post script run in that bench's folder."""
    e = dict(os.environ, SIGNOFF_DIR=str(run), ROOT=str(ROOT))
    res = subprocess.run([sys.executable, str(ROOT / "benches" / script), *args], cwd=run,
                         capture_output=True, text=True, env=e)
    if res.returncode != 0:
        raise BenchError(f"{script} {' '.join(args)}: {res.stderr.strip()[-400:]}")
    figs = {}
    for ln in res.stdout.splitlines():
        m = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def gin_poly(run):
    """G_in(u) of degree 5 from gm_hd_dc.txt (columns: sweep, vdiff, sweep, idiff)."""
    rows = [ln.split() for ln in (run / "gm_hd_dc.txt").read_text().splitlines() if ln.strip()]
    data = np.array([[float(r[1]), float(r[3])] for r in rows if len(r) == 4])
    if len(data) < 40 or data[:, 0].min() > -0.39 or data[:, 0].max() < 0.39:
        raise BenchError("gm_hd_dc.txt: the DC transfer does not cover +-0.4 V")
    coef = np.polynomial.polynomial.polyfit(data[:, 0], data[:, 1], 5)
    resid = data[:, 1] - np.polynomial.polynomial.polyval(data[:, 0], coef)
    return coef, float(np.max(np.abs(resid)))


def summing_g(run):
    """G1s and G2s: d(isum)/dx at x = 0 of the x1 and x2 sweeps, time-weighted."""
    out = []
    for sweep in ("x1", "x2"):
        acc = 0.0
        for s, w in WEIGHTS.items():
            rows = (run / f"gnet_s{s}_{sweep}.txt").read_text().splitlines()
            names = rows[0].split()
            vals = np.array([[float(v) for v in r.split()] for r in rows[1:] if r.strip()])
            x = vals[:, names.index("x")]
            isum = vals[:, names.index("isum")]
            mid = len(x) // 2
            acc += w * (isum[mid + 1] - isum[mid - 1]) / (x[mid + 1] - x[mid - 1])
        out.append(acc)
    return out


def band_limited_fit(freq, dens2):
    """dens2 = R (1 + fk / f) / (1 + (f / fp)^2) over 10 Hz .. 10 MHz: fp on a grid (20 a
    decade, 1 kHz .. 1 MHz), R and R fk by weighted least squares. Returns (R, fk, fp)."""
    f = np.asarray(freq)
    y = np.asarray(dens2)
    sel = (f >= 10.0) & (f <= 1e7)
    f, y = f[sel], y[sel]
    best = None
    for fp in 10.0 ** np.arange(3.0, 6.0001, 0.05):
        z = y * (1.0 + (f / fp) ** 2)
        a = np.vstack([np.ones_like(f), 1.0 / f]).T / z[:, None]
        coef, *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
        model = (coef[0] + coef[1] / f) / (1.0 + (f / fp) ** 2)
        err = float(np.sum(np.log(np.maximum(model, 1e-60) / y) ** 2))
        if coef[0] > 0 and coef[1] >= 0 and (best is None or err < best[0]):
            best = (err, coef[0], coef[1] / coef[0], fp)
    if best is None:
        raise BenchError("noise: no fit of the band-limited DAC noise")
    return best[1], best[2], best[3]


def corner_params(folder, header, netlist, noise=True):
    """Block runs at the corner into folder; returns (params, figures): params a dict of
    every model parameter, figures the block runs' own figures to print beside them. With
    noise=False the noise deck is not run and every noise term is zero."""
    gm_run, _ = spice("gm", "gm_hd.sp", header, netlist, folder)
    coef, resid = gin_poly(gm_run)
    _, dac = spice("dac", "dac_iso.sp", header, netlist, folder)
    q_pos = -2.0 * need(dac, "q_d1_fc", "dac_iso.sp") * 1e-15
    q_neg = 2.0 * need(dac, "q_d0_fc", "dac_iso.sp") * 1e-15
    gnet_run, _ = spice("gnet", "gnet.sp", header, netlist, folder)
    gn = post("gnet_post.py", gnet_run)
    ig = post("gnet_post.py", gnet_run, "intgain")
    g1s, g2s = summing_g(gnet_run)

    g_in = coef[1]
    i_pulse = 0.5 * (q_pos + q_neg) / ((1.0 - loop.RZ) * loop.T)     # 2 I_DAC
    p = {"t_clk": loop.T, "rz": loop.RZ, "c1": loop.C1, "c2": loop.C2,
         **{f"gin_a{i}": float(coef[i]) for i in range(6)},
         "g1": need(gn, "gnet1_x0_ns", "gnet_post") * 1e-9,
         "g2": need(gn, "gnet2_x0_ns", "gnet_post") * 1e-9,
         "g12": need(ig, "g12_us", "gnet_post intgain") * 1e-6,
         "g1s": g1s, "g2s": g2s, "t_d": loop.TD_DESIGN, "q_pos": q_pos, "q_neg": q_neg,
         **{key: 0.0 for key in NOISE_TERMS}, "dac_ref_pole": 1e3}
    figs = {"gin_fit_resid_na": resid * 1e9, "gin_us": g_in * 1e6, "i_pulse_ua": i_pulse * 1e6}

    if noise:
        noise_run, _ = spice("noise", "noise.sp", header, netlist, folder)
        freq, grp = noise_post.split_spectra(str(noise_run))
        figs.update(noise_post.split_figures(str(noise_run), g_in=g_in, i_dac2=i_pulse))
        a_fe, b_fe = noise_post.fit_white_flicker(freq, grp["front"])
        a_main, _ = noise_post.fit_white_flicker(freq, grp["main"])
        lf = [u + max(m - a_main, 0.0) for u, m in zip(grp["up"], grp["main"])]
        r_ref, fk_ref, fp_ref = band_limited_fit(freq, lf)
        p.update(fe_white=math.sqrt(a_fe), fe_fc=b_fe / a_fe,
                 dac_white=math.sqrt(a_main) * g_in,
                 dac_ref=math.sqrt(r_ref) * g_in, dac_ref_fc=fk_ref, dac_ref_pole=fp_ref)
        figs["dac_ref_ppm_rthz"] = math.sqrt(r_ref) * g_in / i_pulse * 1e6

    for key in ("g12", "g1s", "g2s", "q_pos", "q_neg", "gin_a1"):
        if not p[key] > 0:
            raise BenchError(f"{key} = {p[key]:.4g}: must be positive (polarity of the blocks)")
    return p, figs


def noiseless(p):
    """The same parameters with every noise term at zero."""
    return dict(p, **{key: 0.0 for key in NOISE_TERMS})


def write(folder, p, bench):
    """Write p as lavrin_loop.params in folder; returns its path."""
    pfile = folder / "lavrin_loop.params"
    write_params(pfile, p, title=f"lavrin loop model parameters at corner "
                 f"{os.environ.get('SIGNOFF_CORNER', '?')}, written by benches/{bench} from "
                 f"the block runs in this folder")
    return pfile


def print_params(p, figs):
    """Prints each model parameter (p_NAME) and each block figure it came from."""
    for key, val in p.items():
        print(f"p_{key} = {val:.6g}")
    for key, val in figs.items():
        print(f"{key} = {val:.5g}")


def bench_main(name, main):
    """Runs a command bench's main(); any failure is a message and exit status 1."""
    from lavrin.measure import MeasureError
    from lavrin.model import ModelError
    try:
        sys.exit(main())
    except (BenchError, ModelError, MeasureError, SystemExit, OSError, ValueError) as exc:
        if isinstance(exc, SystemExit) and exc.code in (0, None):
            raise
        print(f"{name}: {exc}", file=sys.stderr)
        sys.exit(1)

