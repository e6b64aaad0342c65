"""Tests of the bench measurements."""

import cmath
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def write(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return str(path)


def log_grid(start, stop, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(count + 1)]


# reading tables

def test_table_reads_numbers_and_skips_comments(tmp_path):
    path = write(tmp_path / "a.dat", ["# header", "1 2.5", "", "3 4e-9"])
    assert measure.read_table(path, 2) == [[1.0, 2.5], [3.0, 4e-9]]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_table(str(tmp_path / "none.dat"), 2)


@pytest.mark.parametrize("lines, message", [
    (["1 2", "1 two"], "not a number"),
    (["1 2 3"], "columns"),
    (["# only a header"], "no data"),
    (["1 nan"], "not finite"),
])
def test_table_bad_content_fails(tmp_path, lines, message):
    path = write(tmp_path / "a.dat", lines)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path, 2)


# flatness

def test_deviation_known_answer():
    currents = [1e-8, 1e-7, 1e-6]
    assert measure.max_deviation_pct(currents, [1.0, 2.0, 2.2], 1e-7) == pytest.approx(50.0)


@pytest.mark.parametrize("gains", [[1.9, 2.0, 2.3], [2.3, 2.0, 1.9]])
def test_deviation_picks_worst_in_either_order(gains):
    assert measure.max_deviation_pct([1e-8, 1e-7, 1e-6], gains, 1e-7) == pytest.approx(15.0)


def test_deviation_without_reference_point_fails():
    with pytest.raises(MeasureError, match="reference"):
        measure.max_deviation_pct([1e-8, 1e-6], [2.0, 2.0], 1e-7)


def test_stale_operating_point_is_caught():
    with pytest.raises(MeasureError, match="pin current"):
        measure.check_currents([1e-8, 2e-8], [1.02e-8, 1.02e-8])


def test_transient_fallback_is_caught(tmp_path):
    write(tmp_path / "run.log", ["Note: Starting source stepping", "Note: Transient op started"])
    with pytest.raises(MeasureError, match="transient"):
        measure.check_operating_points(str(tmp_path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.check_operating_points(str(tmp_path))


# flatness at five codes

def flat_sweep(band, code, gain=2.0, droop=None, odl=0.3, s1l=0.3, odh=0.25, s1h=0.25):
    # droop maps a requested current to a relative change of the gain
    if band == "high":
        currents = measure.FLAT_HIGH
    else:
        currents = measure.FLAT_DEEP if code == measure.FLAT_MAIN_CODE else measure.FLAT_LOW
    droop = droop or {}
    lines = ["v-sweep requested pin_current load_current copy_current odl s1l odh s1h"]
    for k, current in enumerate(currents):
        pin = current * 1.02
        load = pin * gain * (1 + droop.get(current, 0.0))
        drains = [f(current) if callable(f) else f for f in (odl, s1l, odh, s1h)]
        lines.append(" ".join(f"{v:.10e}" for v in [k, current, pin, load, pin * 1.001] + drains))
    return lines


def write_flat(folder, changes=None):
    write(folder / "run.log", ["ok"])
    changes = changes or {}
    for band in ("low", "high"):
        for code in measure.FLAT_CODES:
            write(folder / f"flat_{band}_{code}.dat", flat_sweep(band, code, **changes.get((band, code), {})))


def figures(text):
    values = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            assert name not in values, f"{name} printed twice"
            values[name] = float(value)
    return values


def test_flat_codes_known_answer(tmp_path, capsys):
    write_flat(tmp_path, {
        ("low", 4): {"droop": {10e-9: -0.03}},
        ("high", 15): {"droop": {50e-6: -0.05}, "odh": lambda i: 0.25 - 2000 * i, "s1h": 0.2},
        ("high", 0): {"odh": lambda i: 0.26, "s1h": lambda i: 0.25 - 1000 * i},
    })
    measure.flat(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["low_codes_dev_pct"] == pytest.approx(3.0, rel=1e-4)
    assert values["high_codes_dev_pct"] == pytest.approx(5.0, rel=1e-4)
    assert values["m3_drain_min_mv"] == pytest.approx(150.0, rel=1e-4)
    assert values["gap_high_code15_mv"] == pytest.approx(-50.0, rel=1e-4)
    assert values["gap_high_code0_mv"] == pytest.approx(60.0, rel=1e-4)
    assert values["gap_low_code0_mv"] == pytest.approx(0.0, abs=1e-6)
    assert values["low_dev_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["copy_50u"] == pytest.approx(1.001, rel=1e-6)


@pytest.mark.parametrize("first, second", [(-0.02, 0.04), (0.04, -0.02)])
def test_flat_codes_pick_the_worst_code_in_either_order(tmp_path, capsys, first, second):
    write_flat(tmp_path, {("high", 0): {"droop": {1e-6: first}}, ("high", 12): {"droop": {1e-6: second}}})
    measure.flat(str(tmp_path))
    assert figures(capsys.readouterr().out)["high_codes_dev_pct"] == pytest.approx(4.0, rel=1e-4)


@pytest.mark.parametrize("low, high", [(0.12, 0.2), (0.2, 0.12)])
def test_m3_drain_takes_the_lower_segment_in_the_high_range(tmp_path, capsys, low, high):
    write_flat(tmp_path, {("high", 8): {"odl": low, "odh": high}})
    measure.flat(str(tmp_path))
    assert figures(capsys.readouterr().out)["m3_drain_min_mv"] == pytest.approx(120.0, rel=1e-6)


def test_m3_drain_ignores_the_idle_high_segment_in_the_low_range(tmp_path, capsys):
    write_flat(tmp_path, {("low", 15): {"odh": 1e-4}})
    measure.flat(str(tmp_path))
    assert figures(capsys.readouterr().out)["m3_drain_min_mv"] == pytest.approx(250.0, rel=1e-6)


@pytest.mark.parametrize("gaps, widest", [([0.01, -0.03, 0.02], -30.0), ([-0.01, 0.03, -0.02], 30.0)])
def test_widest_gap_keeps_its_sign(gaps, widest):
    sweep = {"requested": [1e-6, 1e-7, 1e-8], "odl": [0.3 + g for g in gaps], "s1l": [0.3] * 3}
    assert measure.widest_gap_mv(sweep, "odl", "s1l", 1e-8) == pytest.approx(widest)


def test_flat_deep_points_stay_out_of_the_codes_figure(tmp_path, capsys):
    write_flat(tmp_path, {("low", 8): {"droop": {1e-9: -0.5}}})
    measure.flat(str(tmp_path))
    values = figures(capsys.readouterr().out)
    assert values["low_codes_dev_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["deep_dev_pct"] == pytest.approx(50.0, rel=1e-4)


def test_flat_missing_code_fails(tmp_path):
    write_flat(tmp_path)
    (tmp_path / "flat_high_12.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.flat(str(tmp_path))


def test_flat_short_sweep_fails(tmp_path):
    write_flat(tmp_path)
    lines = flat_sweep("high", 15)[:-2]
    write(tmp_path / "flat_high_15.dat", lines)
    with pytest.raises(MeasureError, match="requested currents"):
        measure.flat(str(tmp_path))


def test_flat_stale_point_fails(tmp_path):
    write_flat(tmp_path)
    lines = flat_sweep("low", 0)
    words = lines[2].split()
    words[2] = lines[1].split()[2]
    lines[2] = " ".join(words)
    write(tmp_path / "flat_low_0.dat", lines)
    with pytest.raises(MeasureError, match="pin current"):
        measure.flat(str(tmp_path))


def test_flat_garbled_column_fails(tmp_path):
    write_flat(tmp_path)
    lines = flat_sweep("low", 12)
    lines[3] = lines[3] + " 0.1"
    write(tmp_path / "flat_low_12.dat", lines)
    with pytest.raises(MeasureError, match="columns"):
        measure.flat(str(tmp_path))


# span

@pytest.mark.parametrize("gains, count", [
    ([1.0, 1.5, 2.0], 0),
    ([1.0, 2.0, 1.5], 1),
    ([2.0, 1.5, 1.0], 2),
    ([1.0, 1.0, 2.0], 1),
])
def test_reversals(gains, count):
    assert measure.reversals(gains) == count


def test_span_prints_extremes(tmp_path, capsys):
    write(tmp_path / "run.log", ["ok"])
    for band, scale in (("low", 1.0), ("high", 1.1)):
        lines = [f"{code} 1.02e-6 {scale * 4 ** (code / 16):.6f}" for code in range(16)]
        write(tmp_path / f"span_{band}.dat", lines)
    measure.span(str(tmp_path))
    out = capsys.readouterr().out
    assert "low_gain_min = 1\n" in out
    assert f"high_gain_max = {1.1 * 4 ** (15 / 16):.6g}\n" in out
    assert "low_reversals = 0\n" in out
    assert "high_gain_code8 = 2.2\n" in out


def test_span_needs_every_code(tmp_path):
    write(tmp_path / "run.log", ["ok"])
    write(tmp_path / "span_low.dat", [f"{code} 1e-6 1.0" for code in range(15)])
    with pytest.raises(MeasureError, match="codes"):
        measure.span(str(tmp_path))


# bandwidth

def one_pole(freq, pole, gain=2.0):
    return [abs(gain / complex(1, f / pole)) for f in freq]


@pytest.mark.parametrize("pole", [1e3, 2e3])
def test_bandwidth_of_one_pole(pole):
    freq = log_grid(10, 1e7)
    assert measure.bandwidth_hz(freq, one_pole(freq, pole)) == pytest.approx(pole, rel=0.01)


def test_bandwidth_of_rising_response_fails():
    freq = log_grid(10, 1e6)
    with pytest.raises(MeasureError, match="never falls"):
        measure.bandwidth_hz(freq, [1 + f / 1e3 for f in freq])


def write_bw(folder, poles=None, pin_ppm=(20.0, -60.0), skip=None):
    # one pole per band and code, 2 kHz low and 600 kHz high unless given
    write(folder / "run.log", ["Note: Dynamic gmin stepping completed"])
    for band, ppm in enumerate(pin_ppm):
        write(folder / f"bw_pin_{band}.dat", [f"3.3 {ppm}"])
        for code in measure.BW_CODES:
            if (band, code) == skip:
                continue
            pole = (poles or {}).get((band, code), (2e3, 600e3)[band])
            freq = log_grid(10, 1e8)
            write(folder / f"bw_{band}_{code}.dat", [f"{f} {m}" for f, m in zip(freq, one_pole(freq, pole))])


def printed(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} =")]


def test_bw_bench_known_answer(tmp_path, capsys):
    write_bw(tmp_path, {(0, 0): 4e3, (0, 8): 5e3, (1, 8): 700e3})
    measure.bw(str(tmp_path))
    out = capsys.readouterr().out
    assert printed(out, "low_khz") == pytest.approx([5.0], rel=0.01)
    assert printed(out, "high_khz") == pytest.approx([700.0], rel=0.01)
    assert len(printed(out, "low_codes_khz")) == len(measure.BW_CODES)
    assert min(printed(out, "low_codes_khz")) == pytest.approx(2.0, rel=0.01)
    assert max(printed(out, "low_codes_khz")) == pytest.approx(5.0, rel=0.01)
    assert min(printed(out, "high_codes_khz")) == pytest.approx(600.0, rel=0.01)


@pytest.mark.parametrize("first, second", [(3e3, 4e3), (4e3, 3e3)])
def test_bw_bench_prints_each_code_in_either_order(tmp_path, capsys, first, second):
    write_bw(tmp_path, {(0, 0): first, (0, 15): second})
    measure.bw(str(tmp_path))
    codes = printed(capsys.readouterr().out, "low_codes_khz")
    assert codes[0] == pytest.approx(first / 1e3, rel=0.01)
    assert codes[-1] == pytest.approx(second / 1e3, rel=0.01)


@pytest.mark.parametrize("ppm", [(1500.0, 0.0), (0.0, -1500.0)])
def test_bw_bench_untrimmed_pin_fails(tmp_path, ppm):
    write_bw(tmp_path, pin_ppm=ppm)
    with pytest.raises(MeasureError, match="pin current"):
        measure.bw(str(tmp_path))


def test_bw_bench_missing_code_fails(tmp_path):
    write_bw(tmp_path, skip=(0, 1))
    with pytest.raises(MeasureError, match="missing"):
        measure.bw(str(tmp_path))


def test_bw_bench_garbled_pin_fails(tmp_path):
    write_bw(tmp_path)
    write(tmp_path / "bw_pin_1.dat", ["3.3 nan"])
    with pytest.raises(MeasureError, match="not finite"):
        measure.bw(str(tmp_path))


# phase margin

def loop_response(freq, unity, pole):
    return [unity / complex(0, f) / complex(1, f / pole) for f in freq]


def test_phase_margin_of_integrator_is_90():
    freq = log_grid(1, 1e9)
    loop = [1e4 / complex(0, f) for f in freq]
    margin = measure.phase_margin_deg(freq, [v.real for v in loop], [v.imag for v in loop])
    assert margin == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("pole", [1e4, 3e4])
def test_phase_margin_of_two_poles(pole):
    unity = 1e4
    crossing = pole * math.sqrt((math.sqrt(1 + 4 * (unity / pole) ** 2) - 1) / 2)
    expected = 90 - math.degrees(math.atan(crossing / pole))
    freq = log_grid(1, 1e9)
    loop = loop_response(freq, unity, pole)
    margin = measure.phase_margin_deg(freq, [v.real for v in loop], [v.imag for v in loop])
    assert margin == pytest.approx(expected, abs=0.3)


def test_phase_margin_of_positive_feedback_fails():
    freq = log_grid(1, 1e9)
    loop = [-1e4 / complex(0.1, f) for f in freq]
    margin = measure.phase_margin_deg(freq, [v.real for v in loop], [v.imag for v in loop])
    assert margin < 0 or margin > 180


def test_phase_margin_without_gain_fails():
    freq = log_grid(1, 1e6)
    loop = [cmath.rect(0.5, 0) for _ in freq]
    with pytest.raises(MeasureError, match="lowest frequency"):
        measure.phase_margin_deg(freq, [v.real for v in loop], [v.imag for v in loop])


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_exponential(sign):
    tau = 10e-6
    time = [k * 0.01e-6 for k in range(40001)]
    value = [1 + sign * math.exp(-t / tau) for t in time]
    assert measure.settle_time(time, value, 0, 0.02) == pytest.approx(tau * math.log(50), rel=0.01)


def test_settle_time_counts_from_start():
    time = [k * 1e-6 for k in range(1001)]
    value = [0.0 if t < 99.5e-6 else 1.0 for t in time]
    assert measure.settle_time(time, value, 50e-6, 0.02) == pytest.approx(49e-6)


# range agreement

@pytest.mark.parametrize("low, high", [([1.0, 2.0, 3.0], [1.0, 2.2, 3.0]), ([1.0, 2.2, 3.0], [1.0, 2.0, 3.0])])
def test_range_ratio_takes_the_worst_code_either_way(low, high):
    assert measure.range_ratio_max(low, high) == pytest.approx(1.1)


def test_range_ratio_of_unequal_tables_fails():
    with pytest.raises(MeasureError, match="code counts"):
        measure.range_ratio_max([1.0, 2.0], [1.0])


# function sequence

def function_rows(gains, copy=None):
    """A 1 us grid over the whole sequence: 100 nA in, the step gains inside
    their windows and 2 elsewhere, and the load copy given by copy(t)."""
    rows = []
    for k in range(measure.FUNCTION_STEPS[-1][2] + 1):
        gain = 2.0
        for step, value in zip(measure.FUNCTION_STEPS, gains):
            if step[1] <= k <= step[2]:
                gain = value
        current = copy(k) if copy else 2e-8
        rows.append(f"{k * 1e-6:.9g} 1e-7 {gain * 1e-7:.9g} {current:.9g}")
    return rows


IN_WINDOW = [2.0, 2.0, 2.0, 2.0, 3.0, 1.0, 2.0, 2.0, 2.0, 2.0]


def test_function_in_windows_has_no_error(tmp_path, capsys):
    write(tmp_path / "function.dat", function_rows(IN_WINDOW))
    measure.function(str(tmp_path))
    out = capsys.readouterr().out
    assert "errors = 0\n" in out
    assert out.count("range_dip = 1\n") == 2


def test_function_counts_gains_outside_windows(tmp_path, capsys):
    gains = [2.0, 2.0, 2.0, 2.0, 3.0, 1.3, 2.0, 2.0, 2.0, 2.5]
    write(tmp_path / "function.dat", function_rows(gains))
    measure.function(str(tmp_path))
    out = capsys.readouterr().out
    assert "gain_mid = 2\n" in out
    assert "errors = 2\n" in out


def test_function_counts_unsettled_step(tmp_path, capsys):
    rows = function_rows(IN_WINDOW)
    start, end = measure.FUNCTION_STEPS[3][1:3]
    rows[(start + end) // 2] = f"{(start + end) // 2 * 1e-6:.9g} 1e-7 2.1e-7 2e-8"
    write(tmp_path / "function.dat", rows)
    measure.function(str(tmp_path))
    assert "errors = 1\n" in capsys.readouterr().out


def test_function_without_samples_fails(tmp_path):
    start, end = measure.FUNCTION_STEPS[-1][1:3]
    write(tmp_path / "function.dat", function_rows(IN_WINDOW)[:start])
    with pytest.raises(MeasureError, match="samples"):
        measure.function(str(tmp_path))


def test_function_needs_the_load_copy(tmp_path):
    rows = [" ".join(line.split()[:3]) for line in function_rows(IN_WINDOW)]
    write(tmp_path / "function.dat", rows)
    with pytest.raises(MeasureError, match="columns"):
        measure.function(str(tmp_path))


# range changes

def change_rows(change, points):
    """Rows of time (s) and copy current, 1 before the change, then points
    given as (us after the change, current), held until the next point."""
    rows = [(t * 1e-6, 1.0) for t in range(change - 10, change)]
    times = [t for t, _ in points]
    for k in range(0, 101):
        value = [v for t, v in points if t <= k][-1] if k >= times[0] else 1.0
        rows.append(((change + k) * 1e-6, value))
    return rows


def test_range_change_known_answer():
    rows = change_rows(450, [(0, 1.0), (1, 0.4), (10, 0.97), (20, 1.01), (60, 1.0)])
    dip, error = measure.range_change(rows, 450, 550)
    assert dip == pytest.approx(0.4)
    assert error == pytest.approx(0.01)


def test_range_change_scales_with_the_settled_value():
    rows = [(t, 2 * value) for t, value in change_rows(450, [(0, 1.0), (1, 0.4), (20, 1.01), (60, 1.0)])]
    assert measure.range_change(rows, 450, 550) == pytest.approx((0.4, 0.01))


@pytest.mark.parametrize("first, second", [(0.6, 0.4), (0.4, 0.6)])
def test_range_change_picks_the_deepest_dip(first, second):
    rows = change_rows(1050, [(0, 1.0), (1, first), (3, 1.0), (5, second), (7, 1.0)])
    assert measure.range_change(rows, 1050, 1150)[0] == pytest.approx(0.4)


@pytest.mark.parametrize("early, late", [(1.03, 0.99), (0.99, 1.03)])
def test_range_change_picks_the_largest_late_error(early, late):
    rows = change_rows(1050, [(0, 1.0), (25, early), (30, 1.0), (40, late), (45, 1.0)])
    assert measure.range_change(rows, 1050, 1150)[1] == pytest.approx(0.03)


@pytest.mark.parametrize("at, counted", [(19, False), (21, True)])
def test_range_change_error_counts_from_20_us(at, counted):
    rows = change_rows(450, [(0, 1.0), (at, 1.05), (at + 1, 1.0)])
    error = measure.range_change(rows, 450, 550)[1]
    assert error == pytest.approx(0.05 if counted else 0.0)


def test_range_change_sees_a_reversed_output():
    rows = change_rows(450, [(0, 1.0), (1, -0.2), (2, 1.0)])
    assert measure.range_change(rows, 450, 550)[0] == pytest.approx(-0.2)


def test_range_change_after_the_window_is_ignored():
    rows = change_rows(450, [(0, 1.0), (80, 0.1)])
    assert measure.range_change(rows, 450, 520) == pytest.approx((1.0, 0.0))


def test_range_change_without_late_samples_fails():
    rows = change_rows(450, [(0, 1.0)])
    with pytest.raises(MeasureError, match="too few"):
        measure.range_change(rows[:25], 450, 550)


def test_range_change_with_dead_output_fails():
    rows = change_rows(450, [(0, 1.0), (5, 0.0)])
    with pytest.raises(MeasureError, match="not positive"):
        measure.range_change(rows, 450, 550)


@pytest.mark.parametrize("dip, late, count", [(0.45, 1.0, 1), (0.8, 1.03, 1), (0.3, 1.05, 2)])
def test_function_counts_range_faults(tmp_path, capsys, dip, late, count):
    change = measure.RANGE_CHANGES[1][1]

    def copy(k):
        if change <= k < change + 2:
            return 2e-8 * dip
        if change + 30 <= k < change + 35:
            return 2e-8 * late
        return 2e-8

    write(tmp_path / "function.dat", function_rows(IN_WINDOW, copy))
    measure.function(str(tmp_path))
    out = capsys.readouterr().out
    assert f"errors = {count}\n" in out
    assert f"range_dip = {dip:.6g}\n" in out
    assert f"range_error_pct = {abs(late - 1) * 100:.6g}\n" in out


# range bench

def bench_rows(peak=1.0, dip=1.0, late=1.0, supply_back=20, settled=True, drift=0.0):
    """Rows of a range bench case every microsecond to 250 us: time, input,
    output, next-stage current and VDD current. The next stage carries 2 uA,
    peaks 1 us after RANGE rises, dips 1 us after it falls, and is late by the
    factor late 25 us after it falls. The supply sits at 3.6 uA above three
    times the input, 30 uA more in the high range, and supply_back us after
    RANGE falls it is back."""
    rows = []
    for k in range(251):
        next_stage = 2e-6
        if k == 21:
            next_stage *= peak
        if k == 101:
            next_stage *= dip
        if k == 125:
            next_stage *= late
        if not settled and k == 15:
            next_stage *= 1.1
        if k >= 240:
            next_stage *= 1 + drift * (k - 239)
        extra = 30e-6 if 20 <= k < 100 + supply_back else 0.0
        rows.append(f"{k * 1e-6:.6e} 1e-06 {next_stage:.6e} {next_stage:.6e} {3.6e-6 + 3e-6 + extra:.6e}")
    return rows


def write_bench(folder, cases=None, log=("Initial Transient Solution",)):
    write(folder / "run.log", list(log))
    for code in measure.RANGE_CODES:
        for label, _ in measure.RANGE_CURRENTS:
            kind = (cases or {}).get((code, label), {})
            current = {"0.5u": 0.5e-6, "1u": 1e-6, "2u": 2e-6}[label]
            lines = [line.replace(" 1e-06 ", f" {current:.6e} ", 1) for line in bench_rows(**kind)]
            write(folder / f"range_{code}_{label}.dat", lines)


def test_change_figures_known_answer():
    time = [k * 1e-6 for k in range(101)]
    value = [1.0] * 101
    value[21], value[22], value[45] = 1.4, 0.7, 1.03
    peak, dip, error = measure.change_figures(time, value, 20, 100)
    assert (peak, dip, error) == pytest.approx((1.4, 0.7, 0.03))


@pytest.mark.parametrize("first, second", [(1.3, 1.6), (1.6, 1.3)])
def test_change_figures_pick_the_highest_peak(first, second):
    time = [k * 1e-6 for k in range(101)]
    value = [1.0] * 101
    value[21], value[30] = first, second
    assert measure.change_figures(time, value, 20, 100)[0] == pytest.approx(1.6)


def test_change_figures_without_late_samples_fail():
    time = [k * 1e-6 for k in range(30)]
    with pytest.raises(MeasureError, match="too few"):
        measure.change_figures(time, [1.0] * 30, 20, 100)


@pytest.mark.parametrize("back, expected", [(0, 0.0), (40, 40.0), (70, 70.0)])
def test_supply_return_known_answer(back, expected):
    time = [k * 1e-6 for k in range(251)]
    supply = [4e-6 + (30e-6 if 20 <= k < 100 + back else 0.0) for k in range(251)]
    assert measure.supply_return_us(time, supply, 20, 100) == pytest.approx(expected, abs=1.01)


def test_supply_return_still_high_at_the_end_is_none():
    time = [k * 1e-6 for k in range(251)]
    supply = [4e-6 if k < 20 else 5e-6 for k in range(251)]
    assert measure.supply_return_us(time, supply, 20, 100) is None


def test_range_bench_clean_cases(tmp_path, capsys):
    write_bench(tmp_path)
    measure.range_bench(str(tmp_path))
    out = capsys.readouterr().out
    assert "errors = 0\n" in out
    assert "peak_max = 1\n" in out
    assert "supply_return_max_us = 20\n" in out


@pytest.mark.parametrize("where", [((0, "0.5u"), (15, "2u")), ((15, "2u"), (0, "0.5u"))])
def test_range_bench_counts_and_picks_the_worst(tmp_path, capsys, where):
    write_bench(tmp_path, {where[0]: {"peak": 2.5, "dip": 0.4, "supply_back": 60},
                           where[1]: {"peak": 1.2, "late": 1.05, "supply_back": 30}})
    measure.range_bench(str(tmp_path))
    out = capsys.readouterr().out
    assert "peak_max = 2.5\n" in out
    assert "errors = 2\n" in out
    assert "supply_return_max_us = 60\n" in out


def test_range_bench_supply_not_back_fails(tmp_path, capsys):
    write_bench(tmp_path, {(8, "1u"): {"supply_back": 200}})
    with pytest.raises(MeasureError, match="supply not back"):
        measure.range_bench(str(tmp_path))
    assert "errors = 0\n" in capsys.readouterr().out


def test_range_bench_unsettled_start_fails(tmp_path):
    write_bench(tmp_path, {(8, "1u"): {"settled": False}})
    with pytest.raises(MeasureError, match="not settled"):
        measure.range_bench(str(tmp_path))


@pytest.mark.parametrize("spread, expected", [([1.0, 1.0, 1.0], 0.0), ([1.0, 1.02, 1.0], 0.02), ([1.02, 0.99, 1.0], 0.03)])
def test_window_spread_known_answer(spread, expected):
    time = [k * 1e-6 for k in range(101)]
    value = [1.0] * 98 + spread
    assert measure.window_spread(time, value, 100) == pytest.approx(expected)


def test_window_spread_without_samples_fails():
    time = [k * 1e-6 for k in range(50)]
    with pytest.raises(MeasureError, match="too few"):
        measure.window_spread(time, [1.0] * 50, 100)


def test_range_bench_unsteady_window_fails(tmp_path, capsys):
    write_bench(tmp_path, {(15, "0.5u"): {"drift": 0.001}})
    with pytest.raises(MeasureError, match="not steady"):
        measure.range_bench(str(tmp_path))
    assert "code 15, 0.5uA, high to low: moves" in capsys.readouterr().out


def test_range_bench_missing_case_fails(tmp_path):
    write_bench(tmp_path)
    (tmp_path / "range_15_1u.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        measure.range_bench(str(tmp_path))


def test_range_bench_garbled_case_fails(tmp_path):
    write_bench(tmp_path)
    write(tmp_path / "range_0_2u.dat", ["0 1e-06 2e-06 2e-06"])
    with pytest.raises(MeasureError, match="columns"):
        measure.range_bench(str(tmp_path))


def test_range_bench_wrong_input_fails(tmp_path):
    write_bench(tmp_path)
    lines = bench_rows()
    write(tmp_path / "range_8_2u.dat", lines)
    with pytest.raises(MeasureError, match="pin current"):
        measure.range_bench(str(tmp_path))


# start-up

def startup_rows(supply_at, out_at, overshoot=1.0, dip=None):
    # VDD steps to 3.3 V at supply_at (us), with an optional dip (start, end)
    # to 1 V; VDDD is 1.2 V from 0; IOUT steps to overshoot x 200 nA at
    # out_at and to 200 nA 10 us later
    rows = []
    for k in range(2001):
        t = k * 1e-6
        vdd = 3.3 if t >= supply_at * 1e-6 else 0.0
        if dip and dip[0] * 1e-6 <= t < dip[1] * 1e-6:
            vdd = 1.0
        out = 0.0
        if t >= out_at * 1e-6:
            out = 2e-7 * (overshoot if t < (out_at + 10) * 1e-6 else 1.0)
        rows.append(f"{t:.9g} 1e-7 {out:.9g} {vdd:.9g} 1.2")
    return rows


def write_startup(folder, **case):
    for name in measure.STARTUP_CASES:
        write(folder / f"startup_{name}.dat", startup_rows(**case))


def test_startup_settle_gain_and_peak(tmp_path, capsys):
    write_startup(tmp_path, supply_at=100, out_at=130, overshoot=1.5)
    measure.startup(str(tmp_path))
    out = capsys.readouterr().out
    cases = len(measure.STARTUP_CASES)
    # ready at 99.9 us (90 % of the 1 us step), last off-target sample at 139 us
    assert out.count("settle_us = 39.1\n") == cases
    assert out.count("gain_end = 2\n") == cases
    assert out.count("peak_ratio = 1.5\n") == cases


def test_startup_counts_from_the_last_supply_rise(tmp_path, capsys):
    # a dip to 1 V from 500 to 600 us moves the count to the return at
    # 599 + 1.97 / 2.3 us, and the last off-target sample is at 649 us
    write_startup(tmp_path, supply_at=100, out_at=650, dip=(500, 600))
    measure.startup(str(tmp_path))
    ready = 599 + 1.97 / 2.3
    assert f"settle_us = {649 - ready:.6g}\n" in capsys.readouterr().out


def test_startup_ignores_peaks_before_the_supply(tmp_path, capsys):
    write_startup(tmp_path, supply_at=300, out_at=100, overshoot=3.0)
    measure.startup(str(tmp_path))
    out = capsys.readouterr().out
    assert "peak_ratio = 1\n" in out
    assert "settle_us = 0\n" in out


def test_startup_without_supply_fails(tmp_path):
    rows = [f"{k * 1e-6:.9g} 1e-7 2e-7 0 1.2" for k in range(100)]
    for name in measure.STARTUP_CASES:
        write(tmp_path / f"startup_{name}.dat", rows)
    with pytest.raises(MeasureError, match="supply ends"):
        measure.startup(str(tmp_path))


def test_startup_missing_case_fails(tmp_path):
    write_startup(tmp_path, supply_at=100, out_at=130)
    os.remove(tmp_path / f"startup_{measure.STARTUP_CASES[-1]}.dat")
    with pytest.raises(MeasureError, match="missing"):
        measure.startup(str(tmp_path))


def test_idd_fails_on_transient_fallback(tmp_path, capsys):
    write(tmp_path / "run.log", ["Note: Starting source stepping", "Note: Transient op started"])
    with pytest.raises(MeasureError, match="transient"):
        measure.idd(str(tmp_path))
    write(tmp_path / "run.log", ["Note: Dynamic gmin stepping completed"])
    measure.idd(str(tmp_path))
    assert "converged" in capsys.readouterr().out


# command line

def test_unknown_command_is_refused():
    assert measure.main(["measure.py", "nothing"]) == 2


def test_missing_data_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "bw"]) == 1


# retention bench

def write_retention(folder, state, gain, supply_after, supply_before=3e-6):
    # 0.5 us steps to 1620 us; columns: time, input, next stage, -VDD current
    lines = []
    for k in range(3241):
        time = k * 0.5e-6
        supply = supply_before if time < 605e-6 else supply_after
        lines.append(f"{time:.6e} 1e-05 {gain * 1e-5:.6e} {-(supply + 1e-5):.6e}")
    write(folder / f"retention_{state}.dat", lines)


def test_retention_reads_shift_and_leakage(tmp_path, capsys):
    write_retention(tmp_path, "0", 3.6, 3.03e-6, 3e-6)
    write_retention(tmp_path, "1", 0.0, 2e-9, 2e-9)
    measure.retention(str(tmp_path))
    out = capsys.readouterr().out
    assert "shift_pct = 1" in out
    assert "pd_idd_na = 2" in out


def test_retention_missing_case_fails(tmp_path):
    write_retention(tmp_path, "0", 3.6, 3e-6)
    with pytest.raises(MeasureError, match="missing"):
        measure.retention(str(tmp_path))
