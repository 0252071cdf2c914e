import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ambef import measure
from ambef.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model" / "tb_model.sv", ROOT / "model" / "ambef_model.sv")
BUILD_NAME = "ambef_model.vvp"

FS_HZ = 2.56e6
OSR = 128
SAMPLES = 2 ** 15
AMPLITUDES = (0.1, 0.3, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 1.0)
OVERLOAD_DROP_DB = 6.0
TONE_SPREAD_BINS = 1

SCALARS = (
    "vfs", "cu_p", "cu_n", "cr_p", "cr_n", "cb_p", "cb_n",
    "cf0_p", "cf0_n", "cf1_p", "cf1_n", "cf2_p", "cf2_n", "cpar_p", "cpar_n",
    "loop_k", "loop_k_input", "loop_a1", "loop_a2",
    "cmp_offset_v", "cmp_attenuation", "noise_compute_v2", "noise_hold_v2", "noise_input_v2",
)
CURVES = {"ota_error": 2, "settle": 1, "hold": 1}

_NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
_WHOLE = re.compile(r"[+-]?\d+")


class ModelError(MeasureError):
    pass


# parameter files

def _number(text, path, number):
    if not _NUMBER.fullmatch(text):
        raise ModelError(f"{path}: line {number}: expected a number, got '{text}'")
    return float(text)


def _text_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not text"
        raise ModelError(f"{path}: cannot read ({reason})") from None


def read_params(path):
    path = Path(path)
    lines = _text_lines(path)

    params = {name: [] for name in CURVES}
    for number, line in enumerate(lines, start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key = words[0]

        if key in CURVES:
            if len(words) != 3:
                raise ModelError(f"{path}: line {number}: expected '{key} X Y'")
            row = (_number(words[1], path, number), _number(words[2], path, number))
            rows = params[key]
            if rows and row[0] <= rows[-1][0]:
                raise ModelError(
                    f"{path}: line {number}: {key} rows must have strictly ascending first values")
            rows.append(row)
            continue

        if key not in SCALARS and key != "seed":
            raise ModelError(f"{path}: line {number}: unknown key '{key}'")
        if key in params:
            raise ModelError(f"{path}: line {number}: '{key}' is given twice")
        if len(words) != 2:
            raise ModelError(f"{path}: line {number}: expected '{key} VALUE'")
        if key == "seed":
            if not _WHOLE.fullmatch(words[1]):
                raise ModelError(f"{path}: line {number}: expected a whole seed, got '{words[1]}'")
            params[key] = int(words[1])
        else:
            params[key] = _number(words[1], path, number)

    check_params(params, str(path))
    return params


def check_params(params, source="parameters"):
    for key in SCALARS + ("seed",):
        if key not in params:
            raise ModelError(f"{source}: no '{key}' line")
    for key, least in CURVES.items():
        if len(params.get(key, [])) < least:
            raise ModelError(f"{source}: fewer than {least} {key} rows")
    if not params["vfs"] > 0:
        raise ModelError(f"{source}: vfs must be positive")
    for cap in ("cf0_p", "cf0_n", "cf1_p", "cf1_n", "cf2_p", "cf2_n"):
        if not params[cap] > 0:
            raise ModelError(f"{source}: {cap} must be positive")
    if not params["loop_k"] > 0:
        raise ModelError(f"{source}: loop_k must be positive")
    for key in ("noise_compute_v2", "noise_hold_v2", "noise_input_v2"):
        if params[key] < 0:
            raise ModelError(f"{source}: {key} is negative")


def write_params(path, params):
    check_params(params)
    lines = [f"{key} {float(params[key])!r}" for key in SCALARS]
    for key in CURVES:
        lines += [f"{key} {float(x)!r} {float(y)!r}" for x, y in params[key]]
    lines.append(f"seed {int(params['seed'])}")
    Path(path).write_text("\n".join(lines) + "\n")


# simulation

def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / BUILD_NAME
    if target.exists() and all(target.stat().st_mtime >= source.stat().st_mtime
                               for source in SOURCES):
        return target
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(source) for source in SOURCES]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if result.returncode != 0:
        raise ModelError(f"iverilog failed ({result.returncode}): {_tail(result)}")
    return target


def _tail(result, lines=6):
    text = (result.stdout + result.stderr).strip().splitlines()
    return " | ".join(text[-lines:]) if text else "no output"


def read_bits(path, count):
    path = Path(path)
    lines = _text_lines(path)
    for number, line in enumerate(lines, start=1):
        if line not in ("0", "1"):
            raise ModelError(f"{path}: line {number}: expected 0 or 1, got '{line[:20]}'")
    if len(lines) != count:
        raise ModelError(f"{path}: {len(lines)} bits, expected {count}")
    return np.where(np.array(lines) == "1", 1.0, -1.0)


def simulate(params_path, folder, name, cycles, dc=None, amplitude=None, frequency=None,
             trace=False):
    folder = Path(folder)
    program = build(folder)
    bits_path = folder / f"{name}.txt"
    bits_path.unlink(missing_ok=True)
    command = ["vvp", "-n", str(program), f"+params={Path(params_path).resolve()}",
               f"+cycles={cycles}", f"+out={bits_path}"]
    if dc is not None:
        command.append(f"+dc={float(dc)!r}")
    else:
        command += [f"+amplitude={float(amplitude)!r}", f"+frequency={float(frequency)!r}"]
    if trace:
        command.append(f"+trace={folder / (name + '.trace')}")

    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise ModelError(f"simulation {name} failed ({result.returncode}): {_tail(result)}")
    return read_bits(bits_path, cycles)


# spectrum and SNDR

def hann(count):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def band_bins(samples, osr):
    if osr < 1:
        raise ModelError(f"OSR {osr} is not positive")
    bins = samples // (2 * osr)
    if bins < 8:
        raise ModelError(f"{samples} samples at OSR {osr} leave {bins} bins in band")
    return bins


def tone_bin(samples, osr):
    # odd, so that every sample falls on its own phase of the tone
    bin_ = int(round(band_bins(samples, osr) / 5))
    return bin_ if bin_ % 2 else bin_ + 1


def tone_frequency(samples, bin_):
    return bin_ * FS_HZ / samples


def _power(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or len(bits) < 64:
        raise ModelError(f"{bits.size} samples, a spectrum needs at least 64")
    if not np.all(np.isfinite(bits)):
        raise ModelError("samples contain NaN or infinity")
    return np.abs(np.fft.rfft(bits * hann(len(bits)))) ** 2


def spectrum(bits):
    window_sum = hann(len(bits)).sum()
    power = _power(bits)
    frequency = np.arange(len(power)) * FS_HZ / len(bits)
    with np.errstate(divide="ignore"):
        # a full-scale sine in its bin reads 0 dBFS
        dbfs = 10 * np.log10(power / (window_sum / 2) ** 2)
    return frequency, dbfs


def _in_band(bits, bin_, osr):
    power = _power(bits)
    band = band_bins(len(bits), osr)
    if not 2 + TONE_SPREAD_BINS <= bin_ <= band - TONE_SPREAD_BINS:
        raise ModelError(f"tone bin {bin_} is not inside the band of {band} bins")
    return power, band


def _spread(count, bin_):
    bins = np.zeros(count, dtype=bool)
    bins[bin_ - TONE_SPREAD_BINS:bin_ + TONE_SPREAD_BINS + 1] = True
    return bins


def _ratio_db(power, signal, noise):
    noise_power = power[noise].sum()
    if not noise_power > 0:
        raise ModelError("no noise in band, the ratio is undefined")
    return float(10 * np.log10(power[signal].sum() / noise_power))


def sndr_db(bits, bin_, osr=OSR):
    power, band = _in_band(bits, bin_, osr)

    # Hann spreads the tone over its bin and the two beside it, and DC over bins 0 and 1
    signal = _spread(len(power), bin_)
    noise = np.zeros(len(power), dtype=bool)
    noise[2:band + 1] = True
    return _ratio_db(power, signal, noise & ~signal)


def snr_db(bits, bin_, osr=OSR):
    power, band = _in_band(bits, bin_, osr)
    signal = _spread(len(power), bin_)
    noise = np.zeros(len(power), dtype=bool)
    noise[2:band + 1] = True
    noise &= ~signal
    for harmonic in range(2 * bin_, band + TONE_SPREAD_BINS + 1, bin_):
        noise &= ~_spread(len(power), harmonic)
    return _ratio_db(power, signal, noise)


def overload_fs(amplitudes, sndr, drop_db=OVERLOAD_DROP_DB):
    """Lowest amplitude above the peak at which the SNDR has fallen drop_db under the peak,
    interpolated linearly between the sweep's points."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    sndr = np.asarray(sndr, dtype=float)
    if len(amplitudes) != len(sndr) or len(amplitudes) < 2:
        raise ModelError(f"{len(amplitudes)} amplitudes against {len(sndr)} SNDR figures")
    if np.any(np.diff(amplitudes) <= 0):
        raise ModelError("sweep amplitudes are not in ascending order")

    peak = int(np.argmax(sndr))
    level = sndr[peak] - drop_db
    for index in range(peak + 1, len(sndr)):
        if sndr[index] <= level:
            above = index - 1
            fraction = (sndr[above] - level) / (sndr[above] - sndr[index])
            return float(amplitudes[above] + fraction * (amplitudes[index] - amplitudes[above]))
    raise ModelError(
        f"SNDR stays within {drop_db:g} dB of its peak up to {amplitudes[-1]:g} FS, "
        "the sweep does not reach overload")


# commands

def run_sweep(params_path, folder, osr=OSR, samples=None, amplitudes=None, bin_=None):
    samples = SAMPLES if samples is None else samples
    amplitudes = AMPLITUDES if amplitudes is None else tuple(amplitudes)
    bin_ = tone_bin(samples, osr) if bin_ is None else bin_
    read_params(params_path)
    frequency = tone_frequency(samples, bin_)
    records = [simulate(params_path, folder, f"sweep_{index:02d}", samples,
                        amplitude=amplitude, frequency=frequency)
               for index, amplitude in enumerate(amplitudes)]
    return amplitudes, bin_, records


def sweep_figures(amplitudes, records, bin_, osr=OSR):
    sndr = [sndr_db(bits, bin_, osr) for bits in records]
    peak = int(np.argmax(sndr))
    return sndr, peak, overload_fs(amplitudes, sndr)


def command_sweep(params_path, folder, osr=OSR):
    folder = Path(folder)
    amplitudes, bin_, records = run_sweep(params_path, folder, osr)
    sndr, peak, overload = sweep_figures(amplitudes, records, bin_, osr)

    rows = ["amplitude_fs,amplitude_dbfs,sndr_db"]
    rows += [f"{amplitude:.6g},{20 * math.log10(amplitude):.4f},{value:.4f}"
             for amplitude, value in zip(amplitudes, sndr)]
    (folder / "sweep.csv").write_text("\n".join(rows) + "\n")

    frequency, dbfs = spectrum(records[peak])
    rows = ["frequency_hz,dbfs"]
    rows += [f"{f:.6g},{d:.4f}" for f, d in zip(frequency, np.maximum(dbfs, -400.0))]
    (folder / "spectrum.csv").write_text("\n".join(rows) + "\n")
    return [("peak_sndr_db", sndr[peak]), ("overload_fs", overload)]


def command_dc(params_path, folder, u):
    read_params(params_path)
    if not -1.0 <= u <= 1.0:
        raise ModelError(f"--u {u} is outside -1 to 1 FS")
    bits = simulate(params_path, folder, "bits", measure.DC_BITS, dc=u, trace=True)
    return [("mean_fs", measure.weighted_mean(bits))]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ambef.model")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("sweep", help="sine sweep: peak SNDR and overload level")
    sweep.add_argument("params")
    sweep.add_argument("--out", required=True)
    sweep.add_argument("--osr", type=int, default=OSR)
    dc = commands.add_parser("dc", help="DC input: sinc3-weighted mean")
    dc.add_argument("params")
    dc.add_argument("--u", type=float, required=True)
    dc.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    # every figure is computed before any is printed, so a failure prints none
    try:
        if args.command == "sweep":
            figures = command_sweep(args.params, args.out, args.osr)
        else:
            figures = command_dc(args.params, args.out, args.u)
        for name, value in figures:
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
    except MeasureError as error:
        print(f"model {args.command}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
