"""peak_core drawn from the kit's layers: python3 layout/peak_core.py SCHEMATIC OUT.gds

Sizes and nets come from the schematic, and placement and matching are written here. Each net has
its own met2 track in the half of the channel that its devices face, and every terminal reaches
its track by a vertical met1 stub.
"""

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20), "polyres": (66, 13),
    "met2_label": (69, 5),
}

# sizes in nm
SD = 290          # source or drain strip, licon with 60 to the gate on each side
GAP = 1400        # diffusion gap between neighbours, room for two stubs
PITCH = 1000      # track pitch, 300 wide tracks kept apart against coupling
HEAD = 2080       # res_high_po contact head

# rows, left to right: schematic instances; NAME/K for finger K of a device drawn as separate units,
# ("dummy", NAME) for a dummy of that unit's size with every terminal on the rail, and "ring" around
# the devices of the hold node
NMOS_ROW = [
    "xtail/0", "xtail/1", "xtail/2", "xtail/3", "xtail/4", "xtail/5", "xbias_sink",
    "xtail/6", "xtail/7", "xtail/8", "xtail/9", "xtail/10", "xtail/11", "xcascode_diode",
    ("dummy", "xmirror_diode1"), "xmirror_diode1", "xmirror_out1", "xmirror_out2", "xmirror_diode2", ("dummy", "xmirror_diode1"),
    "xmirror_cascode_hold1", "xmirror_cascode_out1", "xmirror_cascode_out2", "xmirror_cascode_hold2",
    "xload_tail", "xload_ref", "xload_gate",
    ("dummy", "xpair_hold1"), "xpair_hold1", "xpair_in1", "xpair_in2", "xpair_hold2", ("dummy", "xpair_hold1"),
    "ring",
    "xreset", "xbleed_top", "xreplica_top", "xbleed_bottom", "xreplica_bottom",
    "ring",
    "xreset_zero", "xbleed_pass", "xbleed_off", "xbleed_clamp", "xbleed_inv_n", "xinv_n",
]
PMOS_ROW = [
    "xbias_top", "xbias_diode",
    ("dummy", "xsource_hold1"), "xsource_hold1", "xsource_in1", "xsource_in2", "xsource_hold2",
    "xsource_in3", "xsource_hold3", "xsource_hold4", "xsource_in4", ("dummy", "xsource_hold1"),
    "xcascode_hold1", "xcascode_in1", "xcascode_in2", "xcascode_hold2",
    "xload_diode", "xload_mirror", "xreplica",
    "ring", "xcharge", "ring",
    "xgate_off", "xbleed_inv_p", "xinv_p", "xbias_copy", "xcascode_bias",
]
RESISTORS = ["xr_degen", "xr_zero"]
SEGMENTS = 6      # even, so both ends face the channel
# each capacitor lies below the nmos device named beside it, the hold capacitor under the ring of the
# hold devices and beside the reset switch
CAPACITORS = [("xc_gate", "xmirror_cascode_out1"), ("xc_replica", "xload_tail"), ("xc_hold", "xreset"), ("xc_degen", "xreset_zero")]
PORTS = ["vdd", "vss", "in", "hold", "ref", "bleed_en", "hold_reset", "ib"]


def nm(value):
    return int(round(float(value) * 1000))


def parse(path, name="peak_core"):
    """Devices of one subcircuit: instance -> (model, nets, parameters)."""
    devices, inside = {}, False
    for line in open(path):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == name
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=") for word in words[1:] if "=" in word)
            devices[words[0].lower()] = (nets[-1], nets[:-1], parameters)
    return devices


class Cell:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def column(self, layer, x, y0, y1, size, space, margin):
        """Square cuts centred on x, spread along y0..y1 with `margin` kept at each end."""
        pitch = size + space
        count = max(1, (y1 - y0 - 2 * margin + space) // pitch)
        bottom = (y0 + y1 - count * pitch + space) // 2
        for index in range(count):
            y = bottom + index * pitch
            self.box(layer, x - size // 2, y, x + size // 2, y + size)
        return bottom, bottom + count * pitch - space

    def array(self, layer, x0, y0, x1, y1, size, space):
        pitch = size + space
        columns, rows = (x1 - x0 + space) // pitch, (y1 - y0 + space) // pitch
        left, bottom = (x0 + x1 - columns * pitch + space) // 2, (y0 + y1 - rows * pitch + space) // 2
        for column in range(columns):
            for row in range(rows):
                self.box(layer, left + column * pitch, bottom + row * pitch, left + column * pitch + size, bottom + row * pitch + size)


class Row(Cell):
    """Devices in a cell of their own, drawn with the channel toward +y."""

    def __init__(self, layout, name, kind):
        super().__init__(layout, name)
        self.kind, self.rail = kind, {"n": "vss", "p": "vdd"}[kind]
        self.x, self.top, self.stubs, self.rings, self.devices_end = 0, 0, [], [], 0
        self.tops = []      # (x, top) of each device
        self.placed = {}    # entry -> x where it starts

    def mos(self, width, length, fingers, gate, drain, source):
        """Fingers under one gate bar, drains to a met1 bar above, sources to a bar below or to the rail."""
        finger, gate_length = nm(width) // fingers, nm(length)
        x0, total = self.x, SD * (fingers + 1) + gate_length * fingers
        self.box("diff", x0, 0, x0 + total, finger)
        self.box("nsdm" if self.kind == "n" else "psdm", x0 - 125, -125, x0 + total + 125, finger + 125)

        bar = finger + 150
        for index in range(fingers):
            gx = x0 + SD + index * (SD + gate_length)
            self.box("poly", gx, -130, gx + gate_length, bar + 330)
        self.box("poly", x0 - 700, bar, x0 + total - SD, bar + 330)
        gate_x = x0 - 450
        self.box("licon", gate_x - 85, bar + 80, gate_x + 85, bar + 250)
        self.box("npc", gate_x - 185, bar - 20, gate_x + 185, bar + 350)
        self.box("li", gate_x - 165, bar + 80, gate_x + 165, bar + 250)
        self.box("mcon", gate_x - 85, bar + 80, gate_x + 85, bar + 250)
        self.stubs.append((gate, gate_x, bar + 20))

        rail = source == self.rail
        drains = []
        for index in range(fingers + 1):
            sx = x0 + index * (SD + gate_length)
            self.strip(sx + SD // 2, 0, finger)
            if index % 2:
                drains.append(sx)
                self.box("met1", sx + 15, finger // 2, sx + SD - 15, finger + 860)
            else:
                self.box("met1", sx + 15, -1100 if rail else -700, sx + SD - 15, finger // 2)
        self.box("met1", drains[0] + 15, finger + 600, drains[-1] + SD - 15, finger + 860)
        self.stubs.append((drain, (drains[0] + drains[-1] + SD) // 2, finger + 600))
        if not rail:
            self.box("met1", x0 + 15, -700, x0 + total + 580, -440)
            self.stubs.append((source, x0 + total + 450, -700))
        self.top = max(self.top, finger + 860)
        self.tops.append((x0, finger + 860))
        self.x = x0 + total + GAP
        self.devices_end = self.x

    def strip(self, x, y0, y1):
        """licon, li, mcon and met1 along one source, drain or tap strip centred on x."""
        low, high = self.column("licon", x, y0, y1, 170, 170, 60)
        self.box("li", x - 85, low - 80, x + 85, high + 80)
        low, high = self.column("mcon", x, low - 80, high + 80, 170, 190, 0)
        self.box("met1", x - 130, low - 60, x + 130, high + 60)

    def ring(self):
        self.rings.append(self.x - GAP // 2 + 400)
        self.x += 1600

    def resistor(self, length, ends):
        """A w=0.35 res_high_po as segments in series below the row's baseline, both ends up."""
        body = nm(length) // SEGMENTS // 10 * 10
        height = body + 2 * HEAD
        x0 = self.x + 1500
        for index in range(SEGMENTS):
            sx = x0 + index * 1000
            self.box("poly", sx, -height, sx + 350, 0)
            self.box("polyres", sx, -height + HEAD, sx + 350, -HEAD)
            self.box("licon", sx + 80, -height + 80, sx + 270, -height + HEAD)
            self.box("licon", sx + 80, -HEAD, sx + 270, -80)
            self.box("li", sx, -height, sx + 350, -height + HEAD + 80)
            self.box("li", sx, -HEAD - 80, sx + 350, 0)
        for index in range(SEGMENTS - 1):
            sx = x0 + index * 1000
            y = -height + 500 if index % 2 == 0 else -HEAD + 500
            self.box("li", sx, y, sx + 1350, y + 1000)
        right = x0 + (SEGMENTS - 1) * 1000 + 350
        self.box("psdm", x0 - 110, -height - 110, right + 110, 110)
        self.box("npc", x0 - 95, -height - 95, right + 95, 95)
        self.box("rpm", x0 - 460, -height - 200, right + 460, 200)
        for sx, net in ((x0, ends[0]), (right - 350, ends[1])):
            self.column("mcon", sx + 175, -HEAD, 0, 170, 190, 100)
            self.box("met1", sx + 45, -HEAD + 40, sx + 305, 300)
            self.stubs.append((net, sx + 175, 0))
        self.x = right + 600 + GAP

    def finish(self):
        """The tap rail under the devices and, for pmos, the well; taps ring the hold devices."""
        left, right = -5000, self.devices_end
        tap_implant = "psdm" if self.kind == "n" else "nsdm"
        self.box("tap", left, -1500, right, -1000)
        self.box(tap_implant, left - 125, -1625, right + 125, -875)
        for x in range(left + 200, right - 200, 340):
            self.box("licon", x, -1335, x + 170, -1165)
        self.box("li", left, -1335, right, -1165)
        for x in range(left + 200, right - 200, 360):
            self.box("mcon", x, -1335, x + 170, -1165)
        self.box("met1", left, -1500, right, -1000)
        for start, end in zip(self.rings[::2], self.rings[1::2]):
            top = max(height for x, height in self.tops if start < x < end) + 300
            for x in (start, end):
                self.box("tap", x - 145, -1000, x + 145, top + 290)
                self.box(tap_implant, x - 270, -875, x + 270, top + 415)
                self.column("licon", x, -1000, top + 290, 170, 170, 200)
                self.box("li", x - 85, -1165, x + 85, top + 290)
            self.box("tap", start - 145, top, end + 145, top + 290)
            self.box(tap_implant, start - 270, top - 125, end + 270, top + 415)
            self.box("li", start - 85, top + 60, end + 85, top + 230)
            for x in range(start + 400, end - 400, 340):
                self.box("licon", x, top + 60, x + 170, top + 230)
        if self.kind == "p":
            self.box("nwell", left - 400, -1880, right + 200, self.top + 900)


def build(schematic, out):
    devices = parse(schematic)
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "peak_core")

    nmos, pmos = Row(layout, "nmos_row", "n"), Row(layout, "pmos_row", "p")
    drawn = {}
    for row, names in ((nmos, NMOS_ROW), (pmos, PMOS_ROW)):
        for name in names:
            if isinstance(name, str):
                row.placed.setdefault(name, row.x)
            placed = place(row, devices, name)
            if placed:
                drawn[placed[0]] = drawn.get(placed[0], 0) + 1 / placed[1]
        row.finish()
    for name in RESISTORS:
        pmos.resistor(devices[name][2]["l"], devices[name][1][:2])
    drawn.update({name: 1 for name in RESISTORS + [name for name, _ in CAPACITORS]})
    wrong = sorted(name for name in set(drawn) | set(devices) if abs(drawn.get(name, 0) - 1) > 1e-6)
    if wrong:
        raise SystemExit(f"peak_core layout: {', '.join(wrong)} not drawn exactly once")

    # channel
    capacitor_nets = [net for name, _ in CAPACITORS for net in devices[name][1]]
    lower_nets = list(dict.fromkeys([net for net, _, _ in nmos.stubs] + capacitor_nets))
    upper_nets = list(dict.fromkeys(net for net, _, _ in pmos.stubs))
    channel = nmos.top + 600
    lower = {net: channel + index * PITCH for index, net in enumerate(lower_nets)}
    upper_start = channel + (len(lower_nets) + 1) * PITCH
    upper = {net: upper_start + index * PITCH for index, net in enumerate(upper_nets)}
    pmos_base = upper_start + len(upper_nets) * PITCH + 600 + pmos.top
    top.cell.insert(db.CellInstArray(nmos.cell.cell_index(), db.Trans(0, 0)))
    top.cell.insert(db.CellInstArray(pmos.cell.cell_index(), db.Trans(db.Trans.M0, 0, pmos_base)))

    reach = {}
    def via1(half, net, x):
        y = (lower if half == "lower" else upper)[net]
        top.box("via1", x - 75, y - 75, x + 75, y + 75)
        reach.setdefault((half, net), []).append(x)

    for net, x, y in nmos.stubs:
        top.box("met1", x - 130, y, x + 130, lower[net] + 170)
        via1("lower", net, x)
    for net, x, y in pmos.stubs:
        top.box("met1", x - 130, pmos_base - y, x + 130, upper[net] - 170)
        via1("upper", net, x)

    # capacitors below the nmos rail, each strap at its own x
    x, cap_top = 0, -4000
    for name, anchor in CAPACITORS:
        x = max(x, nmos.placed[anchor])
        _, (plate, bottom), parameters = devices[name]
        width, length = nm(parameters["w"]), nm(parameters["l"])
        x0, y1 = x, cap_top
        y0 = y1 - length
        top.box("capm", x0, y0, x0 + width, y1)
        top.box("met3", x0 - 200, y0 - 200, x0 + width + 200, y1 + 200)
        top.array("via3", x0 + 300, y0 + 300, x0 + width - 300, y1 - 300, 200, 200)
        top.box("met4", x0 + 140, y0 + 140, x0 + width - 140, y1 - 140)
        strap_bottom, strap_top = x0 + 200, x0 + width - 600
        top.box("met3", strap_bottom - 200, y1, strap_bottom + 200, lower[bottom] + 200)
        top.box("via2", strap_bottom - 100, lower[bottom] - 100, strap_bottom + 100, lower[bottom] + 100)
        reach.setdefault(("lower", bottom), []).append(strap_bottom)
        top.box("met4", strap_top - 250, y1 - 140, strap_top + 250, lower[plate] + 250)
        top.box("via3", strap_top - 100, lower[plate] - 100, strap_top + 100, lower[plate] + 100)
        top.box("met3", strap_top - 250, lower[plate] - 250, strap_top + 250, lower[plate] + 250)
        top.box("via2", strap_top - 100, lower[plate] - 100, strap_top + 100, lower[plate] + 100)
        reach.setdefault(("lower", plate), []).append(strap_top)
        x += width + 3000

    # supply tracks meet their rails at the left end
    for net, x, rail_y, half, tracks in (("vss", -3800, -1250, "lower", lower), ("vdd", -4600, pmos_base + 1250, "upper", upper)):
        if net in tracks:
            top.box("met1", x - 130, min(rail_y, tracks[net]) - 170, x + 130, max(rail_y, tracks[net]) + 170)
            via1(half, net, x)

    # A net with tracks in both halves is joined by a met1 jumper in the column of one of its own
    # lower stubs, where no other stub or jumper crosses the span between its two tracks.
    columns = [(x, y, lower[net]) for net, x, y in nmos.stubs] + [(x, upper[net], pmos_base - y) for net, x, y in pmos.stubs]
    left = -4600
    for net in lower_nets:
        if net not in upper:
            continue
        low, high = lower[net], upper[net]
        free = [x for name, x, y in nmos.stubs if name == net and not any(
            abs(x - other) < 600 and start < high + 170 and end > low - 170
            for other, start, end in columns if (other, start, end) != (x, y, low))]
        if free:
            x = free[0]
        else:
            left -= 800
            x = left
            via1("lower", net, x)
        top.box("met1", x - 130, low - 170, x + 130, high + 170)
        via1("upper", net, x)
        columns.append((x, low, high))

    # tracks, and port labels at the left end of their tracks
    for (half, net), xs in reach.items():
        y = (lower if half == "lower" else upper)[net]
        top.box("met2", min(xs) - 200, y - 150, max(xs) + 200, y + 150)
    for net in PORTS:
        half = "lower" if net in lower else "upper"
        if (half, net) not in reach:
            raise SystemExit(f"peak_core layout: port {net} has no track")
        y = (lower if half == "lower" else upper)[net]
        top.cell.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.Text(net, db.Trans(min(reach[(half, net)]), y)))
    layout.write(out)


def place(row, devices, name):
    """Draws one row entry; returns the schematic device it belongs to, if any."""
    if name == "ring":
        row.ring()
        return None
    dummy = isinstance(name, tuple)
    device, _, unit = (name[1] if dummy else name).partition("/")
    _, (drain, gate, source, _), parameters = devices[device]
    fingers = int(parameters.get("nf", 1))
    width = float(parameters["w"]) / fingers if unit else float(parameters["w"])
    if dummy:
        drain = gate = source = row.rail
    row.mos(width, parameters["l"], 1 if unit else fingers, gate, drain, source)
    return None if dummy else (device, fingers if unit else 1)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2])
