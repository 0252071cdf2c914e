#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "ambef_sinc3.sv"
HERE = Path(__file__).resolve().parent
MINUTES = 10


class BenchError(Exception):
    pass


def run(command, folder, what, cwd=None):
    try:
        result = subprocess.run([str(part) for part in command], cwd=cwd or folder,
                                capture_output=True, text=True, timeout=60 * MINUTES)
    except FileNotFoundError:
        raise BenchError(f"{what}: {command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{what}: no end within {MINUTES} minutes") from None
    (folder / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"{what}: exit status {result.returncode}")
    return result.stdout


def existing(path):
    path = Path(path).resolve()
    if not path.is_file():
        raise BenchError(f"missing file {path}")
    return path


def words_bench(folder, options):
    model = existing(options.model)
    params = existing(options.params)
    program = folder / "tb_decimator.vvp"
    run(["iverilog", "-g2012", "-o", program, existing(RTL), model,
         existing(HERE / "tb_decimator.sv")], folder, "compile")
    bits = folder / "bits.txt"
    words = folder / "words.txt"
    for stale in (bits, words):
        stale.unlink(missing_ok=True)
    run(["vvp", "-n", program, f"+params={params}", f"+bits={bits}", f"+words={words}"],
        folder, "simulate")
    print(run([sys.executable, "-m", "ambef.sinc3", bits, words], folder, "compare", ROOT), end="")


def reset_bench(folder, options):
    program = folder / "tb_reset.vvp"
    run(["iverilog", "-g2012", "-o", program, existing(RTL), existing(HERE / "tb_reset.sv")],
        folder, "compile")
    output = run(["vvp", "-n", program], folder, "simulate")
    for name, value in reset_figures(output).items():
        print(f"{name} = {value}")


def reset_figures(output):
    figures = {}
    for name in ("unknown_bits", "checked_samples"):
        found = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"simulate: {len(found)} lines of {name} in the log")
        figures[name] = int(found[0])
    if figures["checked_samples"] < 1:
        raise BenchError("simulate: no output was checked")
    return figures


BENCHES = {"words": words_bench, "reset": reset_bench}


def main():
    parser = argparse.ArgumentParser(description="sinc3 decimator benches in Icarus")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--model", default=ROOT / "model" / "ambef_model.sv")
    parser.add_argument("--params", default=ROOT / "model" / "ideal.params")
    options = parser.parse_args()

    default = ROOT / "build" / ("decimator" if options.bench == "words" else "decimator_reset")
    folder = Path(os.environ.get("SIGNOFF_DIR") or default).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        BENCHES[options.bench](folder, options)
    except BenchError as error:
        print(f"decimator {options.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
