"""Layout of MDAC1 (spice/mdac1.spice) with its OTA (ota_m1), CMFB (cmfb), switches (tgate), comparators
(strongarm) and DAC select (dacsel).

Usage: $PYTHON_EXE layout/mdac1.py build/gds/mdac1.gds

Floorplan: two mirrored halves about a central spine, the p side of every differential pair on the left and
its n twin on the right; the comparator of the upper threshold is on the left, that of the lower one on the
right. Rows, bottom up: comparator capacitors, comparators and DAC select (p, n), comparator gate resistors,
CMFB capacitors, CMFB switches (n, p), CMFB and compensation capacitors, OTA (p, n, n), MDAC switches (n, p),
sampling capacitor array. Every device row has a channel below it: each terminal drops on Metal3 to a Metal4
track of its net; tracks of nets that leave the row end on a Metal5 line of the spine. Layers: M1/M2 inside
devices, M3 drops, M4 tracks, M5 spine and bottom plates, TM1 top plates.

Switches: each switch group of the schematic is one device of as few fingers as TALL allows (Magic extracts
every finger as a transistor), with staggered contacts (see staggered()). The summing nodes xp and xn, their
tracks and their spine lines are kept off the outputs: in amplify a capacitance from a summing node to its own
output, empty while sampling, sits across Cf and lowers the gain.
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
top = ly.create_cell("mdac1")
L = {name: ly.layer(*ld) for name, ld in {
    "act": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "v1": (19, 0), "m2": (10, 0),
    "v2": (29, 0), "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "nwell": (31, 0),
    "tv1": (125, 0), "tm1": (126, 0), "m5t": (67, 25)}.items()}
G = 0.005
TALL = 24.0                      # tallest switch finger, um
STAGGER = 0.3                    # part of a switch finger that each strip contacts
TRACK, SPINE = 0.7, 1.2          # Metal4 track and Metal5 spine pitches
SIDE = {"x": 1}                  # -1 draws the left half, mirrored
# comparator nets: u_ in the upper-threshold comparator (left), l_ in the lower one (right)
CMP_NETS = "tail xl xr ol or sp sn clkb clkd gip gin grp grn".split()
TWIN = dict(p.split(":") for p in "inp:inn outp:outn xp:xn bsp:bsn bfp:bfn o1n:o1p d1p:d1n s2p:s2n zp:zn "
            "vrefp:vrefn t65:t55 gup:glp gun:gln rup:rlp run:rln s1:s0 s1b:s0b "
            "cm_tAp:cm_tAn cm_bAp:cm_bAn cm_tBp:cm_tBn cm_bBp:cm_bBn".split())
TWIN |= {f"u_{n}": f"l_{n}" for n in CMP_NETS}
LEFT = set(TWIN)
TWIN |= {b: a for a, b in TWIN.items()}
# track order where it matters: each summing node between two vss shields as long as its track, so that it
# couples to its Cs and Cf plate nets alike and to no output; "-k" leaves a track empty, since at the 0.4 um
# track spacing each neighbour adds about 0.08 fF/um to the summing node. The CMFB output is shielded too:
# 29 fF from init kicked it at the end of init, and the output CM began 70 mV further from VCM.
FIRST = ["vss#xp", "-1", "xp", "-2", "vss#xp#2", "bsp", "bfp", "vss", "bfn", "bsn", "vss#xn#2", "-3", "xn", "-4", "vss#xn",
         "vss#cmfb", "cmfb", "vss#cmfb#2"]
FIRST_PAIR = ["vss", "-1", "xp", "-2", "tail", "-3", "xn", "-4", "vss#xn"]
# comparators: the held gate nets together, between supplies and the quiet inputs; every net that swings at
# the strobe (clkb, the latch and its outputs) between vss shields as long as its neighbours, since an
# uneven kick on a latch node is an offset (17 fF from clkb to one latch node and 1 fF to the other turned
# two decisions of eight)
CMP_MOVING = ["u_clkb", "u_clkd", "u_tail", "u_xl", "u_xr", "u_ol", "u_or", "u_sp", "u_sn", "s1", "s1b", "strobe"]
FIRST_CMP = ["vss", "vdd", "u_gip", "u_gin", "u_grp", "u_grn", "gup", "gun", "rup", "run"]
for _a, _b in zip(["run"] + CMP_MOVING, CMP_MOVING + ["pa"]):
    FIRST_CMP += [f"vss#{_a}#{_b}", _b]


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


def vres(w, l, x, ya, n1, n2):
    """Kit rppd standing upright (n1 at the bottom); the top contact steps aside on Metal2 so that its drop
    clears the bottom one."""
    cell = ly.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "b": "0"})
    box = cell.dbbox()
    dx, dy = snap(x - box.left), snap(ya - box.bottom)
    pcell("rppd", None, dx, dy, 0, cell)
    lo, hi = sorted(shapes(cell, "m1", 0, dx, dy), key=lambda e: e.center().y)
    bx, by = lo.center().x, lo.center().y
    via13(bx, by)
    tx, ty = hi.center().x, hi.center().y
    side = x + box.width() + 0.5
    sq("m1", tx, ty, 0.29)
    sq("v1", tx, ty, 0.19)
    rect("m2", tx - 0.2, ty - 0.2, side + 0.2, ty + 0.2)
    sq("v2", side, ty, 0.19)
    sq("m3", side, ty, 0.28, 0.4)
    return [(n1, bx, by), (n2, side, ty)], side + 0.5, ya + box.height()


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
    # a shield "vss#xn" is a vss track as long as xn's
    shields = {n: {-1, 1} for n in first if "#" in n and any(m in used for m in n.split("#")[1:])}
    gaps = {n: {-1, 1} for k, n in enumerate(first) if n.startswith("-") and
            any(m in used for m in first[max(0, k - 1):k + 2] if not m.startswith("-"))}
    for net in sorted(used | shields | gaps, key=lambda n: (first.index(n) if n in first else 99, TWIN.get(n, n) if n not in LEFT else n)):
        own = net in TWIN and used.get(net) == {-1 if net in LEFT else 1} and used.get(TWIN[net], set()) <= {1 if net in LEFT else -1}
        key = (min(net, TWIN[net]), "half") if own else (net, "full")
        if key not in keys:
            keys.append(key)
    heights = {}
    for k, (name, kind) in enumerate(keys):
        for net in ((name, TWIN[name]) if kind == "half" else (name,)):
            heights[net] = y0 + 0.3 + TRACK * k
    return heights, y0 + 0.3 + TRACK * len(keys)


def shield(net, ends):
    """A shield "vss#a#b" runs as far as the tracks of a and b, and of their twins."""
    parts = [m for m in net.split("#")[1:] for m in (m, TWIN.get(m, m)) if m in ends]
    return min(ends[m][0] for m in parts), max(ends[m][1] for m in parts)


def row(y0, items, well=False, gap=1.4, every=8.0, first=FIRST):
    """items: (placement, device) with placement "pair" (left as given, its twin on the right), "same" (both
    halves as given), "left" or "right" (one half only, as given). Devices go outward from the spine in list
    order."""
    halves = {-1: [], 1: []}
    for how, it in items:
        if how in ("pair", "same", "left"):
            halves[-1].append(it)
        if how == "pair":
            halves[1].append(twin(it))
        if how in ("same", "right"):
            halves[1].append(it)
    tie = "vdd" if well else "vss"
    used = {tie: {-1, 1}}
    for side, its in halves.items():
        for it in its:
            for n in nets_of(it):
                used.setdefault(n, set()).add(side)
    heights, ytr = channel(y0, used, first)
    x0 = inner_edge()
    tall = max(it[2] / it[4] if it[0] is mos else 1.0 for its in halves.values() for it in its)
    ya = ytr + 1.6
    pins, ytop, far = [], ya, 0.0
    for side, its in halves.items():
        SIDE["x"] = side
        x, last = x0, -99.0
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
            rect("nwell", x0 - 1.0, ya - 0.6, x + 1.0, ytop + 0.2)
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
            tracks_all.append((net.split("#")[0], *shield(net, ends), heights[net]))
    SECTIONS.append((y0, ytop + 1.2))
    return ytop + 1.2


# ---- capacitors: bottom plate on Metal5, top plate out through TopMetal1 to a Metal5 post beside it ----
def caps(y0, lines, first=FIRST, pitch=4.0):
    """lines: capacitor rows, each a list of (size, top net, bottom net) for the left half outward from the
    centre; the right half holds their twins. Each row of capacitors has its channel below it, and Metal5
    strips from the bottom plates and the top-plate posts drop to it, so that no track runs under another
    net's plate."""
    y = y0
    x0 = inner_edge()
    for i, line in enumerate(lines):
        size = max(u[0] for u in line)
        used = {}
        for side in (-1, 1):
            for u in line:
                for n in u[1:]:
                    used.setdefault(n if side < 0 else TWIN.get(n, n), set()).add(side)
        # the track order flips from line to line, so that xp and xn take each place equally often
        heights, ytr = channel(y, used, first if i % 2 else first[::-1])
        yu = ytr + 0.8
        ends = {}
        for side in (-1, 1):
            SIDE["x"] = side
            x = x0 + 0.6
            for s, tnet, bnet in line:
                if side > 0:
                    tnet, bnet = TWIN.get(tnet, tnet), TWIN.get(bnet, bnet)
                pcell("cmim", {"w": f"{s}u", "l": f"{s}u"}, x, yu)
                yc = yu + s / 2
                post = x + s + 1.6
                rect("tm1", x + s - 1.0, yc - 0.85, post + 0.65, yc + 0.85)
                sq("tv1", post, yc, 0.42)
                rect("m5", post - 0.31, heights[tnet] - 0.3, post + 0.31, yu + s + 0.6)
                rect("m5", x + s / 2 - 0.31, heights[bnet] - 0.3, x + s / 2 + 0.31, yu)
                for net, px in ((bnet, x + s / 2), (tnet, post)):
                    sq("v4", px, heights[net], 0.19)
                    lo, hi = ends.get(net, (side * px, side * px))
                    ends[net] = (min(lo, side * px), max(hi, side * px))
                x += s + pitch
        SIDE["x"] = 1
        for net, (lo, hi) in ends.items():
            tracks_all.append((net, lo, hi, heights[net]))
        for net in heights:
            if "#" in net:
                tracks_all.append((net.split("#")[0], *shield(net, ends), heights[net]))
        y = yu + size + 1.6
    SECTIONS.append((y0, y + 1.0))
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


NMOS, PMOS = "nmos", "pmos"
BAR = {"ps": "psb", "pse": "pseb", "pa": "pab", "pae": "paeb", "init": "initb", "up": "upb", "mid": "midb",
       "dn": "dnb", "pseb": "pse"}
# MDAC switches of the p side, from the spine outward: (units, a, b, phase). The dummies (a = b = xp, closed
# on pseb) sit next to the spine; the summing-node switch has its xp end towards the other xp switches and its
# outp end towards the outp ones.
M_SW = [(3, "xp", "xp", "pseb"), (1, "xp", "vcm", "init"), (10, "xp", "outp", "pse"), (1, "outp", "vcm", "init"),
        (3, "bfp", "outp", "pa"), (2, "bsp", "vrefp", "up"), (2, "bsp", "vcm", "mid"), (2, "bsp", "vrefn", "dn"),
        (1, "inp", "bsp", "ps"), (1, "inp", "bfp", "ps")]
# CMFB switched-capacitor switches of the p side (a, b, phase): capacitor A on one phase, B on the other
CM_SW = [("cm_tAp", "vcm", "pae"), ("cm_bAp", "vbn", "pae"), ("cm_tAp", "outp", "pse"), ("cm_bAp", "cmfb", "pse"),
         ("cm_tBp", "vcm", "pse"), ("cm_bBp", "vbn", "pse"), ("cm_tBp", "outp", "pae"), ("cm_bBp", "cmfb", "pae")]


def sa():
    """The upper-threshold StrongARM comparator (strongarm.sch) as (nmos items, pmos items) of the left half;
    the lower one is its twin."""
    c = {n: "u_" + n for n in CMP_NETS}
    inp, inn, refp, refn, op, on = "gup", "gun", "rup", "run", "s1", "s1b"
    n = [(mos, NMOS, 1.5, 0.5, 1, inp, c["clkb"], c["gip"]), (mos, NMOS, 1.5, 0.5, 1, inn, c["clkb"], c["gin"]),
         (mos, NMOS, 6, 1, 2, c["xl"], c["gip"], c["tail"]), (mos, NMOS, 6, 1, 2, c["xr"], c["gin"], c["tail"]),
         (mos, NMOS, 1.5, 0.13, 1, c["tail"], c["clkd"], "vss"),
         (mos, NMOS, 6, 1, 2, c["xl"], c["grn"], c["tail"]), (mos, NMOS, 6, 1, 2, c["xr"], c["grp"], c["tail"]),
         (mos, NMOS, 1.5, 0.5, 1, refp, c["clkb"], c["grp"]), (mos, NMOS, 1.5, 0.5, 1, refn, c["clkb"], c["grn"]),
         (mos, NMOS, 4, 0.5, 1, c["ol"], c["or"], c["xl"]), (mos, NMOS, 4, 0.5, 1, c["or"], c["ol"], c["xr"]),
         (mos, NMOS, 1, 0.13, 1, op, on, c["sp"]), (mos, NMOS, 1, 0.13, 1, c["sp"], c["ol"], "vss"),
         (mos, NMOS, 1, 0.13, 1, on, op, c["sn"]), (mos, NMOS, 1, 0.13, 1, c["sn"], c["or"], "vss"),
         (mos, NMOS, 0.5, 0.13, 1, c["clkb"], "strobe", "vss"), (mos, NMOS, 0.5, 0.13, 1, c["clkd"], c["clkb"], "vss")]
    p = [(mos, PMOS, 3, 0.5, 1, c["gip"], "strobe", inp), (mos, PMOS, 3, 0.5, 1, c["gin"], "strobe", inn),
         (mos, PMOS, 3, 0.5, 1, c["grp"], "strobe", refp), (mos, PMOS, 3, 0.5, 1, c["grn"], "strobe", refn),
         (mos, PMOS, 4, 0.5, 1, c["ol"], c["or"], "vdd"), (mos, PMOS, 4, 0.5, 1, c["or"], c["ol"], "vdd"),
         (mos, PMOS, 0.5, 0.13, 1, c["ol"], "strobe", "vdd"), (mos, PMOS, 0.5, 0.13, 1, c["or"], "strobe", "vdd"),
         (mos, PMOS, 0.5, 0.13, 1, c["xl"], "strobe", "vdd"), (mos, PMOS, 0.5, 0.13, 1, c["xr"], "strobe", "vdd"),
         (mos, PMOS, 1, 0.13, 1, op, c["ol"], "vdd"), (mos, PMOS, 1, 0.13, 1, op, on, "vdd"),
         (mos, PMOS, 1, 0.13, 1, on, c["or"], "vdd"), (mos, PMOS, 1, 0.13, 1, on, op, "vdd"),
         (mos, PMOS, 1, 0.13, 1, c["clkb"], "strobe", "vdd"), (mos, PMOS, 1, 0.13, 1, c["clkd"], c["clkb"], "vdd")]
    return n, p


# DAC select (dacsel.sch): the up path on the left beside the upper comparator, dn and mid on the right
DS_N = {-1: [(mos, NMOS, 0.5, 0.13, 1, "s1n", "s1", "vss"), (mos, NMOS, 1, 0.13, 1, "upb", "pa", "nu"),
             (mos, NMOS, 1, 0.13, 1, "nu", "s1", "vss"), (mos, NMOS, 1, 0.13, 1, "up", "upb", "vss")],
        1: [(mos, NMOS, 0.5, 0.13, 1, "s0n", "s0", "vss"), (mos, NMOS, 1, 0.13, 1, "dnb", "pa", "nd"),
            (mos, NMOS, 1, 0.13, 1, "nd", "s0n", "vss"), (mos, NMOS, 1, 0.13, 1, "dn", "dnb", "vss"),
            (mos, NMOS, 1.5, 0.13, 1, "midb", "pa", "nm1"), (mos, NMOS, 1.5, 0.13, 1, "nm1", "s0", "nm2"),
            (mos, NMOS, 1.5, 0.13, 1, "nm2", "s1n", "vss"), (mos, NMOS, 1, 0.13, 1, "mid", "midb", "vss")]}
DS_P = {-1: [(mos, PMOS, 1, 0.13, 1, "s1n", "s1", "vdd"), (mos, PMOS, 1, 0.13, 1, "upb", "pa", "vdd"),
             (mos, PMOS, 1, 0.13, 1, "upb", "s1", "vdd"), (mos, PMOS, 2, 0.13, 1, "up", "upb", "vdd")],
        1: [(mos, PMOS, 1, 0.13, 1, "s0n", "s0", "vdd"), (mos, PMOS, 1, 0.13, 1, "dnb", "pa", "vdd"),
            (mos, PMOS, 1, 0.13, 1, "dnb", "s0n", "vdd"), (mos, PMOS, 2, 0.13, 1, "dn", "dnb", "vdd"),
            (mos, PMOS, 1, 0.13, 1, "midb", "pa", "vdd"), (mos, PMOS, 1, 0.13, 1, "midb", "s0", "vdd"),
            (mos, PMOS, 1, 0.13, 1, "midb", "s1n", "vdd"), (mos, PMOS, 2, 0.13, 1, "mid", "midb", "vdd")]}

PORTS = ("inp inn outp outn ps psb pse pseb pa pab pae paeb strobe init initb vrefp vrefn vcm vcmi t55 t65 vbn vbp "
         "pd s1 s0 vdd vss").split()
SECTIONS = []     # (y0, y1) of each row or group of capacitor lines, in drawing order
EDGES = []        # the inner edge of each section, where the spine beside it ends


def inner_edge():
    k = len(SECTIONS)
    return EDGES[k] if k < len(EDGES) else 150.0


def draw():
    """Every row and capacitor line, bottom up; returns the top edge."""
    top.clear()
    tracks_all.clear()
    SECTIONS.clear()
    y = 0.0
    # comparators: held gate capacitors, then pmos and nmos with the DAC select, then the gate resistors
    y = caps(y, [[(12.9, "u_gip", "vss"), (12.9, "u_gin", "vss"), (12.9, "u_grp", "vss"), (12.9, "u_grn", "vss")]],
             first=FIRST_CMP)
    y = row(y, [("pair", it) for it in sa()[1]] + [("left", it) for it in DS_P[-1]] + [("right", it) for it in DS_P[1]],
            well=True, first=FIRST_CMP)
    y = row(y, [("pair", it) for it in sa()[0]] + [("left", it) for it in DS_N[-1]] + [("right", it) for it in DS_N[1]],
            first=FIRST_CMP)
    rg = 38.0
    y = row(y, [("left", (vres, 0.5, rg, "inp", "gup")), ("left", (vres, 0.5, rg, "inn", "gun")),
                ("right", (vres, 0.5, rg, "inp", "glp")), ("right", (vres, 0.5, rg, "inn", "gln")),
                ("pair", (vres, 0.5, rg, "t65", "rup")), ("pair", (vres, 0.5, rg, "t55", "run"))], first=[])
    y = caps(y + 1.0, [[(5.7, "cm_tAp", "cm_bAp"), (5.7, "cm_tBp", "cm_bBp")]])
    y = row(y, [("pair", tg(1, a, b, ph)) for a, b, ph in CM_SW]
            + [("left", tg(1, "cmfb", "vbn", "init")), ("right", (mos, NMOS, 0.5, 0.13, 1, "cm_initb", "init", "vss"))])
    y = row(y, [("pair", tgp(1, a, b, BAR[ph])) for a, b, ph in CM_SW]
            + [("left", tgp(1, "cmfb", "vbn", "cm_initb")), ("right", (mos, PMOS, 1, 0.13, 1, "cm_initb", "init", "vdd"))],
            well=True)
    # CMFB sensing capacitors, then the OTA's compensation capacitors (28 um)
    y = caps(y, [[(8.1, "outp", "cmfb"), (28, "zp", "outp")]])
    y = row(y, [("pair", (mos, PMOS, 195, 0.5, 15, "outp", "o1n", "vdd")),
                ("pair", (mos, PMOS, 40, 0.5, 4, "o1n", "cm1", "vdd")), ("pair", (mos, PMOS, 0.5, 0.13, 1, "o1n", "pdb", "vdd")),
                ("left", (mos, PMOS, 0.5, 0.5, 1, "pdb", "init", "vdd")), ("right", (mos, PMOS, 0.5, 0.13, 1, "cm1", "pdb", "vdd")),
                ("left", (mos, PMOS, 1, 0.13, 1, "h1", "init", "vdd")), ("right", (mos, PMOS, 1, 0.13, 1, "h2", "init", "vdd")),
                ("left", (mos, PMOS, 4, 1, 1, "vcas1", "vbp", "h1")), ("right", (mos, PMOS, 4, 1, 1, "vcas2", "vbp", "h2"))],
            well=True)
    # 290 um in 8 legs: the LVS compare counts 1.18 um a bend and the kit's model 0.73 um, so few bends keep both
    # within 0.6 % of the schematic
    y = row(y, [("pair", (mos, NMOS, 39, 0.5, 6, "outp", "vcas2", "s2p")), ("pair", (mos, NMOS, 36, 1, 6, "s2p", "cmfb", "foot2")),
                ("same", (mos, NMOS, 30, 0.13, 6, "foot2", "pdb", "vss")), ("pair", (res, 1, 4.3, 0, "o1n", "zp")),
                ("pair", (res, 0.5, 35.42, 7, "o1n", "cm1")),
                ("left", (mos, NMOS, 1, 4, 1, "vcas2", "vcas2", "vss")), ("right", (mos, NMOS, 0.5, 0.5, 1, "pdb", "init", "vss"))])
    # input pair: one finger a device, ABBA a half, so ABBAABBA across the spine
    a, b = (mos, NMOS, 6, 1, 1, "d1p", "xn", "tail"), (mos, NMOS, 6, 1, 1, "d1n", "xp", "tail")
    y = row(y, [("same", a), ("same", b), ("same", b), ("same", a), ("pair", (mos, NMOS, 16, 0.5, 2, "o1n", "vcas1", "d1p")),
                ("same", (mos, NMOS, 8, 1, 2, "tail", "vbn", "foot1")), ("pair", (mos, NMOS, 0.5, 1, 1, "o1n", "vbn", "foot1")), ("same", (mos, NMOS, 4, 0.13, 1, "foot1", "pdb", "vss")),
                ("left", (mos, NMOS, 1, 3, 1, "vcas1", "vcas1", "tail"))], first=FIRST_PAIR)
    y = row(y, [("pair", tg(k, a, b, ph)) for k, a, b, ph in M_SW])
    y = row(y, [("pair", tgp(k, a, b, BAR[ph])) for k, a, b, ph in M_SW], well=True)
    # sampling array: Cs p, Cf p, Cs n, Cf n, 4 units each; every group has one unit in each line and one in
    # each column of the 4 x 4 array, so all four centroids fall on the array's centre; dummies (both plates on
    # vss) close it on all four sides, the spine side included
    d = (8.1, "vss", "vss")
    cs, cf, csn, cfn = (8.1, "xp", "bsp"), (8.1, "xp", "bfp"), (8.1, "xn", "bsn"), (8.1, "xn", "bfn")
    return caps(y + 1.0, [[d] * 4, [d, cs, cfn, d], [d, cf, csn, d], [d, csn, cf, d], [d, cfn, cs, d], [d] * 4])


# ---- spine: vertical Metal5 lines, one for each net that leaves its row, packed into slots either side of
# the centre; a slot holds several lines at different heights. Slot 0 is vss on both sides; above it the
# summing nodes, then vss again over their length, then their plate nets; the comparators' held gate nets
# likewise sit between vss lines; the outputs come late.
# "none#n" keeps a slot empty over n's length.
EARLY = (["vss", "u_gip", "u_gin", "u_grp", "u_grn", "vss#u_grn"] + [n for m in CMP_MOVING[:-1] for n in (m, f"vss#{m}")]
         + ["none#xp", "xp", "none#xp#2", "vss#xp", "bsp", "bfp", "vss#cmfb#0", "cmfb", "vss#cmfb", "vcm", "init",
            "initb", "pse", "pseb", "pa", "pab", "ps", "psb", "vrefp", "up", "upb", "mid", "midb", "dn", "dnb"])
LATE = ["o1n", "inp", "outp"]
# phase and DAC lines that switch while the summing nodes float: a line on each side, so that xp's tracks cross
# the same lines as xn's (one pse line beside xp's tracks and none beside xn's gave 0.3 mV of offset)
BOTH = {"pse", "pseb", "ps", "psb", "pa", "pab", "up", "upb", "mid", "midb", "dn", "dnb"}


def spine_lines(ybottom):
    ys = {}
    for net, lo, hi, ty in tracks_all:
        ys.setdefault(net, []).append(ty)
    span = {n: (min(v) - 0.4, max(v) + 0.4) for n, v in ys.items() if len(v) > 1 or n in PORTS}
    for n in PORTS:
        span.setdefault(n, (ybottom + 0.4, ybottom + 1.4))
    for n in EARLY:
        if "#" in n:
            got = [span[m] for m in (n.split("#")[1], TWIN.get(n.split("#")[1])) if m in span]
            if got:
                span[n] = (min(a for a, b in got), max(b for a, b in got))
    rest = sorted((n for n in span if n not in EARLY + LATE and TWIN.get(n, "") not in EARLY + LATE
                   and not (n in TWIN and n not in LEFT)), key=lambda n: -span[n][1])
    taken = {}        # (slot, side): [(lo, hi)]
    lines = []        # (net, x, lo, hi)

    def free(k, side, lo, hi):
        return all(hi + 1.0 < a or lo - 1.0 > b for a, b in taken.get((k, side), []))

    for n in EARLY + rest + LATE:
        if n not in span and TWIN.get(n) not in span:
            continue
        if n in TWIN:
            lo = min(span.get(n, (9e9, 0))[0], span.get(TWIN[n], (9e9, 0))[0])
            hi = max(span.get(n, (0, -9e9))[1], span.get(TWIN[n], (0, -9e9))[1])
            want = [(-1, n), (1, TWIN[n])]
        elif n.split("#")[0] in ("vss", "none") or n in BOTH:
            (lo, hi), want = span[n], [(-1, n.split("#")[0]), (1, n.split("#")[0])]
        else:
            (lo, hi), want = span[n], None
        k = 0
        while True:
            sides = [s for s, _ in want] if want else None
            if want and all(free(k, s, lo, hi) for s in sides):
                break
            if not want and (free(k, -1, lo, hi) or free(k, 1, lo, hi)):
                want = [(-1 if free(k, -1, lo, hi) else 1, n)]
                break
            k += 1
        for side, net in want:
            taken.setdefault((k, side), []).append((lo, hi))
            if net in span or net == "vss":
                a, b = span.get(net, (lo, hi)) if n.split("#")[0] != "vss" else (lo, hi)
                if n in BOTH:
                    a, b = lo, hi
                lines.append((net, side * (k + 0.5) * SPINE, a, b))
    return lines


# the first pass finds which nets cross each row; the second draws each row from the spine's edge beside it
y = draw()
LINES = spine_lines(0.0)
EDGES[:] = [max([abs(x) for _, x, lo, hi in LINES if lo < y1 and hi > y0] + [0.0]) + 2.0 for y0, y1 in SECTIONS]
y = draw()
assert LINES == spine_lines(0.0)

for net, lo, hi, ty in tracks_all:
    here = [x for n, x, a, b in LINES if n == net and a <= ty <= b]
    for sx in here:
        lo, hi = min(lo, sx), max(hi, sx)
        sq("v4", sx, ty, 0.19)
    rect("m4", lo - 0.3, ty - 0.15, hi + 0.3, ty + 0.15, absolute=True)
labelled = set()
for net, sx, lo, hi in LINES:
    rect("m5", sx - 0.2, lo, sx + 0.2, hi, absolute=True)
    if net in PORTS and net not in labelled:
        labelled.add(net)
        top.shapes(L["m5t"]).insert(pya.DText(net, pya.DTrans(pya.DVector(sx, lo + 0.4))))

# the kit's cells that staggered() copied are left unplaced
for c in [c for c in ly.top_cells() if c.name != "mdac1"]:
    c.prune_cell()
ly.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/mdac1.gds")
print(f"mdac1: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
