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


def test_tap_is_code_over_sixteen_in_weak_inversion():
    for code in range(1, 16):
        first, second = model_fit.dac_currents(code, 10e-9, [1, 1, 2, 4, 8])
        assert model_fit.tap(first, second, 1e3, 1.0, 1.0) == pytest.approx(code / 16, abs=1e-6)


def test_tap_falls_toward_the_middle_in_strong_inversion():
    first, second = model_fit.dac_currents(15, 10e-6, [1, 1, 2, 4, 8])
    assert 0.5 < model_fit.tap(first, second, 1e-7, 1.0, 1.0) < 15 / 16 - 0.1


def test_var_fit_recovers_power_and_balance():
    rows = []
    for code in range(16):
        first, second = model_fit.dac_currents(code, 13e-9, [1, 1, 2, 4, 8])
        rows.append((first, second, model_fit.tap(first, second, 3e-6, 1.1, 0.99)))
    specific, power, balance, rms = model_fit.fit_var(rows, 3e-6)
    assert power == pytest.approx(1.1, rel=1e-4)
    assert balance == pytest.approx(0.99, rel=1e-4)
    assert rms < 1e-6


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
