#!/usr/bin/env python3
"""Matching rule of cirpave: checks a cell's GDS against the matching intent in NAME.match.

    $PYTHON_EXE rules/match.py [-v] --gds GDSDIR NAME.match [NAME.match ...]

For each NAME.match, GDSDIR/NAME.gds (top cell NAME) is read, its MOS devices and nets are
extracted with KLayout's LayoutToNetlist, and each [[group]] of the .match file is checked:
rows of diffusion, dummy gates at the row ends, the A/B finger pattern, a closed tap ring,
and the common centroid of the halves. The requirement comes only from the .match file.
Exit 0: all groups pass; 1: a finding; 2: a missing or unreadable input (wins over 1).
"""
import argparse
import os
import sys
import tomllib

import klayout.db as db

GRID = 0.005   # um, the manufacturing grid: centroids must agree closer than one step
KEYS = {"name": str, "device": str, "halves": dict, "common": str, "rows": int,
        "pattern": list, "dummies": int, "ring": str, "centroid": bool}
DEVICES = {"nfet": "NMOS", "pfet": "PMOS"}
RINGS = ("ptap", "ntap", "none")
# sky130A GDS layers as Magic writes them.
DRAW = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nwell": (64, 20),
        "nsdm": (93, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20),
        "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
        "via2": (69, 44), "met3": (70, 20)}
LABELS = ("li", "met1", "met2", "met3")   # texts on X/5 name the net of metal X/20


class InputError(Exception):
    """A missing or unreadable input: exit 2."""


def read_match(path):
    """The groups of a .match file, each checked for its keys and their types."""
    try:
        with open(path, "rb") as f:
            doc = tomllib.load(f)
    except OSError as e:
        raise InputError(f"cannot read {path}: {e.strerror}")
    except tomllib.TOMLDecodeError as e:
        raise InputError(f"{path} is not TOML: {e}")
    if set(doc) != {"group"} or not isinstance(doc["group"], list) or not doc["group"]:
        raise InputError(f"{path}: wants one or more [[group]] tables and nothing else")
    groups = []
    for i, g in enumerate(doc["group"], 1):
        where = f"{path}: group {i}"
        if not isinstance(g, dict):
            raise InputError(f"{where} is not a table")
        for k in g:
            if k not in KEYS:
                raise InputError(f"{where}: unknown key {k}")
        for k, t in KEYS.items():
            if k not in g:
                raise InputError(f"{where}: key {k} is missing")
            # bool is an int in Python; a count must not be true/false.
            if not isinstance(g[k], t) or (t is int and isinstance(g[k], bool)):
                raise InputError(f"{where}: {k} = {g[k]!r} is not a {t.__name__}")
        if g["device"] not in DEVICES:
            raise InputError(f"{where}: device {g['device']} is unknown (nfet or pfet)")
        if g["ring"] not in RINGS:
            raise InputError(f"{where}: ring {g['ring']} is unknown (ptap, ntap or none)")
        h = g["halves"]
        if set(h) != {"A", "B"} or not all(isinstance(v, str) for v in h.values()):
            raise InputError(f"{where}: halves must name the nets of A and B")
        if g["rows"] < 1 or g["dummies"] < 0:
            raise InputError(f"{where}: rows must be 1 or more and dummies 0 or more")
        pat = g["pattern"]
        if len(pat) != g["rows"] or not all(isinstance(r, str) and r.split() and
                                            set("".join(r.split())) <= {"A", "B"} for r in pat):
            raise InputError(f"{where}: pattern must give one string of A and B a row, {g['rows']} rows")
        groups.append(g)
    return groups


def extract(layout, top):
    """Devices and nets of the flattened top cell. Returns (devices, diffs, taps, dbu):
    devices as dicts (type, s, g, d nets, gate centre x y and gate area in um),
    diffs the merged diffusion polygons, taps per ring type its merged tap polygons."""
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    lay = {n: l2n.make_layer(layout.layer(*ld), n) for n, ld in DRAW.items()}
    texts = {n: l2n.make_text_layer(layout.layer(DRAW[n][0], 5), n + "_label") for n in LABELS}
    diff, poly = lay["diff"], lay["poly"]
    # n-type diffusion is the diff under nsdm, p-type under psdm; each kind has its own devices.
    sd = {}
    for kind, implant in (("NMOS", "nsdm"), ("PMOS", "psdm")):
        d = diff & lay[implant]
        gate = poly & d
        sd[kind] = d - poly
        l2n.register(gate, kind + "_gate")
        l2n.register(sd[kind], kind + "_sd")
        l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind),
                            {"SD": sd[kind], "G": gate, "P": poly})
    # Conduction from the diffusion up to metal3; labels name the metal they sit on.
    stack = [sd["NMOS"], sd["PMOS"], lay["tap"], poly, lay["li"], lay["met1"],
             lay["met2"], lay["met3"]]
    for r in stack:
        l2n.connect(r)
    for r in (sd["NMOS"], sd["PMOS"], lay["tap"], poly):
        l2n.connect(r, lay["licon"])
    for a, cut, b in (("licon", None, "li"), ("li", "mcon", "met1"),
                      ("met1", "via", "met2"), ("met2", "via2", "met3")):
        if cut is None:
            l2n.connect(lay[a], lay[b])
        else:
            l2n.connect(lay[a], lay[cut])
            l2n.connect(lay[cut], lay[b])
    for n, t in texts.items():
        l2n.connect(lay[n], t)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    devices = []
    for dev in circuit.each_device() if circuit else []:
        net = lambda t: (dev.net_for_terminal(t).name or "") if dev.net_for_terminal(t) else ""
        c = dev.trans.disp   # KLayout places a MOS device at the centre of its gate's box
        devices.append({"type": dev.device_class().name, "s": net("S"), "g": net("G"),
                        "d": net("D"), "x": c.x, "y": c.y,
                        "area": dev.parameter("W") * dev.parameter("L")})
    dbu = layout.dbu
    # Plain polygon copies: the extractor's regions die with it.
    diffs = list(diff.merged().each())
    # ptap: tap under psdm; ntap: tap under nsdm and inside the n-well.
    tap = lay["tap"]
    taps = {"ptap": list((tap & lay["psdm"]).merged().each()),
            "ntap": list((tap & lay["nsdm"] & lay["nwell"]).merged().each())}
    return devices, diffs, taps, dbu


def letter(dev, g):
    """A, B, D (dummy) or ? (a group device that is neither) for one gate."""
    a, b, s = g["halves"]["A"], g["halves"]["B"], g["common"]
    if dev["g"] == s and dev["s"] == s and dev["d"] == s:
        return "D"
    ina, inb = a in (dev["s"], dev["d"]), b in (dev["s"], dev["d"])
    return "A" if ina and not inb else "B" if inb and not ina else "?"


def pairs(letters):
    return " ".join(letters[i:i + 2] for i in range(0, len(letters), 2)) or "(none)"


def check_group(cell, g, devices, diffs, taps, dbu, verbose):
    """Findings of one group; prints them and the group's summary. Returns the finding count."""
    tag = f"{cell}: {g['name']}"
    out = []
    nets = {g["common"], g["halves"]["A"], g["halves"]["B"]}
    mine = [d for d in devices if d["type"] == DEVICES[g["device"]]
            and (d["s"] in nets or d["d"] in nets)]
    # Rows: the diffusion polygons holding the group's gates, bottom to top.
    rows = {}
    for d in mine:
        pt = db.Point(round(d["x"] / dbu), round(d["y"] / dbu))
        for i, p in enumerate(diffs):
            if p.inside(pt):
                rows.setdefault(i, []).append(d)
                break
    order = sorted(rows, key=lambda i: (diffs[i].bbox().bottom, diffs[i].bbox().left))
    if len(order) != g["rows"]:
        out.append(f"{len(order)} row{'s' * (len(order) != 1)} of group gates, {g['rows']} stated")
    k = g["dummies"]
    for n, i in enumerate(order, 1):
        seq = "".join(letter(d, g) for d in sorted(rows[i], key=lambda d: d["x"]))
        left = len(seq) - len(seq.lstrip("D"))
        right = len(seq) - len(seq.rstrip("D")) if left < len(seq) else 0
        inner = seq.count("D") - left - right
        for end, m in (("left", left), ("right", right)):
            if m != k:
                out.append(f"row {n}: {m} dummy gate{'s' * (m != 1)} at the {end} end, {k} stated")
        if inner:
            out.append(f"row {n}: {inner} dummy gate{'s' * (inner != 1)} inside the row")
        found = seq.replace("D", "")
        if n <= len(g["pattern"]):
            stated = g["pattern"][n - 1]
            if found != "".join(stated.split()):
                out.append(f"row {n}: pattern {pairs(found)} found, {stated} stated")
    # Ring: a tap polygon with a hole around all the group's diffusion.
    box = db.Box()
    for i in order:
        box += diffs[i].bbox()
    if g["ring"] != "none" and not box.empty():
        inside = db.Region(box)
        closed = any((inside - db.Region(db.Polygon(list(p.each_point_hole(h))))).is_empty()
                     for p in taps[g["ring"]] for h in range(p.holes()))
        if not closed:
            out.append(f"no closed {g['ring']} ring around group {g['name']}")
    # Centroid: the gate-area-weighted mean of each half's gate centres.
    cen = {}
    for h in "AB":
        gs = [d for d in mine if letter(d, g) == h]
        a = sum(d["area"] for d in gs)
        cen[h] = (sum(d["x"] * d["area"] for d in gs) / a,
                  sum(d["y"] * d["area"] for d in gs) / a) if gs else None
        if verbose and gs:
            print(f"{tag}: centroid {h} = ({cen[h][0]:.4f}, {cen[h][1]:.4f}) um")
    if None in cen.values():
        out.append("half " + " and ".join(h for h in "AB" if cen[h] is None) + " has no gates")
        dx = dy = float("nan")
    else:
        dx, dy = cen["A"][0] - cen["B"][0], cen["A"][1] - cen["B"][1]
        # Strictly closer than one grid step (1e-9 absorbs float rounding of exact steps).
        if g["centroid"] and not (abs(dx) < GRID - 1e-9 and abs(dy) < GRID - 1e-9):
            out.append(f"centroids of A and B differ by ({dx:.4f}, {dy:.4f}) um, "
                       f"one grid step {GRID} um or more")
    for line in out:
        print(f"{tag}: {line}")
    if out:
        print(f"{tag}: miss ({len(out)} finding{'s' * (len(out) != 1)})")
    else:
        z = lambda v: round(v, 3) + 0.0   # no "-0.000" from float noise
        print(f"{tag}: ok (rows {len(order)}, dummies {k}, ring {g['ring']}, "
              f"centroid dA=({z(dx):.3f},{z(dy):.3f}) um)")
    return len(out)


def check_file(path, gdsdir, verbose):
    """Exit status of one .match file: 0, 1 or 2."""
    cell = os.path.splitext(os.path.basename(path))[0]
    try:
        groups = read_match(path)
        gds = os.path.join(gdsdir, cell + ".gds")
        if not os.path.isfile(gds):
            raise InputError(f"no layout {gds}")
        layout = db.Layout()
        try:
            layout.read(gds)
        except RuntimeError as e:
            raise InputError(f"cannot read {gds}: {e}")
        top = layout.cell(cell)
        if top is None:
            raise InputError(f"{gds} has no cell {cell}")
    except InputError as e:
        print(f"{cell}: error: {e}")
        return 2
    devices, diffs, taps, dbu = extract(layout, top)
    misses = sum(check_group(cell, g, devices, diffs, taps, dbu, verbose) for g in groups)
    return 1 if misses else 0


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--gds", required=True, help="folder holding NAME.gds")
    ap.add_argument("-v", action="store_true", help="print each group's centroids of A and B")
    ap.add_argument("match", nargs="+", help="NAME.match files")
    args = ap.parse_args(argv)   # argparse exits 2 on missing arguments
    try:
        return max(check_file(m, args.gds, args.v) for m in args.match)
    except Exception:
        # A crash checked nothing: it must not read as a pass or as a plain miss.
        import traceback
        traceback.print_exc()
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
