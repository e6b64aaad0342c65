"""Tests of the layout rule script."""

import json
import os
import re
import subprocess
import sys

import klayout.db as klayout_db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "scripts", "layout_rules.py")
with open(os.path.join(HERE, "cases", "layout_rules.json")) as stream:
    CASES = json.load(stream)
CASE_NAMES = sorted(name for name in CASES if not name.startswith("_"))

FIGURE = {
    "LU.b": r"largest distance of N\+ from a tie ([0-9.]+) um",
    "wide-metal": r"smallest space beside a wide line ([0-9.]+) um",
}


def draw(path, case, reverse=False):
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")

    def insert(cell, shapes):
        for layer_name, *box in (reversed(shapes) if reverse else shapes):
            layer, datatype = (int(part) for part in layer_name.split("/"))
            cell.shapes(layout.layer(layer, datatype)).insert(klayout_db.DBox(*box))

    insert(top, case["shapes"])
    if "child" in case:
        child = layout.create_cell("child")
        insert(child, case["child"]["shapes"])
        top.insert(klayout_db.DCellInstArray(child.cell_index(), klayout_db.DTrans(klayout_db.DVector(*case["child"]["at"]))))
    layout.write(str(path))
    return str(path)


def run(*arguments):
    result = subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def rule_line(output, rule):
    lines = [line for line in output.splitlines()
             if re.match(rf"{re.escape(rule)}: \d+ violations?, ", line)]
    assert len(lines) == 1, output
    return lines[0]


# known answers

@pytest.mark.parametrize("name", CASE_NAMES)
def test_case_known_answer(tmp_path, name):
    case = CASES[name]
    result = run(draw(tmp_path / f"{name}.gds", case), "top", "--rule", case["rule"])
    line = rule_line(result.stdout, case["rule"])
    print(f"{name}: exit {result.returncode}, {line}")

    assert result.returncode == case["exit"]
    assert int(line.split(": ")[1].split()[0]) == case["violations"]
    figure = re.search(FIGURE[case["rule"]], line)
    if case["figure"] is None:
        assert figure is None, line
    else:
        assert float(figure.group(1)) == pytest.approx(case["figure"], abs=0.006)
    assert result.stdout.splitlines()[-1].startswith("PASS" if case["exit"] == 0 else "FAIL")


@pytest.mark.parametrize("name", [name for name in CASE_NAMES if CASES[name].get("order")])
def test_case_same_in_either_order(tmp_path, name):
    case = CASES[name]
    forward = run(draw(tmp_path / "forward.gds", case), "top", "--rule", case["rule"])
    backward = run(draw(tmp_path / "backward.gds", case, reverse=True), "top", "--rule", case["rule"])
    print(f"{name}: exit {forward.returncode} and {backward.returncode}")

    assert forward.returncode == backward.returncode == case["exit"]
    assert rule_line(forward.stdout, case["rule"]) == rule_line(backward.stdout, case["rule"])


def test_both_rules_together(tmp_path):
    case = {"shapes": CASES["lu_b_tie_at_19um"]["shapes"] + CASES["m2_space_0p25"]["shapes"]}
    result = run(draw(tmp_path / "both.gds", case), "top")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("PASS: LU.b and wide-metal hold")


# inputs that cannot be checked

def test_missing_gds_fails(tmp_path):
    result = run(str(tmp_path / "none.gds"), "top")
    assert result.returncode == 2
    assert "cannot run" in result.stdout.splitlines()[-1]


@pytest.mark.parametrize("content", [b"not a layout\n", b"", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01\x02"])
def test_garbled_gds_fails(tmp_path, content):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    result = run(str(path), "top")
    assert result.returncode == 2


def test_truncated_gds_fails(tmp_path):
    path = draw(tmp_path / "whole.gds", CASES["m2_space_0p23"])
    data = open(path, "rb").read()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(data[:len(data) // 2])
    assert run(str(cut), "top").returncode == 2


def test_missing_top_cell_fails(tmp_path):
    result = run(draw(tmp_path / "a.gds", CASES["m2_space_0p25"]), "churm_core")
    assert result.returncode == 2


@pytest.mark.parametrize("name, rule", [("m2_space_0p25", "LU.b"), ("lu_b_tie_at_19um", "wide-metal")])
def test_missing_layer_fails(tmp_path, name, rule):
    result = run(draw(tmp_path / "a.gds", CASES[name]), "top", "--rule", rule)
    assert result.returncode == 2
    assert f"{rule}: cannot run" in result.stdout


def test_unknown_argument_fails(tmp_path):
    path = draw(tmp_path / "a.gds", CASES["m2_space_0p25"])
    assert run(path, "top", "--rule", "M9.z").returncode == 2
    assert run(path).returncode == 2


# rule values against the PDK

def test_rule_values_match_pdk():
    sys.path.insert(0, os.path.dirname(SCRIPT))
    import layout_rules

    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                        "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    with open(path) as stream:
        values = json.load(stream)["drc_rules"]
    assert layout_rules.LU_B_DISTANCE == values["LU_b"]
    for rule, _, width, run_length, space in layout_rules.WIDE_RULES:
        family, letter = rule.split(".")
        key = f"{family if family in ('M1', 'TM2') else 'Mn'}_{letter}"
        print(f"{rule}: {key} = {values[key]}, width {values[key + '_w']}, run {values[key + '_cr']}")
        assert (space, width, run_length) == (values[key], values[key + "_w"], values[key + "_cr"])
