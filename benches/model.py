#!/usr/bin/env python3
"""Churm model against the whole circuit."""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_fit  # noqa: E402
from model_fit import Bench, FitError, pin_sources, read_columns, say  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "churm_model.sv")

# the flatness benches' currents
CURRENTS = {
    "low": [1e-8, 2e-8, 5e-8, 1e-7, 2e-7, 5e-7, 1e-6],
    "high": [1e-6, 2e-6, 5e-6, 1e-5, 2e-5, 3e-5, 5e-5],
}
MAIN_CODE = 8
CODES = [0, 4, 8, 12, 15]


def whole_deck(bench, level):
    table = ", ".join(f"{k},{current:g}" for k, current in enumerate(CURRENTS[level]))
    drive = 1 if level == "high" else 0
    body = f""".include {ROOT}/cells/churm.spice
.param b3=1 b2=0 b1=0 b0=0
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd}}
vddd vddd 0 {{vddd}}
{pin_sources(drive)}
* The ideal input current and its 100 V/I shunt follow the swept index, so
* that one DC sweep steps through the seven currents.
vx x 0 0
bin nin 0 I = pwl(v(x), {table})
brin nin 0 I = v(nin) * pwl(v(x), {table}) / 100
cin nin 0 1p
vin pin nin 0
xdut vdd vddd 0 pin pout code3 code2 code1 code0 range 0 churm
vout ld pout 0
xload ld ld vddl vddl sg13_hv_pmos w=40u l=1u as=12p ad=12p ps=80.6u pd=80.6u
cload ld 0 2p
.control
set wr_singlescale
set wr_vecnames
"""
    for code in CODES:
        bits = model_fit.code_bits(code)
        body += f"""alterparam b3={bits[3]}
alterparam b2={bits[2]}
alterparam b1={bits[1]}
alterparam b0={bits[0]}
reset
dc vx 0 {len(CURRENTS[level]) - 1} 1
let pin_current = i(vin)
let load_current = i(vout)
wrdata whole_{level}_{code}.dat pin_current load_current
"""
    body += ".endc\n"
    return bench.deck(f"Churm whole circuit, {level} range", body)


def circuit_points(bench):
    points = []
    for level in ("low", "high"):
        for code in CODES:
            rows = read_columns(os.path.join(bench.work, f"whole_{level}_{code}.dat"), 3)
            if len(rows) != len(CURRENTS[level]):
                raise FitError(f"whole_{level}_{code}: {len(rows)} points, "
                               f"expected {len(CURRENTS[level])}")
            for row, requested in zip(rows, CURRENTS[level]):
                pin, load = row[1], row[2]
                # a stale operating point repeats the previous current
                if abs(pin / requested - 1) > 0.06:
                    raise FitError(f"pin current {pin:.4g} A where {requested:.4g} A was set")
                points.append({"level": level, "code": code, "iin": pin, "gain": load / pin})
    return points


def testbench(points):
    lines = ["// Churm model at the whole-circuit points", "module model_points;",
             "  real iin, iout;", "  logic [3:0] code;", "  logic range_high;", "",
             "  churm_model dut (.IIN(iin), .CODE(code), .RANGE(range_high), .PD(1'b0), .IOUT(iout));", "",
             "  initial begin"]
    for index, point in enumerate(points):
        lines.append(f"    iin = {point['iin']:.9e}; code = 4'd{point['code']}; "
                     f"range_high = 1'b{1 if point['level'] == 'high' else 0};")
        lines.append(f"    #1 $display(\"point {index} %.9e\", iout);")
    lines += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(lines)


def run_tool(command, folder, log_name):
    log = os.path.join(folder, log_name)
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0:
        raise FitError(f"{command[0]} exited with {result.returncode} (see {log})")
    return text


def model_outputs(text, count, simulator):
    outputs = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "point":
            value = float(words[2])
            if not math.isfinite(value):
                raise FitError(f"{simulator}: point {words[1]} is not finite")
            outputs[int(words[1])] = value
    missing = [k for k in range(count) if k not in outputs]
    if missing:
        raise FitError(f"{simulator}: no output for points {missing}")
    return [outputs[k] for k in range(count)]


def simulate_model(bench, points):
    folder = os.path.join(bench.folder, "rtl")
    os.makedirs(folder, exist_ok=True)
    source = os.path.join(folder, "model_points.sv")
    with open(source, "w") as handle:
        handle.write(testbench(points))
    include = f"-I{bench.folder}"
    results = {}

    say("running the model in Icarus")
    run_tool(["iverilog", "-g2012", include, "-o", "model_points.vvp", MODEL, source],
             folder, "iverilog.log")
    text = run_tool(["vvp", "-n", "model_points.vvp"], folder, "vvp.log")
    results["icarus"] = model_outputs(text, len(points), "icarus")

    # keep the model's solver loops rolled, since unrolled they took about 95 s to build
    say("running the model in Verilator")
    run_tool(["verilator", "--binary", "-j", "2", "--unroll-count", "4", "-Wall", "-Wno-DECLFILENAME", include,
              "--top-module", "model_points", "-Mdir", "verilator", MODEL, source],
             folder, "verilator.log")
    text = run_tool([os.path.join(folder, "verilator", "Vmodel_points")], folder, "verilator_run.log")
    results["verilator"] = model_outputs(text, len(points), "verilator")
    return results


def worst_error_pct(points, outputs, code):
    errors = [abs(out / p["iin"] / p["gain"] - 1) * 100
              for p, out in zip(points, outputs) if p["code"] == code]
    if not errors:
        raise FitError(f"no points at code {code}")
    return max(errors)


def main():
    try:
        say("fitting the model")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model_fit.py")], cwd=ROOT)
        if result.returncode != 0:
            raise FitError(f"the fit exited with {result.returncode}")
        bench = Bench()

        say("simulating the whole circuit at codes " + ", ".join(str(c) for c in CODES)
            + ", seven currents per range")
        bench.run_all([(f"whole_{level}", whole_deck(bench, level)) for level in ("low", "high")])
        points = circuit_points(bench)

        results = simulate_model(bench, points)

        say("range   code  input (A)    circuit  icarus   verilator")
        for k, point in enumerate(points):
            gains = [results[s][k] / point["iin"] for s in ("icarus", "verilator")]
            say(f"{point['level']:<7} {point['code']:>4}  {point['iin']:.4e}  {point['gain']:.4f}   "
                f"{gains[0]:.4f}   {gains[1]:.4f}")

        # worst error at each code, in both simulators
        say("range   code  worst error (%), icarus   verilator")
        for level in ("low", "high"):
            subset = [k for k, p in enumerate(points) if p["level"] == level]
            for code in CODES:
                worst = [worst_error_pct([points[k] for k in subset],
                                         [results[s][k] for k in subset], code)
                         for s in ("icarus", "verilator")]
                say(f"{level:<7} {code:>4}  {worst[0]:8.3f}   {worst[1]:8.3f}")

        # code 8 is the figure of the agreement row
        for simulator in ("icarus", "verilator"):
            print(f"gain_err_pct = {worst_error_pct(points, results[simulator], MAIN_CODE):.4g}")
        for simulator in ("icarus", "verilator"):
            worst = max(worst_error_pct(points, results[simulator], code) for code in CODES)
            print(f"gain_err_codes_pct = {worst:.4g}")
        for simulator in ("icarus", "verilator"):
            for code in CODES:
                if code != MAIN_CODE:
                    print(f"code{code}_err_pct = {worst_error_pct(points, results[simulator], code):.4g}")
        spread = max(abs(a / b - 1) for a, b in zip(results["icarus"], results["verilator"]))
        print(f"simulator_spread_pct = {100 * spread:.3g}")
        sys.stdout.flush()
        return 0
    except FitError as error:
        print(f"model bench failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
