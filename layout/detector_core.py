# Maytrip detector core layout: detect, rangesw, compare and latch
#
# Draws each leaf cell from the kit's PCells and writes build/gds/CELL.gds,
# and the core, its cells placed by the floorplan below, wired and pinned,
# as build/gds/detector.gds (top cell detector, as spice/detector.spice
# names it). Device sizes come from the committed netlists cells/CELL.spice;
# only placement and routing live here.
#
#   $PYTHON_EXE layout/detector_core.py [OUT_DIR [NETLIST_DIR]] draw (make layout)
#   klayout -zz -r layout/detector_core.py -rd png=FILE -rd gds=DIR
#                                                              picture (make layout-png)
#
# Floorplan, left to right: detect body | diode half A, rangesw above |
# compare | diode half B, latch above, mirrored, its top just below the
# compare's VOUT track; all stand on the detect bridge, a P+ ring along the
# bottom that carries VDET on Metal3. The diode
# and the compare NMOS are one common-centroid group: the compare's 24
# fingers stand in four arrays, one above the other, and the diode's four in
# two halves of two, either side of them at the height of their centroid,
# mirror images about it. Every array has a dummy finger at each end. The
# compare's bottom tiers hold its arrays, next to the bridge, above its
# source degeneration resistor, and its top tier the clock logic, farthest
# from the diode and from the resistor.
#
# Each body is built from the bottom up: substrate ring (P+ tie, VSS),
# the cell's rppd (detect's string and tap, the compare's source
# degeneration), then a tier at a time channel C (NMOS gate nets),
# NMOS row, channel B (drain and source nets), PMOS row in one n-well,
# channel A (PMOS gate nets) and n-well tie (VDD). Channels hold Metal3
# tracks; a net in more than one channel is joined by a Metal5 riser.
#
# The core's nets leave their cells at the rings (EXITS) and are joined in
# the top cell (wire): the high-impedance VDET, TAP_HI and VCMP stay left
# of the compare, VCMP entering it below its gain tier, VOUT runs right from
# the gain tier to the latch, and EVAL and the pins run above the cells.

import math
import os
import re
import sys

try:
    import pya as db            # inside klayout -zz
except ImportError:
    import klayout.db as db     # $PYTHON_EXE

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))
CELLS = ['detect', 'rangesw', 'compare', 'latch']

# Layers (GDS layer, datatype)
L = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0),
     'pSD': (14, 0), 'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0),
     'Metal3': (30, 0), 'Via3': (49, 0), 'Metal4': (50, 0), 'Via4': (66, 0),
     'Metal5': (67, 0), 'NWell': (31, 0), 'Metal1.pin': (8, 2), 'Metal3.pin': (30, 2),
     'Metal4.pin': (50, 2), 'Metal5.pin': (67, 2), 'PolyRes': (128, 0)}

PCELL = {'sg13_lv_nmos': 'nmos', 'sg13_lv_pmos': 'pmos',
         'sg13_hv_nmos': 'nmosHV', 'sg13_hv_pmos': 'pmosHV'}

# Rules used by the router (um)
VIA = 0.19              # Via1..Via4 size
WIRE = 0.2              # Metal2..5 width
PITCH = 0.45            # Metal3 track pitch: 0.2 tracks 0.25 apart, vias need no pad
RISER_PITCH = 0.5       # Metal5 riser to riser: 0.2 x 0.75 Metal4 pads 0.3 apart
GAP = 0.6               # active to active in a row
GAP_HV = 1.3            # beside a thick-oxide device: its 0.62 oxide ring and 0.68 more
GATE_CONT = 0.45        # gate contact centre beyond the active edge, clear of S/D Metal1
GATE_FAR = 1.2          # the same for a gate marked '|', off the S/D stubs of a narrow device
RING = 0.6              # substrate ring and well tie width
CONT = 0.16
CONT_SPACE = 0.2
RES_GAP = 0.9           # rppd PCell to PCell
ROW_GAP = 1.2           # rppd row to row, head to head
CLEAR = 1.5             # clock riser to a sensitive net's wiring
JOG = 0.7               # a first column's stub moved left on Metal1


def grid(value):
    """A coordinate on the kit's 5 nm drawing grid; halves go up."""
    return math.floor(value / 0.005 + 0.5 + 1e-6) * 0.005


def netlist(cell, folder):
    """Ports and devices of FOLDER/CELL.spice, by instance name."""
    ports, devices = [], {}
    text = open(os.path.join(folder, cell + '.spice')).read()
    text = re.sub(r'\n\+', ' ', text)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith('*'):
            continue
        if words[0].lower() == '.subckt':
            ports = words[2:]
        elif words[0][0] in 'Xx':
            params = dict(w.split('=', 1) for w in words if '=' in w)
            plain = [w for w in words[1:] if '=' not in w]
            devices[words[0][1:]] = {'model': plain[-1], 'nodes': plain[:-1], 'params': params}
    return ports, devices


class Cell:
    """One leaf cell: devices in rows, tracks in channels, risers."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.terms = []         # (channel, net, x, y, layer of the stub)
        self.pcells = {}
        self.sensitive = SENSITIVE.get(name, [])
        self.noisy = NOISY.get(name, [])
        self.exit_plan = EXITS.get(name, {})
        self.exits = {}         # net: (x, y, side) where it reaches the ring's outer edge
        self.counts = {}

    def box(self, layer, x1, y1, x2, y2):
        li = self.ly.layer(*L[layer])
        x1, y1, x2, y2 = (grid(v) for v in (x1, y1, x2, y2))
        self.cell.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2),
                                            max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        x, y = grid(x), grid(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def via(self, n, x, y):
        self.square('Via%d' % n, x, y, VIA / 2)

    def contacts(self, x1, y1, x2, y2):
        """Contact array inside a box, centred."""
        def places(a, b):
            n = max(1, int((b - a - 2 * 0.07 + CONT_SPACE) // (CONT + CONT_SPACE)))
            span = n * CONT + (n - 1) * CONT_SPACE
            start = grid((a + b - span) / 2)
            return [start + i * (CONT + CONT_SPACE) + CONT / 2 for i in range(n)]
        for x in places(x1, x2):
            for y in places(y1, y2):
                self.square('Cont', x, y, CONT / 2)

    # devices

    def pcell(self, model, params):
        """A PCell variant and where its active, S/D columns and gates lie."""
        key = (model, tuple(sorted(params.items())))
        if key not in self.pcells:
            lib_cell = self.ly.create_cell(model, 'SG13_dev', params)
            if lib_cell is None:
                raise SystemExit('no PCell %s in SG13_dev' % model)
            index = lib_cell.cell_index()
            dbu = self.ly.dbu

            def region(layer):
                return db.Region(lib_cell.begin_shapes_rec(self.ly.layer(*L[layer])))
            active = region('Activ')
            abox = active.bbox().to_dtype(dbu)
            conts = region('Cont') & active
            columns = sorted({round(p.bbox().center().x * dbu, 3)
                              for p in conts.merged().each()})
            gates = sorted((round(p.bbox().left * dbu, 3), round(p.bbox().right * dbu, 3))
                           for p in (region('GatPoly') & active).merged().each())
            # rppd heads: the start first, then the end (right, or above)
            heads = sorted((p.bbox().to_dtype(dbu) for p in region('Metal1').merged().each()),
                           key=lambda b: (round(b.left, 1), b.bottom))
            self.pcells[key] = (index, abox, columns, gates, heads)
        return self.pcells[key]

    def place(self, model, params, x, y):
        index = self.pcell(model, params)[0]
        self.cell.insert(db.DCellInstArray(index, db.DTrans(x, y)))

    def starts(self, items, x0):
        """Left active edge of each item of a row, and the row's right end."""
        x, prev_hv, lefts, floor = x0, False, [], x0
        for model, params, _, _ in items:
            if model == 'space':
                lefts.append(None)
                floor = max(floor, x + params['w'] + (GAP if x > x0 else 0))
                continue
            hv = 'HV' in model
            if x > x0:
                x += GAP_HV if (hv or prev_hv) else GAP
            x = max(x, floor)
            lefts.append(x)
            x += self.pcell(model, params)[1].width()
            prev_hv = hv
        return lefts, x

    def row(self, items, y_edge, pmos, x0, tier=0, last_at=None):
        """Place a row of MOS; y_edge is the active edge that faces channel B.

        Each item is (PCell, parameters, net of each S/D column, net of each gate).
        last_at moves the last item right to that x."""
        lefts, _ = self.starts(items, x0)
        if last_at is not None and items:
            lefts[-1] = max(lefts[-1], last_at)
        top_far = y_edge
        x = x0
        for (model, params, column_nets, gate_nets), x in zip(items, lefts):
            if model == 'space':
                continue
            index, abox, columns, gates, _ = self.pcell(model, params)
            # PMOS sit above channel B: active bottom on y_edge; NMOS below: top
            oy = grid(y_edge - abox.bottom if pmos else y_edge - abox.top)
            ox = grid(x - abox.left)
            self.place(model, params, ox, oy)
            height = abox.height()
            for net, cx in zip(column_nets, columns):
                cx += ox
                vy = y_edge + 0.145 if pmos else y_edge - 0.145
                if net[0] == '<':
                    # no stub: joined on Metal1 to the next device's first column
                    self.box('Metal1', cx - 0.12, vy - 0.195, cx + 0.12, vy + 0.195)
                    last_cx = cx
                    continue
                if net[0] == '>':
                    self.box('Metal1', last_cx - 0.12, vy - 0.195, cx + 0.12, vy + 0.195)
                    net = net[1:]
                last_cx = cx
                if net[0] == '{':
                    # the stub stands JOG to the left, off the device's other column
                    self.box('Metal1', cx - JOG - 0.12, vy - 0.195, cx + 0.12, vy + 0.195)
                    cx -= JOG
                    net = net[1:]
                self.box('Metal1', cx - 0.12, vy - 0.195, cx + 0.12, vy + 0.195)
                if pmos:
                    self.via(1, cx, vy)
                    self.terms.append(('B%d' % tier, net, cx, vy, 'Metal2'))
                else:
                    for n in (1, 2, 3):
                        self.via(n, cx, vy)
                    # pads run toward channel B, away from the gate contacts
                    self.box('Metal2', cx - 0.1, vy - 0.15, cx + 0.1, vy + 0.6)
                    self.box('Metal3', cx - 0.1, vy - 0.15, cx + 0.1, vy + 0.6)
                    self.terms.append(('B%d' % tier, net, cx, vy, 'Metal4'))
            for gate, (left, right) in zip(gate_nets, gates):
                gx = grid(ox + (left + right) / 2)
                far = y_edge + height if pmos else y_edge - height
                reach = GATE_FAR if gate[0] == '|' else GATE_CONT
                gate = gate.lstrip('|')
                gy = far + (reach if pmos else -reach)
                self.gate_contact(gx, (right - left) / 2, far, gy)
                self.via(1, gx, gy)
                self.terms.append(('%s%d' % ('A' if pmos else 'C', tier), gate, gx, gy, 'Metal2'))
                top_far = max(top_far, gy) if pmos else min(top_far, gy)
            x = ox + abox.right
        return x, top_far

    def gate_contact(self, gx, half, edge, gy):
        """A gate's poly from the active edge on to its contact at gy."""
        self.box('GatPoly', gx - half, edge, gx + half, gy)
        self.box('GatPoly', gx - max(half, 0.15), gy - 0.15, gx + max(half, 0.15), gy + 0.15)
        self.square('Cont', gx, gy, CONT / 2)
        self.box('Metal1', gx - 0.13, gy - 0.18, gx + 0.13, gy + 0.18)

    # routing

    def plan(self, base):
        """Riser of each net found in more than one channel, and its tracks.

        A riser stands inside its net's span, where its Metal4 pads clear
        the Metal4 stubs of the NMOS row and the resistor heads, so tracks
        stay short. Tracks are packed left-edge first; a sensitive net's
        track keeps the tracks beside it empty along its run. A noisy
        (clock) net's riser stays CLEAR from the wiring of every sensitive
        net in the channels it passes, as does a net of an APART pair from
        the other's; sensitive risers stand 2 pitches apart. Where a
        channel holds both kinds, a VSS track across the channel parts the
        sensitive tracks (first) from the noisy ones."""
        spans = {}
        for ch, net, x, _, _ in self.terms:
            spans.setdefault(net, {}).setdefault(ch, []).append(x)
        channels = sorted({t[0] for t in self.terms}, key=lambda ch: base[ch])
        stubs = {ch: [x for c, _, x, _, layer in self.terms if c == ch and layer == 'Metal4']
                 for ch in channels}
        shielded = [ch for ch in channels
                    if any(ch in spans.get(n, {}) for n in self.sensitive)
                    and any(ch in spans.get(n, {}) for n in self.noisy)]
        for ch in shielded:
            spans.setdefault('VSS', {}).setdefault(ch, [])
        needed = [n for n in spans if len(spans[n]) > 1 or n in ('VDD', 'VSS')
                  or self.exit_plan.get(n) == 'up']
        needed.sort(key=lambda n: (n not in self.sensitive, n in self.noisy, n))
        risers = {}
        for net in needed:
            xs = [x for chan in spans[net].values() for x in chan]
            keep_out = []
            pairs = [pair + (CLEAR,) * (3 - len(pair)) for pair in APART.get(self.name, [])]
            apart = [(b, clear) for a, b, clear in pairs if a == net]
            apart += [(a, clear) for a, b, clear in pairs if b == net]
            if net in self.noisy:
                apart += [(other, CLEAR) for other in self.sensitive]
            if apart:
                order = [channels.index(ch) for ch in spans[net]]
                if self.exit_plan.get(net) == 'up':
                    order.append(len(channels) - 1)
                passed = channels[min(order):max(order) + 1]
                for other, clear in apart:
                    for ch in passed:
                        near = spans.get(other, {}).get(ch, [])
                        near = near + ([risers[other]] if near and other in risers else [])
                        if near:
                            keep_out.append((min(near) - clear, max(near) + clear))
            best = None
            for i in range(int((max(xs) - min(xs) + 20) / 0.05) + 1):
                x = round(max(min(xs) - 4, self.x_min) + i * 0.05, 3)
                if any(abs(x - s) < 0.41 for ch in spans[net] for s in stubs[ch]):
                    continue
                if any(abs(x - r) < RISER_PITCH for r in risers.values()):
                    continue
                if net in self.sensitive and any(
                        abs(x - r) < 2 * RISER_PITCH for n, r in risers.items() if n in self.sensitive):
                    continue
                if any(a < x < b for a, b in keep_out):
                    continue
                cost = sum(max(chan + [x]) - min(chan + [x]) for chan in spans[net].values() if chan)
                if best is None or cost < best[0]:
                    best = (cost, x)
            if best is None:
                raise SystemExit('%s: no room for the riser of %s' % (self.name, net))
            risers[net] = best[1]
        tracks = {}
        for ch in channels:
            runs = []
            for net, chans in spans.items():
                if ch in chans:
                    xs = chans[ch] + ([risers[net]] if net in risers else [])
                    runs.append((min(xs) - 0.15, max(max(xs), min(xs) + 0.45) + 0.15, net))
            # a track that leaves the cell keeps its track clear out to that side
            real = {net: (left, right) for left, right, net in runs}
            runs = [(-1e3 if self.exit_plan.get(net) == (ch, 'left') else left,
                     1e3 if self.exit_plan.get(net) == (ch, 'right') else right, net)
                    for left, right, net in runs]
            used = []           # per track: occupied (left, right)
            tracks[ch] = {}

            def free(k, l, r):
                return k < 0 or k >= len(used) or all(r + 0.3 < a or l - 0.3 > b for a, b in used[k])

            first_nets = FIRST.get(self.name, {}).get(ch[0], [])

            def pack(group, first):
                def order(run):
                    net = run[2]
                    return (first_nets.index(net) if net in first_nets else len(first_nets), run)
                for left, right, net in sorted(group, key=order):
                    guard = net in self.sensitive
                    k = max(first, 1 if guard else 0)
                    while not (free(k, left, right) and (not guard or (
                            free(k - 1, left - 1, right + 1) and free(k + 1, left - 1, right + 1)))):
                        k += 1
                    while len(used) <= k + 1:
                        used.append([])
                    used[k].append((left, right))
                    if guard:
                        used[k - 1].append((left - 1, right + 1))
                        used[k + 1].append((left - 1, right + 1))
                    tracks[ch][net] = (k,) + real[net]
            if ch in shielded:
                quiet = [r for r in runs if r[2] not in self.noisy and r[2] != 'VSS']
                pack(quiet, 0)
                k = max([k + 1 for k, _, _ in tracks[ch].values()] + [0])
                left = min(r[0] for r in real.values())
                right = max(r[1] for r in real.values())
                while len(used) <= k + 1:
                    used.append([])
                used[k].append((left, right))
                tracks[ch]['VSS'] = (k, left, right)
                pack([r for r in runs if r[2] in self.noisy], k + 1)
            else:
                pack(runs, 0)
            self.counts[ch] = max([k + (2 if net in self.sensitive else 1)
                                   for net, (k, _, _) in tracks[ch].items()] + [1])
        return risers, tracks

    def stub(self, layer, x, y1, y2):
        lo, hi = min(y1, y2) - 0.15, max(y1, y2) + 0.15
        if hi - lo < 0.75:      # Metal2..5 least area 0.144 um2
            hi = lo + 0.75 if y2 >= y1 else hi
            lo = hi - 0.75 if y2 < y1 else lo
        self.box(layer, x - WIRE / 2, lo, x + WIRE / 2, hi)

    def route(self, base, ports, riser_ends):
        """Stubs, tracks and risers; base is the y of each channel's first track."""
        risers, plan = self.plan(base)
        y = {ch: {net: base[ch] + k * PITCH for net, (k, _, _) in plan[ch].items()}
             for ch in plan}
        self.tracks, self.track_y, self.risers = plan, y, risers
        for ch, net, x, ty, layer in self.terms:
            self.stub(layer, x, ty, y[ch][net])
            self.via(2 if layer == 'Metal2' else 3, x, y[ch][net])
        for ch in plan:
            for net, (k, left, right) in plan[ch].items():
                self.box('Metal3', left, y[ch][net] - WIRE / 2, right, y[ch][net] + WIRE / 2)
        for net, x in risers.items():
            ys = sorted(y[ch][net] for ch in plan if net in plan[ch])
            pads = []       # Metal4 landing pads, merged where closer than 0.21
            for ty in ys:
                self.via(3, x, ty)
                self.via(4, x, ty)
                if pads and ty - 0.375 - pads[-1][1] < 0.25:
                    pads[-1][1] = ty + 0.375
                else:
                    pads.append([ty - 0.375, ty + 0.375])
            for lo, hi in pads:
                self.box('Metal4', x - WIRE / 2, lo, x + WIRE / 2, hi)
            ys += riser_ends.get(net, [])
            lo, hi = min(ys) - 0.15, max(max(ys) + 0.15, min(ys) + 0.6)   # least area
            self.box('Metal5', x - WIRE / 2, lo, x + WIRE / 2, hi)
            for end in riser_ends.get(net, []):
                self.stack_down(x, end)
        # port labels on the Metal3 track of the port's first channel
        for port in ports:
            chans = [ch for ch in sorted(plan) if port in plan[ch]]
            if not chans:
                raise SystemExit('%s: port %s has no connection' % (self.name, port))
            ch = chans[0]
            x = plan[ch][port][1] + 0.3
            ty = y[ch][port]
            self.box('Metal3.pin', x - 0.15, ty - WIRE / 2, x + 0.15, ty + WIRE / 2)
            li = self.ly.layer(*L['Metal3.pin'])
            self.cell.shapes(li).insert(db.DText(port, db.DTrans(x, ty)))
        return risers

    def draw_exits(self):
        """Each port that the core wires leaves the cell at the ring's outer
        edge: a riser goes on up on Metal5, a track goes on along its channel
        on Metal3."""
        left, _, right, top = self.ring
        for net, how in self.exit_plan.items():
            if how == 'up':
                x = self.risers[net]
                low = min(ys[net] for ys in self.track_y.values() if net in ys)
                self.box('Metal5', x - WIRE / 2, low, x + WIRE / 2, top)
                self.exits[net] = (x, top, how)
                continue
            ch, side = how
            _, start, end = self.tracks[ch][net]
            ty = self.track_y[ch][net]
            edge = right if side == 'right' else left
            self.box('Metal3', min(start, edge), ty - WIRE / 2, max(end, edge), ty + WIRE / 2)
            self.exits[net] = (edge, ty, side)

    def stack_down(self, x, y):
        """Metal5 down to Metal1 at one point."""
        for n in (4, 3, 2, 1):
            self.via(n, x, y)
        for layer in ('Metal4', 'Metal3', 'Metal2'):
            self.square(layer, x, y, 0.195)

    def ptap_ring(self, x1, y1, x2, y2):
        """P+ substrate ring with contacts and Metal1, outer box given."""
        for bx in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                   (x1, y1 + RING, x1 + RING, y2 - RING), (x2 - RING, y1 + RING, x2, y2 - RING)):
            self.box('Activ', *bx)
            self.box('Metal1', *bx)
            self.contacts(*bx)
        dbu = self.ly.dbu
        implant = db.Region(db.DBox(x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1).to_itype(dbu))
        implant -= db.Region(db.DBox(x1 + RING + 0.1, y1 + RING + 0.1,
                                     x2 - RING - 0.1, y2 - RING - 0.1).to_itype(dbu))
        self.cell.shapes(self.ly.layer(*L['pSD'])).insert(implant)

    def ptap_bar(self, x1, y1, x2, y2):
        """P+ substrate tie joined to the ring's side at x2."""
        self.box('Activ', x1, y1, x2, y2)
        self.box('Metal1', x1, y1, x2, y2)
        self.box('pSD', x1 - 0.1, y1 - 0.1, x2, y2 + 0.1)
        self.contacts(x1, y1, x2, y2)

    def ntap(self, x1, y1, x2, y2):
        self.box('Activ', x1, y1, x2, y2)
        self.box('Metal1', x1, y1, x2, y2)
        self.contacts(x1, y1, x2, y2)



# Placement: the only per-cell choices. A matched group is every NMOS whose
# gate is on the named net: its units are the fingers of one diffusion
# between two dummy fingers. Magic extracts each finger as a device of its
# own, so each unit keeps its own mismatch draw in the extracted netlist.
# The diode, detect's NMOS on VDET, is drawn in two halves beside the
# compare's arrays (diode_half), not in the body's rows.
MATCHED = {'compare': 'VCMP'}
DIODE = ('detect', 'VDET')


def diode_units(cell, devices):
    return [d for d in devices.values() if cell == DIODE[0]
            and 'nmos' in d['model'] and d['nodes'][1] == DIODE[1]]


# High-impedance nets: their tracks keep the tracks beside them empty. CMP is
# the compare stage's output and VOUT the gain stage's, which a clock track
# beside them would kick; PMID is the node between the compare PMOS halves
# and NSRC the compare NMOS's sources on their 30 kOhm degeneration.
SENSITIVE = {'detect': ['VDET', 'TAP_HI'], 'rangesw': ['VCMP'],
             'compare': ['CMP', 'VCMP', 'VOUT', 'PMID', 'NSRC'], 'latch': ['VOUT']}

# Clock nets: their risers keep CLEAR of the sensitive nets' wiring, and a
# VSS track parts their tracks from the sensitive ones in a shared channel.
NOISY = {'compare': ['EVAL', 'DLY1', 'DLY2', 'DLY3', 'DLY4', 'NOR', 'EQ', 'EQ_B']}

# Pairs of nets whose risers keep CLEAR, or the distance given, of each
# other's wiring: CMP's riser beside VOUT adds to the gain stage's Miller
# capacitance, and beside the equaliser's gates it takes their edges (with
# EQ's riser 1.35 um from CMP's, EQ put 0.45 fF on CMP, which kicked it 3 mV
# as the equaliser let go and moved the extracted trip up to 8.5 mV); FLAG's
# riser, which leaves the latch beside VOUT's, put 1.1 fF from the latch's
# output on its input 0.5 um from it, and 0.10 fF 3 um from it.
APART = {'compare': [('CMP', 'VOUT'), ('CMP', 'EQ', 4.5), ('CMP', 'EQ_B')],
         'latch': [('VOUT', 'FLAG', 3.0)]}

# Ports that the core wires, and how each leaves its cell: 'up', its riser
# on to the ring's top edge, or (channel, side), its track on to that side.
# The compare's VCMP leaves its arrays' last PMOS gate channel towards the
# range switch, below the gain and clock tiers, and its VOUT the gain tier's
# channel towards the latch; VSS is each cell's ring.
EXITS = {'detect': {'VDD': 'up', 'EN': 'up', 'VDET': ('C0', 'right'), 'TAP_HI': ('C0', 'right')},
         'rangesw': {'VDD': 'up', 'RSEL': 'up', 'VDET': 'up', 'TAP_HI': 'up', 'VCMP': 'up'},
         'compare': {'VDD': 'up', 'EVAL': 'up', 'VCMP': ('A3', 'left'), 'VOUT': ('B4', 'right')},
         'latch': {'VDD': 'up', 'EVAL': 'up', 'FLAG': 'up', 'VOUT': 'up'}}

# Nets whose tracks are packed first in a channel (by its letter), in order,
# nearest the NMOS row: the compare arrays' CMP drain stubs stay short (about
# 1 fF less on CMP), and in the gain tier VOUT's track lies below CMP's.
FIRST = {'compare': {'B': ['VOUT', 'CMP']}}

# Rows, bottom tier first: PMOS row and NMOS row of instance names; every MOS
# of the cell is named once (the diode excepted). '*' is the next part of
# the matched group, '=' draws a device's repeated units as one array with a
# dummy finger at each end, '~' swaps a device's source and drain columns,
# '^' joins the last column of the device before to its own first column on
# Metal1 (one stub for both, away from the other net's column), '{' moves
# the stub of its first column JOG to the left, off the device's other
# column, '|' puts its gate contacts GATE_FAR from the active, '+N' leaves
# N um before the next device. Devices that touch a high-impedance net
# stand at the end of their row. The compare pair's
# arrays fill the bottom tiers, where no clock net goes, with the source
# degeneration resistor below them, so NSRC's tracks share channel C0 with
# VCMP alone (beside the clock tier, DLY1 and EQ put 0.4 and 0.15 fF on
# NSRC and moved the extracted trip by up to +6.7 mV); the gain inverter and
# the equaliser stand above the arrays alone, so VOUT stays in one short
# channel and only EQ and EQ_B cross the substrate bar; the equaliser's NMOS
# stands right of the gain NMOS, near EQ's riser, so that EQ's track in the
# gate channel does not run beside CMP's; the clock logic has the top tier
# to itself.
PLAN = {
    'detect': [('M1 M3', 'M2')],
    'rangesw': [('MP1 MP2 MP3', 'MN1 MN2 MN3')],
    'compare': [
        ('', '*'),
        ('', '*'),
        ('=M25 +1 M26', '*'),
        ('=M4', '*'),
        ('+4.5 {M10 ^~M7', '+4.5 M8 ^|M9'),
        ('M23 M20 M19 M17 M15 M13 M11', 'M24 M22 M21 M18 M16 M14 M12')],
    'latch': [('MP12 MP2 MP3 MP4 MP5 MP6 MP7 MP8 MP9 MP10 MP11 MP1',
               'MN12 MN2 MN3 MN5 MN4 MN7 MN6 MN8 MN10 MN9 MN11 MN1')]}

# Each cell's rppd, rows of serpentine below the body's rows: detect's
# 90-segment string in four rows of odd counts (an even total needs an even
# row count), the compare's 17-segment source degeneration in one row
STRING_FOLDS = {'detect': 4, 'compare': 1}

# Core floorplan (um)
BRIDGE = 2.6            # bridge ring below y 0: bottom bar, VDET track, top bar
BRIDGE_Y = -1.3         # the bridge's VDET track
ARM_GAP = 1.0           # a diode half's ring to the body's, and to the compare's at least
CELL_GAP = 1.0          # rangesw and latch above the diode halves, at least
VOUT_DROP = 1.5         # the latch's top below the compare's VOUT track
TOP_GAP = 1.0           # between the cells and the bus, and the wires above it
BUS = 1.0               # VDD bus width
STRAP = 2.0             # VSS strap width


def size(dev):
    p = dev['params']
    return PCELL[dev['model']], p['w'], p['l'], int(p.get('ng', 1))


def array_item(units, dummies=True):
    """Units in parallel as the fingers of one diffusion, with or without a
    dummy finger at each end."""
    model, w, l, ng = size(units[0])
    d, g, s = units[0]['nodes'][:3]
    for unit in units:
        if size(unit) != (model, w, l, ng) or set(unit['nodes'][:3]) != {d, g, s}:
            raise SystemExit('matched units differ: %s' % units)
    fingers = len(units) * ng
    width = float(re.sub('u$', '', w)) * (1 if w.endswith('u') else 1e6)
    columns = [s if i % 2 == 0 else d for i in range(fingers + 1)]
    gates = [g] * fingers
    if dummies:
        # each dummy end has its gate and both sides on the edge net, so it
        # carries no current and LVS drops it; with an even unit count both
        # edges are the source
        columns = [columns[0]] + columns + [columns[-1]]
        gates = [columns[0]] + gates + [columns[-1]]
    return (model, {'w': '%gu' % round(width * len(gates), 4), 'l': l, 'ng': len(gates)},
            columns, gates)


def planned_rows(cell, devices):
    """PMOS and NMOS items of each tier from PLAN; every MOS used once."""
    gate = MATCHED.get(cell)
    group = [d for d in devices.values() if 'nmos' in d['model'] and d['nodes'][1] == gate]
    plan = [(p.split(), n.split()) for p, n in PLAN[cell]]
    parts = sum(n.count('*') for _, n in plan)
    per = -(-len(group) // parts) if parts else 0
    chunks = [group[i * per:(i + 1) * per] for i in range(parts)]
    used = [id(d) for d in group + diode_units(cell, devices)]

    def item(name):
        if name == '*':
            return array_item(chunks.pop(0))
        if name.startswith('+'):
            return ('space', {'w': float(name[1:])}, [], [])
        marks = name[:len(name) - len(name.lstrip('={^~|'))]
        name = name[len(marks):]
        devs = [d for n, d in devices.items() if re.sub(r'\[\d+\]$', '', n) == name]
        if not devs:
            raise SystemExit('%s: no device %s' % (cell, name))
        used.extend(id(d) for d in devs)
        model, params, columns, gates = array_item(devs, '=' in marks)
        if '~' in marks:
            columns, gates = columns[::-1], gates[::-1]
        if '|' in marks:
            gates = ['|' + g for g in gates]
        for mark in '^{':
            if mark in marks:
                columns = [mark + columns[0]] + columns[1:]
        return model, params, columns, gates

    def row(names):
        items = [item(n) for n in names]
        for before, it in zip(items, items[1:]):
            if it[2] and it[2][0].startswith('^'):
                # the stub stays on this column; the one before joins it
                before[2][-1] = '<' + before[2][-1]
                it[2][0] = '>' + it[2][0][1:]
        return items
    rows = [(row(p), row(n)) for p, n in plan]
    left = [n for n, d in devices.items() if d['model'] in PCELL and id(d) not in used]
    if left or sorted(used) != sorted(set(used)):
        raise SystemExit('%s: placement plan leaves out or repeats %s' % (cell, left))
    return rows
def odd_parts(segments, folds):
    """A segment count cut into folds odd counts, as equal as can be."""
    base = segments // folds
    base -= 1 - base % 2
    parts = [base] * folds
    extra = segments - base * folds
    for i in range(folds - 1, -1, -1):
        if extra >= 2:
            parts[i] += 2
            extra -= 2
    if extra or min(parts) < 1:
        return None
    return parts


def resistor_string(c, devices, x0, y0, folds):
    """rppd devices in netlist order: one string, folded into rows.

    The bent device is the kit PCell's serpentine. Folded, it is that many
    serpentines in series, each of an odd segment count, every other one
    mirrored, one above the other, the end head of each joined by Metal1 to
    the start head of the next. Any other rppd (the tap) follows at the end
    of the top row, one head level with the serpentine's last head; the
    Metal1 bridge between those two heads is the tap. A follower of an even
    segment count has both heads at one end: it is flipped so that they are
    level with the last head and its body hangs beside the top row. Each row has a dummy segment
    at each end. Separate PCells sit RES_GAP apart: their salicide blocks
    keep 0.42 um, and heads 0.2 um."""
    res = [(n, d) for n, d in devices.items() if d['model'] == 'rppd']
    if not res:
        return x0, y0
    first = res[0][1]['params']
    ps = float(first.get('ps', '0.18e-6')) * 1e6

    def size(p, b):
        return {'w': p['w'], 'l': p['l'], 'b': b, 'ps': '%gu' % ps}
    # a placement's transformation: False as drawn, True mirrored left to
    # right, 'flip' mirrored top to bottom
    TRANS = {False: db.DTrans.R0, True: db.DTrans.M90, 'flip': db.DTrans.M0}
    most = max(int(d['params'].get('b', 0)) for n, d in res)
    bent = [d for n, d in res if int(d['params'].get('b', 0)) == most]
    followers = [(n, d) for n, d in res if int(d['params'].get('b', 0)) < most]
    if len(bent) != 1 or most == 0:
        raise SystemExit('%s: the string needs one bent rppd' % c.name)
    bent = bent[0]
    parts = odd_parts(int(bent['params']['b']) + 1, folds)
    if parts is None:
        raise SystemExit('%s: no %d rows of odd segment counts' % (c.name, folds))
    dummy = size(first, 0)

    def heads_of(params, mirror):
        """Start and end head of a PCell placed at the origin."""
        heads = c.pcell('rppd', params)[4]
        if mirror == 'flip':
            heads = [db.DBox(h.left, -h.top, h.right, -h.bottom) for h in heads]
        elif mirror:
            heads = [db.DBox(-h.right, h.bottom, -h.left, h.top) for h in heads]
        return heads[0], heads[-1]

    def moved(box, dx, dy):
        return db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)
    placed = []     # (params, mirror, dx, dy, start head, end head, nets or None)
    links = []
    y = y0
    prev_end = None
    for r, count in enumerate(parts):
        mirror = (folds - 1 - r) % 2 == 1
        params = size(bent['params'], count - 1)
        start, end = heads_of(params, mirror)
        dy = y - min(start.bottom, end.bottom)
        if prev_end is None:
            dx = -start.left
        else:
            dx = prev_end.center().x - start.center().x
            links.append((prev_end, moved(start, dx, dy)))
        nets = [bent['nodes'][0] if r == 0 else None,
                bent['nodes'][1] if r == folds - 1 else None]
        placed.append((params, mirror, dx, dy, moved(start, dx, dy), moved(end, dx, dy), nets))
        prev_end = placed[-1][5]
        row = [placed[-1]]
        for name, dev in (followers if r == folds - 1 else []):
            params = size(dev['params'], int(dev['params'].get('b', 0)))
            last = row[-1][5]
            at_top = last.bottom > row[-1][4].bottom + 1
            flip = 'flip' if at_top and params['b'] % 2 == 1 else False
            start, end = heads_of(params, flip)
            dy = last.top - end.top if at_top else last.bottom - start.bottom
            dx = max(h.right for h in (row[-1][4], row[-1][5])) + RES_GAP - start.left
            nodes = list(dev['nodes'][:2])
            shared = set().union(*(set(d['nodes'][:2]) for n, d in res if n != name))
            # the node shared with the string goes to the head level with it
            if (nodes[0] in shared) == (at_top and not flip):
                nodes.reverse()
            placed.append((params, flip, dx, dy, moved(start, dx, dy), moved(end, dx, dy), nodes))
            row.append(placed[-1])
        # a dummy segment at each end of the row
        lo = min(min(e[4].left, e[5].left) for e in row)
        hi = max(max(e[4].right, e[5].right) for e in row)
        start, end = heads_of(dummy, False)
        dy = min(row[0][4].bottom, row[0][5].bottom) - start.bottom
        for dx_edge in (lo - RES_GAP, hi + RES_GAP):
            dx = dx_edge - (end.right if dx_edge < lo else start.left)
            placed.append((dummy, False, dx, dy, moved(start, dx, dy), moved(end, dx, dy),
                           ['VSS', 'VSS']))
        y = max(max(e[4].top, e[5].top) for e in placed) + ROW_GAP
    # shift so the string starts at x0
    shift = grid(x0 - min(min(e[4].left, e[5].left) for e in placed))
    on_grid = []
    for params, mirror, dx, dy, start, end, nets in placed:
        ex, ey = grid(dx + shift) - (dx + shift), grid(dy) - dy
        on_grid.append((params, mirror, dx + ex, dy + ey, moved(start, ex, ey),
                        moved(end, ex, ey), nets))
        trans = db.DTrans(TRANS[mirror], grid(dx + shift), grid(dy))
        c.cell.insert(db.DCellInstArray(c.pcell('rppd', params)[0], trans))
    placed = on_grid
    for a, b in links:
        c.box('Metal1', a.left + shift, a.bottom, a.right + shift, b.top)
    # heads to nets; a head level with an earlier one of its net is bridged
    seen, stubs = {}, []

    def stub(net, head):
        cx, cy = head.center().x, head.center().y
        if any(n != net and abs(x - cx) < 0.45 for x, n in stubs):
            return False
        stubs.append((cx, net))
        for n in (1, 2, 3):
            c.via(n, cx, cy)
        c.square('Metal2', cx, cy, 0.195)
        c.square('Metal3', cx, cy, 0.195)
        c.terms.append(('C0', net, cx, cy, 'Metal4'))
        return True
    for params, mirror, dx, dy, start, end, nets in placed:
        if params is dummy:
            continue
        for net, head in zip(nets, (start, end)):
            if net is None:
                continue
            head = moved(head, shift, 0)
            key = (net, round(head.top, 3))
            if key in seen:
                other = seen[key]
                c.box('Metal1', min(other.left, head.left), head.bottom,
                      max(other.right, head.right), head.top)
                continue
            seen[key] = head
            if not stub(net, head):
                raise SystemExit('%s: two nets\' heads in one column' % c.name)
    # each dummy's heads joined along it, and to VSS from the head nearer the
    # channel where that column is free, else through a P+ substrate tie
    # beside its outer edge (a floating dummy leaves ngspice a singular node)
    middle_x = (min(min(e[4].left, e[5].left) for e in placed)
                + max(max(e[4].right, e[5].right) for e in placed)) / 2 + shift
    for params, mirror, dx, dy, start, end, nets in placed:
        if params is dummy:
            low, high = sorted((moved(start, shift, 0), moved(end, shift, 0)),
                               key=lambda h: h.bottom)
            middle = low.center().x
            c.box('Metal1', middle - 0.2, low.bottom, middle + 0.2, high.top)
            head = high     # the channel is above the string
            if not stub('VSS', head):
                side = -1 if middle < middle_x else 1
                edge = head.left if side < 0 else head.right
                tx = edge + side * 1.0
                ty = head.center().y
                c.box('Activ', tx - 0.3, ty - 0.3, tx + 0.3, ty + 0.3)
                c.box('pSD', tx - 0.4, ty - 0.4, tx + 0.4, ty + 0.4)
                c.square('Cont', tx, ty, CONT / 2)
                c.box('Metal1', tx - 0.3, ty - 0.3, tx + 0.3, ty + 0.3)
                c.box('Metal1', min(edge, tx), head.bottom, max(edge, tx), head.top)
    right = max(max(e[4].right, e[5].right) for e in placed) + shift
    top = max(max(e[4].top, e[5].top) for e in placed)
    return right, top




def build(ly, cell, folder, counts=None, drop=None):
    """Draw one cell's body; channel heights come from a first pass
    (counts=None), which returns no cell. drop, a net and a y below the
    ring, adds a Metal2 stub from the net's track in the first channel C
    down to that y, in the middle of the string, where it has no metal."""
    ports, devices = netlist(cell, folder)
    for name, dev in devices.items():
        if dev['model'] not in PCELL and dev['model'] != 'rppd':
            raise SystemExit('%s: %s is a %s, which has no drawn form'
                             % (cell, name, dev['model']))
    c = Cell(ly, cell)
    counts = counts or {}
    rows = planned_rows(cell, devices)
    x0 = y = RING + 1.2
    res_right, res_top = resistor_string(c, devices, x0, y, STRING_FOLDS.get(cell, 1))
    if res_top > y:
        y = res_top + 0.9
    base, ties, implants, bars = {}, [], [], []

    def is_array(row):
        return row and len(row[-1][3]) > 2 and row[-1][3][1] == MATCHED.get(cell)
    arrays = sum(1 for _, n in rows if is_array(n)) > 1
    for tier, (pmos, nmos) in enumerate(rows):
        # channel C: NMOS gates, and on the first tier the string's heads
        base['C%d' % tier] = y
        c_top = y + (counts.get('C%d' % tier, 1) - 1) * PITCH
        n_height = max([c.pcell(item[0], item[1])[1].height() for item in nmos
                        if item[0] != 'space'] + [0.3])
        y_n = c_top + 0.6 + n_height + GATE_CONT
        # the arrays of a split group stand one above the other, in the
        # middle of the widest row
        last_at = None
        if arrays and is_array(nmos):
            widest = max(c.starts(row, x0)[1] for pair in rows for row in pair)
            span = c.pcell(nmos[-1][0], nmos[-1][1])[1].width()
            last_at = grid(max([c.starts(n[:-1], x0)[1] + GAP for _, n in rows if is_array(n)]
                               + [(x0 + widest - span) / 2]))
        c.row(nmos, y_n, False, x0, tier, last_at)

        # channel B between the rows, channel A above the PMOS row
        base['B%d' % tier] = y_n + 1.0
        b_top = base['B%d' % tier] + (counts.get('B%d' % tier, 1) - 1) * PITCH
        top = b_top + 0.2
        if pmos:
            p_height = max(c.pcell(item[0], item[1])[1].height() for item in pmos
                           if item[0] != 'space')
            y_p = b_top + 0.6
            p_right, p_far = c.row(pmos, y_p, True, x0, tier)
            base['A%d' % tier] = p_far + 0.6
            tie_y = base['A%d' % tier] + (counts.get('A%d' % tier, 1) - 1) * PITCH + 0.8
            ties.append((tie_y, y_p, p_right))
            implants.append((y_p, p_height, p_right))
            top = tie_y + 1.0 + 0.4
        if tier < len(rows) - 1:
            # a substrate tie between tiers keeps the ties within 20 um
            bars.append(top + 0.6)
            y = bars[-1] + RING + 1.0
    if drop:
        net, y_drop = drop
        c.drop_x = grid((x0 + res_right) / 2)
        c.terms.append(('C0', net, c.drop_x, y_drop, 'Metal2'))
    c.x_min = RING + 1.0
    risers = c.route(base, ports, {'VDD': [t[0] + 0.5 for t in ties], 'VSS': [RING / 2]})
    if c.counts != counts:
        return None, dict(c.counts)

    # one implant over each PMOS row, so the PCells' own pSD leave no notches
    for y_p, p_height, p_right in implants:
        if p_right > x0:
            c.box('pSD', x0 - 0.3, y_p - 0.3, p_right + 0.3, y_p + p_height + 0.3)

    # well tie over each PMOS row, and the ring round everything
    left = min(x0, risers['VDD']) - 0.4
    for tie_y, y_p, p_right in ties:
        right = max(p_right, risers['VDD']) + 0.4
        c.ntap(left, tie_y, right, tie_y + 1.0)
        c.box('NWell', left - 0.5, y_p - 0.6, right + 0.5, tie_y + 1.0 + 0.4)
    box = c.cell.dbbox()
    ring_right = box.right + 0.8 + RING
    c.ring = (0, 0, ring_right, max(box.top, res_top) + 0.8 + RING)
    c.ptap_ring(*c.ring)
    for bar in bars:
        c.ptap_bar(x0 - 0.3, bar, ring_right - RING, bar + RING)
    c.draw_exits()
    return c, counts


def diode_half(c, units, x_left, y_mid):
    """Diode units as the fingers of one diffusion between two dummy
    fingers, in a P+ ring of their own from y 0 (on the bridge) up,
    its left side at x_left and the fingers' middle at y_mid. The diode's
    gates and drain are joined below the active and go down on Metal2 to the
    bridge's track; the dummies' gates and the sources are joined above it to
    the ring. Returns the ring's box and the x of the drop to the bridge."""
    model, params, columns, gates = array_item(units)
    net = units[0]['nodes'][0]
    _, abox, cols, spans, _ = c.pcell(model, params)
    ox = grid(x_left + RING + 1.2 - abox.left)
    oy = grid(y_mid - (abox.bottom + abox.top) / 2)
    c.place(model, params, ox, oy)
    bottom, top = oy + abox.bottom, oy + abox.top
    ring = (x_left, 0, ox + abox.right + 1.2 + RING, top + 1.2 + RING)
    c.ptap_ring(*ring)
    xs = [grid(ox + x) for x in cols]
    gxs = [grid(ox + (a + b) / 2) for a, b in spans]
    yb, yt = bottom - GATE_CONT, top + GATE_CONT
    for gate, gx, (a, b) in zip(gates, gxs, spans):
        c.gate_contact(gx, (b - a) / 2, *((bottom, yb) if gate == net else (top, yt)))
    on = [gx for gx, gate in zip(gxs, gates) if gate == net]
    c.box('Metal1', min(on) - 0.13, yb - 0.18, max(on) + 0.13, yb + 0.18)
    drain, = [x for x, n in zip(xs, columns) if n == net]     # one drain column
    c.box('Metal1', drain - 0.12, yb, drain + 0.12, bottom + 0.3)
    c.via(1, drain, yb)
    c.stub('Metal2', drain, yb, BRIDGE_Y)
    for i, gate in enumerate(gates):
        if gate != net:
            # a dummy: its two columns and its gate contact up to the ring
            c.box('Metal1', xs[i] - 0.12, top - 0.3, xs[i + 1] + 0.12, ring[3] - RING + 0.1)
    return ring, drain


def draw(cell, folder, drop=None, extra=None):
    """One cell in a layout of its own: a first pass for the channel
    heights, then the drawing and extra(c); its PCells flattened into it."""
    scratch = db.Layout()
    scratch.technology_name = 'sg13g2'
    _, counts = build(scratch, cell, folder, drop=drop)
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    c, _ = build(ly, cell, folder, counts, drop=drop)
    if c is None:
        raise SystemExit('%s: channel heights differ between passes' % cell)
    if extra:
        extra(c)
    c.cell.flatten(True)
    for other in list(ly.each_cell()):
        if other.cell_index() != c.cell.cell_index():
            ly.delete_cell(other.cell_index())
    box = c.cell.dbbox()        # the ring's implant lies 0.1 beyond it
    return ly, (box.left + 0.1, box.bottom + 0.1, box.right - 0.1, box.top - 0.1), c.exits


def gate_centroid(ly, cell, net):
    """Gate area (GatPoly over Activ outside the n-well, um2) of the NMOS
    fingers whose gate is on net, and its centroid, in the cell's
    coordinates; nets from the drawn wiring (poly less the resistor bodies,
    contacts, metals and vias) and the port labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    wiring = (l2n.make_layer(ly.layer(*L['GatPoly']), 'poly')
              - l2n.make_layer(ly.layer(*L['PolyRes']), 'res'))
    l2n.register(wiring, 'wiring')
    stack = [wiring] + [l2n.make_layer(ly.layer(*L[n]), n) for n in
                        ('Cont', 'Metal1', 'Via1', 'Metal2', 'Via2', 'Metal3', 'Via3',
                         'Metal4', 'Via4', 'Metal5')]
    for layer in stack:
        l2n.connect(layer)
    for a, b in zip(stack, stack[1:]):
        l2n.connect(a, b)
    l2n.connect(stack[6], l2n.make_text_layer(ly.layer(*L['Metal3.pin']), 'labels'))
    l2n.extract_netlist()
    active = (db.Region(cell.begin_shapes_rec(ly.layer(*L['Activ'])))
              - db.Region(cell.begin_shapes_rec(ly.layer(*L['NWell']))))
    gates = (db.Region(cell.begin_shapes_rec(ly.layer(*L['GatPoly']))) & active).merged()
    dbu = ly.dbu
    area = sx = sy = 0.0
    for gate in gates.each():
        middle = gate.bbox().to_dtype(dbu).center()
        found = l2n.probe_net(wiring, middle)
        if found is not None and found.name == net:
            a = gate.area() * dbu * dbu
            area, sx, sy = area + a, sx + a * middle.x, sy + a * middle.y
    if not area:
        raise SystemExit('%s: no gate on %s' % (cell.name, net))
    return area, db.DPoint(sx / area, sy / area)


def floorplan(out, folder):
    """Draw the four cells, write each, and place them as the floorplan at
    the top of this file says."""
    drawn, rings = {}, {}
    exits = {}
    for cell in ('rangesw', 'compare', 'latch'):
        drawn[cell], rings[cell], exits[cell] = draw(cell, folder)
    # the compare stands on the bridge, its NMOS arrays at the bottom
    _, middle = gate_centroid(drawn['compare'], drawn['compare'].cell('compare'),
                              MATCHED['compare'])
    width, height = rings['compare'][2:]
    y_mid, where = middle.y, {}
    units = diode_units('detect', netlist('detect', folder)[1])

    def halves(c):
        # half A stands ARM_GAP right of the body; half B is its mirror image
        # about the compare fingers' centroid, ARM_GAP or more from the compare
        ring_a, drop_a = diode_half(c, units[:len(units) // 2], c.ring[2] + ARM_GAP, y_mid)
        where['compare'] = ring_a[2] + ARM_GAP + max(0.0, width - 2 * middle.x)
        x_b = grid(2 * (where['compare'] + middle.x) - ring_a[2])
        ring_b, drop_b = diode_half(c, units[len(units) // 2:], x_b, y_mid)
        # the bridge: a P+ ring below y 0 and in it the Metal3 track of VDET
        c.ptap_ring(0, -BRIDGE, ring_b[2], 0)
        c.box('Metal3', c.drop_x - 0.15, BRIDGE_Y - WIRE / 2, drop_b + 0.15, BRIDGE_Y + WIRE / 2)
        for x in (c.drop_x, drop_a, drop_b):
            c.via(2, x, BRIDGE_Y)
        where['a'], where['b'] = ring_a, ring_b
    drawn['detect'], rings['detect'], exits['detect'] = draw('detect', folder, (DIODE[1], BRIDGE_Y),
                                                             halves)
    for cell in CELLS:
        drawn[cell].write(os.path.join(out, cell + '.gds'))
        print('%-8s %6.2f x %6.2f um' % (cell, rings[cell][2] - rings[cell][0],
                                          rings[cell][3] - rings[cell][1]))
    # rangesw above diode half A; the latch above half B, mirrored so that
    # its VOUT riser faces the compare, its top VOUT_DROP below the compare's
    # VOUT track
    a, b = where['a'], where['b']
    vout_y = exits['compare']['VOUT'][1]
    latch_y = grid(max(b[3] + CELL_GAP, vout_y - VOUT_DROP - rings['latch'][3]))
    places = {'detect': db.DTrans(0, 0),
              'compare': db.DTrans(grid(where['compare']), 0),
              'rangesw': db.DTrans(grid((a[0] + a[2] - rings['rangesw'][2]) / 2), a[3] + CELL_GAP),
              'latch': db.DTrans(db.DTrans.M90, b[0] + rings['latch'][2], latch_y)}
    core(out, places, exits, rings, where)


def core(out, places, exits, rings, where):
    """The four cells placed and wired, with the core's pins; prints the
    centroids read back from the written GDS."""
    ly = db.Layout()
    ly.technology_name = 'sg13g2'
    for cell in CELLS:
        ly.read(os.path.join(out, cell + '.gds'))
    top = Cell(ly, 'detector')
    for cell, trans in places.items():
        # each cell is drawn from its ring's corner at the origin
        top.cell.insert(db.DCellInstArray(ly.cell_by_name(cell), trans))
    wire(top, places, exits, rings, where)
    path = os.path.join(out, 'detector.gds')
    ly.write(path)
    box = top.cell.dbbox()
    print('%-8s %6.2f x %6.2f um' % ('core', box.width() - 0.2, box.height() - 0.2))

    # the gate areas of the diode's and the compare NMOS's fingers in the
    # core's top cell, through their placements
    ly = db.Layout()
    ly.read(path)
    found = {}
    groups = {DIODE[0]: ('diode', DIODE[1]), 'compare': ('compare NMOS', MATCHED['compare'])}
    for inst in ly.cell('detector').each_inst():
        if inst.cell.name in groups:
            key, net = groups[inst.cell.name]
            area, point = gate_centroid(ly, inst.cell, net)
            found[key] = inst.dcplx_trans * point
            print('%s: %.2f um2 of gate, centroid at (%.3f, %.3f) um'
                  % (key, area, found[key].x, found[key].y))
    print('diode to compare NMOS centroid distance: %.2f um'
          % found['diode'].distance(found['compare NMOS']))


def wire(c, places, exits, rings, where):
    """The core's nets between its cells, and its pins, in the top cell c.

    Every port leaves its cell at the ring (EXITS). VDET and TAP_HI run on
    Metal3 from the detect body's right side to the range switch's risers,
    VCMP on Metal3 from the range switch to the compare's left side below
    its gain tier, and VOUT from the compare's right side to the latch: all
    on the left or below the clock nets, which leave their cells upwards.
    Above the cells run the VDD bus and EVAL on Metal4, with the other
    pins on Metal5. VSS is the cells' rings, joined by Metal1 straps."""
    def exit_point(cell, net, inward=0.0):
        x, y, side = exits[cell][net]
        x += {'left': inward, 'right': -inward}.get(side, 0.0)
        y -= inward if side == 'up' else 0.0
        return places[cell] * db.DPoint(x, y)

    def ring(cell):
        return places[cell] * db.DBox(*rings[cell])

    def up(cell, net, y):
        # a riser's exit on up to y on Metal5
        p = exit_point(cell, net, 0.3)
        c.box('Metal5', p.x - WIRE / 2, p.y, p.x + WIRE / 2, y + 0.15)
        return p.x

    def across(cell, net, x):
        # a track's exit on along its channel to x on Metal3
        p = exit_point(cell, net, 0.3)
        c.box('Metal3', min(p.x, x - 0.15), p.y - WIRE / 2, max(p.x, x + 0.15), p.y + WIRE / 2)
        return p.y

    def junction(x, y):
        # Metal3 to Metal5
        c.via(3, x, y)
        c.via(4, x, y)
        c.box('Metal4', x - WIRE / 2, y - 0.375, x + WIRE / 2, y + 0.375)

    def pin(layer, net, x1, y1, x2, y2):
        c.box(layer + '.pin', x1, y1, x2, y2)
        li = c.ly.layer(*L[layer + '.pin'])
        c.cell.shapes(li).insert(db.DText(net, db.DTrans(grid((x1 + x2) / 2), grid((y1 + y2) / 2))))

    # sensitive nets: each track exit meets its partner's riser
    for net in ('VDET', 'TAP_HI'):
        x = exit_point('rangesw', net).x
        y = across('detect', net, x)
        up('rangesw', net, y)
        junction(x, y)
    x = exit_point('rangesw', 'VCMP').x
    y = across('compare', 'VCMP', x)
    up('rangesw', 'VCMP', y)
    junction(x, y)
    x = exit_point('latch', 'VOUT').x
    y = across('compare', 'VOUT', x)
    up('latch', 'VOUT', y)
    junction(x, y)

    # above the cells: the VDD bus, EVAL and the pins
    cells_top = max(ring(cell).top for cell in CELLS)
    y_vdd = grid(cells_top + TOP_GAP + BUS / 2)
    y_eval = grid(y_vdd + BUS / 2 + TOP_GAP)
    y_pin = grid(y_eval + TOP_GAP)
    xs = [up(cell, 'VDD', y_vdd) for cell in CELLS]
    for x in xs:
        c.via(4, x, y_vdd)
    c.box('Metal4', min(xs) - 0.5, y_vdd - BUS / 2, max(xs) + 0.5, y_vdd + BUS / 2)
    pin('Metal4', 'VDD', min(xs) - 0.5, y_vdd - BUS / 2, min(xs) + 1.5, y_vdd + BUS / 2)
    xs = [up(cell, 'EVAL', y_eval) for cell in ('compare', 'latch')]
    for x in xs:
        c.via(4, x, y_eval)
    c.box('Metal4', min(xs) - 0.15, y_eval - WIRE / 2, max(xs) + 0.15, y_eval + WIRE / 2)
    pin('Metal4', 'EVAL', min(xs) + 0.5, y_eval - WIRE / 2, min(xs) + 1.5, y_eval + WIRE / 2)
    for cell, net in (('detect', 'EN'), ('rangesw', 'RSEL'), ('latch', 'FLAG')):
        x = up(cell, net, y_pin)
        pin('Metal5', net, x - WIRE / 2, y_pin - 0.85, x + WIRE / 2, y_pin + 0.15)

    # VSS: the compare's ring on the bridge, the range switch's and the
    # latch's down to the diode halves' rings
    r = ring('compare')
    c.box('Metal1', r.left + 1.0, -RING, r.right - 1.0, RING)
    for cell, half in (('rangesw', where['a']), ('latch', where['b'])):
        r = ring(cell)
        c.box('Metal1', r.left + 1.0, half[3] - RING, r.left + 1.0 + STRAP, r.bottom + RING)
    pin('Metal1', 'VSS', 1.0, -BRIDGE, 11.0, -BRIDGE + RING)


def picture(gds, png):
    """The core as a small PNG, in the kit's layer colours."""
    view = db.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech',
                                       'klayout', 'tech', 'sg13g2.lyp'))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        if props.source_layer == 63:        # the PCells' own text
            hidden = props.dup()
            hidden.visible = False
            view.set_layer_properties(layers, hidden)
        layers.next()
    view.set_config('text-visible', 'false')
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 960, 640)


def main(out, folder):
    K = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
    sys.path.append(os.path.join(K, 'python'))
    sys.path.append(os.path.join(K, 'python', 'pycell4klayout-api', 'source', 'python'))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    os.makedirs(out, exist_ok=True)
    floorplan(out, folder)


if 'png' in globals():
    picture(globals()['gds'], globals()['png'])
elif __name__ == '__main__':
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'build', 'gds'),
         sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, 'cells'))
