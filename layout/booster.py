import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("booster")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
LAYER = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]


# HELPERS
def box(layer, x0, y0, x1, y1):
    b = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(LAYER[layer]).insert(b.to_itype(ly.dbu))


def pcell(name, x, y, rotation=0, **params):
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def via(x, y, lower, upper):
    """Via stack from metal `lower` to metal `upper` at (x, y)."""
    first, last = METALS.index(lower), METALS.index(upper)
    for i in range(first, last + 1):
        # Inner pads are 0.38 um square to meet the minimum metal area.
        half = 0.145 if i in (first, last) else 0.19
        box(METALS[i], x - half, y - half, x + half, y + half)
        if i < last:
            box("v%d" % (i + 1), x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def cuts(layer, x0, y0, x1, y1, size=0.19, space=0.29, margin=0.05):
    """An array of via cuts filling a rectangle."""
    nx = max(1, int((x1 - x0 - 2 * margin + space) / (size + space) + 1e-6))
    ny = max(1, int((y1 - y0 - 2 * margin + space) / (size + space) + 1e-6))
    # Cut centres snap to the 5 nm grid, so that every cut keeps its exact size.
    cx = round((x0 + x1 - (nx - 1) * (size + space)) / 2 / 0.005) * 0.005
    cy = round((y0 + y1 - (ny - 1) * (size + space)) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x, y = cx + i * (size + space), cy + j * (size + space)
            box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(layer, y, x0, x1, width=0.3):
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(layer, x, y0, y1, width=0.3):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def label(layer, net, x, y):
    """A port or probe label with a small pin shape on a wire."""
    number = LAYERS[layer][0]
    top.shapes(ly.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1).to_itype(ly.dbu))
    top.shapes(ly.layer(number, 25)).insert(pya.DText(net, x, y))


# DEVICES
GATE = {
    "MST": "pbias", "MS1": "ve", "MS2": "vref2", "MS3": "vsd", "MS4": "vsd", "MOT": "enb",
    "MOV": "enb", "MI0": "pbias", "MSF1": "ve", "MSF2": "vs", "MR0": "pbias", "MR1": "vref2",
    "MDT": "nbias", "MD1": "vp", "MD2": "vpr", "MD3": "d1", "MD4": "d2", "MSN": "sense",
    "MSN2": "sense", "MOU1": "en", "MOU2": "en", "MOS": "enb", "MUP": "d1", "MD5": "d2",
    "MD6": "d5", "MDC": "vbn", "MDN": "d5", "MO5": "enb", "MCGN": "vbn", "MOC": "enb",
    "MPB": "pbias", "MBN": "vbn", "MBR": "vbn", "MOB": "enb", "MCL": "en", "MRS": "pbias",
    "MRK": "nbias", "MRD": "enb", "MEP": "en", "MEN": "en", "MCL2": "rel",
}

# Rows: MOS kind, body net, y of the Activ bottom.
ROWS = {
    "sink": ("n", "vss", 4.0),
    "drive": ("p", "vin", 15.2),
    "pair": ("n", "vss", 23.6),
    "bias": ("p", "vin", 30.7),
    "follower": ("p", "vp", 30.7),
    "replica": ("p", "vpr", 30.7),
    "amp": ("p", "stail", 37.6),
    "switch": ("n", "vss", 47.0),
}

# Islands of shared diffusion, one PCell a finger: row, x, finger width, length, then
# stripe nets and finger devices in turn. A dummy's gate is tied to its outer stripe.
ISLANDS = {
    "bias_off": ("sink", 9.3, 0.5, 0.45, "d5 MO5 vss MOB vbn"),
    "bias_res": ("sink", 11.9, 1, 2, "vss MBR rbn"),
    "bias_ref": ("sink", 15.2, 4, 1, "rbn MBN vbn"),
    "cascode": ("sink", 17.5, 8, 1, "d5 MDC d5y MDC d5 MDC d5y"),
    "mirror_sink": ("sink", 22.6, 4, 1,
                    "vss dum vss MDN cbn MDN vss MDN cbn MDN vss MD6 d5y MD6 "
                    "vss MDN cbn MDN vss MDN cbn MDN vss dum vss"),
    "cbn_off": ("sink", 40.1, 0.5, 0.45, "vss MOC cbn"),
    "buffer": ("sink", 41.9, 8, 1, "cbn MCGN gate MCGN cbn MCGN gate MCGN cbn MCGN gate MCGN "
               "cbn MCGN gate MCGN cbn MCGN gate MCGN cbn MCGN gate MCGN cbn"),
    "enable": ("drive", 0.5, 1, 0.45, "vin MEP enb"),
    "mirror_copy": ("drive", 2.4, 2, 2,
                    "vin dum vin MD4 d2 MD4 vin MD5 d5 MD5 vin MD5 d5 MD5 vin MD4 d2 MD4 vin dum vin"),
    "clamp": ("drive", 27.3, 2, 0.45, "gate MCL vin MCL2 gate"),
    "mirror_up": ("drive", 30.1, 4, 2,
                  "vin dum vin MUP gate MUP vin MUP gate MUP vin MD3 d1 MD3 "
                  "vin MUP gate MUP vin MUP gate MUP vin dum vin"),
    "mirror_off": ("drive", 59.8, 1, 0.45, "d1 MOU1 vin MOU2 d2"),
    "sense_off": ("pair", -1.2, 0.5, 0.45, "vss MOS sense"),
    "sense": ("pair", 0.5, 1, 1, "vss MSN sense MSN vss MSN sense MSN vss"),
    "sense_feed": ("pair", 6.9, 0.5, 4, "vss MSN2 dtail"),
    "tail": ("pair", 12.5, 2, 2, "vss MDT dtail MDT vss MDT dtail MDT vss MDT dtail MDT vss MDT dtail MDT vss"),
    "driver_1": ("pair", 39.5, 2, 1, "s1 MD1 d1 MD1 s1"),
    "driver_2": ("pair", 43.2, 2, 1, "s2 MD2 d2 MD2 s2"),
    "shifter": ("pair", 47.5, 4, 2, "sf2 MSF2 vp MSF2 sf2"),
    "units": ("bias", 0.5, 2, 2,
              "vin dum vin MST stail MST vin MPB vbn MPB vin MRS rel MRS vin MRS rel MRS "
              "vin MI0 vp MI0 vin MI0 vp MI0 vin MR0 vpr MR0 vin dum vin"),
    "follower": ("follower", 43.4, 2, 1, "vp dum vp MSF1 vss MSF1 vp dum vp"),
    "replica": ("replica", 53.7, 2, 1, "vpr dum vpr MR1 vss MR1 vpr dum vpr"),
    # ABBA in one diffusion would put a drain beside each dummy, so the secondary pair is AABBBBAA with
    # four 6 um fingers each: a common centroid, with stail at both ends.
    "amp_pair": ("amp", 0.5, 6, 3,
                 "stail dum stail MS1 vs MS1 stail MS2 vsd MS2 stail MS2 vsd MS2 stail MS1 vs MS1 stail dum stail"),
    # Its loads have sources of their own, so ABBA takes three islands between two dummies.
    "load_dummy_1": ("switch", 0.5, 4, 4, "vss dum vss"),
    "load_3a": ("switch", 5.8, 4, 4, "s3 MS3 vsd"),
    "load_4": ("switch", 11.1, 4, 4, "s4 MS4 vs MS4 s4"),
    "load_3b": ("switch", 20.78, 4, 4, "vsd MS3 s3"),
    "load_dummy_2": ("switch", 26.08, 4, 4, "vss dum vss"),
    "amp_off": ("switch", 31.4, 0.5, 0.45, "stail MOT vss MOV vs"),
    "release_off": ("switch", 34.0, 1, 0.45, "rel MRD vss"),
    "release_sink": ("switch", 35.8, 0.5, 2, "rel MRK vss"),
    "enable_n": ("switch", 39.6, 0.5, 0.45, "enb MEN vss"),
}

# Source and drain straps on Metal2: heights over the island's Activ bottom.
TRACKS = {
    "bias_off": {"d5": [0.25]},
    "cascode": {"d5": [0.25, 1.35], "d5y": [0.8]},
    "mirror_sink": {"cbn": [0.25], "d5y": [0.8]},
    "cbn_off": {"cbn": [0.25]},
    "buffer": {"cbn": [0.25, 0.8, 1.35, 1.9, 2.45, 3.0, 3.55],
               "gate": [4.1, 4.65, 5.2, 5.75, 6.3, 6.85, 7.4]},
    "enable": {"enb": [0.25]},
    "mirror_copy": {"d5": [0.25]},
    "clamp": {"gate": [0.3, 0.85, 1.4]},
    "mirror_up": {"gate": [0.3, 0.85, 1.4, 1.95, 2.5, 3.05, 3.6]},
    "mirror_off": {"d1": [0.25], "d2": [0.25]},
    "sense_off": {"sense": [0.25]},
    "sense_feed": {"dtail": [0.25]},
    "tail": {"dtail": [0.75]},
    "driver_1": {"d1": [0.25], "s1": [0.85]},
    "driver_2": {"d2": [0.25], "s2": [1.45]},
    "shifter": {"sf2": [0.25], "vp": [1.0]},
    "units": {"stail": [0.25], "rel": [0.25], "vp": [0.25], "vbn": [0.8], "vpr": [1.35]},
    "follower": {"vss": [0.25], "vp": [0.8]},
    "replica": {"vss": [0.25], "vpr": [1.35]},
    "amp_pair": {"vs": [0.25], "vsd": [0.85]},
    "load_3a": {"s3": [0.25]},
    "load_4": {"s4": [0.85], "vs": [1.45]},
    "load_3b": {"s3": [0.25]},
    "amp_off": {"stail": [0.25], "vs": [0.25]},
    "release_off": {"rel": [0.25]},
    "release_sink": {"rel": [0.25]},
    "enable_n": {"enb": [0.25]},
}

# Gate buses raised by this many steps, where an outer device's bus would cross an inner one's.
GATE_LEVELS = {"amp_pair": {"ve": 1}}
LEVEL_STEP = 0.6

TAP_GAP = {"n": 0.5, "p": 0.8}


def draw_island(name, row, x, w, l, spec):
    kind, body, y = ROWS[row]
    items = spec.split()
    nets, devices = items[0::2], items[1::2]
    pitch = l + 0.38
    sx = [x + 0.15 + i * pitch for i in range(len(nets))]

    # fingers
    for i in range(len(devices)):
        pcell("nmosHV" if kind == "n" else "pmosHV", x + i * pitch, y, w="%gu" % w, l="%gu" % l, ng=1)

    # gates
    # Each gate net gets poly heads and one Metal1 bus over the island. Diode and dummy stripes rise to it.
    groups = {}
    for i, device in enumerate(devices):
        if device == "dum":
            outer = i if i == 0 else i + 1
            groups[(nets[outer], i)] = ([i], [outer])
        else:
            groups.setdefault((GATE[device], None), ([], []))[0].append(i)
    for (net, _), (fingers, tied) in groups.items():
        if not tied:
            tied = [j for j, n in enumerate(nets) if n == net and (j in fingers or j - 1 in fingers)]
        yb = y + w + 0.185 + LEVEL_STEP * GATE_LEVELS.get(name, {}).get(net, 0)
        gx = [x + 0.34 + l / 2 + i * pitch for i in fingers]
        for g in gx:
            box("poly", g - l / 2, y + w, g + l / 2, yb + 0.295)
            box("cont", g - 0.08, yb + 0.065, g + 0.08, yb + 0.225)
        for j in tied:
            box("m1", sx[j] - 0.08, y + w, sx[j] + 0.08, yb + 0.29)
        ends = gx + [sx[j] for j in tied]
        half = max(0.2, (max(ends) - min(ends)) / 2 + 0.145)
        middle = (max(ends) + min(ends)) / 2
        box("m1", middle - half, yb, middle + half, yb + 0.29)

    # source and drain straps
    for net, heights in TRACKS.get(name, {}).items():
        xs = [s for s, n in zip(sx, nets) if n == net]
        for h in heights:
            for s in xs:
                via(s, y + h, "m1", "m2")
            hline("m2", y + h, min(xs) - 0.1, max(xs) + 0.1)

    # stripes of the body net run down to the tap
    for s, n in zip(sx, nets):
        if n == body:
            box("m1", s - 0.08, y - TAP_GAP[kind] - 0.5, s + 0.08, y)
    height = w + LEVEL_STEP * max(GATE_LEVELS.get(name, {}).values(), default=0)
    return x + len(devices) * pitch + 0.3, height


# PLACEMENT
extent = {}
for name, (row, x, w, l, spec) in ISLANDS.items():
    x1, h = draw_island(name, row, x, w, l, spec)
    a, b, height = extent.get(row, (x, x1, h))
    extent[row] = (min(a, x), max(b, x1), max(height, h))

# taps, wells and thick oxide
tgo = pya.Region()
for row, (x0, x1, height) in extent.items():
    kind, body, y = ROWS[row]
    tap_y = y - TAP_GAP[kind] - 1.0
    pcell("ptap1" if kind == "n" else "ntap1", x0 - 0.3, tap_y, w="%gu" % round(x1 - x0 + 0.6, 3), l="1u")
    if kind == "p":
        box("nwell", x0 - 0.92, tap_y - 0.62, x1 + 0.92, y + height + 0.62)
    tgo.insert(pya.DBox(x0 - 1.0, tap_y - 0.3, x1 + 1.0, y + height + 0.9).to_itype(ly.dbu))
# Thick-oxide rows closer than TGO.e (0.86 um) are merged.
top.shapes(LAYER["tgo"]).insert(tgo.sized(450).sized(-450))

# resistors along x
# XRS3 and XRS4 are two 50.5 um pieces in series each, in rows XRS3, XRS4, XRS4, XRS3.
pcell("rhigh", 1.7, 21.5, rotation=3, w="0.5u", l="51u", b="0")      # XRSF
pcell("rhigh", 33.11, 24.6, rotation=3, w="0.5u", l="5u", b="0")     # XRD1
pcell("rhigh", 33.11, 26.6, rotation=3, w="0.5u", l="5u", b="0")     # XRD2
for k in range(4):
    pcell("rhigh", 3.1, 53.1 + 1.4 * k, rotation=3, w="0.5u", l="50.5u", b="0")

# capacitors
# MIM.g allows 5625 um2 a device, so Cc is two 94 x 47 um halves in parallel.
CC_X = 84.4
pcell("cmim", CC_X, 0.6, w="94u", l="47u")                            # XCC
pcell("cmim", CC_X, 49.6, w="94u", l="47u")
box("m5", CC_X - 0.6, 48.2, CC_X + 94.6, 49.0)
box("tm1", CC_X + 0.4, 47.2, CC_X + 93.6, 50.0)
pcell("cmim", 1.0, 58.4, w="52u", l="52u")                            # XCS
pcell("cmim", 55.4, 34.6, w="26u", l="26u")                           # XCRL
pcell("cmim", 55.4, 64.2, w="26u", l="26u")                           # XCB
box("m5", 75.4, 61.2, 82.0, 63.6)


def post(x0, y0, x1, y1, lower):
    """A stack from metal `lower` up to TopMetal1 over a rectangle."""
    for i in range(METALS.index(lower), len(METALS)):
        box(METALS[i], x0, y0, x1, y1)
        if i + 1 < len(METALS):
            cuts("v%d" % (i + 1), x0, y0, x1, y1)
    cuts("tv1", x0, y0, x1, y1, size=0.42, space=0.42, margin=0.42)


# WIRING
# vss: three tap rows, follower and replica drains, resistor ends and capacitor bottoms
for x, y0, y1 in [(17.6, 3.0, 46.0), (38.2, 3.0, 22.6), (46.6, 22.6, 36.0)]:
    vline("m3", x, y0, y1)
    via(x, y0, "m1", "m3")
via(17.6, 22.6, "m1", "m3")
via(17.6, 46.0, "m1", "m3")
hline("m2", 30.95, 46.31, 56.61)
via(46.6, 30.95, "m2", "m3")
via(46.6, 36.0, "m3", "m4")
hline("m4", 36.0, 46.6, 56.0)
via(56.0, 36.0, "m4", "m5")
box("m1", 1.29, 21.02, 1.55, 22.5)
box("m5", 0.4, 45.6, 3.3, 58.4)
via(1.2, 46.0, "m1", "m5")
via(2.82, 55.65, "m1", "m5")
via(2.82, 57.05, "m1", "m5")
label("m3", "vss", 17.6, 10.0)

# vin: the two ntap rows
for x in [26.0, 35.5]:
    vline("m3", x, 13.9, 29.4)
    via(x, 13.9, "m1", "m3")
    via(x, 29.4, "m1", "m3")
label("m3", "vin", 26.0, 25.0)

# cbn: sink drains, off switch and buffer sources to the top plate of Cc
hline("m2", 4.25, 36.55, 42.05)
for h in TRACKS["buffer"]["cbn"]:
    hline("m2", 4.0 + h, 58.61, 61.25)
    cuts("v2", 59.4, 3.85 + h, 61.4, 4.15 + h, margin=0.055)
post(59.4, 4.1, 61.4, 7.7, "m3")
box("tm1", 59.4, 4.1, CC_X + 1.0, 7.7)
label("m3", "cbn", 60.4, 5.9)

# gate: buffer drains, pull-up drains and clamps
for h in TRACKS["clamp"]["gate"]:
    hline("m2", 15.2 + h, 29.11, 35.01)
for x in [45.0, 47.6, 50.2, 52.8]:
    box("m3", x - 0.4, 7.95, x + 0.4, 18.95)
    for y in [4.0 + h for h in TRACKS["buffer"]["gate"]] + [15.2 + h for h in TRACKS["mirror_up"]["gate"]]:
        cuts("v2", x - 0.4, y - 0.15, x + 0.4, y + 0.15, margin=0.055)
label("m3", "gate", 50.2, 14.0)

# d1, d2: mirror inputs, driver drains and off switches
vline("m3", 41.03, 19.53, 23.85)
via(41.03, 19.53, "m1", "m3")
via(41.03, 23.85, "m2", "m3")
via(41.03, 21.2, "m3", "m4")
hline("m4", 21.2, 41.03, 59.95)
vline("m3", 59.95, 15.45, 21.2)
via(59.95, 15.45, "m2", "m3")
via(59.95, 21.2, "m3", "m4")
label("m3", "d1", 41.03, 20.4)
vline("m3", 22.7, 17.53, 20.6)
via(22.7, 17.53, "m1", "m3")
hline("m4", 20.6, 22.7, 61.61)
for x, y in [(44.73, 23.85), (61.61, 15.45)]:
    vline("m3", x, 20.6, y)
    via(x, y, "m2", "m3")
for x in [22.7, 44.73, 61.61]:
    via(x, 20.6, "m3", "m4")
label("m3", "d2", 22.7, 19.0)

# d5, d5y: sink mirror input under its cascode
hline("m2", 4.25, 9.45, 17.65)
hline("m2", 4.8, 21.79, 31.03)
hline("m2", 5.35, 20.41, 25.0)
hline("m2", 15.45, 16.83, 25.0)
vline("m3", 25.0, 5.35, 15.45)
via(25.0, 5.35, "m2", "m3")
via(25.0, 8.33, "m1", "m3")
via(25.0, 15.45, "m2", "m3")
label("m3", "d5", 25.0, 11.0)

# vbn, rbn: buffer bias, its replica, cascode and capacitor
box("m1", 13.095, 8.185, 15.9, 8.475)
box("m1", 13.095, 5.185, 13.385, 8.475)
box("m1", 14.35, 4.15, 15.43, 4.45)
box("m1", 11.03, 4.5, 11.19, 5.6)
vline("m3", 11.11, 5.6, 31.5)
via(11.11, 5.6, "m1", "m3")
hline("m2", 31.5, 10.17, 11.11)
via(11.11, 31.5, "m2", "m3")
for x, y in [(16.5, 8.33), (18.6, 12.33), (42.8, 12.33)]:
    vline("m3", x, y, 12.9)
    via(x, y, "m1", "m3")
hline("m4", 12.9, 11.11, 42.8)
for x in [11.11, 16.5, 18.6, 39.0, 42.8]:
    via(x, 12.9, "m3", "m4")
vline("m3", 39.0, 12.9, 52.5)
via(39.0, 52.5, "m3", "m4")
hline("m4", 52.5, 39.0, 54.4)
via(54.4, 52.5, "m3", "m4")
vline("m3", 54.4, 52.5, 62.61)
via(54.4, 62.61, "m3", "m4")
hline("m4", 62.61, 54.4, 55.9)
via(55.9, 62.61, "m4", "m5")
box("m5", 55.4, 62.3, 56.4, 62.92)
cuts("tv1", 55.4, 62.3, 56.4, 62.92, size=0.42, space=0.42, margin=0.1)
box("tm1", 55.26, 61.98, 56.9, 66.6)
label("m4", "vbn", 30.0, 12.9)

# vp: subtractor source, follower, shifter drain, driver gate
box("m1", 41.8, 25.785, 42.45, 26.075)
hline("m2", 30.95, 29.21, 42.3)
hline("m2", 31.5, 42.3, 50.03)
vline("m3", 42.3, 25.93, 31.5)
via(42.3, 25.93, "m1", "m3")
via(42.3, 30.95, "m2", "m3")
via(42.3, 31.5, "m2", "m3")
vline("m3", 50.03, 24.6, 31.5)
via(50.03, 31.5, "m2", "m3")
via(50.03, 24.6, "m2", "m3")
label("m3", "vp", 42.3, 28.5)

# vpr: replica source and follower, driver gate
hline("m2", 32.05, 33.97, 53.85)
vline("m3", 45.4, 25.93, 32.05)
via(45.4, 25.93, "m1", "m3")
via(45.4, 32.05, "m2", "m3")
label("m3", "vpr", 45.4, 28.5)

# dtail, s1, s2, sf2: driver tail and degeneration
hline("m2", 24.35, 11.43, 32.83)
vline("m2", 11.43, 23.85, 24.35, width=0.5)
via(32.83, 24.35, "m1", "m2")
box("m1", 32.7, 24.12, 32.96, 26.58)
hline("m2", 24.45, 38.39, 39.65)
via(38.39, 24.45, "m1", "m2")
box("m1", 38.26, 24.9, 38.52, 26.58)
hline("m2", 25.05, 38.39, 43.35)
via(38.39, 25.05, "m1", "m2")
hline("m2", 23.85, 52.41, 52.98)
vline("m2", 52.98, 21.25, 23.85)
via(52.98, 21.25, "m1", "m2")

# stail: amplifier tail, its well and off switch
vline("m3", 5.41, 30.95, 36.3)
via(5.41, 30.95, "m2", "m3")
via(5.41, 36.3, "m1", "m3")
vline("m3", 31.55, 36.3, 47.25)
via(31.55, 36.3, "m1", "m3")
via(31.55, 47.25, "m2", "m3")

# vs, vsd: secondary amplifier outputs and loads, the pole capacitor, the shifter gate
for x, y0 in [(15.63, 37.85), (33.21, 47.25)]:
    vline("m3", x, y0, 51.9)
    via(x, y0, "m2", "m3")
    via(x, 51.9, "m3", "m4")
via(15.63, 48.45, "m2", "m3")
vline("m3", 51.2, 27.93, 51.9)
via(51.2, 27.93, "m1", "m3")
via(51.2, 51.9, "m3", "m4")
hline("m4", 51.9, 15.63, 51.2)
via(20.0, 51.9, "m4", "m5")
box("m5", 19.5, 51.4, 20.5, 52.4)
cuts("tv1", 19.5, 51.4, 20.5, 52.4, size=0.42, space=0.42, margin=0.29)
box("tm1", 19.18, 51.2, 20.82, 59.2)
label("m4", "vs", 35.0, 51.9)
box("m1", 7.995, 51.185, 23.265, 51.475)
vline("m3", 20.93, 38.45, 51.33)
via(20.93, 38.45, "m2", "m3")
via(20.93, 51.33, "m1", "m3")

# s3, s4: load degeneration, the two resistor pairs joined at their far ends
hline("m2", 47.25, 2.82, 25.31)
vline("m3", 2.82, 47.25, 52.85)
via(2.82, 47.25, "m2", "m3")
via(2.82, 52.85, "m1", "m3")
hline("m2", 47.85, 3.5, 11.25)
vline("m3", 3.5, 47.85, 54.25)
via(3.5, 47.85, "m2", "m3")
via(3.5, 54.25, "m2", "m3")
hline("m2", 54.25, 2.82, 3.5)
via(2.82, 54.25, "m1", "m2")
box("m1", 53.75, 54.02, 54.01, 55.88)
vline("m2", 53.88, 52.85, 57.05)
via(53.88, 52.85, "m1", "m2")
via(53.88, 57.05, "m1", "m2")

# ve, vref2: inputs to the pair, follower and replica
vline("m3", 6.6, 34.0, 44.53)
via(6.6, 44.53, "m1", "m3")
hline("m4", 34.0, 6.6, 45.8)
via(6.6, 34.0, "m3", "m4")
via(45.8, 34.0, "m3", "m4")
vline("m3", 45.8, 33.03, 34.0)
via(45.8, 33.03, "m1", "m3")
label("m3", "ve", 6.6, 37.0)
vline("m3", 13.0, 33.4, 43.93)
via(13.0, 43.93, "m1", "m3")
hline("m4", 33.4, 13.0, 57.2)
via(13.0, 33.4, "m3", "m4")
via(57.2, 33.4, "m3", "m4")
vline("m3", 57.2, 33.03, 33.4)
via(57.2, 33.03, "m1", "m3")
label("m3", "vref2", 13.0, 37.0)

# nbias: tail and release sink
vline("m3", 14.2, 25.93, 51.2)
via(14.2, 25.93, "m1", "m3")
hline("m4", 51.2, 14.2, 37.14)
via(14.2, 51.2, "m3", "m4")
via(37.14, 51.2, "m3", "m4")
vline("m3", 37.14, 47.83, 51.2)
via(37.14, 47.83, "m1", "m3")
label("m3", "nbias", 14.2, 36.0)

# en: enable inverter, clamp and mirror off switches
for x, y in [(1.07, 16.53), (27.87, 17.53), (60.78, 16.53)]:
    vline("m3", x, y, 20.0)
    via(x, y, "m1", "m3")
vline("m3", 40.165, 20.0, 47.83)
via(40.165, 47.83, "m1", "m3")
hline("m4", 20.0, 1.07, 60.78)
for x in [1.07, 27.87, 40.165, 60.78]:
    via(x, 20.0, "m3", "m4")
label("m3", "en", 40.165, 36.0)

# enb: inverter output to every off switch
hline("m2", 15.45, 1.48, 2.0)
vline("m3", 2.0, 13.5, 50.6)
via(2.0, 15.45, "m2", "m3")
hline("m4", 13.5, 2.0, 40.67)
for x, y in [(10.28, 4.83), (40.67, 4.83)]:
    vline("m3", x, y, 13.5)
    via(x, y, "m1", "m3")
for x in [2.0, 10.28, 40.67]:
    via(x, 13.5, "m3", "m4")
via(-0.635, 24.43, "m1", "m2")
hline("m2", 24.43, -0.635, 2.0)
via(2.0, 24.43, "m2", "m3")
hline("m2", 47.25, 38.3, 39.75)
hline("m4", 50.6, 2.0, 38.3)
via(2.0, 50.6, "m3", "m4")
for x, y, lower in [(32.38, 47.83, "m1"), (34.565, 48.33, "m1"), (38.3, 47.25, "m2")]:
    vline("m3", x, y, 50.6)
    via(x, y, lower, "m3")
    via(x, 50.6, "m3", "m4")

# rel: release delay node, its capacitor and the second clamp
vline("m3", 19.5, 21.6, 38.9)
via(19.5, 30.95, "m2", "m3")
hline("m4", 21.6, 19.5, 28.7)
via(19.5, 21.6, "m3", "m4")
via(28.7, 21.6, "m3", "m4")
vline("m3", 28.7, 17.53, 21.6)
via(28.7, 17.53, "m1", "m3")
hline("m4", 38.9, 19.5, 53.0)
via(19.5, 38.9, "m3", "m4")
hline("m2", 47.25, 34.15, 36.1)
vline("m3", 36.1, 38.9, 47.25)
via(36.1, 47.25, "m2", "m3")
via(36.1, 38.9, "m3", "m4")
via(53.0, 38.9, "m4", "m5")
box("m5", 52.5, 38.4, 53.5, 39.4)
cuts("tv1", 52.5, 38.4, 53.5, 39.4, size=0.42, space=0.42, margin=0.29)
box("tm1", 52.18, 38.08, 56.4, 39.72)

# sense: port, its off switch and the feed's gate
box("m1", 5.4, 24.785, 9.39, 25.075)
box("m1", 9.1, 24.285, 9.39, 25.075)
hline("m2", 23.85, -0.22, 2.03)
via(2.03, 23.85, "m1", "m2")
label("m1", "sense", 6.0, 24.93)

# pbias and vout
label("m1", "pbias", 20.0, 33.03)
label("m5", "vout", CC_X - 0.3, 20.0)

os.makedirs(os.path.join(ROOT, "build", "layout"), exist_ok=True)
ly.write(os.path.join(ROOT, "build", "layout", "booster.gds"))
