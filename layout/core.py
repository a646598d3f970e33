"""Layout of the core: slice row, last stages, sign stage and commutator."""

import sys

import klayout.db as db

# device, total width and length in um, fingers
SIZES = {
    "slice.xsp": ("pfet_01v8", 8.0, 0.15, 2),
    "slice.xsn": ("nfet_01v8", 3.0, 0.15, 1),
    "slice.xmp": ("pfet_01v8_lvt", 9.0, 0.5, 2),
    "slice.xmn": ("nfet_01v8_lvt", 3.0, 0.5, 1),
    "last.xm1": ("pfet_01v8", 5.0, 0.15, 2),
    "last.xm2": ("nfet_01v8", 8.0, 0.15, 2),
    "last.xm3": ("pfet_01v8", 17.0, 0.15, 4),
    "last.xm4": ("nfet_01v8", 2.6, 0.15, 1),
    "sign.xm1": ("pfet_01v8", 6.0, 0.15, 2),
    "sign.xm2": ("nfet_01v8", 3.0, 0.15, 1),
    "sign.xm3": ("pfet_01v8", 60.0, 0.15, 15),
    "sign.xm4": ("pfet_01v8", 3.0, 0.15, 1),
    "sign.xm5": ("nfet_01v8", 30.0, 0.15, 12),
    "sign.xm6": ("nfet_01v8", 30.0, 0.15, 12),
    "sign.xm7": ("pfet_01v8", 48.0, 0.15, 12),
    "sign.xm8": ("nfet_01v8", 10.5, 0.15, 3),
    "commutator.xmp": ("nfet_01v8_lvt", 120.0, 0.15, 24),
    "commutator.xmn": ("nfet_01v8_lvt", 120.0, 0.15, 24),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "dnwell": (64, 18), "met2.label": (69, 5), "met3.label": (70, 5),
}
CUTS = {"licon": 0.17, "mcon": 0.17, "via": 0.15, "via2": 0.2}

SD = 0.36             # source or drain stripe between gates
TAP = 0.33
TRACK0, TRACK = 0.45, 0.6
COLUMNS = 15


def finger(name):
    _, width, _, fingers = SIZES[name]
    return width / fingers


def height(name):
    _, _, length, fingers = SIZES[name]
    return fingers * length + (fingers + 1) * SD


ROW_REACH = max(finger(name) for name in SIZES if name.startswith(("slice.", "last.")))
PITCH = ROW_REACH + 1.5
CENTRE = PITCH * COLUMNS / 2

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))


def cut(layer, x, y):
    half = CUTS[layer] / 2
    x, y = snap(x), snap(y)
    rect(layer, x - half, y - half, x + half, y + half)


def spread(start, end, size, pitch):
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    first = (start + end) / 2 - (count - 1) * pitch / 2
    return [snap(first + index * pitch) for index in range(count)]


def label(layer, text, x, y):
    top.shapes(layout.layer(*LAYERS[layer + ".label"])).insert(db.DText(text, snap(x), snap(y)))


class Frame:
    """Offsets along x from a diffusion edge, away from the gate contacts."""

    def __init__(self, edge, flip=False):
        self.edge, self.sign = edge, -1 if flip else 1

    def x(self, offset):
        return self.edge + self.sign * offset

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, self.x(x1), y1, self.x(x2), y2)

    def track(self, index):
        return self.x(TRACK0 + TRACK * index)


class Device:
    def __init__(self, frame, bottom, top, stripes):
        self.frame, self.bottom, self.top, self.stripes = frame, bottom, top, stripes

    def tie(self, track, parity):
        for centre in self.stripes[parity::2]:
            self.frame.rect("met1", 0, centre - 0.13, TRACK0 + TRACK * track + 0.16, centre + 0.13)
            cut("via", self.frame.track(track), centre)

    def gate_to(self, track, y):
        self.frame.rect("met1", -0.6, self.top, -0.33, y + 0.15)
        self.frame.rect("met1", -0.6, y - 0.15, TRACK0 + TRACK * track + 0.2, y + 0.15)
        cut("via", self.frame.track(track), y)

    def middle(self):
        return (self.stripes[0] + self.stripes[1]) / 2


def mos(frame, name, y):
    """Fingers run along x from a poly bar beside the diffusion. A source or drain stripe
    runs out in met1 only as far as the tracks it ties, to keep wiring capacitance low."""
    length, fingers = SIZES[name][2:]
    width, top_y = finger(name), y + height(name)
    frame.rect("diff", 0, y, width, top_y)
    frame.rect("poly", -0.63, y, -0.3, top_y)
    stripes = [y + SD / 2 + index * (length + SD) for index in range(fingers + 1)]
    for centre in stripes[:-1]:
        frame.rect("poly", -0.3, centre + SD / 2, width + 0.13, centre + SD / 2 + length)
    for centre in stripes:
        frame.rect("li", 0.02, centre - 0.085, width - 0.02, centre + 0.085)
        frame.rect("met1", 0, centre - 0.13, width, centre + 0.13)
        for offset in spread(0.1, width - 0.1, 0.17, 0.34):
            cut("licon", frame.x(offset), centre)
        for offset in spread(0.1, width - 0.1, 0.17, 0.36):
            cut("mcon", frame.x(offset), centre)

    # gate contacts
    contacts = spread(y + 0.05, top_y - 0.05, 0.17, 0.34)
    for centre in contacts:
        cut("licon", frame.x(-0.465), centre)
    frame.rect("npc", -0.65, y - 0.05, -0.28, top_y + 0.05)
    frame.rect("li", -0.55, contacts[0] - 0.165, -0.38, contacts[-1] + 0.165)
    for centre in spread(contacts[0] - 0.165, contacts[-1] + 0.165, 0.17, 0.36):
        cut("mcon", frame.x(-0.465), centre)
    frame.rect("met1", -0.6, y - 0.1, -0.33, top_y + 0.1)
    return Device(frame, y, top_y, stripes)


def track(frame, index, low, high):
    x = frame.track(index)
    rect("met2", x - 0.15, low - 0.2, x + 0.15, high + 0.2)


def lane(x, low, high):
    rect("met2", x - 0.15, low - 0.2, x + 0.15, high + 0.2)
    cut("via2", x, low)
    cut("via2", x, high)


def tap_row(x1, x2, y):
    rect("tap", x1, y, x2, y + TAP)
    centre = y + TAP / 2
    rect("li", x1, centre - 0.085, x2, centre + 0.085)
    rect("met1", x1, centre - 0.13, x2, centre + 0.13)
    for x in spread(x1 + 0.12, x2 - 0.12, 0.17, 0.34):
        cut("licon", x, centre)
    for x in spread(x1 + 0.06, x2 - 0.06, 0.17, 0.36):
        cut("mcon", x, centre)
    return centre


# slice row, bottom up
ROW = {"ptap_low": 0.3}
y = 0.3 + TAP + 0.5
for name, gap in (("slice.xsn", 0.9), ("slice.xmn", 1.0), ("slice.xmp", 0.6), ("slice.xsp", 0.9),
                  ("last.xm3", 0.9), ("last.xm1", 0.9)):
    ROW[name] = y
    y += height(name) + gap
ROW["ntap"] = y
y += TAP + 0.6
ROW["ptap_high"] = y
y += TAP + 0.5
for name in ("last.xm2", "last.xm4"):
    ROW[name] = y
    y += height(name) + 0.9
ROW_TOP = y

X_BUS = (-2.5, -0.5)
VSS_LOW = (0.1, ROW["slice.xsn"] + height("slice.xsn") + 0.1)
G_BUS = (VSS_LOW[1] + 0.4, ROW["slice.xmp"] + height("slice.xmp"))
VDD = (G_BUS[1] + 0.4, ROW["ntap"] + TAP + 0.13)
VSS_HIGH = (VDD[1] + 0.4, ROW_TOP)


def column_x(index):
    return index * PITCH + 0.9


def column(index, line=None):
    """One slice, with the last stage of its code line above it. A dummy has no last stage."""
    frame = Frame(column_x(index))
    sp, mp, mn, sn = (mos(frame, name, ROW[name]) for name in ("slice.xsp", "slice.xmp", "slice.xmn", "slice.xsn"))
    ptap_low, ntap, ptap_high = (ROW[name] + TAP / 2 for name in ("ptap_low", "ntap", "ptap_high"))
    sp_jog, sn_jog = sp.top + 0.45, sn.top + 0.45

    # supplies
    sn.tie(0, 0)
    cut("via", frame.track(0), ptap_low)
    track(frame, 0, ptap_low, sn_jog)
    cut("via2", frame.track(0), sn.middle())
    sp.tie(0, 0)
    cut("via", frame.track(0), ntap)
    track(frame, 0, sp.stripes[0], ntap)
    cut("via2", frame.track(0), sp.middle())

    # vs and vg
    sp.tie(1, 1)
    mp.tie(1, 0)
    track(frame, 1, mp.stripes[0], sp.stripes[1])
    mn.tie(3, 0)
    sn.tie(3, 1)
    track(frame, 3, sn.stripes[1], mn.stripes[0])

    # x and g
    mp.tie(2, 1)
    mn.tie(2, 1)
    if line is None:
        # the buses stop short of the end columns, so a dummy ties g, x, en and en_b here
        sn.tie(2, 0)
        track(frame, 2, sn.stripes[0], mp.stripes[1])
        frame.rect("met1", -0.6, sn.top, -0.33, mp.bottom)
        sp.gate_to(0, sp_jog)
        sn.gate_to(0, sn_jog)
        return
    track(frame, 2, X_BUS[1] - 0.25, mp.stripes[1])
    cut("via2", frame.track(2), X_BUS[1] - 0.25)
    frame.rect("met1", -0.6, mn.top, -0.33, mp.bottom)
    frame.rect("met2", -0.615, mn.bottom, -0.315, mp.top)
    for y in (mn.middle(), mp.middle(), mp.stripes[-1]):
        cut("via", frame.x(-0.465), y)
    for y in (mn.top + 0.5, mp.stripes[1]):
        cut("via2", frame.x(-0.465), y)

    # last stage supplies
    m1, m2, m3, m4 = (mos(frame, f"last.xm{number}", ROW[f"last.xm{number}"]) for number in range(1, 5))
    cut("via", frame.track(0), ptap_high)
    track(frame, 0, ptap_high, m4.stripes[-1])
    for device in (m1, m2, m3, m4):
        device.tie(0, 0)
        cut("via2", frame.track(0), device.middle())

    # q and q_b from the top edge
    m4.gate_to(1, m4.top + 0.45)
    m3.gate_to(1, m3.top + 0.45)
    track(frame, 1, m3.top + 0.45, ROW_TOP - 0.2)
    m2.gate_to(2, m2.top + 0.45)
    m1.gate_to(2, m1.top + 0.45)
    track(frame, 2, m1.top + 0.45, ROW_TOP - 0.2)
    label("met2", f"q{line}", frame.track(1), ROW_TOP - 0.1)
    label("met2", f"qb{line}", frame.track(2), ROW_TOP - 0.1)

    # en_b to the supply switch, en to the ground switch
    m4.tie(3, 1)
    m3.tie(3, 1)
    sp.gate_to(3, sp_jog)
    track(frame, 3, sp_jog, m4.stripes[1])
    m2.tie(4, 1)
    m1.tie(4, 1)
    sn.gate_to(4, sn_jog)
    track(frame, 4, sn_jog, m2.stripes[1])


def row():
    width = PITCH * COLUMNS
    for name in ("ptap_low", "ntap", "ptap_high"):
        tap_row(0.3, width - 0.3, ROW[name])

    # wells and implants
    mp_bottom = ROW["slice.xmp"]
    rect("psdm", 0, 0, width, ROW["ptap_low"] + TAP + 0.25)
    rect("nsdm", 0, ROW["ptap_low"] + TAP + 0.25, width, mp_bottom - 0.5)
    rect("psdm", 0, mp_bottom - 0.5, width, ROW["ntap"] - 0.45)
    rect("nsdm", 0, ROW["ntap"] - 0.45, width, ROW["ptap_high"] - 0.3)
    rect("psdm", 0, ROW["ptap_high"] - 0.3, width, ROW["ptap_high"] + TAP + 0.25)
    rect("nsdm", 0, ROW["ptap_high"] + TAP + 0.25, width, ROW_TOP)
    rect("nwell", 0, mp_bottom - 0.5, width, ROW["ntap"] + TAP + 0.35)
    rect("lvtn", 0, ROW["slice.xmn"] - 0.3, width, mp_bottom + height("slice.xmp") + 0.3)

    # code line k in column 7 + (k + 1) // 2 when k is odd, 7 - k // 2 when even
    for line in range(13):
        column(7 + (line + 1) // 2 if line % 2 else 7 - line // 2, line)
    column(0)
    column(COLUMNS - 1)

    # rails and buses
    for low, high in (VSS_LOW, VDD, VSS_HIGH):
        rect("met3", 0, low, width, high)
    rect("met3", PITCH, G_BUS[0], width - PITCH, G_BUS[1])
    rect("met3", PITCH, X_BUS[0], width - PITCH, X_BUS[1])
    label("met3", "g", CENTRE, sum(G_BUS) / 2)
    label("met3", "vdd", CENTRE, sum(VDD) / 2)
    label("met3", "vss", CENTRE, sum(VSS_HIGH) / 2)

    # join the vss rails on spare tracks, since they share no tap
    for index in (0, COLUMNS // 2, COLUMNS - 1):
        lane(Frame(column_x(index)).track(6), 1.0, ROW_TOP - 1.0)


def centre():
    """Commutator between the two halves of the sign stage, mirrored about the centre line.
    Each switch has a p-well of its own over one deep n-well, whose ring joins the sign stage's n-well."""
    half = 0.8 + finger("commutator.xmp")
    reach = max(finger(name) for name in SIZES if name.startswith("sign."))
    switch_p, switch_n = Frame(CENTRE - half), Frame(CENTRE + half, flip=True)
    left, right = Frame(CENTRE - half - 2.9 - reach), Frame(CENTRE + half + 2.9 + reach, flip=True)
    n_top = -2.3
    lower_jog, upper_jog = n_top + 0.45, n_top + 1.0

    # n devices
    m5 = mos(left, "sign.xm5", n_top - height("sign.xm5"))
    m6 = mos(left, "sign.xm6", m5.bottom - 0.9 - height("sign.xm6"))
    m8 = mos(right, "sign.xm8", n_top - height("sign.xm8"))
    m2 = mos(right, "sign.xm2", m8.bottom - 0.9 - height("sign.xm2"))
    xmp = mos(switch_p, "commutator.xmp", n_top - height("commutator.xmp"))
    xmn = mos(switch_n, "commutator.xmn", n_top - height("commutator.xmn"))

    # isolated p-wells: the ring's inner edges, the deep n-well 1.03 beyond them and the ring 0.4
    # beyond that, with an n-well strip down the centre line between the two
    hole = (switch_p.x(-1.0), switch_n.x(-1.0))
    strip = (CENTRE - 0.42, CENTRE + 0.42)
    deep = (hole[0] - 1.03, hole[1] + 1.03)
    ring = (deep[0] - 0.4, deep[1] + 0.4)
    hole_top = n_top + 0.4
    deep_top, ring_top = hole_top + 1.03, hole_top + 1.43

    # taps, each switch's body tap on its source between the two vss taps, then p devices
    ptap_y = min(m6.bottom, m2.bottom, xmp.bottom) - 0.5 - TAP
    ntap_y = ptap_y - 0.6 - TAP
    ptap = tap_row(left.x(-0.9), ring[0] - 0.2, ptap_y)
    tap_row(ring[1] + 0.2, right.x(-0.9), ptap_y)
    body = tap_row(hole[0] + 0.2, strip[0] - 0.2, ptap_y)
    tap_row(strip[1] + 0.2, hole[1] - 0.2, ptap_y)
    ntap = tap_row(left.x(-0.9), right.x(-0.9), ntap_y)
    p_top = ntap_y - 0.9
    m4 = mos(left, "sign.xm4", p_top - height("sign.xm4"))
    m3 = mos(left, "sign.xm3", m4.bottom - 0.9 - height("sign.xm3"))
    m1 = mos(right, "sign.xm1", p_top - height("sign.xm1"))
    m7 = mos(right, "sign.xm7", m1.bottom - 0.9 - height("sign.xm7"))
    p_bottom = min(m3.bottom, m7.bottom)
    bottom = p_bottom - 1.8

    # wells and implants
    x1, x2 = left.x(-1.2), right.x(-1.2)
    rect("nsdm", x1, ptap_y + TAP + 0.25, x2, n_top + 0.4)
    for low, high in ((x1, deep[0] - 0.2), (deep[0] + 0.2, deep[1] - 0.2), (deep[1] + 0.2, x2)):
        rect("psdm", low, ntap_y + TAP + 0.3, high, ptap_y + TAP + 0.25)
    rect("nsdm", x1, p_top + 0.45, x2, ntap_y + TAP + 0.3)
    rect("psdm", x1, p_bottom - 0.45, x2, p_top + 0.45)
    well_top = ntap_y + TAP + 0.35
    rect("nwell", x1, p_bottom - 0.4, x2, well_top)
    rect("nwell", ring[0], well_top - 0.1, hole[0], ring_top)
    rect("nwell", hole[1], well_top - 0.1, ring[1], ring_top)
    rect("nwell", ring[0], hole_top, ring[1], ring_top)
    rect("nwell", strip[0], well_top - 0.1, strip[1], hole_top + 0.1)
    # the deep n-well's lower edge lies in the n-well, clear of the pmos implant below
    rect("dnwell", deep[0], ntap_y - 0.4, deep[1], deep_top)
    rect("lvtn", switch_p.x(-0.9), xmp.bottom - 0.3, switch_n.x(-0.9), n_top + 0.3)

    # rails, fed from the slice row on spare tracks of columns 4 and 10
    vss_rail = (ptap_y + TAP + 0.1, X_BUS[0] - 0.4)
    a_line = (vss_rail[0] - 0.8, vss_rail[0] - 0.4)
    vdd_rail = (p_bottom - 0.1, a_line[0] - 0.4)
    feeds = [Frame(column_x(index)) for index in (4, COLUMNS - 5)]
    for low, high in (vss_rail, vdd_rail):
        rect("met3", feeds[0].track(5) - 0.5, low, feeds[1].track(6) + 0.5, high)
    for frame in feeds:
        lane(frame.track(5), sum(vdd_rail) / 2, sum(VDD) / 2)
        lane(frame.track(6), sum(vss_rail) / 2, ROW_TOP - 1.0)
        cut("via2", frame.track(6), 1.0)

    # supplies of both halves
    for frame, upper, lower in ((left, m6.stripes[-1], m3), (right, m8.stripes[-1], m7)):
        cut("via", frame.track(0), ptap)
        cut("via", frame.track(0), ntap)
        track(frame, 0, ptap, upper)
        track(frame, 0, lower.stripes[0], ntap)
    for device in (m6, m8, m2, m4, m3, m1, m7):
        device.tie(0, 0)
        if device is not m8:
            cut("via2", device.frame.track(0), device.middle())

    # sp half, with s on track 3 and a on track 4
    m5.tie(1, 1)
    m4.tie(1, 1)
    m3.tie(1, 1)
    track(left, 1, m3.stripes[1], upper_jog)
    m5.tie(2, 0)
    m6.tie(2, 1)
    track(left, 2, m6.stripes[1], m5.stripes[-1])
    m5.gate_to(3, lower_jog)
    m3.gate_to(3, m3.top + 0.45)
    track(left, 3, bottom + 0.2, lower_jog)
    m6.gate_to(4, m6.top + 0.45)
    m4.gate_to(4, m4.top + 0.45)
    track(left, 4, m4.top + 0.45, m6.top + 0.45)

    # sn half and the inverter for a, with s_b on track 3
    m8.tie(1, 1)
    m7.tie(1, 1)
    track(right, 1, m7.stripes[1], upper_jog)
    m2.tie(2, 1)
    m1.tie(2, 1)
    track(right, 2, m1.stripes[1], m2.stripes[1])
    m8.gate_to(3, lower_jog)
    for device in (m2, m1, m7):
        device.gate_to(3, device.top + 0.45)
    track(right, 3, bottom + 0.2, lower_jog)
    rect("met3", left.track(4) - 0.3, a_line[0], right.track(2) + 0.3, a_line[1])
    for x in (left.track(4), right.track(2)):
        cut("via2", x, sum(a_line) / 2)
    label("met2", "s", left.track(3), bottom + 0.1)
    label("met2", "s_b", right.track(3), bottom + 0.1)

    # commutator gates from the sign stage, drains up to x, sources down to inp and inn and to the body tap
    tracks = int((finger("commutator.xmp") - TRACK0 - 0.15) / TRACK) + 1
    for device, frame, driver, name in ((xmp, switch_p, left, "inp"), (xmn, switch_n, right, "inn")):
        frame.rect("met1", -0.6, device.top, -0.33, upper_jog + 0.15)
        rect("met1", driver.x(TRACK0 + TRACK - 0.2), upper_jog - 0.15, frame.x(-0.33), upper_jog + 0.15)
        cut("via", driver.track(1), upper_jog)
        for index in range(tracks // 2):
            device.tie(index, 0)
            track(frame, index, bottom + 0.6, device.stripes[-1])
            cut("via", frame.track(index), body)
            cut("via2", frame.track(index), bottom + 0.6)
        for index in range(tracks // 2, tracks):
            device.tie(index, 1)
            track(frame, index, device.stripes[1], X_BUS[0] + 0.6)
            cut("via2", frame.track(index), X_BUS[0] + 0.6)
        frame.rect("met3", TRACK0 - 0.3, bottom, TRACK0 + TRACK * (tracks // 2 - 1) + 0.3, bottom + 1.2)
        label("met3", name, frame.track((tracks // 2 - 1) / 2), bottom + 0.6)


row()
centre()
layout.write(sys.argv[1])
