"""Noise budget at a 0.7 FS sine from the model bench's folders of a sign-off run.

python3 doc/budget.py build/signoff/ambef/spec prints, for each corner and sample, the in-band
noise in V^2 (differential, referred to the input) of the model as run and of the same
parameters without thermal noise (simulated here, into build/budget), the thermal estimate from
.noise that the model took, and the ideal loop's quantization noise.
"""
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ambef import measure, model, noise

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ambef/spec")
AMPLITUDE = 0.7
SIGNAL_V2 = (AMPLITUDE * measure.FS_VOLTS) ** 2 / 2
ROOT = Path(__file__).resolve().parent.parent


def sndr_at(path, amplitude=AMPLITUDE):
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if abs(float(row["amplitude_fs"]) - amplitude) < 1e-9:
                return float(row["sndr_db"])
    raise SystemExit(f"{path}: no row at {amplitude} FS")


def noise_v2(sndr_db):
    return SIGNAL_V2 / 10 ** (sndr_db / 10)


def thermal_estimate(folder):
    values = measure.read_meta(folder / "noise" / "noise.txt")
    terms = noise.thermal_terms(values["noise_compute_v2"], values["noise_hold_v2"],
                                1e-12 * values["cf_pf"], values["temp_c"])
    return sum(terms.values())


def main():
    ideal = Path("build/budget/ideal")
    ideal.mkdir(parents=True, exist_ok=True)
    model.command_sweep(ROOT / "model" / "ideal.params", ideal)
    quantization = noise_v2(sndr_at(ideal / "sweep.csv"))
    print(f"signal {SIGNAL_V2:.4g} V^2 at {AMPLITUDE} FS; ideal loop {quantization:.3g} V^2")
    print("run             total      quiet      thermal    estimate   leakage")
    for folder in sorted((RUN / "model").glob("*_sample_*")):
        total = noise_v2(sndr_at(folder / "sweep" / "sweep.csv"))
        # the same parameters without thermal noise
        params = model.read_params(folder / "model.params")
        params.update(noise_compute_v2=0.0, noise_hold_v2=0.0, noise_input_v2=0.0)
        quiet_folder = Path("build/budget") / folder.name
        quiet_folder.mkdir(parents=True, exist_ok=True)
        model.write_params(quiet_folder / "quiet.params", params)
        model.command_sweep(quiet_folder / "quiet.params", quiet_folder)
        quiet = noise_v2(sndr_at(quiet_folder / "sweep.csv"))
        print(f"{folder.name:<15} {total:.3g}  {quiet:.3g}  {total - quiet:.3g}  "
              f"{thermal_estimate(folder):.3g}  {quiet - quantization:.3g}")


main()
