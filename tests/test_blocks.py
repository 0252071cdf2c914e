import numpy as np
import pytest

from ambef import blocks, measure
from conftest import PERIOD, run_record, settling_record, write_wrdata
from test_measure import leaky_loop


# compute and hold residuals from the settling deck's record

STEPS = {"p0p10": (0.1, 9e-4, 6e-4), "n0p10": (-0.1, 9e-4, 6e-4), "p0p18": (0.18, 7e-4, 5e-4),
         "n0p18": (-0.18, 7e-4, 5e-4), "p0p30": (0.3, 5e-4, 3e-4), "n0p30": (-0.3, 5e-4, 3e-4),
         "p0p50": (0.5, 4e-4, 1e-4), "n0p50": (-0.5, 4e-4, 1e-4), "p0p70": (0.7, 3e-4, 0),
         "n0p70": (-0.7, 3e-4, 0), "p0p95": (0.95, 2e-4, -1e-4), "n0p95": (-0.95, 2e-4, -1e-4)}


def test_step_residuals(tmp_path):
    settling_record(tmp_path, STEPS, offset=3e-3)
    settle, hold = blocks.step_residuals(tmp_path)
    assert [step for step, _ in settle] == pytest.approx([0.1, 0.18, 0.3, 0.5, 0.7, 0.95], rel=1e-6)
    assert [residual for _, residual in settle] == pytest.approx(
        [9e-4, 7e-4, 5e-4, 4e-4, 3e-4, 2e-4], abs=2e-7)
    assert [residual for _, residual in hold] == pytest.approx(
        [6e-4, 5e-4, 3e-4, 1e-4, 0, -1e-4], abs=2e-7)


def test_step_residuals_refuse_swapped_signs(tmp_path):
    settling_record(tmp_path, dict(STEPS, p0p30=(-0.3, 5e-4, 0), n0p30=(0.3, 5e-4, 0)))
    with pytest.raises(blocks.BenchError):
        blocks.step_residuals(tmp_path)


@pytest.mark.parametrize("key", ["cycle_first", "cycle_n0p18"])
def test_step_residuals_need_meta(tmp_path, key):
    settling_record(tmp_path, STEPS)
    lines = (tmp_path / "meta.txt").read_text().splitlines()
    (tmp_path / "meta.txt").write_text("".join(f"{line}\n" for line in lines
                                               if not line.startswith(key + " ")))
    with pytest.raises(measure.MeasureError, match=key):
        blocks.step_residuals(tmp_path)


# capacitors of the error network

ERRNET = """.subckt net a b
xcb0p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcb1p cbbp cbap sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcb0n cbbn cban sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xsw cbap outp p1 p1_b vdd vss ambef_tgate wn=24 wp=24
.ends net
"""


def shown(values):
    names = " ".join(f"c.xerr.{name}.c1" for name in values)
    numbers = " ".join(f"{value:g}" for value in values.values())
    return f" Capacitor: Fixed capacitor\n     device {names}\n      model C C C\ncapacitance {numbers}\n"


def test_capacitors_grouped_by_nets(tmp_path, monkeypatch):
    path = tmp_path / "errnet.spice"
    path.write_text(ERRNET)
    monkeypatch.setattr(blocks, "CAP_NETS", {"cb_p": ("cbbp", "cbap"), "cb_n": ("cbbn", "cban")})
    text = shown({"xcb0p": 7.5e-13, "xcb1p": 7.4e-13, "xcb0n": 7.6e-13})
    totals = blocks.loop_capacitors(text, "run.log", path)
    assert totals["cb_p"] == pytest.approx(1.49e-12)
    assert totals["cb_n"] == pytest.approx(7.6e-13)


def test_capacitor_without_value_fails(tmp_path, monkeypatch):
    path = tmp_path / "errnet.spice"
    path.write_text(ERRNET)
    monkeypatch.setattr(blocks, "CAP_NETS", {"cb_p": ("cbbp", "cbap")})
    with pytest.raises(blocks.BenchError, match="xcb1p"):
        blocks.loop_capacitors(shown({"xcb0p": 7.5e-13, "xcb0n": 7.6e-13}), "run.log", path)


def test_capacitor_group_missing_fails(tmp_path, monkeypatch):
    path = tmp_path / "errnet.spice"
    path.write_text(ERRNET)
    monkeypatch.setattr(blocks, "CAP_NETS", {"cu_p": ("cubp", "cuap")})
    with pytest.raises(blocks.BenchError, match="cu_p"):
        blocks.loop_capacitors(shown({"xcb0p": 7.5e-13}), "run.log", path)


def test_garbled_capacitance_listing_fails():
    with pytest.raises(blocks.BenchError):
        blocks.shown_capacitances("     device c.a.c1 c.b.c1\ncapacitance 1e-12\n", "run.log")
    with pytest.raises(blocks.BenchError):
        blocks.shown_capacitances("no listing here\n", "run.log")


def test_every_loop_capacitor_is_in_the_error_network():
    groups = blocks.errnet_groups()
    for key, nets in blocks.CAP_NETS.items():
        assert any(set(joined) == set(nets) for joined in groups.values()), key


# static error from the swing ramp

def test_static_error_of_a_linear_ota(tmp_path):
    time = np.linspace(0, 60e-6, 6001)
    vt = np.clip((time - 4e-6) / 54e-6 * 2.5 - 1.25, -1.25, 1.25)
    gain = 2e4
    write_wrdata(tmp_path / "swing.dat", {"time": time, "vt": vt, "vod": vt, "vid": vt / gain + 1e-4})
    (tmp_path / "meta.txt").write_text("swing_start = 4e-06\nswing_end = 5.8e-05\n")
    vod, vid = blocks.static_error(tmp_path)
    assert np.all(np.diff(vod) > 0)
    assert vid == pytest.approx(vod / gain + 1e-4, abs=1e-9)


# loop coefficients of the transistor modulator

def loop_record(folder, held, bits, u, first=3.2e-6, input_first=3.0e-6, count=None):
    # a modulator record as the loop deck writes it, the input stepping between its reads
    def differential(time):
        index = np.floor((time - input_first) / PERIOD + 0.5).astype(int)
        return np.asarray(u)[np.clip(index, 0, len(u) - 1)]

    record = run_record(bits, first, held=held, differential=differential)
    write_wrdata(folder / "run.dat", record)
    (folder / "meta.txt").write_text(
        f"period = {PERIOD}\nbit_first = {first}\nheld_first = {first}\n"
        f"input_first = {input_first}\nvdd = 1.8\nbit_count = {count or len(bits)}\n")


def test_loop_coefficients_of_a_leaky_record(tmp_path):
    u = np.interp(np.arange(48), [0, 11, 39, 47], [-0.8, -0.8, 0.8, 0.8])
    held, bits = leaky_loop(u, k=0.2497, k_input=0.2503, a1=2.0074, a2=1.0061)
    loop_record(tmp_path, held, bits, u)
    fit, fitted = blocks.loop_coefficients(tmp_path)
    assert (fit.k, fit.k_input) == pytest.approx((0.2497, 0.2503), abs=1e-8)
    assert (fit.a1, fit.a2) == pytest.approx((2.0074, 1.0061), abs=1e-7)
    assert fit.ntf1 == pytest.approx(-1.3e-3, abs=1e-7)
    assert fitted == pytest.approx(held[measure.LOOP_FIT_SKIP:], abs=1e-7)


def test_loop_coefficients_refuse_a_short_record(tmp_path):
    u = np.linspace(-0.8, 0.8, 48)
    held, bits = leaky_loop(u)
    loop_record(tmp_path, held, bits, u, count=60)
    with pytest.raises(measure.MeasureError, match="outside the data"):
        blocks.loop_coefficients(tmp_path)
    (tmp_path / "meta.txt").write_text(f"period = {PERIOD}\n")
    with pytest.raises(measure.MeasureError, match="bit_count"):
        blocks.loop_coefficients(tmp_path)


def test_static_error_loses_its_slope_over_the_held_errors():
    # 80 dB and a 0.5 mV offset, compressing by 1 mV at 0.8 V
    vod = np.linspace(-1.0, 1.0, 21)
    vid = 5e-4 + 1e-4 * vod + 1e-3 * np.sign(vod) * np.clip(np.abs(vod) - 0.6, 0, None) ** 2 / 0.04
    held = np.linspace(-0.3, 0.3, 61)
    curve = blocks.referred_static_error(list(zip(vod, vid)), held)
    x, y = np.array(curve).T
    assert x == pytest.approx(vod)
    # inside +-0.3 V the curve was straight, so only the offset is left there
    inside = np.abs(x) <= 0.3
    assert y[inside] == pytest.approx(5e-4, abs=1e-12)
    assert (y[0], y[-1]) == pytest.approx((5e-4 - 4e-3, 5e-4 + 4e-3), abs=1e-12)

    # a wider spread of held errors meets the bend, which steepens the slope taken out
    wide = blocks.referred_static_error(list(zip(vod, vid)), np.linspace(-0.9, 0.9, 61))
    assert np.array(wide)[-1, 1] < y[-1]


def test_residual_loses_its_weighted_mean():
    curve = [(0.3, 5e-4), (0.95, 2e-4)]
    held = np.array([0.3, -0.3, 0.95, -0.95])
    referred = blocks.referred_residual(curve, held)
    mean = (2 * 0.09 * 5e-4 + 2 * 0.9025 * 2e-4) / (2 * 0.09 + 2 * 0.9025)
    assert [x for x, _ in referred] == [0.3, 0.95]
    assert [y for _, y in referred] == pytest.approx([5e-4 - mean, 2e-4 - mean], abs=1e-15)
    with pytest.raises(blocks.BenchError):
        blocks.referred_residual(curve, np.zeros(4))


# decks and printed figures

def test_compose_sets_the_input_and_root(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.param u_fs = 0.5\n.include $ROOT/benches/harness.spice\n.end\n")
    text = blocks.compose(deck, "/h.spice", "/n.spice", u_fs=-0.3)
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert ".param u_fs = -0.3" in lines
    assert f".include {blocks.ROOT}/benches/harness.spice" in lines


def test_compose_refuses_a_deck_without_the_input(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.end\n")
    with pytest.raises(blocks.BenchError):
        blocks.compose(deck, "/h.spice", "/n.spice", u_fs=0.7)


def test_figures_need_every_name():
    text = "offset_mv = -1.25\nstep = abc\n"
    assert blocks.figures(text, ["offset_mv"], "log") == {"offset_mv": -1.25}
    with pytest.raises(blocks.BenchError):
        blocks.figures(text, ["offset_mv", "step"], "log")
    with pytest.raises(blocks.BenchError):
        blocks.figures("gain = nan\n", ["gain"], "log")


# model's trace and bits

def test_trace_read_and_refused(tmp_path):
    path = tmp_path / "bits.trace"
    rows = "\n".join(f"{n} 0.7 0.01 0.01 0.2 1" for n in range(measure.DC_BITS))
    path.write_text("cycle u s h w bit\n" + rows + "\n")
    trace = blocks.read_trace(path, measure.DC_BITS)
    assert trace["s"] == pytest.approx(np.full(measure.DC_BITS, 0.01))

    path.write_text("cycle u s h w\n" + rows + "\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_trace(path, measure.DC_BITS)
    path.write_text("cycle u s h w bit\n0 0.7 x 0.01 0.2 1\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_trace(path, measure.DC_BITS)
    with pytest.raises(blocks.BenchError):
        blocks.read_trace(tmp_path / "none.trace", measure.DC_BITS)


def test_bits_refused(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n2\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_bits(path)
    path.write_text("1\n0\n")
    with pytest.raises(blocks.BenchError):
        blocks.read_bits(path)
