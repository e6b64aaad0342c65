#!/usr/bin/env python3
"""Bus writes of the function sequence, as a d_source vector file."""

import os
import sys

PERIOD_NS = 20
RESET_RELEASE_US = 20

# Keep equal to the d_cosim delay in function.sp, so that each pin edge
# starts exactly at its target time.
OUTPUT_DELAY_NS = 0.1

# target time of the pin edge (us), label, PD, RANGE, CODE
WRITES = [
    (450, "RANGE high", 0, 1, 8),
    (700, "code 15", 0, 1, 15),
    (800, "code 0", 0, 1, 0),
    (900, "code 8", 0, 1, 8),
    (1050, "RANGE low", 0, 0, 8),
]


def states(clk, rst_n, we, pd, range_bit, code):
    bits = [clk, rst_n, we, pd, range_bit] + [(code >> k) & 1 for k in (3, 2, 1, 0)]
    return " ".join(f"{bit}s" for bit in bits)


def row(time_ns, *signals):
    return f"{time_ns / 1000:.4f}us".ljust(12) + states(*signals)


def burst(target_us, old, new):
    # Run three clock cycles with we high across the middle rising edge,
    # which is placed one output delay ahead of the target.
    edge = target_us * 1000 - OUTPUT_DELAY_NS
    half = PERIOD_NS / 2
    return [
        row(edge - 2 * half, 1, 1, 0, *old),
        row(edge - half, 0, 1, 1, *new),
        row(edge, 1, 1, 1, *new),
        row(edge + half, 0, 1, 0, *new),
        row(edge + 2 * half, 1, 1, 0, *new),
        row(edge + 3 * half, 0, 1, 0, *new),
    ]


def lines():
    text = [
        "* Written by benches/function_bus.py; change the writes there and rerun it",
        "* time, clk, rst_n, we, data[5] (PD), data[4] (RANGE), data[3:0] (CODE)",
        "",
        "* reset to code 8, the low range and PD = 0",
        row(0, 0, 0, 0, 0, 0, 8),
        row(RESET_RELEASE_US * 1000, 0, 1, 0, 0, 0, 8),
    ]
    old = (0, 0, 8)
    for target, label, pd, range_bit, code in WRITES:
        new = (pd, range_bit, code)
        text += ["", f"* {label} at {target} us"] + burst(target, old, new)
        old = new
    return text


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.path.dirname(__file__), "function.vec")
    with open(path, "w") as handle:
        handle.write("\n".join(lines()) + "\n")
    print(f"wrote {path}, {len(WRITES)} writes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
