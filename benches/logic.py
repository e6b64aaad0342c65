#!/usr/bin/env python3
# Control register bench

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REGISTER = ROOT / "rtl" / "churm_ctrl.sv"
MODEL = ROOT / "model" / "churm_model.sv"
FIT = ROOT / "benches" / "model_fit.py"
BENCH = ROOT / "tb" / "churm_ctrl_tb.sv"
RESET_BENCH = ROOT / "tb" / "churm_ctrl_reset_tb.sv"
PARAMS = "churm_model_params.svh"


def fail(message):
    print(f"logic: {message}", flush=True)
    sys.exit(1)


def run(command, log, cwd=ROOT, env=None):
    print(f"logic: running {' '.join(str(part) for part in command)}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], stdout=out,
                                stderr=subprocess.STDOUT, cwd=cwd, env=env)
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        print("\n".join(text.splitlines()[-30:]))
        fail(f"{Path(command[0]).name} exited with {result.returncode}, log {log}")
    return text


def figure(text, name, log):
    # The bench prints each figure exactly once, after its last check.
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        fail(f"{log} holds {len(values)} lines of {name}, expected 1")
    for line in text.splitlines():
        if line.startswith("FAIL"):
            print(f"logic:   {line}", flush=True)
    return int(values[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--params", type=Path,
                        help="fitted model parameters to use in place of a new fit")
    args = parser.parse_args()

    for tool in ("iverilog", "vvp", "verilator"):
        if shutil.which(tool) is None:
            fail(f"missing tool {tool}")
    for source in (REGISTER, MODEL, BENCH, RESET_BENCH):
        if not source.is_file():
            fail(f"missing source {source}")

    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(work))

    # fit the model or take given parameters
    params = work / PARAMS
    if args.params:
        if not args.params.is_file():
            fail(f"missing parameters {args.params}")
        if args.params.resolve() != params:
            shutil.copyfile(args.params, params)
    else:
        if not FIT.is_file():
            fail(f"missing model fit {FIT}")
        params.unlink(missing_ok=True)
        run([sys.executable, FIT], work / "model_fit.log", env=env)
    if not params.is_file():
        fail(f"the model fit wrote no {params}")

    # bench in Icarus
    sources = [REGISTER, MODEL, BENCH]
    icarus = work / "churm_ctrl_tb.vvp"
    run(["iverilog", "-g2012", f"-I{work}", "-o", icarus, *sources], work / "icarus_build.log")
    log = work / "icarus.log"
    text = run(["vvp", "-n", icarus], log)
    icarus_failures = figure(text, "failures", log)

    # bench in Verilator
    build = work / "verilator"
    if build.exists():
        shutil.rmtree(build)
    # keep the model's solver loops rolled, since unrolled they took about 95 s to build
    run(["verilator", "--binary", "-j", "2", "--unroll-count", "4", "--timescale", "1ns/1ps", "--top-module", "churm_ctrl_tb",
         f"-I{work}", "--Mdir", build, "-o", "churm_ctrl_tb", *sources], work / "verilator_build.log")
    log = work / "verilator.log"
    text = run([build / "churm_ctrl_tb"], log)
    verilator_failures = figure(text, "failures", log)

    # reset test in Icarus
    reset = work / "churm_ctrl_reset_tb.vvp"
    run(["iverilog", "-g2012", "-o", reset, REGISTER, RESET_BENCH], work / "reset_build.log")
    log = work / "reset.log"
    text = run(["vvp", "-n", reset], log)
    reset_unknown = figure(text, "reset_unknown", log)

    print("logic: Icarus bench", flush=True)
    print(f"failures = {icarus_failures}", flush=True)
    print("logic: Verilator bench", flush=True)
    print(f"failures = {verilator_failures}", flush=True)
    print("logic: Icarus reset test", flush=True)
    print(f"reset_unknown = {reset_unknown}", flush=True)


if __name__ == "__main__":
    main()
