import sys
from pathlib import Path

import numpy as np

from ambef.measure import MeasureError

RATIO = 128
ORDER = 3
WORD_BITS = 24
SYNCHRONISER_STAGES = 2


def window():
    box = np.ones(RATIO, dtype=np.int64)
    taps = box
    for _ in range(ORDER - 1):
        taps = np.convolve(taps, box)
    return taps


def expected_words(bits, count):
    # word k weights the bits up to index RATIO*(k+1) - 1, with no bit before index 0
    values = 2 * np.asarray(bits, dtype=np.int64) - 1
    if values.size and not np.all(np.abs(values) == 1):
        raise MeasureError("bits must be 0 or 1")
    if RATIO * count > values.size:
        raise MeasureError(f"{count} words need {RATIO * count} bits, there are {values.size}")

    taps = window()
    words = []
    for k in range(count):
        end = RATIO * (k + 1)
        start = max(0, end - taps.size)
        newest_first = values[start:end][::-1]
        words.append(int(np.dot(taps[:newest_first.size], newest_first)))
    return words


def word_value(text):
    if len(text) != WORD_BITS or any(digit not in "01xzXZ" for digit in text):
        raise ValueError(text)
    if any(digit not in "01" for digit in text):
        return None
    value = int(text, 2)
    return value - (1 << WORD_BITS) if value >> (WORD_BITS - 1) else value


# bench files

def _records(path, fields):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None

    lines = [line.split() for line in lines if line.strip()]
    if not lines or len(lines[-1]) != 2 or lines[-1][0] != "end":
        raise MeasureError(f"{path}: no end line, the simulation did not finish")
    try:
        last_edge = int(lines[-1][1])
    except ValueError:
        raise MeasureError(f"{path}: garbled end line") from None

    records = []
    for number, line in enumerate(lines[:-1], start=1):
        if len(line) != fields:
            raise MeasureError(f"{path}: line {number} has {len(line)} fields, not {fields}")
        try:
            edge = int(line[0])
        except ValueError:
            raise MeasureError(f"{path}: line {number} has no edge number") from None
        if not 1 <= edge <= last_edge or (records and edge <= records[-1][0]):
            raise MeasureError(f"{path}: line {number} is out of order")
        records.append((edge, *line[1:]))
    return records, last_edge


def read_bits(path):
    records, last_edge = _records(path, 3)
    if [record[0] for record in records] != list(range(1, last_edge + 1)):
        raise MeasureError(f"{path}: not one line for every edge up to {last_edge}")
    for edge, reset, bit in records:
        if reset not in ("0", "1") or bit not in ("0", "1", "x", "z"):
            raise MeasureError(f"{path}: edge {edge} has reset {reset} and bit {bit}")
    return records, last_edge


def read_words(path):
    records, last_edge = _records(path, 3)
    words = []
    for edge, valid, text in records:
        if valid not in ("0", "1", "x", "z"):
            raise MeasureError(f"{path}: edge {edge} has strobe {valid}")
        try:
            words.append((edge, valid, word_value(text)))
        except ValueError:
            raise MeasureError(f"{path}: edge {edge} has no {WORD_BITS}-bit word") from None
    return words, last_edge


def integrated_bits(records):
    # one release of reset, which the synchroniser passes on SYNCHRONISER_STAGES edges later
    resets = "".join(record[1] for record in records)
    released = resets.find("1")
    if not resets.startswith("0") or released < 0 or "0" in resets[released:]:
        raise MeasureError("reset must be asserted at the first edge and released once")

    first = released + SYNCHRONISER_STAGES
    bits = [record[2] for record in records[first:]]
    for offset, bit in enumerate(bits):
        if bit not in ("0", "1"):
            raise MeasureError(f"bit at edge {records[first + offset][0]} is {bit}")
    return records[first][0], [int(bit) for bit in bits]


def compare(bits_path, words_path):
    records, last_edge = read_bits(bits_path)
    words, words_end = read_words(words_path)
    if words_end != last_edge:
        raise MeasureError(f"bits end at edge {last_edge}, words at {words_end}")

    # word k is strobed in the cycle after the edge that takes its last bit
    first_edge, bits = integrated_bits(records)
    count = (last_edge - first_edge) // RATIO
    if count < 1:
        raise MeasureError("the run holds no whole word")
    expected = expected_words(bits, count)

    received = {}
    failures = 0
    for edge, valid, value in words:
        index, offset = divmod(edge - first_edge - RATIO, RATIO)
        if valid != "1" or offset or not 0 <= index < count or index in received:
            failures += 1
            continue
        received[index] = value
    failures += sum(received.get(index) != word for index, word in enumerate(expected))
    return failures, count


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m ambef.sinc3 BITS WORDS", file=sys.stderr)
        return 2
    try:
        failures, checked = compare(*argv)
    except MeasureError as error:
        print(f"sinc3: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"checked_words = {checked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
