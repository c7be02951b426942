"""Stand-in folders for the bench tests: ideal sources with crossings, gain, poles and
trim shifts set by hand, so that each bench's arithmetic can be checked against them."""


def sense():
    # the six trim currents flow to vss through sources that read them
    lines = [f"V{p}{i} {p}{i} vss 0" for i in (1, 2, 3) for p in ("ip", "in")]
    return "\n".join(lines + ["Rib ibias vss 100k"])


def folder(body):
    return ("\n.subckt folder vdd vss vin vr1 vr2 vr3 outp outn ibias ip1 in1 ip2 in2 ip3 in3\n"
            + sense() + "\n" + body + "\n.ends\n")


def crossings(roots, scale=1.0, shifts=None, bends=None):
    """vod = scale * prod(vin - root), each root moved by K[i][j] times pair i's trim
    current difference d = ip - in in V/A, and by Q[i][j] times d squared in V/A^2."""
    factors = []
    for j, x in enumerate(roots):
        moved = str(x)
        for i in range(3):
            d = f"(i(Vip{i + 1}) - i(Vin{i + 1}))"
            k = (shifts or {}).get((i + 1, j + 1), 0)
            if k:
                moved += f" + {k} * {d}"
            q = (bends or {}).get((i + 1, j + 1), 0)
            if q:
                moved += f" + {q} * {d} * {d}"
        factors.append(f"(v(vin) - ({moved}))")
    vod = f"{scale} * " + " * ".join(factors)
    return folder(f"Bp outp vss V = 1.5 + ({vod}) / 2\nBn outn vss V = 1.5 - ({vod}) / 2")


def poles(freqs, taps, gain=1.2):
    """A single pole whose frequency is freqs[k] with the input at taps[k]; the
    resistance follows the input's dc level, which carries no current at dc."""
    import math
    c = 1e-12
    r = [1 / (2 * math.pi * f * c) for f in freqs]
    # quadratic through the three (tap, r) points
    (x0, x1, x2), (y0, y1, y2) = taps, r
    expr = (f"{y0} * (v(vin) - {x1}) * (v(vin) - {x2}) / (({x0} - {x1}) * ({x0} - {x2}))"
            f" + {y1} * (v(vin) - {x0}) * (v(vin) - {x2}) / (({x1} - {x0}) * ({x1} - {x2}))"
            f" + {y2} * (v(vin) - {x0}) * (v(vin) - {x1}) / (({x2} - {x0}) * ({x2} - {x1}))")
    return folder(f"Ea a vss vin vss {gain}\nRp a b r = {{{expr}}}\nCp b vss {c}\n"
                  "Eo outp vss b vss 1\nVo outn vss 0")


def load(ua):
    return folder(f"Rl vdd vss {3.3 / (ua * 1e-6)}\nVo outp vss 1.8\nVn outn vss 1.8")
