import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from ambef import measure, model
from ambef.model import ModelError

from conftest import CASES, ROOT, figures

IDEAL = ROOT / "model" / "ideal.params"
K = 0.25
VFS = 0.6
UNIT = 0.749e-12


@pytest.fixture
def iverilog():
    # a missing simulator fails these tests, it never skips them
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be installed"


needs_iverilog = pytest.mark.usefixtures("iverilog")


def tone(amplitude, bin_, samples, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(samples) / samples + phase)


def logical_loop(u):
    # s[n] = c k (u - v) - 2 s[n-1] - s[n-2], in FS units
    s = np.zeros(len(u) + 2)
    w = np.zeros(len(u))
    v = np.zeros(len(u))
    for n, x in enumerate(u):
        c = 1.0 if n % 2 == 0 else -1.0
        last, before = s[n + 1], s[n]
        w[n] = x - c * (2 * last + before) / K
        v[n] = 1.0 if w[n] >= 0 else -1.0
        s[n + 2] = c * K * (x - v[n]) - 2 * last - before
    return s[2:], w, v


# spectrum and SNDR

def test_sndr_of_two_tones():
    # a second tone in band is all the noise, so SNDR is the ratio of the amplitudes
    samples = 2 ** 14
    signal = tone(0.5, 13, samples)
    other = tone(0.5e-3, 41, samples, 1.0)
    assert model.sndr_db(signal + other, 13, 128) == pytest.approx(60.0, abs=0.01)
    other = tone(0.25, 41, samples)
    assert model.sndr_db(signal + other, 13, 128) == pytest.approx(6.0206, abs=0.01)
    assert model.sndr_db(signal / 2 + 2 * other, 13, 128) == pytest.approx(-6.0206, abs=0.01)


def test_sndr_ignores_out_of_band_and_dc():
    samples = 2 ** 14
    signal = tone(0.5, 13, samples) + tone(0.5e-3, 41, samples)
    loud = signal + tone(0.4, 300, samples) + 0.3
    assert model.sndr_db(loud, 13, 128) == pytest.approx(60.0, abs=0.01)


def test_sndr_of_white_noise():
    # the band holds 16383 noise bins, so the figure scatters by about 0.05 dB
    samples = 2 ** 18
    osr = 8
    amplitude = 0.5
    deviation = 1e-3
    rng = np.random.default_rng(7)
    signal = tone(amplitude, 1001, samples) + rng.normal(0.0, deviation, samples)
    noise_bins = samples // (2 * osr) - 1 - 3
    expected = 10 * math.log10(amplitude ** 2 * samples / (4 * deviation ** 2 * noise_bins))
    assert model.sndr_db(signal, 1001, osr) == pytest.approx(expected, abs=0.2)


def test_sndr_band_follows_osr():
    # a tone at bin 200 is noise at OSR 64 (band of 256 bins) and outside the band at OSR 128
    samples = 2 ** 15
    signal = tone(0.5, 27, samples) + tone(0.5e-3, 200, samples)
    assert model.sndr_db(signal, 27, 64) == pytest.approx(60.0, abs=0.01)
    assert model.sndr_db(signal, 27, 128) > 200


def test_snr_leaves_out_harmonics():
    samples = 2 ** 14
    signal = tone(0.5, 13, samples) + tone(0.5e-3, 47, samples) + tone(0.05, 39, samples)
    assert model.snr_db(signal, 13, 128) == pytest.approx(60.0, abs=0.01)
    assert model.sndr_db(signal, 13, 128) == pytest.approx(20.0, abs=0.01)


def test_sndr_refuses_bad_input():
    samples = 2 ** 14
    with pytest.raises(ModelError):
        model.sndr_db(tone(0.5, 2, samples), 2, 128)
    with pytest.raises(ModelError):
        model.sndr_db(tone(0.5, 70, samples), 70, 128)
    with pytest.raises(ModelError):
        model.sndr_db(np.zeros(samples), 13, 128)
    with pytest.raises(ModelError):
        model.sndr_db(np.full(samples, np.nan), 13, 128)
    with pytest.raises(ModelError):
        model.sndr_db(np.ones(10), 3, 1)
    with pytest.raises(ModelError):
        model.sndr_db(tone(0.5, 13, samples), 13, 0)


def test_spectrum_reads_dbfs():
    samples = 2 ** 14
    frequency, dbfs = model.spectrum(tone(1.0, 13, samples) + tone(0.5, 41, samples))
    assert frequency[13] == pytest.approx(13 * 2.56e6 / samples)
    assert dbfs[13] == pytest.approx(0.0, abs=1e-6)
    assert dbfs[41] == pytest.approx(-6.0206, abs=1e-3)
    assert dbfs[100] < -200


def test_tone_bin():
    assert model.tone_bin(2 ** 15, 128) == 27
    assert model.tone_bin(2 ** 16, 256) == 27
    assert model.tone_bin(2 ** 15, 256) == 13
    assert model.tone_frequency(2 ** 15, 27) == pytest.approx(2109.375)


# overload

AMPLITUDES = [0.1, 0.3, 0.5, 0.7, 0.8, 0.9, 0.95, 1.0]


def test_overload_interpolates_the_six_db_drop():
    sndr = [60, 70, 76, 80, 79, 76, 70, 40]
    assert model.overload_fs(AMPLITUDES, sndr) == pytest.approx(0.9 + 0.05 * 2 / 6)


def test_overload_ignores_points_under_the_peak():
    # the lowest amplitudes are more than 6 dB under the peak
    sndr = [50, 60, 73, 80, 81, 78, 74, 60]
    assert model.overload_fs(AMPLITUDES, sndr) == pytest.approx(0.9 + 0.05 * 3 / 4)


def test_overload_takes_the_first_drop():
    sndr = [81, 70, 76, 78, 74, 76, 60, 40]
    assert model.overload_fs(AMPLITUDES, sndr) == pytest.approx(0.1 + 0.2 * 6 / 11)


def test_overload_at_either_end():
    assert model.overload_fs([0.5, 0.6], [80, 70]) == pytest.approx(0.5 + 0.1 * 0.6)
    with pytest.raises(ModelError):
        model.overload_fs([0.5, 0.6, 0.7], [60, 65, 80])


def test_overload_refuses_bad_sweeps():
    with pytest.raises(ModelError):
        model.overload_fs([0.5, 0.9, 0.7], [80, 60, 70])
    with pytest.raises(ModelError):
        model.overload_fs([0.5, 0.7], [80])


# parameter files

def test_ideal_params():
    params = model.read_params(IDEAL)
    assert params["vfs"] == 0.6
    assert params["cu_p"] == params["cr_n"] == pytest.approx(UNIT)
    assert params["cb_n"] == pytest.approx(8 * UNIT)
    assert params["cf2_p"] == pytest.approx(4 * UNIT)
    assert (params["loop_k"], params["loop_k_input"]) == (0.25, 0.25)
    assert (params["loop_a1"], params["loop_a2"]) == (2.0, 1.0)
    assert params["ota_error"] == [(-2.0, 0.0), (2.0, 0.0)]
    assert params["seed"] == 1


def test_params_round_trip(tmp_path):
    params = model.read_params(IDEAL)
    params["cb_n"] = np.float64(6.0e-12)
    params["ota_error"] = [(-1.0, -1e-4), (0.0, 2e-5), (1.0, 1e-4)]
    model.write_params(tmp_path / "written.params", params)
    assert model.read_params(tmp_path / "written.params") == {**params, "cb_n": 6.0e-12}


def test_params_missing_file(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.read_params(tmp_path / "none.params")


def test_params_garbled_file():
    with pytest.raises(ModelError, match=r"line 8: expected a number, got '5,992e-12'"):
        model.read_params(CASES / "model_garbled.params")


@pytest.mark.parametrize("old, new, message", [
    ("seed 1", "seed 1.5", "line 36: expected a whole seed"),
    ("cpar_n 0", "cpar_m 0", "line 17: unknown key 'cpar_m'"),
    ("cpar_n 0", "cpar_p 0", "line 17: 'cpar_p' is given twice"),
    ("cr_n 0.749e-12", "cr_n 0.749e-12 1", "line 7: expected 'cr_n VALUE'"),
    ("ota_error 2 0", "ota_error -3 0", "line 25: ota_error rows must have strictly ascending"),
    ("hold 2 0", "hold 2", "line 29: expected 'hold X Y'"),
    ("noise_hold_v2 0", "", "no 'noise_hold_v2' line"),
    ("ota_error 2 0", "", "fewer than 2 ota_error rows"),
    ("cf1_n 2.996e-12", "cf1_n 0", "cf1_n must be positive"),
    ("noise_input_v2 0", "noise_input_v2 -1e-9", "noise_input_v2 is negative"),
    ("loop_a2 1", "", "no 'loop_a2' line"),
    ("loop_k 0.25", "loop_k 0", "loop_k must be positive"),
])
def test_params_refused(tmp_path, old, new, message):
    text = IDEAL.read_text()
    assert old + "\n" in text
    (tmp_path / "bad.params").write_text(text.replace(old + "\n", new + "\n", 1))
    with pytest.raises(ModelError, match=message):
        model.read_params(tmp_path / "bad.params")


# bits files

def test_bits_file(tmp_path):
    (tmp_path / "bits.txt").write_text("1\n0\n0\n1\n")
    assert list(model.read_bits(tmp_path / "bits.txt", 4)) == [1.0, -1.0, -1.0, 1.0]


def test_bits_missing_garbled_or_short(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.read_bits(tmp_path / "none.txt", 4)
    with pytest.raises(ModelError, match="line 6: expected 0 or 1, got '2'"):
        model.read_bits(CASES / "model_bits_garbled.txt", 8)
    (tmp_path / "short.txt").write_text("1\n0\n")
    with pytest.raises(ModelError, match="2 bits, expected 4"):
        model.read_bits(tmp_path / "short.txt", 4)


# the SystemVerilog model

@needs_iverilog
def test_ideal_model_is_the_logical_loop(tmp_path):
    cycles = 400
    frequency = model.tone_frequency(2 ** 12, 37)
    u = 0.7 * np.sin(2 * np.pi * frequency * np.arange(cycles) / model.FS_HZ)
    bits = model.simulate(IDEAL, tmp_path, "sine", cycles, amplitude=0.7, frequency=frequency,
                          trace=True)
    trace = measure.read_table(tmp_path / "sine.trace")
    s, w, v = logical_loop(trace["u"])

    assert np.max(np.abs(trace["u"] - u)) < 1e-12
    assert np.array_equal(bits, v)
    assert np.array_equal(trace["bit"], (v > 0).astype(float))
    assert np.max(np.abs(trace["s"] / VFS - s)) < 1e-12
    assert np.max(np.abs(trace["h"] - trace["s"])) == 0.0
    assert np.max(np.abs(trace["w"] - w)) < 1e-10
    # both bits are met, and w reaches far past the quantizer's range
    assert 0 < np.count_nonzero(v > 0) < cycles
    assert np.max(np.abs(w)) > 4.0


@needs_iverilog
def test_ideal_model_dc_mean(tmp_path):
    bits = model.simulate(IDEAL, tmp_path, "dc", measure.DC_BITS, dc=0.5)
    assert measure.weighted_mean(bits) == pytest.approx(0.5, abs=0.002)
    bits = model.simulate(IDEAL, tmp_path, "dc", measure.DC_BITS, dc=-0.3)
    assert measure.weighted_mean(bits) == pytest.approx(-0.3, abs=0.002)


def reference_loop(params, u):
    # the model's equations without noise; the static error is found by bisection
    vfs = params["vfs"]
    cf_p = [params[f"cf{j}_p"] for j in range(3)]
    cf_n = [params[f"cf{j}_n"] for j in range(3)]
    vod, vid = np.array(params["ota_error"]).T
    settle_x, settle_y = np.array(params["settle"]).T
    hold_x, hold_y = np.array(params["hold"]).T

    def ota_error(x):
        # end segments extrapolated
        if x < vod[1]:
            return vid[0] + (x - vod[0]) * (vid[1] - vid[0]) / (vod[1] - vod[0])
        if x > vod[-2]:
            return vid[-2] + (x - vod[-2]) * (vid[-1] - vid[-2]) / (vod[-1] - vod[-2])
        return float(np.interp(x, vod, vid))

    s_last = s_before = h_last = h_before = 0.0
    rows = []
    for n, x in enumerate(u):
        j, i = n % 3, (n + 1) % 3
        c = 1.0 if n % 2 == 0 else -1.0
        w = (x - c * (2 * h_last + h_before) / (K * vfs)
             + params["cmp_offset_v"] * params["cmp_attenuation"] / vfs)
        d = 1.0 if w >= 0 else -1.0
        # each Cf's deviation from the ring's mean scales its cycle, Cf(n-2) the s[n-2] path
        cf = [0.5 * (p + q) for p, q in zip(cf_p, cf_n)]
        ring = sum(cf) / 3
        linear = ((ring / cf[j]) * (c * (params["loop_k_input"] * x - params["loop_k"] * d) * vfs
                                     - params["loop_a1"] * h_last)
                  - params["loop_a2"] * (cf[i] / cf[j]) * s_before)
        ratio = 0.5 * sum(
            (params[f"cu_{side}"] + params[f"cr_{side}"] + params[f"cb_{side}"] + cf[i] + cf[j]
             + params[f"cpar_{side}"]) / cf[j]
            for side, cf in (("p", cf_p), ("n", cf_n)))

        low, high = linear - abs(linear) - 1.0, linear + abs(linear) + 1.0
        for _ in range(200):
            middle = 0.5 * (low + high)
            if middle + ratio * ota_error(middle) > linear:
                high = middle
            else:
                low = middle
        s = 0.5 * (low + high)
        s *= 1 - float(np.interp(abs(s), settle_x, settle_y))
        h = s * (1 - float(np.interp(abs(s), hold_x, hold_y)))
        s_before, s_last = s_last, s
        h_before, h_last = h_last, h
        rows.append((s, h, w, d))
    return np.array(rows).T


def lossy_params():
    params = model.read_params(IDEAL)
    params.update({
        "cu_p": 1.01 * UNIT, "cu_n": 0.995 * UNIT, "cr_p": 0.99 * UNIT, "cr_n": 1.003 * UNIT,
        "cb_p": 8.04 * UNIT, "cb_n": 7.97 * UNIT,
        "cf0_p": 4.02 * UNIT, "cf0_n": 3.99 * UNIT, "cf1_p": 3.97 * UNIT, "cf1_n": 4.0 * UNIT,
        "cf2_p": 4.01 * UNIT, "cf2_n": 4.03 * UNIT, "cpar_p": 0.4e-12, "cpar_n": 0.35e-12,
        # a1 0.37% and a2 0.61% strong
        "loop_k": 0.2493, "loop_k_input": 0.2496, "loop_a1": 2.0074, "loop_a2": 1.0061,
        "cmp_offset_v": 3e-3, "cmp_attenuation": 13.0,
        # 60 dB and a 0.5 mV offset within +-0.5 V, 20 dB outside
        "ota_error": [(-1.5, -0.1), (-0.5, 0.0), (0.0, 0.0005), (0.5, 0.001), (1.5, 0.101)],
        "settle": [(0.1, 1e-3), (0.8, 4e-3)],
        "hold": [(0.0, 5e-4), (0.5, 1e-3), (1.0, 3e-3)],
    })
    return params


@needs_iverilog
def test_model_follows_the_loop_equations(tmp_path):
    params = lossy_params()
    model.write_params(tmp_path / "lossy.params", params)
    cycles = 300
    frequency = model.tone_frequency(2 ** 10, 3)
    model.simulate(tmp_path / "lossy.params", tmp_path, "lossy", cycles, amplitude=0.9,
                   frequency=frequency, trace=True)
    trace = measure.read_table(tmp_path / "lossy.trace")
    s, h, w, d = reference_loop(params, trace["u"])

    assert np.array_equal(trace["bit"], (d > 0).astype(float))
    assert trace["s"] == pytest.approx(s, rel=1e-9, abs=1e-13)
    assert trace["h"] == pytest.approx(h, rel=1e-9, abs=1e-13)
    assert trace["w"] == pytest.approx(w, rel=1e-9, abs=1e-12)
    # the end segments of the ota curve are reached
    assert np.count_nonzero(np.abs(s) > 0.5) > 3


@needs_iverilog
def test_history_error_leaks_quantization_noise(tmp_path):
    # a1 0.05% strong makes NTF(1) = -1e-3, which leaks the error unshaped into the band
    params = model.read_params(IDEAL)
    params["loop_a1"] *= 1.0005
    model.write_params(tmp_path / "leaky.params", params)
    _, bin_, ideal = model.run_sweep(IDEAL, tmp_path / "ideal", amplitudes=[0.7])
    _, _, leaky = model.run_sweep(tmp_path / "leaky.params", tmp_path / "leaky", amplitudes=[0.7])
    loss = model.sndr_db(ideal[0], bin_) - model.sndr_db(leaky[0], bin_)
    assert 11.0 < loss < 15.0


@needs_iverilog
def test_model_trace_gives_back_its_coefficients(tmp_path):
    params = model.read_params(IDEAL)
    params.update({"loop_k": 0.2493, "loop_k_input": 0.2496, "loop_a1": 2.0074,
                   "loop_a2": 1.0061})
    model.write_params(tmp_path / "leaky.params", params)
    cycles = 200
    frequency = model.tone_frequency(2 ** 8, 3)
    bits = model.simulate(tmp_path / "leaky.params", tmp_path, "sine", cycles, amplitude=0.8,
                          frequency=frequency, trace=True)
    trace = measure.read_table(tmp_path / "sine.trace")
    fit = measure.loop_fit(trace["s"], bits, trace["u"], VFS, separate_input=True)
    assert fit.k == pytest.approx(0.2493, abs=1e-9)
    assert fit.k_input == pytest.approx(0.2496, abs=1e-9)
    assert fit.a1 == pytest.approx(2.0074, abs=1e-9)
    assert fit.a2 == pytest.approx(1.0061, abs=1e-9)
    assert fit.ntf1 == pytest.approx(-1.3e-3, abs=1e-9)


@needs_iverilog
def test_noise_is_seeded_with_its_variances(tmp_path):
    params = model.read_params(IDEAL)
    params.update({"noise_compute_v2": 1e-6, "noise_hold_v2": 4e-6, "noise_input_v2": 16e-6,
                   "seed": 5})
    model.write_params(tmp_path / "noisy.params", params)
    cycles = 3000
    bits = model.simulate(tmp_path / "noisy.params", tmp_path, "first", cycles, dc=0.3, trace=True)
    again = model.simulate(tmp_path / "noisy.params", tmp_path, "again", cycles, dc=0.3)
    assert np.array_equal(bits, again)

    trace = measure.read_table(tmp_path / "first.trace")
    held, sampled = trace["s"], trace["h"]
    assert np.std(sampled - held) == pytest.approx(2e-3, rel=0.1)

    # the held error less its noiseless value is compute noise plus k times the input noise
    c = measure.chop_signs(cycles)
    last = np.concatenate(([0.0], sampled[:-1]))
    before = np.concatenate(([0.0, 0.0], held[:-2]))
    noiseless = c * K * (trace["u"] * VFS - bits * VFS) - 2 * last - before
    assert np.std(held - noiseless) == pytest.approx(math.sqrt(1e-6 + K ** 2 * 16e-6), rel=0.1)

    params["seed"] = 6
    model.write_params(tmp_path / "other.params", params)
    other = model.simulate(tmp_path / "other.params", tmp_path, "other", cycles, dc=0.3)
    assert not np.array_equal(bits, other)


@needs_iverilog
def test_model_refuses_params(tmp_path):
    with pytest.raises(ModelError, match="cannot open"):
        model.simulate(tmp_path / "none.params", tmp_path, "none", 10, dc=0.5)
    with pytest.raises(ModelError, match=r"line 8: '5,992e-12' is not a number"):
        model.simulate(CASES / "model_garbled.params", tmp_path, "garbled", 10, dc=0.5)
    text = IDEAL.read_text()
    (tmp_path / "unknown.params").write_text(text.replace("cpar_n 0\n", "cpar_m 0\n"))
    with pytest.raises(ModelError, match="line 17: unknown key 'cpar_m'"):
        model.simulate(tmp_path / "unknown.params", tmp_path, "unknown", 10, dc=0.5)
    (tmp_path / "missing.params").write_text(text.replace("seed 1\n", ""))
    with pytest.raises(ModelError, match="no 'seed' line"):
        model.simulate(tmp_path / "missing.params", tmp_path, "missing", 10, dc=0.5)
    (tmp_path / "no_loop.params").write_text(text.replace("loop_k 0.25\n", "loop_k -0.25\n"))
    with pytest.raises(ModelError, match="loop_k must be positive"):
        model.simulate(tmp_path / "no_loop.params", tmp_path, "no_loop", 10, dc=0.5)


# commands

def run_command(*args):
    return subprocess.run([sys.executable, "-m", "ambef.model", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


@needs_iverilog
def test_dc_command(tmp_path):
    result = run_command("dc", IDEAL, "--u", 0.5, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result)["mean_fs"] == pytest.approx(0.5, abs=0.002)
    assert len((tmp_path / "bits.txt").read_text().split()) == measure.DC_BITS


def test_dc_command_fails_on_bad_params(tmp_path):
    result = run_command("dc", tmp_path / "none.params", "--u", 0.5, "--out", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    result = run_command("dc", CASES / "model_garbled.params", "--u", 0.5, "--out", tmp_path)
    assert result.returncode != 0
    assert "line 8" in result.stderr


@needs_iverilog
def test_sweep_command(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "SAMPLES", 2 ** 12)
    monkeypatch.setattr(model, "AMPLITUDES", (0.5, 0.9, 1.0))
    assert model.main(["sweep", str(IDEAL), "--out", str(tmp_path), "--osr", "32"]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(values) == {"peak_sndr_db", "overload_fs"}

    sweep = (tmp_path / "sweep.csv").read_text().splitlines()
    assert sweep[0] == "amplitude_fs,amplitude_dbfs,sndr_db"
    assert len(sweep) == 4
    assert float(values["peak_sndr_db"]) == max(float(row.split(",")[2]) for row in sweep[1:])
    assert 0.5 < float(values["overload_fs"]) < 1.0
    spectrum = (tmp_path / "spectrum.csv").read_text().splitlines()
    assert spectrum[0] == "frequency_hz,dbfs"
    assert len(spectrum) == 1 + 2 ** 11 + 1


def test_sweep_command_fails_when_the_build_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(model, "SOURCES", (tmp_path / "none.sv",))
    assert model.main(["sweep", str(IDEAL), "--out", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# external check: "Multi-path and error-feedback sigma-delta modulators", section 6.2, whose
# table gives the peak SNR and overload level of the second-order DQEFM with a 1-bit quantizer
# and 65536 samples; harmonics are left out of the model's SNR figure here

THESIS_SAMPLES = 65536
THESIS_PEAK_DB = {64: 74.0, 128: 88.0, 256: 103.0}
THESIS_OVERLOAD_FS = 0.8
THESIS_MISS = (
    "the ideal loop's own quantization error q = w - v exceeds +-1 and has a variance of 0.55 at "
    "0.5 FS and 0.84 at 0.7 FS, against the 1/3 of a uniform error, whose linear model gives "
    "73.2, 88.2 and 103.3 dB at 0.5 FS")


@pytest.fixture(scope="module")
def thesis_sweep(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be installed"
    folder = tmp_path_factory.mktemp("thesis")
    # one tone inside the narrowest band serves every OSR
    bin_ = model.tone_bin(THESIS_SAMPLES, 256)
    amplitudes, bin_, records = model.run_sweep(IDEAL, folder, samples=THESIS_SAMPLES, bin_=bin_)
    return amplitudes, bin_, records


@pytest.mark.parametrize("osr", [
    pytest.param(64, marks=pytest.mark.xfail(strict=False, reason=(
        "peak SNR 71.7 dB at OSR 64 against 74 dB, 2.3 dB under; " + THESIS_MISS))),
    pytest.param(128, marks=pytest.mark.xfail(strict=False, reason=(
        "peak SNR 85.7 dB at OSR 128 against 88 dB, 2.3 dB under; " + THESIS_MISS))),
    256,
])
def test_thesis_peak_snr(thesis_sweep, osr):
    _, bin_, records = thesis_sweep
    peak = max(model.snr_db(bits, bin_, osr) for bits in records)
    assert peak == pytest.approx(THESIS_PEAK_DB[osr], abs=2.0)


@pytest.mark.xfail(strict=False, reason=(
    "overload level 0.900 FS at OSR 128 (SNDR 6 dB under its peak of 85.1 dB) against 0.8, "
    "0.1004 FS over; the odd harmonics set it (third and fifth at -86 and -85 dBc at 0.9 FS), "
    "because the SNR alone stays within 6 dB of its peak up to 0.955 FS"))
def test_thesis_overload(thesis_sweep):
    amplitudes, bin_, records = thesis_sweep
    _, _, overload = model.sweep_figures(amplitudes, records, bin_, 128)
    assert overload == pytest.approx(THESIS_OVERLOAD_FS, abs=0.1)
