#!/usr/bin/env python3
"""Churm model fit from block sweeps."""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
PARAMS_NAME = "churm_model_params.svh"

# Currents each device sees in its range, with margin for codes 0 to 15
CORE_WINDOWS = {
    "low": (1e-9, 4e-6),
    "high": (1e-9, 2e-4),
}

# Drain nodes sit one follower VGS above their gate in the circuit
DRAIN_ABOVE_GATE = 0.62

# Reference levels of the flatness rows, where the tap is measured
TAP_LEVELS = {"low": 100e-9, "high": 10e-6}


class FitError(Exception):
    pass


def say(text):
    print(text, flush=True)


# numerics

def softplus(x):
    if x > 0:
        return x + math.log1p(math.exp(-x))
    return math.log1p(math.exp(x))


def solve_linear(matrix, vector):
    size = len(vector)
    rows = [list(row) + [vector[k]] for k, row in enumerate(matrix)]
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(rows[r][col]))
        if abs(rows[pivot][col]) < 1e-300:
            raise FitError("singular system in the fit")
        rows[col], rows[pivot] = rows[pivot], rows[col]
        for r in range(size):
            if r != col:
                factor = rows[r][col] / rows[col][col]
                for c in range(col, size + 1):
                    rows[r][c] -= factor * rows[col][c]
    return [rows[k][size] / rows[k][k] for k in range(size)]


def least_squares(residuals, start, iterations=400):
    """Levenberg-Marquardt on a residual function, numeric Jacobian."""
    params = list(start)
    current = residuals(params)
    cost = sum(x * x for x in current)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = []
        for k in range(len(params)):
            step = 1e-6 * max(abs(params[k]), 1e-3)
            moved = list(params)
            moved[k] += step
            jacobian.append([(b - a) / step for a, b in zip(current, residuals(moved))])
        size = len(params)
        normal = [[sum(x * y for x, y in zip(jacobian[i], jacobian[j])) for j in range(size)]
                  for i in range(size)]
        gradient = [sum(x * y for x, y in zip(jacobian[i], current)) for i in range(size)]
        while True:
            damped = [[normal[i][j] * (1 + damping if i == j else 1) for j in range(size)]
                      for i in range(size)]
            try:
                delta = solve_linear(damped, [-g for g in gradient])
            except FitError:
                delta = None
            if delta is not None:
                trial = [p + d for p, d in zip(params, delta)]
                trial_residuals = residuals(trial)
                trial_cost = sum(x * x for x in trial_residuals)
                if trial_cost < cost:
                    gain = cost - trial_cost
                    params, current, cost = trial, trial_residuals, trial_cost
                    damping = max(damping / 3, 1e-12)
                    break
            damping *= 4
            if damping > 1e12:
                return params, cost
        if gain < 1e-14 * max(cost, 1e-30):
            break
    return params, cost


# EKV channel

def pinch_off(gate, vt0, gamma, phi):
    shifted = gate - vt0 + phi + gamma * math.sqrt(phi)
    if shifted <= 0:
        return shifted - phi
    return shifted - phi - gamma * (math.sqrt(shifted + gamma * gamma / 4) - gamma / 2)


def channel_current(gate, segment, thermal):
    specific, vt0, gamma, phi, theta = segment
    forward = softplus(pinch_off(gate, vt0, gamma, phi) / (2 * thermal))
    return specific * forward * forward / (1 + theta * forward)


def slope_factor(gate, segment):
    _, vt0, gamma, phi, _ = segment
    return 1 + gamma / (2 * math.sqrt(max(pinch_off(gate, vt0, gamma, phi) + phi, 1e-6)))


def window_points(gates, currents, low, high):
    points = [(v, i) for v, i in zip(gates, currents) if low <= i <= high]
    if len(points) < 8:
        raise FitError(f"only {len(points)} sweep points between {low:.3g} A and {high:.3g} A")
    return points


def start_from_gm_over_id(points, thermal):
    # the weak-inversion plateau gives n, the fall to 0.63 of it gives IC = 1
    slopes = []
    for (v0, i0), (v1, i1) in zip(points, points[1:]):
        slopes.append(((v0 + v1) / 2, math.sqrt(i0 * i1), math.log(i1 / i0) / (v1 - v0)))
    top = max(range(len(slopes)), key=lambda k: slopes[k][2])
    peak = slopes[top][2]
    if peak <= 0:
        raise FitError("current does not rise with gate voltage")
    slope = 1 / (peak * thermal)
    gate, current = next(((v, i) for v, i, g in slopes[top:] if g < 0.632 * peak),
                         slopes[-1][:2])
    return current, slope, gate - 1.083 * slope * thermal


def fit_segment(gates, currents, thermal, low, high):
    """EKV fit of one diode segment: specific current, VT0, gamma, phi and theta."""
    points = window_points(gates, currents, low, high)
    specific, slope, vt0 = start_from_gm_over_id(points, thermal)

    def residuals(p):
        if p[4] < 0:
            return [10.0] * len(points)
        segment = (math.exp(p[0]), p[1], math.exp(p[2]), math.exp(p[3]), p[4])
        return [math.log(channel_current(v, segment, thermal) / i) for v, i in points]

    # start without mobility reduction from a few values of phi
    best = None
    for phi in (0.1, 0.3, 0.6, 1.0):
        gamma = 2 * max(slope - 1, 0.05) * math.sqrt(phi)
        start = [math.log(specific), vt0, math.log(gamma), math.log(phi)]
        params, cost = least_squares(lambda p: residuals(p + [0.0]), start)
        if best is None or cost < best[1]:
            best = (params, cost)
    params, cost = least_squares(residuals, best[0] + [0.0])
    segment = (math.exp(params[0]), params[1], math.exp(params[2]), math.exp(params[3]), params[4])
    return segment, math.sqrt(cost / len(points))


def fit_floor(gates, currents, segment, thermal):
    # off-current at VGS = 0 that the channel fit does not explain
    if not gates or abs(gates[0]) > 1e-9:
        raise FitError("the core sweep does not start at VGS = 0")
    return max(currents[0] - channel_current(0.0, segment, thermal), 0.0)


# duplicator

def fit_copy(inputs, outputs):
    """Copy ratio and offset, least squares on the relative error."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise FitError("duplicator sweep has too few points")
    sxx = sum(1.0 for _ in inputs)
    sx = sum(1 / i for i in inputs)
    sxy = sum(o / i for i, o in zip(inputs, outputs))
    syy = sum(1 / (i * i) for i in inputs)
    sy = sum(o / (i * i) for i, o in zip(inputs, outputs))
    # minimise sum((k + c/i - o/i)^2)
    det = sxx * syy - sx * sx
    if abs(det) < 1e-300:
        raise FitError("duplicator sweep is degenerate")
    ratio = (sxy * syy - sx * sy) / det
    offset = (sxx * sy - sx * sxy) / det
    return ratio, offset


# DAC and potentiometer

def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def fit_dac(rows):
    """Group currents of the DAC: the always-on unit and the four bit groups.

    rows are (code, ICTRL1, ICTRL2). Group b goes to ICTRL2 when its bit is
    set and to ICTRL1 otherwise; the always-on unit always goes to ICTRL1."""
    equations = []
    for code, first, second in rows:
        bits = code_bits(code)
        equations.append(([1.0] + [1.0 - b for b in bits], first))
        equations.append(([0.0] + [float(b) for b in bits], second))
    size = 5
    normal = [[sum(e[0][i] * e[0][j] for e in equations) for j in range(size)] for i in range(size)]
    right = [sum(e[0][i] * e[1] for e in equations) for i in range(size)]
    groups = solve_linear(normal, right)
    unit = sum(groups) / 16
    if unit <= 0:
        raise FitError("DAC unit current is not positive")
    return unit, [g / unit for g in groups]


def dac_currents(code, unit, weights):
    bits = code_bits(code)
    first = unit * (weights[0] + sum(w * (1 - b) for w, b in zip(weights[1:], bits)))
    second = unit * sum(w * b for w, b in zip(weights[1:], bits))
    return first, second


def var_conductance(control, specific, power):
    """Relative conductance of one VAR against its control current."""
    if control <= 0:
        return 0.0
    ratio = control / specific
    root = math.sqrt(ratio)
    return root * (1 - math.exp(-root)) * ratio ** (power - 1)


def tap(first, second, specific, power, balance):
    g1 = var_conductance(first, specific, power)
    g2 = balance * var_conductance(second, specific, power)
    if g1 + g2 <= 0:
        raise FitError("both VARs are off")
    return g2 / (g1 + g2)


def fit_var(rows, specific=None):
    """Fit the VAR law to (ICTRL1, ICTRL2, a) rows; with specific given, only
    the power and the balance are free."""
    rows = [r for r in rows if r[0] > 0 and r[1] > 0]
    if len(rows) < 4:
        raise FitError("too few tap points for the VAR law")
    if specific is None:
        def residuals(p):
            return [tap(i1, i2, math.exp(p[0]), p[1], p[2]) - a for i1, i2, a in rows]
        scale = max(max(r[0], r[1]) for r in rows)
        params, cost = least_squares(residuals, [math.log(scale), 1.0, 1.0])
        return math.exp(params[0]), params[1], params[2], math.sqrt(cost / len(rows))

    def residuals(p):
        return [tap(i1, i2, specific, p[0], p[1]) - a for i1, i2, a in rows]
    params, cost = least_squares(residuals, [1.0, 1.0])
    return specific, params[0], params[1], math.sqrt(cost / len(rows))


# reading sweeps

def read_columns(path, count):
    # wrdata's first line holds the vector names; a comment line may stand instead
    try:
        return measure.read_table(path, count, names=True)
    except measure.MeasureError as error:
        raise FitError(str(error))


def interpolate_gate(gates, currents, target):
    for k in range(len(gates) - 1):
        if currents[k] <= target <= currents[k + 1] and currents[k] > 0:
            share = math.log(target / currents[k]) / math.log(currents[k + 1] / currents[k])
            return gates[k] + share * (gates[k + 1] - gates[k])
    raise FitError(f"sweep never reaches {target:.3g} A")


# running ngspice

class Bench:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_TEMP", "SIGNOFF_CORNER", "PDK_ROOT")
                   if not os.environ.get(name)]
        if missing:
            raise FitError("not set: " + " ".join(missing))
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
        self.netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
        self.corner = os.environ["SIGNOFF_CORNER"]
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.thermal = BOLTZMANN_OVER_Q * (self.temp + 273.15)
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise FitError(f"{path}: missing")
        self.work = os.path.join(self.folder, "fit")
        os.makedirs(self.work, exist_ok=True)
        init = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        if not os.path.isfile(init):
            raise FitError(f"{init}: missing")
        shutil.copy(init, os.path.join(self.work, ".spiceinit"))

    def deck(self, title, body):
        return (f"* {title}\n.include {self.header}\n.include {self.netlist}\n"
                f".option num_threads=1 rshunt=1e12\n{body}.end\n")

    def run(self, name, text):
        path = os.path.join(self.work, name + ".sp")
        with open(path, "w") as handle:
            handle.write(text)
        log = os.path.join(self.work, name + ".log")
        env = dict(os.environ, PDK="ihp-sg13g2")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", path], cwd=self.work, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT)
        with open(log, errors="replace") as handle:
            text = handle.read()
        if result.returncode != 0:
            raise FitError(f"ngspice exited with {result.returncode} on {name} (see {log})")
        for marker in ("Timestep too small", "Transient op started", "simulation(s) aborted",
                       "doAnalyses: ", "Error:", "ERROR"):
            if marker in text:
                raise FitError(f"{name}: '{marker.strip()}' in {log}")
        return log

    def run_pair(self, decks):
        # two ngspice processes at most
        with ThreadPoolExecutor(max_workers=2) as pool:
            return list(pool.map(lambda item: self.run(*item), decks))


# block decks

def core_deck(bench):
    body = f""".param rng=0
vdd vdd 0 {{vdd}}
vrng rng 0 {{rng*vdd}}
vrngb rngb 0 {{(1-rng)*vdd}}
vibs ibs 0 0.5
vg g 0 0
vd1 d1 d1s 0
bd1 d1s 0 V = v(g) + {DRAIN_ABOVE_GATE}
vd2 d2 d2s 0
bd2 d2s 0 V = v(g) + {DRAIN_ABOVE_GATE}
viout iout 0 {{vdd - 0.9}}
* followers and VARs off, every gate on the swept source
* reference sink of churm_bias for the SH ramp, GO as at rest in each range
iibr ibr 0 1.25n
vgo go 0 {{(1-rng)*vdd}}
xcore vdd 0 d1 d2 0 0 g g g mid1 mid2 0 0 d1 d1 odl odh sh churm_core
xout vdd 0 rng rngb ibs d1 odl odh iout sh ibr go churm_out
.control
set wr_singlescale
set wr_vecnames
"""
    for name, level in (("low", 0), ("high", 1)):
        body += f"""alterparam rng={level}
reset
dc vg 0 1.0 0.0025
let i1 = -i(vd1)
let i2 = -i(vd2)
let i3 = -i(viout)
wrdata core_{name}.dat i1 i2 i3
"""
    body += ".endc\n"
    return bench.deck("Churm core segments against gate voltage", body)


def dup_deck(bench):
    body = """vdd vdd 0 {vdd}
vx x 0 0
bin pin 0 I = exp(v(x))
vd1 d1 0 1.1
vd2 d2 0 1.1
xdup vdd 0 pin d1 d2 churm_dup
.control
set wr_singlescale
set wr_vecnames
dc vx -20.72 -9.21 0.2303
let iin = exp(v(x))
let i1 = i(vd1)
let i2 = i(vd2)
wrdata dup.dat iin i1 i2
.endc
"""
    return bench.deck("Churm duplicator copies against input current", body)


def pin_sources(drive):
    # code and range pins at VDDD levels through 1 kOhm, code from b3 to b0
    return f"""vc3 p3 0 {{b3*vddd}}
vc2 p2 0 {{b2*vddd}}
vc1 p1 0 {{b1*vddd}}
vc0 p0 0 {{b0*vddd}}
vrg pr 0 {{{drive}*vddd}}
r3 p3 code3 1k
r2 p2 code2 1k
r1 p1 code1 1k
r0 p0 code0 1k
rr pr range 1k
"""


def pot_deck(bench, level, gate1, gate2):
    drive = 1 if level == "high" else 0
    body = f""".param b3=0 b2=0 b1=0 b0=0
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
{pin_sources(drive)}
xls3 vdd vddd 0 code3 c3 c3b 0 vdd churm_ls
xls2 vdd vddd 0 code2 c2 c2b vdd 0 churm_ls
xls1 vdd vddd 0 code1 c1 c1b vdd 0 churm_ls
xls0 vdd vddd 0 code0 c0 c0b vdd 0 churm_ls
xlsr vdd vddd 0 range rng rngb vdd 0 churm_ls
xbias vdd 0 rng rngb ibs ibd ibv1 ibv2 ibr go churm_bias
* SH ramp bias diode of churm_out on the reference output
xibr ibr ibr vdd vdd sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* sink diode unit of churm_sink on the follower bias output
xibs ibs ibs 0 0 sg13_hv_nmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xdac vdd 0 ibd c3 c2 c1 c0 c3b c2b c1b c0b ictrl1 ictrl2 churm_dac
vp1 sense1 ictrl1 0
vp2 sense2 ictrl2 0
xvc1 vdd 0 mid1 vr1 ibv1 sense1 g1 churm_varctl
xvc2 vdd 0 mid2 vr2 ibv2 sense2 g2 churm_varctl
* diode gates held at their level, followers off
xcore vdd 0 d1 d2 0 0 g1 g2 gx mid1 mid2 vr1 vr2 d1 0 d1 d1 0 churm_core
vg1 g1 0 {gate1:.6f}
vg2 g2 0 {gate2:.6f}
vd1 d1 0 {gate1 + DRAIN_ABOVE_GATE:.6f}
vd2 d2 0 {gate2 + DRAIN_ABOVE_GATE:.6f}
.control
echo "# code, a, ICTRL1, ICTRL2" > pot_{level}.dat
"""
    for code in range(16):
        bits = code_bits(code)
        body += f"""alterparam b3={bits[3]}
alterparam b2={bits[2]}
alterparam b1={bits[1]}
alterparam b0={bits[0]}
reset
op
let a = (v(gx) - v(g1)) / (v(g2) - v(g1))
let first = i(vp1)
let second = i(vp2)
echo "{code} $&a $&first $&second" >> pot_{level}.dat
"""
    body += ".endc\n"
    return bench.deck(f"Churm potentiometer and DAC, {level} range", body)


# parameter file

def format_params(bench, fit):
    lines = [
        f"// Generated by benches/model_fit.py from block sweeps at {bench.corner}, "
        f"{bench.temp:g} C; do not edit",
        f"localparam real UT = {bench.thermal:.9e};",
        "",
        "// duplicator copies",
    ]
    for k in (1, 2):
        ratio, offset = fit["copy"][k]
        lines.append(f"localparam real DUP_RATIO{k} = {ratio:.9e};")
        lines.append(f"localparam real DUP_OFFSET{k} = {offset:.9e};")
    lines += ["", "// core segments: specific current, VT0, gamma, phi, theta, floor"]
    for device in ("M1", "M2", "M3"):
        for level, tag in (("low", "L"), ("high", "H")):
            specific, vt0, gamma, phi, theta = fit["core"][device][level]
            name = f"{device}{tag}"
            lines.append(f"localparam real {name}_IS = {specific:.9e};")
            lines.append(f"localparam real {name}_VT0 = {vt0:.9e};")
            lines.append(f"localparam real {name}_GAMMA = {gamma:.9e};")
            lines.append(f"localparam real {name}_PHI = {phi:.9e};")
            lines.append(f"localparam real {name}_THETA = {theta:.9e};")
        for level, tag in (("low", "LOW"), ("high", "HIGH")):
            lines.append(f"localparam real {device}_FLOOR_{tag} = {fit['floor'][device][level]:.9e};")
    lines += ["", "// DAC unit current and group weights"]
    unit_low, weights = fit["dac"]["low"]
    unit_high, _ = fit["dac"]["high"]
    lines.append(f"localparam real DAC_UNIT_LOW = {unit_low:.9e};")
    lines.append(f"localparam real DAC_UNIT_HIGH = {unit_high:.9e};")
    for name, weight in zip(("ON", "BIT0", "BIT1", "BIT2", "BIT3"), fit["dac_weights"]):
        lines.append(f"localparam real DAC_WEIGHT_{name} = {weight:.9e};")
    lines += ["", "// VAR conductance law"]
    lines.append(f"localparam real VAR_IS = {fit['var']['high'][0]:.9e};")
    for level, tag in (("low", "LOW"), ("high", "HIGH")):
        _, power, balance, _ = fit["var"][level]
        lines.append(f"localparam real VAR_POWER_{tag} = {power:.9e};")
        lines.append(f"localparam real VAR_BALANCE_{tag} = {balance:.9e};")
    return "\n".join(lines) + "\n"


# fit steps

def fit_core(bench, fit):
    gates = {}
    for level in ("low", "high"):
        rows = read_columns(os.path.join(bench.work, f"core_{level}.dat"), 4)
        gates[level] = [r[0] for r in rows]
        fit.setdefault("sweep", {})[level] = rows
    if gates["low"] != gates["high"]:
        raise FitError("the two core sweeps have different gate steps")
    grid = gates["low"]
    fit["core"] = {}
    fit["floor"] = {}
    for column, device in ((1, "M1"), (2, "M2"), (3, "M3")):
        low = [r[column] for r in fit["sweep"]["low"]]
        both = [r[column] for r in fit["sweep"]["high"]]
        # the high segment is what the high range adds at the same gate voltage
        added = [b - a for a, b in zip(low, both)]
        low_segment, low_rms = fit_segment(grid, low, bench.thermal, *CORE_WINDOWS["low"])
        high_segment, high_rms = fit_segment(grid, added, bench.thermal, *CORE_WINDOWS["high"])
        fit["core"][device] = {"low": low_segment, "high": high_segment}
        floor_low = fit_floor(grid, low, low_segment, bench.thermal)
        both_at_zero = channel_current(0.0, low_segment, bench.thermal) + \
            channel_current(0.0, high_segment, bench.thermal)
        floor_high = max(both[0] - both_at_zero, 0.0)
        fit["floor"][device] = {"low": floor_low, "high": floor_high}
        for level, segment, rms in (("low", low_segment, low_rms), ("high", high_segment, high_rms)):
            reference = TAP_LEVELS[level]
            gate = interpolate_gate(grid, low if level == "low" else added, reference)
            say(f"  {device}{level[0].upper()}: IS = {segment[0]:.4g} A, VT0 = {segment[1]:.4f} V, "
                f"gamma = {segment[2]:.4f}, phi = {segment[3]:.4f}, theta = {segment[4]:.4f}, "
                f"n = {slope_factor(gate, segment):.4f} at {reference:.3g} A, "
                f"rms {100 * rms:.2f} % of current")
        say(f"  {device} floor at VGS = 0: {floor_low:.4g} A low range, {floor_high:.4g} A high range")
    return grid


def fit_duplicator(bench, fit):
    rows = read_columns(os.path.join(bench.work, "dup.dat"), 4)
    inputs = [r[1] for r in rows]
    fit["copy"] = {}
    for k in (1, 2):
        ratio, offset = fit_copy(inputs, [r[1 + k] for r in rows])
        fit["copy"][k] = (ratio, offset)
        say(f"  copy {k}: ratio {ratio:.5f}, offset {offset:.4g} A")


def fit_potentiometer(bench, fit):
    fit["dac"] = {}
    fit["var"] = {}
    weights = {}
    tables = {}
    for level in ("low", "high"):
        rows = read_columns(os.path.join(bench.work, f"pot_{level}.dat"), 4)
        codes = [int(r[0]) for r in rows]
        if codes != list(range(16)):
            raise FitError(f"pot_{level}: codes {codes} are not 0 to 15 in order")
        unit, weights[level] = fit_dac([(int(r[0]), r[2], r[3]) for r in rows])
        fit["dac"][level] = (unit, weights[level])
        tables[level] = rows
        say(f"  DAC {level} range: Iu = {unit:.4g} A, weights "
            + " ".join(f"{w:.4f}" for w in weights[level]))
    fit["dac_weights"] = [(a + b) / 2 for a, b in zip(weights["low"], weights["high"])]
    # the VAR reaches moderate inversion only in the high range, which sets its IS
    for level in ("high", "low"):
        unit = fit["dac"][level][0]
        points = []
        for r in tables[level]:
            first, second = dac_currents(int(r[0]), unit, fit["dac_weights"])
            points.append((first, second, r[1]))
        specific = None if level == "high" else fit["var"]["high"][0]
        fit["var"][level] = fit_var(points, specific)
        specific, power, balance, rms = fit["var"][level]
        worst = max(abs(tap(i1, i2, specific, power, balance) - a)
                    for i1, i2, a in points if i2 > 0)
        say(f"  VAR law {level} range: IS = {specific:.4g} A, power {power:.4f}, "
            f"balance {balance:.5f}, worst tap error {worst:.4f}")


def main():
    try:
        bench = Bench()
        say(f"model fit at {bench.corner}, {bench.temp:g} C, in {bench.work}")
        fit = {}

        say("simulating the core segments and the duplicator")
        bench.run_pair([("core", core_deck(bench)), ("dup", dup_deck(bench))])
        say("fitting the core segments")
        grid = fit_core(bench, fit)
        say("fitting the duplicator")
        fit_duplicator(bench, fit)

        # hold the gates where the diodes sit at the tap reference levels
        levels = {}
        for level, column_rows in fit["sweep"].items():
            reference = TAP_LEVELS[level]
            gate1 = interpolate_gate(grid, [r[1] for r in column_rows], reference)
            gate2 = interpolate_gate(grid, [r[2] for r in column_rows], reference)
            levels[level] = (gate1, gate2)
        say("simulating the potentiometer and DAC at codes 0 to 15, both ranges")
        bench.run_pair([(f"pot_{level}", pot_deck(bench, level, *levels[level]))
                        for level in ("low", "high")])
        say("fitting the DAC and the VAR law")
        fit_potentiometer(bench, fit)

        path = os.path.join(bench.folder, PARAMS_NAME)
        with open(path, "w") as handle:
            handle.write(format_params(bench, fit))
        say(f"wrote {path}")
        return 0
    except FitError as error:
        print(f"model fit failed: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
