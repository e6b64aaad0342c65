#!/usr/bin/env python3
"""Churm datasheet tables and plots."""

import csv
import math
import os
import sys
import tomllib

import matplotlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

EXTRACTED = os.path.join("build", "signoff", "churm")
SCHEMATIC = os.path.join("build", "datasheet", "schematic")
MODEL_SWEEP = os.path.join("build", "model_sweep.csv")
LIMITS = ["signoff/churm.limits.toml", "signoff/churm.toml"]
CORNERS = ("tt", "slow_cold", "fast_hot")
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (6, 3.4)
RANGES = {"low": 0, "high": 1}
SCHEMATIC_BENCHES = ("flat", "span", "mismatch", "bw", "idd", "function", "loop", "startup", "model")
NO_TRANSISTORS = ("logic", "flow")


class DatasheetError(Exception):
    pass


def read_table(path, columns):
    rows = []
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("#"):
                continue

            # skip the column names that wrdata puts on its first line
            if not rows and not words[0][0].isdigit() and words[0][0] not in "+-.":
                continue
            if len(words) != columns:
                raise DatasheetError(f"{path}: unexpected line '{line.strip()}'")
            rows.append([float(word) for word in words])
    if not rows:
        raise DatasheetError(f"{path}: no data")
    return rows


def read_values(folder, benches=None):
    paths = [os.path.join(folder, "spec", "values.csv")] if benches is None else \
        [os.path.join(folder, bench, "spec", "values.csv") for bench in benches]
    values = {}
    for path in paths:
        if not os.path.exists(path):
            raise DatasheetError(f"{path} is missing")
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values.setdefault(record["row"], []).append((record["where"], float(record["value"]), record["netlist"]))
    return values


def read_rows():
    rows = []
    for path in LIMITS:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def read_model_sweep():
    if not os.path.exists(MODEL_SWEEP):
        raise DatasheetError(f"{MODEL_SWEEP} is missing: run make datasheet, which writes it from the last signoff run")
    curves = {}
    with open(MODEL_SWEEP, newline="") as handle:
        for record in csv.DictReader(handle):
            key = (RANGES[record["range"]], int(record["code"]))
            curves.setdefault(key, []).append((float(record["iin_a"]), float(record["gain"])))
    if not curves:
        raise DatasheetError(f"{MODEL_SWEEP}: no data")
    return curves


def gain_at(curve, current):
    # interpolate in log current
    points = sorted(curve)
    for (i0, g0), (i1, g1) in zip(points, points[1:]):
        if i0 <= current <= i1:
            share = math.log(current / i0) / math.log(i1 / i0)
            return g0 + share * (g1 - g0)
    raise DatasheetError(f"model sweep does not reach {current:g} A")


def model_figures(curves):
    # the model's own version of each static row, typical corner
    figures = {}
    low, high = curves[(0, 8)], curves[(1, 8)]
    reference = gain_at(low, 100e-9)
    figures["flat_low"] = max(abs(g / reference - 1) for i, g in low if 10e-9 <= i <= 1e-6) * 100
    reference = gain_at(high, 10e-6)
    figures["flat_high"] = max(abs(g / reference - 1) for i, g in high if 1e-6 <= i <= 50e-6) * 100
    figures["flat_deep"] = max(abs(g / gain_at(low, 100e-9) - 1) for i, g in low if 1e-9 <= i <= 1e-6) * 100
    for number, name in ((0, "low"), (1, "high")):
        gains = [gain_at(curves[(number, code)], 1e-6) for code in range(16)]
        figures[f"span_{name}_min"] = min(gains)
        figures[f"span_{name}_max"] = max(gains)
        figures[f"span_{name}_monotonic"] = sum(1 for g0, g1 in zip(gains, gains[1:]) if g1 <= g0)
    figures["function_tt"] = gain_at(low, 100e-9)
    return figures


def describe(values, row):
    # worst value on the side of the limit, and where it was seen
    if not values:
        return "not run", ""
    numbers = [value for _, value, _ in values]
    if "max" in row and "min" not in row:
        where, value, _ = max(values, key=lambda entry: entry[1])
    elif "min" in row and "max" not in row:
        where, value, _ = min(values, key=lambda entry: entry[1])
    else:
        low, high = min(numbers), max(numbers)
        if f"{low:.4g}" == f"{high:.4g}":
            return f"{low:.4g}", ""
        return f"{low:.4g} to {high:.4g}", ""
    return f"{value:.4g}", where


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def status(values, row):
    if not values:
        return "not run"
    for _, value, _ in values:
        if "max" in row and value > row["max"]:
            return "missed"
        if "min" in row and value < row["min"]:
            return "missed"
    return "met"


def write_rows(rows, schematic, extracted, model, out):
    lines = [
        ".. Generated by scripts/datasheet.py (make datasheet) from the runs named in the datasheet.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - row",
        "     - limit",
        "     - schematic",
        "     - extracted core",
        "     - model, tt",
    ]
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        cells = []
        for view, values in (("schematic", schematic.get(name, [])), ("extracted", extracted.get(name, []))):
            if bench in NO_TRANSISTORS and view == "schematic":
                cells.append("no transistors")
                continue
            value, where = describe(values, row)
            verdict = status(values, row)
            text = value if not where else f"{value} ({where})"
            if bench in NO_TRANSISTORS or bench == "model":
                # one run with no corner of its own; each printed value in turn
                text = " and ".join(f"{entry[1]:.4g}" for entry in values) or "not run"
            if verdict == "missed":
                text += ", missed"
            cells.append(text)
        figure = model.get(name)
        if bench in NO_TRANSISTORS or bench == "model":
            cells.append("")
        else:
            temperature = " (27 C)" if figure is not None and "temp" in row.get("at", {}) else ""
            cells.append("not modelled" if figure is None else f"{figure:.4g}{temperature}")
        stretch = " (stretch)" if row.get("stretch") else ""
        lines += [f"   * - {name}{stretch}", f"     - {limit_text(row)}"] + [f"     - {cell}" for cell in cells]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {out}", flush=True)


def write_transients(out):
    # range changes and start-up cases of the sign-off run, every corner
    lines = [
        ".. Generated by scripts/datasheet.py (make datasheet) from the function and startup benches of the last signoff run.",
        "",
        ".. list-table:: Range changes at 1 uA, code 8, current into the next stage over its settled value",
        "   :header-rows: 1",
        "",
        "   * - corner",
        "     - change",
        "     - lowest",
        "     - highest",
        "     - error 20 us later",
    ]
    for corner in CORNERS:
        rows = read_table(os.path.join(EXTRACTED, "spec", "function", corner, "function.dat"), 4)
        trace = [(row[0], row[3]) for row in rows]
        for label, change, end in measure.RANGE_CHANGES:
            try:
                dip, error = measure.range_change(trace, change, end)
            except measure.MeasureError as failure:
                raise DatasheetError(f"function at {corner}: {failure}")
            after = [value for time, value in trace if change <= time * 1e6 <= end]
            peak = max(after) / after[-1]
            lines += [f"   * - {corner}", f"     - {label.replace(' at 1 uA', '')}", f"     - {dip:.3f}",
                      f"     - {peak:.2f}", f"     - {error:.2%}"]
    lines += [
        "",
        ".. start-up",
        "",
        ".. list-table:: Start-up, low range, 100 nA, code 8: settling to 2% after the last supply at 90% (us), and gain at the end",
        "   :header-rows: 1",
        "",
        "   * - case",
    ] + [f"     - {corner}" for corner in CORNERS]
    for case in measure.STARTUP_CASES:
        cells = []
        for corner in CORNERS:
            rows = read_table(os.path.join(EXTRACTED, "spec", "startup", corner, f"startup_{case}.dat"), 5)
            time = [row[0] for row in rows]
            out_current = [row[2] for row in rows]
            try:
                ready = max(measure.last_rise(time, [row[3] for row in rows]),
                            measure.last_rise(time, [row[4] for row in rows]))
                settle = measure.settle_time(time, out_current, ready, 0.02) * 1e6
            except measure.MeasureError as failure:
                raise DatasheetError(f"startup {case} at {corner}: {failure}")
            cells.append(f"{settle:.1f}, {rows[-1][2] / rows[-1][1]:.3f}")
        lines += [f"   * - {case}"] + [f"     - {cell}" for cell in cells]
    with open(out, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {out}", flush=True)


def save(figure, axes, out, legend=True):
    axes.grid(True, which="both", alpha=0.3)
    if legend:
        axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    print(f"wrote {out}", flush=True)


def plot_gain_current(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    # each range over its own span, where the fit holds
    spans = {0: (0.9e-9, 1.1e-6), 1: (0.9e-6, 1.1e-4)}
    for number, style in ((0, "-"), (1, "--")):
        for code, color in ((0, "tab:gray"), (4, "tab:olive"), (8, "tab:blue"), (12, "tab:purple"), (15, "tab:red")):
            low, high = spans[number]
            points = [p for p in sorted(curves[(number, code)]) if low <= p[0] <= high]
            axes.semilogx([p[0] for p in points], [p[1] for p in points], style, color=color,
                          label=f"code {code}" if number == 0 else None)

    # transistor points of the model bench, the same run as the fit
    for band in ("low", "high"):
        for code in (0, 8, 15):
            rows = read_table(os.path.join(EXTRACTED, "spec", "model", "tt", "fit", f"whole_{band}_{code}.dat"), 3)
            axes.semilogx([r[1] for r in rows], [r[2] / r[1] for r in rows], "o" if band == "low" else "s",
                          color="black", markersize=3,
                          label="transistors" if (band, code) == ("low", 0) else None)
    axes.set_xlabel("input current (A)")
    axes.set_ylabel("gain")
    axes.set_title("model at tt (solid: low range, dashed: high range)", fontsize=8)
    save(figure, axes, out)


def plot_gain_code(curves, out):
    figure, axes = plt.subplots(figsize=SIZE)
    codes = list(range(16))
    for number, band, style in ((0, "low", "-"), (1, "high", "--")):
        axes.plot(codes, [gain_at(curves[(number, code)], 1e-6) for code in codes], style, color="black",
                  label=f"model, {band} range, tt")
        for corner in CORNERS:
            rows = read_table(os.path.join(EXTRACTED, "spec", "span", corner, f"span_{band}.dat"), 3)
            axes.plot([r[0] for r in rows], [r[2] for r in rows], "o" if number == 0 else "s", markersize=3,
                      color=COLORS[corner], label=f"transistors, {band} range, {corner}")
    axes.set_xlabel("code")
    axes.set_ylabel("gain at 1 uA")
    save(figure, axes, out)


def plot_bandwidth(out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for band, style in (("low", "-"), ("high", "--")):
            rows = read_table(os.path.join(EXTRACTED, "spec", "bw", corner, f"bw_{band}.dat"), 2)
            axes.semilogx([r[0] for r in rows], [20 * math.log10(r[1] / rows[0][1]) for r in rows],
                          style, color=COLORS[corner], label=f"{corner}, {band} range")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, dB from its value at 10 Hz")
    axes.set_ylim(-20, 3)
    save(figure, axes, out)


def plot_startup(out):
    figure, axes = plt.subplots(figsize=SIZE)
    for case, color in (("fast", "tab:blue"), ("slow", "tab:green"), ("late", "tab:orange")):
        rows = read_table(os.path.join(EXTRACTED, "spec", "startup", "tt", f"startup_{case}.dat"), 5)
        axes.plot([r[0] * 1e3 for r in rows], [r[2] / rows[-1][2] for r in rows], color=color,
                  label={"fast": "VDD in 10 us", "slow": "VDD in 1 ms", "late": "VDDD 100 us after VDD"}[case])

    # clip the ramp's displacement spikes, which the text gives as peak ratios
    axes.set_ylim(-0.1, 2)
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("IOUT / final IOUT")
    save(figure, axes, out)


def plot_range_change(out):
    rows = read_table(os.path.join(EXTRACTED, "spec", "function", "tt", "function.dat"), 4)
    figure, panes = plt.subplots(1, 2, figsize=SIZE, sharey=False)
    for axes, (change, label) in zip(panes, ((450e-6, "low to high"), (1050e-6, "high to low"))):
        window = [r for r in rows if change - 5e-6 <= r[0] <= change + 25e-6]
        settled = window[-1][3]
        axes.plot([(r[0] - change) * 1e6 for r in window], [r[3] / settled for r in window], color="tab:blue")
        axes.axhline(0.5, color="gray", linestyle=":")
        axes.set_title(label, fontsize=8)
        axes.set_xlabel("time after the RANGE edge (us)")
        axes.grid(True, which="both", alpha=0.3)
    panes[0].set_ylabel("next-stage current / settled")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)
    print(f"wrote {out}", flush=True)


def main():
    try:
        rows = read_rows()
        curves = read_model_sweep()
        extracted = read_values(EXTRACTED)
        schematic = read_values(SCHEMATIC, SCHEMATIC_BENCHES)
        write_rows(rows, schematic, extracted, model_figures(curves), os.path.join("doc", "datasheet_rows.rst"))
        write_transients(os.path.join("doc", "datasheet_transients.rst"))
        plot_gain_current(curves, os.path.join("doc", "datasheet_gain_current.png"))
        plot_gain_code(curves, os.path.join("doc", "datasheet_gain_code.png"))
        plot_bandwidth(os.path.join("doc", "datasheet_bandwidth.png"))
        plot_startup(os.path.join("doc", "datasheet_startup.png"))
        plot_range_change(os.path.join("doc", "datasheet_range_change.png"))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
