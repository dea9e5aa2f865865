import os

import pya

# device sizes; the pairs share sources in two-finger units, so the quad fingers come in fours
GM_FINGER_W = 6.0
GM_FINGERS = 16
GM_L = 0.13
BLEED_FINGER_W = 7.0
BLEED_FINGERS = 12
BLEED_L = 0.3
QUAD_FINGER_W = 6.0
QUAD_FINGERS = 8
QUAD_L = 0.13
LOAD_W = 4.0
LOAD_L = 4.6
TERM_W = 4.0
TERM_L = 0.5
CAP_SIDE = 36.0

# strap spans over the fingers; node x straps are kept narrow and spaced off their neighbours
GM_BANDS = [(0.0, 2.0), (2.8, 3.2), (5.55, 5.95)]
QUAD_BANDS = [(0.0, 0.5), (1.4, 3.55), (3.85, 6.0)]
BLEED_BANDS = [(0.5, 0.95), (2.0, 5.0), (6.05, 6.5)]

assert GM_FINGERS % 2 == 0 and BLEED_FINGERS % 2 == 0 and QUAD_FINGERS % 4 == 0

OUTPUT = os.environ.get("CORE_GDS", "build/gds/core.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "via3": (49, 0),
    "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0), "nwell": (31, 0), "topmetal1": (126, 0),
}
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

# metal2 shapes of every net, where columns may land
landing = {}


def snap(value):
    return round(value / 0.005) * 0.005


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def land(net, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    box("metal2", x1, y1, x2, y2)
    landing.setdefault(net, []).append(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(name, x1, y1, x2, y2, size=0.19, space=0.29):
    """fill a region with cuts, centred, at least one"""
    nx = max(1, int((x2 - x1 - size) // (size + space)) + 1)
    ny = max(1, int((y2 - y1 - size) // (size + space)) + 1)
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(x0 + i * (size + space))
            y = snap(y0 + j * (size + space))
            box(name, x, y, x + size, y + size)


def place(name, x, y, **params):
    # the kit's pcells are evaluated one at a time
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(layer[name])
    while not iterator.at_end():
        if not iterator.shape().is_text():
            found.append(iterator.shape().dbbox().transformed(iterator.dtrans()))
        iterator.next()
    return found


def mos_row(kind, finger_w, length, gates, strips, x0, y0, straps, buses, side=1, extend=None, bands=None):
    """one diffusion of fingers, gate contacts on one side, metal2 straps over the channel

    gates holds the net of each finger and strips the net of each source or drain strip
    (one more). A finger whose gate net equals both neighbouring strips is a dummy and
    is tied to its outer strip in metal1. straps lists the strip nets bottom to top, buses
    the gate nets from the channel outwards; side is 1 for gates above, -1 for below.
    bands gives each strap its own span above y0, otherwise they share the finger evenly.
    """
    count = len(gates)
    cell = place(kind, x0, y0, w=f"{finger_w * count:.3f}u", l=f"{length}u", ng=count)
    poly = sorted({(b.left, b.right): b for b in shapes_of(cell, "poly") if b.height() > finger_w}.values(),
                  key=lambda b: b.left)
    metal = sorted({(b.left, b.right) for b in shapes_of(cell, "metal1") if b.height() >= finger_w - 1e-6})
    assert len(poly) == count and len(metal) == count + 1, (kind, count, len(poly), len(metal))
    active = max(shapes_of(cell, "activ"), key=lambda b: b.area())
    left, right = x0 + active.left, x0 + active.right
    extend = extend or {}

    # source and drain straps
    gap = 0.3
    height = (finger_w - (len(straps) - 1) * gap) / len(straps)
    bands = bands or [(index * (height + gap), index * (height + gap) + height) for index in range(len(straps))]
    for net, (low, high) in zip(straps, bands):
        y1, y2 = y0 + low, y0 + high
        x1, x2 = extend.get(net, (left, right))
        land(net, x1, y1, x2, y2)
        for (m1, m2), strip in zip(metal, strips):
            if strip == net:
                centre = x0 + (m1 + m2) / 2
                box("metal1", centre - 0.105, y1, centre + 0.105, y2)
                vias("via1", centre - 0.095, y1 + 0.06, centre + 0.095, y2 - 0.06)

    # gate contacts and buses
    edge = y0 + finger_w if side > 0 else y0
    rows = {}
    for index, net in enumerate(buses):
        y1 = edge + side * (0.25 + index * 0.55)
        rows[net] = (y1, y1 + side * 0.3)
    spans = {}
    for index, (gate, net) in enumerate(zip(poly, gates)):
        centre = x0 + (gate.left + gate.right) / 2
        half = max(0.15, gate.width() / 2)
        box("poly", centre - half, edge + side * 0.10, centre + half, edge + side * 0.48)
        box("cont", centre - 0.08, edge + side * 0.25, centre + 0.08, edge + side * 0.41)
        dummy = strips[index] == net and strips[index + 1] == net
        if dummy:
            outer = metal[0] if index == 0 else metal[-1]
            reach = [x0 + outer[0], x0 + outer[1], centre - 0.105, centre + 0.105]
            box("metal1", x0 + outer[0], edge, x0 + outer[1], edge + side * 0.65)
            box("metal1", min(reach), edge + side * 0.20, max(reach), edge + side * 0.65)
            continue
        y1, y2 = rows[net]
        box("metal1", centre - 0.105, edge + side * 0.20, centre + 0.105, edge + side * max(0.65, abs(y2 - edge)))
        box("via1", centre - 0.095, (y1 + y2) / 2 - 0.095, centre + 0.095, (y1 + y2) / 2 + 0.095)
        low, high = spans.get(net, (centre, centre))
        spans[net] = (min(low, centre), max(high, centre))
    for net, (low, high) in spans.items():
        x1, x2 = extend.get(net, (low - 0.25, high + 0.25))
        land(net, x1, rows[net][0], x2, rows[net][1])
    return left, right


def dummy(kind, finger_w, length, count, x0, y0, side=1):
    """fingers on a diffusion of their own, strips and gates joined on one metal1 plate"""
    cell = place(kind, x0, y0, w=f"{finger_w * count:.3f}u", l=f"{length}u", ng=count)
    poly = [b for b in shapes_of(cell, "poly") if b.height() > finger_w]
    active = max(shapes_of(cell, "activ"), key=lambda b: b.area())
    left, right = x0 + active.left, x0 + active.right
    edge = y0 + finger_w if side > 0 else y0
    for gate in poly:
        centre = x0 + (gate.left + gate.right) / 2
        half = max(0.15, gate.width() / 2)
        box("poly", centre - half, edge + side * 0.10, centre + half, edge + side * 0.48)
        box("cont", centre - 0.08, edge + side * 0.25, centre + 0.08, edge + side * 0.41)
    box("metal1", left + 0.07, y0 if side > 0 else y0 + finger_w, right - 0.07, edge + side * 0.65)
    return left, right


def column(net, x, y1, y2, width=0.5):
    """metal3 strap with a via2 on every metal2 shape of its net that it crosses"""
    box("metal3", x - width / 2, y1, x + width / 2, y2)
    for shape in landing.get(net, []):
        a = pya.DBox(x - width / 2, y1, x + width / 2, y2) & shape
        if not a.empty() and a.height() > 0.29 and a.width() > 0.29:
            vias("via2", a.left + 0.05, a.bottom + 0.055, a.right - 0.05, a.top - 0.055)


def head(net, bar):
    """metal2 over a resistor head, joined by via1"""
    vias("via1", bar.left + 0.1, bar.bottom + 0.055, bar.right - 0.1, bar.top - 0.055)
    land(net, bar.left, bar.bottom, bar.right, bar.top)


def resistor(x, y, w, l):
    """rppd with its body from y to y + l; returns the bottom and top head bars"""
    cell = place("rppd", x - w / 2, y, w=f"{w}u", l=f"{l}u")
    bars = sorted((b.moved(x - w / 2, y) for b in shapes_of(cell, "metal1")), key=lambda b: b.bottom)
    return bars[0], bars[-1]


def label(name, net, x, y):
    number = LAYERS[name][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, x, y))


def tap(kind, x1, y1, x2, net):
    place(kind, x1, y1, w=f"{x2 - x1:.2f}u", l="1u")
    vias("via1", x1 + 0.3, y1 + 0.1, x2 - 0.3, y1 + 0.9)
    land(net, x1 + 0.2, y1 + 0.05, x2 - 0.2, y1 + 0.95)


def interleave(first, second, units, dummy, pair):
    """gate and strip nets of two devices in two-finger units, alternating, dummies at the ends"""
    gates, strips = [dummy], [dummy, dummy]
    for unit in range(2 * units):
        gate, drain = (first, pair[0]) if unit % 2 == 0 else (second, pair[1])
        gates += [gate, gate]
        strips += [drain, dummy]
    return gates + [dummy], strips + [dummy]


def pitch(length):
    return length + 0.38


# rf coupling capacitors, top plates on topmetal1 carry rf_p and rf_n
for sign, rf in ((-1, "rf_p"), (1, "rf_n")):
    x = -1.0 - CAP_SIDE if sign < 0 else 1.0
    place("cmim", x, 0, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")
    label("topmetal1", rf, x + CAP_SIDE / 2, CAP_SIDE / 2)

# quad widths and the column places that follow from them, from the quad groups outwards
half = QUAD_FINGERS // 2
quad_width = (2 * half + 2) * pitch(QUAD_L) + 0.3
quad_gap = 2.0
x_out = max(quad_gap / 2 + 0.25 * quad_width, LOAD_W / 2 + 0.5)
# end dummies sit on diffusion of their own tied to vss, so node x carries no dummy diffusion
dummy_gap = 0.25
centre_dummy = 2 * pitch(QUAD_L) + 0.3
quad_left = centre_dummy / 2 + dummy_gap
quad_right = quad_left + 2 * half * pitch(QUAD_L) + 0.3
x_far = quad_gap / 2 + 0.5 * quad_width
# the near column lands on its quad group's source strap, inside the group's last finger
x_near = min(quad_gap / 2 + 0.8 * quad_width, quad_right - 0.4)
x_lo = quad_gap / 2 + quad_width + 1.6
x_vss = (x_lo + 2.0, x_lo + 3.0)

# gm pair interdigitated, gates below towards the rf side
gm_gates, gm_strips = interleave("g_p", "g_n", GM_FINGERS // 2, "vss", ("x_p", "x_n"))
gm_width = len(gm_gates) * pitch(GM_L) + 0.3
# the gate columns and terminations sit under the gm row's ends, or outside the quad's vss columns
x_term = max(gm_width / 2 - 2.5, x_vss[1] + 1.5)
gm_bus = (-max(gm_width / 2, x_term + 1.0), max(gm_width / 2, x_term + 1.0))
y_term = CAP_SIDE + 3.0
y_ptap = y_term + TERM_L + 1.6
y_gm = y_ptap + 3.0
gm_left, gm_right = mos_row("nmos", GM_FINGER_W, GM_L, gm_gates, gm_strips, -gm_width / 2, y_gm,
                            ["vss", "x_p", "x_n"], ["g_p", "g_n"], side=-1, bands=GM_BANDS,
                            extend={"g_p": gm_bus, "g_n": gm_bus})

# substrate tie under the gm pair, dummy terminations tied to it
tap_half = max(gm_right + 6.0, x_term + 1.5 * TERM_W + 2.0)
tap("ptap1", -tap_half, y_ptap, tap_half, "vss")

# terminations with dummies, heads on g and vg_gm
for sign, g in ((-1, "g_p"), (1, "g_n")):
    bottom, upper = resistor(sign * x_term, y_term, TERM_W, TERM_L)
    head(g, bottom)
    head("vg_gm", upper)
    bottom, upper = resistor(sign * (x_term + TERM_W + 1.0), y_term, TERM_W, TERM_L)
    box("metal1", bottom.left, bottom.bottom, bottom.right, y_ptap + 0.5)
land("vg_gm", -x_term - TERM_W / 2, y_term + TERM_L + 0.13, x_term + TERM_W / 2, y_term + TERM_L + 0.43)
label("metal2", "vg_gm", 0, y_term + TERM_L + 0.28)

# gate columns down to the capacitor bottom plates, kept outside the lo wiring
for sign, g in ((-1, "g_p"), (1, "g_n")):
    x = sign * x_term
    column(g, x, CAP_SIDE + 0.5, y_gm - 0.2, width=1.0)
    box("metal5", x - 1.0, CAP_SIDE - 1.0, x + 1.0, CAP_SIDE + 1.5)
    box("metal4", x - 0.5, CAP_SIDE + 0.5, x + 0.5, CAP_SIDE + 1.5)
    vias("via3", x - 0.45, CAP_SIDE + 0.55, x + 0.45, CAP_SIDE + 1.45, space=0.29)
    vias("via4", x - 0.45, CAP_SIDE + 0.55, x + 0.45, CAP_SIDE + 1.45, space=0.29)

# switching quad, cross-coupled in two rows; each device in two halves placed diagonally
rows = [
    (("gate_p", "out_p"), ("gate_n", "out_n"), ("gate_n", "out_p"), ("gate_p", "out_n")),  # q1 q2 | q3 q4
    (("gate_p", "out_n"), ("gate_n", "out_p"), ("gate_n", "out_n"), ("gate_p", "out_p")),  # q4 q3 | q2 q1
]
y_quad = y_gm + GM_FINGER_W + 1.0

quad_rows = []
for index, devices in enumerate(rows):
    y = y_quad + index * (QUAD_FINGER_W + 2.0)
    # the second row reverses strap and bus order, so each output and each lo line sees the same neighbours
    order = ["out_p", "out_n"] if index == 0 else ["out_n", "out_p"]
    buses = ["gate_p", "gate_n"] if index == 0 else ["gate_n", "gate_p"]
    for group, x in enumerate((-quad_right, quad_left)):
        source = ("x_p", "x_n")[(group + index) % 2]
        gates, strips = [], [source]
        for gate, drain in devices[2 * group:2 * group + 2]:
            for finger in range(half):
                gates.append(gate)
                strips.append(drain if finger % 2 == 0 else source)
        span = (-quad_right, quad_right)
        mos_row("nmos", QUAD_FINGER_W, QUAD_L, gates, strips, x, y, [source] + order, buses, bands=QUAD_BANDS,
                extend={"out_p": span, "out_n": span,
                        "gate_p": (-quad_gap / 2 - quad_width - 2.0, span[1]),
                        "gate_n": (span[0], quad_gap / 2 + quad_width + 2.0)})

    # outer dummies out to the vss columns in metal1, the centre pair up the vss column on the centre line
    for sign in (-1, 1):
        outer = quad_right + dummy_gap
        dummy("nmos", QUAD_FINGER_W, QUAD_L, 1, outer if sign > 0 else -outer - pitch(QUAD_L) - 0.3, y)
    dummy("nmos", QUAD_FINGER_W, QUAD_L, 2, -centre_dummy / 2, y)
    vias("via1", -0.3, y + QUAD_BANDS[0][0] + 0.05, 0.3, y + QUAD_BANDS[0][1] - 0.05)
    land("vss", -0.4, y + QUAD_BANDS[0][0], 0.4, y + QUAD_BANDS[0][1])
    quad_rows.append(y)
y_quad_top = quad_rows[-1] + QUAD_FINGER_W + 1.2

assert x_near - x_far > 1.0 and x_far - x_out > 1.0 and x_term - x_vss[1] > 1.0

# lo columns at the sides of the quad
for sign, gate in ((-1, "gate_p"), (1, "gate_n")):
    column(gate, sign * x_lo, y_quad, y_quad_top + 1.0, width=0.6)
    label("metal3", gate, sign * x_lo, y_quad_top + 0.8)

# substrate tie between the quad and the bleed well
y_ptap2 = y_quad_top + 0.6
tap("ptap1", -x_vss[1] - 1.0, y_ptap2, x_vss[1] + 1.0, "vss")

# bleed pmos pair interdigitated in one well, gates above
bleed_gates, bleed_strips = interleave("vb_bleed", "vb_bleed", BLEED_FINGERS // 2, "vdd", ("x_p", "x_n"))
bleed_width = len(bleed_gates) * pitch(BLEED_L) + 0.3
y_bleed = y_ptap2 + 3.0
mos_row("pmos", BLEED_FINGER_W, BLEED_L, bleed_gates, bleed_strips, -bleed_width / 2, y_bleed,
        ["x_p", "vdd", "x_n"], ["vb_bleed"], bands=BLEED_BANDS, extend={"vb_bleed": (-bleed_width / 2 - 2.5, bleed_width / 2)})
label("metal2", "vb_bleed", -bleed_width / 2 - 2.2, y_bleed + BLEED_FINGER_W + 0.4)
y_ntap = y_bleed + BLEED_FINGER_W + 1.5
tap("ntap1", -bleed_width / 2 + 0.5, y_ntap, bleed_width / 2 - 0.5, "vdd")
box("nwell", -bleed_width / 2 - 1.0, y_bleed - 1.0, bleed_width / 2 + 1.0, y_ntap + 1.5)
# the vdd columns take the near node x places, free above the first quad row
x_vdd = x_near
assert bleed_width / 2 - x_near > 0.5

# loads with dummies, heads up to vdd
y_load = y_ntap + 3.5
x_load = x_out
for sign, out in ((-1, "out_p"), (1, "out_n")):
    bottom, upper = resistor(sign * x_load, y_load, LOAD_W, LOAD_L)
    head(out, bottom)
    head("vdd", upper)
    bottom, upper = resistor(sign * (x_load + LOAD_W + 1.0), y_load, LOAD_W, LOAD_L)
    box("metal1", bottom.left, bottom.bottom, bottom.right, upper.top)
    head("vdd", upper)
y_rail = y_load + LOAD_L + 0.13
land("vdd", -x_load - 1.5 * LOAD_W - 1.0, y_rail, x_load + 1.5 * LOAD_W + 1.0, y_rail + 0.3)
label("metal2", "vdd", 0, y_rail + 0.15)

# node x, outputs, supplies
# each node x column stops at the last strap it joins; the near ones end at the first quad row
gm_band = {"x_p": GM_BANDS[1][0], "x_n": GM_BANDS[2][0]}
bleed_band = {"x_p": BLEED_BANDS[0][1], "x_n": BLEED_BANDS[2][1]}
for sign, (near, far) in ((-1, ("x_p", "x_n")), (1, ("x_n", "x_p"))):
    column(near, sign * x_near, y_gm + gm_band[near], y_quad + QUAD_BANDS[0][1])
    column(far, sign * x_far, y_gm + gm_band[far], y_bleed + bleed_band[far])
for sign, out in ((-1, "out_p"), (1, "out_n")):
    column(out, sign * x_out, y_quad, y_load)
    label("metal3", out, sign * x_out, y_load - 1.0)
for x in (-x_vdd, 0.0, x_vdd):
    column("vdd", x, y_bleed, y_rail + 0.3)
for y in quad_rows:
    for sign in (-1, 1):
        box("metal1", sign * (quad_right + dummy_gap + 0.07), y + 0.3, sign * (x_vss[1] + 0.5), y + 1.1)
    for sign in (-1, 1):
        vias("via1", sign * (x_vss[0] - 0.3), y + 0.35, sign * (x_vss[1] + 0.3), y + 1.05)
        land("vss", sign * (x_vss[0] - 0.4), y + 0.3, sign * (x_vss[1] + 0.4), y + 1.1)
for x in x_vss + tuple(-x for x in x_vss):
    column("vss", x, y_ptap, y_ptap2 + 1.0)
column("vss", 0.0, y_gm, y_ptap2 + 1.0)
label("metal2", "vss", 0, y_ptap + 0.5)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"core: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um written to {OUTPUT}")
