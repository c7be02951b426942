import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import folder_standin as standin  # noqa: E402

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def taps(deck):
    """vt1, vt2, vt3 as the deck's .param line sets them"""
    text = open(os.path.join(ROOT, "benches", deck)).read()
    return tuple(float(re.search(rf"\bvt{k}=([0-9.]+)", text).group(1)) for k in (1, 2, 3))


def run(deck, cell, tmp_path, vdd=3.3):
    """The bench deck as signoff runs it, with a stand-in folder: vdd as a parameter,
    $ROOT as the project, one thread. Returns the figures and the log."""
    text = open(os.path.join(ROOT, "benches", deck)).read()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", ROOT)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (tmp_path / "run.sp").write_text(f"{title}\n.param vdd={vdd}\n{cell}\n{body}")
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=300)
    log = p.stdout + p.stderr
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return figures, log


# fold: sign changes of the ramp

@pytest.mark.parametrize("roots", [(1.3, 1.95), (1.3, 1.95, 2.6), (1.2, 1.6, 2.0, 2.4)])
def test_fold_counts_each_crossing(roots, tmp_path):
    f, log = run("fold.sp", standin.crossings(roots), tmp_path)
    assert f["crossings"] == len(roots), log[-2000:]


def test_fold_gain_at_a_crossing_by_hand(tmp_path):
    # d/dv of 2 (v - 1.3)(v - 1.95)(v - 2.6) at 1.3 is 2 (-0.65)(-1.3) = 1.69
    f, log = run("fold.sp", standin.crossings((1.3, 1.95, 2.6), scale=2.0), tmp_path)
    assert f["gain1"] == pytest.approx(1.69, rel=0.01)
    assert f["gain2"] == pytest.approx(2 * 0.65 * -0.65, rel=0.01)


def test_fold_touch_from_below_is_no_crossing(tmp_path):
    # -(v - 2)^2 touches zero at 2.0 V without changing sign
    f, log = run("fold.sp", standin.crossings((2.0, 2.0), scale=-1.0), tmp_path)
    assert f["crossings"] == 0


# ac: the least -3 dB frequency of the three taps

@pytest.mark.parametrize("freqs,least", [((400e6, 300e6, 500e6), 300),
                                         ((500e6, 400e6, 300e6), 300),
                                         ((199e6, 400e6, 500e6), 199)])
def test_ac_takes_the_least_of_the_taps(freqs, least, tmp_path):
    f, log = run("ac.sp", standin.poles(freqs, taps("ac.sp")), tmp_path)
    assert f["f3db_mhz"] == pytest.approx(least, rel=0.01), log[-2000:]
    assert f["gain_tap1"] == pytest.approx(1.2, rel=1e-3)


# trimiso: the greatest shift of another crossing

def shifted(k12=0.0, k13=0.0, k21=0.0, own=1000.0):
    # K in V/A: 20 uA of trim moves a crossing by 20e-6 K volts
    shifts = {(1, 2): k12, (1, 3): k13, (2, 1): k21,
              (1, 1): own, (2, 2): own, (3, 3): own}
    return standin.crossings((1.3, 1.95, 2.6), shifts=shifts)


@pytest.mark.parametrize("k12,k13,worst", [(2.0, 3.0, 0.06), (3.0, 2.0, 0.06), (2.55, 0.0, 0.051)])
def test_trimiso_takes_the_worst_other_shift(k12, k13, worst, tmp_path):
    f, log = run("trimiso.sp", shifted(k12, k13), tmp_path)
    assert f["other_shift_mv"] == pytest.approx(worst, abs=0.002), log[-3000:]
    # own trim: 20 mV up and 20 mV down
    assert f["own_range_mv_1"] == pytest.approx(40.0, rel=0.01)


def test_trimiso_reads_the_other_pairs_too(tmp_path):
    f, log = run("trimiso.sp", shifted(k21=2.5), tmp_path)
    assert f["other_shift_mv"] == pytest.approx(0.05, abs=0.002)


def test_trimiso_fails_when_a_crossing_is_missing(tmp_path):
    f, log = run("trimiso.sp", standin.crossings((1.3, 1.95)), tmp_path)
    assert f["other_shift_mv"] > 1e5


def test_ac_fails_without_a_3db_point(tmp_path):
    # a pole at 20 GHz lies past the sweep
    f, log = run("ac.sp", standin.poles((20e9, 20e9, 20e9), taps("ac.sp")), tmp_path)
    assert f["f3db_mhz"] == 0


# fop: the folder's own current, the trim currents taken out

def test_fop_current_by_hand(tmp_path):
    # 100 uA of load and the 15 uA of ibias; the 60 uA of trim current is not the folder's
    f, log = run("fop.sp", standin.load(100), tmp_path)
    assert f["idd_ua"] == pytest.approx(115, rel=0.01), log[-2000:]


def test_fold_touch_from_above_is_no_crossing(tmp_path):
    f, log = run("fold.sp", standin.crossings((2.0, 2.0), scale=1.0), tmp_path)
    assert f["crossings"] == 0


def test_fold_dip_past_the_band_is_two_crossings(tmp_path):
    # (v - 1.99)(v - 2.01) dips 100 uV below zero between its roots
    f, log = run("fold.sp", standin.crossings((1.99, 2.01), scale=1.0), tmp_path)
    assert f["crossings"] == 2
