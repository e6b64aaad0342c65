#!/usr/bin/env python3
"""Churm model fit from block sweeps."""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy import optimize

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5
PARAMS_NAME = "churm_model_params.svh"

# Input currents of each range
RANGES = {
    "low": (10e-9, 1e-6),
    "high": (1e-6, 50e-6),
}

# Fit margin on the currents each device carries
WINDOW_MARGIN = 1.5

# Follower fit span, the diode gates of both ranges and more
FOLLOWER_GATES = (0.15, 0.85)

# Drop of the cascode gates in the second core sweep, beyond code 15's
CASCODE_SHIFT = -0.1

# Reference levels of the flatness rows
TAP_LEVELS = {"low": 100e-9, "high": 10e-6}


class FitError(Exception):
    pass


def say(text):
    print(text, flush=True)


def core_window(level, device):
    """Currents a segment carries in its range: M3 up to four times the input."""
    lowest, highest = RANGES[level]
    if device == "M3":
        highest *= 4
    return lowest / WINDOW_MARGIN, highest * WINDOW_MARGIN


def tap_levels(level):
    # both ends of the range and the flatness reference between them
    lowest, highest = RANGES[level]
    return [lowest, TAP_LEVELS[level], highest]


def fit_least_squares(residuals, start, lower=None, upper=None):
    lower = -np.inf if lower is None else lower
    upper = np.inf if upper is None else upper
    result = optimize.least_squares(residuals, np.asarray(start, dtype=float),
                                    bounds=(lower, upper), method="trf", x_scale="jac",
                                    xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=4000)
    if not np.all(np.isfinite(result.x)):
        raise FitError("the fit left the finite numbers")
    return result.x, float(np.sum(result.fun ** 2))


# EKV channel

def softplus(x):
    return np.logaddexp(0.0, x)


def pinch_off(gate, vt0, gamma, phi):
    shifted = gate - vt0 + phi + gamma * np.sqrt(phi)
    root = np.sqrt(np.maximum(shifted, 0.0) + gamma * gamma / 4)
    return np.where(shifted <= 0, shifted - phi, shifted - phi - gamma * (root - gamma / 2))


def channel_current(gate, segment, thermal):
    specific, vt0, gamma, phi, theta = segment
    forward = softplus(pinch_off(gate, vt0, gamma, phi) / (2 * thermal))
    return specific * forward * forward / (1 + theta * forward)


def slope_factor(gate, segment):
    _, vt0, gamma, phi, _ = segment
    return 1 + gamma / (2 * np.sqrt(max(float(pinch_off(gate, vt0, gamma, phi)) + phi, 1e-6)))


def window_points(gates, currents, low, high):
    gates = np.asarray(gates, dtype=float)
    currents = np.asarray(currents, dtype=float)
    inside = (currents >= low) & (currents <= high)
    if np.count_nonzero(inside) < 8:
        raise FitError(f"only {np.count_nonzero(inside)} sweep points between "
                       f"{low:.3g} A and {high:.3g} A")
    return gates[inside], currents[inside]


def start_from_gm_over_id(gates, currents, thermal):
    # the weak-inversion plateau gives n, the fall to 0.63 of it gives IC = 1
    middles = (gates[1:] + gates[:-1]) / 2
    levels = np.sqrt(currents[1:] * currents[:-1])
    slopes = np.log(currents[1:] / currents[:-1]) / (gates[1:] - gates[:-1])
    top = int(np.argmax(slopes))
    peak = slopes[top]
    if peak <= 0:
        raise FitError("current does not rise with gate voltage")
    slope = 1 / (peak * thermal)
    fallen = np.nonzero(slopes[top:] < 0.632 * peak)[0]
    k = top + fallen[0] if len(fallen) else len(slopes) - 1
    return levels[k], slope, middles[k] - 1.083 * slope * thermal


def fit_segment(gates, currents, thermal, low, high):
    """EKV fit of one diode segment: specific current, VT0, gamma, phi and theta."""
    gates, currents = window_points(gates, currents, low, high)
    specific, slope, vt0 = start_from_gm_over_id(gates, currents, thermal)

    def residuals(p):
        segment = (np.exp(p[0]), p[1], np.exp(p[2]), np.exp(p[3]), p[4])
        return np.log(channel_current(gates, segment, thermal) / currents)

    # start without mobility reduction from a few values of phi
    best = None
    for phi in (0.1, 0.3, 0.6, 1.0):
        gamma = 2 * max(slope - 1, 0.05) * np.sqrt(phi)
        start = [np.log(specific), vt0, np.log(gamma), np.log(phi), 0.0]
        params, cost = fit_least_squares(residuals, start,
                                         lower=[-np.inf, -np.inf, -np.inf, -np.inf, 0.0])
        if best is None or cost < best[1]:
            best = (params, cost)
    params, cost = best
    segment = (float(np.exp(params[0])), float(params[1]), float(np.exp(params[2])),
               float(np.exp(params[3])), float(params[4]))
    return segment, float(np.sqrt(cost / len(gates)))


def fit_floor(gates, currents, segment, thermal):
    # off-current at VGS = 0 that the channel fit does not explain
    if not len(gates) or abs(gates[0]) > 1e-9:
        raise FitError("the core sweep does not start at VGS = 0")
    return max(float(currents[0] - channel_current(0.0, segment, thermal)), 0.0)


# follower and output cascode

def fit_follower(gates, drains):
    """Follower VGS against its source, D - G = v0 + v1 G + v2 G^2."""
    gates = np.asarray(gates, dtype=float)
    drains = np.asarray(drains, dtype=float)
    inside = (gates >= FOLLOWER_GATES[0]) & (gates <= FOLLOWER_GATES[1])
    if np.count_nonzero(inside) < 8:
        raise FitError(f"only {np.count_nonzero(inside)} follower points between "
                       f"{FOLLOWER_GATES[0]} V and {FOLLOWER_GATES[1]} V")
    x = gates[inside]
    y = drains[inside] - x
    curve, slope, offset = np.polyfit(x, y, 2)
    rms = float(np.sqrt(np.mean((np.polyval([curve, slope, offset], x) - y) ** 2)))
    return (float(offset), float(slope), float(curve)), rms


def follower_voltage(gate, follower):
    offset, slope, curve = follower
    return offset + slope * gate + curve * gate * gate


def fit_cascode_voltage(currents, shifted, shift, low, high):
    """Cascode-gate voltage that changes a segment's current by e, from two cascode gates."""
    currents = np.asarray(currents, dtype=float)
    shifted = np.asarray(shifted, dtype=float)
    inside = (currents >= low) & (currents <= high) & (shifted > 0)
    if np.count_nonzero(inside) < 8:
        raise FitError(f"only {np.count_nonzero(inside)} shifted-cascode points between "
                       f"{low:.3g} A and {high:.3g} A")
    change = np.log(shifted[inside] / currents[inside])
    if np.mean(change) * shift <= 0:
        raise FitError("the current does not follow its cascode gate")
    voltage = shift * len(change) / np.sum(change)
    rms = float(np.sqrt(np.mean((change - shift / voltage) ** 2)))
    return float(voltage), rms


# duplicator

def fit_copy(inputs, outputs):
    """Copy ratio and offset, least squares on the relative error."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise FitError("duplicator sweep has too few points")
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)

    # minimise sum((k + c/i - o/i)^2)
    matrix = np.column_stack([np.ones_like(inputs), 1 / inputs])
    solution, _, rank, _ = np.linalg.lstsq(matrix, outputs / inputs, rcond=None)
    if rank < 2:
        raise FitError("duplicator sweep is degenerate")
    return float(solution[0]), float(solution[1])


# DAC and potentiometer

def code_bits(code):
    return [(code >> bit) & 1 for bit in range(4)]


def fit_dac(rows):
    """Group currents of the DAC: the always-on unit and the four bit groups.

    rows are (code, ICTRL1, ICTRL2). Group b goes to ICTRL2 when its bit is
    set and to ICTRL1 otherwise; the always-on unit always goes to ICTRL1."""
    matrix = []
    values = []
    for code, first, second in rows:
        bits = code_bits(code)
        matrix.append([1.0] + [1.0 - b for b in bits])
        values.append(first)
        matrix.append([0.0] + [float(b) for b in bits])
        values.append(second)
    groups, _, rank, _ = np.linalg.lstsq(np.array(matrix), np.array(values), rcond=None)
    if rank < 5:
        raise FitError("the DAC sweep does not separate the five groups")
    unit = float(np.sum(groups)) / 16
    if unit <= 0:
        raise FitError("DAC unit current is not positive")
    return unit, [float(g) / unit for g in groups]


def dac_currents(code, unit, weights):
    bits = code_bits(code)
    first = unit * (weights[0] + sum(w * (1 - b) for w, b in zip(weights[1:], bits)))
    second = unit * sum(w * b for w, b in zip(weights[1:], bits))
    return first, second


def ekv(x):
    # forward current of an EKV channel, x = (VP - V) / UT
    return softplus(x / 2) ** 2


def var_current(control, low_end, high_end, thermal):
    """Current of one VAR from its high end to its low end, in units of its IS.

    Each VAR is two equal halves in series whose common gate is set by the
    replica diode: it carries the control current with its source at the
    middle node, so F(VP - MID) = control. Equal currents in both halves give
    F(VP - low end) + F(VP - high end) = 2 control."""
    if control <= 0:
        return 0.0
    drop = (high_end - low_end) / thermal

    def balance(x):
        return float(ekv(x) + ekv(x - drop)) - 2 * control

    lowest = -80.0 + min(drop, 0.0)
    highest = 80.0 + 4 * math.sqrt(control) + max(drop, 0.0)
    x = optimize.brentq(balance, lowest, highest, xtol=1e-12, rtol=1e-14)
    return float(ekv(x)) - control


def potentiometer_tap(gate1, gate2, first, second, thermal):
    """Tap a of the potentiometer for control currents in units of the VAR's IS."""
    if second <= 0:
        return 0.0
    if first <= 0:
        return 1.0
    if gate1 == gate2:
        raise FitError("the potentiometer has no voltage across it")

    def mismatch(gate):
        return var_current(first, gate1, gate, thermal) - var_current(second, gate, gate2, thermal)

    gate = optimize.brentq(mismatch, min(gate1, gate2), max(gate1, gate2), xtol=1e-13)
    return (gate - gate1) / (gate2 - gate1)


def var_controls(first, second, specific, balance, power):
    """Replica diode drives of both VARs in units of the VAR's IS.

    The replica diode is saturated at a VDS of one VGS, the VAR halves are
    not, so the replica carries its current at a slightly different pinch-off
    than a VAR half would: the power accounts for that."""
    return ((first / specific) ** power if first > 0 else 0.0,
            (balance * second / specific) ** power if second > 0 else 0.0)


def fit_var(rows, thermal):
    """VAR specific current and power, and the balance of each range, from tap points.

    rows are (range, G1, G2, ICTRL1, ICTRL2, a); the balance scales ICTRL2."""
    levels = sorted({r[0] for r in rows})
    if len(rows) < 6 * len(levels):
        raise FitError("too few tap points for the VAR law")
    count = len(levels)

    def residuals(p):
        specific = np.exp(p[0])
        out = []
        for level, gate1, gate2, first, second, measured in rows:
            balance = p[2 + levels.index(level)]
            controls = var_controls(first, second, specific, balance, p[1])
            out.append(potentiometer_tap(gate1, gate2, *controls, thermal) - measured)
        return np.array(out)

    control = max(max(r[3], r[4]) for r in rows)
    start = [np.log(control), 1.0, *[1.0] * count]
    lower = [-np.inf, 0.5, *[0.5] * count]
    upper = [np.inf, 2.0, *[2.0] * count]
    params, cost = fit_least_squares(residuals, start, lower, upper)
    balances = {level: float(params[2 + k]) for k, level in enumerate(levels)}
    return (float(np.exp(params[0])), float(params[1]), balances,
            float(np.sqrt(cost / len(rows))))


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

    def run_all(self, decks):
        # two ngspice processes at most
        with ThreadPoolExecutor(max_workers=2) as pool:
            return list(pool.map(lambda item: self.run(*item), decks))


# block decks

def follower_source(node, gate, side, shift=""):
    # drain one follower VGS above the gate, with the fitted body effect
    return (f"b{node} {node}s 0 V = v({gate}) + {{f{side}v0}} + {{f{side}v1}} * v({gate})"
            f" + {{f{side}v2}} * v({gate}) * v({gate}){shift}\n")


def follower_params(fit, level):
    lines = ""
    for side in (1, 2):
        for k, value in enumerate(fit["follower"][level][side]):
            lines += f"alterparam f{side}v{k}={value:.9e}\n"
    return lines


def follower_deck(bench):
    body = """.param rng=0
vdd vdd 0 {vdd}
vrng rng 0 {rng*vdd}
vrngb rngb 0 {(1-rng)*vdd}
vibd ibd 0 1.0
vibv1 ibv1 0 1.0
vibv2 ibv2 0 1.0
vibr ibr 0 1.0
xbias vdd 0 rng rngb ibs ibd ibv1 ibv2 ibr go 0 vdd churm_bias
xsink vdd 0 ibs rng rngb g1 g2 d1 d2 gx 0 vdd churm_sink
* VARs and high cascodes off, drains and follower gates on the swept source
vd d 0 0
vd1 d d1 0
vd2 d d2 0
xcore vdd 0 d1 d2 d1 d2 g1 g2 gx mid1 mid2 0 0 d1 0 odl odh 0 churm_core
.control
set wr_singlescale
set wr_vecnames
"""
    for name, level in (("low", 0), ("high", 1)):
        body += f"""alterparam rng={level}
reset
dc vd 0.2 2.0 0.01
wrdata follower_{name}.dat v(g1) v(g2)
"""
    body += ".endc\n"
    return bench.deck("Churm followers on their sinks", body)


def core_deck(bench, fit):
    body = f""".param rng=0 shift=0
.param f1v0=0 f1v1=0 f1v2=0 f2v0=0 f2v1=0 f2v2=0
vdd vdd 0 {{vdd}}
vrng rng 0 {{rng*vdd}}
vrngb rngb 0 {{(1-rng)*vdd}}
vibs ibs 0 0.5
vg g 0 0
vd1 d1 d1s 0
{follower_source("d1", "g", 1, " + {shift}")}vd2 d2 d2s 0
{follower_source("d2", "g", 2, " + {shift}")}viout iout 0 {{vdd - 0.9}}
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
        for suffix, shift in (("", 0.0), ("_shifted", CASCODE_SHIFT)):
            body += f"""alterparam rng={level}
alterparam shift={shift}
{follower_params(fit, name)}reset
dc vg 0 1.0 0.0025
let i1 = -i(vd1)
let i2 = -i(vd2)
let i3 = -i(viout)
wrdata core_{name}{suffix}.dat i1 i2 i3
"""
    body += ".endc\n"
    return bench.deck("Churm core segments against gate voltage", body)


def dup_deck(bench):
    body = """vdd vdd 0 {vdd}
vx x 0 0
bin pin 0 I = exp(v(x))
vd1 d1 0 1.1
vd2 d2 0 1.1
xdup vdd 0 pin d1 d2 0 vdd churm_dup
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


def pot_deck(bench, fit, level, index, gate1, gate2):
    drive = 1 if level == "high" else 0
    drain1 = gate1 + follower_voltage(gate1, fit["follower"][level][1])
    drain2 = gate2 + follower_voltage(gate2, fit["follower"][level][2])
    name = f"pot_{level}_{index}"
    body = f""".param b3=0 b2=0 b1=0 b0=0
vdd vdd 0 {{vdd}}
vddd vddd 0 {{vddd}}
{pin_sources(drive)}
xls3 vdd vddd 0 code3 c3 c3b 0 vdd churm_ls
xls2 vdd vddd 0 code2 c2 c2b vdd 0 churm_ls
xls1 vdd vddd 0 code1 c1 c1b vdd 0 churm_ls
xls0 vdd vddd 0 code0 c0 c0b vdd 0 churm_ls
xlsr vdd vddd 0 range rng rngb vdd 0 churm_ls
xbias vdd 0 rng rngb ibs ibd ibv1 ibv2 ibr go 0 vdd churm_bias
* SH ramp bias diode of churm_out on the reference output
xibr ibr ibr vdd vdd sg13_hv_pmos w=2u l=10u as=0.6p ad=0.6p ps=4.6u pd=4.6u
* sink diode unit of churm_sink on the follower bias output
xibs ibs ibs 0 0 sg13_hv_nmos w=8u l=4u as=2.4p ad=2.4p ps=16.6u pd=16.6u
xdac vdd 0 ibd c3 c2 c1 c0 c3b c2b c1b c0b ictrl1 ictrl2 vdd churm_dac
vp1 sense1 ictrl1 0
vp2 sense2 ictrl2 0
xvc1 vdd 0 mid1 vr1 ibv1 sense1 g1 churm_varctl
xvc2 vdd 0 mid2 vr2 ibv2 sense2 g2 churm_varctl
* diode gates held at their level, followers off
xcore vdd 0 d1 d2 0 0 g1 g2 gx mid1 mid2 vr1 vr2 d1 0 d1 d1 0 churm_core
vg1 g1 0 {gate1:.6f}
vg2 g2 0 {gate2:.6f}
vd1 d1 0 {drain1:.6f}
vd2 d2 0 {drain2:.6f}
.control
echo "# code, G1, G2, GX, ICTRL1, ICTRL2" > {name}.dat
"""
    for code in range(16):
        bits = code_bits(code)
        body += f"""alterparam b3={bits[3]}
alterparam b2={bits[2]}
alterparam b1={bits[1]}
alterparam b0={bits[0]}
reset
op
let first = i(vp1)
let second = i(vp2)
echo "{code} $&v(g1) $&v(g2) $&v(gx) $&first $&second" >> {name}.dat
"""
    body += ".endc\n"
    return bench.deck(f"Churm potentiometer and DAC, {level} range, level {index}", body)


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
    lines += ["", "// follower VGS of D1 over G1, and the cascode-gate voltages of M2 and M3"]
    for level, tag in (("low", "LOW"), ("high", "HIGH")):
        offset, slope, curve = fit["follower"][level][1]
        lines.append(f"localparam real FOLLOWER_OFFSET_{tag} = {offset:.9e};")
        lines.append(f"localparam real FOLLOWER_SLOPE_{tag} = {slope:.9e};")
        lines.append(f"localparam real FOLLOWER_CURVE_{tag} = {curve:.9e};")
        for device in ("M2", "M3"):
            lines.append(f"localparam real {device}_CASCODE_VOLTAGE_{tag} = "
                         f"{fit['cascode'][level][device]:.9e};")
    lines += ["", "// DAC unit current and group weights"]
    unit_low, weights = fit["dac"]["low"]
    unit_high, _ = fit["dac"]["high"]
    lines.append(f"localparam real DAC_UNIT_LOW = {unit_low:.9e};")
    lines.append(f"localparam real DAC_UNIT_HIGH = {unit_high:.9e};")
    for name, weight in zip(("ON", "BIT0", "BIT1", "BIT2", "BIT3"), fit["dac_weights"]):
        lines.append(f"localparam real DAC_WEIGHT_{name} = {weight:.9e};")
    lines += ["", "// VAR specific current, replica power and balance of ICTRL2"]
    lines.append(f"localparam real VAR_IS = {fit['var']['specific']:.9e};")
    lines.append(f"localparam real VAR_POWER = {fit['var']['power']:.9e};")
    for level, tag in (("low", "LOW"), ("high", "HIGH")):
        lines.append(f"localparam real VAR_BALANCE_{tag} = {fit['var']['balance'][level]:.9e};")
    return "\n".join(lines) + "\n"


# fit steps

def fit_followers(bench, fit):
    fit["follower"] = {}
    for level in ("low", "high"):
        rows = np.array(read_columns(os.path.join(bench.work, f"follower_{level}.dat"), 3))
        fit["follower"][level] = {}
        for side in (1, 2):
            follower, rms = fit_follower(rows[:, side], rows[:, 0])
            fit["follower"][level][side] = follower
            say(f"  follower {side} {level} range: D - G = {follower[0]:.4f} V "
                f"{follower[1]:+.4f} G {follower[2]:+.4f} G^2, rms {1e3 * rms:.2f} mV")


def fit_core(bench, fit):
    sweeps = {}
    for level in ("low", "high"):
        for suffix in ("", "_shifted"):
            rows = np.array(read_columns(os.path.join(bench.work, f"core_{level}{suffix}.dat"), 4))
            sweeps[level + suffix] = rows
    grid = sweeps["low"][:, 0]
    if any(len(rows) != len(grid) or np.any(rows[:, 0] != grid) for rows in sweeps.values()):
        raise FitError("the core sweeps have different gate steps")
    fit["sweep"] = {level: sweeps[level] for level in ("low", "high")}
    fit["core"] = {}
    fit["floor"] = {}
    for column, device in ((1, "M1"), (2, "M2"), (3, "M3")):
        low = sweeps["low"][:, column]
        both = sweeps["high"][:, column]
        # the high segment is what the high range adds at the same gate voltage
        added = both - low
        low_segment, low_rms = fit_segment(grid, low, bench.thermal, *core_window("low", device))
        high_segment, high_rms = fit_segment(grid, added, bench.thermal,
                                             *core_window("high", device))
        fit["core"][device] = {"low": low_segment, "high": high_segment}
        floor_low = fit_floor(grid, low, low_segment, bench.thermal)
        both_at_zero = channel_current(0.0, low_segment, bench.thermal) + \
            channel_current(0.0, high_segment, bench.thermal)
        floor_high = max(float(both[0] - both_at_zero), 0.0)
        fit["floor"][device] = {"low": floor_low, "high": floor_high}
        for level, segment, rms in (("low", low_segment, low_rms), ("high", high_segment, high_rms)):
            reference = TAP_LEVELS[level]
            gate = interpolate_gate(grid, low if level == "low" else added, reference)
            say(f"  {device}{level[0].upper()}: IS = {segment[0]:.4g} A, VT0 = {segment[1]:.4f} V, "
                f"gamma = {segment[2]:.4f}, phi = {segment[3]:.4f}, theta = {segment[4]:.4f}, "
                f"n = {slope_factor(gate, segment):.4f} at {reference:.3g} A, "
                f"rms {100 * rms:.2f} % of current")
        say(f"  {device} floor at VGS = 0: {floor_low:.4g} A low range, {floor_high:.4g} A high range")

    # M2 and M3 with their cascode gates lowered: in the circuit they sit at D1,
    # below the follower level of their own gates
    fit["cascode"] = {}
    for level in ("low", "high"):
        fit["cascode"][level] = {}
        for column, device in ((2, "M2"), (3, "M3")):
            voltage, rms = fit_cascode_voltage(sweeps[level][:, column],
                                               sweeps[level + "_shifted"][:, column],
                                               CASCODE_SHIFT, *core_window(level, device))
            fit["cascode"][level][device] = voltage
            say(f"  {device} {level} range: current changes e-fold per {voltage:.3f} V "
                f"of cascode gate, rms {100 * rms:.2f} %")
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
    weights = {}
    points = []
    codes = []
    for level in ("low", "high"):
        rows = []
        for index in range(len(tap_levels(level))):
            table = read_columns(os.path.join(bench.work, f"pot_{level}_{index}.dat"), 6)
            if [int(r[0]) for r in table] != list(range(16)):
                raise FitError(f"pot_{level}_{index}: codes are not 0 to 15 in order")
            rows += table
        unit, weights[level] = fit_dac([(int(r[0]), r[4], r[5]) for r in rows])
        fit["dac"][level] = (unit, weights[level])
        say(f"  DAC {level} range: Iu = {unit:.4g} A, weights "
            + " ".join(f"{w:.4f}" for w in weights[level]))
        for code, gate1, gate2, gate3, first, second in rows:
            points.append((level, gate1, gate2, first, second, (gate3 - gate1) / (gate2 - gate1)))
            codes.append(int(code))
    fit["dac_weights"] = [(a + b) / 2 for a, b in zip(weights["low"], weights["high"])]

    # VAR law on the measured control currents
    specific, power, balances, rms = fit_var(points, bench.thermal)
    fit["var"] = {"specific": specific, "power": power, "balance": balances}
    say(f"  VAR: IS = {specific:.4g} A, replica power {power:.4f}, balance "
        f"{balances['low']:.5f} low range, {balances['high']:.5f} high range, "
        f"rms tap error {rms:.5f}")

    # the model takes its control currents from the DAC law
    for level in ("low", "high"):
        unit = fit["dac"][level][0]
        worst = 0.0
        for code, (point_level, gate1, gate2, _, _, measured) in zip(codes, points):
            if point_level != level:
                continue
            first, second = dac_currents(code, unit, fit["dac_weights"])
            controls = var_controls(first, second, specific, balances[level], power)
            worst = max(worst, abs(potentiometer_tap(gate1, gate2, *controls, bench.thermal)
                                   - measured))
        say(f"  worst tap error {level} range through the DAC law: {worst:.5f}")


def main():
    try:
        bench = Bench()
        say(f"model fit at {bench.corner}, {bench.temp:g} C, in {bench.work}")
        fit = {}

        say("simulating the followers and the duplicator")
        bench.run_all([("follower", follower_deck(bench)), ("dup", dup_deck(bench))])
        say("fitting the followers")
        fit_followers(bench, fit)
        say("fitting the duplicator")
        fit_duplicator(bench, fit)

        say("simulating the core segments, drains one follower VGS above the gates")
        bench.run("core", core_deck(bench, fit))
        say("fitting the core segments")
        grid = fit_core(bench, fit)

        # hold the gates where the diodes carry each level's current
        decks = []
        for level in ("low", "high"):
            rows = fit["sweep"][level]
            for index, current in enumerate(tap_levels(level)):
                gate1 = interpolate_gate(grid, rows[:, 1], current)
                gate2 = interpolate_gate(grid, rows[:, 2], current)
                decks.append((f"pot_{level}_{index}",
                              pot_deck(bench, fit, level, index, gate1, gate2)))
        say("simulating the potentiometer and DAC at codes 0 to 15, three levels per range")
        bench.run_all(decks)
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
