#!/usr/bin/env python3
"""Kit deck on the wide TopMetal2 cases."""

import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "kit_wide_metal.json")
WORK = os.path.join(ROOT, "build", "kit_wide_metal")
RULE = "TM2.bR"


def write_case(name, shapes, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x0, y0, x1, y1 in shapes:
        number, datatype = (int(part) for part in layer.split("/"))
        box = db.DBox(x0, y0, x1, y1)
        cell.shapes(layout.layer(number, datatype)).insert(box)
    layout.write(path)


def count_markers(report, rule):
    if not os.path.isfile(report):
        raise RuntimeError(f"{report}: missing")
    tree = ElementTree.parse(report)
    items = tree.getroot().find("items")
    if items is None:
        raise RuntimeError(f"{report}: no items section")
    count = 0
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip().strip("'")
        if category == rule:
            count += 1
    return count


def run_case(name, case, deck):
    folder = os.path.join(WORK, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    gds = os.path.join(folder, f"{name}.gds")
    write_case(name, case["shapes"], gds)

    # run the kit's deck, topmetal2 table only, recommended rules on by default
    command = [sys.executable, deck, f"--path={gds}", "--table=topmetal2", f"--run_dir={folder}", f"--topcell={name}"]
    print(f"running the kit deck on {name}", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run_drc.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    # the deck exits 1 when it finds violations, so the report decides
    if result.returncode not in (0, 1) or "completed" not in result.stdout + result.stderr:
        raise RuntimeError(f"{name}: run_drc.py exited {result.returncode} without completing")
    reports = [f for f in os.listdir(folder) if f.endswith(".lyrdb")]
    if len(reports) != 1:
        raise RuntimeError(f"{name}: {len(reports)} reports in {folder}")
    return count_markers(os.path.join(folder, reports[0]), RULE)


def main():
    deck = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    if not os.path.isfile(deck):
        print(f"missing kit deck: {deck}", file=sys.stderr)
        return 1
    with open(CASES) as handle:
        cases = {name: case for name, case in json.load(handle).items() if not name.startswith("_")}
    if not cases:
        print(f"{CASES}: no cases", file=sys.stderr)
        return 1
    differ = 0
    for name, case in cases.items():
        try:
            markers = run_case(name, case, deck)
        except RuntimeError as error:
            print(f"kit_wide_metal: {error}", file=sys.stderr)
            return 1
        flagged = markers > 0
        verdict = "as recorded" if flagged == case["flagged"] else "differs from the record"
        print(f"{name}: {RULE} {'flagged' if flagged else 'not flagged'} ({markers} markers), {verdict}", flush=True)
        differ += flagged != case["flagged"]
    print(f"{len(cases)} cases, {differ} differ from the record")
    return 1 if differ else 0


if __name__ == "__main__":
    sys.exit(main())
