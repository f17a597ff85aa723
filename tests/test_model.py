"""Tests of the real-number loop model (model/lavrin_loop.sv through lavrin.model).

Numbers worked by hand use the ideal loop of lavrin/loop.py: a DAC pulse carries
Q = 2 I_DAC 0.872 T = 613.1 fC, so the DAC's mean current for d = 1 is Q/T = 7.848 uA and
a current i at low frequency moves the stream's mean by i / (Q/T). A noise current of
one-sided density S (A/rtHz) then gives the stream d (+-1) a density (S / (Q/T))^2 per Hz
at low frequency.
"""

import math
import subprocess

import numpy as np
import pytest

from lavrin import loop
from lavrin.measure import _hann, corrected_mean, k_design, sndr_db
from lavrin.model import ModelError, build, ideal_params, read_params, run, write_params

FS = 1.0 / loop.T
QT = 2 * loop.I_DAC * loop.PULSE            # Q/T, A: 7.848 uA
BAND = 25e3


@pytest.fixture(scope="session")
def workdir(tmp_path_factory):
    wd = tmp_path_factory.mktemp("model")
    build(wd)                               # Verilator, once for the session
    return wd


def inband_psd(d, fs=FS, band=BAND):
    """One-sided density of d (per Hz) in bins 3..kb of a Hann periodogram, and the bins'
    frequencies."""
    n = len(d)
    w = _hann(n)
    p = 2.0 * np.abs(np.fft.rfft(w * (d - d.mean()))) ** 2 / (fs * np.sum(w * w))
    kb = math.floor(band * n / fs)
    k = np.arange(3, kb + 1)
    return p[k], k * fs / n


# Against the ideal loop of lavrin/loop.py.

def test_sqnr_matches_ideal_loop(workdir):
    n = 2 ** 16
    r = run(ideal_params(), n, dbfs=-6.0, workdir=workdir)
    amp, f = r["amp_v"], r["f_sig_hz"]
    assert r["bin"] % 2 == 1 and abs(f - 5e3) < FS / n
    ref = loop.simulate_fn(loop.design(leak=0.0), lambda t: amp * math.sin(2 * math.pi * f * t), n)
    got = sndr_db(r["d"], FS, BAND, f)
    want = sndr_db(ref["d"], FS, BAND, f)
    assert want > 90
    assert abs(got - want) < 1.0, (got, want)


@pytest.mark.parametrize("dc", [-0.2, 0.2])
def test_corrected_mean_matches_ideal_loop(workdir, dc):
    r = run(ideal_params(), 577, dc=dc, workdir=workdir)
    m = corrected_mean(r["d"], r["x1"], k_design())
    ref = loop.simulate(loop.design(leak=0.0), np.full(577, dc))
    m_ref = corrected_mean(ref["d"], ref["x1r"], k_design())
    assert abs(m - m_ref) < 1e-3, (m, m_ref)            # 0.1 %FS
    # by hand: G_in dc / (Q/T) = 19.6 uS x 0.2 V / 7.848 uA = 0.49949
    assert m == pytest.approx(math.copysign(0.49949, dc), abs=1e-3)


def test_icarus_runs_the_same_model(workdir):
    """Icarus builds and runs the same source; its corrected mean agrees."""
    a = run(ideal_params(), 577, dc=0.1, workdir=workdir)
    b = run(ideal_params(), 577, dc=0.1, workdir=workdir, sim="icarus")
    ma = corrected_mean(a["d"], a["x1"], k_design())
    mb = corrected_mean(b["d"], b["x1"], k_design())
    assert abs(ma - mb) < 1e-3 and ma == pytest.approx(0.2497, abs=1e-3)


def test_dac_asymmetry_offset(workdir):
    """Q+ = Q (1 + e), Q- = Q (1 - e) at zero input: charge balance p Q+ = (1 - p) Q-
    gives a mean of -e; e = 0.5 % reads -0.5 %FS."""
    q = QT * loop.T
    r = run(ideal_params(q_pos=q * 1.005, q_neg=q * 0.995), 4096 + 1, dc=0.0, workdir=workdir)
    m = corrected_mean(r["d"], r["x1"], k_design(), 64, 4096 - 64)
    assert m == pytest.approx(-0.005, abs=4e-4)


# Noise (design review R22).

def test_white_dac_noise_keeps_its_density(workdir):
    """dac_white = 1e-6 Q/T per rtHz: multiplied by d in the pulse and by the alternation
    in RZ, |state| = 1 at every step, so the stream's density stays (1e-6)^2 = 1e-12 /Hz
    in band (zero input; the noiseless stream has no in-band noise there)."""
    n = 2 ** 18
    quiet, _ = inband_psd(run(ideal_params(), n, dc=0.0, workdir=workdir)["d"])
    noisy, _ = inband_psd(run(ideal_params(dac_white=1e-6 * QT), n, dc=0.0, seed=2,
                              workdir=workdir)["d"])
    assert quiet.mean() < 1e-15
    assert 10 * math.log10((noisy.mean() - quiet.mean()) / 1e-12) == pytest.approx(0.0, abs=0.6)


def test_front_end_white_noise_density(workdir):
    """fe_white = 1e-6 Q/T / G_in V/rtHz at the input: 1e-12 /Hz in the stream."""
    n = 2 ** 18
    noisy, _ = inband_psd(run(ideal_params(fe_white=1e-6 * QT / loop.G_IN), n, dc=0.0,
                              seed=3, workdir=workdir)["d"])
    assert 10 * math.log10(noisy.mean() / 1e-12) == pytest.approx(0.0, abs=0.6)


def test_front_end_flicker_shape(workdir):
    """With a 1/f corner of 5 kHz the density is 1e-12 (1 + 5 kHz / f): about 5.7 times
    the white level over 300 Hz .. 2.4 kHz."""
    n = 2 ** 18
    p, f = inband_psd(run(ideal_params(fe_white=1e-6 * QT / loop.G_IN, fe_fc=5e3), n,
                          dc=0.0, seed=3, workdir=workdir)["d"])
    sel = (f >= 300) & (f < 2400)
    want = np.mean(1e-12 * (1 + 5e3 / f[sel]))
    assert 10 * math.log10(p[sel].mean() / want) == pytest.approx(0.0, abs=1.5)
    hi = f >= 1e4
    assert 10 * math.log10(p[hi].mean() / np.mean(1e-12 * (1 + 5e3 / f[hi]))) == pytest.approx(0.0, abs=0.6)


def test_band_limited_dac_noise_leaves_the_band(workdir):
    """dac_ref = 1e-5 Q/T per rtHz below a 1 kHz pole. Left stationary it would put
    1e-10 x 1 kHz x (atan(25) - atan(f3 / 1 kHz)) = 1.39e-7 into bins 3..kb (f3 = 146 Hz
    at 2^18 clocks), SNR 59 dB at -6 dBFS. Multiplied by d in the pulse and zero in RZ, at
    zero input (d's low-frequency content zero) it leaves the band: less than 1 % of that.
    At +0.2 V (mean m = 0.4995) it is gain noise: (0.872 m)^2 = 0.190 of that."""
    n = 2 ** 18
    f3 = 3 * FS / n
    hand = 1e-10 * 1e3 * (math.atan(25.0) - math.atan(f3 / 1e3))
    assert hand == pytest.approx(1.386e-7, rel=2e-3)
    bl = ideal_params(dac_ref=1e-5 * QT, dac_ref_pole=1e3)
    bin_w = FS / n
    p0, _ = inband_psd(run(ideal_params(), n, dc=0.0, workdir=workdir)["d"])
    p1, _ = inband_psd(run(bl, n, dc=0.0, seed=4, workdir=workdir)["d"])
    assert (p1.sum() - p0.sum()) * bin_w < 0.01 * hand
    q0 = run(ideal_params(), n, dc=0.2, workdir=workdir)["d"]
    q1 = run(bl, n, dc=0.2, seed=4, workdir=workdir)["d"]
    excess = (inband_psd(q1)[0].sum() - inband_psd(q0)[0].sum()) * bin_w
    m = q0.mean()
    assert 10 * math.log10(excess / ((0.872 * m) ** 2 * hand)) == pytest.approx(0.0, abs=1.0)


def test_seeded_and_reproducible(workdir):
    p = ideal_params(fe_white=100e-9, fe_fc=2e3, dac_white=5e-12, dac_ref=1e-11, dac_ref_fc=1e3,
                     dac_ref_pole=1e5)
    a = run(p, 2000, dbfs=-6.0, seed=7, workdir=workdir)
    b = run(p, 2000, dbfs=-6.0, seed=7, workdir=workdir)
    c = run(p, 2000, dbfs=-6.0, seed=8, workdir=workdir)
    assert np.array_equal(a["d"], b["d"]) and np.array_equal(a["x1"], b["x1"])
    assert not np.array_equal(a["x1"], c["x1"])


# Parameter files and failures.

def test_param_file_round_trip(tmp_path):
    p = ideal_params(g1=65e-9)
    write_params(tmp_path / "p.txt", p)
    assert read_params(tmp_path / "p.txt") == pytest.approx(p)


@pytest.mark.parametrize("edit, msg", [
    (lambda t: t.replace("g12 =", "g13 ="), "unknown parameter 'g13'"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("c2 ")) + "\n",
     "missing parameter"),
    (lambda t: t.replace("g1s = 6.5e-06", "g1s = 6.5e-06x"), "not one number"),
    (lambda t: t + "c1 = 1e-12\n", "given twice"),
])
def test_bad_param_files(workdir, tmp_path, edit, msg):
    good = tmp_path / "good.txt"
    write_params(good, ideal_params())
    bad = tmp_path / "bad.txt"
    bad.write_text(edit(good.read_text()))
    with pytest.raises(ModelError, match=msg):
        run(bad, 100, dc=0.0, workdir=workdir)
    # the model itself refuses the file too (exit status non-zero, the name in its message)
    exe = build(workdir)
    res = subprocess.run(exe + [f"+params={bad}", "+clocks=10", f"+out={tmp_path / 's.txt'}"],
                         capture_output=True, text=True)
    assert res.returncode != 0 and msg in res.stdout + res.stderr


def test_run_errors(workdir, tmp_path):
    with pytest.raises(ModelError, match="either dbfs"):
        run(ideal_params(), 100, workdir=workdir)
    with pytest.raises(ModelError, match="cannot read"):
        run(tmp_path / "none.txt", 100, dc=0.0, workdir=workdir)
    with pytest.raises(ModelError, match="t_d must be"):
        run(ideal_params(t_d=20e-9), 100, dc=0.0, workdir=workdir)


def test_cli_fails_clearly(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("t_clk = 78.125e-9\n")
    res = subprocess.run(["python3", "-m", "lavrin.model", "--params", str(bad), "--clocks", "100",
                          "--dc", "0", "--workdir", str(tmp_path)], capture_output=True, text=True,
                         cwd=str(loop.__file__).rsplit("/lavrin/", 1)[0])
    assert res.returncode == 1 and "missing parameter" in res.stderr
