import math
import os
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 3.90625e-07
VDD = 1.8
COMMON_MODE = 0.9


def first_order_bits(inputs):
    # error feedback, v[n] = u[n] + e[n] - e[n-1], so the bits carry no delay
    error = 0.0
    bits = []
    for u in inputs:
        wanted = u - error
        bit = 1.0 if wanted >= 0 else -1.0
        bits.append(bit)
        error = bit - wanted
    return np.array(bits)


def error_feedback_loop(inputs, leak=None, fs_volts=0.6, gain=0.25):
    # chopped second-order loop; leak[n] is added to the held error s[n] in volts
    inputs = np.asarray(inputs, dtype=float)
    leak = np.zeros(len(inputs)) if leak is None else np.asarray(leak, dtype=float)
    held = np.zeros(len(inputs))
    bits = np.zeros(len(inputs))
    last = before = 0.0
    for n, u in enumerate(inputs):
        chop = 1.0 if n % 2 == 0 else -1.0
        wanted = u - chop * (2 * last + before) / (gain * fs_volts)
        bits[n] = 1.0 if wanted >= 0 else -1.0
        held[n] = chop * gain * fs_volts * (u - bits[n]) - 2 * last - before + leak[n]
        last, before = held[n], last
    return held, bits


def write_wrdata(path, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" " + "".join(f"{name:<15}" for name in names)]
    for row in data:
        lines.append(" ".join(f"{value: .7e}" for value in row) + " ")
    Path(path).write_text("\n".join(lines) + "\n")


def run_record(bits, first, held=None, differential=None, fs_volts=0.6, spike=3.0, common=None,
               vcm=COMMON_MODE):
    # every signal is flat around the cycle centres first + k*PERIOD, and held and the outputs'
    # common mode swing towards spike between them, so only reads at the centres see the values.
    # With common, each cycle's output common mode against vcm, the record has the outputs too.
    count = len(bits)
    held = np.zeros(count) if held is None else np.asarray(held, dtype=float)
    offsets = [(-0.3, 0), (-0.11, 0), (0.07, 0), (0.3, 0), (0.5, "spike"), (0.52, 1)]

    time = [0.0]
    bit_level = [bits[0]]
    held_level = [held[0]]
    common_level = [0.0 if common is None else common[0]]
    for k in range(count):
        centre = first + k * PERIOD
        for offset, which in offsets:
            if k == count - 1 and which != 0:
                continue
            time.append(centre + offset * PERIOD)
            if which == "spike":
                bit_level.append(bits[k])
                held_level.append(spike)
                common_level.append(0.1 * spike)
            else:
                bit_level.append(bits[k + which])
                held_level.append(0.9 * spike if which else held[k])
                common_level.append(0.1 * spike if which or common is None else common[k])

    time = np.array(time)
    u = np.zeros_like(time) if differential is None else differential(time)
    record = {
        "time": time,
        "bit": np.where(np.array(bit_level) > 0, VDD, 0.0),
        "srcp": COMMON_MODE + 0.5 * u * fs_volts,
        "srcn": COMMON_MODE - 0.5 * u * fs_volts,
        "held": np.array(held_level),
    }
    if common is not None:
        middle = vcm + np.array(common_level)
        record.update(outp=middle + 0.5 * record["held"], outn=middle - 0.5 * record["held"],
                      vcm=np.full(len(time), vcm))
    return record


# the settling deck's record

SETTLING_FIRST = 2e-6
SETTLING_CYCLES = {"p0p95": 3, "n0p95": 4, "p0p30": 6, "n0p30": 7, "p0p10": 8, "n0p10": 9,
                   "p0p18": 10, "n0p18": 11, "p0p50": 12, "n0p50": 13, "p0p70": 14, "n0p70": 15}
HOLD_CYCLE = 5
COMPUTE_END = 189.3125e-9
HOLD_FROM = 195.3125e-9
HOLD_DIP = 0.1
HOLD_TAU = 12e-9


def compute_tau(residual):
    return COMPUTE_END / math.log(1 / residual)


def settling_record(folder, steps, held=(0.88, 3e-4, 2e-4), offset=0.0, spacing=0.25e-9):
    """A record as the settling deck writes it. steps maps each step's name to (final, compute
    residual, hold residual), and held is the same for the hold's cycle. Each compute rises from
    the output short as one exponential that leaves its residual at the end of the phase; in the
    hold the output dips by a tenth when Cb joins and comes back to the computed value less the
    hold residual."""
    cycles = {SETTLING_CYCLES[name]: values for name, values in steps.items()}
    cycles[HOLD_CYCLE] = held
    time = np.arange(SETTLING_FIRST - 10e-9, SETTLING_FIRST + 16 * PERIOD, spacing)
    vod = np.full(len(time), offset)
    for cycle, (final, residual, hold) in cycles.items():
        start = SETTLING_FIRST + cycle * PERIOD
        since = time - start
        compute = (since >= 0) & (since < HOLD_FROM)
        vod[compute] += final * (1 - np.exp(-since[compute] / compute_tau(residual)))
        computed = final * (1 - residual)
        holding = (since >= HOLD_FROM) & (since < PERIOD - 5e-9)
        dip = HOLD_DIP * np.exp(-(since[holding] - HOLD_FROM) / HOLD_TAU)
        vod[holding] += computed * (1 - hold - dip)
    write_wrdata(Path(folder) / "settle.dat", {"time": time, "vod": vod})

    first, second = (SETTLING_FIRST + SETTLING_CYCLES[name] * PERIOD for name in ("p0p95", "n0p95"))
    hold_start = SETTLING_FIRST + HOLD_CYCLE * PERIOD + HOLD_FROM
    meta = {"start_1": first, "end_1": first + COMPUTE_END, "start_2": second,
            "end_2": second + COMPUTE_END, "hold_start": hold_start,
            "hold_end": hold_start + COMPUTE_END, "cycle_first": SETTLING_FIRST, "period": PERIOD}
    meta.update({f"cycle_{name}": cycle for name, cycle in SETTLING_CYCLES.items()})
    meta["hold_cycle"] = HOLD_CYCLE
    lines = [f"{key} = {value!r}\n" for key, value in meta.items()]
    Path(folder, "meta.txt").write_text("".join(lines))


def tanh_sweep(gain, high_limit, low_limit, points=10001, span=1e-3, offset=0.0, sign=1.0):
    vid = np.linspace(-span, span, points)
    x = vid - offset
    vod = np.where(x >= 0,
                   high_limit * np.tanh(gain * x / high_limit),
                   low_limit * np.tanh(gain * x / low_limit))
    return vid, sign * vod


def tanh_swing(gain, limit, min_gain_db=66.0):
    return limit * np.sqrt(1.0 - 10 ** (min_gain_db / 20) / gain)


def write_meta(path, entries):
    Path(path).write_text("".join(f"{key} = {value:.6E}\n" for key, value in entries.items()))


def run_post(kind, folder):
    return subprocess.run(
        [sys.executable, "-m", "ambef.post", kind],
        cwd=ROOT,
        env=dict(os.environ, SIGNOFF_DIR=str(folder)),
        capture_output=True,
        text=True,
        timeout=60,
    )


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.split()
        assert equals == "="
        values[name] = float(number)
    return values


def copy_case(name, folder, as_name=None):
    shutil.copy(CASES / name, Path(folder) / (as_name or name))


@pytest.fixture
def bench():
    return SimpleNamespace(
        period=PERIOD,
        vdd=VDD,
        cases=CASES,
        first_order_bits=first_order_bits,
        error_feedback_loop=error_feedback_loop,
        write_wrdata=write_wrdata,
        run_record=run_record,
        tanh_sweep=tanh_sweep,
        tanh_swing=tanh_swing,
        settling_record=settling_record,
        write_meta=write_meta,
        run_post=run_post,
        figures=figures,
        copy_case=copy_case,
    )
