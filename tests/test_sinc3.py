import numpy as np
import pytest

from ambef import sinc3
from ambef.measure import MeasureError

RESET_EDGES = 4


def running_sums(bits, count):
    # Hogenauer's structure in floating point, apart from the reference's plain sums
    values = 2.0 * np.asarray(bits, dtype=float) - 1.0
    integrated = np.cumsum(np.cumsum(np.cumsum(values)))
    sampled = integrated[sinc3.RATIO - 1::sinc3.RATIO]
    for _ in range(sinc3.ORDER):
        sampled = np.diff(sampled, prepend=0.0)
    return [int(round(word)) for word in sampled[:count]]


def word_text(value):
    return format(value & ((1 << sinc3.WORD_BITS) - 1), f"0{sinc3.WORD_BITS}b")


def write_run(folder, bits, words=None, end=True, shift=0):
    # the bench's files: reset for RESET_EDGES edges, the synchroniser, then one bit an edge up
    # to the strobe of the last word
    first = RESET_EDGES + sinc3.SYNCHRONISER_STAGES + 1
    last = first + len(bits) - 1
    bit_lines = []
    for edge in range(1, last + 1):
        reset = "0" if edge <= RESET_EDGES else "1"
        bit = str(bits[edge - first]) if edge >= first else "x"
        bit_lines.append(f"{edge} {reset} {bit}")
    if words is None:
        words = running_sums(bits, len(bits) // sinc3.RATIO)
    word_lines = [f"{first + sinc3.RATIO * (k + 1) + shift} 1 {word_text(word)}"
                  for k, word in enumerate(words)]
    if end:
        bit_lines.append(f"end {last}")
        word_lines.append(f"end {last}")
    (folder / "bits.txt").write_text("\n".join(bit_lines) + "\n")
    (folder / "words.txt").write_text("\n".join(word_lines) + "\n")
    return folder / "bits.txt", folder / "words.txt"


def pattern_bits(rng_seed=7, count=6 * sinc3.RATIO + 1):
    return list(np.random.default_rng(rng_seed).integers(0, 2, count))


# the reference alone

def test_window_has_the_sinc3_gain_and_centre():
    taps = sinc3.window()
    assert taps.size == 3 * sinc3.RATIO - 2
    assert taps.sum() == sinc3.RATIO ** 3
    assert taps[190] == taps[191] == 12288
    assert taps[0] == 1 and taps[70] == 2556


def test_constant_input_gives_full_scale_with_its_sign():
    count = 5
    ones = sinc3.expected_words([1] * (count * sinc3.RATIO), count)
    zeros = sinc3.expected_words([0] * (count * sinc3.RATIO), count)
    assert ones[0] == 130 * 129 * 128 // 6
    assert ones[2:] == [2 ** 21] * (count - 2)
    assert zeros == [-word for word in ones]


def test_half_scale_and_fs_over_two():
    count = 4
    half = sinc3.expected_words([1, 1, 1, 0] * (count * sinc3.RATIO // 4), count)
    alternate = sinc3.expected_words([1, 0] * (count * sinc3.RATIO // 2), count)
    assert half[2:] == [2 ** 20] * (count - 2)
    assert alternate[2:] == [0] * (count - 2)


def test_impulse_reaches_the_words_by_the_window():
    count = 5
    zeros = [0] * (count * sinc3.RATIO)
    flipped = list(zeros)
    flipped[200] = 1
    difference = np.subtract(sinc3.expected_words(flipped, count), sinc3.expected_words(zeros, count))
    assert list(difference) == [0, 2 * 1596, 2 * 12232, 2 * 2556, 0]


def test_reference_agrees_with_running_sums():
    bits = pattern_bits()
    count = len(bits) // sinc3.RATIO
    assert sinc3.expected_words(bits, count) == running_sums(bits, count)


def test_too_few_bits_and_bad_bits_fail():
    with pytest.raises(MeasureError):
        sinc3.expected_words([1] * 200, 2)
    with pytest.raises(MeasureError):
        sinc3.expected_words([2] * 128, 1)


def test_word_value_is_twos_complement():
    assert sinc3.word_value(word_text(-(2 ** 21))) == -(2 ** 21)
    assert sinc3.word_value(word_text(2 ** 21)) == 2 ** 21
    assert sinc3.word_value("x" * sinc3.WORD_BITS) is None
    with pytest.raises(ValueError):
        sinc3.word_value("01")


# the bench's files

def test_matching_run_has_no_failure(tmp_path):
    bits = pattern_bits()
    assert sinc3.compare(*write_run(tmp_path, bits)) == (0, 6)


def test_swapped_sign_fails_every_word(tmp_path):
    bits = pattern_bits()
    words = [-word for word in running_sums(bits, 6)]
    assert sinc3.compare(*write_run(tmp_path, bits, words)) == (6, 6)


def test_one_wrong_word_and_a_late_strobe_fail(tmp_path):
    bits = pattern_bits()
    words = running_sums(bits, 6)
    words[3] += 1
    assert sinc3.compare(*write_run(tmp_path, bits, words)) == (1, 6)
    # every strobe one edge early is a stray strobe and a missing word
    assert sinc3.compare(*write_run(tmp_path, bits, shift=-1)) == (12, 6)


def test_missing_word_and_unknown_word_fail(tmp_path):
    bits = pattern_bits()
    bits_path, words_path = write_run(tmp_path, bits)
    lines = words_path.read_text().splitlines()
    del lines[2]
    edge, valid, _ = lines[0].split()
    lines[0] = f"{edge} {valid} {'x' * sinc3.WORD_BITS}"
    words_path.write_text("\n".join(lines) + "\n")
    assert sinc3.compare(bits_path, words_path) == (2, 6)


def test_missing_or_garbled_files_fail(tmp_path):
    bits = pattern_bits()
    with pytest.raises(MeasureError):
        sinc3.compare(tmp_path / "none.txt", tmp_path / "none.txt")

    bits_path, words_path = write_run(tmp_path, bits, end=False)
    with pytest.raises(MeasureError):
        sinc3.compare(bits_path, words_path)

    bits_path, words_path = write_run(tmp_path, bits)
    lines = bits_path.read_text().splitlines()
    lines[100] = lines[100].rsplit(" ", 1)[0] + " x"
    bits_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        sinc3.compare(bits_path, words_path)

    bits_path, words_path = write_run(tmp_path, bits)
    lines = bits_path.read_text().splitlines()
    del lines[50]
    bits_path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        sinc3.compare(bits_path, words_path)

    bits_path, words_path = write_run(tmp_path, bits)
    words_path.write_text(words_path.read_text().replace(" 1 ", " 1 01", 1))
    with pytest.raises(MeasureError):
        sinc3.compare(bits_path, words_path)


def test_main_prints_figures_and_fails_on_garbage(tmp_path, capsys):
    bits_path, words_path = write_run(tmp_path, pattern_bits())
    assert sinc3.main([str(bits_path), str(words_path)]) == 0
    assert capsys.readouterr().out == "failures = 0\nchecked_words = 6\n"

    bits_path.write_text("garbage\n")
    assert sinc3.main([str(bits_path), str(words_path)]) == 1
    assert capsys.readouterr().out == ""
