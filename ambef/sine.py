import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from ambef import blocks, measure, model
from ambef.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "model" / "ideal.params"

AMPLITUDE = 0.6
TONE_BIN = 5
CYCLES = 4096
# the band keeps 16 bins at any length, which is OSR 128 at 4096 cycles
BAND_BINS = 16
DISCARD = measure.DISCARD_BITS

class SineError(MeasureError):
    pass


# stimulus

def check_cycles(cycles):
    if cycles != int(cycles) or cycles < 4 * BAND_BINS or cycles % (2 * BAND_BINS):
        raise SineError(f"{cycles} cycles: the count must be a whole multiple of "
                        f"{2 * BAND_BINS}, at least {4 * BAND_BINS}")
    return int(cycles)


def oversampling(cycles):
    return check_cycles(cycles) // (2 * BAND_BINS)


def frequency(cycles):
    return TONE_BIN * model.FS_HZ / check_cycles(cycles)


def stimulus(cycles):
    n = np.arange(DISCARD + check_cycles(cycles))
    return AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * n / cycles)


def tolerance(cycles):
    # a tenth of the tone's largest step in one cycle, so a record one cycle off fails
    return 0.1 * AMPLITUDE * 2 * np.pi * TONE_BIN / check_cycles(cycles)


# bits and SNDR

def counted(bits, cycles):
    bits = np.asarray(bits, dtype=float)
    if len(bits) != DISCARD + check_cycles(cycles):
        raise SineError(f"{len(bits)} bits, expected {DISCARD} discarded and {cycles} counted")
    return bits[DISCARD:]


def sndr(bits, cycles):
    return model.sndr_db(counted(bits, cycles), TONE_BIN, oversampling(cycles))


def write_bits(path, bits):
    Path(path).write_text("".join("1\n" if bit > 0 else "0\n" for bit in bits))


def read_bits(path, cycles):
    return model.read_bits(path, DISCARD + check_cycles(cycles))


def bits_name(side, corner):
    if not corner:
        raise SineError("no corner is set")
    return f"{side}_{corner}"


def noiseless(params):
    return {key: 0.0 if key.startswith("noise_") else value for key, value in params.items()}


# transistor record

def transistor_bits(folder, cycles=None):
    folder = Path(folder)
    meta = measure.read_meta(folder / "meta.txt")
    recorded = measure.meta_count(meta, "cycles", "meta.txt")
    if cycles is not None and recorded != cycles:
        raise SineError(f"meta.txt: {recorded} cycles, expected {cycles}")
    cycles = check_cycles(recorded)

    table = measure.read_table(folder / "run.dat")
    time = measure.column(table, "time", "run.dat")
    period = measure.meta_value(meta, "period", "meta.txt")
    count = DISCARD + cycles

    bit_times = measure.cycle_times(
        measure.meta_value(meta, "bit_first", "meta.txt"), period, count)
    bits = measure.bits_from_voltage(
        measure.sample(time, measure.column(table, "bit", "run.dat"), bit_times),
        measure.meta_value(meta, "vdd", "meta.txt"))

    input_times = measure.cycle_times(
        measure.meta_value(meta, "input_first", "meta.txt"), period, count)
    u = (measure.sample(time, measure.column(table, "srcp", "run.dat"), input_times)
         - measure.sample(time, measure.column(table, "srcn", "run.dat"), input_times)) \
        / measure.FS_VOLTS
    miss = np.abs(u - stimulus(cycles))
    worst = int(np.argmax(miss))
    if miss[worst] > tolerance(cycles):
        raise SineError(f"run.dat: the input of cycle {worst} is {u[worst]:.6g} FS, "
                        f"the model's is {stimulus(cycles)[worst]:.6g} FS")
    return bits, cycles


# benches

def bench_transistors(folder, corner):
    bits, cycles = transistor_bits(folder)
    write_bits(Path(folder) / f"{bits_name('transistor', corner)}.txt", bits)
    return [("transistor_sndr_db", sndr(bits, cycles))]


def _environment():
    if os.environ.get("SIGNOFF_SEED"):
        raise SineError("the sine comparison is run without mismatch, but a sample seed is set")
    env = blocks._environment()
    env["SIGNOFF_SEED"] = ""
    return env


def _cycles_from(text):
    try:
        return check_cycles(float(text))
    except ValueError:
        raise SineError(f"SIGNOFF_CYCLES = '{text}' is not a number") from None


def bench_model(env, cycles):
    folder = Path(env["SIGNOFF_DIR"])
    params, _ = blocks.block_parameters(folder / "blocks", env)
    path = folder / "model.params"
    blocks.write_parameters(
        noiseless(params), path,
        f"model parameters from block simulations at corner {env['SIGNOFF_CORNER']}, "
        "without mismatch and with every noise term set to zero")

    results = []
    for side, params_path in (("model", path), ("ideal", IDEAL)):
        bits = model.simulate(params_path, folder, bits_name(side, env["SIGNOFF_CORNER"]),
                              DISCARD + cycles, amplitude=AMPLITUDE, frequency=frequency(cycles))
        results.append((f"{side}_sndr_db", sndr(bits, cycles)))
    return results


def finite(values):
    for name, value in values:
        if not math.isfinite(value):
            raise SineError(f"{name} is not finite")
    return values


def single_file(folder, name):
    found = sorted(Path(folder).rglob(name))
    if len(found) != 1:
        raise SineError(f"{folder}: {len(found)} files named {name}, expected exactly one")
    return found[0]


def report(folder, corner, cycles):
    folder = Path(folder)
    cycles = check_cycles(cycles)
    # each run's bits carry its corner in their name, so a run at another corner is not read
    sources = [(side, single_file(folder / run, f"{bits_name(side, corner)}.txt"))
               for side, run in (("transistor", "transistors"), ("model", "model"),
                                 ("ideal", "model"))]
    values = finite([(f"{side}_sndr_db", sndr(read_bits(path, cycles), cycles))
                     for side, path in sources])

    lines = [f"corner = {corner}", f"cycles = {cycles}", f"osr = {oversampling(cycles)}",
             f"frequency_hz = {frequency(cycles):.6g}"]
    lines += [f"{name} = {value:.2f}" for name, value in values]
    (folder / "sine.txt").write_text("\n".join(lines) + "\n")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ambef.sine")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("transistors", help="post step of the sine deck: bits and SNDR")
    commands.add_parser("model", help="command bench: block parameters, model and ideal SNDR")
    summary = commands.add_parser("report", help="all three SNDRs from the bits of both runs")
    summary.add_argument("folder")
    summary.add_argument("--corner", required=True)
    summary.add_argument("--cycles", type=int, default=CYCLES)
    args = parser.parse_args(argv)

    # every figure is computed before any is printed, so a failure prints none
    try:
        if args.command == "transistors":
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise SineError("SIGNOFF_DIR is not set")
            figures = bench_transistors(folder, os.environ.get("SIGNOFF_CORNER"))
            lines = [f"{name} = {value:.6g}" for name, value in finite(figures)]
        elif args.command == "model":
            env = _environment()
            cycles = _cycles_from(os.environ.get("SIGNOFF_CYCLES", str(CYCLES)))
            figures = bench_model(env, cycles)
            lines = [f"{name} = {value:.6g}" for name, value in finite(figures)]
        else:
            lines = report(args.folder, args.corner, args.cycles)
    except (MeasureError, blocks.BenchError, OSError) as error:
        print(f"sine {args.command}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
