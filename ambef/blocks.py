"""Block simulations that set the model's parameters, and the model and agreement benches.

Both benches are signoff command benches: each deck runs on $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, at the bench's corner and mismatch sample, in its own folder under
$SIGNOFF_DIR.
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ambef import measure, model, post
from ambef.measure import MeasureError
from ambef.noise import BOLTZMANN

ROOT = Path(__file__).resolve().parents[1]
ERRNET = ROOT / "cells" / "ambef_errnet.spice"

# the comparator network's attenuation of w is taken as designed (its block bench reads 5 to 9%
# low at tt and ff, listed as cmpnet_gain); it only scales the comparator's offset in the model
CMPNET_ATTENUATION = 13.0

# units of the compute configuration in the OTA bench: cu, cr, cb, cf(n-2) and cf
COMPUTE_UNITS = 1 + 1 + 8 + 4 + 4
UNITS_CF = 4

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_PARAM_U = re.compile(r"^\.param\s+u_fs\s*=.*$", re.MULTILINE)


class BenchError(Exception):
    pass


# decks on the sign-off netlist

def compose(deck, header, netlist, u_fs=None):
    text = Path(deck).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    if u_fs is not None:
        if not _PARAM_U.search(body):
            raise BenchError(f"{deck}: no '.param u_fs' line to set")
        body = _PARAM_U.sub(f".param u_fs = {u_fs!r}", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run_deck(name, deck, folder, env, u_fs=None):
    run = Path(folder) / name
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "run.sp").write_text(compose(deck, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], u_fs))
    # nested includes name $ROOT, which ngspice reads from the environment
    child = dict(os.environ, SPICE_USERINIT_DIR=str(run), ROOT=str(ROOT))
    with open(run / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=child,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (run / "run.log").read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {run / 'run.log'}")
    for line in text.splitlines():
        if re.match(r"^\s*(Error|ERROR)\b", line) or re.match(r"^\s*meas\b.*failed", line) \
                or "is not available or has zero length" in line:
            raise BenchError(f"{name}: {line.strip()} ({run / 'run.log'})")
    return run, text


def figures(text, names, source):
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    values = {}
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise BenchError(f"{source}: no finite figure '{name}'")
        values[name] = found[name]
    return values


# capacitors of the error network

def errnet_groups(path=ERRNET):
    # each cap_mim instance of the error network, grouped by the two nets that it joins
    groups = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("x") and \
                fields[3] == "sky130_fd_pr__cap_mim_m3_1":
            groups[fields[0].lower()] = (fields[1].lower(), fields[2].lower())
    if not groups:
        raise BenchError(f"{path}: no sky130_fd_pr__cap_mim_m3_1 instances")
    return groups


# nets of each capacitor of the loop, bottom plate first, as the error network joins them
CAP_NETS = {
    "cu_p": ("cubp", "cuap"), "cu_n": ("cubn", "cuan"),
    "cr_p": ("crbp", "crap"), "cr_n": ("crbn", "cran"),
    "cb_p": ("cbbp", "cbap"), "cb_n": ("cbbn", "cban"),
    "cf0_p": ("cfx0p", "cfy0p"), "cf0_n": ("cfx0n", "cfy0n"),
    "cf1_p": ("cfx1p", "cfy1p"), "cf1_n": ("cfx1n", "cfy1n"),
    "cf2_p": ("cfx2p", "cfy2p"), "cf2_n": ("cfx2n", "cfy2n"),
}


def shown_capacitances(text, source):
    # 'show c : capacitance' prints rows of device names, then rows of their values
    values = {}
    names = None
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["device"]:
            names = fields[1:]
        elif fields[:1] == ["capacitance"] and names is not None:
            if len(fields) - 1 != len(names):
                raise BenchError(f"{source}: {len(names)} devices but {len(fields) - 1} values")
            for name, value in zip(names, fields[1:]):
                values[name.lower()] = float(value)
            names = None
    if not values:
        raise BenchError(f"{source}: no capacitances listed")
    return values


def loop_capacitors(text, source, path=ERRNET):
    shown = shown_capacitances(text, source)
    groups = errnet_groups(path)
    totals = {}
    for key, nets in CAP_NETS.items():
        members = [name for name, joined in groups.items() if set(joined) == set(nets)]
        if not members:
            raise BenchError(f"{path}: no capacitor joins {nets[0]} and {nets[1]} ({key})")
        total = 0.0
        for member in members:
            device = f"c.xerr.{member}.c1"
            if device not in shown:
                raise BenchError(f"{source}: no value for {device}")
            total += shown[device]
        totals[key] = total
    return totals


# the OTA's static error over the held swing

def static_error(folder):
    meta = measure.read_meta(folder / "meta.txt")
    table = measure.read_table(folder / "swing.dat")
    vid, vod = measure.ramp_sweep(
        measure.column(table, "time", "swing.dat"),
        measure.column(table, "vt", "swing.dat"),
        measure.column(table, "vod", "swing.dat"),
        measure.column(table, "vid", "swing.dat"),
        measure.meta_value(meta, "swing_start", "meta.txt"),
        measure.meta_value(meta, "swing_end", "meta.txt"))
    order = np.argsort(vod)
    vod, vid = vod[order], vid[order]
    keep = np.concatenate(([True], np.diff(vod) > 0))
    if keep.sum() < 10:
        raise BenchError("swing.dat: fewer than 10 distinct output levels")
    return vod[keep], vid[keep]


# compute and hold residuals

def step_residuals(folder):
    # each step is taken with both signs, and the differences drop the ota's offset, which the
    # static error carries and which enters the compute and the hold with different gains
    meta = measure.read_meta(folder / "meta.txt")
    table = measure.read_table(folder / "settle.dat")
    time = measure.column(table, "time", "settle.dat")
    vod = measure.column(table, "vod", "settle.dat")
    settle, hold = [], []
    for plus, minus in measure.step_cycles(meta, "meta.txt").values():
        ends, finals, holds = [], [], []
        for cycle in (plus, minus):
            start = measure.cycle_start(meta, cycle, "meta.txt")
            end, final = measure.compute_end(time, vod, start)
            ends.append(end)
            finals.append(final)
            holds.append(measure.hold_end(time, vod, start))
        final = finals[0] - finals[1]
        end = ends[0] - ends[1]
        if not final > 0:
            raise BenchError(f"settle.dat: cycle {plus} does not end above cycle {minus}")
        settle.append((final / 2, 1 - end / final))
        hold.append((final / 2, 1 - (holds[0] - holds[1]) / end))
    return sorted(settle), sorted(hold)


# loop coefficients of the transistor modulator

def held_record(table, source, meta, count):
    bits = post._bits(table, source, meta, count)
    held = post._cycle_samples(table, source, meta, "held_first", "held", count)
    u = (post._cycle_samples(table, source, meta, "input_first", "srcp", count)
         - post._cycle_samples(table, source, meta, "input_first", "srcn", count))
    return held, bits, u / post._fs_volts(meta)


def loop_coefficients(run):
    meta = measure.read_meta(run / "meta.txt")
    count = measure.meta_count(meta, "bit_count", "meta.txt")
    table = measure.read_table(run / "run.dat")
    held, bits, u = held_record(table, "run.dat", meta, count)
    fit = measure.loop_fit(held, bits, u, post._fs_volts(meta), separate_input=True)
    return fit, held[measure.LOOP_FIT_SKIP:]


# curves less what the loop fit already holds
# The fitted coefficients carry each curve's linear part as least squares over the fitted held
# errors weighs it, so the same weighting takes it out here.

def referred_static_error(curve, held):
    vod, vid = np.array(curve, dtype=float).T
    slope = np.polyfit(held, np.interp(held, vod, vid), 1)[0]
    return [(x, y - slope * x) for x, y in curve]


def referred_residual(curve, held):
    amplitude, residual = np.array(curve, dtype=float).T
    weight = np.asarray(held, dtype=float) ** 2
    if not weight.sum() > 0:
        raise BenchError("the fitted loop's held errors are all zero")
    mean = np.dot(weight, np.interp(np.abs(held), amplitude, residual)) / weight.sum()
    return [(x, y - mean) for x, y in curve]


# parameters from every block

def block_parameters(folder, env):
    folder = Path(folder)
    params = {"vfs": measure.FS_VOLTS}
    report = {}

    run, text = run_deck("caps", ROOT / "benches/model/caps.sp", folder, env)
    caps = loop_capacitors(text, run / "run.log")
    params.update(caps)

    run, text = run_deck("noise", ROOT / "benches/ota_ac.sp", folder, env)
    noise = measure.read_meta(run / "noise.txt")
    temp_c = measure.meta_value(noise, "temp_c", "noise.txt")
    beta = measure.meta_value(noise, "beta_compute", "noise.txt")
    cf_bench = 1e-12 * measure.meta_value(noise, "cf_pf", "noise.txt")
    if not (0 < beta < 1 and cf_bench > 0):
        raise BenchError(f"noise.txt: beta_compute = {beta} or cf_pf out of range")
    # other capacitance at each summing node: what the feedback factor holds beyond the caps
    cpar = cf_bench * (1 / beta - COMPUTE_UNITS / UNITS_CF)
    if cpar < 0:
        raise BenchError(f"noise.txt: beta_compute = {beta} leaves a negative parasitic")
    params["cpar_p"] = params["cpar_n"] = cpar
    kt = BOLTZMANN * (273.15 + temp_c)
    cf_mean = np.mean([caps[f"cf{j}_{side}"] for j in range(3) for side in "pn"])
    cu_mean = np.mean([caps["cu_p"], caps["cu_n"], caps["cr_p"], caps["cr_n"]])
    # .noise of each phase's configuration, integrated, stands for the variance it samples;
    # the idle cf's reset charge enters with the compute, cu and cr sampling at the input
    params["noise_compute_v2"] = measure.meta_value(noise, "noise_compute_v2", "noise.txt") \
        + 2 * kt / cf_mean
    params["noise_hold_v2"] = measure.meta_value(noise, "noise_hold_v2", "noise.txt")
    params["noise_input_v2"] = 4 * kt / cu_mean
    report["beta_compute"] = beta

    run, _ = run_deck("static", ROOT / "benches/ota_swing.sp", folder, env)
    vod, vid = static_error(run)
    params["ota_error"] = list(zip(vod, vid))
    report["ota_offset_uv"] = 1e6 * float(np.interp(0.0, vod, vid))

    run, _ = run_deck("settling", ROOT / "benches/settling.sp", folder, env)
    settle, hold = step_residuals(run)
    params["settle"] = settle
    params["hold"] = hold
    report["settle_residual_max"] = max(residual for _, residual in settle)
    report["hold_residual_max"] = max(abs(residual) for _, residual in hold)

    run, text = run_deck("comparator", ROOT / "benches/model/offset.sp", folder, env)
    offset_mv = figures(text, ["offset_mv"], run / "run.log")["offset_mv"]
    params["cmp_offset_v"] = 1e-3 * offset_mv
    params["cmp_attenuation"] = CMPNET_ATTENUATION
    report["cmp_offset_mv"] = offset_mv

    run, _ = run_deck("loop", ROOT / "benches/model/loop.sp", folder, env)
    fit, held = loop_coefficients(run)
    params["loop_k"] = fit.k
    params["loop_k_input"] = fit.k_input
    params["loop_a1"] = fit.a1
    params["loop_a2"] = fit.a2
    params["ota_error"] = referred_static_error(params["ota_error"], held)
    params["settle"] = referred_residual(params["settle"], held)
    params["hold"] = referred_residual(params["hold"], held)
    report["loop_k"] = fit.k
    report["loop_k_input"] = fit.k_input
    report["loop_a1"] = fit.a1
    report["loop_a2"] = fit.a2
    report["ntf1"] = fit.ntf1
    report["loop_fit_rms_uv"] = 1e6 * fit.residual_v
    report["loop_held_max_v"] = float(np.max(np.abs(held)))

    seed = env.get("SIGNOFF_SEED") or "0"
    params["seed"] = int(seed) if seed.isdigit() else 0

    cf = {side: np.mean([caps[f"cf{j}_{side}"] for j in range(3)]) for side in "pn"}
    report["cb_cf_error_pct"] = 100 * ((caps["cb_p"] + caps["cb_n"]) / (cf["p"] + cf["n"]) / 2 - 1)
    report["cu_cr_error_pct"] = 100 * ((caps["cu_p"] + caps["cu_n"]) / (caps["cr_p"] + caps["cr_n"]) - 1)
    return params, report


def write_parameters(params, path, note):
    lines = [f"# {line}" for line in note.splitlines()]
    for key, value in params.items():
        if isinstance(value, list):
            lines += [f"{key} {x:.9g} {y:.9g}" for x, y in value]
        elif isinstance(value, int):
            lines.append(f"{key} {value}")
        else:
            lines.append(f"{key} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def model_command(*args):
    done = subprocess.run([sys.executable, "-m", "ambef.model", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"ambef.model {args[0]} exited with {done.returncode}: "
                         f"{done.stderr.strip()[-400:]}")
    return done.stdout


# benches

def _environment():
    env = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set")
        env[key] = os.environ[key]
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    env["SIGNOFF_CORNER"] = os.environ.get("SIGNOFF_CORNER", "")
    return env


def _note(env):
    return (f"model parameters from block simulations at corner {env['SIGNOFF_CORNER']}, "
            f"seed '{env['SIGNOFF_SEED']}'\n"
            "written by python3 -m ambef.blocks; thermal noise is an estimate from .noise")


def bench_model(env):
    folder = Path(env["SIGNOFF_DIR"])
    params, report = block_parameters(folder, env)
    path = folder / "model.params"
    write_parameters(params, path, _note(env))
    out = model_command("sweep", path, "--out", folder / "sweep")
    result = figures(out, ["peak_sndr_db", "overload_fs"], "ambef.model sweep")

    return list(result.items()) + list(report.items())


def bench_agreement(env):
    folder = Path(env["SIGNOFF_DIR"])
    u_text = os.environ.get("SIGNOFF_U_FS")
    if not u_text:
        raise BenchError("SIGNOFF_U_FS is not set")
    u_fs = float(u_text)

    params, _ = block_parameters(folder, env)
    path = folder / "model.params"
    write_parameters(params, path, _note(env))
    out = model_command("dc", path, "--u", u_fs, "--out", folder / "model_dc")
    model_mean = figures(out, ["mean_fs"], "ambef.model dc")["mean_fs"]
    model_bits = read_bits(folder / "model_dc" / "bits.txt")

    run, _ = run_deck("transistors", ROOT / "benches/dc.sp", folder, env, u_fs=u_fs)
    meta, table, source, mean, _ = post._dc_mean(run)
    loop = dict(post._loop_error(table, source, meta))
    held, bits, u = held_record(table, source, meta, measure.DC_BITS)
    fit = measure.loop_fit(held, bits, u, post._fs_volts(meta))

    trace = read_trace(folder / "model_dc" / "bits.trace", measure.DC_BITS)
    if not np.array_equal(np.where(trace["bit"] > 0, 1.0, -1.0), model_bits):
        raise BenchError("model_dc: bits.trace and bits.txt disagree")
    model_loop = measure.loop_error_pct(trace["s"], model_bits, trace["u"], params["vfs"])
    model_fit = measure.loop_fit(trace["s"], model_bits, trace["u"], params["vfs"])

    count = min(len(bits), len(model_bits))
    differ = np.nonzero(bits[:count] != model_bits[:count])[0]
    first = int(differ[0]) if len(differ) else count
    return [
        ("mean_diff_pct", 100 * abs(mean - model_mean)),
        ("ntf1", fit.ntf1),
        ("model_ntf1", model_fit.ntf1),
        ("transistor_mean_fs", mean),
        ("model_mean_fs", model_mean),
        ("first_differing_cycle", first),
        ("loop_error_pct", loop["loop_error_pct"]),
        ("model_loop_error_pct", model_loop),
    ]


TRACE_COLUMNS = ("cycle", "u", "s", "h", "w", "bit")


def read_trace(path, count):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != TRACE_COLUMNS:
        raise BenchError(f"{path}: line 1: expected the columns {' '.join(TRACE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(TRACE_COLUMNS) or not all(map(math.isfinite, values)):
            raise BenchError(f"{path}: line {number}: expected {len(TRACE_COLUMNS)} numbers")
        rows.append(values)
    if len(rows) < count:
        raise BenchError(f"{path}: {len(rows)} cycles, fewer than {count}")
    table = np.array(rows[:count])
    return {name: table[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def read_bits(path):
    # the model's dc command writes exactly the bits of the weighted mean
    try:
        return model.read_bits(path, measure.DC_BITS)
    except model.ModelError as error:
        raise BenchError(str(error)) from None


BENCHES = {"model": bench_model, "agreement": bench_agreement}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m ambef.blocks {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        results = BENCHES[argv[0]](_environment())
        for name, value in results:
            if not math.isfinite(value):
                raise BenchError(f"{name} is not finite")
    except (BenchError, MeasureError, OSError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
