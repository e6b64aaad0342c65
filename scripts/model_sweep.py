#!/usr/bin/env python3
"""Churm model gain against input current at every code."""

import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "churm_model.sv")
PARAMS = "churm_model_params.svh"

CURRENTS = [mantissa * 10.0 ** exponent for exponent in range(-9, -4) for mantissa in (1, 2, 5)] + [1e-4]
RANGES = ("low", "high")

TESTBENCH = """// Churm model sweep
module model_sweep;
  real iin, iout;
  logic [3:0] code;
  logic range_high;
  real currents[{count}] = '{{{currents}}};

  churm_model dut (.IIN(iin), .CODE(code), .RANGE(range_high), .PD(1'b0), .IOUT(iout));

  initial begin
    for (int level = 0; level < 2; level++)
      for (int step = 0; step < 16; step++)
        for (int k = 0; k < {count}; k++) begin
          range_high = level[0];
          code = step[3:0];
          iin = currents[k];
          #1 $display("sweep %0d %0d %0d %.6e %.6e", level, step, k, iin, iout);
        end
    $finish;
  end
endmodule
"""


def main(argv):
    if len(argv) != 3:
        print("usage: model_sweep.py RUN_FOLDER CSV", file=sys.stderr)
        return 2
    folder, csv_path = argv[1], argv[2]
    if not os.path.isfile(os.path.join(folder, PARAMS)):
        print(f"{os.path.join(folder, PARAMS)}: missing, run the model bench first", file=sys.stderr)
        return 1

    # build and run the sweep in Icarus
    work = os.path.join(os.path.dirname(os.path.abspath(csv_path)), "model_sweep")
    os.makedirs(work, exist_ok=True)
    source = os.path.join(work, "model_sweep.sv")
    with open(source, "w") as handle:
        handle.write(TESTBENCH.format(count=len(CURRENTS),
                                      currents=", ".join(f"{c:.3e}" for c in CURRENTS)))
    print(f"running the model sweep with the parameters in {folder}", flush=True)
    binary = os.path.join(work, "model_sweep.vvp")
    compiled = subprocess.run(["iverilog", "-g2012", f"-I{folder}", "-o", binary, MODEL, source],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    if run.returncode != 0:
        print(run.stdout + run.stderr, file=sys.stderr)
        return 1

    # collect gains
    gains = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "sweep":
            level, code, index = int(words[1]), int(words[2]), int(words[3])
            current, output = float(words[4]), float(words[5])
            if not math.isfinite(output):
                print(f"not finite: {line}", file=sys.stderr)
                return 1
            gains[(RANGES[level], code, CURRENTS[index])] = output / current
    expected = len(RANGES) * 16 * len(CURRENTS)
    if len(gains) != expected:
        print(f"{len(gains)} sweep points, expected {expected}", file=sys.stderr)
        return 1

    # print one table per range
    for level in RANGES:
        print(f"\nmodel gain, {level} range")
        print("input (A)  " + " ".join(f"{code:>6}" for code in range(16)))
        for current in CURRENTS:
            print(f"{current:9.2e}  " + " ".join(f"{gains[(level, code, current)]:6.3f}"
                                                 for code in range(16)))

    with open(csv_path, "w") as handle:
        handle.write("range,code,iin_a,gain\n")
        for level in RANGES:
            for code in range(16):
                for current in CURRENTS:
                    handle.write(f"{level},{code},{current:.3e},{gains[(level, code, current)]:.6f}\n")
    print(f"\nwrote {csv_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
