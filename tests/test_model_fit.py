"""Tests of the model fit arithmetic."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))

import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

THERMAL = 0.025865
CASES = os.path.join(os.path.dirname(__file__), "cases")


def sweep(segment, step=0.0025, top=1.0):
    gates = [k * step for k in range(int(round(top / step)) + 1)]
    return gates, [model_fit.channel_current(v, segment, THERMAL) for v in gates]


# core segments

@pytest.mark.parametrize("segment", [
    (1e-5, 0.55, 0.30, 0.40, 0.0),
    (4e-4, 0.65, 0.25, 0.35, 0.7),
])
def test_segment_fit_recovers_a_known_channel(segment):
    gates, currents = sweep(segment)
    fitted, rms = model_fit.fit_segment(gates, currents, THERMAL, 1e-9, 2e-4)
    assert rms < 1e-3
    for gate in (0.3, 0.45, 0.6):
        want = model_fit.channel_current(gate, segment, THERMAL)
        got = model_fit.channel_current(gate, fitted, THERMAL)
        assert got == pytest.approx(want, rel=5e-3)


def test_segment_fit_tells_twice_the_width():
    single = (1e-5, 0.55, 0.30, 0.40, 0.0)
    double = (2e-5, 0.55, 0.30, 0.40, 0.0)
    fits = [model_fit.fit_segment(*sweep(s), THERMAL, 1e-9, 2e-4)[0] for s in (single, double)]
    ratio = (model_fit.channel_current(0.4, fits[1], THERMAL)
             / model_fit.channel_current(0.4, fits[0], THERMAL))
    assert ratio == pytest.approx(2.0, rel=1e-2)


def test_segment_fit_needs_points_in_its_window():
    gates, currents = sweep((1e-5, 0.55, 0.30, 0.40, 0.0), top=0.2)
    with pytest.raises(FitError, match="sweep points"):
        model_fit.fit_segment(gates, currents, THERMAL, 1e-7, 1e-4)


def test_floor_is_the_current_left_at_zero_gate_voltage():
    segment = (1e-5, 0.55, 0.30, 0.40, 0.0)
    gates, currents = sweep(segment)
    currents = [i + 5e-12 for i in currents]
    assert model_fit.fit_floor(gates, currents, segment, THERMAL) == pytest.approx(5e-12, rel=1e-6)
    with pytest.raises(FitError, match="VGS = 0"):
        model_fit.fit_floor(gates[1:], currents[1:], segment, THERMAL)


# duplicator

@pytest.mark.parametrize("ratio, offset", [(1.0, 2e-11), (0.8, -1e-11)])
def test_copy_fit_recovers_ratio_and_offset(ratio, offset):
    inputs = [10 ** (-9 + k / 5) for k in range(26)]
    outputs = [ratio * i + offset for i in inputs]
    got_ratio, got_offset = model_fit.fit_copy(inputs, outputs)
    assert got_ratio == pytest.approx(ratio, rel=1e-9)
    assert got_offset == pytest.approx(offset, rel=1e-6)


def test_copy_fit_rejects_too_few_points():
    with pytest.raises(FitError):
        model_fit.fit_copy([1e-6], [1e-6])


# DAC and potentiometer

def test_dac_fit_reads_the_table_case():
    rows = model_fit.read_columns(os.path.join(CASES, "model_dac_sweep.dat"), 3)
    unit, weights = model_fit.fit_dac([(int(r[0]), r[1], r[2]) for r in rows])
    assert unit == pytest.approx(10e-9, rel=1e-9)
    assert weights == pytest.approx([1, 1, 2, 4, 8], rel=1e-9)


def test_dac_fit_finds_a_short_group():
    # bit 3 with seven units: ICTRL1 and ICTRL2 both lose a unit where it points
    weights = [1, 1, 2, 4, 7]
    rows = [(code, *model_fit.dac_currents(code, 10e-9, weights)) for code in range(16)]
    unit, fitted = model_fit.fit_dac(rows)
    assert unit == pytest.approx(15 * 10e-9 / 16, rel=1e-9)
    assert fitted[4] / fitted[1] == pytest.approx(7.0, rel=1e-9)


def weak_taps(code, drop=0.05):
    first, second = model_fit.dac_currents(code, 10e-9, [1, 1, 2, 4, 8])
    return model_fit.potentiometer_tap(0.4, 0.4 + drop, first, second, THERMAL)


def test_tap_is_code_over_sixteen_with_a_small_drop():
    for code in range(1, 16):
        assert weak_taps(code, drop=1e-4) == pytest.approx(code / 16, abs=1e-4)


def test_tap_follows_the_tanh_law_in_weak_inversion():
    # c1 tanh(x1 / 2) = c2 tanh(x2 / 2) with x1 + x2 the drop over UT
    drop = 0.05 / THERMAL
    for code in (1, 4, 12, 15):
        a = weak_taps(code)
        first, second = model_fit.dac_currents(code, 10e-9, [1, 1, 2, 4, 8])
        assert first * math.tanh(a * drop / 2) == \
            pytest.approx(second * math.tanh((1 - a) * drop / 2), rel=1e-3)


def test_large_drop_pulls_the_tap_outward():
    assert weak_taps(15) > 15 / 16 + 0.005
    assert weak_taps(1) < 1 / 16 - 0.005
    assert weak_taps(8) == pytest.approx(0.5, abs=1e-9)


def test_tap_follows_the_root_of_the_drive_in_strong_inversion():
    # conductance grows as VP - V, the root of the drive
    first, second = model_fit.dac_currents(15, 100e-6, [1, 1, 2, 4, 8])
    strong = model_fit.potentiometer_tap(0.4, 0.4001, first / 1e-8, second / 1e-8, THERMAL)
    assert strong == pytest.approx(math.sqrt(15) / (1 + math.sqrt(15)), abs=2e-3)


def test_tap_ends_at_codes_without_drive():
    assert model_fit.potentiometer_tap(0.4, 0.45, 0.1, 0.0, THERMAL) == 0.0
    assert model_fit.potentiometer_tap(0.4, 0.45, 0.0, 0.1, THERMAL) == 1.0
    with pytest.raises(FitError, match="no voltage"):
        model_fit.potentiometer_tap(0.4, 0.4, 0.1, 0.1, THERMAL)


def test_var_current_reverses_with_the_drop():
    forward = model_fit.var_current(0.3, 0.40, 0.45, THERMAL)
    backward = model_fit.var_current(0.3, 0.45, 0.40, THERMAL)
    assert forward > 0
    assert backward == pytest.approx(-forward, rel=1e-9)


def test_var_fit_recovers_specific_current_power_and_balance():
    rows = []
    truth = {"low": (0.997, 10e-9, 0.4, 0.45), "high": (1.004, 100e-9, 0.5, 0.56)}
    for level, (balance, unit, gate1, gate2) in truth.items():
        for code in range(16):
            first, second = model_fit.dac_currents(code, unit, [1, 1, 2, 4, 8])
            controls = model_fit.var_controls(first, second, 2e-6, balance, 1.04)
            rows.append((level, gate1, gate2, first, second,
                         model_fit.potentiometer_tap(gate1, gate2, *controls, THERMAL)))
    specific, power, balances, rms = model_fit.fit_var(rows, THERMAL)
    assert specific == pytest.approx(2e-6, rel=1e-3)
    assert power == pytest.approx(1.04, rel=1e-4)
    assert balances["low"] == pytest.approx(0.997, rel=1e-5)
    assert balances["high"] == pytest.approx(1.004, rel=1e-5)
    assert rms < 1e-7


def test_var_fit_needs_enough_points():
    rows = [("low", 0.4, 0.45, 1e-7, 1e-7, 0.5)] * 3
    with pytest.raises(FitError, match="too few"):
        model_fit.fit_var(rows, THERMAL)


# follower and output cascode

def test_follower_fit_recovers_its_body_effect():
    gates = [0.1 + 0.01 * k for k in range(80)]
    drains = [g + 0.5 + 0.25 * g - 0.04 * g * g for g in gates]
    follower, rms = model_fit.fit_follower(gates, drains)
    assert follower == pytest.approx((0.5, 0.25, -0.04), abs=1e-9)
    assert rms < 1e-9
    assert model_fit.follower_voltage(0.5, follower) == pytest.approx(0.615, abs=1e-9)


def test_follower_fit_needs_points_in_its_span():
    with pytest.raises(FitError, match="follower points"):
        model_fit.fit_follower([0.0, 0.05, 0.9], [0.6, 0.65, 1.5])


def test_cascode_voltage_from_a_known_shift():
    currents = [10 ** (-8 + k / 10) for k in range(40)]
    shifted = [i * math.exp(-0.1 / 4.5) for i in currents]
    voltage, rms = model_fit.fit_cascode_voltage(currents, shifted, -0.1, 1e-8, 1e-5)
    assert voltage == pytest.approx(4.5, rel=1e-9)
    assert rms < 1e-12


def test_cascode_voltage_rejects_a_current_that_rises_as_the_gate_falls():
    currents = [10 ** (-8 + k / 10) for k in range(40)]
    with pytest.raises(FitError, match="does not follow"):
        model_fit.fit_cascode_voltage(currents, [1.01 * i for i in currents], -0.1, 1e-8, 1e-5)
    with pytest.raises(FitError, match="shifted-cascode points"):
        model_fit.fit_cascode_voltage(currents, currents, -0.1, 1e-3, 1e-2)


def test_windows_follow_the_ranges():
    assert model_fit.core_window("low", "M1") == pytest.approx((10e-9 / 1.5, 1e-6 * 1.5))
    assert model_fit.core_window("high", "M3") == pytest.approx((1e-6 / 1.5, 200e-6 * 1.5))


# reading sweeps

@pytest.mark.parametrize("lines, message", [
    (["1 2 3", "1 two 3"], "not a number"),
    (["1 2"], "columns"),
    (["# nothing"], "no data"),
    (["1 nan 3"], "not finite"),
])
def test_garbled_sweep_fails(tmp_path, lines, message):
    path = tmp_path / "sweep.dat"
    path.write_text("".join(line + "\n" for line in lines))
    with pytest.raises(FitError, match=message):
        model_fit.read_columns(str(path), 3)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(FitError, match="missing"):
        model_fit.read_columns(str(tmp_path / "none.dat"), 3)


def test_interpolated_gate_needs_the_current_in_the_sweep():
    gates, currents = sweep((1e-5, 0.55, 0.30, 0.40, 0.0))
    gate = model_fit.interpolate_gate(gates, currents, 1e-7)
    assert model_fit.channel_current(gate, (1e-5, 0.55, 0.30, 0.40, 0.0), THERMAL) == \
        pytest.approx(1e-7, rel=1e-3)
    with pytest.raises(FitError, match="never reaches"):
        model_fit.interpolate_gate(gates, currents, 1.0)
    assert math.isfinite(gate)
