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


def gain_vs_current(out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        for band, style in (("deep", "-"), ("high", "--")):
            rows = read(os.path.join(SPEC, "flat", corner, f"flat_{band}.dat"), 3)
            axes.semilogx([row[0] for row in rows], [row[2] for row in rows], style, marker=".",
                          color=COLORS[corner], label=f"{corner}, {'low' if band == 'deep' else 'high'} range")
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("gain at code 8")
    axes.set_ylim(1.6, 2.4)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def gain_vs_code(out):
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        for band, style in (("low", "-"), ("high", "--")):
            rows = read(os.path.join(SPEC, "span", corner, f"span_{band}.dat"), 3)
            axes.plot([row[0] for row in rows], [row[2] for row in rows], style, marker=".",
                      color=COLORS[corner], label=f"{corner}, {band} range")
    axes.set_xlabel("code")
    axes.set_ylabel("gain at 1 uA")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out)
    print(f"wrote {out}")


def main():
    if not os.path.isdir(SPEC):
        print(f"{SPEC} is missing: run make check first", file=sys.stderr)
        return 1
    gain_vs_current(os.path.join("doc", "gain_vs_current.png"))
    gain_vs_code(os.path.join("doc", "gain_vs_code.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
