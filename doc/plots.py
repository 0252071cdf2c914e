"""Datasheet plots from the folders of a sign-off run (make plots RUN=build/signoff/ambef/spec)."""
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ambef import measure

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ambef/spec")
OUT = Path(__file__).resolve().parent
CORNERS = (("tt", "-"), ("ss", "--"), ("ff", ":"))
PERIOD = 3.90625e-07


def read_csv(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def folder(bench, name):
    path = RUN / bench / name
    if not path.is_dir():
        raise SystemExit(f"{path}: no such run folder")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=90)
    plt.close(figure)


def plot_spectrum():
    sweep = read_csv(folder("model", "tt_sample_1") / "sweep" / "sweep.csv")
    spectrum = read_csv(folder("model", "tt_sample_1") / "sweep" / "spectrum.csv")
    peak = sweep["amplitude_fs"][np.argmax(sweep["sndr_db"])]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.semilogx(spectrum["frequency_hz"][1:], spectrum["dbfs"][1:], lw=0.6)
    axis.axvline(10e3, color="k", lw=0.6)
    axis.set_xlim(100, 1.28e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"model, tt sample 1, {peak:g} FS sine, 2^15 samples, Hann window", fontsize=9)
    save(figure, "model_spectrum.png")


def plot_sndr():
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for corner, style in CORNERS:
        for sample in (1, 2, 3):
            path = RUN / "model" / f"{corner}_sample_{sample}" / "sweep" / "sweep.csv"
            if not path.is_file():
                continue
            sweep = read_csv(path)
            axis.plot(sweep["amplitude_dbfs"], sweep["sndr_db"], style, marker=".", lw=0.9,
                      label=f"{corner} {sample}")
    axis.axhline(70, color="k", lw=0.6)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR in 10 kHz (dB)")
    axis.legend(fontsize=6, ncol=3)
    axis.set_title("model with block-simulation parameters, three samples a corner", fontsize=9)
    save(figure, "model_sndr.png")


def plot_gain():
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner, style in CORNERS:
        for temp in (0, 70):
            path = RUN / "ota_swing" / f"{corner}_temp_{temp}"
            if not path.is_dir():
                continue
            table = measure.read_table(path / "swing.dat")
            meta = measure.read_meta(path / "meta.txt")
            vid, vod = measure.ramp_sweep(table["time"], table["vt"], table["vod"], table["vid"],
                                          meta["swing_start"], meta["swing_end"])
            gain = 20 * np.log10(np.abs(np.diff(vod) / np.diff(vid)))
            axis.plot(0.5 * (vod[1:] + vod[:-1]), gain, style, lw=0.9, label=f"{corner} {temp} C")
    axis.axhline(66, color="k", lw=0.6)
    axis.set_ylim(40, 100)
    axis.set_xlabel("differential output (V)")
    axis.set_ylabel("hold DC gain (dB)")
    axis.legend(fontsize=7, ncol=3)
    axis.set_title("OTA incremental DC gain against output, extracted", fontsize=9)
    save(figure, "ota_gain.png")


def plot_settling():
    path = folder("settling", "ss_temp_0")
    table = measure.read_table(path / "settle.dat")
    meta = measure.read_meta(path / "meta.txt")
    start = meta["start_1"]
    time = table["time"]
    keep = (time >= start - 10e-9) & (time <= start + 3 * PERIOD)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(1e9 * (time[keep] - start), table["vod"][keep], lw=0.9)
    axis.set_xlabel("time from the compute phase (ns)")
    axis.set_ylabel("differential output (V)")
    axis.set_title("OTA in the error path's load, ss, 1.62 V, 0 C: computes of 0.95, -0.95 and 0.88 V, each with its hold",
                   fontsize=9)
    save(figure, "settling.png")


def plot_decimator():
    path = folder("decimator", "tt") / "words.txt"
    edges, words = [], []
    for line in path.read_text().splitlines():
        if line.startswith("end"):
            break
        edge, valid, bits = line.split()
        if valid == "1":
            value = int(bits, 2)
            edges.append(int(edge))
            words.append((value - (1 << 24) if value >= 1 << 23 else value) / 2 ** 21)
    edges, words = np.array(edges), np.array(words)
    keep = edges < 4 * 8 * 128 + 3 * 128
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.step(1e3 * PERIOD * edges[keep], words[keep], where="post", lw=0.9)
    axis.set_xlabel("time from reset (ms)")
    axis.set_ylabel("word / 2^21 (FS)")
    axis.set_title("sinc3 decimator on the ideal model: DC steps of 0.5, -0.7, 0.7, -0.2 FS",
                   fontsize=9)
    save(figure, "decimator_step.png")


plot_spectrum()
plot_sndr()
plot_gain()
plot_settling()
plot_decimator()
