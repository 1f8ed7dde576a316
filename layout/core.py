import os

import klayout.db as db

OUTPUT = 'build/gds/core.gds'

# DEVICE SIZES
# w and l in um, as in cells/gm_in.spice, cells/rgc_cell.spice and cells/core.spice
SIZE = {
    'm3': dict(w=12, l=2, units=2),      # cut into single-finger units for the common centroid
    'm4': dict(w=12, l=2, units=2),
    'r3': dict(w=2, l=240, strips=6),    # series strips, an even count so both ends face the NMOS row
    'r4': dict(w=2, l=240, strips=6),
    's3': dict(w=4, l=0.45),
    's4': dict(w=4, l=0.45),
    'm5': dict(w=64, l=2.5, units=4),
    'm6': dict(w=64, l=2.5, units=4),
    'pu': dict(w=2, l=0.4),
    'pk': dict(w=2, l=0.45),
    'ps': dict(w=2, l=2),
    'm2': dict(w=8, l=1),
    'ib': dict(w=24, l=1, ng=2),
    'rz': dict(w=2, l=37),
    'cc': dict(w=32, l=32),
    'cg': dict(w=13, l=13),
    'mf': dict(w=10, l=0.5, ng=2),
    'sf': dict(w=10, l=0.4, ng=2),
    'gc': dict(w=2, l=1),
    'pd': dict(w=2, l=0.4),
    'pp': dict(w=2, l=0.4),
    'iso': dict(w=40, l=16),
}
assert SIZE['m3'] == SIZE['m4'] and SIZE['m5'] == SIZE['m6'] and SIZE['r3'] == SIZE['r4'], 'matched pairs must be equal'
assert SIZE['r3']['strips'] % 2 == 0

# RULES AND PITCHES (um)
GAP = 0.6            # between device instances
P_GAP = 0.7          # between PMOS instances, for the pSD space
END_INSET = 0.8      # keeps the end ties inside the well enclosure
STEP = 0.6           # Metal3 track pitch
HEAD = 0.4           # gate contact centre beyond Activ
TRACK = 0.3          # Metal3 track width
LANE = 0.4           # Metal4 lane width
STRIP_GAP = 1.0      # between resistor strips

layout = db.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001

LAYER = {name: layout.layer(*spec) for name, spec in {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0), 'm1': (8, 0), 'm2': (10, 0), 'm3': (30, 0), 'm4': (50, 0),
    'm5': (67, 0), 'tm1': (126, 0), 'nwell': (31, 0), 'tgo': (44, 0), 'psd': (14, 0), 'nbl': (32, 0),
    'm4_label': (50, 25)}.items()}
METAL = ['m1', 'm2', 'm3', 'm4', 'm5', 'tm1']
KIT_NAME = {'poly': 'GatPoly', 'activ': 'Activ', 'm1': 'Metal1', 'm2': 'Metal2', 'm3': 'Metal3', 'm4': 'Metal4',
            'm5': 'Metal5', 'tm1': 'TopMetal1'}
_pcells = {}


def um(value):
    return f'{value:g}u'


def snap(value, grid=0.005):
    return round(value / grid) * grid


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = layout.create_cell(name, 'SG13_dev', params)
    return _pcells[key]


class Device:
    """A placed PCell: its Activ, Metal1 strips and gates in the coordinates of the block."""

    def __init__(self, block, cell, trans):
        block.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.box = cell.dbbox().transformed(trans)

        def boxes(layer):
            found = []
            it = cell.begin_shapes_rec(LAYER[layer])
            while not it.at_end():
                if not it.shape().is_text():
                    found.append(it.shape().dbbox().transformed(it.dtrans()).transformed(trans))
                it.next()
            return sorted(found, key=lambda b: (b.left, b.bottom))

        activ = boxes('activ')
        self.activ = max(activ, key=lambda b: b.area()) if activ else None
        self.strips = [b for b in boxes('m1') if b.height() > b.width()] or boxes('m1')
        self.gates = boxes('poly')


class Block:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.jumpers = []

    def jumper(self, net, x, y1, y2):
        self.vwire('m2', x, y1, y2, 0.2)
        self.jumpers.append((net, x, min(y1, y2), max(y1, y2)))

    def free_x(self, net, x1, x2, y1, y2):
        """The x in [x1, x2] farthest from Metal2 jumpers of other nets that overlap y1..y2."""
        near = [x for _, x, low, high in self.jumpers if low < max(y1, y2) + 0.4 and high > min(y1, y2) - 0.4]
        candidates = [snap(x1 + n * 0.05) for n in range(int((x2 - x1) / 0.05) + 1)]
        return max(candidates, key=lambda x: min([abs(x - other) for other in near] or [9]))

    def rect(self, layer, x1, y1, x2, y2):
        self.cell.shapes(LAYER[layer]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def place(self, name, x, y, mirror=False, turn=0, **params):
        return Device(self, pcell(name, **params), db.DCplxTrans(1, turn + (180 if mirror else 0), mirror, snap(x), snap(y)))

    def via(self, x, y, bottom, top, columns=1, rows=1):
        """A via_stack from bottom to top (keys of KIT_NAME)."""
        self.place('via_stack', x, y, b_layer=KIT_NAME[bottom], t_layer=KIT_NAME[top], vn_columns=columns, vn_rows=rows)

    def vwire(self, layer, x, y1, y2, width):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def hwire(self, layer, y, x1, x2, width):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(LAYER[layer]).insert(db.DText(text, snap(x), snap(y)))

    def insert(self, block, x, y, mirror=False):
        self.cell.insert(db.DCellInstArray(block.cell.cell_index(), db.DCplxTrans(1, 0, mirror, snap(x), snap(y))))

    def gate_head(self, gate, y):
        """Poly from the gate's end to a contact at height y."""
        x = gate.center().x
        width = max(gate.width(), 0.3)
        self.rect('poly', x - width / 2, gate.bottom if y < gate.bottom else gate.top, x + width / 2, y + (0.15 if y > gate.top else -0.15))
        self.via(x, y, 'poly', 'm1')
        return x


class Tracks:
    """Horizontal Metal3 tracks, one per net, reached from pins by Metal2 jumpers and from lanes by Via3."""

    def __init__(self, block, edge, direction, nets, widths=None, shared=()):
        self.block, self.rows, self.shared = block, {}, set(shared)
        self.widths = widths or {}
        self.xs = {net: [] for net in nets}
        for net in nets:
            width = self.widths.get(net, TRACK)
            self.rows[net] = snap(edge + direction * width / 2)
            edge = self.rows[net] + direction * (width / 2 + STEP - TRACK)
        self.edge = edge - direction * (STEP - TRACK)

    def y(self, net):
        return self.rows[net]

    def pin(self, net, x, y, bottom='m1'):
        self.block.via(x, y, bottom, 'm2')
        self.block.jumper(net, x, y, self.rows[net])
        self.block.via(x, self.rows[net], 'm2', 'm3')
        self.xs[net].append(x)

    def lane(self, net, x):
        self.block.via(x, self.rows[net], 'm3', 'm4')
        self.xs[net].append(x)

    def draw(self):
        for net, y in self.rows.items():
            if net not in self.shared and self.xs[net]:
                self.block.hwire('m3', y, min(self.xs[net]) - 0.25, max(self.xs[net]) + 0.25, self.widths.get(net, TRACK))


def pads(block, x, y, layers, size=0.4):
    """Metal pads for the middle layers of a via stack, which alone are under the minimum area."""
    for layer in layers:
        block.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(block, x, y, bottom, top):
    block.via(x, y, bottom, top)
    pads(block, x, y, METAL[METAL.index(bottom) + 1:METAL.index(top)] if bottom in METAL else METAL[:METAL.index(top)])


def height(nets, widths):
    return sum(widths.get(net, TRACK) for net in nets) + (len(nets) - 1) * (STEP - TRACK)


def head(block, gate, y):
    """Gate contact at height y, with Metal1 large enough for the minimum area."""
    x = block.gate_head(gate, y)
    block.rect('m1', x - 0.2, y - 0.13, x + 0.2, y + 0.13)
    return x


def tie_dummy(block, device, head_y):
    """Gate, source and drain of a dummy joined on Metal1; returns the point where the supply reaches it."""
    left, right = device.strips[0], device.strips[-1]
    x = head(block, device.gates[0], head_y)
    below = head_y < device.activ.bottom
    block.rect('m1', left.left, head_y - 0.13, x, head_y + 0.13)
    block.rect('m1', left.left, head_y, left.right, device.activ.bottom + 0.2 if below else device.activ.top - 0.2)
    edge = device.activ.top if below else device.activ.bottom
    sign = 1 if below else -1
    block.rect('m1', left.left, edge - sign * 0.2, right.right, edge + sign * 0.25)
    return left.center().x, edge + sign * 0.05


class Row:
    """Devices placed left to right with their Activ on one baseline."""

    def __init__(self, block, y, x=GAP / 2, gap=GAP):
        self.block, self.y, self.x, self.gap, self.devices = block, y, x, gap, []

    def put(self, name, nets='dummy', gate=None, mirror=False, **params):
        """nets are the Metal1 strips' nets from left to right as placed; 'dummy' ties the device off."""
        width = pcell(name, **params).dbbox_per_layer(LAYER['activ']).width()
        device = self.block.place(name, self.x + (width if mirror else 0), self.y, mirror, **params)
        self.x += width + self.gap
        self.devices.append((device, nets, gate))
        return device

    def centroid(self, name, pattern, first, second, **params):
        """Units in pattern over A (first) and B (second), every other one mirrored, a dummy at each end."""
        self.put(name, **params)
        for n, which in enumerate(pattern):
            nets, gate = first if which == 'A' else second
            self.put(name, nets[::-1] if n % 2 else nets, gate, bool(n % 2), **params)
        self.put(name, **params)


def pattern(units):
    return ''.join('AB' if n % 2 == 0 else 'BA' for n in range(units))


def mos(key, units=1):
    size = SIZE[key]
    return dict(w=um(size['w'] / units), l=um(size['l']), ng=size.get('ng', 1))


# CHANNEL
# One channel, as drawn eight times. Its bottom edge faces the spine with the M2 island.
def channel():
    tile = Block('channel')
    widths = {'VSS': 0.8, 'VDD': 0.6}
    rows = {}

    # NMOS ROW
    below = ['OUT', 'VIN', 'X', 'PDB', 'VBN', 'PRE']                        # VBN between two quiet logic lines: coupled to X or YS it would feed IB back into X
    above = ['VDD', 'pk', 'YS', 'fd', 'mg', 'G', 'sw4', 'sw3', 's4', 's3', 'VSS']
    y_n = 0.4 + height(below, widths) + HEAD + 0.5
    rows['nmos_below'] = (y_n - HEAD - 0.5, -1, below, widths, ['PDB', 'PRE', 'VBN'])
    nmos = Row(tile, y_n)
    units = SIZE['m3']['units']
    unit = mos('m3', units)
    tap = dict(w=um(1), l=unit['w'])
    nmos.put('ptap1', ['VSS'], **tap)                                       # substrate ties within LU.b reach on both sides
    nmos.centroid('nmosHV', pattern(units), (['s3', 'G'], 'OUT'), (['s4', 'mg'], 'VIN'), **unit)  # M3 A, M4 B
    nmos.put('ptap1', ['VSS'], **tap)
    nmos.put('nmosHV', ['VSS', 'sw3'], 'PDB', **mos('s3'))                  # switches beside the strips they end
    nmos.put('nmosHV', ['sw4', 'VSS'], 'PDB', True, **mos('s4'))
    nmos.put('nmosHV', ['YS', 'fd', 'YS'], 'X', **mos('mf'))                # follower next to the X lane and the spine
    nmos.put('nmosHV', ['G', 'VDD'], 'X', **mos('gc'))                      # G clamp shares the X gate track with the follower
    nmos.put('nmosHV', ['mg', 'pk'], 'PRE', **mos('pk'))                    # precharge switch and sink joined by pk
    nmos.put('nmosHV', ['pk', 'VSS'], 'VBN', **mos('ps'))
    nmos.put('ptap1', ['VSS'], **tap)
    top_n = max(device.activ.top for device, _, _ in nmos.devices)
    rows['nmos_above'] = (top_n + 0.5, 1, above, widths, ['VDD', 'VSS'])
    nmos_below, nmos_above = (Tracks(tile, *rows[key][:4], shared=rows[key][4]) for key in ('nmos_below', 'nmos_above'))
    for device, nets, gate in nmos.devices:
        if not device.gates:
            nmos_above.pin('VSS', device.box.center().x, device.box.top - 0.4)
        elif nets == 'dummy':
            nmos_above.pin('VSS', *tie_dummy(tile, device, y_n - HEAD))
        else:
            for strip, net in zip(device.strips, nets):
                nmos_above.pin(net, strip.center().x, strip.top - 0.2)
            for gate_box in device.gates:
                nmos_below.pin(gate, head(tile, gate_box, y_n - HEAD), y_n - HEAD)

    # RESISTOR STRIPS
    # R3 (A) and R4 (B) interleave in ABBA order between two dummy strips; Rz stands beside them.
    r3, rz = SIZE['r3'], SIZE['rz']
    strip_l = r3['l'] / r3['strips']
    y_r = nmos_above.edge + 1.0                                             # just above the NMOS row, so s3, s4, sw3 and sw4 stay short
    pitch = r3['w'] + STRIP_GAP
    order = 'D' + pattern(r3['strips']) + 'D'
    x_r = GAP / 2 + 0.2
    strips = [tile.place('rppd', x_r + n * pitch, y_r, w=um(r3['w']), l=um(strip_l), b=0) for n in range(len(order))]
    x_z = x_r + len(order) * pitch
    resistor_z = tile.place('rppd', x_z, y_r, w=um(rz['w']), l=um(rz['l']), b=0)
    bottom_y, top_y = y_r - 0.28, y_r + strip_l + 0.28
    res_top = y_r + max(strip_l, rz['l']) + 0.61
    ends, tops = [], []
    for which, first, last in (('A', 's3', 'sw3'), ('B', 's4', 'sw4')):
        chain = [n for n, kind in enumerate(order) if kind == which]
        for k, (a, b) in enumerate(zip(chain, chain[1:])):
            y = top_y if k % 2 == 0 else bottom_y
            left, right = strips[a].box, strips[b].box
            if b - a == 1:
                tile.rect('m1', left.left + 0.22, y - 0.15, right.right - 0.22, y + 0.15)
            else:
                for box in (left, right):
                    tile.via(box.center().x, y, 'm1', 'm2')
                tile.hwire('m2', y, left.center().x, right.center().x, 0.2)
        ends += [(strips[chain[0]].box, first), (strips[chain[-1]].box, last)]
    for n in (0, len(order) - 1):
        ends.append((strips[n].box, 'VSS'))
        tops.append(strips[n].box)
    for box, net in ends:
        x = tile.free_x(net, box.left + 0.4, box.right - 0.4, nmos_above.y(net), bottom_y)
        nmos_above.pin(net, x, bottom_y)

    # PMOS ROW
    pbelow = ['VDD', 'G', 'mg', 'X', 'fd', 'VSS']
    pwidths = {'VDD': 0.8, 'VSS': 0.6}
    y_p = snap(res_top + 0.5 + height(pbelow, pwidths) + 0.6)               # outer edge: one n-well along the four channels of a side
    rows['pmos_below'] = (y_p - 0.6, -1, pbelow, pwidths, ['VDD', 'VSS'])
    pmos_below = Tracks(tile, *rows['pmos_below'][:4], shared=rows['pmos_below'][4])
    for box in tops:
        x = tile.free_x('VSS', box.left + 0.4, box.right - 0.4, top_y, pmos_below.y('VSS'))
        pmos_below.pin('VSS', x, top_y)
    pmos = Row(tile, y_p, P_GAP / 2, P_GAP)
    punits = SIZE['m5']['units']
    punit = mos('m5', punits)
    ntap = dict(w=um(1), l=punit['w'])
    pmos.put('ntap1', ['VDD'], **ntap)                                      # well ties within LU.a reach
    pmos.centroid('pmosHV', pattern(punits), (['VDD', 'mg'], 'mg'), (['VDD', 'G'], 'mg'), **punit)  # M6 A, M5 B
    pmos.put('ntap1', ['VDD'], **ntap)
    pmos.put('pmosHV', ['VDD', 'X', 'VDD'], 'VBP', **mos('ib'))             # IB above Rz, near the X lane
    pmos.put('pmosHV', ['VDD', 'fd', 'VDD'], 'PD', **mos('sf'))             # follower drain switch near the fd lane
    pmos.put('pmosHV', ['VDD', 'mg'], 'PDB', **mos('pu'))
    pmos.put('pmosHV', ['VDD', 'G'], 'PDB', **mos('pd'))                    # the small pull-ups last, out of the mirror's way
    pmos.put('pmosHV', ['VDD', 'G'], 'PREB', **mos('pp'))                   # the next channel's first tie serves these
    top_p = max(device.activ.top for device, _, _ in pmos.devices if device.gates)
    pabove = ['mg', 'VBP', 'PD', 'PDB', 'PREB']
    rows['pmos_above'] = (top_p + HEAD + 0.45, 1, pabove, {}, ['VBP', 'PD', 'PDB', 'PREB'])
    pmos_above = Tracks(tile, *rows['pmos_above'][:4], shared=rows['pmos_above'][4])
    for device, nets, gate in pmos.devices:
        if not device.gates:
            pmos_below.pin('VDD', device.box.center().x, device.activ.bottom + 0.4)
        elif nets == 'dummy':
            pmos_below.pin('VDD', *tie_dummy(tile, device, device.activ.top + HEAD))
        else:
            for strip, net in zip(device.strips, nets):
                pmos_below.pin(net, strip.center().x, strip.bottom + 0.2)
            for gate_box in device.gates:
                y = device.activ.top + HEAD
                pmos_above.pin(gate, head(tile, gate_box, y), y)

    width = snap(max(nmos.x, pmos.x, x_z + rz['w'] + 1.0 + GAP) - GAP / 2, 0.1)
    tile_height = snap(pmos_above.edge + 0.4, 0.1)

    # CAPACITORS
    # Cc over the strips, as close to Rz's top as the Metal5 space allows; CG over the NMOS row.
    cc, cg = SIZE['cc'], SIZE['cg']
    z_top = resistor_z.box.top - 0.33
    xz = (x_z + 1.5, z_top)
    stack(tile, *xz, 'm1', 'm5')
    tile.via(*xz, 'm5', 'tm1')
    cc_right = xz[0] - 0.31 - 0.6 - 0.6
    cc_bottom = y_r + (res_top - y_r - cc['l']) / 2
    tile.place('cmim', cc_right - cc['w'], cc_bottom, w=um(cc['w']), l=um(cc['l']))
    strap_y = min(max(xz[1], cc_bottom + 1), cc_bottom + cc['l'] - 1)
    tile.rect('tm1', cc_right - 2, strap_y - 0.82, xz[0] + 0.82, strap_y + 0.82)
    tile.rect('tm1', xz[0] - 0.82, strap_y, xz[0] + 0.82, xz[1])
    cg_top = nmos_above.y('VSS')                                            # CG over the NMOS row, on its VSS and G tracks
    cg_left = GAP / 2 + 0.6
    tile.place('cmim', cg_left, cg_top - cg['l'], w=um(cg['w']), l=um(cg['l']))
    stack(tile, cg_left, cg_top, 'm3', 'm5')                                # bottom plate on the VSS track
    nmos_above.xs['VSS'].append(cg_left)
    g_plate = (snap(cg_left + cg['w'] + 0.6 + 0.6 + 0.31), nmos_above.y('G'))
    stack(tile, *g_plate, 'm3', 'm5')
    tile.via(*g_plate, 'm5', 'tm1')
    tile.rect('tm1', cg_left + cg['w'] - 2, g_plate[1] - 0.82, g_plate[0] + 0.82, g_plate[1] + 0.82)
    nmos_above.xs['G'].append(g_plate[0])

    # LANES
    # Metal4 lanes run up the channel; the spine continues OUT, G, X and YS below the tile.
    lanes = {'OUT': g_plate[0] + 1.1, 'VIN': g_plate[0] + 2.1, 'G': g_plate[0] + 3.1, 'mg': g_plate[0] + 4.1,
             'YS': g_plate[0] + 5.1, 'fd': g_plate[0] + 6.1, 'X': x_z + 0.45}
    lanes = {net: snap(x) for net, x in lanes.items()}
    cc_via = cc_bottom + 1.0
    reach = {'OUT': (0, cc_via), 'VIN': (nmos_below.y('VIN'), tile_height), 'G': (0, pmos_below.y('G')),
             'mg': (nmos_above.y('mg'), pmos_above.y('mg')), 'YS': (0, nmos_above.y('YS')),
             'fd': (nmos_above.y('fd'), pmos_below.y('fd')), 'X': (0, pmos_below.y('X'))}
    for net, (y1, y2) in reach.items():
        tile.vwire('m4', lanes[net], y1 - 0.2 * (y1 > 0), y2 + 0.2 * (y2 < tile_height), LANE)
    tile.via(lanes['OUT'], cc_via, 'm4', 'm5')
    nmos_below.lane('OUT', lanes['OUT'])
    nmos_below.lane('VIN', lanes['VIN'])
    nmos_below.lane('X', lanes['X'])
    stack(tile, lanes['X'], bottom_y, 'm1', 'm4')                           # Rz's X end lies under the X lane
    for net in ('G', 'mg', 'YS', 'fd'):
        nmos_above.lane(net, lanes[net])
    for net in ('G', 'mg', 'X', 'fd'):
        pmos_below.lane(net, lanes[net])
    pmos_above.lane('mg', lanes['mg'])

    for tracks in (nmos_below, nmos_above, pmos_below, pmos_above):
        tracks.draw()
    bands = {'nmos': (y_n - 0.6, top_n + 0.6), 'pmos': (y_p - 0.7, top_p + 0.7)}
    return tile, dict(width=width, height=tile_height, rows=rows, lanes=lanes, bands=bands, y_n=y_n, y_p=y_p, y_r=y_r,
                      strip_l=strip_l, unit=unit, punit=punit, tap=tap, ntap=ntap, pitch=pitch)


def tracks(block, spec):
    return Tracks(block, *spec[:4], shared=spec[4])


# END COLUMN
# Dummies that give the outer channels the neighbours an inner channel has.
def end_column(info, name):
    block = Block(name)
    rows = info['rows']
    nmos_above, pmos_below = (tracks(block, rows[key]) for key in ('nmos_above', 'pmos_below'))
    nmos = Row(block, info['y_n'], END_INSET)
    nmos.put('ptap1', ['VSS'], **info['tap'])
    nmos.put('nmosHV', **info['unit'])
    pmos = Row(block, info['y_p'], END_INSET, P_GAP)
    pmos.put('ntap1', ['VDD'], **info['ntap'])
    pmos.put('pmosHV', **info['punit'])
    for device, nets, _ in nmos.devices:
        if device.gates:
            nmos_above.pin('VSS', *tie_dummy(block, device, info['y_n'] - HEAD))
        else:
            nmos_above.pin('VSS', device.box.center().x, device.box.top - 0.4)
    for device, nets, _ in pmos.devices:
        if device.gates:
            pmos_below.pin('VDD', *tie_dummy(block, device, device.activ.top + HEAD))
        else:
            pmos_below.pin('VDD', device.box.center().x, device.activ.bottom + 0.4)
    r3 = SIZE['r3']
    for n in range(2):
        box = block.place('rppd', END_INSET + 0.2 + n * info['pitch'], info['y_r'], w=um(r3['w']), l=um(info['strip_l']), b=0).box
        nmos_above.pin('VSS', box.center().x, info['y_r'] - 0.28)
        pmos_below.pin('VSS', box.center().x, info['y_r'] + info['strip_l'] + 0.28)
    width = snap(max(nmos.x, pmos.x, END_INSET + 0.2 + 2 * info['pitch'] + GAP) - GAP / 2, 0.1)
    return block, width


# SPINE
# The isolated p-well with the eight M2, and the OUT, YS and lane tracks that reach it.
ISLAND = 8.0         # half height of the isolbox ring
SPINE = {'OUT': (ISLAND + 0.6, 1.6), 'VDD': (ISLAND + 2.5, 0.4)}
LANE_ROWS = [ISLAND + 3.5 + 0.7 * n for n in range(4)]
SPINE['YS'] = (LANE_ROWS[-1] + 0.5, 1.2)
SPINE_HALF = SPINE['YS'][0] + SPINE['YS'][1] + 0.5


def spine(xm, channels, info, width):
    """channels: {k: x of its tile}. Channels 0-3 sit above, 4-7 below (mirrored)."""
    block = Block('spine')
    iso = SIZE['iso']
    inner_x, inner_y = iso['w'] - 2.1, iso['l'] - 2.1                       # turned a quarter, so w runs along x
    # Centred, so it is equally far from both halves.
    block.place('isolbox', xm + inner_x / 2, -inner_y / 2, turn=90, w=um(iso['w']), l=um(iso['l']), cont_ring='O')
    for side in (1, -1):
        for net in ('OUT', 'VDD', 'YS'):                                    # full-width straps: each channel meets them alike
            edge, size = SPINE[net]
            block.hwire('m3', side * (edge + size / 2), 0.3, width - 0.3, size)

    # M2 ROW
    # Symmetric about the centre: a tie between every pair, top channels' devices reached from above.
    m2 = SIZE['m2']
    slots = ['T', 0, 4, 'T', 1, 5, 'T', 6, 2, 'T', 7, 3, 'T']
    params = dict(w=um(m2['w']), l=um(m2['l']), ng=1)
    tap = dict(w=um(0.8), l=um(m2['w']))
    widths = [pcell('ptap1', **tap).dbbox_per_layer(LAYER['activ']).width() if slot == 'T' else
              pcell('nmosHV', **params).dbbox_per_layer(LAYER['activ']).width() for slot in slots]
    x = xm - (sum(widths) + 1.0 * (len(slots) - 1)) / 2
    y0 = -m2['w'] / 2
    pins = {}
    for slot, size in zip(slots, widths):
        if slot == 'T':
            device = block.place('ptap1', x, y0, **tap)
            for side in (1, -1):
                cx, cy = device.box.center().x, side * (device.box.top - 0.4)
                block.via(cx, cy, 'm1', 'm2')
                block.jumper('OUT', cx, cy, side * SPINE['OUT'][0] + side * 0.4)
                block.via(cx, side * (SPINE['OUT'][0] + 0.4), 'm2', 'm3')
        else:
            right = x > xm
            device = block.place('nmosHV', x + (size if right else 0), y0, right, **params)
            side = 1 if slot < 4 else -1
            source, drain = (device.strips[1], device.strips[0]) if right else (device.strips[0], device.strips[1])
            y_pin = side * (m2['w'] / 2 - 0.2)
            block.via(source.center().x, y_pin, 'm1', 'm2')
            block.jumper('OUT', source.center().x, y_pin, side * (SPINE['OUT'][0] + 0.4))
            block.via(source.center().x, side * (SPINE['OUT'][0] + 0.4), 'm2', 'm3')
            y_head = side * (m2['w'] / 2 + HEAD)
            pins[slot] = {'X': (drain.center().x, y_pin), 'G': (head(block, device.gates[0], y_head), y_head)}
        x += size + 1.0
    # The thick-oxide marker spans the row, and VDD reaches the ring at both ends of each side.
    tgo_x = (xm - (sum(widths) + len(slots) - 1) / 2 - 0.3, xm + (sum(widths) + len(slots) - 1) / 2 + 0.3)
    block.rect('tgo', tgo_x[0], y0 - 0.6, tgo_x[1], -y0 + 0.6)
    for side in (1, -1):
        for dx in (-inner_x / 2 + 0.6, inner_x / 2 - 0.6):
            y_ring = side * (inner_y / 2 + 0.54)
            block.via(xm + dx, y_ring, 'm1', 'm2')
            block.jumper('VDD', xm + dx, y_ring, side * (SPINE['VDD'][0] + 0.2))
            block.via(xm + dx, side * (SPINE['VDD'][0] + 0.2), 'm2', 'm3')

    # LANE ROWS
    # Outer channels take the outer rows; the left and right halves share each row.
    lanes = info['lanes']
    for k, x_tile in channels.items():
        side = 1 if k < 4 else -1
        position = k % 4
        inner = position in (1, 2)
        for n, net in enumerate(('G', 'X')):
            y = side * LANE_ROWS[2 * inner + n]
            x_lane = x_tile + lanes[net]
            x_pin, y_pin = pins[k][net]
            block.vwire('m4', x_lane, y - 0.2 * side, side * SPINE_HALF, LANE)
            block.via(x_lane, y, 'm3', 'm4')
            block.via(x_pin, y_pin, 'm1', 'm2')
            block.jumper(net, x_pin, y_pin, y)
            block.via(x_pin, y, 'm2', 'm3')
            block.hwire('m3', y, min(x_lane, x_pin) - 0.25, max(x_lane, x_pin) + 0.25, 0.4)
        for net in ('OUT', 'YS'):
            edge, size = SPINE[net]
            y = side * (edge + size / 2)
            block.vwire('m4', x_tile + lanes[net], y - 0.2 * side, side * SPINE_HALF, LANE)
            block.via(x_tile + lanes[net], y, 'm3', 'm4', rows=2 if size > 1 else 1)
    return block


# TOP LEVEL
# Four channels above the spine and four mirrored below, dummies at both ends, supply connectors on the left.
CONNECTORS = [('VSS', 1.2), ('VDD', 1.2), ('VBN', 0.6), ('VBP', 0.6), ('PD', 0.6), ('PDB', 0.6), ('PRE', 0.6),
              ('PREB', 0.6), ('OUT', 0.6), ('YS', 0.6)]


def core():
    tile, info = channel()
    end, end_width = end_column(info, 'end')
    top = Block('core')
    connector_x, x = {}, 0.6
    for net, size in CONNECTORS:
        connector_x[net] = snap(x + size / 2)
        x += size + 0.6
    x_tiles = snap(x + end_width, 0.1)
    tile_x = [x_tiles + k * info['width'] for k in range(4)]
    die_width = snap(tile_x[-1] + info['width'] + end_width, 0.1)
    die_height = 2 * (SPINE_HALF + info['height'])
    middle = SPINE_HALF + info['height']

    for k, x_tile in enumerate(tile_x):
        top.insert(tile, x_tile, middle + SPINE_HALF)
        top.insert(tile, x_tile, middle - SPINE_HALF, mirror=True)          # mirrored, so both halves face the spine
    for side in (1, -1):                                                    # the right end column is turned to face the array
        y = middle + side * SPINE_HALF
        top.cell.insert(db.DCellInstArray(end.cell.cell_index(), db.DCplxTrans(1, 0, side < 0, snap(x_tiles - end_width), y)))
        top.cell.insert(db.DCellInstArray(end.cell.cell_index(), db.DCplxTrans(1, 180, side > 0, snap(die_width), y)))
    channels = {k: tile_x[k % 4] for k in range(8)}
    top.cell.insert(db.DCellInstArray(spine(x_tiles + 2 * info['width'], channels, info, die_width).cell.cell_index(),
                                      db.DTrans(0, snap(middle))))

    # SHARED TRACKS AND CONNECTORS
    def die_y(side, y):
        return snap(middle + side * (SPINE_HALF + y))

    for net, size in CONNECTORS:
        top.vwire('m4', connector_x[net], 0.3, die_height - 0.3, size)
        top.label('m4_label', net, connector_x[net], die_height - 1.0)
    for key, (edge, direction, nets, widths, shared) in info['rows'].items():
        rows = Tracks(None, edge, direction, nets, widths).rows
        for net in shared:
            for side in (1, -1):
                y = die_y(side, rows[net])
                top.hwire('m3', y, 0.3, die_width - 0.3, widths.get(net, TRACK))
                top.via(connector_x[net], y, 'm3', 'm4', *((3, 2) if net in ('VSS', 'VDD') else (1, 1)))
    for net in ('OUT', 'VDD', 'YS'):
        edge, size = SPINE[net]
        for side in (1, -1):
            top.via(connector_x[net], snap(middle + side * (edge + size / 2)), 'm3', 'm4', 1, 2 if size > 1 else 1)

    # WELLS
    for side in (1, -1):
        low, high = info['bands']['nmos']
        top.rect('tgo', x_tiles - end_width, die_y(side, low), die_width, die_y(side, high))
        low, high = info['bands']['pmos']
        for layer in ('tgo', 'nwell'):
            top.rect(layer, x_tiles - end_width, die_y(side, low), die_width, die_y(side, high))

    # PORTS
    for k in range(8):
        x = tile_x[k % 4] + info['lanes']['VIN']
        top.label('m4_label', f'VIN{k}', x, die_height - 0.5 if k < 4 else 0.5)
    return top, die_width, die_height


if __name__ == '__main__':
    cell, die_width, die_height = core()
    os.makedirs(os.path.dirname(OUTPUT) or '.', exist_ok=True)
    layout.write(OUTPUT)
    print(f'{OUTPUT}: core {die_width:.1f} x {die_height:.1f} um')
