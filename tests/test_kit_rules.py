"""The kit rules that the sign-off deck does not run (layout/kit_rules.py), on every drawn leaf.

Each leaf is drawn afresh by its script with the EDA Python ($PYTHON_EXE, which has klayout.db).
licon.9 must hold on every leaf. Any other break must stand as a row of layout/known_issues, and a
row must still break; the small layouts at the end show that each rule flags the case it is for and
passes the legal one beside it.
"""
import os
import subprocess
import textwrap
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")
LEAVES = ["agoram_column", "agoram_row_decoder", "agoram_control", "agoram_io", "agoram_power"]
RULES = ["licon.15", "licon.9", "nsd.5a", "psd.5a"]


def run_rules(*gds):
    done = subprocess.run([PYTHON_EXE, ROOT / "layout" / "kit_rules.py", *map(str, gds)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for text in done.stdout.splitlines():
        key, count = text.split()[:2]
        found[key] = (int(count), text)
    return found


def known_issues():
    rows = {}
    for text in (ROOT / "layout" / "known_issues").read_text().splitlines():
        if not text.strip() or text.startswith("#"):
            continue
        key, reason = text.split(maxsplit=1)
        assert key not in rows, f"{key} listed twice"
        rows[key] = reason
    return rows


def key(cell, rule):
    """The known issue's name: the leaf's configuration, the drc check, the cell and the rule."""
    return f"{cell.removeprefix('agoram_')}:drc:{cell}/{rule}"


@pytest.fixture(scope="module")
def leaves(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    for cell in LEAVES:
        subprocess.run([PYTHON_EXE, ROOT / "layout" / f"{cell}.py", folder / f"{cell}.gds"], check=True)
    return run_rules(*(folder / f"{cell}.gds" for cell in LEAVES))


def test_every_rule_ran_on_every_leaf(leaves):
    assert sorted(leaves) == sorted(f"{cell}/{rule}" for cell in LEAVES for rule in RULES)


def test_every_break_is_a_known_issue(leaves):
    listed = known_issues()
    unlisted = [text for name, (count, text) in leaves.items() if count and key(*name.split("/")) not in listed]
    assert not unlisted, "\n".join(unlisted)


def test_every_known_issue_still_breaks(leaves):
    # a row under which nothing breaks any more is removed
    stale = [name for name in known_issues() if leaves.get(name.split(":drc:")[1], (0, ""))[0] == 0]
    assert not stale, stale


@pytest.mark.parametrize("cell", LEAVES)
def test_no_poly_contact_near_psdm(leaves, cell):
    # licon.9 holds on every leaf, whatever layout/known_issues lists
    count, text = leaves[f"{cell}/licon.9"]
    assert count == 0, text


def test_known_issues_name_a_configuration():
    for name in known_issues():
        config = name.split(":")[0]
        assert (ROOT / "signoff" / f"{config}.toml").is_file(), name


# Small layouts, one rule each, in um: a case that breaks it and the legal one beside it
CASES = {
    "tap_flush": ("psd.5a", 1, """
        box("tap", 0, 0, 2, 0.41); box("psdm", -0.125, -0.125, 2, 0.535)
        box("licon", 0.3, 0.12, 0.47, 0.29)"""),
    "tap_inside": ("psd.5a", 0, """
        box("tap", 0.125, 0, 1.875, 0.41); box("psdm", 0, -0.125, 2, 0.535)
        box("licon", 0.3, 0.12, 0.47, 0.29)"""),
    "butting_tap": ("nsd.5a", 0, """
        box("diff", 0, 0, 1, 1); box("nsdm", -0.125, -0.125, 1, 1.125)
        box("tap", 1, 0, 1.41, 1); box("psdm", 1, -0.125, 1.535, 1.125)
        box("licon", 1.12, 0.4, 1.29, 0.57)"""),
    "diff_short": ("nsd.5a", 1, """
        box("diff", 0, 0, 1, 1); box("nsdm", -0.125, -0.125, 1.1, 1.125)
        box("licon", 0.4, 0.4, 0.57, 0.57)"""),
    "npc_short": ("licon.15", 1, """
        box("diff", 0, 0, 1, 1); box("licon", 0.4, 0.4, 0.57, 0.57)
        box("poly", 2, 0, 2.27, 0.33); box("licon", 2.05, 0.08, 2.22, 0.25)
        box("npc", 1.95, -0.02, 2.32, 0.31)"""),
    "npc_enough": ("licon.15", 0, """
        box("diff", 0, 0, 1, 1); box("licon", 0.4, 0.4, 0.57, 0.57)
        box("poly", 2, 0, 2.27, 0.33); box("licon", 2.05, 0.08, 2.22, 0.25)
        box("npc", 1.95, -0.02, 2.32, 0.35)"""),
    "poly_contact_in_psdm": ("licon.9", 1, """
        box("diff", 0, 0, 1, 1); box("licon", 0.4, 0.4, 0.57, 0.57)
        box("poly", 2, 0, 2.27, 0.33); box("licon", 2.05, 0.08, 2.22, 0.25)
        box("psdm", 1.9, 0.2, 3, 1)"""),
    "poly_contact_clear": ("licon.9", 0, """
        box("diff", 0, 0, 1, 1); box("licon", 0.4, 0.4, 0.57, 0.57)
        box("poly", 2, 0, 2.27, 0.33); box("licon", 2.05, 0.08, 2.22, 0.25)
        box("psdm", 1.9, 0.36, 3, 1)"""),
}

# drawn through the layout scripts' own Sketch, on their layer map
DRAW = """\
import sys
sys.path.insert(0, {layout_dir!r})
import klayout.db as db
from drawing import Sketch
layout = db.Layout()
layout.dbu = 0.001
box = Sketch(layout, layout.create_cell("case")).box
{shapes}
layout.write(sys.argv[1])
"""


@pytest.mark.parametrize("case", sorted(CASES))
def test_rule_on_a_small_layout(tmp_path, case):
    rule, expected, shapes = CASES[case]
    script = tmp_path / "draw.py"
    script.write_text(DRAW.format(layout_dir=str(ROOT / "layout"), shapes=textwrap.dedent(shapes).strip()))
    subprocess.run([PYTHON_EXE, script, tmp_path / "case.gds"], check=True)
    count, text = run_rules(tmp_path / "case.gds")[f"case/{rule}"]
    assert count == expected, text
