import os
import sys
from math import ceil

import klayout.db as db

# IHP's PCell library imports pya, which a standalone script provides through klayout.db
sys.modules['pya'] = db
KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout', 'python')
sys.path[:0] = [KIT, os.path.join(KIT, 'pycell4klayout-api', 'source', 'python')]
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'nwell': (31, 0),
    'm1': (8, 0), 'via1': (19, 0), 'm2': (10, 0), 'via2': (29, 0), 'm3': (30, 0),
    'via3': (49, 0), 'm4': (50, 0), 'via4': (66, 0), 'm5': (67, 0),
    'topvia1': (125, 0), 'tm1': (126, 0),
}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5']
SPACING = {'m1': 0.18, 'm2': 0.21, 'm3': 0.21, 'm4': 0.21, 'm5': 0.21}
PIN, TEXT = 2, 25

# rule-driven sizes in um
VIA = 0.19
WIRE = 0.2          # vertical M2 and M3
TRACK = 0.3         # horizontal M4 tracks
PAD = 0.39          # landing pad of minimum area on an inner layer
RAIL = 1.0
FINGER = 2.0        # finger width of every row
FACING = 1.4        # active to active across two gate bars, a gate bar and a bus, or two buses
RAIL_GAP = 0.8      # active to rail, room for a local bus
GAP_N, GAP_P = 0.6, 0.7   # device to device in a row; the pmos gap keeps their pSD apart
ROW_FINGERS = 20    # widest row of a ring stage
STAGE_GAP = 0.7
LEFT = 0.5          # left edge to the first stage, room for the tosc riser

# lanes inside a ring stage, from its left edge
X_VR = (0.5, 8.98)
X_VG = (1.2, 8.28)
X_IN = 2.4
X_OUT = 4.74
X_PASS = (3.5, 5.9, 7.0)
CAP_X = 20.0        # header gate cap over m6, its gate stack between stage three's vr risers


RING = {
    'ring_stage_fall': {'xn': (72, 36), 'xp': (72, 36)},    # w um, fingers
    'ring_stage_rise': {'xn': (32, 16), 'xp': (144, 72)},
    'xrosc2': (0.5, 15),    # w, l um
    'xrosc3': (0.5, 15),
    'xm4': (64, 32),
    'xm4r': (144, 72),
    'xm7': (2, 1),
    'xm7r': (2, 1),
    'xm5': (8, 4),
    'xm8': (12, 6),
    'xm9': (12, 6),
    'xd1n': (4, 2),
    'xd1p': (8, 4),
    'xd2n': (16, 8),
    'xd2p': (32, 16),
    'xm6': (184, 92),
    'xm6f': (96, 48),
    'xrg': (0.5, 2),
    'xcg': (8, 8),
}

ENABLE = {
    'xtn': (1, 1), 'xtp': (2, 1),
    'xsa': (32, 16), 'xso': (32, 16),
    'xcn': (16, 8), 'xca': (16, 8),
    'xrn': (2, 1),
    'xkn': (0.5, 1), 'xkp': (1, 1),
    'xfn': (0.3, 1, 0.5), 'xfp': (0.3, 1, 0.5),     # w, fingers, l
    'xap': (2, 1),
    'xae': (6, 3), 'xao': (6, 3),
    'xan': (4, 2), 'xapp': (8, 4),
    'xak': (0.3, 1, 0.5), 'xakn': (0.3, 1, 0.5),
}

BUFFER = {
    'xs1n': (80, 40),
    'xs1p': (96, 48),
    'xs1f': (80, 40),
    'xs1k': (1, 1),
    'xs1u': (4, 2),
    'xrf': (0.6, 8),
    'xs2n': (80, 40),
    'xs2p': (144, 72),
}


def dbu(value):
    return int(round(value * 1000))


def part(size, fingers):
    """The share of a multi-finger device drawn as one PCell of the given finger count."""
    w, ng = size[:2]
    return (w * fingers / ng, fingers) + tuple(size[2:])


def split(ng, limit):
    rows = ceil(ng / limit)
    return [ng // rows + (1 if k < ng % rows else 0) for k in range(rows)]


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.nets = []

    def box(self, layer, x1, y1, x2, y2, net=None):
        shape = db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(shape)
        if net and layer in SPACING:
            self.nets.append((layer, net, shape))

    def square(self, layer, x, y, size, net=None):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def place(self, cell, x, y):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(dbu(x), dbu(y))))

    def place_sheet(self, sheet, x, nets):
        """Place a cell drawn on its own sheet, with its nets renamed for the checks."""
        self.place(sheet.cell, x, 0.0)
        shift = db.Trans(dbu(x), 0)
        for layer, net, shape in sheet.nets:
            self.nets.append((layer, nets[net], shape.transformed(shift)))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, 'SG13_dev', params)
        self.place(cell, x, y)
        return cell

    def via(self, level, x, y, net):
        self.square(f'via{level}', x, y, VIA)
        self.square(METALS[level - 1], x, y, PAD, net)
        self.square(METALS[level], x, y, PAD, net)

    def stack(self, x, y, low, high, net):
        for level in range(low, high):
            self.via(level, x, y, net)

    def vertical(self, layer, x, y1, y2, net, width=WIRE):
        # each end covers a via with the 0.05 um end cap
        reach = VIA / 2 + 0.05
        self.box(layer, x - width / 2, min(y1, y2) - reach, x + width / 2, max(y1, y2) + reach, net)

    def horizontal(self, layer, y, x1, x2, net, width=TRACK):
        reach = VIA / 2 + 0.05
        self.box(layer, min(x1, x2) - reach, y - width / 2, max(x1, x2) + reach, y + width / 2, net)

    def label(self, layer, text, x, y, size=0.2):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        self.cell.shapes(self.layout.layer(number, PIN)).insert(
            db.Box(dbu(x - size / 2), dbu(y - size / 2), dbu(x + size / 2), dbu(y + size / 2)))

    def check(self):
        """Spacing between the drawn wiring of different nets, before any deck sees it."""
        faults = []
        for layer, space in SPACING.items():
            regions = {}
            for shape_layer, net, shape in self.nets:
                if shape_layer == layer:
                    regions.setdefault(net, db.Region()).insert(shape)
            for net, region in regions.items():
                others = db.Region()
                for other, shapes in regions.items():
                    if other != net:
                        others += shapes
                near = region.merged().sized(dbu(space) - 1) & others
                for hit in list(near.each())[:2]:
                    box = hit.bbox()
                    faults.append(f'{layer} {net} near another net at {box.left / 1000:.3f},{box.bottom / 1000:.3f}')
        if faults:
            raise SystemExit('\n'.join(sorted(set(faults))))


class Row:
    """Fingers of FINGER um from base; the gate bar on one side, sources on the other."""

    def __init__(self, base, gate_up):
        self.base, self.gate_up = base, gate_up
        self.top = base + FINGER
        self.gate_edge = self.top if gate_up else base
        self.bus_edge = base if gate_up else self.top
        away = -1 if gate_up else 1
        self.bar_y = self.gate_edge - away * 0.38
        self.bus_near = self.bus_edge + away * 0.25
        self.bus_y = self.bus_edge + away * 0.4


class Mos:
    """A multi-finger PCell with a gate bar; strips 0, 2, 4 ... are sources, the odd ones meet an M2 strap."""

    def __init__(self, sheet, kind, size, x, row, nets):
        w, ng = size[:2]
        length = size[2] if len(size) > 2 else 0.13
        self.sheet, self.row = sheet, row
        self.gate_net, self.drain_net, self.source_net = nets
        pitch = length + 0.38
        self.finger = w / ng
        self.x0, self.x1 = x, x + ng * pitch + 0.3
        self.y0 = row.gate_edge - self.finger if row.gate_up else row.gate_edge
        self.y1 = self.y0 + self.finger
        sheet.pcell(kind, {'w': f'{w:g}u', 'l': f'{length:g}u', 'ng': str(ng)}, x, self.y0)
        strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.bus_strips, self.strap_strips = strips[0::2], strips[1::2]
        self.gates = [x + 0.34 + length / 2 + j * pitch for j in range(ng)]

        # gate bar, one poly contact per finger
        sign = 1 if row.gate_up else -1
        edge = row.gate_edge
        half = max(0.15, length / 2)
        sheet.box('poly', self.gates[0] - half, edge + sign * 0.18, self.gates[-1] + half, edge + sign * 0.56)
        for gx in self.gates:
            sheet.square('cont', gx, row.bar_y, 0.16)
        self.bar = (self.gates[0] - 0.13, self.gates[-1] + 0.13)
        self.extend_bar()

        # strap
        self.strap_y = (self.y0 + self.y1) / 2
        for sx in self.strap_strips:
            sheet.box('m1', sx - 0.125, self.strap_y - 0.195, sx + 0.125, self.strap_y + 0.195, self.drain_net)
            sheet.square('via1', sx, self.strap_y, VIA)
        self.strap = (self.strap_strips[0] - 0.145, self.strap_strips[-1] + 0.145)
        self.extend_strap()
        self.span = None

    @property
    def source_edge(self):
        return self.y0 if self.row.gate_up else self.y1

    def extend_bar(self, *xs):
        low, high = min([self.bar[0]] + [x - 0.2 for x in xs]), max([self.bar[1]] + [x + 0.2 for x in xs])
        self.bar = (low, high)
        self.sheet.box('m1', low, self.row.bar_y - 0.13, high, self.row.bar_y + 0.13, self.gate_net)

    def extend_strap(self, *xs):
        low, high = min([self.strap[0]] + [x - 0.1 for x in xs]), max([self.strap[1]] + [x + 0.1 for x in xs])
        self.strap = (low, high)
        self.sheet.box('m2', low, self.strap_y - 0.15, high, self.strap_y + 0.15, self.drain_net)

    def to_rail(self, y):
        for sx in self.bus_strips:
            self.sheet.box('m1', sx - 0.08, self.source_edge, sx + 0.08, y, self.source_net)

    def bus(self, *xs):
        """The local bus 0.25 um off the row, stretched to reach xs."""
        near = self.row.bus_near
        far = near + (-0.3 if self.row.gate_up else 0.3)
        if self.span is None:
            self.to_rail(near)
            self.span = (self.bus_strips[0] - 0.2, self.bus_strips[-1] + 0.2)
        self.span = (min([self.span[0]] + [x - 0.2 for x in xs]), max([self.span[1]] + [x + 0.2 for x in xs]))
        self.sheet.box('m1', self.span[0], near, self.span[1], far, self.source_net)
        return self.row.bus_y

    # taps on M2 for a riser at x
    def gate_at(self, x):
        self.extend_bar(x)
        self.sheet.square('via1', x, self.row.bar_y, VIA)
        self.sheet.square('m2', x, self.row.bar_y, PAD, self.gate_net)
        return self.row.bar_y

    def drain_at(self, x):
        self.extend_strap(x)
        return self.strap_y

    def source_at(self, x):
        y = self.bus(x)
        self.sheet.square('via1', x, y, VIA)
        self.sheet.square('m2', x, y, PAD, self.source_net)
        return y


def fill(sheet, kind, row, x, devices, rail=None):
    """Devices left to right in one row: (size, nets, joined); a joined device's source is the previous drain."""
    placed = []
    gap = GAP_P if kind == 'pmos' else GAP_N
    for size, nets, joined in devices:
        dev = Mos(sheet, kind, size, x, row, nets)
        if joined:
            left = placed[-1]
            middle = (left.x1 + dev.x0) / 2
            left.extend_strap(middle)
            # the bus stops short of the left device's last source strip
            y = dev.bus(middle + 0.06)
            sheet.square('via1', middle, y, VIA)
            sheet.vertical('m2', middle, left.strap_y, y, dev.source_net)
        elif rail is not None:
            dev.to_rail(rail)
        placed.append(dev)
        x = dev.x1 + gap
    return placed


class Wiring:
    """M3 risers and M4 tracks; the rows keep M1 and M2 to themselves."""

    def __init__(self, sheet):
        self.sheet = sheet
        self.tracks = {}

    def track(self, key, net, y, *xs):
        self.tracks[key] = [net, y, min(xs, default=None), max(xs, default=None)]

    def reach(self, key, *xs):
        track = self.tracks[key]
        track[2] = min(x for x in (track[2], *xs) if x is not None)
        track[3] = max(x for x in (track[3], *xs) if x is not None)

    def riser(self, net, x, taps=(), tracks=(), ends=()):
        """M3 at x: a via2 at each tap on M2, a via3 at each track, and plain ends."""
        ys = list(taps) + list(ends)
        for y in taps:
            self.sheet.via(2, x, y, net)
        for key in tracks:
            track_net, y = self.tracks[key][:2]
            assert track_net == net, f'{net} riser on the {track_net} track'
            self.sheet.via(3, x, y, net)
            self.reach(key, x)
            ys.append(y)
        self.sheet.vertical('m3', x, min(ys), max(ys), net)

    def join(self, key, x):
        """A via3 from an M3 riser already there onto a track."""
        net, y = self.tracks[key][:2]
        self.sheet.via(3, x, y, net)
        self.reach(key, x)

    def draw(self):
        for net, y, low, high in self.tracks.values():
            self.sheet.horizontal('m4', y, low, high, net)


def rail(sheet, tap, y, x1, x2, net):
    sheet.box('m1', x1, y, x2, y + RAIL, net)
    x = x1 + 0.5
    while x + 2.0 <= x2 - 0.5:
        sheet.pcell(tap, {'w': '2u', 'l': '1u'}, x, y)
        x += 6.0


def resistor(sheet, size, x, y):
    """An rppd standing along y with its poly from x, y; returns the lower and upper contact centres."""
    w, length = size
    sheet.pcell('rppd', {'w': f'{w:g}u', 'l': f'{length:g}u', 'b': '0'}, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + length + 0.28)


def floorplan(stage_rows):
    """Rows and rails from the bottom edge up; the ring's stage rows are s0 (top) to s(n-1)."""
    rows, rails = {}, {}
    y = 0.8
    rows['f1'] = Row(y, False)
    rails['vss'] = y + FINGER + RAIL_GAP
    y = rails['vss'] + RAIL + RAIL_GAP
    rows['f2'] = Row(y, True)
    y += FINGER + FACING
    for k in reversed(range(stage_rows)):
        rows[f's{k}'] = Row(y, False)
        y += FINGER + FACING
    rows['h3'] = Row(y, False)
    rails['vdd_mid'] = y + FINGER + RAIL_GAP
    y = rails['vdd_mid'] + RAIL + RAIL_GAP
    rows['h2'] = Row(y, True)
    y += FINGER + FACING
    rows['h1'] = Row(y, False)
    rails['vdd_top'] = y + FINGER + RAIL_GAP

    # the buffer and enable side: two rail pairs of its own under the enable
    y = rows['s0'].base
    rows['rn4'] = Row(y, True)
    rails['vss_right'] = y - RAIL_GAP - RAIL
    rows['rn3'] = Row(rails['vss_right'] - RAIL_GAP - FINGER, False)
    rows['rp2'] = Row(rows['rn3'].base - FACING - FINGER, True)
    rails['vdd_right'] = rows['rp2'].base - RAIL_GAP - RAIL
    rows['rp1'] = Row(rails['vdd_right'] - RAIL_GAP - FINGER, False)
    assert rows['rp1'].base - FACING >= rows['f2'].top, 'no room for the buffer rows'
    return rows, rails


def ring_stage(layout, name, sizes, rows):
    """One stage: pmos rows from the top, nmos rows from the bottom, in, out, vr and vg on risers."""
    cell = layout.create_cell(name)
    sheet = Sheet(layout, cell)
    p_parts, n_parts = split(sizes['xp'][1], ROW_FINGERS), split(sizes['xn'][1], ROW_FINGERS)
    assert len(p_parts) + len(n_parts) <= len(rows), f'{name} needs more rows'
    pmos = [Mos(sheet, 'pmos', part(sizes['xp'], ng), 0.0, rows[k], ('in', 'out', 'vr'))
            for k, ng in enumerate(p_parts)]
    nmos = [Mos(sheet, 'nmos', part(sizes['xn'], ng), 0.0, rows[-1 - k], ('in', 'out', 'vg'))
            for k, ng in enumerate(n_parts)]
    devices = pmos + nmos
    bottom, top = rows[-1].bar_y, rows[0].bus_y

    sheet.vertical('m2', X_OUT, min(d.drain_at(X_OUT) for d in devices), max(d.drain_at(X_OUT) for d in devices), 'out')
    wiring = Wiring(sheet)
    wiring.riser('in', X_IN, [d.gate_at(X_IN) for d in devices], ends=(bottom, top))
    for x in X_VR:
        wiring.riser('vr', x, [d.source_at(x) for d in pmos], ends=(top,))
    for x in X_VG:
        wiring.riser('vg', x, [d.source_at(x) for d in nmos], ends=(bottom, top))

    # the well reaches up to the header's
    width = max(d.x1 for d in devices)
    sheet.box('nwell', -0.31, pmos[-1].row.base - 0.31, width + 0.31, rows[0].top + FACING)
    return sheet, width, len(p_parts)


def ring(sheet, wiring, rows, rails):
    layout = sheet.layout
    stage_rows = [rows[key] for key in sorted(rows) if key.startswith('s')]
    bottom, top = stage_rows[-1].bar_y, stage_rows[0].bus_y

    # stages one and three are one cell, stage two a second of the same outline
    fall, width, fall_pmos_rows = ring_stage(layout, 'ring_stage_fall', RING['ring_stage_fall'], stage_rows)
    rise, width2, rise_pmos_rows = ring_stage(layout, 'ring_stage_rise', RING['ring_stage_rise'], stage_rows)
    width = max(width, width2)
    origins = [LEFT + k * (width + STAGE_GAP) for k in range(3)]
    loop = ['osc', 'n1', 'n2', 'osc']
    vg = ['vg13', 'vg2', 'vg13']
    for k, (x, stage) in enumerate(zip(origins, (fall, rise, fall))):
        sheet.place_sheet(stage, x, {'in': loop[k], 'out': loop[k + 1], 'vr': 'vr', 'vg': vg[k]})
        sheet.via(3, x + X_IN, wiring.tracks[loop[k]][1], loop[k])
        wiring.reach(loop[k], x + X_IN)
        wiring.riser(loop[k + 1], x + X_OUT, [wiring.tracks[loop[k + 1]][1]], [loop[k + 1]])
    common = stage_rows[min(fall_pmos_rows, rise_pmos_rows) - 1].base - 0.31
    sheet.box('nwell', origins[0], common, origins[2] + width, stage_rows[0].top + FACING)
    ring_right = origins[2] + width

    # loop resistors, matched and side by side beyond stage three
    # the third lane keeps its shorter resistors' heads clear of the salicide block beside them
    lanes = [ring_right + 1.0 + offset for offset in (0.0, 0.86, 2.18)]
    length = RING['xrosc2'][1]
    y = (bottom + top) / 2 - length / 2
    for name, x, (low_net, high_net) in (('xrosc2', lanes[0], ('n2', 'n1')), ('xrosc3', lanes[1], ('osc', 'n2'))):
        (lx, ly), (hx, hy) = resistor(sheet, RING[name], x, y)
        for (ex, ey), net in (((lx, ly), low_net), ((hx, hy), high_net)):
            sheet.square('via1', ex, ey, VIA)
            sheet.square('m2', ex, ey, PAD, net)
            wiring.riser(net, ex, [ey], [net])

    # footers: m4 under stage two, m4r in quarters under stages one and three
    footers = {}
    for k, x in enumerate(origins):
        name = 'xm4' if k == 1 else 'xm4r'
        gate = 'tosc' if k == 1 else 'tosc_late'
        share = RING[name][1] // (2 if k == 1 else 4)
        for key, rail_edge in (('f1', rails['vss']), ('f2', rails['vss'] + RAIL)):
            device = (part(RING[name], share), (gate, vg[k], 'vss'), False)
            footers[k, key], = fill(sheet, 'nmos', rows[key], x, [device], rail_edge)

    # release inverters, the nmos of the second split over both footer rows
    x = ring_right + GAP_N
    half = RING['xd2n'][1] // 2
    d2n = [fill(sheet, 'nmos', rows[key], x, [(part(RING['xd2n'], half), ('tosc_b', 'tosc_late', 'vss'), False)],
                rail_edge)[0]
           for key, rail_edge in (('f1', rails['vss']), ('f2', rails['vss'] + RAIL))]

    # header: m6f and then m6 in the two upper rows, the gate bars facing
    h1, h2, h3 = rows['h1'], rows['h2'], rows['h3']
    header = [(part(RING['xm6f'], RING['xm6f'][1] // 2), ('vss', 'vr', 'vdd'), False),
              (part(RING['xm6'], RING['xm6'][1] // 2), ('vgate', 'vr', 'vdd'), False)]
    heads = [fill(sheet, 'pmos', row, LEFT, header, rail_edge)
             for row, rail_edge in ((h1, rails['vdd_top']), (h2, rails['vdd_mid'] + RAIL))]
    header_right = heads[0][-1].x1
    for k, net in enumerate(('vss', 'vgate')):
        sheet.box('m1', heads[0][k].bar[0], h2.top + 0.25, heads[0][k].bar[1], h1.base - 0.25, net)

    # third header row: device, stage, offset, gate and drain lanes from that stage's edge
    third = (('xm9', ('tosc', 'osc', 'vdd'), 0, 1.0, 1.7, X_PASS[0]),
             ('xm5', ('tosc_late', 'n1', 'vdd'), 0, 5.06, X_PASS[2], X_PASS[1]),
             ('xd1p', ('tosc', 'tosc_b', 'vdd'), 1, 0.45, 1.52, 2.22),
             ('xm8', ('tosc', 'n2', 'vdd'), 1, 3.5, 4.42, X_PASS[1]),
             ('xm7', ('tosc', 'vg2', 'vdd'), 1, 7.62, 7.32, X_VG[1]),
             ('xm7r', ('tosc', 'vg13', 'vdd'), 2, 0.54, 1.94, X_VG[0]),
             ('xd2p', ('tosc_b', 'tosc_late', 'vdd'), 2, 2.74, None, 5.04))
    placed = {}
    for name, nets, k, offset, gate_lane, drain_lane in third:
        placed[name], = fill(sheet, 'pmos', h3, origins[k] + offset, [(RING[name], nets, False)], rails['vdd_mid'])

    # stage risers down to the footers and up to the header
    for k, x in enumerate(origins):
        feet = footers[k, 'f1'], footers[k, 'f2']
        for lane in X_VG:
            wiring.riser(vg[k], x + lane, [foot.drain_at(x + lane) for foot in feet], ends=(bottom,))
        gate = 'tosc' if k == 1 else 'tosc_late'
        wiring.riser(gate, x + X_PASS[1], [foot.gate_at(x + X_PASS[1]) for foot in feet], [gate + '_low'])
        for lane in X_VR:
            taps = [dev.drain_at(x + lane) for dev in placed.values()
                    if dev.drain_net == 'vr' and dev.strap[0] < x + lane < dev.strap[1]]
            heads_over = [dev for row in heads for dev in row if dev.x0 < x + lane < dev.x1]
            wiring.riser('vr', x + lane, taps + [dev.drain_at(x + lane) for dev in heads_over], ends=(top,))
    for k in (0, 2):
        wiring.join('vg13', origins[k] + X_VG[1])

    # header row three: gates up to the header tracks, drains down to the loop or up to the release tracks
    for name, (gate, drain, source), k, offset, gate_lane, drain_lane in third:
        dev = placed[name]
        if gate_lane is not None:
            x = origins[k] + gate_lane
            wiring.riser(gate, x, [dev.gate_at(x)], [gate + '_high'])
        x = origins[k] + drain_lane
        if drain in loop:
            wiring.riser(drain, x, [dev.drain_at(x)], [drain])
        elif drain in vg:
            wiring.riser(drain, x, [dev.drain_at(x)], ends=(top,))
        elif drain != 'vr':
            wiring.riser(drain, x, [dev.drain_at(x)], [drain + '_high'])

    # m6f's gates down to the vss rail between stages one and two
    lane = origins[1] - STAGE_GAP / 2
    gate_y = (h2.top + h1.base) / 2
    for tap in (rails['vss'] + RAIL / 2, gate_y):
        sheet.square('via1', lane, tap, VIA)
        sheet.square('m2', lane, tap, PAD, 'vss')
    wiring.riser('vss', lane, [rails['vss'] + RAIL / 2, gate_y])

    # tosc, the release and its complement between the footer and header tracks
    wiring.riser('tosc', LEFT / 2, tracks=['tosc_low', 'tosc_high'])
    wiring.riser('tosc_late', origins[2] - STAGE_GAP / 2, tracks=['tosc_late_low', 'tosc_late_high'])
    lane = ring_right + 0.56
    wiring.riser('tosc_b', lane, [dev.gate_at(lane) for dev in d2n] + [placed['xd2p'].gate_at(lane)],
                 ['tosc_b_low', 'tosc_b_high'])
    lane = d2n[0].strap_strips[-1] - 0.1
    wiring.riser('tosc_late', lane, [dev.drain_at(lane) for dev in d2n], ['tosc_late_low'])

    # gate cap over m6, top plate to vdd through a TopMetal1 tab and an M5 island
    cap_x, cap_y = CAP_X, rails['vdd_top'] - 11.4
    sheet.pcell('cmim', {'w': f"{RING['xcg'][0]:g}u", 'l': f"{RING['xcg'][1]:g}u"}, cap_x, cap_y)
    tab_x = cap_x + 6.5
    sheet.box('tm1', tab_x - 0.82, cap_y + 7.78, tab_x + 0.82, rails['vdd_top'] + 0.8)
    sheet.box('m5', tab_x - 0.8, cap_y + 9.0, tab_x + 0.8, rails['vdd_top'] + 0.8, 'vdd')
    sheet.square('topvia1', tab_x, cap_y + 10.5, 0.42)
    sheet.stack(tab_x, rails['vdd_top'] + RAIL / 2, 1, 5, 'vdd')
    sheet.stack(cap_x + 3.5, gate_y, 1, 4, 'vgate')
    sheet.square('via4', cap_x + 3.5, gate_y, VIA)

    # rg in the feedback resistor's lane above it, vctrl out to the left edge
    (lx, ly), (hx, hy) = resistor(sheet, RING['xrg'], lanes[2], (bottom + top) / 2 + 1.71)
    sheet.square('via1', lx, ly, VIA)
    sheet.stack(lx, ly, 2, 4, 'vctrl')
    sheet.square('m2', lx, ly, PAD, 'vctrl')
    wiring.track('vctrl', 'vctrl', ly, LEFT / 2, lx)
    sheet.label('m4', 'vctrl', LEFT / 2, ly)
    sheet.square('via1', hx, hy, VIA)
    sheet.square('m2', hx, hy, PAD, 'vgate')
    sheet.square('via1', hx, gate_y, VIA)
    sheet.square('m2', hx, gate_y, PAD, 'vgate')
    wiring.riser('vgate', hx, [hy, gate_y])
    return origins, (lanes[2], y), header_right


def buffer(sheet, wiring, rows, rails, left, lane, header_right):
    # stage one under the enable, its pmos on a rail of its own and eight fingers in the header row
    foot, = fill(sheet, 'nmos', rows['f1'], left, [(BUFFER['xs1f'], ('en', 'vb', 'vss'), False)], rails['vss'])
    first_n, = fill(sheet, 'nmos', rows['f2'], left, [(BUFFER['xs1n'], ('osc', 's1', 'vb'), False)])
    first_n.bus()
    inner = BUFFER['xs1p'][1] - 8
    first_p, = fill(sheet, 'pmos', rows['rp1'], left, [(part(BUFFER['xs1p'], inner), ('osc', 's1', 'vdd'), False)],
                    rails['vdd_right'])
    rest_p, hold, keep = fill(sheet, 'pmos', rows['h3'], left + 12.0,
                              [(part(BUFFER['xs1p'], 8), ('osc', 's1', 'vdd'), False),
                               (BUFFER['xs1u'], ('en', 's1', 'vdd'), False),
                               (BUFFER['xs1k'], ('en', 'vb', 'vdd'), False)], rails['vdd_mid'])

    # stage two: half its pmos over its nmos, the other half in the top row
    half = BUFFER['xs2p'][1] // 2
    second_p, = fill(sheet, 'pmos', rows['rp2'], left, [(part(BUFFER['xs2p'], half), ('s1', 'drv', 'vdd'), False)],
                     rails['vdd_right'] + RAIL)
    second_n, = fill(sheet, 'nmos', rows['rn3'], left, [(BUFFER['xs2n'], ('s1', 'drv', 'vss'), False)],
                     rails['vss_right'])
    top_p, = fill(sheet, 'pmos', rows['h1'], header_right, [(part(BUFFER['xs2p'], half), ('s1', 'drv', 'vdd'), False)],
                  rails['vdd_top'])

    # osc on the facing gate bars of stage one, and up to the header row and the enable
    low = max(first_n.bar[0], first_p.bar[0])
    sheet.box('m1', low, rows['f2'].bar_y - 0.13, min(first_n.bar[1], first_p.bar[1]), rows['rp1'].bar_y + 0.13, 'osc')
    osc_y = (rows['f2'].top + rows['rp1'].base) / 2
    sheet.square('via1', left + 1.28, osc_y, VIA)
    sheet.square('m2', left + 1.28, osc_y, PAD, 'osc')
    wiring.riser('osc', left + 1.28, [osc_y], ['osc'])
    wiring.riser('osc', left + 13.18, [rest_p.gate_at(left + 13.18)], ['osc'])

    # s1: drains of stage one, the facing gate bars of stage two, the header rows
    for x in (left + offset for offset in (3.28, 7.28, 11.28, 15.28, 18.78)):
        sheet.vertical('m2', x, first_n.drain_at(x), first_p.drain_at(x), 's1')
    sheet.box('m1', max(second_p.bar[0], second_n.bar[0]), rows['rp2'].bar_y - 0.13,
              min(second_p.bar[1], second_n.bar[1]), rows['rn3'].bar_y + 0.13, 's1')
    s1_y = (rows['rp2'].top + rows['rn3'].base) / 2
    for x in (left + offset for offset in (5.28, 15.28)):
        sheet.square('via1', x, s1_y, VIA)
        sheet.square('m2', x, s1_y, PAD, 's1')
    wiring.riser('s1', left + 5.28, [first_p.drain_at(left + 5.28), s1_y])
    hold.extend_strap(left + 15.28)
    x = left + 15.28
    wiring.riser('s1', x, [first_p.drain_at(x), s1_y, rest_p.drain_at(x), top_p.gate_at(x)])

    # drv across stage two's gate bars, up to the top row and out at the right edge
    for x in (left + offset for offset in (2.28, 8.28, 12.28, 18.28)):
        sheet.vertical('m2', x, second_p.drain_at(x), second_n.drain_at(x), 'drv')
    wiring.riser('drv', left + 20.28, [second_n.drain_at(left + 20.28), top_p.drain_at(left + 20.28)], ['drv'])

    # vb: the footer's drain to stage one's sources, and the precharge
    for x in (left + offset for offset in (1.78, 5.78, 9.78, 13.78, 17.78)):
        y = first_n.bus(x)
        sheet.square('via1', x, y, VIA)
        sheet.vertical('m2', x, foot.drain_at(x), y, 'vb')
    wiring.riser('vb', left + 19.58, [first_n.source_at(left + 19.58), keep.drain_at(left + 19.58)])

    # feedback resistor beside the loop resistors, s1 end down, osc end up
    (lx, ly), (hx, hy) = resistor(sheet, BUFFER['xrf'], *lane)
    sheet.square('via1', lx, ly, VIA)
    sheet.box('m2', lx - 0.195, ly - 0.15, left + 0.68, ly + 0.15, 's1')
    sheet.vertical('m2', left + 0.58, ly, first_p.drain_at(left + 0.58), 's1')
    sheet.square('via1', hx, hy, VIA)
    sheet.square('m2', hx, hy, PAD, 'osc')
    wiring.riser('osc', hx, [hy], ['osc'])

    # en on one trunk at the right: the footer, the pull-up and the precharge
    hold.extend_bar(keep.gates[0])
    wiring.riser('en', left + 21.23, [foot.gate_at(left + 21.23), keep.gate_at(left + 21.23)], ['en'])
    return first_n, top_p


def enable(sheet, wiring, rows, rails, left, header_right):
    nets = {
        'xtn': ('tosc', 'tosc_n', 'vss'), 'xtp': ('tosc', 'tosc_n', 'vdd'),
        'xsa': ('armed', 'sp', 'vdd'), 'xso': ('osc', 'en', 'sp'),
        'xcn': ('n1', 'en', 'cn'), 'xca': ('armed', 'cn', 'vss'),
        'xrn': ('tosc_n', 'en', 'vss'),
        'xkn': ('en', 'en_b', 'vss'), 'xkp': ('en', 'en_b', 'vdd'),
        'xfn': ('en_b', 'en', 'vss'), 'xfp': ('en_b', 'en', 'vdd'),
        'xap': ('tosc', 'armed_n', 'vdd'),
        'xae': ('en', 'armed_n', 'ae'), 'xao': ('osc', 'ae', 'vss'),
        'xan': ('armed_n', 'armed', 'vss'), 'xapp': ('armed_n', 'armed', 'vdd'),
        'xak': ('armed', 'armed_n', 'vdd'), 'xakn': ('armed', 'armed_n', 'vss'),
    }

    def row(kind, key, x, names, rail_edge):
        devices = [(ENABLE[name.lstrip('+')], nets[name.lstrip('+')], name.startswith('+')) for name in names]
        return dict(zip((name.lstrip('+') for name in names), fill(sheet, kind, rows[key], x, devices, rail_edge)))

    # nmos on the right vss rail, the small pmos facing them, the set stack in the header's second row
    dev = row('nmos', 'rn4', left, ['xtn', 'xan', 'xakn', 'xrn', 'xao', '+xae', 'xca', '+xcn'],
              rails['vss_right'] + RAIL)
    dev.update(row('pmos', 'h3', left, ['xtp', 'xapp', 'xak', 'xap'], rails['vdd_mid']))
    dev.update(row('nmos', 'rn3', left + 21.3, ['xkn', 'xfn'], rails['vss_right']))
    dev.update(row('pmos', 'rp2', left + 21.3, ['xkp', 'xfp'], rails['vdd_right'] + RAIL))
    dev.update(row('pmos', 'h2', header_right, ['xsa', '+xso'], rails['vdd_mid'] + RAIL))
    bars = rows['rn4'].bar_y, rows['h3'].bar_y
    middle = sum(bars) / 2

    def jumper(net, x, low, high):
        sheet.box('m1', x - 0.13, low - 0.13, x + 0.13, high + 0.13, net)

    # tosc inverted
    jumper('tosc', dev['xtn'].gates[0], *bars)
    wiring.riser('tosc', left + 0.03, [dev['xtp'].gate_at(left + 0.03)], ['tosc_high'])
    x = dev['xap'].x0 - 0.1
    wiring.riser('tosc', x, [dev['xap'].gate_at(x)], ['tosc_high'])
    x = dev['xtn'].strap_strips[0]
    wiring.riser('tosc_n', x, [dev['xtn'].drain_at(x), dev['xtp'].drain_at(x)], ['tosc_n'])
    x = dev['xrn'].gates[0]
    wiring.riser('tosc_n', x, [dev['xrn'].gate_at(x)], ['tosc_n'])

    # armed and its complement
    jumper('armed_n', left + 1.83, *bars)
    sheet.square('via1', left + 1.83, middle, VIA)
    sheet.square('m2', left + 1.83, middle, PAD, 'armed_n')
    wiring.riser('armed_n', left + 1.83, [middle], ['armed_n'])
    for name, x in (('xakn', left + 3.78), ('xak', dev['xak'].strap_strips[-1]), ('xap', dev['xap'].strap_strips[-1])):
        wiring.riser('armed_n', x, [dev[name].drain_at(x)], ['armed_n'])
    wiring.riser('armed_n', dev['xae'].strap_strips[0], [dev['xae'].drain_at(dev['xae'].strap_strips[0])], ['armed_n'])
    sheet.vertical('m2', left + 2.68, dev['xan'].drain_at(left + 2.68), dev['xapp'].drain_at(left + 2.68), 'armed')
    wiring.riser('armed', left + 2.68, [dev['xapp'].strap_y], ['armed'])
    dev['xakn'].extend_bar(left + 4.73)
    dev['xak'].extend_bar(left + 4.73)
    jumper('armed', left + 4.73, *bars)
    sheet.square('via1', left + 4.73, middle, VIA)
    sheet.square('m2', left + 4.73, middle, PAD, 'armed')
    wiring.riser('armed', left + 4.73, [middle], ['armed'])
    dev['xca'].extend_bar(left + 11.28)
    wiring.riser('armed', left + 11.28, [dev['xsa'].gate_at(left + 11.28), dev['xca'].gate_at(left + 11.28)], ['armed'])

    # set and clear inputs
    wiring.riser('osc', left + 7.88, [dev['xao'].gate_at(left + 7.88)], ['osc'])
    wiring.riser('osc', left + 13.18, [dev['xso'].gate_at(left + 13.18)], ['osc'])
    wiring.riser('n1', left + 17.28, [dev['xcn'].gate_at(left + 17.28)], ['n1'])

    # en: the stacks' output, the reset and the keeper
    x = left + 21.23
    wiring.riser('en', x, [dev['xcn'].drain_at(x), dev['xso'].drain_at(x), dev['xkn'].gate_at(x)], ['en'])
    wiring.riser('en', left + 6.23, [dev['xrn'].drain_at(left + 6.23)], ['en'])
    wiring.riser('en', left + 10.28, [dev['xae'].gate_at(left + 10.28)], ['en'])
    jumper('en', dev['xkn'].gates[0], rows['rp2'].bar_y, rows['rn3'].bar_y)
    x = dev['xfn'].strap_strips[0] + 0.04
    sheet.vertical('m2', x, dev['xfp'].drain_at(x), dev['xfn'].drain_at(x), 'en')
    wiring.riser('en', x, [(rows['rp2'].bar_y + rows['rn3'].bar_y) / 2], ['en_keep'])
    wiring.join('en_keep', left + 21.23)
    x = dev['xkn'].strap_strips[0]
    sheet.vertical('m2', x, dev['xkp'].drain_at(x), dev['xkn'].drain_at(x), 'en_b')
    gate_x = dev['xfn'].x0 + 0.17
    sheet.box('m2', x - 0.1, rows['rn3'].bar_y - 0.15, gate_x, rows['rn3'].bar_y + 0.15, 'en_b')
    dev['xfn'].gate_at(gate_x)
    jumper('en_b', dev['xfn'].gates[0], rows['rp2'].bar_y, rows['rn3'].bar_y)
    return dev


def core():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    top = layout.create_cell('core')
    sheet = Sheet(layout, top)
    stage_rows = max(len(split(RING[name]['xp'][1], ROW_FINGERS)) + len(split(RING[name]['xn'][1], ROW_FINGERS))
                     for name in ('ring_stage_fall', 'ring_stage_rise'))
    rows, rails = floorplan(stage_rows)
    wiring = Wiring(sheet)
    stage_rows = [rows[key] for key in sorted(rows) if key.startswith('s')]
    middle = (stage_rows[-1].bar_y + stage_rows[0].bus_y) / 2
    for net, dy in (('osc', -0.8), ('n2', 0.0), ('n1', 0.8)):
        wiring.track(net, net, middle + dy)
    for k, net in enumerate(('tosc', 'tosc_late', 'tosc_b', 'vg13')):
        wiring.track(net + ('_low' if net != 'vg13' else ''), net, 0.6 + 0.6 * k)
    for k, net in enumerate(('tosc', 'tosc_late', 'tosc_b')):
        wiring.track(net + '_high', net, rows['h2'].base + 0.4 + 0.6 * k)
    for key, net, y in (('tosc_n', 'tosc_n', (rows['rn4'].bar_y + rows['h3'].bar_y) / 2),
                        ('armed', 'armed', rails['vss_right'] + RAIL + 0.5),
                        ('armed_n', 'armed_n', rails['vdd_mid'] - 0.5),
                        ('en', 'en', rails['vss_right'] + 0.5),
                        ('en_keep', 'en', (rows['rp2'].bar_y + rows['rn3'].bar_y) / 2),
                        ('drv', 'drv', rows['rn3'].base + 1.6)):
        wiring.track(key, net, y)
    origins, lane, header_right = ring(sheet, wiring, rows, rails)
    left = lane[0] + 1.3
    dev = enable(sheet, wiring, rows, rails, left, header_right + GAP_P)
    first_n, top_p = buffer(sheet, wiring, rows, rails, left, lane, header_right + GAP_P)
    right = max(d.x1 for d in list(dev.values()) + [top_p]) + 0.8

    # the ring's first release nmos, past the buffer's stage one
    x = first_n.x1 + GAP_N
    d1n, = fill(sheet, 'nmos', rows['f2'], x, [(RING['xd1n'], ('tosc', 'tosc_b', 'vss'), False)], rails['vss'] + RAIL)
    wiring.riser('tosc', d1n.gates[-1], [d1n.gate_at(d1n.gates[-1])], ['tosc_low'])
    wiring.riser('tosc_b', d1n.x1 + 0.26, [d1n.drain_at(d1n.x1 + 0.26)], ['tosc_b_low'])

    # supplies: three full rails, a pair of its own under the enable, joined on the right
    rail(sheet, 'ptap1', rails['vss'], 0.0, right, 'vss')
    rail(sheet, 'ntap1', rails['vdd_mid'], 0.0, right, 'vdd')
    rail(sheet, 'ntap1', rails['vdd_top'], 0.0, right, 'vdd')
    rail(sheet, 'ptap1', rails['vss_right'], left - 0.6, right, 'vss')
    rail(sheet, 'ntap1', rails['vdd_right'], left - 0.6, right, 'vdd')
    sheet.box('nwell', 0.0, rows['h3'].base - 0.31, right, rails['vdd_top'] + RAIL + 0.3)
    sheet.box('nwell', left - 0.9, rows['rp1'].base - 0.31, right, rows['rp2'].top + 0.31)
    x = right - 0.3
    for name in ('vdd_right', 'vdd_mid', 'vdd_top'):
        sheet.square('via1', x, rails[name] + RAIL / 2, VIA)
        sheet.square('m2', x, rails[name] + RAIL / 2, PAD, 'vdd')
    wiring.riser('vdd', x, [rails[name] + RAIL / 2 for name in ('vdd_right', 'vdd_mid', 'vdd_top')])
    x = left - 0.37
    for name in ('vss', 'vss_right'):
        sheet.square('via1', x, rails[name] + RAIL / 2, VIA)
        sheet.square('m2', x, rails[name] + RAIL / 2, PAD, 'vss')
    wiring.riser('vss', x, [rails[name] + RAIL / 2 for name in ('vss', 'vss_right')])
    sheet.label('m1', 'vdd', 0.3, rails['vdd_top'] + RAIL / 2)
    sheet.label('m1', 'vss', 0.3, rails['vss'] + RAIL / 2)

    # loop tracks of one length; ports at the edges
    ends = [x for net in ('osc', 'n1', 'n2') for x in wiring.tracks[net][2:]]
    for net in ('osc', 'n1', 'n2'):
        wiring.reach(net, min(ends), max(ends))
    wiring.reach('drv', right - 0.15)
    sheet.label('m4', 'drv', right - 0.15, wiring.tracks['drv'][1])
    wiring.reach('tosc_low', 0.15)
    sheet.label('m4', 'tosc', 0.15, wiring.tracks['tosc_low'][1])
    wiring.draw()
    sheet.check()
    return layout


if __name__ == '__main__':
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join('build', 'layout', 'core.gds')
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout = core()
    layout.write(target)
    box = layout.top_cell().dbbox()
    print(f'{target}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2')
