# Maytrip wordline boost stage layout
#
# Draws cells/wlboost.spice as build/gds/wlboost.gds: its MOS devices and
# cap_cmim capacitors from the kit's PCells, sized from the netlist, and its
# standard cells from the kit's own GDS, placed by the floorplan below. Only
# placement and wiring live here, so a change of a W, L or capacitor size in
# the netlist is drawn as it stands.
#
#   $PYTHON_EXE layout/wlboost.py [OUT_DIR [NETLIST]]             draw (make layout-wlboost)
#   klayout -zz -r layout/wlboost.py -rd gds=FILE -rd png=FILE    picture (make layout-wlboost-png)
#
# Floorplan, bottom up:
#   row      the standard cells of ROW, abutted, so that their rails join and
#            their own ties hold the VDD n-well and the substrate
#   channel  Metal3 tracks in the order of TRACKS, one net a track or a few end to end
#   band     the items of BAND side by side on the channel: rings of devices,
#            whose S/D columns face the channel and whose gate contacts face
#            away, and capacitors, whose taps face the channel
# Every connection is a straight stub down or up to its net's track: Metal2
# from a standard cell's pin, a S/D column or a tie, Metal4 from a gate contact
# or a capacitor tap. Nets with a standard-cell pin take the lower tracks and
# the others the upper, so Metal2 stubs from above and below never meet (VDD
# and VSS climb from the rails beyond the row's left end); check() stops the
# script on any two nets' wires that come too close.
#
# A ring of devices is 'A ... | B ... | ...': its parts left to right in one
# P+ substrate ring (VSS), with a P+ bar between parts; an NMOS part stands in
# the substrate, a PMOS part in an n-well of its own with an N+ ring on the
# PMOS bulk net. The thick-oxide PMOS all have their bulk on BOOSTED, so their
# n-well is tied to BOOSTED alone and stays apart from the VDD n-wells of the
# row and of the plate driver.

import os
import sys

try:
    import pya as db            # inside klayout -zz
except ImportError:
    import klayout.db as db     # $PYTHON_EXE

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))
KIT = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2')
STDCELLS = os.path.join(KIT, 'libs.ref', 'sg13g2_stdcell')

# Floorplan
# The nodes that rise with BOOSTED in a boosted pulse (WL, PRECHARGE_GATE,
# DIRECT_GATE) add their capacitance to it and lower the boost, so their
# wiring is kept short and beside each other rather than beside a rail.
# Row, left to right: the plate driver's inverter under the plate driver, the
# cells that drive the thick-oxide devices at the right, under them.
ROW = 'U13 U1 U2 U7 U8 U17 U3 U4 U5 U6 U11 U15 U14 U16'
# Band, left to right: the plate driver in thin oxide; the capacitors, C1
# first, so that PLATE (its bottom plate, at its left end) and BOOSTED (its
# top plate, at its right end) never share a stretch of channel; the
# thick-oxide devices: the precharge pull-down M2 beside C5's top plate and
# M7's gate, the BOOSTED n-well, then the NMOS of the drivers and the WL
# pull-down next to the PMOS that share their drains.
BAND = ['M11 | M12', 'C1', 'C4', 'C5',
        'M2 | M7 M1 M5 M3 M8 M9 M14 | M6 M4 M13 M10']
# Tracks, from the row up. Nets on one line share a track end to end.
# BOOSTED has the top track, and below it the nets that rise with it; WL_IN,
# PLATE_N and PLATE lie at least KEEP below it wherever their runs overlap.
TRACKS = ['WL_IN OPEN MODE BOOST_START D4', 'D1 BOOST_EN D3', 'PLATE_N D5', 'D6', 'D2',
          'DRIVER_ON', 'DIRECT_ON', 'PRECHARGE_OFF_N', 'PULL_DOWN',
          'VSS', 'VDD', 'DRIVER_GATE', 'INTERLOCK_DRAIN PLATE', 'DIRECT_GATE', 'WL',
          'PRECHARGE_GATE', 'BOOSTED']
# Pin vias that cannot sit on the pin's label: nor3_1's Y and nor2b_1's Y
# labels lie above the B and A pins, whose stubs climb through them; nor3_1's
# C label is too near its pin's corner for Via1's endcap (V1.c1).
VIA_AT = {('sg13g2_nor3_1', 'Y'): (1.065, 0.9), ('sg13g2_nor3_1', 'B'): (1.475, 1.68),
          ('sg13g2_nor3_1', 'C'): (1.92, 1.68),
          ('sg13g2_nor2b_1', 'Y'): (1.49, 0.95), ('sg13g2_nor2b_1', 'A'): (1.955, 1.685)}
# Metal that carries BOOSTED keeps KEEP (um) from these nets wherever the two
# run side by side, or one over the other, for more than RUN (a crossing is
# shorter): over four track pitches, with other tracks between.
AWAY = ('WL_IN', 'PLATE_N', 'PLATE')
KEEP, RUN = 2.0, 1.0

# Layers (GDS layer, datatype)
L = {'Activ': (1, 0), 'GatPoly': (5, 0), 'Cont': (6, 0), 'Metal1': (8, 0), 'pSD': (14, 0),
     'Via1': (19, 0), 'Metal2': (10, 0), 'Via2': (29, 0), 'Metal3': (30, 0), 'Via3': (49, 0),
     'Metal4': (50, 0), 'Via4': (66, 0), 'Metal5': (67, 0), 'TopVia1': (125, 0),
     'TopMetal1': (126, 0), 'MIM': (36, 0), 'NWell': (31, 0), 'ThickGateOx': (44, 0),
     'Metal3.pin': (30, 2), 'Metal1.label': (8, 25), 'prBoundary': (189, 4)}
PCELL = {'sg13_lv_nmos': 'nmos', 'sg13_lv_pmos': 'pmos', 'sg13_hv_nmos': 'nmosHV',
         'sg13_hv_pmos': 'pmosHV', 'cap_cmim': 'cmim'}

# Rules (um)
PITCH = 0.45            # Metal3 tracks: 0.2 wide, 0.25 apart
Y_TRACK = 4.6           # first track, over the row's VDD rail
SPACE = 0.21            # Metal2..Metal5 spacing
RING = 0.6              # P+ tie width
N_RING = 0.4            # N+ ring in an n-well: the well, on BOOSTED, grows with it
DEV_GAP = 0.5           # active to active in a ring
EDGE_GAP = 1.0          # device to its ring, and NMOS to the P+ bar
WELL_IN = 0.6           # PMOS active to its N+ ring: the PMOS implant ends 0.4 out
WELL_TOP = 1.0          # tallest PMOS to its N+ ring, over the gate contacts
WELL_OUT = 0.62         # n-well beyond its tie, for thick oxide (NW.e1)
WELL_GAP = 0.8          # n-well to the P+ ring
GATE_CONT = 0.45        # gate contact beyond the active edge
CAP_GAP = 1.0           # between capacitors' bottom plates, and beside the rings
CAP_EDGE = 0.6          # the bottom plate beyond the MIM
TM1 = 1.64              # TopMetal1 width
CONT, CONT_SPACE = 0.16, 0.2


def grid(value):
    """A coordinate on the kit's 5 nm grid."""
    return round(value / 0.005) * 0.005


def netlist(path):
    """Ports and instances of the one .subckt in path, by name without the X,
    read as layout/detector_core.py reads its cells; parameter names lower case."""
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    from detector_core import netlist as cell_netlist
    folder, name = os.path.split(os.path.abspath(path))
    ports, devices = cell_netlist(name[:-len('.spice')], folder)
    for dev in devices.values():
        dev['params'] = {key.lower(): value for key, value in dev['params'].items()}
    return ports, devices


def kit_pins():
    """Pin order of each kit standard cell, from the kit's SPICE netlist."""
    pins = {}
    for line in open(os.path.join(STDCELLS, 'spice', 'sg13g2_stdcell.spice')):
        words = line.split()
        if words and words[0].lower() == '.subckt':
            pins[words[1]] = words[2:]
    return pins


class Drawing:
    """The top cell, and each wire drawn with its net for the checks."""

    def __init__(self, ly, cell):
        self.ly, self.cell, self.wires, self.terms = ly, cell, [], []

    def box(self, layer, x1, y1, x2, y2, net=None):
        b = db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.cell.shapes(self.ly.layer(*L[layer])).insert(b)
        if net:
            self.wires.append((layer, b, net))

    def square(self, layer, x, y, half, net=None):
        self.box(layer, x - half, y - half, x + half, y + half, net)

    def via(self, n, x, y):
        self.square('Via%d' % n, x, y, 0.095)

    def contacts(self, x1, y1, x2, y2):
        def places(a, b):
            n = max(1, int((b - a - 0.14 + CONT_SPACE) // (CONT + CONT_SPACE)))
            start = grid((a + b - n * CONT - (n - 1) * CONT_SPACE) / 2)
            return [start + CONT / 2 + i * (CONT + CONT_SPACE) for i in range(n)]
        for x in places(x1, x2):
            for y in places(y1, y2):
                self.square('Cont', x, y, CONT / 2)

    def tie(self, x1, y1, x2, y2, net, p_plus):
        self.box('Activ', x1, y1, x2, y2)
        self.box('Metal1', x1, y1, x2, y2, net)
        self.contacts(x1, y1, x2, y2)
        if p_plus:
            self.box('pSD', x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    def ring(self, x1, y1, x2, y2, net, p_plus, w=RING):
        """A tie ring w wide, outer box given, with its stub from the lower left corner."""
        for side in ((x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2),
                     (x1, y1 + w, x1 + w, y2 - w), (x2 - w, y1 + w, x2, y2 - w)):
            self.tie(*side, net, p_plus)
        self.via(1, x1 + w / 2, y1 + w / 2)
        self.terms.append((net, x1 + w / 2, y1 + w / 2, 'Metal2'))

    def stub(self, layer, x, y1, y2, net):
        """A vertical wire from y1 to y2, ends past the vias, of least area."""
        lo, hi = min(y1, y2) - 0.15, max(y1, y2) + 0.15
        if hi - lo < 0.75:
            hi = lo + 0.75
        self.box(layer, x - 0.1, lo, x + 0.1, hi, net)


# PCells, read one at a time from the kit's library

PCELLS = {}


def pcell(ly, device):
    """A PCell variant for a netlist device, and its active box (a
    capacitor's MIM box), S/D column x's and gate spans (in the variant's
    own coordinates, um)."""
    model, p = device['model'], device['params']
    if p.get('m', '1') != '1':
        raise SystemExit('%s has m=%s; draw its copies as devices of their own' % (model, p['m']))
    params = {'w': p['w'], 'l': p['l']}
    if model != 'cap_cmim':
        params['ng'] = int(p.get('ng', 1))
    key = (model, tuple(sorted(params.items())))
    if key not in PCELLS:
        cell = ly.create_cell(PCELL[model], 'SG13_dev', params)
        if cell is None:
            raise SystemExit('no PCell %s in SG13_dev' % PCELL[model])

        def region(layer):
            return db.Region(cell.begin_shapes_rec(ly.layer(*L[layer])))
        active = region('Activ')
        columns = sorted({round(c.bbox().center().x * ly.dbu, 3)
                          for c in (region('Cont') & active).merged().each()})
        gates = sorted((round(g.bbox().left * ly.dbu, 3), round(g.bbox().right * ly.dbu, 3))
                       for g in (region('GatPoly') & active).merged().each())
        body = region('MIM') if model == 'cap_cmim' else active
        PCELLS[key] = (cell.cell_index(), body.bbox().to_dtype(ly.dbu), columns, gates)
    return PCELLS[key]


# Row

def row(d, devices, pins):
    """The standard cells of ROW from x 0, and a stub from each signal pin."""
    kit = db.Layout()
    kit.read(os.path.join(STDCELLS, 'gds', 'sg13g2_stdcell.gds'))
    x, ly = 0.0, d.ly
    for name in ROW.split():
        dev = devices[name]
        model = dev['model']
        source = kit.cell(model)
        if source is None:
            raise SystemExit('%s: no %s in the kit GDS' % (name, model))
        if not ly.has_cell(model):
            ly.create_cell(model).copy_tree(source)
        d.cell.insert(db.DCellInstArray(ly.cell_by_name(model), db.DTrans(x, 0)))
        nets = dict(zip(pins[model], dev['nodes']))
        if (nets['VDD'], nets['VSS']) != ('VDD', 'VSS'):
            raise SystemExit('%s: the row carries VDD and VSS only' % name)
        metal = db.Region(source.begin_shapes_rec(kit.layer(*L['Metal1']))).merged()
        for text in source.shapes(kit.layer(*L['Metal1.label'])).each():
            pin = text.text.string
            if pin in ('VDD', 'VSS'):
                continue
            at = text.text.to_dtype(kit.dbu).trans.disp
            px, py = VIA_AT.get((model, pin), (at.x, at.y))
            cut = db.DBox(px - 0.105, py - 0.105, px + 0.105, py + 0.105).to_itype(kit.dbu)
            if not (db.Region(cut) - metal).is_empty():
                raise SystemExit('%s pin %s: no room for a via at (%g, %g); move it in VIA_AT'
                                 % (model, pin, px, py))
            d.via(1, x + px, py)
            d.terms.append((nets[pin], x + px, py, 'Metal2'))
        x += source.bbox_per_layer(kit.layer(*L['prBoundary'])).width() * kit.dbu
    # the rails run on to their stubs beyond the row's left end
    for net, y, sx in (('VSS', 0.0, -1.1), ('VDD', 3.78, -0.6)):
        d.box('Metal1', -1.4, y - 0.22, 0, y + 0.22, net)
        d.via(1, sx, y)
        d.terms.append((net, sx, y, 'Metal2'))


# Band

def device(d, name, dev, x, y_edge):
    """One MOS with its S/D columns on y_edge; returns its active box."""
    index, active, columns, gates = pcell(d.ly, dev)
    ox, oy = grid(x - active.left), grid(y_edge - active.bottom)
    d.cell.insert(db.DCellInstArray(index, db.DTrans(ox, oy)))
    drain, gate, source = dev['nodes'][:3]
    for i, cx in enumerate(columns):
        net = drain if i % 2 else source
        cx, vy = ox + cx, y_edge + 0.145
        d.box('Metal1', cx - 0.12, vy - 0.195, cx + 0.12, vy + 0.195)
        d.via(1, cx, vy)
        d.terms.append((net, cx, vy, 'Metal2'))
    # gate contacts beyond the far edge, joined on Metal1, one riser
    top = oy + active.top
    gy = top + GATE_CONT
    xs = [ox + (a + b) / 2 for a, b in gates]
    for gx, (a, b) in zip(xs, gates):
        half = max((b - a) / 2, 0.15)
        d.box('GatPoly', gx - (b - a) / 2, top, gx + (b - a) / 2, gy)
        d.box('GatPoly', gx - half, gy - 0.15, gx + half, gy + 0.15)
        d.square('Cont', gx, gy, CONT / 2)
    d.box('Metal1', xs[0] - 0.13, gy - 0.18, xs[-1] + 0.13, gy + 0.18)
    gx = xs[0]
    d.via(1, gx, gy)
    d.via(2, gx, gy)
    d.via(3, gx, gy)
    d.square('Metal2', gx, gy, 0.2, gate)
    d.square('Metal3', gx, gy, 0.2, gate)
    d.terms.append((gate, gx, gy, 'Metal4'))
    return db.DBox(ox + active.left, oy + active.bottom, ox + active.right, top)


def ring_group(d, spec, devices, x0, y_edge):
    """The parts of 'A ... | B ... | ...' left to right in one P+ ring (VSS),
    with a P+ bar between parts: an NMOS part in the substrate, a PMOS part
    in an n-well of its own with an N+ ring on its devices' bulk net."""
    x, tops, bars = x0 + RING, [], []
    for i, part in enumerate(spec.split('|')):
        names = part.split()
        kinds = {devices[n]['model'][-4:] for n in names}
        bulks = {devices[n]['nodes'][3] for n in names}
        if len(kinds) != 1 or len(bulks) != 1 or kinds == {'nmos'} and bulks != {'VSS'}:
            raise SystemExit("'%s': a part is NMOS on VSS, or PMOS of one bulk net" % part)
        well = kinds == {'pmos'}
        if i:
            bars.append(x)
            x += RING
        x += WELL_GAP + WELL_OUT + N_RING + WELL_IN if well else EDGE_GAP
        boxes = []
        for name in names:
            boxes.append(device(d, name, devices[name], x, y_edge))
            x = boxes[-1].right + DEV_GAP
        x, top = boxes[-1].right, max(b.top for b in boxes)
        if well:
            # one implant over the PMOS, so that the PCells' own leave no notches
            d.box('pSD', boxes[0].left - 0.3, y_edge - 0.4, x + 0.3, top + 0.4)
            nx1, ny1 = boxes[0].left - WELL_IN - N_RING, y_edge - WELL_IN - N_RING
            nx2, ny2 = x + WELL_IN + N_RING, top + WELL_TOP + N_RING
            d.ring(nx1, ny1, nx2, ny2, bulks.pop(), False, N_RING)
            d.box('NWell', nx1 - WELL_OUT, ny1 - WELL_OUT, nx2 + WELL_OUT, ny2 + WELL_OUT)
            x, top = nx2 + WELL_OUT + WELL_GAP, ny2 + WELL_OUT + WELL_GAP
        else:
            x, top = x + EDGE_GAP, top + GATE_CONT + 0.6
        tops.append(top)
    x2, y1, y2 = x + RING, y_edge - WELL_IN - N_RING - WELL_OUT - WELL_GAP - RING, max(tops) + RING
    d.ring(x0, y1, x2, y2, 'VSS', True)
    for bar in bars:
        d.tie(bar, y1 + RING, bar + RING, y2 - RING, 'VSS', True)
    if any('_hv_' in devices[n]['model'] for n in spec.replace('|', ' ').split()):
        d.box('ThickGateOx', x0 - 0.3, y1 - 0.3, x2 + 0.3, y2 + 0.3)
    return x2


def capacitor(d, name, dev, x0, floor):
    """A cap_cmim with its bottom plate's left edge at x0 and both taps
    below it: the bottom plate's at its left end, the top plate's on a
    TopMetal1 strap at its right end, down through TopVia1 to Metal5."""
    index, mim, _, _ = pcell(d.ly, dev)
    plus, minus = dev['nodes'][:2]
    pad = floor + 0.63                  # TopVia1, 0.42 inside the strap's end on the floor
    y = pad + 0.31 + 0.4 + CAP_EDGE     # the MIM: its Metal5 pad 0.4 below the bottom plate
    ox, oy = grid(x0 + CAP_EDGE - mim.left), grid(y - mim.bottom)
    d.cell.insert(db.DCellInstArray(index, db.DTrans(ox, oy)))
    w, right = mim.width(), x0 + 2 * CAP_EDGE + mim.width()
    if w < TM1 + 0.45 or mim.height() < TM1 + 0.04:
        raise SystemExit('%s: %g x %g um is too small for its plate and taps' % (name, w, mim.height()))
    bx, by = x0 + 0.45, y - CAP_EDGE / 2
    d.via(4, bx, by)
    d.terms.append((minus, bx, by, 'Metal4'))
    # the PCell's top plate covers its via array alone, under TM1.a's 1.64 um
    # for some sizes: TopMetal1 over the whole MIM, 0.02 inside it as the PCell's
    d.box('TopMetal1', x0 + CAP_EDGE + 0.02, y + 0.02, right - CAP_EDGE - 0.02, y + mim.height() - 0.02)
    tx = right - CAP_EDGE - 0.02 - TM1 / 2
    d.box('TopMetal1', tx - TM1 / 2, pad - 0.63, tx + TM1 / 2, y + 1.0, plus)
    d.square('TopVia1', tx, pad, 0.21)
    d.square('Metal5', tx, pad, 0.31, plus)
    d.via(4, tx, pad)
    d.terms.append((plus, tx, pad, 'Metal4'))
    return right


def band(d, devices, floor):
    """The items of BAND from x 0, the rings' and straps' lower ends on floor."""
    y_edge = floor + RING + WELL_GAP + WELL_OUT + N_RING + WELL_IN
    x = 0.0
    for item in BAND:
        if '|' in item:
            x = ring_group(d, item, devices, x, y_edge)
        else:
            x = capacitor(d, item, devices[item], x, floor)
        x += CAP_GAP


# Channel

def channel(d, ports):
    """Each net's track from its first to its last stub, the stubs, and a
    label on each port's track."""
    ys, pieces = {}, {}
    for k, line in enumerate(TRACKS):
        for net in line.split():
            ys[net] = Y_TRACK + k * PITCH
    missing = sorted({t[0] for t in d.terms} - set(ys))
    if missing:
        raise SystemExit('no track for %s' % ' '.join(missing))
    for net, x, y, layer in d.terms:
        d.stub(layer, x, y, ys[net], net)
        d.via(2 if layer == 'Metal2' else 3, x, ys[net])
        pieces.setdefault(net, []).append(x)
    for net, xs in pieces.items():
        left, right = min(xs) - 0.15, max(max(xs) + 0.15, min(xs) + 0.75)
        d.box('Metal3', left, ys[net] - 0.1, right, ys[net] + 0.1, net)
        if net in ports:
            d.box('Metal3.pin', left, ys[net] - 0.1, left + 0.3, ys[net] + 0.1)
            d.cell.shapes(d.ly.layer(*L['Metal3.pin'])).insert(
                db.DText(net, db.DTrans(grid(left + 0.15), ys[net])))
    for port in ports:
        if port not in pieces:
            raise SystemExit('port %s has no connection' % port)


def check(d):
    """Stop on wires of two nets closer than SPACE on one metal, and on
    metal of BOOSTED beside a net of AWAY."""
    wires = d.wires
    for i, (layer, a, net) in enumerate(wires):
        for other_layer, b, other in wires[i + 1:]:
            if net == other:
                continue
            # overlap of the two boxes' projections; negative: the gap
            ox = min(a.right, b.right) - max(a.left, b.left)
            oy = min(a.top, b.top) - max(a.bottom, b.bottom)
            gap = (max(-ox, 0) ** 2 + max(-oy, 0) ** 2) ** 0.5
            if layer == other_layer and layer != 'Metal1' and gap < SPACE - 1e-6:
                raise SystemExit('%s and %s closer than %g um on %s at %s'
                                 % (net, other, SPACE, layer, a))
            if 'BOOSTED' in (net, other) and {net, other} & set(AWAY) and \
                    ((ox > RUN and oy > -KEEP) or (oy > RUN and ox > -KEEP)):
                raise SystemExit('BOOSTED runs beside %s at %s and %s'
                                 % ((set(AWAY) & {net, other}).pop(), a, b))


def draw(out, path):
    ports, devices = netlist(path)
    drawn = ROW.split() + [n for item in BAND for n in item.replace('|', ' ').split()]
    loads = [n for n, dev in devices.items() if dev['model'] == 'cparasitic']
    left = set(devices) - set(drawn) - set(loads)
    if left or len(drawn) != len(set(drawn)):
        raise SystemExit('the floorplan leaves out or repeats %s' % ' '.join(sorted(left)))
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = 'sg13g2'
    d = Drawing(ly, ly.create_cell('wlboost'))
    row(d, devices, kit_pins())
    # the band stands 0.6 over the channel's top track
    band(d, devices, Y_TRACK + (len(TRACKS) - 1) * PITCH + 0.6)
    channel(d, ports)
    check(d)
    os.makedirs(out, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False      # the PCells as plain cells
    ly.write(os.path.join(out, 'wlboost.gds'), options)
    box = d.cell.dbbox()
    print('wlboost %6.2f x %6.2f um' % (box.width(), box.height()))
    if loads:
        print('not drawn: %s, estimated wire loads' % ' '.join(sorted(loads)))


def picture(gds, png):
    """The stage as a small PNG, in the kit's layer colours."""
    view = db.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(KIT, 'libs.tech', 'klayout', 'tech', 'sg13g2.lyp'))
    view.set_config('text-visible', 'false')
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 960, 480)


def main(out, path):
    K = os.path.join(KIT, 'libs.tech', 'klayout')
    sys.path.append(os.path.join(K, 'python'))
    sys.path.append(os.path.join(K, 'python', 'pycell4klayout-api', 'source', 'python'))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    draw(out, path)


if 'png' in globals():
    picture(globals()['gds'], globals()['png'])
elif __name__ == '__main__':
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'build', 'gds'),
         sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, 'cells', 'wlboost.spice'))
