#!/usr/bin/env python3
"""Plot the Churm gain curves from the last signoff run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SPEC = os.path.join("build", "signoff", "churm", "spec")


def read(path, columns):
    rows = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and not words[0].startswith("#"):
                if len(words) != columns:
                    raise SystemExit(f"{path}: {line.strip()}")
                rows.append([float(word) for word in words])
    if not rows:
        raise SystemExit(f"{path}: no data")
    return rows


def plot(out, bench, bands, xlabel, ylabel, logx, limits=None):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        for band, label, style in bands:
            rows = read(os.path.join(SPEC, bench, corner, f"{bench}_{band}.dat"), 3)
            draw = axes.semilogx if logx else axes.plot
            draw([row[0] for row in rows], [row[2] for row in rows], style, marker=".",
                 color=COLORS[corner], label=f"{corner}, {label} range")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    if limits:
        axes.set_ylim(*limits)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    if not os.path.isdir(SPEC):
        print(f"{SPEC} is missing: run make check first", file=sys.stderr)
        return 1
    # clip the 1 nA points at 125 C, which lie outside the rated range
    plot(os.path.join("doc", "gain_vs_current.png"), "flat", [("deep", "low", "-"), ("high", "high", "--")],
         "input current (A)", "gain at code 8", True, (1.8, 2.2))
    plot(os.path.join("doc", "gain_vs_code.png"), "span", [("low", "low", "-"), ("high", "high", "--")],
         "code", "gain at 1 uA", False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
