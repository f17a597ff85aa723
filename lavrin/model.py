"""Driver of the real-number loop model of lavrin (model/lavrin_loop.sv).

The model is compiled with Verilator (`verilator --binary`), or with Icarus Verilog
(`iverilog -g2012`, sim="icarus"), into a folder given by the caller or a temporary one,
never into the repository. Both run the same source; Verilator takes about 8 s to build
and well under a second for 2^16 clocks, Icarus about 25 s of CPU for 2^16 clocks.

Input: a DC level (`dc`, volts differential) or a sine of amplitude 0.4 V 10^(dBFS/20)
(full scale 0.4 V differential) at a coherent frequency: f = k fs / N with k the odd bin
nearest to `fin` (5 kHz unless given), so that a stream of N clocks holds a whole odd
number of periods.

    python3 -m lavrin.model --params FILE --clocks N (--dbfs X | --dc V) [--seed S]
                            [--fin HZ] [--out STREAM] [--workdir DIR] [--sim verilator|icarus]

prints `name = value` lines: the input, and sndr_db (Hann FFT over 25 kHz, lavrin.measure)
for a tone or the corrected mean (64 clocks discarded, 512 counted, K of the design:
lavrin.measure.k_design) for a DC input. Any
compile or run error, a bad parameter file or a short stream exits non-zero with a message.

`run()` is the function that tests and scripts call; `write_params()` writes a parameter
file from a dict and `ideal_params()` gives the design values of lavrin/loop.py.
"""

import argparse
import hashlib
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from lavrin import loop
from lavrin.measure import MeasureError, corrected_mean, k_design, read_stream, sndr_db

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "lavrin_loop.sv", ROOT / "model" / "lavrin_loop_run.sv"]
TOP = "lavrin_loop_run"
U_FS = 0.4            # V differential, full scale (the DAC's, set at typical)
BAND = 25e3           # Hz

# Parameter names of the file, in the model's order (model/lavrin_loop.sv), with units.
PARAMS = {
    "t_clk": "s, clock period",
    "rz": "return-to-zero part of the clock (CLK high)",
    "c1": "F per side, first integrator",
    "c2": "F per side, second integrator",
    "gin_a0": "A, G_in(u) = a0 + a1 u + ... + a5 u^5 (u differential, current differential)",
    "gin_a1": "A/V",
    "gin_a2": "A/V^2",
    "gin_a3": "A/V^3",
    "gin_a4": "A/V^4",
    "gin_a5": "A/V^5",
    "g1": "S, net node-1 conductance (leak), averaged over a clock",
    "g2": "S, net node-2 conductance (leak)",
    "g12": "S, G12",
    "g1s": "S, feed-forward G1s",
    "g2s": "S, G2s",
    "t_d": "s, gain stage delay before the decision",
    "q_pos": "C, DAC pulse charge (differential) when D = 1",
    "q_neg": "C, DAC pulse charge (magnitude) when D = 0",
    "fe_white": "V/rtHz, front end, input referred, white (estimate from .noise)",
    "fe_fc": "Hz, its 1/f corner (0: none)",
    "dac_white": "A/rtHz, DAC current noise, white part (estimate from .noise)",
    "dac_ref": "A/rtHz, DAC pulse current noise, band-limited part below its pole (estimate from .noise)",
    "dac_ref_fc": "Hz, 1/f corner of the band-limited part (0: none)",
    "dac_ref_pole": "Hz, pole of the band-limited part",
}


class ModelError(Exception):
    """A parameter file, a build or a run of the model that cannot give a result."""


def ideal_params(**changes):
    """The ideal loop of lavrin/loop.py (design numbers, no leak, no noise, Q+ = Q-)."""
    q = 2.0 * loop.I_DAC * loop.PULSE * loop.T
    p = {"t_clk": loop.T, "rz": loop.RZ, "c1": loop.C1, "c2": loop.C2,
         "gin_a0": 0.0, "gin_a1": loop.G_IN, "gin_a2": 0.0, "gin_a3": 0.0, "gin_a4": 0.0,
         "gin_a5": 0.0, "g1": 0.0, "g2": 0.0, "g12": loop.G12_BUILT, "g1s": loop.G1S_BUILT,
         "g2s": loop.G2S_CHOSEN, "t_d": loop.TD_DESIGN, "q_pos": q, "q_neg": q,
         "fe_white": 0.0, "fe_fc": 0.0, "dac_white": 0.0, "dac_ref": 0.0, "dac_ref_fc": 0.0,
         "dac_ref_pole": 1e3}
    for key, val in changes.items():
        if key not in PARAMS:
            raise ModelError(f"ideal_params: unknown parameter '{key}'")
        p[key] = float(val)
    return p


def write_params(path, params, title="lavrin loop model parameters"):
    """Write a parameter file (`name = value`, SI units) from a dict holding every name."""
    names = set(params)
    if names != set(PARAMS):
        extra = sorted(names - set(PARAMS))
        missing = sorted(set(PARAMS) - names)
        raise ModelError(f"{path}: parameters unknown {extra}, missing {missing}")
    lines = [f"# {title}"]
    for key, what in PARAMS.items():
        val = float(params[key])
        if not math.isfinite(val):
            raise ModelError(f"{path}: {key} = {val} is not finite")
        lines.append(f"{key} = {val:.10g}    # {what}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """Read a parameter file as the model does; unknown, repeated or missing names, and a
    value that is not one number, raise ModelError naming the file and line."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise ModelError(f"{path}: cannot read: {exc.strerror}") from None
    out = {}
    for lineno, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        if "=" not in line:
            raise ModelError(f"{path}:{lineno}: not a 'name = value' line")
        name, value = (s.strip() for s in line.split("=", 1))
        if name not in PARAMS:
            raise ModelError(f"{path}:{lineno}: unknown parameter '{name}'")
        if name in out:
            raise ModelError(f"{path}:{lineno}: parameter '{name}' given twice")
        try:
            val = float(value)
        except ValueError:
            raise ModelError(f"{path}:{lineno}: value of '{name}' is not one number: '{value}'") from None
        if not math.isfinite(val):
            raise ModelError(f"{path}:{lineno}: value of '{name}' is not finite")
        out[name] = val
    missing = [n for n in PARAMS if n not in out]
    if missing:
        raise ModelError(f"{path}: missing parameter(s) {', '.join(missing)}")
    return out


def tone_bin(clocks, fs, fin=5e3):
    """Odd FFT bin nearest to fin for a stream of `clocks` samples at fs."""
    k = int(round(fin * clocks / fs))
    if k % 2 == 0:
        k += 1 if fin * clocks / fs >= k else -1
    k = max(k, 1)
    if k * fs / clocks > BAND:
        raise ModelError(f"tone bin {k} of {clocks} clocks is above the 25 kHz band")
    return k


def _digest(sim):
    h = hashlib.sha256(sim.encode())
    for src in SOURCES:
        h.update(src.read_bytes())
    return h.hexdigest()[:16]


def build(workdir, sim="verilator"):
    """Compile the model into workdir (reused when the sources are unchanged). Returns the
    command that runs it (a list)."""
    workdir = Path(workdir).resolve()
    root = ROOT.resolve()
    if root in [workdir, *workdir.parents] and (root / "build") not in [workdir, *workdir.parents]:
        raise ModelError(f"{workdir}: inside the repository; build under build/ or outside it")
    out = workdir / f"lavrin_loop_{sim}_{_digest(sim)}"
    if sim == "verilator":
        exe = out / "lavrin_loop_run"
        cmd = ["verilator", "--binary", "-j", "1", "--timing", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--top-module", TOP, "-Mdir", str(out), "-o", "lavrin_loop_run",
               *map(str, SOURCES)]
        run_cmd = [str(exe)]
    elif sim == "icarus":
        exe = out / "lavrin_loop.vvp"
        cmd = ["iverilog", "-g2012", "-s", TOP, "-o", str(exe), *map(str, SOURCES)]
        run_cmd = ["vvp", "-n", str(exe)]
    else:
        raise ModelError(f"unknown simulator '{sim}' (verilator or icarus)")
    if exe.exists():
        return run_cmd
    tool = cmd[0]
    if shutil.which(tool) is None:
        raise ModelError(f"{tool} is not on PATH")
    out.mkdir(parents=True, exist_ok=True)
    res = subprocess.run(cmd, cwd=out, capture_output=True, text=True)
    if res.returncode != 0 or not exe.exists():
        tail = "\n".join((res.stdout + res.stderr).strip().splitlines()[-20:])
        shutil.rmtree(out, ignore_errors=True)
        raise ModelError(f"{tool} failed to build the model (exit {res.returncode}):\n{tail}")
    return run_cmd


def run(params, clocks, dbfs=None, dc=None, seed=1, out=None, workdir=None, fin=5e3,
        sim="verilator"):
    """Run the model for `clocks` clocks from a sine (dbfs) or a DC input (dc).

    params: a parameter file path or a dict of every parameter (written to the run folder).
    Returns a dict: d (+1/-1 array), x1 (V at each CLK rise), stream (path), fs, and for a
    tone amp_v, f_sig_hz, bin.
    """
    if (dbfs is None) == (dc is None):
        raise ModelError("give either dbfs (a sine) or dc (a DC level)")
    if not isinstance(clocks, int) or clocks < 1:
        raise ModelError(f"clocks = {clocks!r}: must be a positive integer")
    tmp = None
    if workdir is None:
        tmp = tempfile.TemporaryDirectory(prefix="lavrin_model_")
        workdir = tmp.name
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    try:
        if isinstance(params, dict):
            pfile = workdir / f"params_{os.getpid()}_{seed}.txt"
            write_params(pfile, params)
        else:
            pfile = Path(params)
        p = read_params(pfile)
        fs = 1.0 / p["t_clk"]
        result = {"fs": fs}
        if dbfs is not None:
            if not math.isfinite(dbfs) or dbfs > 0:
                raise ModelError(f"dbfs = {dbfs}: must be a finite level at or below 0 dBFS")
            k = tone_bin(clocks, fs, fin)
            amp = U_FS * 10.0 ** (dbfs / 20.0)
            freq = k * fs / clocks
            plus = [f"+amp={amp!r}", f"+freq={freq!r}", "+dc=0"]
            result.update(amp_v=amp, f_sig_hz=freq, bin=k)
        else:
            if not math.isfinite(dc):
                raise ModelError(f"dc = {dc}: not finite")
            plus = [f"+dc={float(dc)!r}", "+amp=0", "+freq=0"]
        stream = Path(out) if out is not None else workdir / f"stream_{os.getpid()}_{seed}.txt"
        if stream.exists():
            stream.unlink()
        run_cmd = build(workdir, sim)
        cmd = run_cmd + [f"+params={pfile.resolve()}", f"+seed={int(seed)}",
                         f"+clocks={clocks}", f"+out={stream.resolve()}", *plus]
        res = subprocess.run(cmd, capture_output=True, text=True)
        log = (res.stdout + res.stderr).strip()
        if res.returncode != 0 or "FATAL" in log.upper() or "%Error" in log:
            tail = "\n".join(log.splitlines()[-10:])
            raise ModelError(f"model run failed (exit {res.returncode}):\n{tail}")
        try:
            d, x1 = read_stream(stream)
        except MeasureError as exc:
            raise ModelError(f"model run wrote no valid stream: {exc}") from None
        if len(d) != clocks:
            raise ModelError(f"{stream}: {len(d)} clocks, asked for {clocks}")
        result.update(d=d, x1=x1, stream=str(stream))
        return result
    finally:
        if tmp is not None:
            tmp.cleanup()


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m lavrin.model", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--params", required=True, help="parameter file (name = value lines)")
    ap.add_argument("--clocks", type=int, required=True)
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--dbfs", type=float, help="sine level, dB of the 0.4 V full scale")
    src.add_argument("--dc", type=float, help="DC input, volts differential")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--fin", type=float, default=5e3, help="tone near this frequency (Hz)")
    ap.add_argument("--out", help="bitstream file to write (format v1)")
    ap.add_argument("--workdir", help="build and run folder (default: a temporary one)")
    ap.add_argument("--sim", choices=["verilator", "icarus"], default="verilator")
    args = ap.parse_args(argv)
    try:
        r = run(args.params, args.clocks, dbfs=args.dbfs, dc=args.dc, seed=args.seed,
                out=args.out, workdir=args.workdir, fin=args.fin, sim=args.sim)
        print(f"clocks = {args.clocks}")
        print(f"seed = {args.seed}")
        if args.dbfs is not None:
            print(f"amp_v = {r['amp_v']:.6g}")
            print(f"f_sig_hz = {r['f_sig_hz']:.6g}")
            try:
                s = sndr_db(r["d"], r["fs"], BAND, r["f_sig_hz"])
            except MeasureError as exc:
                raise ModelError(str(exc)) from None
            print(f"sndr_db = {s:.3f}")
        else:
            print(f"dc_v = {args.dc:.6g}")
            try:
                m = corrected_mean(r["d"], r["x1"], k_design(), 64, 512)
            except MeasureError as exc:
                raise ModelError(str(exc)) from None
            print(f"corrected_mean = {m:.6g}")
    except ModelError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
