"""Small hand-drawn layouts and .match files for the matching rule's tests (tests/rule).

Only the layers rules/match.py reads are drawn, and the layouts need not be DRC clean.
Geometry (um, on the 5 nm grid):
  - a row is one diffusion strip from x = 0 to x = n + 0.5, from y = y0 to y0 + w;
  - finger i is a poly gate 0.5 long centred at x = 0.75 + i (pitch 1.0), so its gate
    area is 0.5 * w; source/drain stripe j lies between x = j and x = j + 0.5;
  - row r starts at y0 = the sum of (w + 2.0) over the rows below it;
  - the tap ring's inner edge stands `margin` (1.0) from the box of all diffusion, 0.41 wide.
A gate's poly runs from 0.2 below its row to 1.0 above it, with its contact 0.8 above.
Each stripe and each gate gets licon, li, mcon and met1 with its net's name as a met1
label, so net names reach the rule through its extracted connectivity.
Row tokens: "D" a dummy finger (gate, source and drain on s), "AA" / "BB" two fingers
of half A / B sharing a drain da / db, with s on both outer stripes.
"""
import klayout.db as db

DBU = 0.001
TAP_W = 0.41     # ring width, cirpave's R(tap_w)
TAP_SP = 0.27    # sky130 difftap.3, the least tap-to-tap space: the narrowest gap a real ring leaves
LAYERS = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "nwell": (64, 20),
          "nsdm": (93, 44), "psdm": (94, 20), "licon": (66, 44), "li": (67, 20),
          "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5)}


def um(v):
    return round(v / DBU)


class Drawing:
    def __init__(self, top):
        self.ly = db.Layout()
        self.ly.dbu = DBU
        self.cell = self.ly.create_cell(top)

    def shapes(self, layer):
        return self.cell.shapes(self.ly.layer(*LAYERS[layer]))

    def box(self, layer, x1, y1, x2, y2):
        b = db.Box(um(x1), um(y1), um(x2), um(y2))
        self.shapes(layer).insert(b)
        return b

    def contact(self, net, x, y):
        """A licon-li-mcon-met1 stack at (x, y) named net by a met1 label."""
        self.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        for layer in ("li", "met1"):
            self.box(layer, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.shapes("met1_label").insert(db.Text(net, db.Trans(um(x), um(y))))

    def row(self, y0, w, tokens, implant, shift):
        """One row of fingers; shift maps a finger index to a gate offset in x (um)."""
        gates, stripes = [], ["s"]
        for t in tokens.split():
            if t == "D":
                gates.append("s")
                stripes.append("s")
            else:
                assert t in ("AA", "BB"), t
                h = t[0].lower()
                gates += ["g" + h, "g" + h]
                stripes += ["d" + h, "s"]
        n = len(gates)
        self.box("diff", 0, y0, n + 0.5, y0 + w)
        self.box(implant, 0, y0, n + 0.5, y0 + w)
        for j, net in enumerate(stripes):
            self.contact(net, j + 0.25, y0 + w / 2)
        for i, net in enumerate(gates):
            x = 0.75 + i + shift.get(i, 0.0)
            # The gate contact stands 0.8 above the diffusion, clear of a ring drawn tight on it.
            self.box("poly", x - 0.25, y0 - 0.2, x + 0.25, y0 + w + 1.0)
            self.contact(net, x, y0 + w + 0.8)
        return db.Box(0, um(y0), um(n + 0.5), um(y0 + w))

    def ring(self, kind, around, margin, gap):
        """A tap ring; gap (um) cuts it open in the middle of its top side."""
        inner = around.enlarged(um(margin), um(margin))
        outer = inner.enlarged(um(TAP_W), um(TAP_W))
        r = db.Region(outer) - db.Region(inner)
        if gap:
            xc = outer.center().x
            r -= db.Region(db.Box(xc - um(gap) // 2, inner.top, xc + um(gap) - um(gap) // 2, outer.top))
        implant = "psdm" if kind == "ptap" else "nsdm"
        for layer in ("tap", implant):
            self.shapes(layer).insert(r)
        # The ring's contact on its left side, where no poly crosses.
        self.contact("vss" if kind == "ptap" else "vdd",
                     (outer.left + um(TAP_W) / 2) * DBU, outer.center().y * DBU)
        return outer


def pair(path, top, rows=("D AA BB BB AA D",), device="nfet", ring="ptap", w=2.0,
         margin=1.0, gap=0.0, shift=None, nwell=True):
    """Draw a pair into the GDS file path with top cell `top`. rows: token strings bottom
    to top, or (tokens, w) for a row of its own width. Returns the path."""
    d = Drawing(top)
    implant = "nsdm" if device == "nfet" else "psdm"
    y0, box = 0.0, db.Box()
    for r in rows:
        tokens, rw = (r, w) if isinstance(r, str) else r
        box += d.row(y0, rw, tokens, implant, shift or {})
        y0 += rw + 2.0
    outer = d.ring(ring, box, margin, gap) if ring != "none" else box
    if nwell and (device == "pfet" or ring == "ntap"):
        d.shapes("nwell").insert(outer.enlarged(um(0.33), um(0.33)))
    d.ly.write(str(path))
    return path


MATCH = {"name": "pair", "device": "nfet", "halves": {"A": "da", "B": "db"}, "common": "s",
         "rows": 1, "pattern": ["AA BB BB AA"], "dummies": 1, "ring": "ptap", "centroid": True}


def toml_value(v):
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, str):
        return '"' + v + '"'
    if isinstance(v, list):
        return "[" + ", ".join(toml_value(x) for x in v) + "]"
    if isinstance(v, dict):
        return "{ " + ", ".join(f"{k} = {toml_value(x)}" for k, x in v.items()) + " }"
    return str(v)


def match(path, drop=(), **over):
    """Write a one-group .match file: MATCH with keys replaced by `over`, keys in `drop` left out."""
    g = dict(MATCH, **over)
    lines = ["[[group]]"] + [f"{k} = {toml_value(v)}" for k, v in g.items() if k not in drop]
    path.write_text("\n".join(lines) + "\n")
    return path


def case(tmp_path, name="pair1", match_over=None, **layout):
    """A cell NAME: tmp_path/gds/NAME.gds drawn by pair() and tmp_path/NAME.match.
    Returns the .match path."""
    (tmp_path / "gds").mkdir(exist_ok=True)
    pair(tmp_path / "gds" / f"{name}.gds", name, **layout)
    return match(tmp_path / f"{name}.match", **(match_over or {}))
