import shutil

import numpy as np
import pytest

from ambef import model, sine
from ambef.measure import MeasureError
from ambef.sine import SineError

CYCLES = 64
FIRST = 3.5e-6
COUNTS = {"transistor": 16 + CYCLES, "model": 16 + CYCLES, "ideal": 16 + CYCLES}


def random_bits(count, seed=3):
    return np.where(np.random.default_rng(seed).random(count) > 0.5, 1.0, -1.0)


def write_record(bench, folder, bits, cycles=CYCLES, late=0):
    tone = sine.stimulus(cycles)

    def differential(time):
        index = np.round((time - FIRST) / bench.period).astype(int) - late
        return tone[np.clip(index, 0, len(tone) - 1)]

    bench.write_wrdata(folder / "run.dat", bench.run_record(bits, FIRST, differential=differential))
    bench.write_meta(folder / "meta.txt", {
        "period": bench.period, "bit_first": FIRST, "input_first": FIRST,
        "vdd": bench.vdd, "cycles": cycles})


def write_bits_tree(folder, counts, corner="tt"):
    for side, parent in (("transistor", "transistors"), ("model", "model"), ("ideal", "model")):
        run = folder / parent / "spec" / "sine"
        run.mkdir(parents=True, exist_ok=True)
        sine.write_bits(run / f"{side}_{corner}.txt", random_bits(counts[side], seed=len(side)))


# stimulus and band

def test_stimulus_follows_cycles():
    assert sine.oversampling(4096) == 128
    assert sine.frequency(4096) == pytest.approx(3125.0)
    assert sine.oversampling(256) == 8
    assert len(sine.stimulus(256)) == 16 + 256


@pytest.mark.parametrize("cycles", [32, 100, 4095.5])
def test_cycle_count_refused(cycles):
    with pytest.raises(SineError):
        sine.check_cycles(cycles)


def test_sndr_counts_after_discard():
    bits = random_bits(16 + CYCLES)
    assert sine.sndr(bits, CYCLES) == model.sndr_db(bits[16:], 5, 2)
    with pytest.raises(SineError, match="expected 16 discarded and 64 counted"):
        sine.sndr(bits[1:], CYCLES)


def test_noiseless_clears_noise_only():
    params = {"noise_compute_v2": 1e-9, "noise_hold_v2": 2e-9, "cu_p": 7e-13, "settle": [(0, 0)]}
    assert sine.noiseless(params) == {
        "noise_compute_v2": 0.0, "noise_hold_v2": 0.0, "cu_p": 7e-13, "settle": [(0, 0)]}


# transistor record

def test_bits_read_back(bench, tmp_path):
    bits = random_bits(16 + CYCLES)
    write_record(bench, tmp_path, bits)
    read, cycles = sine.transistor_bits(tmp_path)
    assert cycles == CYCLES
    assert np.array_equal(read, bits)

    sine.write_bits(tmp_path / "bits.txt", read)
    assert np.array_equal(sine.read_bits(tmp_path / "bits.txt", CYCLES), bits)


def test_record_of_other_length(bench, tmp_path):
    write_record(bench, tmp_path, random_bits(16 + CYCLES))
    with pytest.raises(SineError, match="64 cycles, expected 96"):
        sine.transistor_bits(tmp_path, 96)


def test_record_too_short(bench, tmp_path):
    write_record(bench, tmp_path, random_bits(16 + CYCLES))
    bench.write_meta(tmp_path / "meta.txt", {
        "period": bench.period, "bit_first": FIRST, "input_first": FIRST,
        "vdd": bench.vdd, "cycles": 96})
    with pytest.raises(MeasureError, match="outside the data"):
        sine.transistor_bits(tmp_path)


def test_input_one_cycle_late(bench, tmp_path):
    write_record(bench, tmp_path, random_bits(16 + CYCLES), late=1)
    with pytest.raises(SineError, match="the input of cycle"):
        sine.transistor_bits(tmp_path)


def test_missing_record(bench, tmp_path, monkeypatch, capsys):
    write_record(bench, tmp_path, random_bits(16 + CYCLES))
    (tmp_path / "run.dat").unlink()
    with pytest.raises(MeasureError, match="run.dat: cannot read"):
        sine.transistor_bits(tmp_path)

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert sine.main(["transistors"]) == 1
    assert capsys.readouterr().out == ""


# report

def test_report(tmp_path):
    write_bits_tree(tmp_path, COUNTS)
    lines = sine.report(tmp_path, "tt", CYCLES)
    assert (tmp_path / "sine.txt").read_text().splitlines() == lines
    names = [line.split(" = ")[0] for line in lines]
    assert names[0] == "corner" and lines[0] == "corner = tt"
    assert names[-3:] == ["transistor_sndr_db", "model_sndr_db", "ideal_sndr_db"]


def test_report_length_mismatch(tmp_path):
    write_bits_tree(tmp_path, dict(COUNTS, model=16 + 96))
    with pytest.raises(MeasureError, match="112 bits, expected 80"):
        sine.report(tmp_path, "tt", CYCLES)
    assert not (tmp_path / "sine.txt").exists()


def test_report_missing_bits(tmp_path):
    write_bits_tree(tmp_path, COUNTS)
    (tmp_path / "model" / "spec" / "sine" / "ideal_tt.txt").unlink()
    with pytest.raises(SineError, match="0 files named ideal_tt.txt"):
        sine.report(tmp_path, "tt", CYCLES)


def test_report_other_corner(tmp_path):
    write_bits_tree(tmp_path, COUNTS, corner="ss")
    with pytest.raises(SineError, match="0 files named transistor_ff.txt"):
        sine.report(tmp_path, "ff", CYCLES)


# ideal loop

def test_ideal_loop_at_4096(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be installed"
    bits = model.simulate(sine.IDEAL, tmp_path, "ideal", 16 + 4096,
                          amplitude=sine.AMPLITUDE, frequency=sine.frequency(4096))
    assert sine.sndr(bits, 4096) == pytest.approx(84.93, abs=0.05)
