"""Tests of the bus writes of the function sequence."""

import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
BENCHES = os.path.join(HERE, "..", "benches")
sys.path.insert(0, BENCHES)

import function_bus  # noqa: E402

# pin state from each time on (us): PD, RANGE, CODE
TIMELINE = [(0, 0, 0, 8), (450, 0, 1, 8), (700, 0, 1, 15), (800, 0, 1, 0), (900, 0, 1, 8),
            (1050, 0, 0, 8)]


def read_vectors(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            match = re.fullmatch(r"([0-9.]+)us", words[0])
            assert match, f"time without a unit of us: {line.strip()}"
            bits = [int(word[0]) for word in words[1:]]
            assert len(bits) == 9 and all(word[1] == "s" for word in words[1:]), line
            rows.append((float(match.group(1)), bits))
    return rows


def deck_delay_ns():
    with open(os.path.join(BENCHES, "function.sp")) as handle:
        deck = handle.read()
    match = re.search(r"d_cosim delay=([0-9.]+)n\b", deck)
    assert match, "no d_cosim delay in ns in function.sp"
    return float(match.group(1))


def pin_changes(rows, delay_ns):
    """Run the register over the vectors: asynchronous reset to code 8, the
    low range and PD = 0, load on a rising clock edge while we is high."""
    state = None
    changes = []
    clock = 0
    for time, (clk, rst_n, we, pd, range_bit, *code_bits) in rows:
        new = state
        if not rst_n:
            new = (0, 0, 8)
        elif clk and not clock and we:
            new = (pd, range_bit, int("".join(map(str, code_bits)), 2))
        clock = clk
        if new != state:
            changes.append((time + delay_ns / 1000 if state else time, *new))
            state = new
    return changes


def test_vector_file_is_current(tmp_path):
    path = tmp_path / "function.vec"
    function_bus.main(["function_bus.py", str(path)])
    with open(os.path.join(BENCHES, "function.vec")) as handle:
        assert path.read_text() == handle.read()


def test_delay_matches_the_deck():
    assert function_bus.OUTPUT_DELAY_NS == deck_delay_ns()


def test_writes_give_the_timeline():
    rows = read_vectors(os.path.join(BENCHES, "function.vec"))
    changes = pin_changes(rows, deck_delay_ns())
    assert [change[1:] for change in changes] == [entry[1:] for entry in TIMELINE]
    for (time, *_), (want, *_) in zip(changes, TIMELINE):
        assert time == pytest.approx(want, abs=1e-7)


def test_clock_runs_at_50_mhz_in_each_burst():
    rows = read_vectors(os.path.join(BENCHES, "function.vec"))
    rises = [time for (time, bits), (_, before) in zip(rows[1:], rows) if bits[0] and not before[0]]
    assert len(rises) == 3 * len(function_bus.WRITES)
    for k in range(0, len(rises), 3):
        assert rises[k + 1] - rises[k] == pytest.approx(0.02, abs=1e-7)
        assert rises[k + 2] - rises[k + 1] == pytest.approx(0.02, abs=1e-7)


def test_we_is_low_on_the_outer_edges():
    rows = read_vectors(os.path.join(BENCHES, "function.vec"))
    loads = [time for (time, bits), (_, before) in zip(rows[1:], rows) if bits[0] and not before[0] and bits[2]]
    assert len(loads) == len(function_bus.WRITES)


def test_pd_stays_low():
    rows = read_vectors(os.path.join(BENCHES, "function.vec"))
    assert all(bits[3] == 0 for _, bits in rows)
