"""Datasheet plots from the folders of a sign-off run (make plots)."""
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


def held_errors(folder, count=143):
    table = measure.read_table(folder / "run.dat")
    meta = measure.read_meta(folder / "meta.txt")
    period = meta["period"]
    held = measure.sample(table["time"], table["held"],
                          measure.cycle_times(meta["held_first"], period, count))
    bits = measure.bits_from_voltage(
        measure.sample(table["time"], table["bit"],
                       measure.cycle_times(meta["bit_first"], period, count)), meta["vdd"])
    return held, bits


def plot_held():
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.6), sharex=True)
    for corner, style in (("tt", "-"), ("ss", "--"), ("ff", ":")):
        folder = RUN / "dc" / f"{corner}_u_fs_0.5"
        held, bits = held_errors(folder)
        axes[0].plot(held, style, lw=0.9, label=corner)
        if corner == "tt":
            axes[1].step(range(len(bits)), bits, where="mid", lw=0.8)
    axes[0].set_ylabel("held error (V)")
    axes[0].legend(fontsize=7, ncol=3)
    axes[1].set_ylabel("bit")
    axes[1].set_xlabel("cycle")
    axes[0].set_title("DC input +0.5 FS, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "held_error.png", dpi=90)


def plot_swing():
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner, style in (("tt", "-"), ("ss", "--"), ("ff", ":")):
        for temp in (0, 70):
            table = measure.read_table(RUN / "ota_ac" / f"{corner}_temp_{temp}" / "swing.dat")
            gain = measure.incremental_gain_db(table["vid"], table["vod"])
            axis.plot(table["vod"][: len(gain)], gain, style, lw=0.9, label=f"{corner} {temp} C")
    axis.axhline(66, color="k", lw=0.6)
    axis.set_ylim(40, 100)
    axis.set_xlabel("differential output (V)")
    axis.set_ylabel("hold DC gain (dB)")
    axis.legend(fontsize=7, ncol=3)
    axis.set_title("OTA incremental DC gain against output, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "ota_swing.png", dpi=90)


plot_held()
plot_swing()
