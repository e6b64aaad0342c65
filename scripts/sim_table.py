#!/usr/bin/env python3
"""Run the Churm benches at one corner and print their rows."""

import subprocess
import sys


def main(argv):
    if len(argv) < 4:
        print("usage: sim_table.py CONFIG CORNER BENCH...", file=sys.stderr)
        return 2
    config, corner, benches = argv[1], argv[2], argv[3:]
    failed = 0
    rows = []
    for bench in benches:
        print(f"running {bench} at {corner}", flush=True)
        result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner],
                                capture_output=True, text=True)
        lines = [line for line in result.stdout.splitlines() if line.startswith("row ")]
        if result.returncode != 0 or not lines:
            # no rows, a missed row, or a run that broke after printing rows
            failed += 1
            print(result.stdout + result.stderr, file=sys.stderr)
            said = "no rows" if not lines else "see the rows above"
            print(f"{bench}: exit {result.returncode}, {said}", file=sys.stderr)
        rows += lines
    print()
    for line in rows:
        print(line)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
