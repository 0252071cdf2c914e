import math

import numpy as np
import pytest

import conftest
from ambef import post

BIT_FIRST = 3.2e-6
INPUT_FIRST = 3.0e-6


# bench folders

CHOP = np.where(np.arange(150) % 2 == 0, 1.0, -1.0)


def build_dc(bench, folder, u_bits=0.5, count=150, leak_fs=0.0, held_sign=1.0, common=None,
             vcm=0.81):
    bench.copy_case("dc_meta.txt", folder, "meta.txt")
    u = np.full(count, u_bits)
    held, bits = bench.error_feedback_loop(u, CHOP[:count] * 0.15 * leak_fs)
    record = bench.run_record(bits, BIT_FIRST, held=held_sign * held,
                              differential=lambda time: np.full_like(time, u_bits),
                              common=np.zeros(count) if common is None else common, vcm=vcm)
    bench.write_wrdata(folder / "run.dat", record)


def ramp_input(bench):
    return lambda time: -0.7 + 1.4 * (time - INPUT_FIRST) / (191 * bench.period)


def build_ramp(bench, folder, bits=None, fs_volts=None):
    bench.copy_case("ramp_meta.txt", folder, "meta.txt")
    if fs_volts is not None:
        with open(folder / "meta.txt", "a") as meta:
            meta.write(f"fs_volts = {fs_volts:.6E}\n")
    if bits is None:
        bits = np.where(np.arange(192) % 2 == 0, 1.0, -1.0)
    record = bench.run_record(bits, BIT_FIRST, differential=ramp_input(bench),
                              fs_volts=fs_volts or 0.6)
    bench.write_wrdata(folder / "run.dat", record)


SWING_START = 4e-6
SWING_END = 58e-6


def write_swing(bench, folder, high=1.2, low=1.0, gain=1e4):
    # a follower whose target vt = vod + vid ramps from SWING_START to SWING_END, held flat
    # before and after, on an uneven time grid as a transient gives it
    vid, vod = bench.tanh_sweep(gain, high, low)
    vt = vod + vid
    steps = 1.0 + 0.3 * np.sin(np.arange(len(vt)))
    fraction = np.cumsum(steps) - steps[0]
    ramp = SWING_START + fraction / fraction[-1] * (SWING_END - SWING_START)
    time = np.concatenate(([0.0, 1e-6], ramp, [59e-6, 60e-6]))
    columns = {
        "time": time,
        "vt": np.concatenate(([vt[0]] * 2, vt, [vt[-1]] * 2)),
        "vod": np.concatenate(([vod[0]] * 2, vod, [vod[-1]] * 2)),
        "vid": np.concatenate(([vid[0]] * 2, vid, [vid[-1]] * 2)),
    }
    bench.write_wrdata(folder / "swing.dat", columns)


def add_swing_meta(folder):
    with open(folder / "meta.txt", "a") as meta:
        meta.write(f"swing_start = {SWING_START:.6E}\nswing_end = {SWING_END:.6E}\n")


def build_mismatch(bench, folder, u_bits=0.7, held_ends=(-0.83, 0.61), swing=(1.2, 1.0)):
    bench.copy_case("mismatch_meta.txt", folder, "meta.txt")
    held, bits = bench.error_feedback_loop(np.full(150, u_bits))
    held[0], held[127] = held_ends
    held[128] = 1.5
    record = bench.run_record(bits, BIT_FIRST, held=held,
                              differential=lambda time: np.full_like(time, u_bits))
    bench.write_wrdata(folder / "run.dat", record)
    add_swing_meta(folder)
    write_swing(bench, folder, *swing)


def build_power(bench, folder):
    bench.copy_case("power_meta.txt", folder, "meta.txt")
    bench.copy_case("power.dat", folder)


def exponential(time, start, tau, level):
    return np.where(time > start, level * (1 - np.exp(-(time - start) / tau)), 0.0)


STEPS = {"p0p10": (0.1, 1.1e-4, 0), "n0p10": (-0.1, 1.3e-4, 0), "p0p18": (0.18, 1.7e-4, 0),
         "n0p18": (-0.18, 1.9e-4, 0), "p0p30": (0.3, 2.3e-4, 0), "n0p30": (-0.3, 2.9e-4, 0),
         "p0p50": (0.5, 3.1e-4, 0), "n0p50": (-0.5, 3.7e-4, 0), "p0p70": (0.7, 4.1e-4, 0),
         "n0p70": (-0.7, 4.3e-4, 0), "p0p95": (0.95, 2e-4, 0), "n0p95": (-0.95, 8e-4, 0)}


def build_settling(bench, folder, steps=None, held=(0.88, 3e-4, 2.5e-4)):
    bench.settling_record(folder, dict(STEPS, **(steps or {})), held)


def build_startup(bench, folder, level=-10e-6):
    bench.copy_case("startup_meta.txt", folder, "meta.txt")
    time = np.concatenate((np.linspace(0, 95e-6, 20), np.linspace(95.02e-6, 160e-6, 3000)))
    itail = exponential(time, 95e-6, 2e-6, level)
    bench.write_wrdata(folder / "startup.dat", {"time": time, "itail": itail})


def build_ota_ac(bench, folder):
    bench.copy_case("noise.txt", folder)


def build_ota_swing(bench, folder):
    (folder / "meta.txt").write_text("")
    add_swing_meta(folder)
    write_swing(bench, folder)


def build_switch(bench, folder, peak=350.0, low=0.35, high=1.45, step=0.002):
    (folder / "meta.txt").write_text(
        "vdd = 1.8\nspan = 0.55\nleak_high_a = 1.0E-12\nleak_low_a = -2.0E-12\n"
        "idle_s = 3.90625E-07\nplate_f = 3.0E-12\n")
    passed = np.arange(low, high + step / 2, step)
    bump = np.exp(-((passed - 0.95) / 0.05) ** 2)
    bench.write_wrdata(folder / "switch.dat", {
        "v-sweep": passed,
        "passed": passed,
        "ron_cf": 200 + (peak - 200) * bump,
        "ron_cmp": 2000 + 3000 * bump,
        "ron_old": 300 + 4000 * bump,
        "ron_cmfb": 3000 + 30000 * bump,
    })


BUILDERS = {
    "dc": build_dc,
    "ramp": build_ramp,
    "mismatch": build_mismatch,
    "power": build_power,
    "settling": build_settling,
    "startup": build_startup,
    "ota_ac": build_ota_ac,
    "ota_swing": build_ota_swing,
    "switch": build_switch,
}

DATA_FILES = {
    "dc": ["run.dat"],
    "ramp": ["run.dat"],
    "mismatch": ["run.dat", "swing.dat"],
    "power": ["power.dat"],
    "settling": ["settle.dat"],
    "startup": ["startup.dat"],
    "ota_ac": [],
    "ota_swing": ["swing.dat"],
    "switch": ["switch.dat"],
}

NEEDED_KEYS = {
    "dc": ["period", "bit_first", "held_first", "input_first", "vdd", "u_fs"],
    "ramp": ["period", "bit_first", "bit_count", "input_first", "vdd"],
    "mismatch": ["period", "bit_first", "held_first", "input_first", "vdd", "u_fs", "swing_start",
                 "swing_end"],
    "power": ["start", "end"],
    "settling": ["start_1", "end_1", "start_2", "end_2", "hold_start", "hold_end", "cycle_first",
                 "period", "cycle_p0p10", "cycle_n0p95", "hold_cycle"],
    "startup": ["start_1", "end_1"],
    "ota_swing": ["swing_start", "swing_end"],
    "switch": ["vdd", "span", "leak_high_a", "leak_low_a", "idle_s", "plate_f"],
}

NEEDED_COLUMNS = {
    "dc": [("run.dat", "time"), ("run.dat", "bit"), ("run.dat", "held"), ("run.dat", "srcp"),
           ("run.dat", "srcn"), ("run.dat", "outp"), ("run.dat", "outn"), ("run.dat", "vcm")],
    "ramp": [("run.dat", "time"), ("run.dat", "bit"), ("run.dat", "srcp"), ("run.dat", "srcn")],
    "mismatch": [("run.dat", "bit"), ("run.dat", "held"), ("run.dat", "srcn"), ("swing.dat", "vod"),
                 ("swing.dat", "vid"), ("swing.dat", "vt"), ("swing.dat", "time")],
    "power": [("power.dat", "time"), ("power.dat", "i_refp"), ("power.dat", "v_vdd")],
    "settling": [("settle.dat", "time"), ("settle.dat", "vod")],
    "startup": [("startup.dat", "itail")],
    "ota_swing": [("swing.dat", "vod"), ("swing.dat", "vid"), ("swing.dat", "vt")],
    "switch": [("switch.dat", "passed"), ("switch.dat", "ron_cf"), ("switch.dat", "ron_cmp"),
               ("switch.dat", "ron_old"), ("switch.dat", "ron_cmfb")],
}

EXPECTED_NAMES = {
    "dc": ["mean_error_pct", "mean_fs", "loop_error_pct", "loop_residual_uv", "output_cm_mv"],
    "ramp": ["track_error_pct"],
    "mismatch": ["mean_error_pct", "mean_fs", "loop_error_pct", "loop_residual_uv", "held_max_v",
                 "swing_v", "swing_ratio"],
    "power": ["total_uw", "vdd_uw", "refp_uw", "refn_uw"],
    "settling": ["t_settle_ns", "t_hold_settle_ns"]
    + [f"residual_{sign}{step}" for step in ("0p10", "0p18", "0p30", "0p50", "0p70", "0p95")
       for sign in "pn"] + ["hold_residual"],
    "startup": ["settle_us"],
    "ota_ac": ["thermal_inband_v2", "thermal_compute_v2", "thermal_hold_v2",
               "thermal_sampling_v2", "thermal_reset_v2"],
    "ota_swing": ["swing_v"],
    "switch": ["ron_cf_ohm", "ron_cmp_ohm", "ron_old_ohm", "ron_cmfb_ohm", "ron_out_ohm",
               "leak_droop_uv"],
}


def passing(bench, kind, folder):
    result = bench.run_post(kind, folder)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    values = bench.figures(result)
    assert list(values) == EXPECTED_NAMES[kind]
    return values


def failing(bench, kind, folder):
    result = bench.run_post(kind, folder)
    assert result.returncode != 0
    assert result.stdout == ""
    message = result.stderr.strip()
    assert message and "\n" not in message
    return message


def replace_meta(folder, key, value):
    lines = (folder / "meta.txt").read_text().splitlines()
    kept = [line for line in lines if line.split("=")[0].strip() != key]
    if value is not None:
        kept.append(f"{key} = {value}")
    (folder / "meta.txt").write_text("\n".join(kept) + "\n")


def rename_column(path, name):
    lines = path.read_text().splitlines(keepends=True)
    header = lines[0].split()
    lines[0] = " " + "".join(f"{(column + '_x') if column == name else column:<15}"
                             for column in header) + "\n"
    path.write_text("".join(lines))


def poison_row(path, row, value="nan"):
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[row].split()
    fields[-1] = value
    lines[row] = " " + "  ".join(fields) + " \n"
    path.write_text("".join(lines))


# known answers

@pytest.mark.parametrize("u_bits, error", [(0.5, 0.0), (-0.3, 80.0)])
def test_dc(bench, tmp_path, u_bits, error):
    build_dc(bench, tmp_path, u_bits)
    values = passing(bench, "dc", tmp_path)
    assert values["mean_fs"] == pytest.approx(u_bits, abs=1e-3)
    assert values["mean_error_pct"] == pytest.approx(error, abs=0.1)


def test_dc_reads_exactly_143_bits(bench, tmp_path):
    build_dc(bench, tmp_path, count=143)
    assert passing(bench, "dc", tmp_path)["mean_fs"] == pytest.approx(0.5, abs=1e-3)

    build_dc(bench, tmp_path, count=142)
    assert "outside the data" in failing(bench, "dc", tmp_path)


def test_ramp_upper_end(bench, tmp_path):
    build_ramp(bench, tmp_path)
    upper = -0.7 + 1.4 * 128 / 191
    values = passing(bench, "ramp", tmp_path)
    assert values["track_error_pct"] == pytest.approx(100 * upper, abs=2e-3)


def test_ramp_lower_end_with_own_full_scale(bench, tmp_path):
    build_ramp(bench, tmp_path, bits=np.ones(192), fs_volts=1.2)
    lower = -0.7 + 1.4 * 79 / 191
    values = passing(bench, "ramp", tmp_path)
    assert values["track_error_pct"] == pytest.approx(100 * (1 - lower), abs=2e-3)


def test_ramp_of_first_order_modulator(bench, tmp_path):
    ramp = -0.7 + 1.4 * np.arange(192) / 191
    build_ramp(bench, tmp_path, bits=bench.first_order_bits(ramp))
    assert passing(bench, "ramp", tmp_path)["track_error_pct"] < 0.3


@pytest.mark.parametrize("leak_fs", [4e-3, -1e-3])
def test_dc_loop_error(bench, tmp_path, leak_fs):
    build_dc(bench, tmp_path, 0.5, leak_fs=leak_fs)
    values = passing(bench, "dc", tmp_path)
    assert values["loop_error_pct"] == pytest.approx(100 * abs(leak_fs), rel=1e-3)
    assert values["loop_residual_uv"] == pytest.approx(0.15e6 * abs(leak_fs), rel=1e-3)


def test_dc_loop_error_of_clean_loop(bench, tmp_path):
    build_dc(bench, tmp_path, -0.5)
    values = passing(bench, "dc", tmp_path)
    assert values["loop_error_pct"] < 1e-4
    assert values["loop_residual_uv"] < 0.1


def test_dc_loop_error_with_swapped_held_sign(bench, tmp_path):
    # outp and outn swapped leave a residual as large as the held error itself
    build_dc(bench, tmp_path, 0.5, held_sign=-1.0)
    assert passing(bench, "dc", tmp_path)["loop_residual_uv"] > 5e4


def common_mode(entries, count=150):
    common = np.zeros(count)
    for index, volts in entries.items():
        common[index] = volts
    return common


@pytest.mark.parametrize("entries", [{40: 12e-3, 100: -20e-3}, {40: -20e-3, 100: 12e-3}])
def test_dc_output_cm(bench, tmp_path, entries):
    # the outputs stand on a vcm of 0.81 V, away from vdd/2, and swing by the held error
    build_dc(bench, tmp_path, 0.5, common=common_mode(entries))
    assert passing(bench, "dc", tmp_path)["output_cm_mv"] == pytest.approx(20.0, abs=1e-3)


def test_dc_output_cm_over_bits_17_to_143(bench, tmp_path):
    # cycles 15 and 143 lie just outside the weighted mean's bits, cycles 16 and 142 inside
    build_dc(bench, tmp_path, -0.5, common=common_mode({15: 50e-3, 16: -7e-3, 142: 6e-3,
                                                        143: -50e-3}))
    assert passing(bench, "dc", tmp_path)["output_cm_mv"] == pytest.approx(7.0, abs=1e-3)
    build_dc(bench, tmp_path, -0.5, common=common_mode({15: 50e-3, 142: 6e-3, 143: -50e-3}))
    assert passing(bench, "dc", tmp_path)["output_cm_mv"] == pytest.approx(6.0, abs=1e-3)


def test_dc_output_cm_reads_vcm(bench, tmp_path):
    # outputs at vdd/2 on a vcm 90 mV under it
    build_dc(bench, tmp_path, 0.5, common=np.full(150, 0.09), vcm=0.81)
    assert passing(bench, "dc", tmp_path)["output_cm_mv"] == pytest.approx(90.0, abs=1e-3)


@pytest.mark.parametrize("held_ends", [(-0.83, 0.61), (0.61, -0.83)])
@pytest.mark.parametrize("swing", [(1.2, 1.0), (1.0, 1.2)])
def test_mismatch(bench, tmp_path, held_ends, swing):
    build_mismatch(bench, tmp_path, u_bits=0.69, held_ends=held_ends, swing=swing)
    values = passing(bench, "mismatch", tmp_path)
    expected_swing = bench.tanh_swing(1e4, 1.0)
    assert values["mean_fs"] == pytest.approx(0.69, abs=1e-3)
    assert values["mean_error_pct"] == pytest.approx(1.0, abs=0.1)
    assert values["held_max_v"] == pytest.approx(0.83, abs=1e-6)
    # the ramp is read at 10 mV steps of vt, so the swing is known to a step
    assert values["swing_v"] == pytest.approx(expected_swing, abs=0.011)
    assert values["swing_ratio"] == pytest.approx(0.83 / values["swing_v"], rel=1e-6)


def test_mismatch_without_swing(bench, tmp_path):
    build_mismatch(bench, tmp_path)
    write_swing(bench, tmp_path, gain=1000)
    assert "swing" in failing(bench, "mismatch", tmp_path)


def test_swing_ramp_that_falls(bench, tmp_path):
    build_ota_swing(bench, tmp_path)
    table = np.loadtxt(tmp_path / "swing.dat", skiprows=1)
    table[:, 1] = table[::-1, 1]
    bench.write_wrdata(tmp_path / "swing.dat", dict(zip(["time", "vt", "vod", "vid"], table.T)))
    assert "does not rise" in failing(bench, "ota_swing", tmp_path)


def test_swing_ramp_with_repeated_target(bench, tmp_path):
    # two time points closer than the printed digits give the same vt twice
    build_ota_swing(bench, tmp_path)
    before = passing(bench, "ota_swing", tmp_path)["swing_v"]
    table = np.loadtxt(tmp_path / "swing.dat", skiprows=1)
    table = np.insert(table, 5000, table[5000] + [1e-13, 0.0, 1e-9, 0.0], axis=0)
    bench.write_wrdata(tmp_path / "swing.dat", dict(zip(["time", "vt", "vod", "vid"], table.T)))
    assert passing(bench, "ota_swing", tmp_path)["swing_v"] == pytest.approx(before, abs=1e-6)


def test_swing_ramp_outside_data(bench, tmp_path):
    build_ota_swing(bench, tmp_path)
    replace_meta(tmp_path, "swing_end", "7.0E-05")
    assert "outside the data" in failing(bench, "ota_swing", tmp_path)


def test_power(bench, tmp_path):
    build_power(bench, tmp_path)
    values = passing(bench, "power", tmp_path)
    assert values["vdd_uw"] == pytest.approx(157.5, rel=1e-5)
    assert values["refp_uw"] == pytest.approx(0.625, rel=1e-5)
    assert values["refn_uw"] == pytest.approx(-0.3, rel=1e-5)
    assert values["total_uw"] == pytest.approx(157.825, rel=1e-5)


def test_power_columns_in_other_order(bench, tmp_path):
    build_power(bench, tmp_path)
    lines = (tmp_path / "power.dat").read_text().splitlines()
    order = [0, 5, 6, 3, 4, 1, 2]
    rows = [[line.split()[index] for index in order] for line in lines]
    (tmp_path / "power.dat").write_text("".join(" " + "  ".join(row) + " \n" for row in rows))

    result = bench.run_post("power", tmp_path)
    assert result.returncode == 0, result.stderr
    values = bench.figures(result)
    assert list(values) == ["total_uw", "refn_uw", "refp_uw", "vdd_uw"]
    assert values["vdd_uw"] == pytest.approx(157.5, rel=1e-5)
    assert values["refp_uw"] == pytest.approx(0.625, rel=1e-5)
    assert values["refn_uw"] == pytest.approx(-0.3, rel=1e-5)


def compute_settling(residual, tol=5e-4):
    tau = conftest.compute_tau(residual)
    return tau * -math.log(residual + tol * (1 - residual))


@pytest.mark.parametrize("residuals", [(2e-4, 8e-4), (8e-4, 2e-4)])
def test_settling(bench, tmp_path, residuals):
    steps = {"p0p95": (0.95, residuals[0], 0), "n0p95": (-0.95, residuals[1], 0)}
    build_settling(bench, tmp_path, steps)
    values = passing(bench, "settling", tmp_path)
    assert 1e9 * compute_settling(8e-4) == pytest.approx(176.4, abs=0.1)
    assert values["t_settle_ns"] == pytest.approx(1e9 * compute_settling(8e-4), rel=1e-3)
    assert values["residual_p0p95"] == pytest.approx(residuals[0], abs=1e-6)
    assert values["residual_n0p95"] == pytest.approx(residuals[1], abs=1e-6)


def test_settling_residuals_of_every_step(bench, tmp_path):
    build_settling(bench, tmp_path)
    values = passing(bench, "settling", tmp_path)
    for name, (_, residual, _) in STEPS.items():
        assert values[f"residual_{name}"] == pytest.approx(residual, abs=1e-6), name


def test_settling_residual_of_an_overshoot(bench, tmp_path):
    # a compute that overshoots and comes back reads a negative residual
    build_settling(bench, tmp_path)
    table = np.loadtxt(tmp_path / "settle.dat", skiprows=1)
    time, vod = table.T
    start = conftest.SETTLING_FIRST + conftest.SETTLING_CYCLES["n0p30"] * bench.period
    since = time - start
    compute = (since >= 0) & (since < conftest.HOLD_FROM)
    vod[compute] = -0.3 * (1 + 4e-4 * np.exp(-(since[compute] - conftest.COMPUTE_END) / 20e-9))
    bench.write_wrdata(tmp_path / "settle.dat", {"time": time, "vod": vod})
    assert passing(bench, "settling", tmp_path)["residual_n0p30"] == pytest.approx(-4e-4, abs=1e-6)


def test_settling_hold(bench, tmp_path):
    build_settling(bench, tmp_path, held=(0.88, 3e-4, 2.5e-4))
    values = passing(bench, "settling", tmp_path)
    tail = conftest.HOLD_DIP * math.exp(-conftest.COMPUTE_END / conftest.HOLD_TAU)
    band = 5e-4 * (1 - 2.5e-4 - tail)
    hold_ns = -1e9 * conftest.HOLD_TAU * math.log(band / conftest.HOLD_DIP + tail)
    assert hold_ns == pytest.approx(63.6, abs=0.1)
    assert values["t_hold_settle_ns"] == pytest.approx(hold_ns, rel=1e-3)
    assert values["hold_residual"] == pytest.approx(2.5e-4, abs=1e-6)


def test_settling_hold_residual_sign(bench, tmp_path):
    # a hold that ends above the computed value reads a negative residual
    build_settling(bench, tmp_path, held=(0.88, 3e-4, -2.5e-4))
    assert passing(bench, "settling", tmp_path)["hold_residual"] == pytest.approx(-2.5e-4, abs=1e-6)


@pytest.mark.parametrize("name", ["p0p18", "n0p70"])
def test_settling_step_of_the_wrong_sign(bench, tmp_path, name):
    # a step that settles on the wrong side reads 1 plus the share it reached there
    final, residual, hold = STEPS[name]
    build_settling(bench, tmp_path, {name: (-final, residual, hold)})
    assert passing(bench, "settling", tmp_path)[f"residual_{name}"] == pytest.approx(2 - residual, abs=1e-6)


def test_settling_hold_of_another_cycle(bench, tmp_path):
    build_settling(bench, tmp_path)
    replace_meta(tmp_path, "hold_cycle", "6")
    assert "hold_start" in failing(bench, "settling", tmp_path)


def test_settling_compute_tail_that_grows(bench, tmp_path):
    build_settling(bench, tmp_path)
    table = np.loadtxt(tmp_path / "settle.dat", skiprows=1)
    time, vod = table.T
    start = conftest.SETTLING_FIRST + conftest.SETTLING_CYCLES["p0p50"] * bench.period
    end = start + conftest.COMPUTE_END
    growing = (time > end - 30e-9) & (time < end + 1e-9)
    vod[growing] += 1e-2 * np.exp((time[growing] - end) / 20e-9)
    bench.write_wrdata(tmp_path / "settle.dat", {"time": time, "vod": vod})
    assert "neither settled" in failing(bench, "settling", tmp_path)


@pytest.mark.parametrize("level", [-10e-6, 10e-6])
def test_startup(bench, tmp_path, level):
    build_startup(bench, tmp_path, level)
    values = passing(bench, "startup", tmp_path)
    # the tail current starts 5 us before the interval, tau = 2 us
    assert values["settle_us"] == pytest.approx(2 * math.log(50) - 5, rel=1e-3)


def test_ota_ac(bench, tmp_path):
    build_ota_ac(bench, tmp_path)
    values = passing(bench, "ota_ac", tmp_path)
    kt = 1.380649e-23 * 300.15
    assert values["thermal_compute_v2"] == pytest.approx(4e-8 / 8, rel=1e-4)
    assert values["thermal_hold_v2"] == pytest.approx(1.2e-8 / 8, rel=1e-4)
    assert values["thermal_reset_v2"] == pytest.approx(2 * kt / 3e-12 / 8, rel=1e-4)
    assert values["thermal_inband_v2"] == pytest.approx(
        (4e-8 + 1.2e-8 + 3 * kt / 3e-12) / 8, rel=1e-4)


@pytest.mark.parametrize("key", ["noise_compute_v2", "noise_hold_v2", "cf_pf", "temp_c"])
def test_ota_ac_missing_noise_key(bench, tmp_path, key):
    build_ota_ac(bench, tmp_path)
    lines = (tmp_path / "noise.txt").read_text().splitlines()
    (tmp_path / "noise.txt").write_text("\n".join(line for line in lines if not line.startswith(key)) + "\n")
    assert key in failing(bench, "ota_ac", tmp_path)


def test_ota_ac_missing_noise_file(bench, tmp_path):
    assert "noise.txt" in failing(bench, "ota_ac", tmp_path)


def test_ota_ac_garbled_noise_file(bench, tmp_path):
    bench.copy_case("garbled.dat", tmp_path, "noise.txt")
    assert "noise.txt" in failing(bench, "ota_ac", tmp_path)


def test_ota_ac_negative_noise(bench, tmp_path):
    build_ota_ac(bench, tmp_path)
    text = (tmp_path / "noise.txt").read_text().replace("4.0E-08", "-4.0E-08")
    (tmp_path / "noise.txt").write_text(text)
    assert "noise_compute_v2" in failing(bench, "ota_ac", tmp_path)


def test_ota_swing(bench, tmp_path):
    build_ota_swing(bench, tmp_path)
    values = passing(bench, "ota_swing", tmp_path)
    assert values["swing_v"] == pytest.approx(bench.tanh_swing(1e4, 1.0), abs=0.011)


def test_switch(bench, tmp_path):
    build_switch(bench, tmp_path)
    values = passing(bench, "switch", tmp_path)
    assert values["ron_out_ohm"] == pytest.approx(350.0, rel=1e-4)
    assert values["ron_cmp_ohm"] == pytest.approx(5000.0, rel=1e-4)
    assert values["ron_old_ohm"] == pytest.approx(4300.0, rel=1e-4)
    assert values["ron_cmfb_ohm"] == pytest.approx(33000.0, rel=1e-4)
    # the larger leak of the two ends, over one idle cycle onto the plate
    assert values["leak_droop_uv"] == pytest.approx(1e6 * 2e-12 * 390.625e-9 / 3e-12, rel=1e-4)


@pytest.mark.parametrize("low, high", [(0.45, 1.45), (0.35, 1.30)])
def test_switch_sweep_short_of_the_range(bench, tmp_path, low, high):
    build_switch(bench, tmp_path, low=low, high=high)
    assert "does not cover" in failing(bench, "switch", tmp_path)


def test_switch_sweep_too_coarse(bench, tmp_path):
    build_switch(bench, tmp_path, step=0.01)
    assert "sweep step" in failing(bench, "switch", tmp_path)


def test_switch_negative_resistance(bench, tmp_path):
    build_switch(bench, tmp_path, peak=-10.0)
    assert "ron_cf" in failing(bench, "switch", tmp_path)


def test_switch_empty_plate(bench, tmp_path):
    build_switch(bench, tmp_path)
    replace_meta(tmp_path, "plate_f", "0")
    assert "plate_f" in failing(bench, "switch", tmp_path)


# missing and garbled inputs

KINDS = list(BUILDERS)
METAS = [kind for kind in KINDS if kind in NEEDED_KEYS]
FILE_CASES = [(kind, name) for kind in KINDS for name in DATA_FILES[kind]]
KEY_CASES = [(kind, key) for kind in METAS for key in NEEDED_KEYS[kind]]
COLUMN_CASES = [(kind, *entry) for kind in KINDS for entry in NEEDED_COLUMNS.get(kind, [])]


@pytest.mark.parametrize("kind", KINDS)
def test_builders_pass(bench, tmp_path, kind):
    BUILDERS[kind](bench, tmp_path)
    passing(bench, kind, tmp_path)


@pytest.mark.parametrize("kind, name", FILE_CASES)
def test_missing_data_file(bench, tmp_path, kind, name):
    BUILDERS[kind](bench, tmp_path)
    (tmp_path / name).unlink()
    assert name in failing(bench, kind, tmp_path)


@pytest.mark.parametrize("kind, name", FILE_CASES)
def test_garbled_data_file(bench, tmp_path, kind, name):
    BUILDERS[kind](bench, tmp_path)
    bench.copy_case("garbled.dat", tmp_path, name)
    failing(bench, kind, tmp_path)


@pytest.mark.parametrize("kind, name", FILE_CASES)
def test_single_row_data_file(bench, tmp_path, kind, name):
    BUILDERS[kind](bench, tmp_path)
    bench.copy_case("one_row.dat", tmp_path, name)
    failing(bench, kind, tmp_path)


@pytest.mark.parametrize("kind, name", FILE_CASES)
def test_nan_in_data_file(bench, tmp_path, kind, name):
    BUILDERS[kind](bench, tmp_path)
    poison_row(tmp_path / name, 3)
    assert "NaN" in failing(bench, kind, tmp_path)


@pytest.mark.parametrize("kind, name, column", COLUMN_CASES)
def test_missing_column(bench, tmp_path, kind, name, column):
    BUILDERS[kind](bench, tmp_path)
    rename_column(tmp_path / name, column)
    message = failing(bench, kind, tmp_path)
    assert column[2:] in message if kind == "power" else column in message


@pytest.mark.parametrize("kind", METAS)
def test_missing_meta(bench, tmp_path, kind):
    BUILDERS[kind](bench, tmp_path)
    (tmp_path / "meta.txt").unlink()
    assert "meta.txt" in failing(bench, kind, tmp_path)


@pytest.mark.parametrize("kind, key", KEY_CASES)
def test_missing_key(bench, tmp_path, kind, key):
    BUILDERS[kind](bench, tmp_path)
    replace_meta(tmp_path, key, None)
    assert key in failing(bench, kind, tmp_path)


@pytest.mark.parametrize("case", ["meta_empty.txt", "meta_garbled.txt", "meta_word.txt"])
@pytest.mark.parametrize("kind", METAS)
def test_garbled_meta(bench, tmp_path, kind, case):
    BUILDERS[kind](bench, tmp_path)
    bench.copy_case(case, tmp_path, "meta.txt")
    failing(bench, kind, tmp_path)


@pytest.mark.parametrize("kind, key, value", [
    ("dc", "bit_first", "3.2E-04"),
    ("ramp", "bit_count", "400"),
    ("ramp", "input_first", "-1.0E-06"),
    ("mismatch", "held_first", "2.0E-05"),
    ("dc", "input_first", "-1.0E-06"),
    ("power", "end", "2.5E-06"),
    ("settling", "end_2", "1.0E-05"),
    ("settling", "hold_end", "1.0E-05"),
    ("settling", "cycle_n0p70", "40"),
    ("startup", "start_1", "-1.0E-06"),
])
def test_sample_time_outside_data(bench, tmp_path, kind, key, value):
    BUILDERS[kind](bench, tmp_path)
    replace_meta(tmp_path, key, value)
    assert "outside the data" in failing(bench, kind, tmp_path)


@pytest.mark.parametrize("kind, key, value", [
    ("ramp", "bit_count", "142"),
    ("ramp", "bit_count", "192.5"),
    ("dc", "period", "0"),
    ("settling", "end_1", "1.0E-07"),
    ("settling", "cycle_p0p30", "6.5"),
    ("settling", "period", "0"),
    ("mismatch", "fs_volts", "nan"),
])
def test_unusable_meta_value(bench, tmp_path, kind, key, value):
    BUILDERS[kind](bench, tmp_path)
    replace_meta(tmp_path, key, value)
    failing(bench, kind, tmp_path)


def test_unknown_kind(bench, tmp_path):
    result = bench.run_post("spectrum", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ota_ac"]) != 0
    assert capsys.readouterr().out == ""
