"""Layout of soalume_core: the unit-finger array on SUM, with the strip of other devices above it."""
import math
import os
import re
import sys
from collections import namedtuple

import klayout.db as db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/soalume_core.gds"

# Array of SUM fingers as drawn, top row first. Every site's point mirror holds the same code.
#   A..H  threshold mirrors MT0..MT7      T  timer copy MTMR     P  hysteresis tap HP
#   d     diode finger                    s  stack of the diode's fixed part (K1)
#   0..3  trim bit stacks                 .  spare site, drawn as a dummy
ARRAY = """
    d 3 d H F 1 C d B A 3 d .
    3 d d G C d D 2 T E d 3 .
    d d 2 A B 3 T d F H 0 d .
    d 3 d D E d H s C G d 2 .
    d d 3 G T d A 1 D B 3 d .
    . d 2 d E F P F E d 2 d .
    . d 3 B D 1 A d T G 3 d d
    . 2 d G C s H d E D d 3 d
    . d 0 H F d T 3 B A 2 d d
    . 3 d E T 2 D d C G d d 3
    . d 3 A B d C 1 F H d 3 d
"""
THRESHOLD = {code: f"MT{k}" for k, code in enumerate("ABCDEFGH")}

# Strip row above the array: the HREF diode fingers XF132 to XF139 on a poly bar between two dummies,
# then small devices as (kind, W, L, drain, gate, source)
HREF_FINGERS = ["VSS"] + ["HREF"] * 8 + ["VSS"]
STRIP_DEVICES = [("n", 4, 1, "TMR", "VBNC", "MTMR"),        # XCTMR, drawn as two halves
                 ("n", 4, 1, "TMR", "VBNC", "MTMR"),
                 ("n", 1, 0.5, "SUM", "PDA", "VSS"),        # XN3
                 ("n", 1, 0.5, "HREF", "PDA", "VSS"),       # XN4
                 ("n", 1, 0.5, "SUM", "TRIM0", "TD0"),      # XS0 to XS3
                 ("n", 1, 0.5, "SUM", "TRIM1", "TD1"),
                 ("n", 1, 0.5, "SUM", "TRIM2", "TD2"),
                 ("n", 1, 0.5, "SUM", "TRIM3", "TD3"),
                 ("n", 0.42, 0.15, "PDB", "PDA", "VSS")]    # XN1
PMOS_FINGERS = ["HP", "HP", "HP", "HP", "HREF"]  # XP1 to XP5 on a bar at HP
PMOS_DEVICES = [("p", 0.42, 0.15, "PDB", "PDA", "VDD"),   # XN2
                ("p", 1, 0.5, "HP", "PDB", "VDD")]        # XN5
PORTS = ["SUM"] + [f"MT{k}" for k in range(8)] + ["HREF", "TMR", "VBNC", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "PDA"]

# Kit rules used below (sky130 periphery rules), um
EXT = 0.29            # diffusion beyond the gate, the schematic's ad = 1.16 at W = 4
ENDCAP = 0.13         # poly.8
CUT = 0.17            # licon.1, mcon.1
LICON_SPACE = 0.17    # licon.2
MCON_SPACE = 0.19     # ct.2
CUT_ENCLOSURE = 0.06  # licon.5
TAP_CUT_SPACE = 0.33
VIA1, VIA2 = 0.15, 0.20
IMPLANT = 0.125       # nsdm and psdm enclosure of diffusion and tap
WELL = 0.3            # n-well beyond its tap ring
TAP_LIMIT = 15.0      # LU.2
CENTROID_LIMIT = 0.5

# Row geometry, relative to the bottom of the row's diffusion
PITCH_X, PITCH_Y = 10.0, 6.5
BAR = (4.45, 4.85)     # poly bar and gate contacts
TAP = (5.25, 5.75)     # tap stripe above the row
RAIL = (5.2, 5.8)      # metal-1 supply line over the stripe
STRAP = 0.32
GATE_SPAN = (4.505, 4.795)  # metal 1 over a gate contact, 0.06 beyond the mcon
TRACK, TRACK_PITCH, TRACK_TOP = 0.28, 0.42, 4.70
COLUMN, COLUMN_PITCH = 0.4, 1.5


def grid(value):
    return round(value / 0.005) * 0.005


def kit_layers(layout):
    tech = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    with open(tech) as handle:
        found = {name: (int(layer), int(datatype))
                 for name, layer, datatype in re.findall(r"<name>(\S+) - (\d+)/(\d+)</name>", handle.read())}
    names = ["nwell", "diff", "tap", "poly", "licon1", "npc", "li1", "mcon", "met1", "via", "met2",
             "via2", "met3", "nsdm", "psdm", "lvtn"]
    layers = {name: layout.layer(*found[name + ".drawing"]) for name in names}
    for name in ("met1.label", "met1.pin", "met2.label", "met2.pin", "met3.label", "met3.pin"):
        layers[name] = layout.layer(*found[name])
    return layers


layout = db.Layout()
layout.dbu = 0.001
LAYER = kit_layers(layout)
top = layout.create_cell("soalume_core")


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(LAYER[layer]).insert(db.DBox(grid(x1), grid(y1), grid(x2), grid(y2)))


def cuts(cell, layer, x1, y1, x2, y2, space):
    """Square cuts filling a box, centred in it."""
    nx = max(1, int((x2 - x1 + space) // (CUT + space)))
    ny = max(1, int((y2 - y1 + space) // (CUT + space)))
    x0 = (x1 + x2 - nx * CUT - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * CUT - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, x0 + i * (CUT + space), y0 + j * (CUT + space),
                 x0 + i * (CUT + space) + CUT, y0 + j * (CUT + space) + CUT)


def gate_contact(cell, x, y=0.0):
    """Poly contact at the height of the poly bar, with its li and mcon."""
    centre = y + (BAR[0] + BAR[1]) / 2
    for layer, half_width, half_height in (("licon1", CUT / 2, CUT / 2), ("npc", 0.185, 0.185),
                                           ("li1", CUT / 2, 0.185), ("mcon", CUT / 2, CUT / 2)):
        rect(cell, layer, x - half_width, centre - half_height, x + half_width, centre + half_height)


# Devices

class Device:
    """One MOS with source contacts on the left and drain contacts on the right."""

    def __init__(self, kind, w, l, own_gate):
        self.kind, self.w, self.l, self.own_gate = kind, w, l, own_gate
        # A short gate gets longer diffusion, so that its metal-1 strap fits between source and drain.
        self.ext = max(EXT, grid(0.61 - l / 2 + 0.0025)) if own_gate else EXT
        self.length = 2 * self.ext + l
        self.source, self.drain, self.gate = 0.145, self.length - 0.145, self.ext + l / 2
        self.cell = layout.create_cell(f"soalume_core_{kind}fet_w{w:g}_l{l:g}".replace(".", "p"))
        self.draw()

    def draw(self):
        cell, w, e, l = self.cell, self.w, self.ext, self.l
        rect(cell, "diff", 0, 0, self.length, w)
        rect(cell, "nsdm" if self.kind == "n" else "psdm", -IMPLANT, -IMPLANT, self.length + IMPLANT, w + IMPLANT)
        if self.own_gate:
            head = max(l, 0.37)
            rect(cell, "poly", e, -ENDCAP, e + l, BAR[0] + 0.05)
            rect(cell, "poly", self.gate - head / 2, BAR[0], self.gate + head / 2, BAR[1])
            gate_contact(cell, self.gate)
        else:
            rect(cell, "poly", e, -ENDCAP, e + l, BAR[1])
        pitch = CUT + LICON_SPACE
        count = int((w - 2 * CUT_ENCLOSURE + LICON_SPACE) // pitch)
        low = (w - count * pitch + LICON_SPACE) / 2
        high = w - low
        self.span = (low - CUT_ENCLOSURE, high + CUT_ENCLOSURE)
        for x in (self.source, self.drain):
            cuts(cell, "licon1", x - CUT / 2, low, x + CUT / 2, high, LICON_SPACE)
            rect(cell, "li1", x - CUT / 2, min(low - 0.08, w / 2 - 0.2), x + CUT / 2, max(high + 0.08, w / 2 + 0.2))
            cuts(cell, "mcon", x - CUT / 2, low, x + CUT / 2, high, MCON_SPACE)


UNIT = Device("n", 4, 8, own_gate=False)     # every finger on SUM and on HREF
PUNIT = Device("p", 4, 8, own_gate=False)    # hysteresis PMOS mirror
small_devices = {}


def small(kind, w, l):
    if (kind, w, l) not in small_devices:
        small_devices[kind, w, l] = Device(kind, w, l, own_gate=True)
    return small_devices[kind, w, l]


# Rows of sites. A unit finger whose gate is the row's bar net sits on the poly bar; one whose gate
# is the rail is a dummy. Every terminal gets a metal-1 strap, up to the rail or to its own track.

Site = namedtuple("Site", "x device drain gate source group")


class Row:
    def __init__(self, kind, bar, sites):
        self.kind, self.bar, self.sites = kind, bar, sites
        self.rail = "VSS" if kind == "n" else "VDD"
        self.terminals = []
        for site in sites:
            self.terminals += [(site.x + site.device.source, site.source, site.device.span),
                               (site.x + site.device.drain, site.drain, site.device.span)]
            if site.gate != bar or site.device.own_gate:
                self.terminals.append((site.x + site.device.gate, site.gate, GATE_SPAN))
        self.bars = []
        run = []
        for site in sites + [None]:
            if site is not None and site.gate == bar and not site.device.own_gate:
                run.append(site)
                continue
            if run:
                gates = [(s.x + s.device.ext, s.x + s.device.ext + s.device.l) for s in run]
                gaps = [(a[1] + b[0]) / 2 for a, b in zip(gates[:-1], gates[1:])]
                self.bars.append((gates[0][0], gates[-1][1], gaps))
                self.terminals += [(x, bar, GATE_SPAN) for x in gaps]
                run = []
        self.nets = []
        for _, net, _ in self.terminals:
            if net != self.rail and net not in self.nets:
                self.nets.append(net)
        # The bar net takes the top track, over its own poly bar, and the stack nets come next, so
        # that they and not the mirror outputs lie beside it.
        self.nets.sort(key=lambda net: (net != bar, not net.startswith(("K", "TD"))))

    def pitch(self):
        """Row pitch that leaves room below the diffusion for every track."""
        floor = TRACK_TOP - TRACK_PITCH * (len(self.nets) - 1) - VIA1 / 2 - 0.085
        return max(PITCH_Y, grid(RAIL[1] + 0.2 - floor + 0.0025))


def device_row(kind, bar, fingers, devices, x=0.0):
    """Unit fingers on the bar, a finger with its drain on the rail being a dummy, then small devices."""
    unit = UNIT if kind == "n" else PUNIT
    rail = "VSS" if kind == "n" else "VDD"
    sites = []
    for drain in fingers:
        sites.append(Site(x, unit, drain, rail if drain == rail else bar, rail, None))
        x += PITCH_X
    for device_kind, w, l, drain, gate, source in devices:
        device = small(device_kind, w, l)
        sites.append(Site(x, device, drain, gate, source, None))
        x += device.length + 1.0
    return Row(kind, bar, sites)


# Array: the map, its stacks and the dummy ring

codes = [line.split() for line in ARRAY.strip().splitlines()][::-1]
ROWS, COLUMNS = len(codes), len(codes[0])
mirror = {(r, c): (ROWS - 1 - r, COLUMNS - 1 - c) for r in range(ROWS) for c in range(COLUMNS)}
for (r, c), (rm, cm) in mirror.items():
    if codes[r][c] != codes[rm][cm]:
        sys.exit(f"array site ({r}, {c}) and its mirror hold different groups")

# Each stack is a site and its mirror, the one nearer the bottom left carrying the drain side. K1 is the fixed
# part's stack and the trim stacks follow in bit order, as in the schematic.
stacks = sorted((site for site in mirror if codes[site[0]][site[1]] in "s0123" and site < mirror[site]),
                key=lambda site: ("s0123".index(codes[site[0]][site[1]]), site))
stack_of = {}
for k, site in enumerate(stacks, 1):
    stack_of[site] = (f"K{k}", True)
    stack_of[mirror[site]] = (f"K{k}", False)

array_rows = []
for r in range(-1, ROWS + 1):
    sites = []
    for c in range(-1, COLUMNS + 1):
        code = codes[r][c] if 0 <= r < ROWS and 0 <= c < COLUMNS else "."
        x = (c + 1) * PITCH_X
        if code == ".":
            sites.append(Site(x, UNIT, "VSS", "VSS", "VSS", None))
            continue
        source = "VSS"
        if code in THRESHOLD:
            drain = group = THRESHOLD[code]
        elif code == "T":
            drain = group = "MTMR"
        elif code == "P":
            drain = group = "HP"
        elif code == "d":
            drain, group = "SUM", "diode"
        else:
            k, upper = stack_of[r, c]
            group = "diode" if code == "s" else f"trim{code}"
            drain, source = ("SUM" if code == "s" else f"TD{code}", k) if upper else (k, "VSS")
        sites.append(Site(x, UNIT, drain, "SUM", source, (group, r, c)))
    array_rows.append(Row("n", "SUM", sites))

strip_rows = [device_row("n", "HREF", HREF_FINGERS, STRIP_DEVICES)]
pmos_row = device_row("p", "HP", PMOS_FINGERS, PMOS_DEVICES)


# Rows stack upwards; a strip row grows below its diffusion when it needs more tracks

y = 0.0
for row in array_rows + strip_rows:
    pitch = row.pitch()
    if row in array_rows and pitch > PITCH_Y:
        sys.exit(f"array row at y = {y:.2f} um needs {len(row.nets)} tracks")
    y += pitch - PITCH_Y if row in strip_rows else 0.0
    row.y = y
    y += PITCH_Y
nmos_top = strip_rows[-1].y + TAP[1]
pmos_row.y = grid(nmos_top + 1.0 + WELL + (TAP[1] - TAP[0]) + (PITCH_Y - TAP[1]))
all_rows = array_rows + strip_rows + [pmos_row]
for row in all_rows:
    row.track = {net: row.y + TRACK_TOP - TRACK_PITCH * i for i, net in enumerate(row.nets)}


# Centroid and span of every group, from the placed fingers

placed = [(site.group, site.x + UNIT.length / 2, row.y + UNIT.w / 2)
          for row in array_rows for site in row.sites if site.group]
centre_x = (min(x for _, x, _ in placed) + max(x for _, x, _ in placed)) / 2
centre_y = (min(y for _, _, y in placed) + max(y for _, _, y in placed)) / 2
for name in sorted({group[0] for group, _, _ in placed}):
    members = [(group, x, y) for group, x, y in placed if group[0] == name]
    cx = sum(x for _, x, _ in members) / len(members)
    cy = sum(y for _, _, y in members) / len(members)
    offset = math.hypot(cx - centre_x, cy - centre_y)
    if offset > CENTROID_LIMIT:
        sys.exit(f"group {name}: centroid {offset:.3f} um from the array centre")
    rows = [group[1] for group, _, _ in members]
    columns = [group[2] for group, _, _ in members]
    if len(members) > 1 and (max(rows) - min(rows) < 2 or max(columns) - min(columns) < 2):
        sys.exit(f"group {name} spans fewer than three rows or three columns")


# Devices, poly bars and metal-1 straps

for row in all_rows:
    for site in row.sites:
        top.insert(db.DCellInstArray(site.device.cell.cell_index(), db.DTrans(grid(site.x), grid(row.y))))
        if site.gate == row.rail:
            gate_contact(top, site.x + site.device.gate, row.y)
    for left, right, gaps in row.bars:
        rect(top, "poly", left, row.y + BAR[0], right, row.y + BAR[1])
        for x in gaps:
            gate_contact(top, x, row.y)
    for x, net, (low, high) in row.terminals:
        if net == row.rail:
            rect(top, "met1", x - STRAP / 2, row.y + low, x + STRAP / 2, row.y + RAIL[0] + 0.3)
        else:
            track = row.track[net] - row.y
            rect(top, "met1", x - STRAP / 2, row.y + min(low, track - 0.16),
                 x + STRAP / 2, row.y + max(high, track + 0.16))


# Tap rings and stripes

taps = {"n": [], "p": []}


def tap(kind, x1, y1, x2, y2, contacted=None):
    """Tap with implant, li and metal 1, contacted over the given spans (default all of it)."""
    rect(top, "tap", x1, y1, x2, y2)
    rect(top, "psdm" if kind == "n" else "nsdm", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    rect(top, "li1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)
    rect(top, "met1", x1 - 0.05, y1 - 0.05, x2 + 0.05, y2 + 0.05)
    for cy1, cy2 in contacted or [(y1, y2)]:
        cuts(top, "licon1", x1 + 0.12, cy1 + 0.12, x2 - 0.12, cy2 - 0.12, TAP_CUT_SPACE)
        cuts(top, "mcon", x1 + 0.12, cy1 + 0.12, x2 - 0.12, cy2 - 0.12, TAP_CUT_SPACE)
    taps[kind].append(db.DBox(x1, y1, x2, y2))


def ring(kind, rows, left, right, bottom):
    """Stripe below the first row and above every row, joined by contacted columns at both sides."""
    stripes = [bottom] + [row.y + TAP[0] for row in rows]
    for y1 in stripes:
        tap(kind, left, y1, right + 0.5, y1 + 0.5)
    spans = [(y1 + 0.9, y2 - 0.4) for y1, y2 in zip(stripes[:-1], stripes[1:])]
    for x1 in (left, right):
        tap(kind, x1, bottom, x1 + 0.5, stripes[-1] + 0.5, spans)


# NMOS substrate ring, then the PMOS n-well ring
left = -1.2
right = max(site.x + site.device.length for row in array_rows + strip_rows for site in row.sites) + 0.7
ring("n", array_rows + strip_rows, left, right, array_rows[0].y - PITCH_Y + TAP[0])
p_right = max(site.x + site.device.length for site in pmos_row.sites) + 0.7
p_bottom = pmos_row.y - PITCH_Y + TAP[0]
ring("p", [pmos_row], left, p_right, p_bottom)
rect(top, "nwell", left - WELL, p_bottom - WELL, p_right + 0.5 + WELL, pmos_row.y + TAP[1] + WELL)
lvt = [site.x for site in pmos_row.sites if site.device is PUNIT]
rect(top, "lvtn", min(lvt) + EXT - 0.28, pmos_row.y - ENDCAP - 0.3, max(lvt) + EXT + 8.28, pmos_row.y + BAR[1] + 0.3)

for row in all_rows:
    for site in row.sites:
        corners = [(site.x + dx, row.y + dy) for dx in (0, site.device.length) for dy in (0, site.device.w)]
        reach = max(min(math.hypot(max(t.left - px, 0, px - t.right), max(t.bottom - py, 0, py - t.top))
                        for t in taps[row.kind]) for px, py in corners)
        if reach > TAP_LIMIT:
            sys.exit(f"device at ({site.x:.2f}, {row.y:.2f}) is {reach:.1f} um from a tap")


# Metal-2 tracks along the rows and metal-3 columns across them. A net takes the free column
# nearest the middle of its straps, busiest nets first, so that its tracks stay short.

rows_of = {}
for row in all_rows:
    for net in row.nets:
        rows_of.setdefault(net, []).append(row)
straps = {net: sorted(x for row in rows_of[net] for x, n, _ in row.terminals if n == net) for net in rows_of}
slots = [grid(2.0 + COLUMN_PITCH * i) for i in range(int((right - 4.0) / COLUMN_PITCH) + 1)]
column_x = {}
for net in sorted((n for n in rows_of if len(rows_of[n]) > 1), key=lambda n: (-len(straps[n]), n)):
    middle = straps[net][len(straps[net]) // 2]
    column_x[net] = min((x for x in slots if x not in column_x.values()), key=lambda x: (abs(x - middle), x))
top_edge = pmos_row.y + TAP[1] + 2.0

for net, rows in rows_of.items():
    for row in rows:
        ty = row.track[net]
        xs = [x for x, n, _ in row.terminals if n == net]
        for x in xs:
            rect(top, "via", x - VIA1 / 2, ty - VIA1 / 2, x + VIA1 / 2, ty + VIA1 / 2)
        if net in column_x:
            xs.append(column_x[net])
            rect(top, "via2", xs[-1] - VIA2 / 2, ty - VIA2 / 2, xs[-1] + VIA2 / 2, ty + VIA2 / 2)
        rect(top, "met2", min(xs) - 0.3, ty - TRACK / 2, max(xs) + 0.3, ty + TRACK / 2)
    if net in column_x:
        ys = [row.track[net] for row in rows]
        upper = top_edge if net in PORTS else max(ys) + 0.3
        rect(top, "met3", column_x[net] - COLUMN / 2, min(ys) - 0.3, column_x[net] + COLUMN / 2, upper)


# Ports. Those in the strip row alone (TMR, VBNC, TRIM0 to TRIM3) are pinned on their metal-2 track.

for net in PORTS:
    if net in column_x:
        x = column_x[net]
        rect(top, "met3.pin", x - COLUMN / 2, top_edge - 0.8, x + COLUMN / 2, top_edge)
        top.shapes(LAYER["met3.label"]).insert(db.DText(net, db.DTrans(db.DVector(x, top_edge - 0.4))))
    else:
        x, y = max(straps[net]) + 0.3, rows_of[net][0].track[net]
        rect(top, "met2.pin", x - 0.8, y - TRACK / 2, x, y + TRACK / 2)
        top.shapes(LAYER["met2.label"]).insert(db.DText(net, db.DTrans(db.DVector(x - 0.4, y))))
for net, y in (("VSS", array_rows[0].y - PITCH_Y + TAP[0]), ("VDD", p_bottom)):
    rect(top, "met1.pin", left, y, left + 0.5, y + 0.5)
    top.shapes(LAYER["met1.label"]).insert(db.DText(net, db.DTrans(db.DVector(left + 0.25, y + 0.25))))

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"{OUTPUT}: {sum(len(row.sites) for row in all_rows)} devices and dummies, "
      f"{box.width():.1f} um by {box.height():.1f} um")
