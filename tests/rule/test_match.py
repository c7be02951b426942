"""Tests of the matching rule rules/match.py on hand-drawn layouts (tests/cases/rule_layouts.py)
and on the real cells. Run: $PYTHON_EXE -m pytest -q tests/rule"""
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_layouts as rl  # noqa: E402

RULE = ROOT / "rules" / "match.py"
ABBA = "D AA BB BB AA D"


def run(gds, *matches, v=False):
    cmd = [sys.executable, str(RULE)] + (["-v"] if v else []) + ["--gds", str(gds)] + [str(m) for m in matches]
    p = subprocess.run(cmd, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def check(tmp_path, match_over=None, **layout):
    return run(tmp_path / "gds", rl.case(tmp_path, match_over=match_over, **layout))


# --- clean pairs pass -------------------------------------------------------------------

def test_clean_nfet_pair_passes(tmp_path):
    rc, out = check(tmp_path)
    assert rc == 0, out
    assert "pair1: pair: ok (rows 1, dummies 1, ring ptap, centroid dA=(0.000,0.000) um)" in out


def test_clean_pfet_two_row_pair_passes(tmp_path):
    rc, out = check(tmp_path, rows=("D D AA BB D D", "D D BB AA D D"), device="pfet", ring="ntap",
                    match_over=dict(device="pfet", ring="ntap", rows=2, dummies=2,
                                    pattern=["AA BB", "BB AA"]))
    assert rc == 0, out


# --- ring -----------------------------------------------------------------------------

@pytest.mark.parametrize("gap", [rl.TAP_SP, 0.005])
def test_ring_with_a_gap_misses(tmp_path, gap):
    rc, out = check(tmp_path, gap=gap)
    assert rc == 1 and "pair1: pair: no closed ptap ring around group pair" in out, out


def test_ring_touching_the_diffusion_passes(tmp_path):
    # The ring's hole is exactly the box of the diffusion: still around it.
    rc, out = check(tmp_path, margin=0.0)
    assert rc == 0, out


def test_ring_one_step_over_the_diffusion_misses(tmp_path):
    rc, out = check(tmp_path, margin=-0.005)
    assert rc == 1 and "no closed ptap ring around group pair" in out, out


def test_ntap_ring_outside_nwell_misses(tmp_path):
    rc, out = check(tmp_path, device="pfet", ring="ntap", nwell=False,
                    match_over=dict(device="pfet", ring="ntap"))
    assert rc == 1 and "no closed ntap ring around group pair" in out, out


def test_wrong_ring_type_misses(tmp_path):
    rc, out = check(tmp_path, ring="ntap")
    assert rc == 1 and "no closed ptap ring around group pair" in out, out


def test_ring_none_asks_for_no_ring(tmp_path):
    rc, out = check(tmp_path, ring="none", match_over=dict(ring="none"))
    assert rc == 0, out


# --- dummies --------------------------------------------------------------------------

@pytest.mark.parametrize("rows, line", [
    ("AA BB BB AA D", "row 1: 0 dummy gates at the left end, 1 stated"),
    ("D AA BB BB AA", "row 1: 0 dummy gates at the right end, 1 stated"),
    ("D D AA BB BB AA D", "row 1: 2 dummy gates at the left end, 1 stated"),
    ("D AA BB BB AA D D", "row 1: 2 dummy gates at the right end, 1 stated"),
    ("D AA BB D BB AA D", "row 1: 1 dummy gate inside the row"),
])
def test_dummies_at_each_end(tmp_path, rows, line):
    rc, out = check(tmp_path, rows=(rows,))
    assert rc == 1 and f"pair1: pair: {line}" in out, out
    assert out.count("dummy gate") == 1, out    # the other end is not reported


# --- rows and pattern -----------------------------------------------------------------

@pytest.mark.parametrize("drawn, stated, line", [
    (("D AA BB D", "D BB AA D"), ["BB AA", "AA BB"], "row 1: pattern AA BB found, BB AA stated"),
    (("D BB AA D", "D AA BB D"), ["AA BB", "BB AA"], "row 1: pattern BB AA found, AA BB stated"),
])
def test_rows_out_of_order_miss(tmp_path, drawn, stated, line):
    rc, out = check(tmp_path, rows=drawn, match_over=dict(rows=2, pattern=stated))
    assert rc == 1 and f"pair1: pair: {line}" in out and "row 2: pattern" in out, out


@pytest.mark.parametrize("drawn, stated, pattern, line", [
    (("D AA BB D", "D BB AA D"), 1, ["AA BB"], "2 rows of group gates, 1 stated"),
    (("D AA BB BB AA D",), 2, ["AA BB BB AA", "AA BB BB AA"], "1 row of group gates, 2 stated"),
])
def test_row_count(tmp_path, drawn, stated, pattern, line):
    rc, out = check(tmp_path, rows=drawn, match_over=dict(rows=stated, pattern=pattern))
    assert rc == 1 and line in out, out


def test_pattern_misses(tmp_path):
    rc, out = check(tmp_path, rows=("D AA BB AA BB D",))
    assert rc == 1 and "row 1: pattern AA BB AA BB found, AA BB BB AA stated" in out, out


# --- centroid -------------------------------------------------------------------------
# Moving one of A's four equal gates by dx moves A's centroid by dx / 4.

@pytest.mark.parametrize("dx", [0.02, -0.02])
def test_centroids_one_grid_step_apart_miss(tmp_path, dx):
    rc, out = check(tmp_path, shift={1: dx})
    assert rc == 1 and f"centroids of A and B differ by ({dx / 4:.4f}, 0.0000) um" in out, out


@pytest.mark.parametrize("dx", [0.01, -0.01])
def test_centroids_half_a_grid_step_apart_pass(tmp_path, dx):
    rc, out = check(tmp_path, shift={1: dx})
    assert rc == 0, out


@pytest.mark.parametrize("rows,sign", [(("D AA AA D", "D BB BB D"), -1), (("D BB BB D", "D AA AA D"), 1)])
def test_centroids_apart_in_y_miss(tmp_path, rows, sign):
    # Each half wholly in one row: x agrees, y differs by the row pitch, in either order.
    m = rl.case(tmp_path, rows=rows, match_over=dict(rows=2, pattern=[r[2:-2] for r in rows]))
    rc, out = run(tmp_path / "gds", m, v=True)
    ay, by = (float(re.search(rf"centroid {h} = \(([-\d.]+), ([-\d.]+)\) um", out).group(2)) for h in "AB")
    assert rc == 1 and "centroids of A and B differ by (0.0000, " in out, out
    assert (ay - by) * sign > 1.0, out


def test_centroid_false_lets_an_offset_pass(tmp_path):
    rc, out = check(tmp_path, shift={1: 0.02}, match_over=dict(centroid=False))
    assert rc == 0, out


def test_centroids_by_hand(tmp_path):
    # Row 1 (w 2, y 0..2): D A A B B D, gates at x 0.75 + i; row 2 (w 1, y 4..5): D B B A A D.
    # Gate areas 0.5 * w: 1.0 in row 1, 0.5 in row 2; gate centres y 1.0 and 4.5.
    m = rl.case(tmp_path, rows=(("D AA BB D", 2.0), ("D BB AA D", 1.0)),
                match_over=dict(rows=2, pattern=["AA BB", "BB AA"]))
    rc, out = run(tmp_path / "gds", m, v=True)
    a1, a2 = 1.0, 0.5
    ax = (1.75 * a1 + 2.75 * a1 + 3.75 * a2 + 4.75 * a2) / (2 * a1 + 2 * a2)   # 2.9167
    ay = (1.0 * a1 * 2 + 4.5 * a2 * 2) / (2 * a1 + 2 * a2)                      # 2.1667
    bx = (3.75 * a1 + 4.75 * a1 + 1.75 * a2 + 2.75 * a2) / (2 * a1 + 2 * a2)   # 3.5833
    by = ay
    got = {h: tuple(map(float, re.search(rf"centroid {h} = \(([-\d.]+), ([-\d.]+)\) um", out).groups()))
           for h in "AB"}
    assert got["A"] == pytest.approx((ax, ay), abs=5e-5), out
    assert got["B"] == pytest.approx((bx, by), abs=5e-5), out
    assert rc == 1 and "centroids of A and B differ by (-0.6667, 0.0000) um" in out, out


# --- missing or unreadable inputs: exit 2 ---------------------------------------------

def test_no_arguments():
    assert subprocess.run([sys.executable, str(RULE)], capture_output=True).returncode == 2


def test_missing_gds(tmp_path):
    rc, out = run(tmp_path, rl.match(tmp_path / "nocell.match"))
    assert rc == 2 and "no layout" in out, out


def test_unreadable_gds(tmp_path):
    m = rl.case(tmp_path)
    (tmp_path / "gds" / "pair1.gds").write_bytes(b"not a layout")
    rc, out = run(tmp_path / "gds", m)
    assert rc == 2 and "cannot read" in out, out


def test_missing_top_cell(tmp_path):
    (tmp_path / "gds").mkdir()
    rl.pair(tmp_path / "gds" / "pair1.gds", "other")
    rc, out = run(tmp_path / "gds", rl.match(tmp_path / "pair1.match"))
    assert rc == 2 and "has no cell pair1" in out, out


@pytest.mark.parametrize("text", [
    "[[group]\nname = 'pair'\n",                       # not TOML
    "[[group]]\nname = 'pair'\nrows = 1\n",             # keys missing
])
def test_garbled_match(tmp_path, text):
    m = rl.case(tmp_path)
    m.write_text(text)
    assert run(tmp_path / "gds", m)[0] == 2


@pytest.mark.parametrize("drop, over", [
    (("ring",), {}),                    # a missing key
    ((), {"rows": "1"}),                # a wrong type
    ((), {"dummies": True}),            # a bool is no count
    ((), {"ring": "deep"}),             # an unknown ring type
    ((), {"device": "npn"}),            # an unknown device
    ((), {"colour": "red"}),            # an unknown key
    ((), {"pattern": ["AA BB", "BB AA"]}),  # two pattern rows for rows = 1
])
def test_bad_match_keys(tmp_path, drop, over):
    m = rl.case(tmp_path)
    rl.match(m, drop=drop, **over)
    rc, out = run(tmp_path / "gds", m)
    assert rc == 2 and "error" in out, out


@pytest.mark.parametrize("order", [1, -1])
def test_exit_2_wins_over_1(tmp_path, order):
    # A miss (exit 1) and a missing layout (exit 2), given in either order.
    bad = rl.case(tmp_path, name="gapped", gap=rl.TAP_SP)
    rc, out = run(tmp_path / "gds", *[bad, rl.match(tmp_path / "absent.match")][::order])
    assert rc == 2 and "no closed ptap ring" in out and "no layout" in out, out


# --- the real cells -------------------------------------------------------------------

def test_real_cells_pass():
    # make builds build/gds when it is missing or stale; a failed build fails the test.
    b = subprocess.run(["make", "-j8", "cells"], cwd=ROOT, capture_output=True, text=True)
    assert b.returncode == 0, b.stdout + b.stderr
    matches = sorted((ROOT / "cells").glob("*.match"))
    assert matches
    rc, out = run(ROOT / "build" / "gds", *matches)
    assert rc == 0, out
    for m in matches:
        assert f"{m.stem}: pair: ok (" in out, out
