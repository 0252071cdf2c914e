import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

FS_VOLTS = 0.6
BOX_TAPS = 43
WINDOW_TAPS = 3 * BOX_TAPS - 2
DISCARD_BITS = 16
WINDOW_CENTRE = (WINDOW_TAPS - 1) // 2
DC_BITS = DISCARD_BITS + WINDOW_TAPS
HELD_SAMPLES = 128
LOOP_GAIN = 0.25
SWING_GAIN_DB = 66.0
SWING_STEP_V = 0.01
LOOP_FIT_SKIP = 4
LOOP_FIT_LEAST = 24

_META_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# input files

def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}: line {number} has {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None

    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than 2 data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data contain NaN or infinity")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name, source="data"):
    if name not in table:
        raise MeasureError(f"{source}: no column '{name}'")
    return table[name]


def read_meta(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    meta = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _META_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: line {number} is not 'key = number'")
        key, value = match.groups()
        try:
            number_value = float(value)
        except ValueError:
            raise MeasureError(f"{path}: line {number}: '{value}' is not a number") from None
        if not math.isfinite(number_value):
            raise MeasureError(f"{path}: line {number}: {key} is not finite")
        if key in meta:
            raise MeasureError(f"{path}: key '{key}' given twice")
        meta[key] = number_value

    if not meta:
        raise MeasureError(f"{path}: no entries")
    return meta


def meta_value(meta, key, source="meta"):
    if key not in meta:
        raise MeasureError(f"{source}: missing key '{key}'")
    return meta[key]


def meta_count(meta, key, source="meta"):
    value = meta_value(meta, key, source)
    if value != int(value) or value < 0:
        raise MeasureError(f"{source}: {key} = {value} is not a whole count")
    return int(value)


def meta_intervals(meta, source="meta"):
    starts = {int(key[6:]): value for key, value in meta.items()
              if re.fullmatch(r"start_[0-9]+", key)}
    ends = {int(key[4:]): value for key, value in meta.items()
            if re.fullmatch(r"end_[0-9]+", key)}
    if not starts and not ends:
        raise MeasureError(f"{source}: missing key 'start_1'")
    expected = set(range(1, max(list(starts) + list(ends)) + 1))
    for index in sorted(expected):
        if index not in starts:
            raise MeasureError(f"{source}: missing key 'start_{index}'")
        if index not in ends:
            raise MeasureError(f"{source}: missing key 'end_{index}'")
    return [(starts[index], ends[index]) for index in sorted(expected)]


# sampling

def _check_time(time):
    if len(time) < 2:
        raise MeasureError("fewer than 2 time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not in increasing order")


def sample(time, values, times):
    time = np.asarray(time, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    _check_time(time)

    # allow rounding in first + k*period at the last point, nothing more
    slack = 1e-9 * (time[-1] - time[0])
    outside = (times < time[0] - slack) | (times > time[-1] + slack)
    if np.any(outside):
        first = times[outside][0]
        raise MeasureError(
            f"sample time {first:.6g} s is outside the data ({time[0]:.6g} to {time[-1]:.6g} s)")
    return np.interp(times, time, values)


def cycle_times(first, period, count):
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    return first + period * np.arange(count)


def bits_from_voltage(voltage, vdd):
    return np.where(np.asarray(voltage) > vdd / 2, 1.0, -1.0)


# sinc3 means

def sinc3_window():
    box = np.ones(BOX_TAPS)
    window = np.convolve(np.convolve(box, box), box)
    return window / window.sum()


def _window_means(bits):
    bits = np.asarray(bits, dtype=float)
    return np.convolve(bits, sinc3_window()[::-1], mode="valid")


def weighted_mean(bits):
    bits = np.asarray(bits, dtype=float)
    if len(bits) < DC_BITS:
        raise MeasureError(f"{len(bits)} bits, the weighted mean needs {DC_BITS}")
    return float(np.dot(sinc3_window(), bits[DISCARD_BITS:DC_BITS]))


def mean_error_pct(mean, u_fs):
    return 100.0 * abs(mean - u_fs)


def track_error_pct(bits, u):
    bits = np.asarray(bits, dtype=float)
    u = np.asarray(u, dtype=float)
    if len(u) != len(bits):
        raise MeasureError(f"{len(bits)} bits against {len(u)} input samples")
    if len(bits) < DC_BITS:
        raise MeasureError(f"{len(bits)} bits, ramp tracking needs at least {DC_BITS}")

    means = _window_means(bits)[DISCARD_BITS:]
    starts = np.arange(DISCARD_BITS, len(bits) - WINDOW_TAPS + 1)
    delayed = u[starts + WINDOW_CENTRE]
    return 100.0 * float(np.max(np.abs(means - delayed)))


# held error

def largest_held(time, held, first, period, count=HELD_SAMPLES):
    values = sample(time, held, cycle_times(first, period, count))
    return float(np.max(np.abs(values)))


# output common mode

def largest_common_mode(outp, outn, vcm):
    # over the bits of the weighted mean
    outp, outn, vcm = (np.asarray(x, dtype=float) for x in (outp, outn, vcm))
    if not len(outp) == len(outn) == len(vcm):
        raise MeasureError(f"{len(outp)}, {len(outn)} and {len(vcm)} samples of outp, outn and "
                           "vcm differ in number")
    if len(outp) < DC_BITS:
        raise MeasureError(f"{len(outp)} held samples, the common mode needs {DC_BITS}")
    offset = 0.5 * (outp + outn) - vcm
    return float(np.max(np.abs(offset[DISCARD_BITS:DC_BITS])))


# loop equation

def chop_signs(count):
    return np.where(np.arange(count) % 2 == 0, 1.0, -1.0)


def loop_residual(held, bits, u, fs_volts=FS_VOLTS, gain=LOOP_GAIN):
    held = np.asarray(held, dtype=float)
    bits = np.asarray(bits, dtype=float)
    u = np.asarray(u, dtype=float)
    if not len(held) == len(bits) == len(u):
        raise MeasureError(
            f"{len(held)} held samples, {len(bits)} bits and {len(u)} input samples differ in number")
    if not np.all(np.abs(bits) == 1):
        raise MeasureError("bits must be +1 or -1")

    # the held errors are cleared by reset, so s[-1] = s[-2] = 0
    previous = np.concatenate(([0.0], held[:-1]))
    before = np.concatenate(([0.0, 0.0], held[:-2]))[:len(held)]
    wanted = chop_signs(len(held)) * gain * fs_volts * (u - bits) - 2 * previous - before
    return held - wanted


def loop_error_pct(held, bits, u, fs_volts=FS_VOLTS, gain=LOOP_GAIN):
    residual = loop_residual(held, bits, u, fs_volts, gain)
    if len(residual) < DC_BITS:
        raise MeasureError(f"{len(residual)} cycles, the loop error needs {DC_BITS}")

    # the residual adds to the bit unshaped once the chop is taken off
    referred = chop_signs(len(residual)) * residual / (gain * fs_volts)
    means = _window_means(referred)[DISCARD_BITS:]
    return 100.0 * float(np.sqrt(np.mean(means ** 2)))


def loop_residual_rms(held, bits, u, fs_volts=FS_VOLTS, gain=LOOP_GAIN):
    residual = loop_residual(held, bits, u, fs_volts, gain)[DISCARD_BITS:DC_BITS]
    if len(residual) < WINDOW_TAPS:
        raise MeasureError(f"{len(residual) + DISCARD_BITS} cycles, the residual needs {DC_BITS}")

    # a constant residual is the ota's own offset, which the chop moves to fs/2
    return float(np.std(residual))


class LoopFit(NamedTuple):
    k: float
    k_input: float
    a1: float
    a2: float
    held_offset_v: float
    chopped_offset_v: float
    residual_v: float

    @property
    def ntf1(self):
        return 1.0 - self.a1 + self.a2


def loop_fit(held, bits, u, fs_volts=FS_VOLTS, skip=LOOP_FIT_SKIP, separate_input=False):
    """Least-squares fit of s'[n] = k*FS*(u - b) + a1*s'[n-1] - a2*s'[n-2] to the held errors
    with the chop taken off (s' = c*s), so that k = 0.25, a1 = 2 and a2 = 1 in the ideal loop.
    With separate_input the input has a coefficient of its own, k_input*FS*u, which needs an
    input that varies; otherwise k_input is k."""
    held = np.asarray(held, dtype=float)
    bits = np.asarray(bits, dtype=float)
    u = np.asarray(u, dtype=float)
    if not len(held) == len(bits) == len(u):
        raise MeasureError(f"{len(held)} held samples, {len(bits)} bits and {len(u)} inputs "
                           "differ in number")
    if len(held) - skip < LOOP_FIT_LEAST:
        raise MeasureError(
            f"{len(held)} cycles less {skip} skipped, the loop fit needs {LOOP_FIT_LEAST}")
    if not np.all(np.abs(bits) == 1):
        raise MeasureError("bits must be +1 or -1")
    if not (np.all(np.isfinite(held)) and np.all(np.isfinite(u))):
        raise MeasureError("held errors or inputs contain NaN or infinity")

    chop = chop_signs(len(held))
    unchopped = chop * held
    previous = np.concatenate(([0.0], unchopped[:-1]))
    before = np.concatenate(([0.0, 0.0], unchopped[:-2]))[:len(held)]

    # A constant in the physical held error (the ota's offset) alternates once the chop is off, and
    # one that follows the chop (charge from the input switches) does not. Both are fitted.
    columns = [-fs_volts * bits if separate_input else fs_volts * (u - bits),
               previous, -before, chop, np.ones(len(held))]
    if separate_input:
        columns.append(fs_volts * u)
    columns = np.column_stack(columns)[skip:]
    solution, _, rank, _ = np.linalg.lstsq(columns, unchopped[skip:], rcond=None)
    if rank < columns.shape[1]:
        raise MeasureError("the held errors do not determine the loop coefficients "
                           "(the bits, the input or the history repeat)")
    residual = unchopped[skip:] - columns @ solution
    k, a1, a2, held_offset, chopped_offset = map(float, solution[:5])
    k_input = float(solution[5]) if separate_input else k
    return LoopFit(k, k_input, a1, a2, held_offset, chopped_offset,
                   float(np.sqrt(np.mean(residual ** 2))))


# settling

def settling_time(time, values, start, end, tol):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not end > start:
        raise MeasureError(f"settling interval {start:.6g} to {end:.6g} s is empty")
    edge_values = sample(time, values, [start, end])

    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([edge_values[0]], values[inside], [edge_values[1]]))

    final = v[-1]
    if final == 0:
        raise MeasureError("final value is exactly zero, a relative tolerance is undefined")
    band = tol * abs(final)
    outside = np.abs(v - final) > band
    if not np.any(outside):
        return 0.0

    last = int(np.flatnonzero(outside)[-1])
    # the record ends at the final value, so a later point lies inside the band;
    # find where the line between the two samples enters it
    edge = final + math.copysign(band, v[last] - final)
    fraction = (edge - v[last]) / (v[last + 1] - v[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - start)


def worst_settling_time(time, values, intervals, tol):
    return max(settling_time(time, values, start, end, tol) for start, end in intervals)


# compute and hold residuals of the settling deck
# a step is named by its sign and its differential size, p0p10 for +0.10 V

SETTLING_STEPS = ("0p10", "0p18", "0p30", "0p50", "0p70", "0p95")
COMPUTE_READ = 189.3125e-9
HOLD_START = 195.3125e-9
TAIL_STEP = 9.5e-9
TAIL_RESOLUTION = 3e-5
TAIL_LIMIT = 1e-3


def cycle_start(meta, cycle, source="meta"):
    period = meta_value(meta, "period", source)
    if not period > 0:
        raise MeasureError(f"{source}: period = {period} is not positive")
    return meta_value(meta, "cycle_first", source) + cycle * period


def step_cycles(meta, source="meta"):
    # {step: (cycle of the positive step, cycle of the negative one)}
    return {step: tuple(meta_count(meta, f"cycle_{sign}{step}", source) for sign in "pn")
            for step in SETTLING_STEPS}


def settled_value(time, vod, end):
    # the compute tail is close to one exponential, so three reads a step apart give its end value
    v1, v2, v3 = sample(time, vod, np.array([end - 2 * TAIL_STEP, end - TAIL_STEP, end]))
    d1, d2 = v2 - v1, v3 - v2
    # a tail that moves less than the deck's tolerances resolve is settled
    if max(abs(d1), abs(d2)) < TAIL_RESOLUTION * abs(v3):
        return float(v3)
    if d1 != 0 and 0 < d2 / d1 < 0.95:
        return float(v3 + d2 * d2 / (d1 - d2))
    # a slow doublet or an overshoot coming back: taken to move once more as far as it
    # moved over the last two steps, an estimate
    if max(abs(d1), abs(d2)) > TAIL_LIMIT * abs(v3):
        raise MeasureError(f"the tail before {end:.6g} s is neither settled nor a "
                           f"settling exponential ({v1:.7g}, {v2:.7g}, {v3:.7g} V)")
    return float(v3 + (v3 - v1))


def compute_end(time, vod, start):
    # the value at the end of the compute from start, and the value it settles to
    end = start + COMPUTE_READ
    return float(sample(time, vod, [end])[0]), settled_value(time, vod, end)


def compute_residual(time, vod, start, sign):
    # a compute that settles on the wrong side of zero reads a residual over 1, a figure rather
    # than an error, because a faulty OTA or switch can do that
    value, final = compute_end(time, vod, start)
    if final == 0:
        raise MeasureError(f"the compute from {start:.6g} s settles at zero, the residual is undefined")
    return 1 - sign * value / abs(final)


def hold_end(time, vod, start):
    return float(sample(time, vod, [start + HOLD_START + COMPUTE_READ])[0])


def hold_residual(time, vod, start):
    # the held value at the end of the hold against the computed one at the end of the compute
    computed = float(sample(time, vod, [start + COMPUTE_READ])[0])
    if computed == 0:
        raise MeasureError(f"the compute from {start:.6g} s ends at zero, "
                           "the hold residual is undefined")
    return 1 - hold_end(time, vod, start) / computed


# power

def average_power(time, voltage, current, start, end):
    time = np.asarray(time, dtype=float)
    if not end > start:
        raise MeasureError(f"power interval {start:.6g} to {end:.6g} s is empty")
    edge_voltage = sample(time, voltage, [start, end])
    edge_current = sample(time, current, [start, end])

    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([edge_voltage[0]], np.asarray(voltage)[inside], [edge_voltage[1]]))
    i = np.concatenate(([edge_current[0]], np.asarray(current)[inside], [edge_current[1]]))

    p = v * i
    energy = np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(t))
    return float(energy / (end - start))


# linear swing

def incremental_gain_db(vid, vod):
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if len(vid) < 3:
        raise MeasureError(f"{len(vid)} sweep points, the gain needs at least 3")
    if np.any(np.diff(vid) <= 0):
        raise MeasureError("vid is not strictly increasing along the sweep")
    slope = np.abs(np.gradient(vod, vid))
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(slope)


def ramp_sweep(time, vt, vod, vid, start, end, step=SWING_STEP_V):
    """The follower's input and output read at steps of its slowly ramped target vt,
    as a DC sweep of vt would give them; the ramp runs from start to end."""
    time, vt, vod, vid = (np.asarray(x, dtype=float) for x in (time, vt, vod, vid))
    _check_time(time)
    if not start < end:
        raise MeasureError(f"swing ramp from {start} to {end} s is empty")
    if start < time[0] or end > time[-1]:
        raise MeasureError(f"swing ramp from {start} to {end} s lies outside the data")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("the swing ramp holds fewer than 3 time points")
    vt, vod, vid = vt[inside], vod[inside], vid[inside]
    if np.any(np.diff(vt) < 0):
        raise MeasureError("vt does not rise along the swing ramp")
    # time points closer than the printed digits resolve repeat vt; the first of each is kept
    kept = np.concatenate(([True], np.diff(vt) > 0))
    vt, vod, vid = vt[kept], vod[kept], vid[kept]
    if len(vt) < 3 or vt[-1] <= vt[0]:
        raise MeasureError("vt does not rise along the swing ramp")
    steps = int(math.floor((vt[-1] - vt[0]) / step + 1e-9))
    grid = vt[0] + step * np.arange(steps + 1)
    return np.interp(grid, vt, vid), np.interp(grid, vt, vod)


def linear_swing(vid, vod, min_gain_db=SWING_GAIN_DB):
    vid = np.asarray(vid, dtype=float)
    vod = np.asarray(vod, dtype=float)
    if len(vid) != len(vod):
        raise MeasureError("vid and vod differ in length")
    if len(vid) >= 2 and vid[0] > vid[-1]:
        vid, vod = vid[::-1], vod[::-1]
    gain = incremental_gain_db(vid, vod)

    centre = int(np.argmin(np.abs(vod)))
    if gain[centre] < min_gain_db:
        return 0.0

    low = centre
    while low > 0 and gain[low - 1] >= min_gain_db:
        low -= 1
    high = centre
    while high < len(gain) - 1 and gain[high + 1] >= min_gain_db:
        high += 1

    # a region that does not reach both sides of zero has no swing on one of them
    if vod[low] * vod[high] > 0:
        return 0.0
    return float(min(abs(vod[low]), abs(vod[high])))
