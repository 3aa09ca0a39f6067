import pya

# device table: pcell, w, l, ng
DEVICE = {
    # level shifter
    "inp": ("pmos", "0.84u", "0.13u", 1),
    "inn": ("nmos", "0.55u", "0.13u", 1),
    "pdx": ("nmosHV", "6u", "0.6u", 2),
    "pdxb": ("nmosHV", "6u", "0.6u", 2),
    "lax": ("pmosHV", "0.5u", "1.5u", 1),
    "laxb": ("pmosHV", "0.5u", "1.5u", 1),
    "outp": ("pmosHV", "2u", "0.5u", 1),
    "outn": ("nmosHV", "1u", "0.6u", 1),
    "outbp": ("pmosHV", "2u", "0.5u", 1),
    "outbn": ("nmosHV", "1u", "0.6u", 1),
    # transmission gate logic and switches
    "invp": ("pmosHV", "1u", "0.5u", 1),
    "invn": ("nmosHV", "0.5u", "0.6u", 1),
    "norp": ("pmosHV", "2u", "0.5u", 1),
    "norn": ("nmosHV", "0.5u", "0.6u", 1),
    "tn": ("nmosHV", "0.3u", "0.6u", 1),
    "tp": ("pmosHV", "0.3u", "0.5u", 1),
    # bias, filter bypass and input stage
    "nref": ("nmosHV", "1u", "1u", 1),
    "pref": ("pmosHV", "2u", "1u", 1),
    "pcn": ("pmosHV", "2u", "1u", 1),
    "ncn": ("nmosHV", "0.3u", "6u", 1),
    "nm2": ("nmosHV", "1u", "1u", 1),
    "prep": ("pmosHV", "0.57u", "1u", 1),
    "pm2b": ("pmosHV", "0.3u", "2u", 1),
    "boost": ("pmosHV", "39u", "1u", 6),
    "bsink": ("nmosHV", "96u", "1u", 6),
    "m1": ("pmosHV", "8u", "0.5u", 2),
    "m2": ("pmosHV", "4u", "0.5u", 2),
    "cgsink": ("nmosHV", "4.4u", "4u", 4),
    "cgcasc": ("nmosHV", "1u", "0.6u", 1),
    # icg gate line
    "cgfeed": ("pmosHV", "8u", "1u", 4),
    "cgref": ("nmosHV", "4.4u", "4u", 4),
    "cgbypass": ("nmosHV", "0.6u", "0.6u", 1),
    "cgdummy": ("nmosHV", "0.3u", "0.6u", 1),
    "rcg": ("rhigh", {"w": "0.5u", "l": "20u", "b": "26"}),
    "rsta": ("nmosHV", "1u", "0.6u", 1),
    "rstb": ("nmosHV", "1u", "0.6u", 1),
    # filter and integration capacitors
    "cunit": ("cmim", {"w": "25.82u", "l": "25.82u"}),
}

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "tgo": (44, 0), "psd": (14, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0),
}
PIN = {"m1": 8, "m2": 10, "m3": 30, "m4": 50}

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
LI = {name: ly.layer(num, dt) for name, (num, dt) in LAYER.items()}


def um(value):
    return float(value.rstrip("u"))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(LI[layer]).insert(
        pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# wires and vias
VIA = {"v1": ("m1", "m2"), "v2": ("m2", "m3"), "v3": ("m3", "m4"), "v4": ("m4", "m5")}
WIDTH = {"m1": 0.2, "m2": 0.2, "m3": 0.2, "m4": 0.2}


def via(cell, name, x, y, horizontal=(False, False)):
    lower, upper = VIA[name]
    box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for layer, along_x in zip((lower, upper), horizontal):
        side = 0.105 if layer == "m1" else 0.1
        if along_x:
            box(cell, layer, x - 0.145, y - side, x + 0.145, y + side)
        else:
            box(cell, layer, x - side, y - 0.145, x + side, y + 0.145)


def snap(value):
    return round(value / 0.005) * 0.005


def hwire(cell, layer, x1, x2, y, width=None):
    half = (width or WIDTH[layer]) / 2
    x1, x2 = min(x1, x2), max(x1, x2)
    box(cell, layer, x1 - half, y - half, x2 + half, y + half)


def vwire(cell, layer, x, y1, y2, width=None):
    half = (width or WIDTH[layer]) / 2
    y1, y2 = min(y1, y2), max(y1, y2)
    box(cell, layer, x - half, y1 - half, x + half, y2 + half)


def label(cell, layer, x, y, text):
    num = PIN[layer]
    cell.shapes(ly.layer(num, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(ly.layer(num, 2)).insert(pya.DText(text, x, y))
    cell.shapes(ly.layer(num, 25)).insert(pya.DText(text, x, y))


def pcell(cell, name, params, x, y):
    master = ly.create_cell(name, "SG13_dev", params)
    trans = pya.DCplxTrans(1, 0, False, snap(x), snap(y))
    cell.insert(pya.DCellInstArray(master.cell_index(), trans))
    return master, trans


def shapes_of(master, layer):
    out = []
    for shape in master.shapes(LI[layer]).each():
        if shape.is_box() or shape.is_polygon():
            out.append(shape.dbbox())
    return out


# transistor rows
class Mos:
    def __init__(self, key, spec, strips, gate, well=None):
        self.key = key
        self.well = well
        self.pcell, self.w, self.l, self.ng = spec
        self.strips = strips
        self.gate = gate
        self.lv = self.pcell in ("nmos", "pmos")
        self.p = self.pcell.startswith("p")
        self.finger = um(self.w) / self.ng
        assert len(strips) == self.ng + 1, key

    def build(self, cell, x, ybase, bottom=False):
        params = {"w": self.w, "l": self.l, "ng": str(self.ng)}
        master = ly.create_cell(self.pcell, "SG13_dev", params)
        active = pya.DBox()
        for b in shapes_of(master, "activ"):
            active += b
        bbox = master.dbbox()
        dx = snap(x - bbox.left)
        dy = snap(ybase - (active.bottom if self.p or bottom else active.top))
        cell.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(dx, dy)))
        self.active = active.moved(dx, dy)
        self.bbox = bbox.moved(dx, dy)
        strips = sorted(shapes_of(master, "m1"), key=lambda b: b.left)
        self.strip_x = []
        for b in strips:
            centre = b.center().x + dx
            if not self.strip_x or abs(self.strip_x[-1] - centre) > 0.05:
                self.strip_x.append(centre)
        polys = sorted(shapes_of(master, "gatpoly"), key=lambda b: b.left)
        self.fingers = []
        for b in polys:
            moved = b.moved(dx, dy)
            if not self.fingers or abs(self.fingers[-1].left - moved.left) > 0.05:
                self.fingers.append(moved)
        assert len(self.strip_x) == self.ng + 1, (self.key, self.strip_x)
        return self.bbox.right


class Drop:
    """gap in the nmos row where a track runs down to the bottom edge"""

    def __init__(self, net, width=0.6):
        self.net = net
        self.width = width


class Cluster:
    """the switch node's devices in one row under the tracks, their d
    terminals on a metal1 bar along the bottom so that d crosses no track"""

    bar = 1.7
    base = 2.6

    def __init__(self, devices, local, mirror):
        self.devices = devices
        self.mirror = mirror
        self.local = local
        self.spans = {}
        self.lead = 0.0

    def route(self, band, net, x, y):
        if net not in self.local:
            band.run(net, x, y)
            return
        level = self.local[net]
        if abs(level - y) > 0.01:
            vwire(band.cell, "m2", x, y, level)
        else:
            box(band.cell, "m2", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
        via(band.cell, "v2", x, level, (False, True))
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))

    def group_of(self, device):
        return next(g for g in self.groups if device in g)

    def place(self, band, x, cell):
        start = x
        x += self.lead
        self.ring = [snap(x + 0.6)]
        x += 0.6 + 0.78 + 0.6
        previous = None
        self.taps = []
        self.groups = []
        for item in self.devices:
            if isinstance(item, float):
                x += item
                previous = None
            elif isinstance(item, str):
                # a tap beside the group, which needs a margin in the well
                x += 1.35
                owner = None
                if previous is not None and previous.p and previous.well == item:
                    owner = self.groups[-1]
                self.taps.append([item, x, self.base, owner])
                x += 1.0 + 1.35
                previous = None
            else:
                d = item
                if d.p:
                    d.well = d.well or "avdd"
                if previous is not None and previous.p != d.p:
                    x += 0.4
                elif previous is not None and d.p and previous.well == d.well:
                    x -= 0.57
                x = d.build(cell, x, self.base, bottom=True)
                if d.p and previous is not None and previous.p and previous.well == d.well:
                    self.groups[-1].append(d)
                elif d.p:
                    self.groups.append([d])
                    for tap in self.taps:
                        if tap[3] is None:
                            tap[3] = self.groups[-1]
                previous = d

        self.ring.append(snap(x + 0.6))
        x += 0.6 + 0.78 + 0.6

        # pad the end, or on a second pass the start, so that the b gate is as
        # far from the end as the a gate from the start
        first, last = [d for d in self.devices if isinstance(d, Mos) and d.key in self.mirror]
        left, right = first.active.left - start, x - last.active.right
        self.imbalance = max(0.0, snap(right - left))
        return x + max(0.0, snap(left - right))

    def wire(self, band):
        cell = band.cell
        sense, body = [], {}
        route = lambda net, x, y: self.route(band, net, x, y)
        for d in self.devices:
            if not isinstance(d, Mos):
                continue
            mid = d.active.center().y
            strips = list(zip(d.strips, d.strip_x))
            if d.key == "cgdummy":
                # one drop for both ends, so that the dummy's gate line sees the
                # gate line on one side only, as the bypass's does
                low = d.active.bottom - 0.4
                for net, x in strips:
                    vwire(cell, "m1", x, low, d.active.bottom + 0.1, 0.16)
                hwire(cell, "m1", strips[0][1], strips[-1][1], low)
                strips = strips[-1:]
            for net, x in strips:
                if net == "vss":
                    vwire(cell, "m1", x, band.rail_n, d.active.bottom, 0.16)
                elif net == "sense" or net == d.well:
                    vwire(cell, "m1", x, self.bar, d.active.bottom, 0.16)
                    if net == "sense":
                        sense.append(x)
                    else:
                        body.setdefault(id(self.group_of(d)), []).append(x)
                else:
                    level = self.local.get(net)
                    y = level if level and d.active.bottom + 0.3 < level < d.active.top - 0.3 else mid
                    via(cell, "v1", x, y)
                    box(cell, "m1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)
                    route(net, x, y)
            band.gate(d, None, above=True, route=route)
        for net, (low, high) in self.spans.items():
            hwire(cell, "m3", low, high, self.local[net])
        hwire(cell, "m1", min(sense), max(sense), self.bar, 0.3)
        self.port = min(sense, key=lambda x: abs(x - (min(sense) + max(sense)) / 2))
        via(cell, "v1", self.port, self.bar)
        vwire(cell, "m2", self.port, self.bar, -0.3)

        # vss drops between each outer switch and its neighbour's gate line, at
        # mirrored places: without them the dump enable puts 0.7 fF on cap a's
        # drop, and dmp's fall at the start of the window leaves its charge there
        keyed = {d.key: d for d in self.devices if isinstance(d, Mos)}
        outer, inner = keyed["d.tn"], keyed["a.tn"]
        x = snap(((outer.fingers[0].left + outer.fingers[0].right) / 2 + inner.strip_x[0]) / 2)
        axis = (keyed["a.tn"].active.center().x + keyed["b.tn"].active.center().x) / 2
        for x in (x, snap(2 * axis - x)):
            vwire(cell, "m2", x, band.rail_n + 0.7, band.track_y["shield1"])
            for net in ("shield0", "shield1"):
                via(cell, "v2", x, band.track_y[net], (False, True))

        # p+ ring around the input cluster, closed by the rail's taps below
        low, high = self.ring
        top = band.ybase_n + band.nmax + 0.9
        for x in (low, high):
            pcell(cell, "ptap1", {"w": "0.78u", "l": "%gu" % snap(top + 0.78 + 0.09)}, x, -0.09)
        pcell(cell, "ptap1", {"w": "%gu" % snap(high - low - 0.78), "l": "0.78u"}, low + 0.78, top)

        # a group without a tap beside it gets one over its first gap
        tapped = [tap[3] for tap in self.taps]
        for group in self.groups:
            if group not in tapped:
                x = (group[0].strip_x[-1] + group[1].strip_x[0]) / 2 - 0.5
                y = max(d.active.top for d in group) + 1.0
                self.taps.append((group[0].well, x, y, group))

        for well, x, y, group in self.taps:
            left = min([d.bbox.left for d in group] + [x - 1.35])
            right = max([d.bbox.right for d in group] + [x + 2.35])
            top = max([d.active.top + 0.9 for d in group] + [y + 0.78 + 1.35])
            box(cell, "nwell", left, min(self.base - 0.62, y - 1.35), right, top)
            pcell(cell, "ntap1", {"w": "1u", "l": "0.78u"}, x, y)
            centre, level = x + 0.5, y + 0.39
            via(cell, "v1", centre, level)
            strips = body.get(id(group), [])
            if strips:
                hwire(cell, "m1", min(strips + [centre]), max(strips + [centre]), self.bar, 0.3)
                vwire(cell, "m1", centre, self.bar, level, 0.3)
            if well == "pd":
                band.run("pd", centre, level)
            else:
                strap = band.rail_p + 0.6
                via(cell, "v2", centre, level)
                via(cell, "v3", centre, level)
                for layer in ("m2", "m3"):
                    box(cell, layer, centre - 0.1, level - 0.36, centre + 0.1, level + 0.36)
                vwire(cell, "m4", centre, level, strap, 0.3)
                via(cell, "v3", centre, strap, (True, False))


class Band:
    """nmos row below, pmos row above, metal3 tracks between them"""

    def __init__(self, name, segments, slots):
        self.cell = ly.create_cell(name)
        self.segments = segments
        self.track_y = {}
        self.slot_of = {}
        self.ends = {}
        self.landings = {}
        self.stubs = []
        self.upper = []
        self.ties = []
        self.drops = []
        self.devices = []
        self.cluster = None
        for segment in segments:
            for item in segment[0] + segment[1]:
                if isinstance(item, Mos):
                    self.devices.append(item)
        self.ybase_n = 1.5
        nmax = max(d.finger for d in self.devices if not d.p)
        for segment in segments:
            for item in segment[0]:
                if isinstance(item, Cluster):
                    for d in item.devices:
                        if isinstance(d, Mos):
                            nmax = max(nmax, d.finger + item.base - self.ybase_n)
        pmax = max(d.finger for d in self.devices if d.p)
        track0 = self.ybase_n + nmax + 0.18 + 0.32 + 0.08 + 0.2 + 0.6
        if any(isinstance(item, Cluster) for segment in segments for item in segment[0]):
            track0 += 1.3
        for index, slot in enumerate(slots):
            for net in (slot if isinstance(slot, tuple) else (slot,)):
                self.track_y[net] = track0 + 0.5 * index
                self.slot_of[net] = index
        self.track_top = track0 + 0.5 * (len(slots) - 1)
        self.ybase_p = self.track_top + 0.6 + 0.2 + 0.32 + 0.08 + 0.18 + pmax
        self.pmax = pmax
        self.nmax = nmax
        self.rail_n = 0.3
        self.rail_p = self.ybase_p + 1.3
        self.height = self.rail_p + 1.7
        self.place()
        self.wells()
        self.oxide()
        for device in self.devices:
            if not device.p:
                self.wire_device(device)
        for net, x in self.drops:
            self.run(net, x, -0.3)
        if self.cluster:
            self.cluster.wire(self)
        for device in self.devices:
            if device.p:
                self.wire_device(device)
        for net, x in self.ties:
            via(self.cell, "v1", x, self.rail_p)
            self.run(net, x, self.rail_p, flat=True)
        self.finish()

    def place(self):
        x = 0.0
        self.well = None
        for segment in self.segments:
            nlist, plist = segment[:2]
            cluster = next((item for item in nlist if isinstance(item, Cluster)), None)
            if cluster:
                scratch = ly.create_cell("scratch")
                drops = len(self.drops)
                self.place_row(nlist, x, self.ybase_n + self.nmax, scratch)
                del self.drops[drops:]
                ly.delete_cell(scratch.cell_index())
                cluster.lead = cluster.imbalance
            xp = self.place_row(plist, x, self.ybase_p - self.pmax)
            start = x
            if segment[2:] == ("right",):
                # nmos flush with the pmos end, as in the mirrored group
                scratch = ly.create_cell("scratch")
                drops = len(self.drops)
                length = self.place_row(nlist, x, self.ybase_n + self.nmax, scratch) - x
                del self.drops[drops:]
                ly.delete_cell(scratch.cell_index())
                start = max(x, snap(xp - length))
            xn = self.place_row(nlist, start, self.ybase_n + self.nmax)
            x = max(xn, xp)
        self.width = x

    def place_row(self, devices, x, ybase, cell=None):
        previous = None
        for device in devices:
            if isinstance(device, float):
                x += device
            elif isinstance(device, Drop):
                self.drops.append((device.net, x + device.width / 2))
                x += device.width
            elif isinstance(device, Cluster):
                self.cluster = device
                x = device.place(self, x, cell or self.cell)
            else:
                if device.p:
                    device.well = device.well or ("dvdd" if device.lv else "avdd")
                    if self.well is not None and device.well != self.well:
                        narrow = device.lv or (previous is not None and previous.lv)
                        x += 2.4 if narrow or previous is None else 1.8
                    elif previous is not None and not device.lv and not previous.lv:
                        # pmos of one well share their n-well margin
                        x -= 0.57
                    self.well = device.well
                x = device.build(cell or self.cell, x, ybase)
            previous = device if isinstance(device, Mos) else None
        return x

    def wells(self):
        cell = self.cell
        self.nwells = []
        for device in self.devices:
            if not device.p:
                continue
            if self.nwells and self.nwells[-1][0] == device.well:
                net, x1, x2 = self.nwells[-1]
                self.nwells[-1] = (net, x1, device.bbox.right)
            else:
                self.nwells.append((device.well, device.bbox.left, device.bbox.right))
        for index, (net, x1, x2) in enumerate(self.nwells):
            x1, x2 = min(x1, (x1 + x2) / 2 - 0.74), max(x2, (x1 + x2) / 2 + 0.74)
            self.nwells[index] = (net, x1, x2)
            box(cell, "nwell", x1, self.ybase_p - self.pmax - 0.9, x2, self.height)
            box(cell, "m1", x1 + 0.24, self.rail_p - 0.3, x2 - 0.24, self.rail_p + 0.3)
            # the tap's own buried layer must sit inside the one the deck
            # derives from a wide well, or their union breaks NBL.a
            margin = 1.3 if x2 - x1 > 3.0 else 0.24
            span = max(0.0, x2 - x1 - 2 * margin - 1.0)
            count = max(1, int(span / 5.0) + 1)
            for i in range(count):
                x = x1 + margin + (span * i / (count - 1) if count > 1 else span / 2)
                if x2 - x1 <= 3.0:
                    x = (x1 + x2) / 2 - 0.5
                pcell(cell, "ntap1", {"w": "1u", "l": "0.78u"}, x, self.rail_p - 0.39)
            if net in self.track_y:
                self.ties.append((net, x1 + 0.45))

        # substrate ties along the vss rail
        # the ring's rail is cut from the shifters' rails on either side
        edges = [-0.3]
        for index, ring in enumerate(self.cluster.ring if self.cluster else []):
            cut = ring - 0.3 if index == 0 else ring + 1.08
            edges += [cut - 0.2, cut + 0.2]
        edges.append(self.width + 0.3)
        for left, right in zip(edges[::2], edges[1::2]):
            box(cell, "m1", left, 0, right, 0.6)
        count = int(self.width / 4.0) + 1
        rings = self.cluster.ring if self.cluster else []
        for i in range(count):
            x = (self.width - 0.78) * i / max(1, count - 1)
            for ring in rings:
                if abs(x - ring) < 1.4:
                    x = ring + (1.4 if x > ring else -1.4)
            pcell(cell, "ptap1", {"w": "0.78u", "l": "0.78u"}, x, -0.09)

    def oxide(self):
        region = pya.Region(pya.DBox(-0.3, self.ybase_n - 0.52, self.width + 0.3,
                                     self.ybase_p + 0.62).to_itype(ly.dbu))
        for d in self.devices:
            if d.lv:
                if d.p:
                    hole = pya.DBox(d.active.left - 0.6, self.track_top + 0.4,
                                    d.active.right + 0.6, self.height + 0.3)
                else:
                    hole = pya.DBox(d.active.left - 0.6, -0.3,
                                    d.active.right + 0.6, self.track_y[d.gate] - 0.5)
                region -= pya.Region(hole.to_itype(ly.dbu))
        # an opening drops slivers between the holes, narrower than TGO.f
        self.cell.shapes(LI["tgo"]).insert(region.sized(-430).sized(430))

    def run(self, net, x, y, flat=False):
        """metal2 from (x, y) to the net's track, or metal4 where an nmos
        drop of another net already holds that column"""
        ytrack = self.track_y[net]
        low, high = min(y, ytrack), max(y, ytrack)
        layer = "m2"
        if y > ytrack:
            for other, ox, olow, ohigh in self.stubs:
                if other != net and abs(ox - x) < 0.45 and olow < high + 0.3 and low < ohigh + 0.3:
                    layer = "m4"
        if layer == "m4":
            self.upper.append((x, low, high))
            via(self.cell, "v2", x, y)
            via(self.cell, "v3", x, y)
            dx, dy = (0.36, 0.1) if flat else (0.1, 0.36)
            box(self.cell, "m2", x - dx, y - dy, x + dx, y + dy)
            box(self.cell, "m3", x - dx, y - dy, x + dx, y + dy)
        else:
            self.stubs.append((net, x, low, high))
        vwire(self.cell, layer, x, y, ytrack)
        self.landings.setdefault((net, layer), []).append(x)
        x1, x2 = self.ends.get(net, (x, x))
        self.ends[net] = (min(x1, x), max(x2, x))

    def rail_of(self, device):
        if not device.p:
            return "vss", self.rail_n
        return device.well, self.rail_p

    def wire_device(self, d):
        cell = self.cell
        rail, rail_y = self.rail_of(d)
        mid = d.active.center().y
        for net, x in zip(d.strips, d.strip_x):
            if net == rail:
                edge = d.active.bottom if not d.p else d.active.top
                vwire(cell, "m1", x, rail_y, edge, 0.16)
            elif net is not None:
                via(cell, "v1", x, mid)
                box(cell, "m1", x - 0.105, mid - 0.225, x + 0.105, mid + 0.225)
                self.run(net, x, mid)
        self.gate(d, rail, above=not d.p)

    def gate(self, d, rail, above, route=None):
        cell = self.cell
        first, last = d.fingers[0], d.fingers[-1]
        if d.lv:
            gx = d.strip_x[0] if d.strips[0] == rail else d.strip_x[-1]
            lift = 0.32
        else:
            gx = (first.left + first.right) / 2
            lift = 0.25
        if above:
            gy = d.active.top + lift + 0.08
            box(cell, "gatpoly", first.left, d.active.top + 0.17, last.right, gy + 0.15)
        else:
            gy = d.active.bottom - lift - 0.08
            box(cell, "gatpoly", first.left, d.active.bottom - 0.17, last.right, gy - 0.15)
        box(cell, "gatpoly", min(gx - 0.15, first.left), gy - 0.15,
            max(gx + 0.15, last.right), gy + 0.15)
        box(cell, "cont", gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
        box(cell, "m1", gx - 0.13, gy - 0.2, gx + 0.13, gy + 0.2)
        via(cell, "v1", gx, gy)
        (route or self.run)(d.gate, gx, gy)

    def finish(self):
        cell = self.cell
        for (net, layer), xs in self.landings.items():
            xs = sorted(xs)
            y = self.track_y[net]
            last = None
            for x in xs:
                if last is not None and x - last < 0.5:
                    hwire(cell, layer, last, x, y, 0.29)
                    continue
                if layer == "m2":
                    via(cell, "v2", x, y, (False, True))
                else:
                    via(cell, "v3", x, y, (True, False))
                last = x
        spans = {}
        for net, (x1, x2) in self.ends.items():
            hwire(cell, "m3", x1, x2, self.track_y[net])
            for other, (o1, o2) in spans.items():
                if self.slot_of[other] == self.slot_of[net]:
                    assert x2 + 0.6 < o1 or o2 + 0.6 < x1, (net, other)
            spans[net] = (x1, x2)

        # supply straps over the pmos rail
        self.strap = {"avdd": self.rail_p + 0.6, "dvdd": self.rail_p - 0.6}
        for net, y in self.strap.items():
            hwire(cell, "m3", -0.3, self.width + 0.3, y)
        for net, x1, x2 in self.nwells:
            if net in self.strap:
                x = x1 + 0.45
                while x < x2 - 0.4:
                    via(cell, "v1", x, self.rail_p)
                    vwire(cell, "m2", x, self.rail_p, self.strap[net], 0.3)
                    via(cell, "v2", x, self.strap[net], (False, True))
                    x += 3.0

    def extend(self, net, x):
        x1, x2 = self.ends[net]
        for other, (o1, o2) in self.ends.items():
            if other != net and self.slot_of[other] == self.slot_of[net]:
                assert max(x, x2) + 0.6 < o1 or o2 + 0.6 < min(x, x1), (net, other)
        hwire(self.cell, "m3", min(x, x1), max(x, x2), self.track_y[net])


# cell groups
def flip(devices, mirror):
    if not mirror:
        return devices
    out = []
    for item in reversed(devices):
        if isinstance(item, Mos):
            item.strips = list(reversed(item.strips))
        out.append(item)
    return out


def shifter(prefix, out, outb):
    net_of = lambda name: prefix + name
    n = [
        Drop(net_of("in")),
        Mos(net_of("inn"), DEVICE["inn"], ["vss", net_of("inb")], net_of("in")), 1.0,
        Mos(net_of("pdx"), DEVICE["pdx"], ["vss", net_of("xb"), "vss"], net_of("in")),
        Mos(net_of("pdxb"), DEVICE["pdxb"], ["vss", net_of("x"), "vss"], net_of("inb")),
        Mos(net_of("outn"), DEVICE["outn"], ["vss", out], net_of("xb")),
        Mos(net_of("outbn"), DEVICE["outbn"], ["vss", outb], net_of("x")),
    ]
    p = [
        0.4,
        Mos(net_of("inp"), DEVICE["inp"], ["dvdd", net_of("inb")], net_of("in")),
        Mos(net_of("lax"), DEVICE["lax"], ["avdd", net_of("x")], net_of("xb")),
        Mos(net_of("laxb"), DEVICE["laxb"], ["avdd", net_of("xb")], net_of("x")),
        Mos(net_of("outp"), DEVICE["outp"], ["avdd", out], net_of("xb")),
        Mos(net_of("outbp"), DEVICE["outbp"], ["avdd", outb], net_of("x")),
    ]
    return n, p


def tg_logic(prefix, mirror=False):
    net_of = lambda name: prefix + name
    n, p = shifter(prefix, net_of("out"), net_of("outb"))
    n += [
        Mos(net_of("inv1n"), DEVICE["invn"], ["vss", net_of("outn")], net_of("out")),
        Mos(net_of("norna"), DEVICE["norn"], ["vss", net_of("en")], net_of("outb")),
        Mos(net_of("nornb"), DEVICE["norn"], ["vss", net_of("en")], net_of("outn")),
        Mos(net_of("inv2n"), DEVICE["invn"], ["vss", net_of("enb")], net_of("en")),
    ]
    p += [
        Mos(net_of("inv1p"), DEVICE["invp"], ["avdd", net_of("outn")], net_of("out")),
        Mos(net_of("norpa"), DEVICE["norp"], ["avdd", net_of("mid")], net_of("outb")),
        Mos(net_of("norpb"), DEVICE["norp"], [net_of("mid"), net_of("en")], net_of("outn")),
        Mos(net_of("inv2p"), DEVICE["invp"], ["avdd", net_of("enb")], net_of("en")),
    ]
    return flip(n, mirror), flip(p, mirror)


def device(key, strips, gate, well=None):
    return Mos(key, DEVICE[key], strips, gate, well)


LOCAL = ["in", "inb", "x", "xb", "out", "outb", "outn", "mid", "en", "enb"]


# transistor band
top = ly.create_cell("correlating_integrator")

rst_n, rst_p = shifter("r.", "rsthv", "r.outb")
pre_n, pre_p = shifter("p.", "prehv", "prehvb")
dmp_n, dmp_p = tg_logic("d.")
pha_n, pha_p = tg_logic("a.")
phb_n, phb_p = tg_logic("b.", mirror=True)

# the booster's output joins its sink and m1 on a metal3 bar over them
gate_level = Cluster.base + max(um(DEVICE[key][1]) / DEVICE[key][3] for key in ("boost", "m1")) + 1.4
# the filtered icg gate joins its devices on a low metal3 bar, so that its
# drops run short beside the bypass gates and cross no track
cggate_level = Cluster.base + max(um(DEVICE[key][1]) / DEVICE[key][3]
                                  for key in ("cgsink", "cgbypass", "cgdummy")) + 1.4

# the bias ports leave past the cluster, kept from phb's first drops, and the
# same width before the cluster keeps pha's enable lines as long as phb's
PORTS = 5.0
segments = [
    (dmp_n, dmp_p),
    (pha_n, pha_p, "right"),
    ([PORTS, Cluster([
        device("bsink", ["vss", "gate", "vss", "gate", "vss", "gate", "vss"], "ibn"),
        device("boost", ["avdd", "gate", "avdd", "gate", "avdd", "gate", "avdd"], "boost"), "avdd", 1.8,
        "pd",
        device("m1", ["pd", "drain1", "pd"], "gate", "pd"),
        device("m2", ["drain1", "sense", "drain1"], "vg2", "pd"), 1.0,
        Mos("d.tn", DEVICE["tn"], ["vdump", "sense"], "d.en"),
        Mos("a.tn", DEVICE["tn"], ["capa", "sense"], "a.en"),
        Mos("a.tp", DEVICE["tp"], ["capa", "sense"], "a.enb"),
        Mos("d.tp", DEVICE["tp"], ["vdump", "sense"], "d.enb"),
        Mos("b.tp", DEVICE["tp"], ["sense", "capb"], "b.enb"),
        Mos("b.tn", DEVICE["tn"], ["sense", "capb"], "b.en"),
        device("cgcasc", ["sense", "tail"], "vcn"),
        device("cgsink", ["vss", "tail", "vss", "tail", "vss"], "cggate"),
        device("cgref", ["vss", "cgref", "vss", "cgref", "vss"], "cgref"), 0.6,
        device("cgbypass", ["cgref", "cggate"], "prehv"),
        device("cgdummy", ["cggate", "cggate"], "prehvb"), 2.4,
        device("nref", ["vss", "ibn"], "ibn"),
        device("nm2", ["vss", "vg2"], "ibn"),
        device("ncn", ["vss", "vcn"], "vcn")], {"gate": gate_level, "cggate": cggate_level},
        ("a.tn", "b.tn")),
      Drop("ibp"), Drop("ibn"), Drop("pd"), Drop("boost"), Drop("vdump"), PORTS - 3.0],
     [device("pref", ["avdd", "ibp"], "ibp"),
      device("pcn", ["avdd", "vcn"], "ibp"),
      device("cgfeed", ["avdd", "cgref", "avdd", "cgref", "avdd"], "ibp"),
      device("prep", ["avdd", "vrep"], "vrep"),
      device("pm2b", ["vrep", "vg2"], "vg2", "vrep")]),
    (phb_n, phb_p),
    ([1.0, device("rstb", ["capb", "vrst"], "rsthv"), Drop("vrst")], []),
    (pre_n, pre_p),
]

# tracks from the bottom: every phase, enable and shifter line is kept from
# the bias and high-impedance lines by a vss shield, because an edge coupled
# onto ibn, ibp or the filtered icg gate moves icg in step with the phase. The
# cap track has a shield on each side too, because rsthv runs the band's whole
# width and its edge would otherwise land on whichever cap line runs beside it
SHIELDS = ["shield%d" % index for index in range(5)]
slots = ["d.en", "d.enb", SHIELDS[0], "vrst", "rsthv", SHIELDS[1], ("capa", "capb"), SHIELDS[2],
         "tail", "ibn", "vcn", "boost", "vg2", "drain1", "pd", "vdump", SHIELDS[3], "prehv", "prehvb"]
for name in LOCAL:
    nets = [prefix + name for prefix in ("d.", "a.", "b.", "p.")]
    if name == "en":
        nets.remove("d.en")
    if name == "enb":
        nets.remove("d.enb")
    slots.append(tuple(nets))
slots += [SHIELDS[4], "ibp", "cgref", "vrep"]

band = Band("band", segments, slots)
top.insert(pya.DCellInstArray(band.cell.cell_index(), pya.DTrans(0, 0)))

# shields across the band, tied to the vss rail past both ends
for x in (-0.8, band.width + 0.8):
    box(band.cell, "m1", min(x, band.width) - 0.3, band.rail_n - 0.3, max(x, 0.0) + 0.3, band.rail_n + 0.3)
    via(band.cell, "v1", x, band.rail_n)
    vwire(band.cell, "m2", x, band.rail_n, band.track_y[SHIELDS[-1]])
    for net in SHIELDS:
        via(band.cell, "v2", x, band.track_y[net], (False, True))
for net in SHIELDS:
    hwire(band.cell, "m3", -0.8, band.width + 0.8, band.track_y[net])
width = band.width
switch_a, switch_b = [d for d in band.cluster.devices
                      if isinstance(d, Mos) and d.key in ("a.tn", "b.tn")]
axis = snap((switch_a.active.center().x + switch_b.active.center().x) / 2)
reset_y = snap(band.height + 1.0)


def vias(name, x, y, count=1, pitch=0.0):
    size = {"tv1": 0.21}.get(name, 0.095)
    for i in range(count):
        for j in range(count):
            cx = x + (i - (count - 1) / 2) * pitch
            cy = y + (j - (count - 1) / 2) * pitch
            box(top, name, cx - size, cy - size, cx + size, cy + size)


def tower(x, y, low, high):
    """stacked vias with square pads from metal low to metal high"""
    for level in range(low, high + 1):
        box(top, "m%d" % level, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    for level in range(low, high):
        vias("v%d" % level, x, y)


risers = []


def riser(net, x, y2, avoid=(), jog=True):
    """metal4 from a band track up to y2, moved clear of metal4 stubs"""
    y1 = band.track_y[net]
    start = x
    stubs = band.upper + risers + [(ux, low + reset_y, high + reset_y) for ux, low, high in avoid]
    while any(abs(ux - x) < 0.6 and low < max(y1, y2) + 0.3 and min(y1, y2) < high + 0.3
              for ux, low, high in stubs):
        x = snap(x + 0.8)
    band.extend(net, x)
    via(top, "v3", x, y1, (True, False))
    vwire(top, "m4", x, y1, y2, 0.3)
    if jog:
        hwire(top, "m4", start, x, y2, 0.3)
    risers.append((x, min(y1, y2), max(y1, y2)))
    return x


def plate_tab(x, edge, island):
    """top plate down to a metal5 island and metal4"""
    box(top, "tm1", x - 1.3, min(edge, island - 1.3), x + 1.3, max(edge, island + 1.3))
    box(top, "m5", x - 1.3, island - 1.3, x + 1.3, island + 1.3)
    vias("tv1", x, island, 2, 0.84)
    vias("v4", x, island)
    box(top, "m4", x - 0.3, island - 0.3, x + 0.3, island + 0.3)


# integration capacitors, a b b a over b a a b, on a row of icg gate units
# the edge units have no dummy ring, which would add a third to the array's area
unit = um(DEVICE["cunit"][1]["w"])
gap = 1.5
span = 4 * unit + 3 * gap
array_x = snap(axis - span / 2)
row_g = snap(band.height + 4.2)
gate_bus = row_g - 2.2
row_b = snap(row_g + unit + gap)
channel = snap(row_b + unit + 4.1)
row_t = snap(channel + 4.1)
pattern = [["capa", "capb", "capb", "capa"], ["capb", "capa", "capa", "capb"]]
track = {"capa": channel + 0.5, "capb": channel - 0.5}
# the bottom plates, all on vss: the gate row and the lower cap row share one
# metal5 plate across their 1.5 um gap, since a 0.3 um slot between two wide
# plates is under the 0.6 um that the kit's rules want beside metal over 10 um
# wide; the upper cap row's plate stands apart across the tab channel
box(top, "m5", array_x - 0.6, row_g - 0.6, array_x + span + 0.6, row_b + unit + 0.6)
box(top, "m5", array_x - 0.6, row_t - 0.6, array_x + span + 0.6, row_t + unit + 0.6)
for x in (array_x - 0.6, array_x + span):
    box(top, "m5", x, row_g, x + 0.6, row_t + unit)
for row, (y, offset, toward) in enumerate([(row_t, -3.0, -1), (row_b, 3.0, 1)]):
    for column in range(4):
        x = snap(array_x + column * (unit + gap))
        pcell(top, "cmim", DEVICE["cunit"][1], x, y)
        net = pattern[row][column]
        tab = snap(x + unit / 2 + offset)
        island = channel - toward * 1.9
        plate_tab(tab, y + (0.31 if toward < 0 else unit - 0.31), island)
        vwire(top, "m4", tab, island, track[net], 0.3)
        vias("v3", tab, track[net])

# icg gate units, their tabs down onto a metal3 bus over the band
gate_tabs = []
for column in range(4):
    x = snap(array_x + column * (unit + gap))
    pcell(top, "cmim", DEVICE["cunit"][1], x, row_g)
    tab = snap(x + unit / 2 + 3.0)
    plate_tab(tab, row_g + 0.31, gate_bus)
    vias("v3", tab, gate_bus)
    gate_tabs.append(tab)

# the plates' metal5 frame joins the band's ground rail at both ends of the array
for x in (max(array_x + 1.0, band.cluster.ring[0] + 1.5), array_x + span - 1.0):
    tower(snap(x), band.rail_n, 1, 5)
    box(top, "m5", snap(x) - 0.3, band.rail_n, snap(x) + 0.3, row_g)
cell_top = row_t + unit + 0.6
for net, x in (("capa", array_x - 2.0), ("capb", array_x + span + 2.0)):
    x = riser(net, x, cell_top)
    if net == "capa":
        capa_riser = x
    else:
        capb_riser = x
    inner = array_x + span - 10.0 if net == "capa" else array_x + 10.0
    hwire(top, "m3", x, inner, track[net])
    vias("v3", x, track[net])
    box(top, "m3", x - 0.145, track[net] - 0.1, x + 0.145, track[net] + 0.1)
    label(top, "m4", x, cell_top - 0.2, net)

# cap b's track runs on to its reset switch at the band's far end, beside the
# shields, so cap a's runs on past its riser over pha's logic. 24 um brings its
# extracted load within 1 fF of cap b's; the amplifier turns any difference into
# an offset in proportion to vrst less its input level
A_STUB = 24.0
band.extend("capa", snap(capa_riser - A_STUB))

# icg filter resistor right of the array, cggate end at the bus
resistor = ly.create_cell("rhigh", "SG13_dev", DEVICE["rcg"][1])
ends = [p.bbox().to_dtype(ly.dbu).center()
        for p in pya.Region(resistor.begin_shapes_rec(LI["m1"])).merged().each()]
low_end, high_end = min(ends, key=lambda p: p.y), max(ends, key=lambda p: p.y)
rhigh_x = snap(capb_riser + 1.5)
rhigh_y = snap(gate_bus - low_end.y)
top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(rhigh_x, rhigh_y)))
gate_end = pya.DPoint(rhigh_x + low_end.x, rhigh_y + low_end.y)
ref_end = pya.DPoint(rhigh_x + high_end.x, rhigh_y + high_end.y)
tower(gate_end.x, gate_end.y, 1, 3)
hwire(top, "m3", gate_tabs[0], gate_end.x, gate_bus, 0.3)

# the gate line rises past the dummy, where only phb's enable lines cross it
dummy = next(d for d in band.cluster.devices if isinstance(d, Mos) and d.key == "cgdummy")
high = band.cluster.spans["cggate"][1]
x = snap(dummy.bbox.right + 0.9)
hwire(band.cell, "m3", high, x, cggate_level)
vias("v3", x, cggate_level)
box(top, "m3", x - 0.145, cggate_level - 0.1, x + 0.145, cggate_level + 0.1)
vwire(top, "m4", x, cggate_level, gate_bus, 0.3)
vias("v3", x, gate_bus)
box(top, "m4", x - 0.3, gate_bus - 0.3, x + 0.3, gate_bus + 0.3)
assert not any(abs(ux - x) < 0.6 for ux, _, _ in band.upper + risers)
risers.append((x, cggate_level, gate_bus))

# cgref from the resistor's far end
tower(ref_end.x, ref_end.y, 1, 4)
riser("cgref", snap(ref_end.x), ref_end.y)

# reset switch of cap a with its shifter, over the band left of the array
reset = Band("reset", [([device("rsta", ["vrst", "capa"], "rsthv"), 1.0] + rst_n[1:],
                        [3.0] + rst_p)],
             ["capa", "vrst", "rsthv", "r.in", "r.inb", "r.x", "r.xb", "r.outb"])
assert reset.width < array_x - 4.0
top.insert(pya.DCellInstArray(reset.cell.cell_index(), pya.DTrans(0, reset_y)))
for net, x in (("vrst", reset.width / 2), ("rsthv", reset.width / 2 + 1.6)):
    x = riser(net, snap(x), reset_y + reset.track_y[net], reset.upper, jog=False)
    reset.extend(net, x)
    via(top, "v3", x, reset_y + reset.track_y[net], (True, False))
reset.extend("capa", capa_riser)
via(top, "v3", capa_riser, reset_y + reset.track_y["capa"], (True, False))
for net, x in (("dvdd", 0.0), ("avdd", 0.6)):
    low, high = band.strap[net], reset_y + reset.strap[net]
    vwire(top, "m4", x, low, high, 0.3)
    via(top, "v3", x, low, (True, False))
    via(top, "v3", x, high, (True, False))

# the reset shifter's rail joins the band's at the vss pin's end
for y in (band.rail_n, reset_y + reset.rail_n):
    tower(1.9, y, 1, 4)
vwire(top, "m4", 1.9, band.rail_n, reset_y + reset.rail_n, 0.3)

# the ring's rail reaches the vss pin on a metal2 strap of its own, under the band
strap_y = -1.0
x = snap(band.cluster.ring[0] + 0.39)
vwire(band.cell, "m2", -0.8, strap_y, band.rail_n)
hwire(band.cell, "m2", -0.8, x, strap_y, 0.3)
vwire(band.cell, "m2", x, strap_y, band.rail_n)
via(band.cell, "v1", x, band.rail_n)
reset.extend("r.in", -0.3)

# ports
PORT = {"sense": "sense", "pd": "pd", "boost": "boost", "a.in": "pha", "b.in": "phb",
        "d.in": "dmp", "p.in": "pre", "ibn": "ibn", "ibp": "ibp",
        "vrst": "vrst", "vdump": "vdump"}
for net, x in band.drops + [("sense", band.cluster.port)]:
    label(top, "m2", x, -0.2, PORT[net])
label(top, "m3", -0.2, reset_y + reset.track_y["r.in"], "rst")
label(top, "m1", 0.0, band.rail_n, "vss")
label(top, "m3", 0.0, band.strap["avdd"], "avdd")
label(top, "m3", 0.0, band.strap["dvdd"], "dvdd")

ly.write(output)
