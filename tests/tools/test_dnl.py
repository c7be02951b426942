import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import dnl  # noqa: E402
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from toolrun import figures  # noqa: E402

TOOL = os.path.join(ROOT, "tools", "dnl.py")


def line(steps_at=None):
    """I = code, in A, with the currents of steps_at put in by hand"""
    currents = [float(c) for c in range(256)]
    for code, i in (steps_at or {}).items():
        currents[code] = i
    return currents


def write(path, currents, codes=None):
    # as wrdata writes one vector
    codes = range(len(currents)) if codes is None else codes
    path.write_text("".join(f" {c:.8e} {i:.8e} \n" for c, i in zip(codes, currents)))
    return path


def run(path):
    return figures("dnl.py", path)


# hand-made curves

def test_carry_jump_by_hand():
    # I = 2 code below 128 and 2 code + 3 from 128: I0 = 0, I255 = 513, LSB = 513/255.
    # A plain step of 2 is 2 x 255/513 - 1 = -0.00585 LSB, the carry's step of 5 is
    # 5 x 255/513 - 1 = 762/513 = 1.48538 LSB.
    currents = [2.0 * c + (3.0 if c >= 128 else 0.0) for c in range(256)]
    assert dnl.dnl(currents) == (pytest.approx(762 / 513), 128, 1)
    steps = dnl.steps_lsb(currents)
    assert steps[0] == pytest.approx(510 / 513 - 1)
    assert steps[127] == pytest.approx(762 / 513)


def past_half(jump):
    # steps of 1 to code 99, a step of 1 + jump into 100, then the jump given back evenly
    # over the 155 steps to 255, so I0 = 0, I255 = 255 and the LSB is 1: DNL(100) = jump,
    # every later step -jump/155
    return [float(c) if c < 100 else c + jump * (255 - c) / 155 for c in range(256)]


@pytest.mark.parametrize("jump", [0.501, 0.499])
def test_either_side_of_half_an_lsb(jump):
    worst, code, monotonic = dnl.dnl(past_half(jump))
    assert (worst, code, monotonic) == (pytest.approx(jump), 100, 1)
    assert dnl.steps_lsb(past_half(jump))[100] == pytest.approx(-jump / 155)


@pytest.mark.parametrize("jump", [0.501, 0.499])
def test_either_side_of_half_an_lsb_printed(jump, tmp_path):
    p, f = run(write(tmp_path / "trim.dat", past_half(jump)))
    assert p.returncode == 0, p.stderr
    assert f["dnl_lsb"] == pytest.approx(jump, abs=1e-6)
    assert f["dnl_code"] == 100 and f["monotonic"] == 1


def test_flat_step_is_not_monotonic():
    # I10 = I9 = 9: a step of 0 is -1 LSB and does not rise; the next step is 2, +1 LSB
    worst, code, monotonic = dnl.dnl(line({10: 9.0}))
    assert (worst, code, monotonic) == (1.0, 10, 0)


def mirror(currents):
    # the same steps in the reverse order of codes: I'(c) = I255 + I0 - I(255 - c)
    return [currents[-1] + currents[0] - currents[255 - c] for c in range(256)]


def test_falling_step_and_its_mirror():
    # I10 = 8.75: step into 10 is -0.25 (-1.25 LSB), into 11 is 2.25 (+1.25 LSB); the
    # mirror has the 2.25 step into 245 and the -0.25 step into 246. Equal |DNL| takes
    # the lower code.
    curve = line({10: 8.75})
    assert dnl.dnl(curve) == (1.25, 10, 0)
    assert dnl.steps_lsb(curve)[9] == -1.25
    flipped = mirror(curve)
    assert flipped[245] == 246.25
    assert dnl.dnl(flipped) == (1.25, 245, 0)
    assert dnl.steps_lsb(flipped)[245] == -1.25


def test_falling_first_and_last_steps():
    # I1 = -0.5, I2 = 1.5: steps of -0.5, 2, 1.5 into codes 1, 2, 3 (-1.5, +1, +0.5 LSB);
    # the mirror falls by 0.5 into 255
    curve = line({1: -0.5, 2: 1.5})
    assert dnl.dnl(curve) == (1.5, 1, 0)
    assert dnl.dnl(mirror(curve)) == (1.5, 255, 0)


@pytest.mark.parametrize("at,worst_code", [({50: 50.25, 150: 149.625}, 150),
                                           ({50: 49.625, 150: 150.25}, 50)])
def test_unequal_worst_steps_in_both_orders(at, worst_code):
    # a code moved by 0.25 gives +-0.25 LSB on its two steps, one moved by -0.375 gives
    # -+0.375, whichever comes first
    assert dnl.dnl(line(at)) == (0.375, worst_code, 1)


@pytest.mark.parametrize("at,signed", [({100: 100.75, 101: 101.5}, 0.75),
                                       ({100: 99.25, 101: 100.5}, -0.75)])
def test_positive_and_negative_worst(at, signed):
    # steps into 100, 101, 102 of 1.75, 0.75, 0.5 (DNL +0.75, -0.25, -0.5), and of
    # 0.25, 1.25, 1.5 (DNL -0.75, +0.25, +0.5): the largest signed DNL or the least
    # would pick code 102 in one of them
    assert dnl.dnl(line(at)) == (0.75, 100, 1)
    assert dnl.steps_lsb(line(at))[99] == signed


def test_scale_and_offset_do_not_matter():
    curve = line({100: 100.75, 101: 101.5})
    assert dnl.dnl([3e-7 * i + 2e-6 for i in curve]) == (pytest.approx(0.75), 100, 1)


# what must fail

def test_missing_file(tmp_path):
    p, f = run(tmp_path / "none.dat")
    assert p.returncode != 0 and not f
    assert "cannot read" in p.stderr


@pytest.mark.parametrize("count", [255, 257, 0])
def test_wrong_number_of_points(count, tmp_path):
    currents = [float(c) for c in range(count)]
    p, f = run(write(tmp_path / "trim.dat", currents))
    assert p.returncode != 0 and not f
    assert f"got {count}" in p.stderr


@pytest.mark.parametrize("bad", ["1.2.3e-6", "abc", "nan", "inf", "-inf"])
def test_garbled_or_non_finite_current(bad, tmp_path):
    path = write(tmp_path / "trim.dat", line())
    rows = path.read_text().splitlines()
    rows[77] = f" 7.70000000e+01 {bad} "
    path.write_text("\n".join(rows) + "\n")
    p, f = run(path)
    assert p.returncode != 0 and not f
    assert "trim.dat:78" in p.stderr


def test_codes_out_of_order(tmp_path):
    codes = list(range(256))
    codes[3], codes[4] = 4, 3
    p, f = run(write(tmp_path / "trim.dat", line(), codes))
    assert p.returncode != 0 and not f


def test_two_vectors_in_one_file(tmp_path):
    path = tmp_path / "trim.dat"
    path.write_text("".join(f" {c:.8e} {c:.8e} {c:.8e} {c:.8e} \n" for c in range(256)))
    p, f = run(path)
    assert p.returncode != 0 and not f


def test_header_line(tmp_path):
    path = write(tmp_path / "trim.dat", line())
    path.write_text(" v-sweep iout \n" + path.read_text())
    p, f = run(path)
    assert p.returncode != 0 and not f


def test_falling_curve(tmp_path):
    # the current written with the wrong sign
    p, f = run(write(tmp_path / "trim.dat", [-i for i in line()]))
    assert p.returncode != 0 and not f
    assert "does not rise" in p.stderr


def test_no_file_named():
    p = subprocess.run([sys.executable, TOOL], capture_output=True, text=True, timeout=60)
    assert p.returncode != 0 and not p.stdout


# the R-2R fixture in ngspice

def r2r(tmp_path, eps):
    deck = open(os.path.join(ROOT, "tests", "cases", "r2r_msb_high.sp")).read()
    assert ".param r=10k eps=0.01\n" in deck
    deck = deck.replace(".param r=10k eps=0.01\n", f".param r=10k eps={eps}\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "r2r.sp").write_text(deck)
    p = subprocess.run(["ngspice", "-b", "r2r.sp"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return tmp_path / "r2r_iout.dat"


def test_r2r_fixture_splits_in_binary(tmp_path):
    # eps = 0: Iout = code x 100 uA/256
    currents = dnl.read(r2r(tmp_path, 0))
    for code in (1, 2, 64, 127, 128, 255):
        assert currents[code] == pytest.approx(code * 100e-6 / 256, rel=1e-7)
    p, f = run(tmp_path / "r2r_iout.dat")
    assert p.returncode == 0, p.stderr
    assert f["dnl_lsb"] < 1e-5 and f["monotonic"] == 1


def test_r2r_msb_one_percent_high_by_hand(tmp_path):
    # Iref enters n1 and sees the MSB branch 2R(1 + e) against 2R for the rest of the
    # ladder, so I1 = Iref/(2 + e), and the rest, Iref (1 + e)/(2 + e), splits in binary:
    # one LSB code below the MSB carries A = Iref (1 + e)/(128 (2 + e)).
    # Iout = c A below 128 and I1 + (c - 128) A from 128. In units of Iref/(2 + e):
    #   I1 = 1, A = (1 + e)/128, step 127 to 128 = 1 - 127 A = (1 - 127 e)/128,
    #   end-point LSB = (I1 + 127 A)/255 = (255 + 127 e)/(128 x 255),
    #   DNL(128) = 255 (1 - 127 e)/(255 + 127 e) - 1 = -32512 e/(255 + 127 e).
    # e = 0.01: -325.12/256.27 = -1.26866 LSB, a falling step (monotonic 0); every
    # other step is 255 (1 + e)/(255 + 127 e) - 1 = +0.00499 LSB.
    e = 0.01
    carry = -32512 * e / (255 + 127 * e)
    assert carry == pytest.approx(-1.26866, abs=1e-5)
    path = r2r(tmp_path, e)
    p, f = run(path)
    assert p.returncode == 0, p.stderr
    assert f["dnl_lsb"] == pytest.approx(-carry, abs=1e-4)
    assert f["dnl_code"] == 128 and f["monotonic"] == 0
    steps = dnl.steps_lsb(dnl.read(path))
    assert steps[127] == pytest.approx(carry, abs=1e-4)
    assert steps[0] == pytest.approx(255 * (1 + e) / (255 + 127 * e) - 1, abs=1e-4)
