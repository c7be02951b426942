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


def run(deck, cell, tmp_path, vdd=3.3, edit=None):
    """The bench deck as signoff runs it, with a stand-in cell: vdd as a parameter,
    $ROOT as the project, one thread, and edit applied to the deck's text. Returns the
    figures and the log."""
    text = open(os.path.join(ROOT, "benches", deck)).read()
    if edit:
        edited = edit(text)
        assert edited != text
        text = edited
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


# trimiso: the greatest move of another crossing between the two ends of a trim range

def shifted(k12=0.0, k13=0.0, k21=0.0, own=1000.0, q12=0.0):
    # K in V/A: d = ip - in swings from -20 uA to +20 uA, so K moves a crossing by
    # 40e-6 K volts over the range; Q in V/A^2 moves both ends alike
    shifts = {(1, 2): k12, (1, 3): k13, (2, 1): k21,
              (1, 1): own, (2, 2): own, (3, 3): own}
    return standin.crossings((1.3, 1.95, 2.6), shifts=shifts, bends={(1, 2): q12})


@pytest.mark.parametrize("k12,k13,worst", [(1.0, 1.5, 0.06), (1.5, 1.0, 0.06),
                                           (1.275, 0.0, 0.051)])
def test_trimiso_takes_the_worst_other_move(k12, k13, worst, tmp_path):
    f, log = run("trimiso.sp", shifted(k12, k13), tmp_path)
    assert f["other_shift_mv"] == pytest.approx(worst, abs=0.002), log[-3000:]
    assert f["move_mv_12"] == pytest.approx(40e-3 * k12, abs=0.002)
    # own trim: 20 mV up and 20 mV down
    assert f["own_range_mv_1"] == pytest.approx(40.0, rel=0.01)


def test_trimiso_reads_the_other_pairs_too(tmp_path):
    f, log = run("trimiso.sp", shifted(k21=1.25), tmp_path)
    assert f["other_shift_mv"] == pytest.approx(0.05, abs=0.002)


# From code 128 crossing 2 moves +0.030 mV at one end and -0.025 mV at the other (K
# 1.375 V/A gives 0.0275 mV, Q 6250 V/A^2 gives 0.0025 mV at both ends). A reading
# from the middle gives 0.030 mV and passes; over the range it is 0.055 mV.
@pytest.mark.parametrize("q12", [6250.0, -6250.0])
def test_trimiso_takes_the_move_between_the_ends(q12, tmp_path):
    f, log = run("trimiso.sp", shifted(k12=1.375, q12=q12), tmp_path)
    assert f["other_shift_mv"] == pytest.approx(0.055, abs=0.001), log[-3000:]


def test_trimiso_fails_when_a_crossing_is_missing_at_one_end(tmp_path):
    # 20 uA through K = 30 kV/A moves crossing 3 to 3.2 V, past the ramp's 3.1 V, at one end
    f, log = run("trimiso.sp", shifted(k13=30000.0), tmp_path)
    assert f["other_shift_mv"] > 1e5, log[-3000:]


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


# bandgap benches on stand-ins

import bandgap_standin as bg  # noqa: E402

TEMPS = (-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125)


def box_ppm(v):
    """the box method over the bench's 13 temperatures, by hand"""
    values = [v(t) for t in TEMPS]
    return (max(values) - min(values)) / (v(27) * 165) * 1e6


def test_bgtemp_box_by_hand(tmp_path):
    # vbg = 1.2 - 2e-7 (T - 40)^2 is greatest at 35 C of the 13 and least at 125 C:
    # (7225 - 25) x 2e-7 = 1.44 mV over 1.2 - 169 x 2e-7 = 1.1999662 V x 165 C is 7.2729 ppm/C
    f, log = run("bgtemp.sp", bg.temperature(1.2, b=-2e-7, t0=40), tmp_path)
    assert f["tc_ppm"] == pytest.approx(7.2729, rel=1e-4), log[-3000:]
    # echo gives six digits
    assert f["vbg_27c_v"] == pytest.approx(1.2 - 2e-7 * 169, abs=1e-5)
    assert f["vbg_min_v"] == pytest.approx(1.2 - 2e-7 * 7225, abs=1e-5)
    assert f["vbg_max_v"] == pytest.approx(1.2 - 2e-7 * 25, abs=1e-5)


@pytest.mark.parametrize("slope", [1e-4, -1e-4])
def test_bgtemp_rising_and_falling_alike(slope, tmp_path):
    # a line of either sign spans 165 C x 0.1 mV/C = 16.5 mV around 1.2 V at 27 C
    f, log = run("bgtemp.sp", bg.temperature(1.2, a=slope), tmp_path)
    assert f["tc_ppm"] == pytest.approx(16.5e-3 / (1.2 * 165) * 1e6, rel=1e-3), log[-3000:]


@pytest.mark.parametrize("ppm", [50.5, 49.5])
def test_bgtemp_either_side_of_the_limit(ppm, tmp_path):
    f, log = run("bgtemp.sp", bg.temperature(1.2, a=ppm * 1.2e-6), tmp_path)
    assert f["tc_ppm"] == pytest.approx(ppm, rel=1e-3), log[-3000:]


def test_bgtemp_at_the_corners_own_temperature(tmp_path):
    # the run's own temperature is 27 C here, so vbg_v is the value at 27 C
    f, log = run("bgtemp.sp", bg.temperature(1.25, a=1e-4), tmp_path)
    assert f["vbg_v"] == pytest.approx(1.25, abs=2e-6)


def test_bgtemp_without_vbg_prints_nothing(tmp_path):
    f, log = run("bgtemp.sp", bg.bandgap("Rv vdd vss 1k", ports="vdd vss en"), tmp_path)
    assert "tc_ppm" not in f


@pytest.mark.parametrize("below,above", [(1.0, 3.0), (3.0, 1.0)])
def test_bgline_takes_the_steeper_part(below, above, tmp_path):
    f, log = run("bgline.sp", bg.supply(1.2, below, above), tmp_path)
    assert f["linereg_mv_per_v"] == pytest.approx(3.0, rel=1e-3), log[-3000:]


@pytest.mark.parametrize("slope", [2.01, 1.99])
def test_bgline_either_side_of_the_limit(slope, tmp_path):
    f, log = run("bgline.sp", bg.supply(1.2, slope, slope), tmp_path)
    assert f["linereg_mv_per_v"] == pytest.approx(slope, rel=1e-3), log[-3000:]


def test_bgline_falling_vbg_reads_positive(tmp_path):
    f, log = run("bgline.sp", bg.supply(1.2, -1.5, -1.5), tmp_path)
    assert f["linereg_mv_per_v"] == pytest.approx(1.5, rel=1e-3)


def test_bgline_current_is_the_largest_over_the_ramp(tmp_path):
    # 10 uA at 3.3 V and 20 uA/V: 16 uA at 3.6 V
    f, log = run("bgline.sp", bg.supply(1.2, 0, 0, ua=10, ua_per_v=20), tmp_path)
    assert f["idd_bg_ua"] == pytest.approx(16.0, rel=1e-3), log[-3000:]


def test_bgline_without_vbg_prints_nothing(tmp_path):
    f, log = run("bgline.sp", bg.bandgap("Rv vdd vss 1k", ports="vdd vss en"), tmp_path)
    assert "linereg_mv_per_v" not in f


# f's enable crosses 1.5 V 0.4545 us into its 1 us ramp. The kick then takes 10 us to
# lift vg over 1 V, and vbg reaches 1 % of 1.2 V ln(100) x 2 us = 9.2103 us later:
# 18.665 us after the ramp's end. After 50 us with en low vg has fallen to
# 2 e^-5 V, so on the enable edge the kick needs 9.865 us more, and vbg settles
# 0.0045 + 9.865 + 9.2103 = 19.08 us after it.
RAMP = 0.4545 + 10 + 9.2103 - 1
EDGE = 0.0045 + (1 - 2 * 2.718281828 ** -5) * 10 + 9.2103


def test_startup_by_hand(tmp_path):
    f, log = run("startup.sp", bg.latch(), tmp_path)
    assert f["vbg_target_v"] == pytest.approx(1.2, abs=1e-6), log[-3000:]
    assert f["ramp_1us_settle_us"] == pytest.approx(RAMP, abs=0.1)
    assert f["enable_1us_settle_us"] == pytest.approx(EDGE, abs=0.1)
    # s's kick starts at 45 us and is done before its ramp ends
    assert f["ramp_100us_settle_us"] == 0
    assert f["vbg_settle_us"] == pytest.approx(EDGE, abs=0.1)


def test_startup_takes_the_ramp_when_it_is_the_longer(tmp_path):
    # without the reset vg stays over 1 V while en is low, and the edge needs vbg's 9.21 us
    f, log = run("startup.sp", bg.latch(reset=False), tmp_path)
    assert f["enable_1us_settle_us"] == pytest.approx(0.0045 + 9.2103, abs=0.1), log[-3000:]
    assert f["vbg_settle_us"] == pytest.approx(RAMP, abs=0.1)


def test_startup_dead_bandgap_prints_the_window(tmp_path):
    # no kick: the ramped bandgaps stay at 0 V, the held one sets the target
    f, log = run("startup.sp", bg.latch(kick_ua=0), tmp_path)
    assert f["vbg_target_v"] == pytest.approx(1.2, abs=1e-6), log[-3000:]
    for k in ("ramp_1us", "ramp_100us", "enable_1us", "enable_100us"):
        assert f[f"{k}_settle_us"] == pytest.approx(200, abs=1e-6)
    assert f["vbg_settle_us"] == pytest.approx(200, abs=1e-6)


def test_startup_slow_kick_either_side_of_the_limit(tmp_path):
    # at 0.24 uA the kick needs 0.98652 x 10 pF / 0.24 uA = 41.1 us on the enable edge, and
    # vbg settles 50.32 us after it; at 0.3 uA 32.9 + 9.21 = 42.1 us
    f, log = run("startup.sp", bg.latch(kick_ua=0.24), tmp_path)
    assert f["vbg_settle_us"] == pytest.approx(0.0045 + (1 - 2 * 2.718281828 ** -5) * 10 / 0.24 + 9.2103, abs=0.2)
    assert f["vbg_settle_us"] > 50
    f, log = run("startup.sp", bg.latch(kick_ua=0.3), tmp_path)
    assert f["vbg_settle_us"] < 50


def test_startup_without_vbg_prints_nothing(tmp_path):
    f, log = run("startup.sp", bg.bandgap("Rv vdd vss 1k", ports="vdd vss en"), tmp_path)
    assert "vbg_settle_us" not in f


# the trim DAC's benches on stand-in DACs

sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))
import trimdac_standin as dac  # noqa: E402


def trim(tmp_path, **kw):
    return run("trim.sp", dac.trimdac(**kw), tmp_path)


def test_trim_ideal_reads_zero(tmp_path):
    f, log = trim(tmp_path)
    assert f["eq1_error_lsb"] == pytest.approx(0, abs=1e-3), log[-2000:]
    assert f["lost_fraction"] == pytest.approx(0, abs=1e-6)


def test_trim_just_past_the_limit_at_the_carry(tmp_path):
    f, log = trim(tmp_path, errors={128: 1.01})
    assert f["eq1_error_lsb"] == pytest.approx(1.01, abs=2e-3), log[-2000:]


@pytest.mark.parametrize("errors", [{1: 0.3, 255: -0.6}, {1: -0.6, 255: 0.3}])
def test_trim_takes_the_worst_code_in_either_order(errors, tmp_path):
    f, log = trim(tmp_path, errors=errors)
    assert f["eq1_error_lsb"] == pytest.approx(0.6, abs=2e-3), log[-2000:]


def test_trim_reads_only_the_one_bit_codes_and_255(tmp_path):
    # 5 LSB at code 100 is a DNL fault, not an Eq. (1) one; the currents file shows it
    f, log = trim(tmp_path, errors={100: 5.0})
    assert f["eq1_error_lsb"] == pytest.approx(0, abs=2e-3), log[-2000:]
    rows = [line.split() for line in (tmp_path / "trim_currents.txt").read_text().splitlines()]
    assert [float(r[0]) for r in rows] == list(range(256))
    lsb = float(rows[255][1]) / 255
    assert float(rows[100][1]) / lsb == pytest.approx(105, abs=0.01)


def test_trim_dead_reference_gives_no_figure(tmp_path):
    # a DAC that takes no current at iref: the ratio cannot be formed, so no figure
    f, log = run("trim.sp", dac.trimdac().replace("Vtop iref vss 2.7", "Rtop iref vss 1e15"),
                 tmp_path)
    assert "eq1_error_lsb" not in f or not f["eq1_error_lsb"] < 1


def test_trimstep_settling_by_hand(tmp_path):
    # a lag of 1 us settles a step of N LSB to 0.1 LSB in ln(10 N) us: 2.30 us for the
    # carry (1 LSB), 7.15 us for 128 to 255 (127 LSB), 2.30 us for 0 to 1
    f, log = run("trimstep.sp", dac.trimdac(tau=1e-6), tmp_path)
    assert f["settle_carry_us"] == pytest.approx(2.30, abs=0.05), log[-2000:]
    assert f["settle_255_us"] == pytest.approx(7.15, abs=0.05)
    assert f["settle_wake_us"] == pytest.approx(2.30, abs=0.05)
    assert f["ripple_lsb"] < 1e-3


def trimfe(tmp_path, cell, edit=None):
    """The trimfe deck with a stand-in folder, whose split sources sit on 0 V sources, in
    place of the one it includes, and edit applied to the deck's text."""
    include = ".include $ROOT/blocks/folder/folder.spice"
    folder = standin.folder("Bp outp vss V = 1.5\nBn outn vss V = 1.5")

    def both(text):
        assert include in text
        text = text.replace(include, folder)
        return edit(text) if edit else text
    return run("trimfe.sp", cell, tmp_path, edit=both)


@pytest.mark.parametrize("errors,worst", [({64: 1.01}, 1.01), ({2: 0.4, 128: -0.7}, 0.7),
                                          ({2: -0.7, 128: 0.4}, 0.7)])
def test_trimfe_reads_the_worst_code(errors, worst, tmp_path):
    f, log = trimfe(tmp_path, dac.trimdac(errors=errors))
    assert f["eq1_error_lsb"] == pytest.approx(worst, abs=5e-3), log[-2000:]
    assert f["own_tap_eq1_error_lsb"] == pytest.approx(worst, abs=5e-3)
    assert f["code_slip"] == 0


def test_trimfe_slipped_bit_source_reads_1000(tmp_path):
    # bit 8 low until 100 us, so the code at the first sample reads 254 where 255 is listed
    f, log = trimfe(tmp_path, dac.trimdac(),
                    lambda t: t.replace("Vbit8 bit8 0 pwl(0 1 100u 1 100.2u 0",
                                        "Vbit8 bit8 0 pwl(0 0 100u 0 100.2u 0", 1))
    assert f["code_slip"] == 1, log[-2000:]
    assert f["own_tap_eq1_error_lsb"] == 1000
