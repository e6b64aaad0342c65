#!/usr/bin/env python3
"""Churm bench measurements."""

import cmath
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_table(path, columns, names=False):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith(("#", "*")):
                continue

            # skip the column names that wrdata writes under wr_vecnames, first line only
            if names and number == 1 and words[0][0] not in "0123456789+-.":
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: no data")
    return rows


def check_operating_points(folder):
    # ngspice falls back to a transient operating point when the DC solution
    # fails, and that state need not be an equilibrium
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        for line in handle:
            if "Transient op started" in line:
                raise MeasureError("an operating point failed and fell back to a transient one")


def check_currents(requested, measured, tolerance=0.06):
    # a stale operating point repeats the previous current
    for want, got in zip(requested, measured):
        if abs(got / want - 1) > tolerance:
            raise MeasureError(f"pin current {got:.4g} A where {want:.4g} A was set")


def max_deviation_pct(currents, gains, reference):
    nearest = min(range(len(currents)), key=lambda k: abs(math.log(currents[k] / reference)))
    if abs(currents[nearest] / reference - 1) > 0.06:
        raise MeasureError(f"no point near the reference current {reference:.4g} A")
    base = gains[nearest]
    if base <= 0:
        raise MeasureError(f"reference gain {base:.4g} is not positive")
    return max(abs(gain / base - 1) for gain in gains) * 100


def reversals(gains):
    return sum(1 for low, high in zip(gains, gains[1:]) if high <= low)


def bandwidth_hz(freq, mag):
    if len(freq) < 2:
        raise MeasureError("too few frequency points")
    target = mag[0] / math.sqrt(2)
    for k in range(1, len(freq)):
        if mag[k] < target:
            f0, f1 = math.log10(freq[k - 1]), math.log10(freq[k])
            m0, m1 = 20 * math.log10(mag[k - 1]), 20 * math.log10(mag[k])
            t = 20 * math.log10(target)
            return 10 ** (f0 + (t - m0) * (f1 - f0) / (m1 - m0))
    raise MeasureError("response never falls 3 dB below its low-frequency value")


def phase_margin_deg(freq, real, imag):
    loop = [complex(a, b) for a, b in zip(real, imag)]
    if abs(loop[0]) <= 1:
        raise MeasureError(f"loop gain {abs(loop[0]):.3g} at the lowest frequency is not above 1")
    phase = [math.degrees(cmath.phase(loop[0]))]
    for value in loop[1:]:
        step = math.degrees(cmath.phase(value)) - phase[-1]
        step -= 360 * round(step / 360)
        phase.append(phase[-1] + step)
    for k in range(1, len(loop)):
        if abs(loop[k]) < 1:
            a0, a1 = math.log10(abs(loop[k - 1])), math.log10(abs(loop[k]))
            share = a0 / (a0 - a1)
            crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
            return 180 + crossing - 360 * round(phase[0] / 360)
    raise MeasureError("loop gain never falls below 1")


def settle_time(time, value, start, tolerance):
    final = value[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    last = start
    for t, v in zip(time, value):
        if t >= start and abs(v - final) > tolerance * abs(final):
            last = t
    return last - start


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# codes of the flat bench, and the code whose figures the mid-code rows read
FLAT_CODES = (0, 4, 8, 12, 15)
FLAT_MAIN_CODE = 8

# requested currents of each sweep, from the top of the range down
FLAT_LOW = [1e-6, 500e-9, 200e-9, 100e-9, 50e-9, 20e-9, 10e-9]
FLAT_DEEP = FLAT_LOW + [5e-9, 2e-9, 1e-9]
FLAT_HIGH = [50e-6, 30e-6, 20e-6, 10e-6, 5e-6, 2e-6, 1e-6]
FLAT_REFERENCE = {"low": 100e-9, "high": 10e-6}
FLAT_COLUMNS = ("requested", "pin", "load", "copy", "odl", "s1l", "odh", "s1h")


def read_flat(folder, band, code):
    """One DC sweep of the flat bench as columns, checked against the currents
    that the deck requests."""
    name = f"flat_{band}_{code}.dat"
    rows = read_table(os.path.join(folder, name), len(FLAT_COLUMNS) + 1, names=True)
    sweep = {key: [row[k + 1] for row in rows] for k, key in enumerate(FLAT_COLUMNS)}
    if band == "high":
        expected = FLAT_HIGH
    else:
        expected = FLAT_DEEP if code == FLAT_MAIN_CODE else FLAT_LOW
    if len(rows) != len(expected) or any(abs(got / want - 1) > 1e-6 for got, want in zip(sweep["requested"], expected)):
        raise MeasureError(f"{name}: requested currents {sweep['requested']} are not {expected}")
    check_currents(sweep["requested"], sweep["pin"])
    if min(sweep["pin"]) <= 0:
        raise MeasureError(f"{name}: a pin current is not positive")
    sweep["gain"] = [load / pin for load, pin in zip(sweep["load"], sweep["pin"])]
    return sweep


def points_from(sweep, lowest):
    # indices of the points at or above a current
    return [k for k, current in enumerate(sweep["requested"]) if current >= lowest * (1 - 1e-6)]


def point_at(sweep, current):
    for k, requested in enumerate(sweep["requested"]):
        if abs(requested / current - 1) < 1e-6:
            return k
    raise MeasureError(f"no point at {current:.4g} A")


def sweep_deviation_pct(sweep, reference, lowest):
    keep = points_from(sweep, lowest)
    return max_deviation_pct([sweep["requested"][k] for k in keep], [sweep["gain"][k] for k in keep], reference)


def widest_gap_mv(sweep, drain, source, lowest):
    # the drain gap of largest size over the range, with its sign
    gaps = [1000 * (sweep[drain][k] - sweep[source][k]) for k in points_from(sweep, lowest)]
    return max(gaps, key=abs)


def m3_drain_min_mv(sweep, band, lowest):
    # the high segment conducts in the high range only
    drains = ["odl", "odh"] if band == "high" else ["odl"]
    return 1000 * min(sweep[drain][k] for drain in drains for k in points_from(sweep, lowest))


def flat(folder):
    check_operating_points(folder)
    sweeps = {(band, code): read_flat(folder, band, code) for band in ("low", "high") for code in FLAT_CODES}

    # mid-code figures
    low, high = sweeps["low", FLAT_MAIN_CODE], sweeps["high", FLAT_MAIN_CODE]
    say("low_dev_pct", sweep_deviation_pct(low, FLAT_REFERENCE["low"], FLAT_LOW[-1]))
    say("high_dev_pct", sweep_deviation_pct(high, FLAT_REFERENCE["high"], FLAT_HIGH[-1]))
    say("deep_dev_pct", sweep_deviation_pct(low, FLAT_REFERENCE["low"], FLAT_DEEP[-1]))
    for name, sweep, current in (("copy_10n", low, 10e-9), ("copy_100n", low, 100e-9), ("copy_50u", high, 50e-6)):
        k = point_at(sweep, current)
        say(name, sweep["copy"][k] / sweep["pin"][k])
    k = point_at(low, 10e-9)
    say("gap_low_mv", 1000 * (low["odl"][k] - low["s1l"][k]))
    k = point_at(high, 1e-6)
    say("gap_high_mv", 1000 * (high["odh"][k] - high["s1h"][k]))

    # every code, within each range
    lowest = {"low": FLAT_LOW[-1], "high": FLAT_HIGH[-1]}
    drain_min = []
    for band in ("low", "high"):
        deviations = []
        for code in FLAT_CODES:
            sweep = sweeps[band, code]
            deviation = sweep_deviation_pct(sweep, FLAT_REFERENCE[band], lowest[band])
            drain = m3_drain_min_mv(sweep, band, lowest[band])
            deviations.append(deviation)
            drain_min.append(drain)
            gains = [sweep["gain"][k] for k in points_from(sweep, lowest[band])]
            print(f"{band} range, code {code}: gain {min(gains):.4f} to {max(gains):.4f}, "
                  f"deviation {deviation:.2f} %, lowest M3 drain {drain:.0f} mV", flush=True)
        say(f"{band}_codes_dev_pct", max(deviations))
    say("m3_drain_min_mv", min(drain_min))

    # drain gaps at the end codes
    for code in (FLAT_CODES[0], FLAT_CODES[-1]):
        say(f"gap_low_code{code}_mv", widest_gap_mv(sweeps["low", code], "odl", "s1l", lowest["low"]))
        say(f"gap_high_code{code}_mv", widest_gap_mv(sweeps["high", code], "odh", "s1h", lowest["high"]))
        say(f"gap_high_odl_code{code}_mv", widest_gap_mv(sweeps["high", code], "odl", "s1l", lowest["high"]))


def range_ratio_max(low, high):
    # largest ratio between the two ranges' gains, either way round
    if len(low) != len(high) or not low:
        raise MeasureError("the two ranges have different code counts")
    if min(low + high) <= 0:
        raise MeasureError("a gain is not positive")
    return max(max(a / b, b / a) for a, b in zip(low, high))


def span(folder):
    check_operating_points(folder)
    table = {}
    for name in ("low", "high"):
        rows = read_table(os.path.join(folder, f"span_{name}.dat"), 3)
        codes = [int(row[0]) for row in rows]
        if codes != list(range(16)):
            raise MeasureError(f"span_{name}: codes {codes} are not 0 to 15 in order")
        check_currents([1e-6] * 16, [row[1] for row in rows])
        gains = [row[2] for row in rows]
        say(f"{name}_gain_min", min(gains))
        say(f"{name}_gain_max", max(gains))
        say(f"{name}_reversals", reversals(gains))
        say(f"{name}_gain_code8", gains[8])
        table[name] = gains
    say("range_ratio_max", range_ratio_max(table["low"], table["high"]))


# codes of the bandwidth bench, and the code whose figures the mid-code rows read
BW_CODES = (0, 1, 2, 4, 8, 15)
BW_MAIN_CODE = 8

# largest pin current error after the source trim, in ppm
BW_PIN_PPM = 1000


def bw(folder):
    check_operating_points(folder)
    for band, name in enumerate(("low", "high")):
        rows = read_table(os.path.join(folder, f"bw_pin_{band}.dat"), 2)
        if len(rows) != 1:
            raise MeasureError(f"bw_pin_{band}.dat: {len(rows)} rows, expected 1")
        if abs(rows[0][1]) > BW_PIN_PPM:
            raise MeasureError(f"{name} range: pin current {rows[0][1]:.4g} ppm off the set value")
        for code in BW_CODES:
            rows = read_table(os.path.join(folder, f"bw_{band}_{code}.dat"), 2)
            khz = bandwidth_hz([row[0] for row in rows], [row[1] for row in rows]) / 1e3
            print(f"{name} range, code {code}:", flush=True)
            if code == BW_MAIN_CODE:
                say(f"{name}_khz", khz)
            say(f"{name}_codes_khz", khz)


def mismatch(folder):
    check_operating_points(folder)
    rows = read_table(os.path.join(folder, "mismatch.dat"), 3)
    if len(rows) != 1:
        raise MeasureError(f"mismatch.dat: {len(rows)} rows, expected 1")
    check_currents([rows[0][0]], [rows[0][1]])
    say("gain", rows[0][2])


LOOP_CASES = [(band, code, loop) for band in ("low", "high") for code in (0, 8, 15) for loop in (1, 2)]


def loop(folder):
    check_operating_points(folder)
    for band, code, number in LOOP_CASES:
        rows = read_table(os.path.join(folder, f"loop_{band}_{code}_{number}.dat"), 3)
        margin = phase_margin_deg([row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows])
        print(f"loop {number}, {band} range, code {code}:", flush=True)
        say("pm_deg", margin)


# start, end (us), low and high bound of the settled gain
FUNCTION_STEPS = [
    ("low range, 100 nA, code 8", 250, 300, 1.8, 2.2),
    ("low range, 1 uA, code 8", 430, 450, 1.8, 2.2),
    ("high range, 1 uA, code 8", 580, 600, 1.8, 2.2),
    ("high range, 50 uA, code 8", 680, 700, 1.8, 2.2),
    ("high range, 50 uA, code 15", 780, 800, 2.6, 4.0),
    ("high range, 50 uA, code 0", 880, 900, 0.9, 1.1),
    ("high range, 10 uA, code 8", 980, 1000, 1.8, 2.2),
    ("high range, 1 uA, code 8", 1030, 1050, 1.8, 2.2),
    ("low range, 1 uA, code 8", 10030, 10050, 1.8, 2.2),
    ("low range, 100 nA, code 8", 10200, 10250, 1.8, 2.2),
]

# time of the change and end of the settled window that follows it (us)
RANGE_CHANGES = [
    ("low to high range at 1 uA", 450, 600),
    ("high to low range at 1 uA", 1050, 10050),
]
RANGE_FLOOR = 0.5
RANGE_SETTLE_US = 20
RANGE_TOLERANCE = 0.02


def window_gains(rows, start, end):
    gains = [row[2] / row[1] for row in rows if start <= row[0] * 1e6 <= end]
    if len(gains) < 3:
        raise MeasureError(f"only {len(gains)} samples between {start} and {end} us")
    return gains


def range_change(rows, change, end, settle=RANGE_SETTLE_US):
    """Lowest value over the settled value after a range change, and the largest
    relative error from settle us after the change up to end. Rows hold the
    time and the current that the load passes on."""
    before = [row for row in rows if row[0] * 1e6 < change]
    after = [row for row in rows if change <= row[0] * 1e6 <= end]
    late = [row for row in after if row[0] * 1e6 >= change + settle]
    if not before or len(late) < 3:
        raise MeasureError(f"too few samples around the range change at {change} us")
    final = after[-1][1]
    if final <= 0:
        raise MeasureError(f"settled current {final:.4g} A after the range change at {change} us is not positive")
    dip = min(row[1] for row in after) / final
    error = max(abs(row[1] / final - 1) for row in late)
    return dip, error


def function(folder):
    rows = read_table(os.path.join(folder, "function.dat"), 4)
    errors = 0
    for number, (label, start, end, low, high) in enumerate(FUNCTION_STEPS):
        gains = window_gains(rows, start, end)
        gain = gains[-1]
        spread = (max(gains) - min(gains)) / abs(gain)
        faults = []
        if not low <= gain <= high:
            faults.append(f"outside {low} to {high}")
        if spread > 0.01:
            faults.append(f"not settled ({spread:.2%})")
        errors += len(faults)
        print(f"step {number + 1}, {label}: gain {gain:.4f}, {', '.join(faults) or 'ok'}", flush=True)
        if number == 0:
            say("gain_mid", gain)
    for label, change, end in RANGE_CHANGES:
        dip, error = range_change([(row[0], row[3]) for row in rows], change, end)
        faults = []
        if dip < RANGE_FLOOR:
            faults.append(f"falls below {RANGE_FLOOR:g} of its settled value")
        if error > RANGE_TOLERANCE:
            faults.append(f"more than {RANGE_TOLERANCE:.0%} off {RANGE_SETTLE_US} us later")
        errors += len(faults)
        print(f"range change at {change} us, {label}: lowest {dip:.3f} of the settled current, "
              f"{error:.2%} off after {RANGE_SETTLE_US} us, {', '.join(faults) or 'ok'}", flush=True)
        say("range_dip", dip)
        say("range_error_pct", error * 100)
    say("errors", errors)


# range bench: RANGE rises at 20 us and falls at 100 us, the run ends at 250 us
RANGE_CODES = (0, 8, 15)
RANGE_CURRENTS = (("0.5u", 0.5e-6), ("1u", 1e-6), ("2u", 2e-6))
RANGE_RISE_US = 20
RANGE_FALL_US = 100
RANGE_SUPPLY_BAND = 0.05
RANGE_STEADY_US = 20
RANGE_STEADY_BAND = 0.005


def change_figures(time, value, change, end, settle=RANGE_SETTLE_US):
    """Highest and lowest value over the settled value after a change, and the
    largest relative error from settle us after it up to end. The settled value
    is the last sample at or before end."""
    after = [(t, v) for t, v in zip(time, value) if change <= t * 1e6 <= end]
    late = [v for t, v in after if t * 1e6 >= change + settle]
    if len(late) < 3:
        raise MeasureError(f"too few samples after the change at {change} us")
    final = after[-1][1]
    if final <= 0:
        raise MeasureError(f"settled current {final:.4g} A after the change at {change} us is not positive")
    peak = max(v for t, v in after) / final
    dip = min(v for t, v in after) / final
    error = max(abs(v / final - 1) for v in late)
    return peak, dip, error


def window_spread(time, value, end, span=RANGE_STEADY_US):
    """Spread (highest less lowest) over the last span us up to end, relative
    to the value at end."""
    tail = [v for t, v in zip(time, value) if end - span <= t * 1e6 <= end]
    if len(tail) < 3:
        raise MeasureError(f"too few samples in the {span} us before {end} us")
    if tail[-1] <= 0:
        raise MeasureError(f"current {tail[-1]:.4g} A at {end} us is not positive")
    return (max(tail) - min(tail)) / tail[-1]


def supply_return_us(time, supply, start, change, band=RANGE_SUPPLY_BAND):
    """Time after change until supply stays within band of its mean before
    start; None if it is still outside at the last sample."""
    before = [v for t, v in zip(time, supply) if t * 1e6 < start]
    if len(before) < 3:
        raise MeasureError(f"too few samples before {start} us")
    reference = sum(before) / len(before)
    if reference <= 0:
        raise MeasureError(f"supply {reference:.4g} A before {start} us is not positive")
    last = None
    for k, (t, v) in enumerate(zip(time, supply)):
        if t * 1e6 >= change and abs(v / reference - 1) > band:
            last = k
    if last is None:
        return 0.0
    if last == len(time) - 1:
        return None

    # the first sample of the stay within the band
    return time[last + 1] * 1e6 - change


def range_bench(folder):
    check_operating_points(folder)
    errors = 0
    peaks = []
    returns = []
    missing = []
    unsteady = []
    for code in RANGE_CODES:
        for label, current in RANGE_CURRENTS:
            rows = read_table(os.path.join(folder, f"range_{code}_{label}.dat"), 5)
            time = [row[0] for row in rows]
            check_currents([current], [rows[0][1]])
            end = time[-1] * 1e6
            if end < RANGE_FALL_US + RANGE_SETTLE_US:
                raise MeasureError(f"range_{code}_{label}: the run ends at {end:.1f} us")

            # steady low range before the first change
            steady = [row[3] for row in rows if RANGE_RISE_US / 2 <= row[0] * 1e6 < RANGE_RISE_US]
            if len(steady) < 3 or (max(steady) - min(steady)) > 0.01 * abs(steady[-1]):
                raise MeasureError(f"range_{code}_{label}: the low range is not settled before {RANGE_RISE_US} us")

            next_stage = [row[3] for row in rows]
            for direction, change, stop in (("low to high", RANGE_RISE_US, RANGE_FALL_US),
                                             ("high to low", RANGE_FALL_US, end)):
                peak, dip, error = change_figures(time, next_stage, change, stop)

                # The settled value is the window's last sample, so a window
                # that ends mid-transient would give wrong figures.
                spread = window_spread(time, next_stage, stop)
                if spread > RANGE_STEADY_BAND:
                    unsteady.append(f"code {code}, {label}A, {direction}")
                    print(f"code {code}, {label}A, {direction}: moves {spread:.2%} over the last "
                          f"{RANGE_STEADY_US} us of its window", flush=True)
                faults = []
                if dip < RANGE_FLOOR:
                    faults.append(f"falls below {RANGE_FLOOR:g} of its settled value")
                if error > RANGE_TOLERANCE:
                    faults.append(f"more than {RANGE_TOLERANCE:.0%} off {RANGE_SETTLE_US} us later")
                errors += len(faults)
                peaks.append(peak)
                print(f"code {code}, {label}A, {direction}: peak {peak:.3f}, dip {dip:.3f}, "
                      f"{error:.2%} off after {RANGE_SETTLE_US} us, {', '.join(faults) or 'ok'}", flush=True)
                say("peak", peak)
                say("dip", dip)
                say("error_pct", error * 100)

            # Take the input current off three times, for the input branch and
            # its two copies. The output pin current does not come from VDD, and
            # less it the supply at code 15 and 2 uA falls to about zero.
            supply = [row[4] - 3 * row[1] for row in rows]
            back = supply_return_us(time, supply, RANGE_RISE_US, RANGE_FALL_US)
            if back is None:
                missing.append(f"code {code}, {label}A")
                print(f"code {code}, {label}A: supply not back within {RANGE_SUPPLY_BAND:.0%} "
                      f"by the end of the run, {end - RANGE_FALL_US:.0f} us after RANGE fell", flush=True)
            else:
                returns.append(back)
                say("supply_return_us", back)
    say("peak_max", max(peaks))
    say("errors", errors)
    if unsteady:
        raise MeasureError(f"not steady at the end of the window: {'; '.join(unsteady)}")
    if missing:
        raise MeasureError(f"supply not back by the end of the run: {'; '.join(missing)}")
    say("supply_return_max_us", max(returns))


STARTUP_CASES = ["fast", "slow", "late"] + [f"dip{level}_{hold}" for level in ("0", "1.0", "1.8") for hold in ("10u", "1m")]


def last_rise(time, value, fraction=0.9):
    # the last upward crossing of a fraction of the final value
    target = fraction * value[-1]
    if value[-1] <= 0:
        raise MeasureError("supply ends at or below zero")
    for k in range(len(time) - 1, 0, -1):
        if value[k - 1] < target <= value[k]:
            share = (target - value[k - 1]) / (value[k] - value[k - 1])
            return time[k - 1] + share * (time[k] - time[k - 1])
    if value[0] >= target:
        return time[0]
    raise MeasureError("supply never rises through 90 % of its final value")


def peak_ratio(time, value, start):
    final = value[-1]
    if final == 0:
        raise MeasureError("final value is zero")
    return max(abs(v) for t, v in zip(time, value) if t >= start) / abs(final)


def startup(folder):
    for name in STARTUP_CASES:
        rows = read_table(os.path.join(folder, f"startup_{name}.dat"), 5)
        time = [row[0] for row in rows]
        out = [row[2] for row in rows]
        ready = max(last_rise(time, [row[3] for row in rows]), last_rise(time, [row[4] for row in rows]))
        print(f"{name}, last supply at 90 % at {ready * 1e6:.1f} us:", flush=True)
        say("settle_us", settle_time(time, out, ready, 0.02) * 1e6)
        say("gain_end", rows[-1][2] / rows[-1][1])
        say("peak_ratio", peak_ratio(time, out, ready))


def idd(folder):
    check_operating_points(folder)
    print("operating points converged", flush=True)


# power-down bench: PD rises at 50 us and falls at 450 us, or starts high and
# falls at 50 us in the late-range cases, whose RANGE rises at 60, 70 or 100 us
PD_DOWN_US = 50
PD_WAKE_US = 450
PD_LATE_WAKE_US = 50
PD_LEAK_US = 50
PD_ENTRY_BAND = 0.01
PD_WAKE_BAND = 0.02
PD_STEADY_BAND = 0.005
PD_CASES = (("10n", 10e-9), ("100n", 100e-9), ("1u", 1e-6), ("50u", 50e-6))
PD_CROSS = (("0", "high to low"), ("1", "low to high"))
PD_LATE = (("1u", 1e-6, "empty plates"), ("10n", 10e-9, "plates at 1 V"))
PD_LATE_CHANGES = ("60u", "70u", "100u")


def read_powerdown(folder, name, current):
    """Columns of one power-down case: time (us), input, next stage, output
    pin and supply current, V(D1) and V(D2)."""
    rows = read_table(os.path.join(folder, f"pd_{name}.dat"), 7)
    check_currents([current], [rows[0][1]])
    time = [row[0] * 1e6 for row in rows]
    columns = [[row[k] for row in rows] for k in range(1, 7)]
    return time, columns


def window_mean(time, value, start, end):
    inside = [v for t, v in zip(time, value) if start <= t <= end]
    if len(inside) < 3:
        raise MeasureError(f"only {len(inside)} samples between {start} and {end} us")
    return sum(inside) / len(inside)


def last_outside(time, value, start, end, reference, band):
    """Time after start of the last sample up to end outside band of reference,
    0 if none is."""
    last = start
    for t, v in zip(time, value):
        if start <= t <= end and abs(v / reference - 1) > band:
            last = t
    return last - start


def wake_figures(time, input_current, next_stage, wake):
    """Settling time of the gain after the wake, the highest next-stage current
    over its settled value, and the lowest after it first came within 2%."""
    end = time[-1]
    gain = [n / i for n, i in zip(next_stage, input_current)]
    tail = [g for t, g in zip(time, gain) if end - RANGE_STEADY_US <= t]
    if len(tail) < 3:
        raise MeasureError(f"too few samples before the end at {end:.0f} us")
    if (max(tail) - min(tail)) > PD_STEADY_BAND * abs(tail[-1]):
        raise MeasureError(f"gain not steady over the last {RANGE_STEADY_US} us after the wake at {wake} us")
    settle = last_outside(time, gain, wake, end, gain[-1], PD_WAKE_BAND)
    final = next_stage[-1]
    if final <= 0:
        raise MeasureError(f"settled next-stage current {final:.4g} A is not positive")
    after = [(t, v / final) for t, v in zip(time, next_stage) if t >= wake]
    peak = max(v for t, v in after)
    reached = [k for k, (t, v) in enumerate(after) if abs(v - 1) <= PD_WAKE_BAND]
    dip = min(v for t, v in after[reached[0]:]) if reached else 0.0
    return settle, peak, dip


def powerdown(folder):
    check_operating_points(folder)
    leaks = []
    outputs = []
    entries = {}
    wakes = {}
    peaks = []
    for name, current in PD_CASES:
        time, (input_current, next_stage, output, supply, d1, d2) = read_powerdown(folder, name, current)
        before = window_mean(time, output, PD_DOWN_US - 10, PD_DOWN_US)
        running = window_mean(time, next_stage, PD_DOWN_US - 10, PD_DOWN_US)

        # entry: the pin current of the output, then the next stage's overshoot
        entry = 0.0
        for t, v in zip(time, output):
            if PD_DOWN_US <= t <= PD_WAKE_US and abs(v) > PD_ENTRY_BAND * before:
                entry = t - PD_DOWN_US
        entries[name] = entry
        entry_peak = max(v for t, v in zip(time, next_stage) if PD_DOWN_US <= t <= PD_WAKE_US) / running

        # leakage over the last 50 us of the power-down
        start = PD_WAKE_US - PD_LEAK_US
        idd = -window_mean(time, supply, start, PD_WAKE_US) - window_mean(time, input_current, start, PD_WAKE_US)
        iout = window_mean(time, next_stage, start, PD_WAKE_US)
        pin = window_mean(time, output, start, PD_WAKE_US)
        leaks.append(idd)
        outputs.append(iout)
        print(f"{name}A, power-down: supply less input {idd * 1e9:.3f} nA, next stage {iout * 1e9:.4f} nA, "
              f"output pin {pin * 1e9:.4f} nA, V(D1) {window_mean(time, d1, start, PD_WAKE_US) * 1e3:.2f} mV, "
              f"V(D2) {window_mean(time, d2, start, PD_WAKE_US) * 1e3:.2f} mV", flush=True)

        settle, wake_peak, dip = wake_figures(time, input_current, next_stage, PD_WAKE_US)
        wakes[name] = settle
        peaks += [entry_peak, wake_peak]
        print(f"{name}A: entry {entry:.2f} us, peak {entry_peak:.3f}; wake {settle:.1f} us, "
              f"peak {wake_peak:.3f}, lowest after 2% {dip:.3f}", flush=True)

    for direction, label in PD_CROSS:
        time, (input_current, next_stage, output, supply, d1, d2) = read_powerdown(folder, f"cross_{direction}", 1e-6)
        settle, peak, dip = wake_figures(time, input_current, next_stage, PD_WAKE_US)
        peaks.append(peak)
        print(f"1uA, {label} in power-down: wake {settle:.1f} us, peak {peak:.3f}, lowest after 2% {dip:.3f}",
              flush=True)
        say("cross_wake_us", settle)

    for name, current, label in PD_LATE:
        for change in PD_LATE_CHANGES:
            time, (input_current, next_stage, output, supply, d1, d2) = read_powerdown(
                folder, f"late_{name}_{change}", current)
            settle, peak, dip = wake_figures(time, input_current, next_stage, PD_LATE_WAKE_US)
            peaks.append(peak)
            print(f"{name}A, {label}, RANGE at {change}s: wake {settle:.1f} us, peak {peak:.3f}, "
                  f"lowest after 2% {dip:.3f}", flush=True)
            say("late_wake_us", settle)
            say("late_dip", dip)

    say("pd_idd_na", max(leaks) * 1e9)
    say("pd_iout_na", max(outputs) * 1e9)
    say("pd_entry_us", max(entries["100n"], entries["1u"]))
    say("pd_wake_us", max(wakes["100n"], wakes["1u"]))
    say("pd_wake_10n_us", wakes["10n"])
    say("pd_peak", max(peaks))


# retention bench: VDDD falls from 600 us to 610 us; the state before the drop
# is read over 580 to 600 us and 1 ms after it over 1600 to 1620 us
RETENTION_BEFORE_US = (580, 600)
RETENTION_AFTER_US = (1600, 1620)


def retention(folder):
    figures = {}
    for state in ("0", "1"):
        rows = read_table(os.path.join(folder, f"retention_{state}.dat"), 4)
        check_currents([10e-6], [rows[-1][1]])
        time = [row[0] * 1e6 for row in rows]
        readings = []
        for start, end in (RETENTION_BEFORE_US, RETENTION_AFTER_US):
            pin = window_mean(time, [row[1] for row in rows], start, end)
            next_stage = window_mean(time, [row[2] for row in rows], start, end)
            supply = -window_mean(time, [row[3] for row in rows], start, end) - pin
            readings.append((next_stage / pin, supply, next_stage))
        (gain_on, supply_on, _), (gain_off, supply_off, next_off) = readings
        print(f"case with PD at {state}: gain {gain_on:.4f} before, {gain_off:.4f} 1 ms after VDDD fell; "
              f"supply less input {supply_on * 1e6:.4g} uA before, {supply_off * 1e6:.4g} uA after", flush=True)
        figures[state] = (gain_on, gain_off, supply_on, supply_off, next_off)

    # running: the gain and the supply current hold their values
    gain_on, gain_off, supply_on, supply_off, _ = figures["0"]
    if gain_on <= 0 or supply_on <= 0:
        raise MeasureError(f"PD = 0: gain {gain_on:.4g} and supply {supply_on:.4g} A before the drop")
    say("gain_before", gain_on)
    say("gain_after", gain_off)
    say("shift_pct", 100 * max(abs(gain_off / gain_on - 1), abs(supply_off / supply_on - 1)))

    # powered down: the supply and the next stage stay at their leakage
    _, _, _, supply_off, next_off = figures["1"]
    say("pd_idd_na", supply_off * 1e9)
    say("pd_next_na", next_off * 1e9)


COMMANDS = {"idd": idd, "flat": flat, "span": span, "mismatch": mismatch, "bw": bw, "loop": loop, "function": function,
            "startup": startup, "range": range_bench, "powerdown": powerdown, "retention": retention}


def main(argv):
    if len(argv) != 2 or argv[1] not in COMMANDS:
        print(f"usage: measure.py {{{','.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        COMMANDS[argv[1]](folder)
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
