"""Layout of the sample-and-hold (spice/sh.spice) with its OTA (ota_sh), CMFB (cmfb) and switches (tgate).

Usage: $PYTHON_EXE layout/sh.py build/gds/sh.gds

Floorplan: two mirrored halves about a central spine, the p side of every differential pair on the left and
its n twin on the right. Rows, bottom up: CMFB capacitors, CMFB switches (n, p), OTA and CMFB capacitors,
OTA (p, n, n), S/H switches (n, p), sampling capacitor array. Every device row has a channel below it: each
terminal drops on Metal3 to a Metal4 track of its net; tracks of nets that leave the row end on a Metal5
line of the spine. Layers: M1/M2 inside devices, M3 drops, M4 tracks, M5 spine and bottom plates, TM1 top plates.

Switches: each switch of the schematic is one device of as few fingers as TALL allows (Magic extracts every
finger as a transistor), with staggered contacts (see staggered()). The feedback switch and every track or
spine line near the summing nodes tp and tn are kept off the outputs, which in hold sit across the flipped
sampling capacitors: 10 fF there cost 2.4 % of gain.
"""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
os.environ.setdefault("KLAYOUT_PATH", KIT)
for sub in ("python", "python/pycell4klayout-api/source/python"):
    sys.path.insert(0, os.path.join(KIT, sub))
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("sh")
L = {name: ly.layer(*ld) for name, ld in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "nwell": (31, 0),
    "tv1": (125, 0), "tm1": (126, 0), "m5t": (67, 25)}.items()}
G = 0.005
TALL = 24.0                      # tallest switch finger, um
STAGGER = 0.3                    # part of a switch finger that each strip contacts
TRACK, SPINE = 0.7, 1.2          # Metal4 track and Metal5 spine pitches
SIDE = {"x": 1}                  # -1 draws the left half, mirrored
TWIN = dict(p.split(":") for p in "vinp:vinn outp:outn tp:tn bp:bn o1n:o1p d1p:d1n s2p:s2n zp:zn "
            "cm_tAp:cm_tAn cm_bAp:cm_bAn cm_tBp:cm_tBn cm_bBp:cm_bBn".split())
TWIN |= {b: a for a, b in TWIN.items()}
# track order where it matters: the summing nodes apart, each next to its own plate net or to the same quiet
# nets as its twin (tail, vss), never to the other summing node, an output, a drain of the input pair or vbn,
# which the CMFB capacitors kick at every phase
FIRST = ["tp", "bp", "vss", "bn", "tn"]
FIRST_PAIR = ["vss", "tp", "tail", "tn", "vss#tn"]
LEFT = {"vinp", "outp", "tp", "bp", "o1n", "d1p", "s2p", "zp", "cm_tAp", "cm_bAp", "cm_tBp", "cm_bBp"}


def snap(v):
    return round(round(v / G) * G, 3)


def rect(layer, x1, y1, x2, y2, absolute=False):
    """A box given in the half's own x (outward from the centre), or in absolute x."""
    s = 1 if absolute else SIDE["x"]
    top.shapes(L[layer]).insert(pya.DBox(snap(min(s * x1, s * x2)), snap(min(y1, y2)), snap(max(s * x1, s * x2)),
                                         snap(max(y1, y2))))


def sq(layer, x, y, a, b=None):
    b = a if b is None else b
    rect(layer, x - a / 2, y - b / 2, x + a / 2, y + b / 2)


def pcell(name, params, x, y, rot=0, cell=None):
    cell = cell or ly.create_cell(name, "SG13_dev", params)
    t = pya.DTrans(rot, False, pya.DVector(snap(x), snap(y)))
    if SIDE["x"] < 0:
        t = pya.DTrans(pya.DTrans.M90) * t
    top.insert(pya.DCellInstArray(cell.cell_index(), t))
    return cell


def shapes(cell, layer, rot=0, x=0, y=0):
    """A PCell's shapes on one layer, in the half's own coordinates."""
    t = pya.DTrans(rot, False, pya.DVector(snap(x), snap(y)))
    return sorted((t * p.bbox().to_dtype(ly.dbu) for p in pya.Region(cell.begin_shapes_rec(L[layer])).merged().each()),
                  key=lambda b: (b.left, b.bottom))


def via13(x, y):
    """Metal1 to Metal3 at one point."""
    sq("m1", x, y, 0.29)
    sq("v1", x, y, 0.19)
    sq("m2", x, y, 0.4)
    sq("v2", x, y, 0.19)
    sq("m3", x, y, 0.28, 0.4)


# ---- devices: each returns pins (net, x, y), Metal3 points that drop to the channel, and its far edge ----
def staggered(kind, w, l, ng):
    """The kit MOS with each strip contacted on part of the finger only, drain strips at the top and source
    strips at the bottom, so that no drain metal faces source metal across a gate. Full-height strips couple
    drain to source by 0.05 fF per um of width."""
    name = f"{kind}_w{w}_l{l}_ng{ng}_st"
    if ly.has_cell(name):
        return ly.cell(name)
    kit = ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
    cell = ly.create_cell(name)
    cell.copy_shapes(kit)
    h = w / ng
    strips = sorted(shapes(kit, "m1"), key=lambda b: b.left)
    conts = [c.dbbox() for c in kit.shapes(L["cont"]).each()]
    for layer in (L["cont"], L["m1"], ly.layer(8, 2)):
        cell.shapes(layer).clear()
    for c in conts:
        if not any(b.contains(c.center()) for b in strips):
            cell.shapes(L["cont"]).insert(c)
    for k, b in enumerate(strips):
        lo, hi = (h * (1 - STAGGER), h) if k % 2 == 0 else (0.0, h * STAGGER)
        kept = [c for c in conts if b.contains(c.center()) and c.bottom >= lo + 0.05 - 1e-6 and c.top <= hi - 0.05 + 1e-6]
        for c in kept:
            cell.shapes(L["cont"]).insert(c)
        y1 = min(c.bottom for c in kept) - 0.05 if k % 2 == 0 else b.bottom
        y2 = b.top if k % 2 == 0 else max(c.top for c in kept) + 0.05
        cell.shapes(L["m1"]).insert(pya.DBox(b.left, snap(y1), b.right, snap(y2)))
    return cell


def mos(kind, w, l, ng, x, ya, d, g, s, split=False):
    """A kit MOS; gates joined by a poly bar on top. Plain: strips d and s joined by Metal2 bars below the
    active. Split (switches): staggered contacts, the d bar across the top of the fingers and the s bar across
    the bottom, with the two pins at opposite ends of the device."""
    if split:
        x += 0.8
        cell = pcell(None, None, x, ya, cell=staggered(kind, w, l, ng))
    else:
        cell = pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, ya)
    strips = [b.center().x for b in shapes(cell, "m1", x=x, y=ya)]
    fingers = shapes(cell, "poly", x=x, y=ya)
    h = w / ng
    pins = []
    if split:
        bars = ((0, d, ya + h * (1 - STAGGER / 2)), (1, s, ya + h * STAGGER / 2))
    else:
        bars = ((0, d, ya - 0.55), (1, s, ya - 1.2))
    for k, net, yb in bars:
        mine = strips[k::2]
        for sx in mine:
            if not split:
                rect("m1", sx - 0.08, yb, sx + 0.08, ya + 0.1)
            sq("m1", sx, yb, 0.29)
            sq("v1", sx, yb, 0.19)
        # a split device's pins stand clear of the other net's strips: d left of the device, s right of its gate
        px = mine[0]
        if split:
            px = mine[0] - 0.75 if k == 0 else strips[-1] + 1.4
        rect("m2", min(px, mine[0]) - 0.2, yb - 0.2, max(px, mine[-1]) + 0.2, yb + 0.2)
        sq("v2", px, yb, 0.19)
        pins.append((net, px, yb))
    yg = ya + h + 0.33
    rect("poly", min(fingers[0].left, fingers[0].center().x - 0.15), ya + h + 0.1,
         max(fingers[-1].right, fingers[-1].center().x + 0.15), ya + h + 0.48)
    for f in fingers:
        sq("cont", f.center().x, yg, 0.16)
    gx = strips[-1] + 0.7
    rect("m1", fingers[0].center().x - 0.13, yg - 0.13, gx, yg + 0.13)
    via13(gx, yg)
    pins.append((g, gx, yg))
    return pins, strips[-1] + (1.6 if split else 0.9), ya + h + 0.6


def tap(x, ya, net, ptype, height=1.0):
    """Substrate (p+) or well (n+) tie, 1 um wide and as tall as the row's devices."""
    height = max(1.0, height)
    rect("act", x, ya, x + 1, ya + height)
    for cx in (x + 0.3, x + 0.7):
        for k in range(int((height - 0.2) / 0.4 + 1e-9)):
            sq("cont", cx, ya + 0.3 + 0.4 * k, 0.16)
    rect("m1", x + 0.1, ya + 0.1, x + 0.9, ya + height - 0.1)
    if ptype:
        rect("psd", x - 0.1, ya - 0.1, x + 1.1, ya + height + 0.1)
    via13(x + 0.5, ya + 0.5)
    return [(net, x + 0.5, ya + 0.5)], x + 1, ya + height


def res(w, l, b, x, ya, n1, n2):
    """Kit rppd; a straight one is turned so that both contacts face the channel."""
    cell = ly.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": str(b)})
    rot = 0 if b else 1
    box = pya.DTrans(rot, False, 0, 0) * cell.dbbox()
    dx, dy = snap(x - box.left), snap(ya - box.bottom)
    pcell("rppd", None, dx, dy, rot, cell)
    pins = []
    for e, net in zip(shapes(cell, "m1", rot, dx, dy), (n1, n2)):
        via13(e.center().x, e.center().y)
        pins.append((net, e.center().x, e.center().y))
    return pins, x + box.width(), ya + box.height()


def twin(item):
    return tuple(TWIN.get(v, v) if isinstance(v, str) else v for v in item)


def nets_of(item):
    return [v for v in (item[5:8] if item[0] is mos else item[-2:]) if isinstance(v, str)]


# ---- rows ----
tracks_all = []   # (net, x_lo, x_hi, y): Metal4 tracks, absolute x


def channel(y0, used, first=FIRST):
    """Track heights for the nets of a row. used: {net: set of sides}. A p net used on its own side only shares
    its height with its n twin, mirrored; any other net gets a track of its own across the row."""
    keys = []
    # a shield "vss#tn" is a vss track as long as tn's
    shields = {n: {-1, 1} for n in first if "#" in n and n.split("#")[1] in used}
    for net in sorted(used | shields, key=lambda n: (first.index(n) if n in first else 99, TWIN.get(n, n) if n not in LEFT else n)):
        own = net in TWIN and used[net] == {-1 if net in LEFT else 1}
        key = (min(net, TWIN[net]), "half") if own else (net, "full")
        if key not in keys:
            keys.append(key)
    heights = {}
    for k, (name, kind) in enumerate(keys):
        for net in ((name, TWIN[name]) if kind == "half" else (name,)):
            heights[net] = y0 + 0.3 + TRACK * k
    return heights, y0 + 0.3 + TRACK * len(keys)


def row(y0, items, well=False, gap=1.4, every=8.0, first=FIRST):
    """items: (placement, device) with placement "pair" (left as given, its twin on the right), "same" (both
    halves as given), "left" or "right" (one half only). Devices go outward from the spine in list order."""
    halves = {-1: [], 1: []}
    for how, it in items:
        if how in ("pair", "same", "left"):
            halves[-1].append(it)
        if how in ("pair", "right"):
            halves[1].append(twin(it))
        if how == "same":
            halves[1].append(it)
    tie = "vdd" if well else "vss"
    used = {tie: {-1, 1}}
    for side, its in halves.items():
        for it in its:
            for n in nets_of(it):
                used.setdefault(n, set()).add(side)
    heights, ytr = channel(y0, used, first)
    tall = max(it[2] / it[4] if it[0] is mos else 1.0 for its in halves.values() for it in its)
    ya = ytr + 1.6
    pins, ytop, far = [], ya, 0.0
    for side, its in halves.items():
        SIDE["x"] = side
        x, last = X0, -99.0
        for it in its:
            if x - last > every:
                p, x, _ = tap(x, ya, tie, not well, tall)
                pins += [(n, side * px, py) for n, px, py in p]
                last, x = x, x + gap
            if it[0] is mos:
                p, x, yt = mos(*it[1:5], x, ya, *it[5:])
            else:
                p, x, yt = it[0](*it[1:-2], x, ya, *it[-2:])
            pins += [(n, side * px, py) for n, px, py in p]
            ytop, x = max(ytop, yt), x + gap
        p, x, _ = tap(x, ya, tie, not well, tall)
        pins += [(n, side * px, py) for n, px, py in p]
        far = max(far, x)
        if well:
            rect("nwell", X0 - 1.0, ya - 0.6, x + 1.0, ytop + 0.2)
    SIDE["x"] = 1
    ends = {}
    for net, px, py in pins:
        rect("m3", px - 0.14, heights[net] - 0.15, px + 0.14, py + 0.2, absolute=True)
        sq("v3", px, heights[net], 0.19)
        lo, hi = ends.get(net, (px, px))
        ends[net] = (min(lo, px), max(hi, px))
    for net, (lo, hi) in ends.items():
        tracks_all.append((net, lo, hi, heights[net]))
    for net in heights:
        if "#" in net:
            tracks_all.append((net.split("#")[0], *ends[net.split("#")[1]], heights[net]))
    return ytop + 1.2


# ---- capacitors: bottom plate on Metal5, top plate out through TopMetal1 to a Metal5 post beside it ----
def caps(y0, lines):
    """lines: capacitor rows, each a list of (size, top net, bottom net) for the left half outward from the
    centre; the right half holds their twins. Tracks run under each row of capacitors."""
    y = y0
    for i, line in enumerate(lines):
        size = max(u[0] for u in line)
        used = {}
        for side in (-1, 1):
            for u in line:
                for n in u[1:]:
                    used.setdefault(n if side < 0 else TWIN.get(n, n), set()).add(side)
        # the track order flips from line to line, so that tp and tn take each place equally often
        heights, _ = channel(y, used, FIRST if i % 2 else FIRST[::-1])
        ends = {}
        for side in (-1, 1):
            SIDE["x"] = side
            x = X0 + 0.6
            for s, tnet, bnet in line:
                if side > 0:
                    tnet, bnet = TWIN.get(tnet, tnet), TWIN.get(bnet, bnet)
                pcell("cmim", {"w": f"{s}u", "l": f"{s}u"}, x, y + 0.6)
                yc = y + 0.6 + s / 2
                post = x + s + 1.6
                rect("tm1", x + s - 1.0, yc - 0.85, post + 0.65, yc + 0.85)
                sq("tv1", post, yc, 0.42)
                rect("m5", post - 0.31, y, post + 0.31, y + s + 1.2)
                for net, px in ((bnet, x + s / 2), (tnet, post)):
                    sq("v4", px, heights[net], 0.19)
                    lo, hi = ends.get(net, (side * px, side * px))
                    ends[net] = (min(lo, side * px), max(hi, side * px))
                x += s + 4.0
        SIDE["x"] = 1
        for net, (lo, hi) in ends.items():
            tracks_all.append((net, lo, hi, heights[net]))
        y += size + 1.6
    return y + 1.0


def fingers(w, tallest):
    """Fewest fingers of at most tallest um each, on a 10 nm width."""
    ng = 1
    while w / ng > tallest + 1e-9 or abs(w * 100 / ng - round(w * 100 / ng)) > 1e-6:
        ng += 1
    return ng


def tg(k, a, b, en):
    """k tgate units of one switch as one staggered device (nmos 4 um a unit), in as few fingers as the
    row's height allows: each finger is one PSP instance in the extracted netlist."""
    return (mos, "nmos", 4 * k, 0.5, fingers(4 * k, TALL), a, en, b, True)


def tgp(k, a, b, enb):
    """The pmos half (8 um a unit)."""
    return (mos, "pmos", 8 * k, 0.5, fingers(8 * k, TALL), a, enb, b, True)


BAR = {"p1": "p1b", "p2": "p2b", "p1e": "p1eb", "p2e": "p2eb", "init": "initb"}
# S/H switches of the p side, from the spine outward: (units, a, b, phase)
SH_SW = [(6, "outp", "tp", "p1e"), (1, "tp", "vcm", "init"), (1, "outp", "vcm", "init"), (3, "bp", "outp", "p2"),
         (5, "vinp", "bp", "p1")]
# CMFB switched-capacitor switches of the p side (a, b, phase): capacitor A on one phase, B on the other
CM_SW = [("cm_tAp", "vcm", "p1e"), ("cm_bAp", "vbn", "p1e"), ("cm_tAp", "outp", "p2e"), ("cm_bAp", "cmfb", "p2e"),
         ("cm_tBp", "vcm", "p2e"), ("cm_bBp", "vbn", "p2e"), ("cm_tBp", "outp", "p1e"), ("cm_bBp", "cmfb", "p1e")]

# the spine: centre lines for nets of both halves, then p lines to the left and n lines to the right
# vss at both ends ("vss#r" a second vss line), so that tp and tn have the same neighbour
CENTRE = ("vss vdd vcm vbn vbp init initb p1 p1b p2 p2b p1e p1eb p2e p2eb pd cmfb pdb tail vcas1 vcas2 foot2 cm1 "
          "cm_initb vss#r").split()
# tp beside quiet nets; outp, o1n and vinp far from it
PAIRS = "tp bp cm_tAp cm_bAp cm_tBp cm_bBp s2p d1p zp o1n vinp outp".split()
X0 = (len(CENTRE) / 2 + len(PAIRS)) * SPINE + 1.5
NMOS, PMOS = "nmos", "pmos"

y = 0.0
y = caps(y, [[(5.7, "cm_tAp", "cm_bAp"), (5.7, "cm_tBp", "cm_bBp")]])
y = row(y, [("pair", tg(1, a, b, ph)) for a, b, ph in CM_SW]
        + [("left", tg(1, "cmfb", "vbn", "init")), ("right", (mos, NMOS, 0.5, 0.13, 1, "cm_initb", "init", "vss"))])
y = row(y, [("pair", tgp(1, a, b, BAR[ph])) for a, b, ph in CM_SW]
        + [("left", tgp(1, "cmfb", "vbn", "cm_initb")), ("right", (mos, PMOS, 1, 0.13, 1, "cm_initb", "init", "vdd"))],
        well=True)
# CMFB sensing capacitors, then the OTA's compensation capacitors (28 um)
y = caps(y, [[(8.1, "outp", "cmfb"), (28, "zp", "outp")]])
y = row(y, [("pair", (mos, PMOS, 130, 0.5, 10, "outp", "o1n", "vdd")), ("pair", (mos, PMOS, 40, 0.5, 4, "o1n", "cm1", "vdd")),
            ("pair", (mos, PMOS, 0.5, 0.13, 1, "o1n", "pdb", "vdd")),
            ("left", (mos, PMOS, 0.5, 0.5, 1, "pdb", "init", "vdd")), ("right", (mos, PMOS, 0.5, 0.13, 1, "cm1", "pdb", "vdd")),
            ("left", (mos, PMOS, 1, 0.13, 1, "h1", "init", "vdd")), ("right", (mos, PMOS, 1, 0.13, 1, "h2", "init", "vdd")),
            ("left", (mos, PMOS, 4, 1, 1, "vcas1", "vbp", "h1")), ("right", (mos, PMOS, 4, 1, 1, "vcas2", "vbp", "h2"))],
        well=True)
# 144.5 um in 4 legs: the LVS compare counts 1.18 um a bend and the kit's model 0.73 um, so few bends keep
# both within 0.5 % of the schematic
y = row(y, [("pair", (mos, NMOS, 26, 0.5, 4, "outp", "vcas2", "s2p")), ("pair", (mos, NMOS, 24, 1, 4, "s2p", "cmfb", "foot2")),
            ("same", (mos, NMOS, 20, 0.13, 4, "foot2", "pdb", "vss")), ("pair", (res, 1, 7, 0, "o1n", "zp")),
            ("pair", (res, 0.5, 35.42, 3, "o1n", "cm1")),
            ("left", (mos, NMOS, 1, 4, 1, "vcas2", "vcas2", "vss")), ("right", (mos, NMOS, 0.5, 0.5, 1, "pdb", "init", "vss"))])
# input pair: one finger a device, ABBA a half, so ABBAABBA across the spine
A, B = (mos, NMOS, 6, 1, 1, "d1p", "tn", "tail"), (mos, NMOS, 6, 1, 1, "d1n", "tp", "tail")
y = row(y, [("same", A), ("same", B), ("same", B), ("same", A), ("pair", (mos, NMOS, 16, 0.5, 2, "o1n", "vcas1", "d1p")),
            ("same", (mos, NMOS, 8, 1, 2, "tail", "vbn", "foot1")), ("pair", (mos, NMOS, 0.5, 1, 1, "o1n", "vbn", "foot1")), ("same", (mos, NMOS, 4, 0.13, 1, "foot1", "pdb", "vss")),
            ("left", (mos, NMOS, 1, 3, 1, "vcas1", "vcas1", "tail"))], first=FIRST_PAIR)
y = row(y, [("pair", tg(k, a, b, ph)) for k, a, b, ph in SH_SW])
y = row(y, [("pair", tgp(k, a, b, BAR[ph])) for k, a, b, ph in SH_SW], well=True)
# sampling capacitors: 4 + 4 units of 100 fF, D P N P N D over D N P N P D, in a ring of dummies tied to vss
D, P, N = (8.1, "vss", "vss"), (8.1, "tp", "bp"), (8.1, "tn", "bn")
y = caps(y + 1.0, [[D] * 3, [N, P, D], [P, N, D], [D] * 3])

# ---- spine ----
PORTS = "vinp vinn outp outn p1 p1b p1e p1eb p2 p2b p2e p2eb init initb vcm vbn vbp pd vdd vss".split()
rows_of = {}
for net, lo, hi, ty in tracks_all:
    rows_of.setdefault(net, []).append(ty)
spine = {n: (k - (len(CENTRE) - 1) / 2) * SPINE for k, n in enumerate(CENTRE)}
for k, n in enumerate(PAIRS):
    spine[n] = -(len(CENTRE) / 2 + k + 0.5) * SPINE
    spine[TWIN[n]] = -spine[n]
for net, lo, hi, ty in tracks_all:
    if len(rows_of[net]) > 1 or net in PORTS:
        for sx in [spine[n] for n in spine if n.split("#")[0] == net]:
            lo, hi = min(lo, sx), max(hi, sx)
            sq("v4", sx, ty, 0.19)
    rect("m4", lo - 0.3, ty - 0.15, hi + 0.3, ty + 0.15)
for net, sx in spine.items():
    net = net.split("#")[0]
    ys = rows_of.get(net, [y / 2]) if len(rows_of.get(net, [])) > 1 or net in PORTS else None
    if ys:
        rect("m5", sx - 0.2, min(ys) - 0.4, sx + 0.2, max(ys) + 0.4)
        if net in PORTS and sx == spine[net]:
            top.shapes(L["m5t"]).insert(pya.DText(net, pya.DTrans(pya.DVector(sx, min(ys)))))

# the kit's cells that staggered() copied are left unplaced
for c in [c for c in ly.top_cells() if c.name != "sh"]:
    c.prune_cell()
ly.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sh.gds")
print(f"sh: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
