import os
import sys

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
PIN, TEXT = 2, 25

# rule-driven sizes in um
PITCH = 0.51        # finger pitch at l = 0.13 um
VIA = 0.19
WIRE = 0.2          # vertical M2 and M4, which hold a via with 0.005 on each side
TRACK = 0.3         # horizontal M3 tracks
TRACK_PITCH = 0.6
PAD = 0.39          # landing pad of minimum area on an inner layer
RAIL = 1.0
ROW_GAP = 0.8       # rail edge to active, room for a local bus

# floorplan heights, bottom to top
VDD_LOW = 0.0                              # lower vdd rail
F_GATE = VDD_LOW + RAIL + ROW_GAP + 2.0    # row F, pmos with gates up
C2_BASE = 4.75                             # buffer channel, 7 tracks
E_GATE = 9.25                              # row E, nmos with gates down
VSS = 12.05                                # the vss rail
D_GATE = VSS + RAIL + ROW_GAP + 2.0        # row D and the enable nmos, gates up
VG_BUS = (16.65, 17.05)
C_BOTTOM = 17.55                           # ring nmos, gates up
C1_BASE = 16.9                             # ring and enable channel, 15 tracks
B_GATE = 23.2                              # ring pmos, gates down
VR_BUS = (25.4, 25.8)
A_GATE = 26.6                              # header and the enable pmos, gates down
VDD_HIGH = 29.4                            # upper vdd rail
LEFT = 0.3
STAGE_IN, STAGE_OUT = 6.0, 12.0           # gate and drain links inside a ring stage
VG_RISER = 20.5                            # footer node down to the precharge device
TOSC_RUN = 14.5                            # tosc on M5 under the ring, clear of the loop tracks
PULLUP_X = 79.2                            # osc and n2 pull-ups, first in the enable's pmos row
ENABLE_X = 87.35


def dbu(value):
    return int(round(value * 1000))


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, cell, x, y, rotation=db.Trans.R0):
        self.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, dbu(x), dbu(y))))

    def pcell(self, name, params, x, y, rotation=db.Trans.R0):
        cell = self.layout.create_cell(name, 'SG13_dev', params)
        self.place(cell, x, y, rotation)
        return cell

    def via(self, level, x, y):
        self.square(f'via{level}', x, y, VIA)
        self.square(METALS[level - 1], x, y, PAD)
        self.square(METALS[level], x, y, PAD)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)

    def vertical(self, layer, x, y1, y2, width=WIRE):
        # each end covers a via with the 0.05 um end cap
        reach = VIA / 2 + 0.05
        self.box(layer, x - width / 2, min(y1, y2) - reach, x + width / 2, max(y1, y2) + reach)

    def horizontal(self, layer, y, x1, x2, width=TRACK):
        reach = VIA / 2 + 0.05
        self.box(layer, min(x1, x2) - reach, y - width / 2, max(x1, x2) + reach, y + width / 2)

    def label(self, layer, text, x, y, size=0.2):
        number = LAYERS[layer][0]
        self.cell.shapes(self.layout.layer(number, TEXT)).insert(db.Text(text, db.Trans(dbu(x), dbu(y))))
        self.cell.shapes(self.layout.layer(number, PIN)).insert(
            db.Box(dbu(x - size / 2), dbu(y - size / 2), dbu(x + size / 2), dbu(y + size / 2)))


class Mos:
    """A multi-finger PCell with a gate bar on its gate side; strips 0, 2, 4 ...
    run to the other side and the odd ones meet an M2 strap over the active."""

    def __init__(self, sheet, kind, size, x, gate_edge, gate_up):
        w, ng = size
        self.sheet = sheet
        self.finger = w / ng
        self.x0, self.x1 = x, x + ng * PITCH + 0.3
        self.y0 = gate_edge - self.finger if gate_up else gate_edge
        self.y1 = self.y0 + self.finger
        self.gate_up = gate_up
        sheet.pcell(kind, {'w': f'{w:g}u', 'l': '0.13u', 'ng': str(ng)}, x, self.y0)
        strips = [x + 0.15 + i * PITCH for i in range(ng + 1)]
        self.bus_strips = strips[0::2]
        self.strap_strips = strips[1::2]
        self.gates = [x + 0.405 + j * PITCH for j in range(ng)]

        # gate bar, one poly contact per finger
        sign = 1 if gate_up else -1
        self.bar_y = gate_edge + sign * 0.38
        sheet.box('poly', self.gates[0] - 0.15, gate_edge + sign * 0.18, self.gates[-1] + 0.15, gate_edge + sign * 0.56)
        for gx in self.gates:
            sheet.square('cont', gx, self.bar_y, 0.16)
        self.bar = (self.gates[0] - 0.13, self.gates[-1] + 0.13)
        self.extend_bar()

        # strap
        self.strap_y = (self.y0 + self.y1) / 2
        for sx in self.strap_strips:
            sheet.box('m1', sx - 0.125, self.strap_y - 0.195, sx + 0.125, self.strap_y + 0.195)
            sheet.square('via1', sx, self.strap_y, VIA)
        self.strap = (self.strap_strips[0] - 0.145, self.strap_strips[-1] + 0.145)
        self.extend_strap()

    def extend_bar(self, *xs):
        low, high = min([self.bar[0]] + [x - 0.2 for x in xs]), max([self.bar[1]] + [x + 0.2 for x in xs])
        self.bar = (low, high)
        self.sheet.box('m1', low, self.bar_y - 0.13, high, self.bar_y + 0.13)

    def extend_strap(self, *xs):
        low, high = min([self.strap[0]] + [x - 0.1 for x in xs]), max([self.strap[1]] + [x + 0.1 for x in xs])
        self.strap = (low, high)
        self.sheet.box('m2', low, self.strap_y - 0.15, high, self.strap_y + 0.15)

    @property
    def bus_edge(self):
        return self.y0 if self.gate_up else self.y1

    def to_rail(self, y):
        for sx in self.bus_strips:
            self.sheet.box('m1', sx - 0.08, self.bus_edge, sx + 0.08, y)

    def bus(self, *xs):
        """A local bus 0.25 um off the active, stretched to reach xs; returns its centre height."""
        sign = -1 if self.gate_up else 1
        near = self.bus_edge + sign * 0.25
        far = near + sign * 0.3
        self.to_rail(near)
        xs = self.bus_strips + list(xs)
        self.sheet.box('m1', min(xs) - 0.2, near, max(xs) + 0.2, far)
        return (near + far) / 2


def join_gap(sheet, strap_side, bus_side):
    """Join one device's strap to its neighbour's local bus in the gap between them."""
    left, right = sorted((strap_side, bus_side), key=lambda dev: dev.x0)
    x = (left.x1 + right.x0) / 2
    strap_side.extend_strap(x)
    y = bus_side.bus(x)
    sheet.square('via1', x, y, VIA)
    sheet.vertical('m2', x, strap_side.strap_y, y)


class Channel:
    """Horizontal M3 tracks between a row above and a row below.

    The upper row drops onto its tracks in M2, the lower row rises in M4,
    so the two rows never meet in one layer.
    """

    def __init__(self, sheet, base, tracks):
        self.sheet = sheet
        self.tracks = tracks
        self.y = {net: base + TRACK_PITCH * k for net, k in tracks.items()}
        self.span = {}

    def reach(self, net, *xs):
        low, high = self.span.get(net, (min(xs), max(xs)))
        self.span[net] = (min(low, *xs), max(high, *xs))

    def drop(self, net, x, y):
        """From height y to the net's track: M2 from above, M4 from below."""
        track = self.y[net]
        if y > track:
            self.sheet.vertical('m2', x, y, track)
            self.sheet.square('via2', x, track, VIA)
        else:
            self.sheet.stack(x, y, 2, 4)
            self.sheet.vertical('m4', x, y, track)
            self.sheet.square('via3', x, track, VIA)
        self.reach(net, x)

    def gate(self, net, dev, x):
        dev.extend_bar(x)
        if dev.bar_y > self.y[net]:
            self.sheet.square('via1', x, dev.bar_y, VIA)
        else:
            self.sheet.via(1, x, dev.bar_y)
        self.drop(net, x, dev.bar_y)

    def drain(self, net, dev, x):
        dev.extend_strap(x)
        self.drop(net, x, dev.strap_y)

    def riser(self, net, x, y, low=1):
        """M4 from a shape on layer low at height y to the net's track."""
        if low < 4:
            self.sheet.stack(x, y, low, 4)
        self.sheet.vertical('m4', x, y, self.y[net])
        self.sheet.square('via3', x, self.y[net], VIA)
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.span.items():
            self.sheet.horizontal('m3', self.y[net], low, high)
        for net, (low, high) in self.span.items():
            for other, (low2, high2) in self.span.items():
                if net < other and self.tracks[net] == self.tracks[other]:
                    assert high + 0.6 < low2 or high2 + 0.6 < low, f'{net} and {other} overlap on one track'


def link(channel_a, channel_b, net, x):
    """An M4 riser between the same net's tracks in two channels."""
    channel_a.sheet.vertical('m4', x, channel_a.y[net], channel_b.y[net])
    for channel in (channel_a, channel_b):
        channel.sheet.square('via3', x, channel.y[net], VIA)
        channel.reach(net, x)


def resistor(sheet, size, x, y):
    """An rppd lying along x, its left contact centred at (x, y); returns both contact centres."""
    w, length = size
    sheet.pcell('rppd', {'w': f'{w:g}u', 'l': f'{length:g}u', 'b': '0'}, x + 0.28, y + 0.25, db.Trans.R270)
    return (x, y), (x + length + 0.56, y)


def rail(sheet, tap, y, x1, x2):
    sheet.box('m1', x1, y, x2, y + RAIL)
    x = x1 + 0.5
    while x + 2.0 <= x2 - 0.5:
        sheet.pcell(tap, {'w': '2u', 'l': '1u'}, x, y)
        x += 6.0


def ring_stage(layout):
    sizes = {
        'xn': (48, 24),     # w um, fingers
        'xp': (96, 48),
    }
    cell = layout.create_cell('ring_stage')
    sheet = Sheet(layout, cell)
    p = Mos(sheet, 'pmos', sizes['xp'], 0.0, B_GATE, False)
    n_width = sizes['xn'][1] * PITCH + 0.3
    n = Mos(sheet, 'nmos', sizes['xn'], (p.x1 - n_width) / 2, C_BOTTOM + sizes['xn'][0] / sizes['xn'][1], True)
    p.to_rail(VR_BUS[0])
    n.to_rail(VG_BUS[1])
    n.extend_bar(STAGE_IN)

    # gate and drain links across the channel
    sheet.box('m1', STAGE_IN - 0.13, n.bar_y, STAGE_IN + 0.13, p.bar_y)
    sheet.vertical('m2', STAGE_OUT, n.strap_y, p.strap_y)
    return cell, p.x1


def ring(sheet, c1, c2):
    sizes = {
        'xm4': (192, 96),
        'xm7': (2, 1),
        'xm5': (48, 24),
        'xd1n': (1, 1),
        'xd1p': (2, 1),
        'xd2n': (6, 3),
        'xd2p': (12, 6),
        'xm8': (12, 6),
        'xm9': (12, 6),
        'xm6': (288, 144),
        'xm6f': (6, 3),
        'xrosc2': (0.5, 15),    # w, l um
        'xrosc3': (0.5, 15),
        'xrg': (0.5, 2),
        'xcg': (8, 8),
    }
    layout = sheet.layout

    # three equal stages, each node on a full-length track
    stage, stage_width = ring_stage(layout)
    origins = [0.6 + k * (stage_width + 0.94) for k in range(3)]
    loop = ['osc', 'n1', 'n2', 'osc']
    for k, x in enumerate(origins):
        sheet.place(stage, x, 0.0)
        sheet.via(1, x + STAGE_IN, c1.y[loop[k]])
        sheet.square('via2', x + STAGE_IN, c1.y[loop[k]], VIA)
        sheet.square('via2', x + STAGE_OUT, c1.y[loop[k + 1]], VIA)
    for net in loop[:3]:
        c1.reach(net, origins[0] + STAGE_IN, origins[2] + STAGE_OUT)
    sheet.box('m1', 0.6, VR_BUS[0], 77.2, VR_BUS[1])
    sheet.box('m1', 0.6, VG_BUS[0], 71.0, VG_BUS[1])

    # header on vr, with its gate on vgate and its cap
    vctrl_end, vgate_end = resistor(sheet, sizes['xrg'], 0.72, 11.0)
    gate_x = vgate_end[0]
    header = Mos(sheet, 'pmos', sizes['xm6'], 0.6, A_GATE, False)
    header.to_rail(VDD_HIGH)
    for x in range(2, 74, 4):
        if abs(x - gate_x) > 1.0:
            header.extend_strap(x)
            sheet.vertical('m2', x, header.strap_y, sum(VR_BUS) / 2)
            sheet.square('via1', x, sum(VR_BUS) / 2, VIA)
    keeper = Mos(sheet, 'pmos', sizes['xm6f'], 75.2, A_GATE, False)
    keeper.to_rail(VDD_HIGH)
    sheet.vertical('m2', keeper.strap_strips[0], keeper.strap_y, sum(VR_BUS) / 2)
    sheet.square('via1', keeper.strap_strips[0], sum(VR_BUS) / 2, VIA)
    keeper.extend_bar(78.2)
    sheet.stack(78.2, keeper.bar_y, 1, 4)
    sheet.vertical('m4', 78.2, keeper.bar_y, VSS + RAIL / 2)
    sheet.stack(78.2, VSS + RAIL / 2, 1, 4)

    # vgate: header gate, rg and the cap's bottom plate on one M4 riser
    sheet.stack(gate_x, vgate_end[1], 1, 4)
    sheet.stack(gate_x, header.bar_y, 1, 4)
    sheet.vertical('m4', gate_x, vgate_end[1], header.bar_y)
    cap_x, cap_y = 17.5, 18.0
    sheet.pcell('cmim', {'w': f"{sizes['xcg'][0]:g}u", 'l': f"{sizes['xcg'][1]:g}u"}, cap_x, cap_y)
    # rg is short, so an M4 jog reaches the cap's bottom plate
    plate_x = 21.28
    sheet.box('m4', gate_x - 0.2, cap_y + 3.8, plate_x + 0.2, cap_y + 4.2)
    sheet.square('via4', plate_x, cap_y + 4.0, VIA)

    # top plate to vdd through a TopMetal1 tab and an M5 island
    tab_x = 24.0
    sheet.box('tm1', tab_x - 0.82, cap_y + 7.78, tab_x + 0.82, VDD_HIGH + 0.8)
    sheet.box('m5', tab_x - 0.8, cap_y + 9.0, tab_x + 0.8, VDD_HIGH + 0.8)
    sheet.square('topvia1', tab_x, cap_y + 10.5, 0.42)
    sheet.stack(tab_x, VDD_HIGH + RAIL / 2, 1, 5)

    # vctrl port at the left edge
    sheet.square('via1', vctrl_end[0], vctrl_end[1], VIA)
    sheet.box('m2', LEFT, vctrl_end[1] - 0.15, vctrl_end[0] + 0.2, vctrl_end[1] + 0.15)
    sheet.label('m2', 'vctrl', LEFT + 0.2, vctrl_end[1])

    # footer on vg, gate on tosc
    footer = Mos(sheet, 'nmos', sizes['xm4'], 1.0, D_GATE, True)
    footer.to_rail(VSS + RAIL)
    for x in [2.5 + 4 * k for k in range(12)]:
        if abs(x - VG_RISER) > 1.0:
            footer.extend_strap(x)
            sheet.vertical('m2', x, footer.strap_y, sum(VG_BUS) / 2)
            sheet.square('via1', x, sum(VG_BUS) / 2, VIA)
    footer.extend_bar(0.8)
    sheet.stack(0.8, footer.bar_y, 1, 4)
    sheet.vertical('m4', 0.8, footer.bar_y, TOSC_RUN)
    sheet.square('via4', 0.8, TOSC_RUN, VIA)

    # rosc2 and rosc3, alike, one um apart, into the channel
    for name, (x, y), (left, right) in (('xrosc2', (51.9, 14.2), ('n1', 'n2')), ('xrosc3', (52.9, 15.7), ('n2', 'osc'))):
        ends = resistor(sheet, sizes[name], x, y)
        for (ex, ey), net in zip(ends, (left, right)):
            c1.riser(net, ex, ey)

    # osc and n2 back to vdd after the burst, beside the enable
    x = PULLUP_X
    for name, net in (('xm9', 'osc'), ('xm8', 'n2')):
        pullup = Mos(sheet, 'pmos', sizes[name], x, A_GATE, False)
        pullup.to_rail(VDD_HIGH)
        c1.gate('tosc', pullup, pullup.gates[0])
        c1.drain(net, pullup, pullup.strap_strips[-1])
        x = pullup.x1 + 0.7

    # release of n1 and footer precharge, in the buffer's rows
    hold = Mos(sheet, 'pmos', sizes['xm5'], 1.0, F_GATE, True)
    slow = Mos(sheet, 'pmos', sizes['xd2p'], 14.3, F_GATE, True)
    fast = Mos(sheet, 'pmos', sizes['xd1p'], 18.5, F_GATE, True)
    precharge = Mos(sheet, 'pmos', sizes['xm7'], 20.1, F_GATE, True)
    fast_n = Mos(sheet, 'nmos', sizes['xd1n'], 23.6, E_GATE, False)
    slow_n = Mos(sheet, 'nmos', sizes['xd2n'], 25.2, E_GATE, False)
    for dev in (hold, slow, fast, precharge):
        dev.to_rail(VDD_LOW + RAIL)
    for dev in (fast_n, slow_n):
        dev.to_rail(VSS)
    c2.gate('tosc_late', hold, 3.0)
    c2.drain('n1', hold, 12.0)
    c2.gate('tosc_b', slow, 15.0)
    c2.drain('tosc_late', slow, 17.0)
    c2.gate('tosc', fast, 18.0)
    c2.drain('tosc_b', fast, 19.0)
    c2.gate('tosc', precharge, 20.0)
    c2.drain('vg', precharge, 21.0)
    c2.gate('tosc', fast_n, 23.5)
    c2.drain('tosc_b', fast_n, 24.5)
    c2.gate('tosc_b', slow_n, 25.5)
    c2.drain('tosc_late', slow_n, 26.5)
    link(c1, c2, 'osc', 65.0)
    link(c1, c2, 'n1', 9.5)
    c2.riser('tosc', 17.5, TOSC_RUN, low=4)
    sheet.square('via4', 17.5, TOSC_RUN, VIA)
    c2.riser('vg', VG_RISER, sum(VG_BUS) / 2)


def buffer(sheet, c2):
    sizes = {
        'xs1n': (48, 24),
        'xs1p': (48, 24),
        'xs1f': (48, 24),
        'xs1k': (1, 1),
        'xs1u': (32, 16),
        'xs2n': (50, 25),
        'xs2p': (180, 90),
        'xrf': (0.5, 8),
    }
    # rows, stage one under the ring's last stage where osc comes down
    first_p = Mos(sheet, 'pmos', sizes['xs1p'], 60.8, F_GATE, True)
    hold = Mos(sheet, 'pmos', sizes['xs1u'], first_p.x1 + 0.7, F_GATE, True)
    keep = Mos(sheet, 'pmos', sizes['xs1k'], hold.x1 + 0.7, F_GATE, True)
    second_p = Mos(sheet, 'pmos', sizes['xs2p'], keep.x1 + 0.7, F_GATE, True)
    first_n = Mos(sheet, 'nmos', sizes['xs1n'], 61.6, E_GATE, False)
    foot = Mos(sheet, 'nmos', sizes['xs1f'], first_n.x1 + 1.06, E_GATE, False)
    second_n = Mos(sheet, 'nmos', sizes['xs2n'], foot.x1 + 0.7, E_GATE, False)
    for dev in (first_p, hold, keep, second_p):
        dev.to_rail(VDD_LOW + RAIL)
    for dev in (foot, second_n):
        dev.to_rail(VSS)
    join_gap(sheet, foot, first_n)

    # stage one, few drops so osc and s1 keep short tracks
    for x in (61.6, 67.6):
        c2.gate('osc', first_p, x)
    for x in (62.6, 68.6):
        c2.drain('s1', first_p, x)
    for x in (64.6, 70.6):
        c2.gate('osc', first_n, x)
    for x in (66.6, 72.6):
        c2.drain('s1', first_n, x)

    # en devices, under the enable's link
    c2.gate('en', hold, hold.x0 + 0.6)
    c2.drain('s1', hold, hold.x0 + 1.6)
    c2.gate('en', keep, keep.x0 + 0.4)
    c2.drain('vb', keep, keep.x1 + 0.5)
    for x in (foot.x0 + 1.1, foot.x0 + 9.1):
        c2.gate('en', foot, x)
    c2.drain('vb', foot, foot.x0 + 5.1)

    # stage two
    for x in (second_p.x0 + 0.9, second_p.x0 + 6.9):
        c2.gate('s1', second_p, x)
    for x in (second_p.x0 + 2.9 + 12 * k for k in range(4)):
        c2.drain('drv', second_p, x)
    c2.drain('drv', second_p, second_p.x1 - 1.2)
    c2.gate('s1', second_n, second_n.x0 + 1.1)
    for x in (second_n.x0 + 3.1, second_n.x0 + 9.1, second_n.x1 - 1.0):
        c2.drain('drv', second_n, x)

    # feedback resistor from s1 to osc, beside stage one
    s1_end, osc_end = resistor(sheet, sizes['xrf'], 49.5, 9.5)
    for (x, y), net in ((osc_end, 'osc'), (s1_end, 's1')):
        sheet.square('via1', x, y, VIA)
        c2.drop(net, x, y)
    return second_p.x1


def enable(sheet, c1, c2):
    sizes = {
        'xin': (6, 3), 'xip': (12, 6),
        'xtn': (0.5, 1), 'xtp': (1, 1),
        'xar': (4, 2), 'xac': (16, 8),
        'xas1': (24, 12), 'xas2': (24, 12), 'xas3': (24, 12),
        'xakn': (0.5, 1), 'xakp': (1, 1),
        'xen': (16, 8), 'xep': (32, 16),
        'xcr': (2, 1), 'xcs1': (12, 6), 'xcs2': (12, 6),
        'xcn': (2, 1), 'xcp': (4, 2), 'xckn': (0.5, 1), 'xckp': (1, 1),
        'xbr': (4, 2), 'xbs1': (12, 6), 'xbs2': (12, 6),
        'xbn': (1, 1), 'xbp': (2, 1), 'xbkn': (0.5, 1), 'xbkp': (1, 1),
        'xah': (0.5, 1), 'xch': (0.5, 1),
    }
    # (device, gate net, strap net, joined to the previous device's strap)
    upper = [('xip', 'osc', 'oscb', False), ('xtp', 'tosc', 'tosc_b', False), ('xar', 'tosc', 'a_n', False),
             ('xac', 'b_n', 'a_n', False), ('xakp', 'en', 'a_n', False), ('xep', 'a_n', 'en', False),
             ('xch', 'tosc', 'cs', False), ('xcs1', 'a_n', 'cs', False), ('xcs2', 'n2', 'c', True), ('xckp', 'c_n', 'c', False),
             ('xcp', 'c', 'c_n', False), ('xbr', 'tosc', 'b_n', False), ('xbkp', 'b', 'b_n', False),
             ('xbp', 'b_n', 'b', False)]
    lower = [('xin', 'osc', 'oscb', False), ('xtn', 'tosc', 'tosc_b', False), ('xah', 'tosc_b', 'as2', False),
             ('xas3', 'tosc', 'as2', False),
             ('xas2', 'b_n', None, True), ('xas1', 'oscb', 'a_n', True), ('xakn', 'en', 'a_n', False),
             ('xen', 'a_n', 'en', False), ('xcr', 'tosc_b', 'c', False), ('xckn', 'c_n', 'c', False),
             ('xcn', 'c', 'c_n', False), ('xbs2', 'n2', None, False), ('xbs1', 'c', 'b_n', True),
             ('xbkn', 'b', 'b_n', False), ('xbn', 'b_n', 'b', False)]
    ends = []
    # the pmos gap keeps their pSD apart
    rows = (('pmos', upper, ENABLE_X, A_GATE, False, VDD_HIGH, 0.7), ('nmos', lower, PULLUP_X, D_GATE, True, VSS + RAIL, 0.6))
    for kind, devices, x, gate_edge, gate_up, rail_edge, gap in rows:
        previous = None
        for name, gate_net, strap_net, joined in devices:
            x += 0.6 if joined else 0.0
            dev = Mos(sheet, kind, sizes[name], x, gate_edge, gate_up)
            if joined:
                join_gap(sheet, previous, dev)
            else:
                dev.to_rail(rail_edge)
            single = len(dev.gates) == 1
            gate_x = dev.x0 - 0.1 if single else dev.gates[0]
            c1.gate(gate_net, dev, gate_x)
            if strap_net:
                c1.drain(strap_net, dev, max(dev.strap_strips[-1], gate_x + 0.7))
            previous = dev
            x = dev.x1 + gap
        ends.append(x)
    link(c1, c2, 'en', 77.4)
    c1.riser('tosc', 78.7, TOSC_RUN, low=4)
    sheet.square('via4', 78.7, TOSC_RUN, VIA)
    return max(ends)


def core():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = 'sg13g2'
    top = layout.create_cell('core')
    sheet = Sheet(layout, top)

    # channel tracks, index from the channel's base; the loop nodes get a free track's room between them
    c1 = Channel(sheet, C1_BASE, {
        'osc': 6, 'n1': 7.5, 'n2': 9, 'tosc': 7,
        'as2': 0, 'b': 1, 'b_n': 2, 'c_n': 3, 'c': 4, 'oscb': 10, 'tosc_b': 11, 'a_n': 12, 'en': 13, 'cs': 14,
    })
    c2 = Channel(sheet, C2_BASE, {
        'drv': 0, 'n1': 0, 'tosc': 0,
        'tosc_late': 1, 'osc': 2, 'en': 2, 's1': 4,
        'tosc_b': 5, 'vb': 6, 'vg': 6,
    })

    ring(sheet, c1, c2)
    right = max(buffer(sheet, c2), enable(sheet, c1, c2)) + 1.6

    # supplies: two vdd rails joined at the right edge, one vss rail
    rail(sheet, 'ntap1', VDD_LOW, LEFT, right)
    rail(sheet, 'ptap1', VSS, LEFT, right)
    rail(sheet, 'ntap1', VDD_HIGH, LEFT, right)
    sheet.box('nwell', LEFT, VDD_LOW - 0.3, right, F_GATE + 0.35)
    sheet.box('nwell', LEFT, B_GATE - 0.35, 77.8, VDD_HIGH + RAIL + 0.3)
    sheet.box('nwell', 77.8, A_GATE - 0.35, right, VDD_HIGH + RAIL + 0.3)
    for y in (VDD_LOW + RAIL / 2, VDD_HIGH + RAIL / 2):
        for dx in (-0.3, 0.3):
            sheet.stack(right - 0.6 + dx, y, 1, 4)
    sheet.box('m4', right - 1.1, VDD_LOW + 0.25, right - 0.1, VDD_HIGH + 0.75)
    sheet.label('m1', 'vdd', LEFT + 0.3, VDD_LOW + RAIL / 2)
    sheet.label('m1', 'vss', LEFT + 0.3, VSS + RAIL / 2)

    # tosc and drv ports at the edges
    sheet.horizontal('m5', TOSC_RUN, LEFT + 0.2, 78.7)
    sheet.label('m5', 'tosc', LEFT + 0.2, TOSC_RUN)
    c2.reach('drv', right - 0.2)
    sheet.label('m3', 'drv', right - 0.2, c2.y['drv'])

    c1.draw()
    c2.draw()
    return layout


if __name__ == '__main__':
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join('build', 'layout', 'core.gds')
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout = core()
    layout.write(target)
    box = layout.top_cell().dbbox()
    print(f'{target}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.0f} um2')
