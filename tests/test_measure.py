"""Tests of lavrin.measure: the specification's five cases (synthetic sine of known SNDR,
inverted stream, known integrator states and mean, worst-case pick in both orders,
truncated file) plus missing file, unparsable line and wrong length."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from make_cases import first_order_stream, ngspice_text, synthetic_wave  # noqa: E402
from lavrin.measure import (MeasureError, _vector, corrected_mean, dc_figures, k_design, read_stream,
                            read_wave, sample_stream, sndr_analysis, sndr_db, worst_case,
                            write_stream)

ROOT = Path(__file__).resolve().parents[1]
FS = 12.8e6
T = 1 / FS
N = 2 ** 16
BAND = 25e3
K_SIG = 25  # coherent bin, 4.88 kHz


# Test streams and files.

def sine_plus_noise(amp, sigma, seed=1):
    n = np.arange(N)
    rng = np.random.default_rng(seed)
    return amp * np.sin(2 * np.pi * K_SIG * n / N), sigma * rng.standard_normal(N)


def expected_sndr(amp, sigma):
    """Known SNDR of a sine plus white noise under sndr_db's definition: the signal
    power amp^2/2 over the white noise power falling in the counted noise bins
    (bins 3..k_band less the 7 main-lobe bins, each one-sided bin holds 2/N of sigma^2)."""
    k_band = math.floor(BAND * N / FS)
    n_noise_bins = (k_band - 3 + 1) - 7
    return 10 * math.log10((amp ** 2 / 2) / (sigma ** 2 * 2 * n_noise_bins / N))


# 1. known SNDR.

def test_sndr_matches_known_value():
    amp, sigma = 0.5, 1e-3
    s, w = sine_plus_noise(amp, sigma)
    want = expected_sndr(amp, sigma)
    got = sndr_db(s + w, FS, BAND)
    assert abs(got - want) < 1.0, (got, want)


def test_sndr_catches_factor_of_two():
    amp, sigma = 0.5, 1e-3
    s, w = sine_plus_noise(amp, sigma)
    ref = sndr_db(s + w, FS, BAND)
    # noise power doubled: 3.01 dB lower
    assert abs(ref - sndr_db(s + math.sqrt(2) * w, FS, BAND) - 10 * math.log10(2)) < 0.1
    # amplitude doubled: 6.02 dB higher
    assert abs(sndr_db(2 * s + w, FS, BAND) - ref - 20 * math.log10(2)) < 0.1
    # given signal frequency gives the same answer as the search
    assert sndr_db(s + w, FS, BAND, f_sig=K_SIG * FS / N) == pytest.approx(ref)


def test_sndr_counts_distortion():
    amp, sigma = 0.5, 1e-6
    n = np.arange(N)
    s, w = sine_plus_noise(amp, sigma)
    hd3 = 1e-3 * amp * np.sin(2 * np.pi * 3 * K_SIG * n / N)  # -60 dBc, in band
    assert sndr_db(s + w + hd3, FS, BAND) == pytest.approx(60.0, abs=0.1)


def test_sndr_of_second_order_bitstream():
    """A DT 2nd-order 1-bit modulator at -6 dBFS, OSR 256: far above 78 dB, and the same
    stream with one bit flipped in eight (a gross error) reads far lower."""
    n = np.arange(N)
    u = 0.5 * np.sin(2 * np.pi * K_SIG * n / N)
    i1 = i2 = 0.0
    d = np.empty(N)
    for k in range(N):
        d[k] = 1.0 if i2 >= 0 else -1.0
        i1 += u[k] - d[k]
        i2 += i1 - d[k]
    good = sndr_db(d, FS, BAND)
    assert good > 95
    bad = d.copy()
    bad[::8] *= -1
    assert sndr_db(bad, FS, BAND) < good - 20


def test_sndr_rejects_bad_input():
    with pytest.raises(MeasureError):
        sndr_db(np.ones(N), FS, BAND)            # no signal, no noise
    with pytest.raises(MeasureError):
        sndr_db(np.ones(16), FS, BAND)           # too short
    with pytest.raises(MeasureError):
        sndr_db(np.ones(N), FS, FS)              # band beyond fs/2
    s, w = sine_plus_noise(0.5, 1e-3)
    with pytest.raises(MeasureError):
        sndr_db(s + w, FS, BAND, f_sig=100e3)    # signal outside the band


def off_bin_tone(k0, snr_db, seed=5):
    """A tone at (fractional) bin k0 plus white noise whose power over the whole band
    (0, 25 kHz] is the tone's power less snr_db."""
    n = np.arange(N)
    amp = 0.5
    k_band = math.floor(BAND * N / FS)
    sigma = math.sqrt(amp ** 2 / 2 / 10 ** (snr_db / 10) / (2 * k_band / N))
    rng = np.random.default_rng(seed)
    return amp * np.sin(2 * np.pi * k0 * n / N + 0.3) + sigma * rng.standard_normal(N)


def test_sndr_refuses_off_bin_tone_it_cannot_read():
    """0.37 bin off a bin centre with an SNR of 80 dB: Hann leakage beyond +-3 bins is
    -43 dBc and beyond +-16 bins still -77 dBc, above the noise: refused, not read as 43 dB."""
    x = off_bin_tone(25.37, 80.0)
    with pytest.raises(MeasureError, match="off a bin centre"):
        sndr_db(x, FS, BAND)
    with pytest.raises(MeasureError, match="coherent tone"):
        sndr_db(x, FS, BAND, f_sig=25.37 * FS / N)


@pytest.mark.parametrize("k0, snr", [(25.37, 40.0), (25.5, 50.0), (60.37, 60.0)])
def test_sndr_reads_off_bin_tone_with_wider_lobe(k0, snr):
    """Where the leakage is small against the noise, the lobe widens and the SNDR is read
    right: the known SNR less the noise inside the wider lobe and the DC bins."""
    a = sndr_analysis(off_bin_tone(k0, snr), FS, BAND)
    k_band = math.floor(BAND * N / FS)
    want = snr + 10 * math.log10(k_band / a["noise_bins"])
    assert a["lobe"] > 3 and abs(a["bin"] + a["offset_bins"] - k0) < 0.02
    assert a["sndr_db"] == pytest.approx(want, abs=0.5)


def test_sndr_coherent_tone_keeps_the_narrow_lobe():
    a = sndr_analysis(off_bin_tone(25, 80.0), FS, BAND)
    assert a["lobe"] == 3 and a["offset_bins"] == pytest.approx(0.0, abs=0.01)


# 2. inverted stream.

def test_inverted_stream():
    q = 1 / k_design()
    u = np.full(600, 0.3) + 0.05 * np.sin(np.arange(600) / 7)
    d, x1 = first_order_stream(u, q)
    m = corrected_mean(d, x1, k_design())
    assert corrected_mean(-d, -x1, k_design()) == pytest.approx(-m, abs=1e-12)
    s, w = sine_plus_noise(0.5, 1e-3)
    assert sndr_db(-(s + w), FS, BAND) == pytest.approx(sndr_db(s + w, FS, BAND), abs=1e-9)


# 3. known states and mean.

def test_k_design():
    q = 2 * 4.5e-6 * 0.872 * 78.125e-9 / 24e-12
    assert q == pytest.approx(25.5e-3, rel=2e-3)
    assert k_design() == pytest.approx(1 / q, rel=1e-12)


@pytest.mark.parametrize("mean", [0.0, 0.3, -0.5, 0.123456])
def test_corrected_mean_known_states(mean):
    K = k_design()
    q = 1 / K
    rng = np.random.default_rng(3)
    u = mean + 0.2 * rng.standard_normal(577)
    u[64:576] += mean - u[64:576].mean()       # window mean exactly `mean`
    d, x1 = first_order_stream(u, q, x0=0.01)
    assert corrected_mean(d, x1, K) == pytest.approx(mean, abs=1e-9)


def test_corrected_mean_formula_by_hand():
    d = np.array([1, -1, 1, 1, -1])
    x1 = np.array([0.0, 0.01, 0.02, 0.04, 0.03, 0.05])
    m = corrected_mean(d, x1, K=10.0, discard=1, n=3)
    assert m == pytest.approx((-1 + 1 + 1) / 3 + 10.0 * (0.03 - 0.01) / 3, abs=1e-15)


def test_corrected_mean_too_short():
    d = np.ones(576, dtype=int)
    with pytest.raises(MeasureError):
        corrected_mean(d, np.zeros(576), k_design())
    with pytest.raises(MeasureError):
        corrected_mean(np.zeros(577, dtype=int), np.zeros(577), k_design())


def test_dc_figures():
    f = dc_figures(-0.49, 0.004, 0.51)
    assert f["offset_pct"] == pytest.approx(0.4)
    assert f["gain_error_pct"] == pytest.approx(0.0, abs=1e-12)
    assert f["inl_pct"] == pytest.approx(0.6)  # |0.004 - (0.51 - 0.49)/2|
    with pytest.raises(MeasureError):
        dc_figures(-0.5, float("nan"), 0.5)


# 4. worst-case pick.

def test_worst_case_order_independent():
    sndr = {"tt": 81.2, "ss_cold": 78.4, "ff_hot": 79.9, "sf_cold": 80.3, "fs_cold": 78.9}
    fwd = worst_case(sndr, "sndr_db")
    rev = worst_case(dict(reversed(list(sndr.items()))), "sndr_db")
    lst = worst_case(list(reversed(list(sndr.items()))), "sndr_db")
    assert fwd == rev == lst == ("ss_cold", 78.4) == worst_case(sndr)
    power = [("tt", 24.6), ("ff_hot", 27.1), ("ss_cold", 22.0)]
    assert worst_case(power, "power_uw", lower_is_worse=False) == ("ff_hot", 27.1)
    assert worst_case(power[::-1], "power_uw", lower_is_worse=False) == ("ff_hot", 27.1)


def test_worst_case_ties_and_dicts():
    a = [("tt", 1.0), ("ff_hot", 0.5), ("ss_cold", 0.5)]
    assert worst_case(a, "x") == worst_case(a[::-1], "x") == ("ff_hot", 0.5)
    nested = {"tt": {"gnet_min_ns": 3.0}, "ss_cold": {"gnet_min_ns": -0.2}}
    pick = worst_case(nested, "gnet_min_ns")
    assert pick == ("ss_cold", -0.2)
    assert worst_case(dict(reversed(list(nested.items()))), "gnet_min_ns") == pick


def test_worst_case_rejects():
    for bad in ({}, [("tt", 1.0), ("tt", 2.0)], {"tt": float("nan")}, {"tt": float("inf")},
                {"tt": None}, {"tt": "78"}, {"tt": {"other": 1.0}}):
        with pytest.raises(MeasureError):
            worst_case(bad, "sndr_db")


# 5. files.

def make_stream_file(tmp_path, n=577):
    q = 1 / k_design()
    u = np.full(n, 0.25)
    d, x1 = first_order_stream(u, q)
    path = tmp_path / "s.txt"
    write_stream(path, d, x1[:n])
    return path, d, x1[:n]


def test_stream_round_trip(tmp_path):
    path, d, x1 = make_stream_file(tmp_path)
    d2, x2 = read_stream(path)
    assert np.array_equal(d, d2) and np.allclose(x1, x2, rtol=1e-9, atol=1e-15)
    assert path.read_text().splitlines()[0] == "# lavrin bitstream v1 clocks=577"


CASES = Path(__file__).resolve().parent / "cases"


def test_cases_are_what_the_generator_makes():
    import make_cases
    for name, text in make_cases.cases().items():
        assert (CASES / name).read_text() == text, f"tests/cases/{name} differs from make_cases.py"


def test_good_stream_case():
    d, x1 = read_stream(CASES / "stream_good.txt")
    assert len(d) == 120 and len(x1) == 120


@pytest.mark.parametrize("name, where", [
    ("stream_cut.txt", "truncated"),
    ("stream_lines_missing.txt", "clocks=120"),
    ("stream_version.txt", ":1:"),
    ("stream_count.txt", "clocks=121"),
    ("stream_garbled.txt", ":101:"),
    ("stream_bit.txt", ":101:"),
    ("stream_fields.txt", ":101:"),
    ("stream_index.txt", ":101:"),
    ("stream_extra.txt", "clocks=120"),
])
def test_bad_stream_files(name, where):
    with pytest.raises(MeasureError, match=name) as e:
        read_stream(CASES / name)
    assert where in str(e.value)


def test_missing_files(tmp_path):
    with pytest.raises(MeasureError, match="nothere.txt"):
        read_stream(tmp_path / "nothere.txt")
    with pytest.raises(MeasureError, match="nothere.txt"):
        read_wave(tmp_path / "nothere.txt")


def test_wave_read_and_sample(tmp_path):
    K = k_design()
    u = np.full(600, -0.2)
    d, x1 = first_order_stream(u, 1 / K, x0=0.003)
    for names in (("d", "x1"), ("v(d)", "v(x1)")):
        p = tmp_path / ("w%s.txt" % len(names[0]))
        p.write_text(synthetic_wave(d, x1, d_name=names[0], x1_name=names[1]))
        w = read_wave(p)
        ds, xs = sample_stream(w, 78.125e-9, 78.125e-9, 1.2, 577)
        assert np.array_equal(ds, d[:577])
        assert np.allclose(xs, x1[:577], atol=1e-9)
        assert corrected_mean(ds, xs, K) == pytest.approx(-0.2, abs=1e-6)


def test_wave_errors(tmp_path):
    K = k_design()
    d, x1 = first_order_stream(np.full(600, 0.1), 1 / K)
    text = synthetic_wave(d, x1)
    p = tmp_path / "wave.txt"
    with pytest.raises(MeasureError, match="wave_cut.txt"):
        read_wave(CASES / "wave_cut.txt")             # truncated (no newline at the end)
    with pytest.raises(MeasureError, match="wave_garbled.txt:11:"):
        read_wave(CASES / "wave_garbled.txt")         # unparsable line
    assert len(_vector(read_wave(CASES / "wave_good.txt"), "time")) > 200
    # too short for the clocks asked
    p.write_text(text)
    w = read_wave(p)
    with pytest.raises(MeasureError, match="wave.txt"):
        sample_stream(w, 78.125e-9, 78.125e-9, 1.2, 601)
    # missing column
    p.write_text(synthetic_wave(d, x1, x1_name="x2"))
    with pytest.raises(MeasureError, match="wave.txt"):
        sample_stream(read_wave(p), 78.125e-9, 78.125e-9, 1.2, 10)


def test_metastable_bit(tmp_path):
    t = np.array([0.0, 1e-6])
    p = tmp_path / "meta.txt"
    p.write_text(ngspice_text(t, {"d": np.array([0.62, 0.62]), "x1": np.zeros(2)}))
    with pytest.raises(MeasureError, match="meta.txt"):
        sample_stream(read_wave(p), 78.125e-9, 78.125e-9, 1.2, 5)


def test_real_ngspice_header_layout(tmp_path):
    # first two lines as ngspice-45 wrote them in a scratch run
    p = tmp_path / "ng.txt"
    p.write_text(" time            d               x1             \n"
                 " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
                 " 1.00000000e-11  1.20000000e+00  1.00000000e-03 \n")
    w = read_wave(p)
    assert w.names == ["time", "d", "x1"]
    assert "time" in w and "d" in w and "x1" in w
    assert _vector(w, "x1") is w["x1"]
    with pytest.raises(MeasureError, match="ng.txt"):
        _vector(w, "x2")
    assert w["x1"][1] == 1e-3 and w["d"][1] == 1.2


# Command line.

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "lavrin.measure", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_corrected_and_stream(tmp_path):
    K = k_design()
    d, x1 = first_order_stream(np.full(600, 0.2), 1 / K, x0=-0.004)
    p = tmp_path / "wave.txt"
    p.write_text(synthetic_wave(d, x1))
    r = run_cli("corrected", p, "--period", 78.125e-9, "--first-rise", 78.125e-9, "--vdd", 1.2)
    assert r.returncode == 0, r.stderr
    name, value = r.stdout.strip().split(" = ")
    assert name == "m" and float(value) == pytest.approx(0.2, abs=1e-6)
    out = tmp_path / "bits.txt"
    r = run_cli("stream", p, "--period", 78.125e-9, "--first-rise", 78.125e-9, "--vdd", 1.2,
                "--clocks", 577, "--out", out)
    assert r.returncode == 0, r.stderr
    d2, _ = read_stream(out)
    assert np.array_equal(d2, d[:577])


def test_cli_fails_naming_file(tmp_path):
    p = tmp_path / "short_wave.txt"
    d, x1 = first_order_stream(np.full(100, 0.2), 1 / k_design())
    p.write_text(synthetic_wave(d, x1))
    r = run_cli("corrected", p, "--period", 78.125e-9, "--first-rise", 78.125e-9, "--vdd", 1.2)
    assert r.returncode != 0 and "short_wave.txt" in r.stderr and "m =" not in r.stdout
    r = run_cli("sndr", tmp_path / "absent.txt")
    assert r.returncode != 0 and "absent.txt" in r.stderr


def test_corrected_mean_polarity_both_signs():
    """Design review R12: x1 = v1p - v1n and D = 1 lowers x1. States of both signs inside
    the window give the input's mean; the same stream read with the other sign of x1
    (v1n - v1p) is off by twice the end correction, so a wiring error shows."""
    K = k_design()
    q = 1 / K
    u = np.full(577, 0.3)
    d, x1 = first_order_stream(u, q, x0=-0.7 * q)
    assert (x1[64:577] > 0).any() and (x1[64:577] < 0).any()
    dx = x1[576] - x1[64]
    assert abs(dx) > 0.1 * q
    assert corrected_mean(d, x1, K) == pytest.approx(0.3, abs=1e-9)
    wrong = corrected_mean(d, -x1, K)
    assert wrong - 0.3 == pytest.approx(-2 * K * dx / 512, abs=1e-9)
