import math
import os
import sys
from pathlib import Path

from ambef import measure, noise
from ambef.measure import MeasureError


def _table(folder, name):
    return measure.read_table(folder / name), name


def _meta(folder):
    return measure.read_meta(folder / "meta.txt"), "meta.txt"


def _fs_volts(meta):
    fs_volts = meta.get("fs_volts", measure.FS_VOLTS)
    if not fs_volts > 0:
        raise MeasureError(f"meta.txt: fs_volts = {fs_volts} is not positive")
    return fs_volts


def _bits(table, source, meta, count):
    time = measure.column(table, "time", source)
    voltage = measure.column(table, "bit", source)
    times = measure.cycle_times(
        measure.meta_value(meta, "bit_first", "meta.txt"),
        measure.meta_value(meta, "period", "meta.txt"),
        count)
    return measure.bits_from_voltage(
        measure.sample(time, voltage, times), measure.meta_value(meta, "vdd", "meta.txt"))


def _dc_mean(folder):
    meta, _ = _meta(folder)
    u_fs = measure.meta_value(meta, "u_fs", "meta.txt")
    table, source = _table(folder, "run.dat")
    mean = measure.weighted_mean(_bits(table, source, meta, measure.DC_BITS))
    return meta, table, source, mean, u_fs


def _cycle_samples(table, source, meta, first_key, name, count):
    times = measure.cycle_times(
        measure.meta_value(meta, first_key, "meta.txt"),
        measure.meta_value(meta, "period", "meta.txt"),
        count)
    return measure.sample(measure.column(table, "time", source),
                          measure.column(table, name, source), times)


def _loop_error(table, source, meta):
    count = measure.DC_BITS
    fs_volts = _fs_volts(meta)
    bits = _bits(table, source, meta, count)
    held = _cycle_samples(table, source, meta, "held_first", "held", count)
    u = (_cycle_samples(table, source, meta, "input_first", "srcp", count)
         - _cycle_samples(table, source, meta, "input_first", "srcn", count)) / fs_volts
    return [
        ("loop_error_pct", measure.loop_error_pct(held, bits, u, fs_volts)),
        ("loop_residual_uv", 1e6 * measure.loop_residual_rms(held, bits, u, fs_volts)),
    ]


def _output_cm(table, source, meta):
    outp, outn, vcm = (_cycle_samples(table, source, meta, "held_first", name, measure.DC_BITS)
                       for name in ("outp", "outn", "vcm"))
    return [("output_cm_mv", 1e3 * measure.largest_common_mode(outp, outn, vcm))]


def _swing(folder, meta):
    table, source = _table(folder, "swing.dat")
    vid, vod = measure.ramp_sweep(
        measure.column(table, "time", source),
        measure.column(table, "vt", source),
        measure.column(table, "vod", source),
        measure.column(table, "vid", source),
        measure.meta_value(meta, "swing_start", "meta.txt"),
        measure.meta_value(meta, "swing_end", "meta.txt"))
    return measure.linear_swing(vid, vod)


# post kinds

def post_dc(folder):
    meta, table, source, mean, u_fs = _dc_mean(folder)
    return ([("mean_error_pct", measure.mean_error_pct(mean, u_fs)), ("mean_fs", mean)]
            + _loop_error(table, source, meta) + _output_cm(table, source, meta))


def post_ramp(folder):
    meta, _ = _meta(folder)
    count = measure.meta_count(meta, "bit_count", "meta.txt")
    table, source = _table(folder, "run.dat")
    bits = _bits(table, source, meta, count)

    time = measure.column(table, "time", source)
    input_times = measure.cycle_times(
        measure.meta_value(meta, "input_first", "meta.txt"),
        measure.meta_value(meta, "period", "meta.txt"),
        count)
    differential = (measure.sample(time, measure.column(table, "srcp", source), input_times)
                    - measure.sample(time, measure.column(table, "srcn", source), input_times))
    u = differential / _fs_volts(meta)
    return [("track_error_pct", measure.track_error_pct(bits, u))]


def post_mismatch(folder):
    meta, table, source, mean, u_fs = _dc_mean(folder)
    held_max = measure.largest_held(
        measure.column(table, "time", source),
        measure.column(table, "held", source),
        measure.meta_value(meta, "held_first", "meta.txt"),
        measure.meta_value(meta, "period", "meta.txt"))
    swing = _swing(folder, meta)
    if swing <= 0:
        raise MeasureError("swing.dat: linear swing is zero, the swing ratio is undefined")
    return [
        ("mean_error_pct", measure.mean_error_pct(mean, u_fs)),
        ("mean_fs", mean),
    ] + _loop_error(table, source, meta) + [
        ("held_max_v", held_max),
        ("swing_v", swing),
        ("swing_ratio", held_max / swing),
    ]


def post_power(folder):
    meta, _ = _meta(folder)
    start = measure.meta_value(meta, "start", "meta.txt")
    end = measure.meta_value(meta, "end", "meta.txt")
    table, source = _table(folder, "power.dat")
    time = measure.column(table, "time", source)

    names = [name[2:] for name in table if name.startswith("v_")]
    for name in table:
        if name.startswith("i_") and name[2:] not in names:
            raise MeasureError(f"{source}: current '{name}' has no voltage 'v_{name[2:]}'")
    if not names:
        raise MeasureError(f"{source}: no v_NAME and i_NAME columns")

    powers = []
    for name in names:
        current = measure.column(table, "i_" + name, source)
        watts = measure.average_power(time, table["v_" + name], current, start, end)
        powers.append((name + "_uw", 1e6 * watts))
    return [("total_uw", sum(value for _, value in powers))] + powers


def post_settling(folder):
    meta, _ = _meta(folder)
    table, source = _table(folder, "settle.dat")
    time = measure.column(table, "time", source)
    vod = measure.column(table, "vod", source)
    seconds = measure.worst_settling_time(time, vod, measure.meta_intervals(meta, "meta.txt"), 5e-4)
    hold = measure.settling_time(
        time, vod,
        measure.meta_value(meta, "hold_start", "meta.txt"),
        measure.meta_value(meta, "hold_end", "meta.txt"),
        5e-4)

    residuals = []
    for step, cycles in measure.step_cycles(meta, "meta.txt").items():
        for sign, cycle in zip((1, -1), cycles):
            start = measure.cycle_start(meta, cycle, "meta.txt")
            name = f"residual_{'p' if sign > 0 else 'n'}{step}"
            residuals.append((name, measure.compute_residual(time, vod, start, sign)))

    # the hold residual's cycle must be the one whose hold the settling time is read in
    hold_cycle = measure.meta_count(meta, "hold_cycle", "meta.txt")
    start = measure.cycle_start(meta, hold_cycle, "meta.txt")
    if abs(start + measure.HOLD_START - measure.meta_value(meta, "hold_start", "meta.txt")) > 1e-9:
        raise MeasureError(f"meta.txt: hold_start is not the hold of cycle {hold_cycle}")
    return ([("t_settle_ns", 1e9 * seconds), ("t_hold_settle_ns", 1e9 * hold)] + residuals
            + [("hold_residual", measure.hold_residual(time, vod, start))])


def post_startup(folder):
    meta, _ = _meta(folder)
    table, source = _table(folder, "startup.dat")
    seconds = measure.worst_settling_time(
        measure.column(table, "time", source),
        measure.column(table, "itail", source),
        measure.meta_intervals(meta, "meta.txt"),
        0.02)
    return [("settle_us", 1e6 * seconds)]


def post_ota_ac(folder):
    values = measure.read_meta(folder / "noise.txt")
    terms = noise.thermal_terms(
        measure.meta_value(values, "noise_compute_v2", "noise.txt"),
        measure.meta_value(values, "noise_hold_v2", "noise.txt"),
        1e-12 * measure.meta_value(values, "cf_pf", "noise.txt"),
        measure.meta_value(values, "temp_c", "noise.txt"))
    return [("thermal_inband_v2", sum(terms.values()))] + [
        (f"thermal_{name}_v2", value) for name, value in terms.items()]


def post_ota_swing(folder):
    meta, _ = _meta(folder)
    return [("swing_v", _swing(folder, meta))]


def post_switch(folder):
    meta, _ = _meta(folder)
    table, source = _table(folder, "switch.dat")
    passed = measure.column(table, "passed", source)
    vcm = measure.meta_value(meta, "vdd", "meta.txt") / 2
    span = measure.meta_value(meta, "span", "meta.txt")
    if not span > 0:
        raise MeasureError(f"meta.txt: span = {span} is not positive")

    low, high = vcm - span, vcm + span
    slack = 1e-6
    if passed.min() > low + slack or passed.max() < high - slack:
        raise MeasureError(
            f"{source}: the sweep ({passed.min():.6g} to {passed.max():.6g} V) does not cover "
            f"{low:.6g} to {high:.6g} V")
    inside = (passed >= low - slack) & (passed <= high + slack)
    points = passed[inside]
    points.sort()
    if len(points) < 2:
        raise MeasureError(f"{source}: fewer than 2 points between {low:.6g} and {high:.6g} V")
    step = (points[1:] - points[:-1]).max()
    if step > 0.005 + slack:
        raise MeasureError(f"{source}: sweep step of {1e3 * step:.3g} mV, the peak needs 5 mV or less")

    worst = {}
    for name in ("cf", "cmp", "old", "cmfb"):
        ron = measure.column(table, "ron_" + name, source)[inside]
        if (ron <= 0).any():
            raise MeasureError(f"{source}: ron_{name} is not positive over the whole range")
        worst[name] = float(ron.max())

    leak = max(abs(measure.meta_value(meta, "leak_high_a", "meta.txt")),
               abs(measure.meta_value(meta, "leak_low_a", "meta.txt")))
    idle = measure.meta_value(meta, "idle_s", "meta.txt")
    plate = measure.meta_value(meta, "plate_f", "meta.txt")
    if not idle > 0 or not plate > 0:
        raise MeasureError("meta.txt: idle_s and plate_f must be positive")
    return [
        ("ron_cf_ohm", worst["cf"]),
        ("ron_cmp_ohm", worst["cmp"]),
        ("ron_old_ohm", worst["old"]),
        ("ron_cmfb_ohm", worst["cmfb"]),
        ("ron_out_ohm", worst["cf"]),
        ("leak_droop_uv", 1e6 * leak * idle / plate),
    ]


KINDS = {
    "dc": post_dc,
    "ramp": post_ramp,
    "mismatch": post_mismatch,
    "power": post_power,
    "settling": post_settling,
    "startup": post_startup,
    "ota_ac": post_ota_ac,
    "ota_swing": post_ota_swing,
    "switch": post_switch,
}


def _complain(kind, message):
    print(f"{kind}: {' '.join(message.split())}", file=sys.stderr)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: python3 -m ambef.post {{{','.join(KINDS)}}}", file=sys.stderr)
        return 2
    kind = argv[0]

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{kind}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # every figure is computed before any is printed, so a failure prints none
    try:
        figures = KINDS[kind](Path(folder))
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        _complain(kind, str(error))
        return 1
    except Exception as error:
        _complain(kind, f"{type(error).__name__}: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
