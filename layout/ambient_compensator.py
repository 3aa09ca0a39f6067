import klayout.db as db

# device table: pcell, w, l, ng (um)
DEVICES = {
    'xnref': ('nmosHV', 1.0, 1.0, 1),
    'xpref': ('pmosHV', 2.0, 3.0, 1),
    'xncp': ('nmosHV', 1.0, 1.0, 1),
    'xpcp': ('pmosHV', 0.3, 4.0, 1),
    'xpcm': ('pmosHV', 2.0, 3.0, 1),
    'xncm1': ('nmosHV', 1.0, 1.0, 1),
    'xncm2': ('nmosHV', 1.0, 1.0, 1),
    'xbypass': ('pmosHV', 0.6, 0.5, 1),
    'xbypassdummy': ('pmosHV', 0.3, 0.5, 1),
    'xib1': ('pmosHV', 10.0, 3.0, 5),
    'xib1c': ('pmosHV', 4.0, 0.5, 1),
    'xmem': ('nmosHV', 2.0, 8.0, 1),
    'xmemc': ('nmosHV', 4.0, 1.0, 1),
    'xdinvp': ('pmosHV', 0.5, 0.5, 1),
    'xdinvn': ('nmosHV', 1.0, 0.6, 1),
    'xsw': ('nmosHV', 0.6, 0.6, 1),
    'xdummy': ('nmosHV', 0.3, 0.6, 1),
    'xpre': ('nmosHV', 0.3, 1.0, 1),
}
RESISTOR = {'w': 0.5, 'l': 20.0, 'b': 26}      # xrfil
FILTER_CAP = {'w': 25.82, 'l': 25.82}            # xcfil
HOLD_CAP = {'w': 25.82, 'l': 25.82}            # xhold

# level shifters xshpre and xshcmp
SHIFTER = {
    'xinp': ('pmos', 0.84, 0.13, 1),
    'xinn': ('nmos', 0.55, 0.13, 1),
    'xpdx': ('nmosHV', 6.0, 0.6, 2),
    'xpdxb': ('nmosHV', 6.0, 0.6, 2),
    'xlax': ('pmosHV', 0.5, 1.5, 1),
    'xlaxb': ('pmosHV', 0.5, 1.5, 1),
    'xoutp': ('pmosHV', 2.0, 0.5, 1),
    'xoutn': ('nmosHV', 1.0, 0.6, 1),
    'xoutbp': ('pmosHV', 2.0, 0.5, 1),
    'xoutbn': ('nmosHV', 1.0, 0.6, 1),
}
for shifter in ('xshpre', 'xshcmp'):
    for name, spec in SHIFTER.items():
        DEVICES[shifter + '.' + name] = spec

# nets of each device: diffusion strips from left to right, then gate
CONNECT = {
    'xnref': (['vss', 'ibn'], 'ibn'),
    'xncp': (['vss', 'vcp'], 'ibn'),
    'xncm2': (['vss', 'mid'], 'mid'),
    'xncm1': (['mid', 'vcm'], 'vcm'),
    'xpref': (['avdd', 'ibp'], 'ibp'),
    'xpcm': (['avdd', 'vcm'], 'ibp'),
    'xbypass': (['ibp', 'ibpf'], 'prehvb'),
    'xbypassdummy': (['ibpf', 'ibpf'], 'prehv'),
    'xpcp': (['avdd', 'vcp'], 'vcp'),
    'xib1': (['avdd', 'ib1'] * 3, 'ibpf'),
    'xib1c': (['ib1', 'pd'], 'vcp'),
    'xdinvn': (['vss', 'dummyg'], 'cmphv'),
    'xdinvp': (['avdd', 'dummyg'], 'cmphv'),
    'xmem': (['vss', 'md'], 'hold'),
    'xmemc': (['md', 'pd'], 'vcm'),
    'xpre': (['vpre', 'hold'], 'prehv'),
    'xdummy': (['hold', 'hold'], 'dummyg'),
    'xsw': (['hold', 'sense'], 'cmphv'),
}
for shifter, signal, out in (('xshpre', 'pre', 'prehv'), ('xshcmp', 'cmp', 'cmphv')):
    def n(name):
        return shifter + '.' + name
    CONNECT.update({
        n('xinp'): (['dvdd', n('inb')], signal),
        n('xinn'): (['vss', n('inb')], signal),
        n('xpdx'): (['vss', n('xb'), 'vss'], signal),
        n('xpdxb'): (['vss', n('x'), 'vss'], n('inb')),
        n('xlax'): (['avdd', n('x')], n('xb')),
        n('xlaxb'): (['avdd', n('xb')], n('x')),
        n('xoutp'): (['avdd', out], n('xb')),
        n('xoutn'): (['vss', out], n('xb')),
        n('xoutbp'): (['avdd', out + 'b'], n('x')),
        n('xoutbn'): (['vss', out + 'b'], n('x')),
    })

# rows, left to right, in groups that start together
NMOS_ROW = [
    ['xshpre.xinn', 'xshcmp.xinn'],
    ['xshpre.xpdx', 'xshpre.xpdxb', 'xshpre.xoutn', 'xshpre.xoutbn'],
    ['xshcmp.xpdx', 'xshcmp.xpdxb', 'xshcmp.xoutn', 'xshcmp.xoutbn'],
    ['xncm2', 'xncm1', 'xnref', 'xncp'],
    ['xdinvn', 'xmem', 'xmemc', 'xpre', 'xdummy', 'xsw'],
]
PMOS_ROW = [
    ['xshpre.xinp', 'xshcmp.xinp'],
    ['xshpre.xlax', 'xshpre.xlaxb', 'xshpre.xoutp', 'xshpre.xoutbp'],
    ['xshcmp.xlax', 'xshcmp.xlaxb', 'xshcmp.xoutp', 'xshcmp.xoutbp'],
    ['xpref', 'xpcm', 'xpcp', 'xbypass', 'xbypassdummy'],
    ['xdinvp', 'xib1', 'xib1c'],
]
GROUP_GAP = [1.9, 3.2, 1.2, 1.2, 1.2]

# room for the p+ ring around the memory, switch and dummy
RING = 1.6
RING_FIRST, RING_LAST = 'xmem', 'xsw'

# metal3 tracks between the rows, bottom up
TRACKS = [
    ['pre', 'mid', 'dummyg'],
    ['cmp', 'ibn'],
    ['xshpre.inb', 'xshcmp.xb', 'vcm'],
    ['xshcmp.inb'],
    ['xshpre.x', 'cmphv'],
    ['xshpre.xb', 'vcp'],
    ['prehv'],
    ['prehvb', 'vpre'],
    ['xshcmp.x', 'ibp', 'pd'],
    ['cmphvb'],
    ['shield'],
    ['ibpf'],
]
PORT_EDGE = {'pre': 'left', 'cmp': 'left', 'pd': 'right'}

# layers
L = {
    'activ': (1, 0), 'poly': (5, 0), 'cont': (6, 0),
    'm1': (8, 0), 'psd': (14, 0), 'via1': (19, 0), 'm2': (10, 0),
    'via2': (29, 0), 'm3': (30, 0), 'nwell': (31, 0), 'tgo': (44, 0),
    'via3': (49, 0), 'm4': (50, 0), 'via4': (66, 0), 'm5': (67, 0),
    'topvia1': (125, 0), 'tm1': (126, 0),
    'm1pin': (8, 2), 'm2pin': (10, 2), 'm3pin': (30, 2),
}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
top = layout.create_cell('ambient_compensator')
layer = {key: layout.layer(*spec) for key, spec in L.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(key, x1, y1, x2, y2):
    top.shapes(layer[key]).insert(db.DBox(snap(min(x1, x2)), snap(min(y1, y2)),
                                          snap(max(x1, x2)), snap(max(y1, y2))))


def label(key, x, y, text):
    box(key, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layer[key]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, 'SG13_dev', params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))
    return cell


CUTS = {1: 'via1', 2: 'via2', 3: 'via3', 4: 'via4'}
METALS = ['m1', 'm2', 'm3', 'm4', 'm5']


def cut(level, x, y):
    box(CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# via stack from one metal to another, with square pads
def stack(x, y, first, last, pad=0.3):
    for level in range(first, last):
        cut(level, x, y)
    for metal in range(first, last + 1):
        box(METALS[metal - 1], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def vwire(key, x, y1, y2, width=0.2):
    box(key, x - width / 2, y1, x + width / 2, y2)


def hwire(key, y, x1, x2, width=0.24):
    box(key, x1, y - width / 2, x2, y + width / 2)


# via1 and a metal2 line running towards y_to
drops = []


def drop(x, y, y_to, net, via=True):
    if via:
        cut(1, x, y)
    low, high = min(y, y_to) - 0.145, max(y, y_to) + 0.145
    for other, x_other, low_other, high_other in drops:
        close = abs(x - x_other) < 0.42 and low < high_other + 0.21 and low_other < high + 0.21
        if close and other != net:
            raise ValueError('metal2 of %s runs into %s at x = %.2f' % (net, other, x))
        if close:
            # two lines of one net this close are joined, to leave no notch
            box('m2', min(x, x_other) - 0.1, max(low, low_other), max(x, x_other) + 0.1,
                min(high, high_other))
    drops.append((net, x, low, high))
    vwire('m2', x, low, high)


# via2 onto a track, shared with a neighbour of the same net
track_cuts = []


def land(x, y, net):
    for other, x_other, y_other in track_cuts:
        if other == net and y == y_other and abs(x - x_other) < 0.42:
            return
    track_cuts.append((net, x, y))
    cut(2, x, y)


# transistors
class Device:
    def __init__(self, name):
        kind, w, l, ng = DEVICES[name]
        self.finger = w / ng
        self.pmos = kind.startswith('pmos')
        self.thin = kind in ('nmos', 'pmos')
        params = {'w': '%gu' % w, 'l': '%gu' % l, 'ng': str(ng)}
        self.cell = layout.create_cell(kind, 'SG13_dev', params)
        self.width = self.cell.dbbox_per_layer(layer['activ']).width()
        dbu = layout.dbu
        metal = db.Region(self.cell.shapes(layer['m1'])).merged()
        self.strips_rel = sorted((p.bbox().left + p.bbox().right) * dbu / 2 for p in metal.each())
        poly = db.Region(self.cell.shapes(layer['poly'])).merged()
        self.gates_rel = sorted((p.bbox().left * dbu, p.bbox().right * dbu) for p in poly.each())

    def place(self, x, y):
        self.x, self.y = snap(x), snap(y)
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(self.x, self.y)))
        self.left, self.right = self.x, self.x + self.width
        self.bottom, self.top = self.y, self.y + self.finger
        self.strips = [self.x + s for s in self.strips_rel]
        self.gates = [(self.x + a, self.x + b) for a, b in self.gates_rel]

    # poly bar joining the fingers beyond the diffusion, one contact
    def gate_contact(self, side, x=None):
        first, last = self.gates[0][0], self.gates[-1][1]
        if x is None:
            x = (self.gates[0][0] + self.gates[0][1]) / 2
        edge, sign = (self.top, 1) if side == 'top' else (self.bottom, -1)
        box('poly', min(first, x - 0.15), edge + sign * 0.18, max(last, x + 0.15), edge + sign * 0.56)
        yc = edge + sign * 0.37
        box('cont', x - 0.08, yc - 0.08, x + 0.08, yc + 0.08)
        box('m1', x - 0.16, yc - 0.15, x + 0.16, yc + 0.15)
        return x, yc

    # metal1 pad for a via on a diffusion strip, at the end given
    def strip_pad(self, index, end):
        x = self.strips[index]
        yc = self.top - 0.16 if end == 'top' else self.bottom + 0.16
        box('m1', x - 0.15, yc - 0.16, x + 0.15, yc + 0.16)
        return x, yc


devices = {name: Device(name) for name in DEVICES}

# vertical plan
RAIL = (0.0, 0.8)
HOLD_BUS = 1.12
Y_NMOS = 1.9
TRACK_PITCH = 0.5
EDGE = 0.6
DEVICE_GAP = 0.6

nmos_height = max(devices[d].finger for group in NMOS_ROW for d in group)
pmos_height = max(devices[d].finger for group in PMOS_ROW for d in group)
track_y = {}
track_y0 = Y_NMOS + nmos_height + 0.7 + 1.3
for index, nets in enumerate(TRACKS):
    for net in nets:
        track_y[net] = track_y0 + index * TRACK_PITCH
track_top = track_y0 + (len(TRACKS) - 1) * TRACK_PITCH
Y_PMOS = track_top + 0.2 + pmos_height + 0.56
AVDD_RAIL = (Y_PMOS + 0.6, Y_PMOS + 1.4)

# cell width from the two capacitors side by side, or from the device rows,
# which need 67.5 um
filter_plate = FILTER_CAP['w'] + 1.2
hold_plate = HOLD_CAP['w'] + 1.2
WIDTH = snap(max(filter_plate + 0.8 + hold_plate, 67.52))


def row_width(group):
    ring = RING if RING_FIRST in group else 0.0
    return sum(devices[d].width for d in group) + DEVICE_GAP * (len(group) - 1) + ring


# placement, groups start together in both rows, the last group at the right edge
x_cursor = EDGE
for index, (ngroup, pgroup) in enumerate(zip(NMOS_ROW, PMOS_ROW)):
    last = index == len(NMOS_ROW) - 1
    ends = []
    for group, pmos in ((ngroup, False), (pgroup, True)):
        x = x_cursor + GROUP_GAP[index]
        if last:
            x = WIDTH - EDGE - row_width(group) - (0.0 if pmos else RING)
        for name in group:
            device = devices[name]
            if name == RING_FIRST:
                x += RING
            device.place(x, Y_PMOS - device.finger if pmos else Y_NMOS)
            x = device.right + DEVICE_GAP
        ends.append(x - DEVICE_GAP)
    x_cursor = max(ends)
if x_cursor > WIDTH - EDGE:
    raise ValueError('rows do not fit under the capacitors')

nmos_names = [d for group in NMOS_ROW for d in group]
pmos_names = [d for group in PMOS_ROW for d in group]
thick_left = min(devices[d].left for d in NMOS_ROW[1] + PMOS_ROW[1]) - 0.6

# rails and taps, the ring's sides standing on the rail
ring_x = [snap(devices[RING_FIRST].left - (DEVICE_GAP + RING + 0.78) / 2),
          snap(devices[RING_LAST].right + (RING + EDGE - 0.78) / 2)]
ring_top = snap(Y_NMOS + nmos_height + 0.75)
# the shifters' rail is cut from the rest, which reaches the vss pin on a
# metal2 strap of its own, so that the shifters' switching current does not
# flow under the memory
rail_cut = snap((devices[NMOS_ROW[2][-1]].right + devices[NMOS_ROW[3][0]].left) / 2)
hwire('m1', sum(RAIL) / 2, 0, rail_cut - 0.2, RAIL[1] - RAIL[0])
hwire('m1', sum(RAIL) / 2, rail_cut + 0.2, WIDTH, RAIL[1] - RAIL[0])
pin_x = EDGE + 0.3
for x in (pin_x, rail_cut + 0.6):
    cut(1, x, sum(RAIL) / 2)
hwire('m2', sum(RAIL) / 2, pin_x - 0.15, rail_cut + 0.75, 0.3)
x = EDGE
while x + 0.78 < WIDTH - EDGE:
    if all(abs(x - side) > 1.4 for side in ring_x) and abs(x + 0.39 - rail_cut) > 1.0:
        pcell('ptap1', {'w': '0.78u', 'l': '0.78u'}, x, RAIL[0] + 0.01)
    x += 5.0
for x in ring_x:
    pcell('ptap1', {'w': '0.78u', 'l': '%gu' % snap(ring_top + 0.78 - RAIL[0] - 0.01)}, x, RAIL[0] + 0.01)
pcell('ptap1', {'w': '%gu' % snap(ring_x[1] - ring_x[0] - 0.78), 'l': '0.78u'}, ring_x[0] + 0.78, ring_top)
label('m1pin', pin_x, sum(RAIL) / 2, 'vss')

low_voltage = [devices[d] for d in PMOS_ROW[0]]
dvdd_left = low_voltage[0].left - 1.6
dvdd_right = low_voltage[-1].right + 0.3
hwire('m1', sum(AVDD_RAIL) / 2, dvdd_left, dvdd_right, AVDD_RAIL[1] - AVDD_RAIL[0])
pcell('ntap1', {'w': '1u', 'l': '0.78u'}, dvdd_left + 0.1, AVDD_RAIL[0] + 0.01)
label('m1pin', dvdd_left + 0.6, sum(AVDD_RAIL) / 2, 'dvdd')
box('nwell', dvdd_left - 0.24, min(d.bottom for d in low_voltage) - 0.31,
    dvdd_right + 0.31, AVDD_RAIL[0] + 0.79 + 0.24)

avdd_left = thick_left
hwire('m1', sum(AVDD_RAIL) / 2, avdd_left, WIDTH, AVDD_RAIL[1] - AVDD_RAIL[0])
ntap_x = []
x = avdd_left + 1.2
while x + 2.3 < WIDTH:
    pcell('ntap1', {'w': '1u', 'l': '0.78u'}, x, AVDD_RAIL[0] + 0.01)
    ntap_x.append(x + 0.5)
    x += 5.0
label('m1pin', WIDTH - EDGE - 0.3, sum(AVDD_RAIL) / 2, 'avdd')
# the well reaches 1.3 um past the taps, so that the buried layer it implies covers theirs
box('nwell', avdd_left - 0.1, min(devices[d].bottom for d in pmos_names) - 0.62,
    WIDTH, AVDD_RAIL[0] + 0.79 + 1.3)

# one pSD over each group of pmos
for group in PMOS_ROW:
    members = [devices[d] for d in group]
    box('psd', members[0].left - 0.18, min(d.bottom for d in members) - 0.4,
        members[-1].right + 0.18, Y_PMOS + 0.4)
box('tgo', thick_left - 0.1, Y_NMOS - 0.8, WIDTH, AVDD_RAIL[1] + 0.9)

# supply strips into the rails
for name in nmos_names + pmos_names:
    device = devices[name]
    strips, _ = CONNECT[name]
    for x, net in zip(device.strips, strips):
        if net == 'vss':
            vwire('m1', x, RAIL[1] - 0.05, device.bottom + 0.05, 0.16)
        elif net in ('avdd', 'dvdd'):
            vwire('m1', x, device.top - 0.05, AVDD_RAIL[0] + 0.05, 0.16)

# local nets in metal1
memc, mem = devices['xmemc'], devices['xmem']
hwire('m1', Y_NMOS + 1.0, mem.strips[1] - 0.08, memc.strips[0] + 0.08, 0.3)

ib1, ib1c = devices['xib1'], devices['xib1c']
ib1_bar = ib1.bottom - 0.37
for index, net in enumerate(CONNECT['xib1'][0]):
    if net == 'ib1':
        vwire('m1', ib1.strips[index], ib1_bar, ib1.bottom + 0.05, 0.16)
hwire('m1', ib1_bar, ib1.strips[1] - 0.08, ib1c.strips[0] + 0.08, 0.3)

# hold on a metal2 bus below the devices, clear of the switch gate lines above them
hold_x = []
x, y = mem.gate_contact('bottom', mem.gates[0][1] - 0.35)
drop(x, y, HOLD_BUS, 'hold')
hold_x.append(x)
for name in ('xpre', 'xdummy', 'xsw'):
    device = devices[name]
    for index, net in enumerate(CONNECT[name][0]):
        if net == 'hold':
            x, y = device.strip_pad(index, 'bottom')
            drop(x, y, HOLD_BUS, 'hold')
            hold_x.append(x)
hwire('m2', HOLD_BUS, min(hold_x) - 0.145, max(hold_x) + 0.145)

# sense leaves the switch straight to the right edge
switch = devices['xsw']
# sense crosses the ring in metal2
cut(1, switch.strips[1], switch.bottom + 0.3)
box('m1', switch.strips[1] - 0.15, switch.bottom + 0.1, switch.strips[1] + 0.15, switch.bottom + 0.5)
hwire('m2', switch.bottom + 0.3, switch.strips[1] - 0.15, WIDTH, 0.3)
label('m2pin', WIDTH - 0.15, switch.bottom + 0.3, 'sense')

# the bypass dummy's ends join over it and drop once, so that its gate line
# meets ibpf on one side only, as the bypass's does
dummy = devices['xbypassdummy']
for x in dummy.strips:
    vwire('m1', x, dummy.top - 0.05, dummy.top + 0.35, 0.3)
hwire('m1', dummy.top + 0.25, dummy.strips[0] - 0.15, dummy.strips[-1] + 0.15, 0.2)

# everything else through metal2 drops onto the metal3 tracks
track_x = {}
for name in nmos_names + pmos_names:
    device = devices[name]
    strips, gate = CONNECT[name]
    end = 'bottom' if device.pmos else 'top'
    for index, net in enumerate(strips):
        if net in track_y and not (name == 'xib1c' and net == 'ib1') and \
                not (name == 'xbypassdummy' and index == 0):
            x, y = device.strip_pad(index, end)
            drop(x, y, track_y[net], net)
            land(x, track_y[net], net)
            track_x.setdefault(net, []).append(x)
    if gate in track_y:
        contact = device.strips[0] if device.thin else None
        x, y = device.gate_contact(end, contact)
        drop(x, y, track_y[gate], gate)
        land(x, track_y[gate], gate)
        track_x.setdefault(gate, []).append(x)
    elif name != 'xmem':
        raise ValueError('gate of %s has no track' % name)

# resistor above the pmos row, its lower end over the ibp diode where it fits
pref = devices['xpref']
resistor = layout.create_cell('rhigh', 'SG13_dev', {
    'w': '%gu' % RESISTOR['w'], 'l': '%gu' % RESISTOR['l'], 'b': str(RESISTOR['b'])})
turn = db.DTrans(1, False, 0, 0)
outline = resistor.dbbox().transformed(turn)
ends = [turn * polygon.bbox().to_dtype(layout.dbu).center()
        for polygon in db.Region(resistor.shapes(layer['m1'])).merged().each()]
ibp_end, ibpf_end = sorted(ends, key=lambda point: (round(point.y, 2), -point.x))
rhigh_y = snap(AVDD_RAIL[1] + 1.4 - outline.bottom)
rhigh_x = snap(max(pref.strips[1] - ibp_end.x, EDGE - outline.left))
top.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(1, False, rhigh_x, rhigh_y)))

x, y = rhigh_x + ibp_end.x, rhigh_y + ibp_end.y
box('m1', x - 0.15, y - 0.15, x + 0.15, y + 0.15)
if abs(x - pref.strips[1]) < 0.01:
    drop(x, y, track_y['ibp'], 'ibp')
else:
    jog = AVDD_RAIL[1] + 0.6
    drop(x, y, jog, 'ibp')
    hwire('m2', jog, min(x, pref.strips[1]) - 0.1, max(x, pref.strips[1]) + 0.1, 0.2)
    drop(pref.strips[1], jog, track_y['ibp'], 'ibp', via=False)

# filter capacitor at the top left, its top plate tab to the right over the hold capacitor
ibpf_x, ibpf_y = rhigh_x + ibpf_end.x, rhigh_y + ibpf_end.y
HEIGHT = snap(max(filter_plate, rhigh_y + max(ibp_end.y, ibpf_end.y) + 0.87))
pcell('cmim', {'w': '%gu' % FILTER_CAP['w'], 'l': '%gu' % FILTER_CAP['l']},
      0.6, HEIGHT - filter_plate + 0.6)
tab_x, tab_y = filter_plate + 1.1, HEIGHT - 1.73
box('tm1', filter_plate - 1.91, tab_y - 0.82, tab_x + 0.82, tab_y + 0.82)
box('topvia1', tab_x - 0.21, tab_y - 0.21, tab_x + 0.21, tab_y + 0.21)
box('m5', tab_x - 0.5, tab_y - 0.5, tab_x + 0.5, tab_y + 0.5)
stack(tab_x, tab_y, 3, 5, 0.4)

stack(ibpf_x, ibpf_y, 1, 3, 0.4)
ibpf_drop = devices['xbypass'].strips[1]
hwire('m3', ibpf_y, ibpf_x - 0.145, max(ibpf_drop, tab_x) + 0.12)
vwire('m3', tab_x, min(ibpf_y, tab_y) - 0.12, max(ibpf_y, tab_y) + 0.12, 0.24)
vwire('m3', ibpf_drop, track_y['ibpf'], ibpf_y + 0.12, 0.24)

# filter bottom plate to the avdd rail
for x in ntap_x:
    if x < filter_plate - 1.0 and min(abs(x - pref.strips[1]), abs(x - ibpf_drop)) > 1.0:
        stack(x, sum(AVDD_RAIL) / 2, 1, 5, 0.4)

# hold capacitor at the right, its tab down onto the hold bus
hold_left = WIDTH - hold_plate
hold_bottom = HOLD_BUS + 1.2
pcell('cmim', {'w': '%gu' % HOLD_CAP['w'], 'l': '%gu' % HOLD_CAP['l']},
      hold_left + 0.6, hold_bottom + 0.6)
tab_x = (devices['xpre'].left + devices['xdummy'].right) / 2
box('tm1', tab_x - 0.82, HOLD_BUS - 0.82, tab_x + 0.82, hold_bottom + 0.91 + 1.0)
box('topvia1', tab_x - 0.21, HOLD_BUS - 0.21, tab_x + 0.21, HOLD_BUS + 0.21)
box('m5', tab_x - 0.5, HOLD_BUS - 0.5, tab_x + 0.5, HOLD_BUS + 0.5)
stack(tab_x, HOLD_BUS, 2, 5, 0.4)
label('m2pin', max(hold_x) - 0.1, HOLD_BUS, 'hold')

# hold bottom plate down to the vss rail
box('m5', hold_left, RAIL[0], hold_left + 2.0, hold_bottom + 1.0)
for x in (hold_left + 0.5, hold_left + 1.5):
    stack(x, sum(RAIL) / 2, 1, 5, 0.4)

# the filtered ib1 line's shield, tied to the vss rail at the left edge
drop(0.3, sum(RAIL) / 2, track_y['shield'], 'vss')
cut(2, 0.3, track_y['shield'])
hwire('m3', track_y['shield'], 0.1, WIDTH - 0.1)

# tracks and port labels
for net, xs in track_x.items():
    x1, x2 = min(xs) - 0.145, max(xs) + 0.145
    if x2 - x1 < 0.8:
        x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
    if PORT_EDGE.get(net) == 'left':
        x1 = 0
    if PORT_EDGE.get(net) == 'right':
        x2 = WIDTH
    hwire('m3', track_y[net], x1, x2)
for net in ('pre', 'cmp'):
    label('m3pin', 0.15, track_y[net], net)
label('m3pin', WIDTH - 0.15, track_y['pd'], 'pd')
for net in ('vpre', 'ibn', 'ibp'):
    label('m3pin', max(track_x[net]), track_y[net], net)

print('cell %.2f x %.2f um' % (WIDTH, HEIGHT))

layout.write(output)
