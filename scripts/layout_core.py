"""Layout of nf_gm, its load cells and nf_cap, hand placed and wired on the kit's PCells."""

import os
import pathlib
import subprocess
import sys
import tempfile

import gdstk

OUT = "build/gds"

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd"}


def micrometres(value):
    """A SPICE length (24u, 180n or 2.4e-05) in um."""
    scale = {"u": 1.0, "n": 1e-3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def schematic_lines(cell):
    lines = []
    for line in pathlib.Path(f"cells/{cell}.sp").read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def read_nets(cell):
    """Each instance's nodes in the schematic's order (a MOS as drain, gate, source, bulk)."""
    nets = {}
    for line in schematic_lines(cell):
        words = line.lower().split()
        if words[0].startswith("x"):
            nets[words[0]] = [word for word in words[1:] if "=" not in word][:-1]
    return nets


def read_sizes(cell):
    """Each device of the cell's schematic as (kind, W, L, fingers), a MIM as (kind, W, L) and a
    poly resistor as (kind, W, L, bends), in um."""
    sizes = {}
    for line in schematic_lines(cell):
        words = line.lower().split()
        if not words[0].startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if model not in KINDS or params.get("m", "1") != "1":
            raise SystemExit(f"{cell}: cannot draw {line}")
        kind = KINDS[model]
        w, l = micrometres(params["w"]), micrometres(params["l"])
        if kind == "cmim":
            sizes[words[0]] = (kind, w, l)
        elif kind == "rppd":
            sizes[words[0]] = (kind, w, l, int(params.get("b", "0")))
        else:
            sizes[words[0]] = (kind, w, l, int(params.get("ng", "1")))
    return sizes


# GDS layers
ACTIV, POLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
M1, V1, M2, V2, M3, V3, M4, V4, M5 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1 = (125, 0), (126, 0)
PIN = {M1: (8, 2), M2: (10, 2), M3: (30, 2), M4: (50, 2), M5: (67, 2), TM1: (126, 2)}
VIA_BELOW = {M2: (M1, V1), M3: (M2, V2), M4: (M3, V3), M5: (M4, V4)}

TRACK = 0.30  # Metal2 track width
STRAP = 0.30  # Metal3 strap width
GAP = 0.70  # Activ to Activ between unabutted devices, for pSD (0.18 past a PMOS Activ, 0.31 space)
CUT = 0.25  # half the gap where a signal track is cut at x = 0
SIGNAL_PITCH = 1.2  # Metal2 track pitch beside a signal track, half the coupling of the rails' 0.6
TIGHT_GAP = 0.30  # Activ to Activ where both devices' pSD and NWell merge over the gap
HALF_GAP = 2.0  # between the two sides' PMOS shunts, whose middle columns are the two inner rails


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def label(cell, layer, text, x, y, size=0.2):
    pin = PIN[layer]
    rect(cell, pin, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=pin[0], texttype=pin[1]))


# PCells are made by KLayout one at a time, then read here.
GENERATOR = """
import os, sys
import klayout.db as db
tech = os.environ["KLAYOUT_PATH"]
sys.path += [tech + "/python", tech + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib
kind, name, path = sys.argv[1:4]
params = dict(item.split("=") for item in sys.argv[4:])
layout = db.Layout()
layout.dbu = 0.001
pcell = layout.create_cell(kind, "SG13_dev", params)
top = layout.create_cell(name)
top.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
top.flatten(True)
top.write(path)
"""

_pcells = {}
_devices = {}


def pcell(kind, **params):
    name = kind + "_" + "_".join(f"{k}{v}".replace(".", "p") for k, v in sorted(params.items()))
    if name in _pcells:
        return _pcells[name]
    os.makedirs(f"{OUT}/pcell", exist_ok=True)
    path = f"{OUT}/pcell/{name}.gds"
    args = [f"{key}={value}" for key, value in params.items()]
    # The kit's PCell library writes and deletes fixed file names in the temporary folder, so
    # two layouts built at once (fault builds run in parallel) would delete each other's files.
    with tempfile.TemporaryDirectory() as private:
        env = dict(os.environ, KLAYOUT_PATH=os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout",
                   TMPDIR=private)
        subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", GENERATOR, kind, name, path] + args,
                       env=env, check=True)
    source = gdstk.read_gds(path).cells[0]

    # labels and pin shapes of the PCell would name nets, so they are dropped
    cell = gdstk.Cell(name)
    for polygon in source.polygons:
        if polygon.datatype != 2 and polygon.layer != 63:
            cell.add(polygon)
    _pcells[name] = cell
    return cell


def shapes(cell, layer):
    return [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer]


class Device:
    """One finger group of a MOS PCell and where its columns and gates lie."""

    def __new__(cls, kind, finger_w, length, fingers):
        key = (kind, snap(finger_w), length, fingers)
        if key not in _devices:
            _devices[key] = super().__new__(cls)
        return _devices[key]

    def __init__(self, kind, finger_w, length, fingers):
        self.kind, self.finger_w, self.length, self.fingers = kind, finger_w, length, fingers
        # every unit of a device gets the same finger, whatever its finger count
        self.cell = pcell(kind, w=f"{snap(finger_w) * fingers:.3f}u", l=f"{length:.3f}u", ng=str(fingers))
        activ = max(shapes(self.cell, ACTIV), key=lambda box: (box[1][0] - box[0][0]) * (box[1][1] - box[0][1]))
        (self.x0, self.y0), (self.x1, self.y1) = activ
        self.columns = sorted({snap((a[0] + b[0]) / 2) for a, b in shapes(self.cell, M1)})
        self.gates = sorted({(a[0], b[0]) for a, b in shapes(self.cell, POLY)})


def via(cell, upper, x, y, horizontal=True):
    """A via from the layer under upper, with landing pads long in x or y."""
    lower, cut = VIA_BELOW[upper]
    half, long_half, short_half = 0.095, 0.145, 0.105
    rect(cell, cut, x - half, y - half, x + half, y + half)
    for layer in (lower, upper):
        if horizontal:
            rect(cell, layer, x - long_half, y - short_half, x + long_half, y + short_half)
        else:
            rect(cell, layer, x - short_half, y - long_half, x + short_half, y + long_half)


class Router:
    """Horizontal Metal2 tracks and vertical Metal3 straps, each on one net."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}
        self.spans = {}

    def declare(self, key, y):
        self.tracks[key] = [snap(y), []]

    def y(self, key):
        return self.tracks[key][0]

    def touch(self, key, x):
        self.tracks[key][1].append(snap(x))

    def span(self, key, x0, x1, margin=0.3):
        """Draw the track from x0 to x1 whatever it touches; every touch must lie margin inside."""
        xs = self.tracks[key][1]
        if xs and (min(xs) - margin < x0 or max(xs) + margin > x1):
            raise SystemExit(f"track {key} touches outside {x0:g} to {x1:g}")
        self.spans[key] = (snap(x0), snap(x1))

    def strap(self, x, keys, top=None, bottom=None):
        ys = [self.y(key) for key in keys]
        for key in keys:
            self.touch(key, x)
            via(self.cell, M3, x, self.y(key), horizontal=False)
        low = min(ys + ([bottom] if bottom is not None else [])) - 0.145
        high = max(ys + ([top] if top is not None else [])) + 0.145
        rect(self.cell, M3, x - STRAP / 2, low, x + STRAP / 2, high)

    def extent(self, key):
        y, xs = self.tracks[key]
        return self.spans.get(key, (min(xs) - 0.3, max(xs) + 0.3))

    def draw(self):
        for key, (y, xs) in self.tracks.items():
            if key in self.spans:
                x0, x1 = self.spans[key]
                rect(self.cell, M2, x0, y - TRACK / 2, x1, y + TRACK / 2)
            elif xs:
                rect(self.cell, M2, min(xs) - 0.3, y - TRACK / 2, max(xs) + 0.3, y + TRACK / 2)


def track_of(tracks, net, x):
    """A net's track, or for a pair of keys the left one left of x = 0 and the right one right of it."""
    key = tracks[net]
    if isinstance(key, tuple):
        return key[0] if x < 0 else key[1]
    return key


def stack(router, y, steps):
    """Declare tracks upwards from y, each a given step above the one before; returns the last y."""
    for key, step in steps:
        y += step
        router.declare(key, y)
    return y


def row(cell, router, x, y, units, side, tracks, gap=GAP, gates=None):
    """Place units left to right from x with their Activ bottom at y.

    Each unit is (device, column nets, gate net). Gates are joined on the side given (+1 above,
    -1 below) and the columns run to their tracks on the other side; tracks maps a net to its
    track, and gates, where given, does so for the gates. A column on net None is left unrouted.
    A unit abuts the previous one where the shared column has the same net, width and length,
    and stands gap from it otherwise (gap may be a function of the two facing columns' nets)."""
    gates = gates or tracks
    previous = None
    for index, (device, nets, gate) in enumerate(units):
        shared = (previous is not None and previous[1][-1] == nets[0]
                  and (previous[0].finger_w, previous[0].length) == (device.finger_w, device.length))
        if shared:
            origin = previous_origin + previous[0].columns[-1] - device.columns[0]
        elif previous:
            space = gap(previous[1][-1], nets[0]) if callable(gap) else gap
            origin = previous_origin + previous[0].x1 + space - device.x0
        else:
            origin = x - device.x0
        origin = snap(origin)
        cell.add(gdstk.Reference(device.cell, (origin, snap(y - device.y0))))
        bottom, top = y, y + device.y1 - device.y0

        # gate bar with its contacts
        left = origin + device.gates[0][0]
        right = origin + device.gates[-1][1]
        if right - left < 0.30:
            middle = (left + right) / 2
            left, right = middle - 0.15, middle + 0.15
        edge = top if side > 0 else bottom
        near, far = edge + side * 0.22, edge + side * 0.52
        for gate_left, gate_right in device.gates:
            rect(cell, POLY, origin + gate_left, edge, origin + gate_right, near)
        rect(cell, POLY, left, near, right, far)
        rect(cell, M1, left, near, right, far)
        count = max(1, int((right - left - 0.14 + 0.18) / 0.34))
        start = (left + right) / 2 - (count - 1) * 0.17
        for k in range(count):
            cx, cy = start + 0.34 * k, (near + far) / 2
            rect(cell, CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

        # a dummy's gate goes to its outer column, any other gate to its track
        if set(nets) == {gate}:
            column = origin + (device.columns[0] if index == 0 else device.columns[-1])
            rect(cell, M1, column - 0.08, edge, column + 0.08, far)
            rect(cell, M1, min(column - 0.08, left), near, max(column + 0.08, right), far)
        else:
            gx = snap((left + right) / 2)
            key = track_of(gates, gate, gx)
            gy = router.y(key)
            rect(cell, M1, gx - 0.105, far, gx + 0.105, gy + side * 0.145)
            via(cell, M2, gx, gy, horizontal=False)
            router.touch(key, gx)

        # source and drain columns to their tracks
        for column, net in list(zip(device.columns, nets))[1 if shared else 0:]:
            if net is None:
                continue
            cx = snap(origin + column)
            key = track_of(tracks, net, cx)
            ty = router.y(key)
            rect(cell, M1, cx - 0.08, bottom if side > 0 else top, cx + 0.08, ty - side * 0.145)
            via(cell, M2, cx, ty, horizontal=False)
            router.touch(key, cx)
        previous, previous_origin = (device, nets, gate), origin
    return snap(previous_origin + previous[0].x1)


def tap(cell, router, kind, key, x0, x1, y):
    """A tap strip 1 um high from x0 to x1, joined to the rail track key at its middle, with no
    via of its own beside one that a column has put on that track."""
    length = snap(x1 - x0)
    strip = pcell(kind, w="1u", l=f"{length:.3f}u")
    cell.add(gdstk.Reference(strip, (snap(x1), snap(y)), rotation=1.5707963267948966))
    if key not in router.tracks:
        router.declare(key, y + 0.5)
    steps = max(1, int(length - 1.0))
    taken = list(router.tracks[key][1])
    for k in range(steps + 1):
        vx = snap(x0 + 0.5 + k * (length - 1.0) / steps)
        if any(abs(vx - x) < 0.45 for x in taken):
            continue
        via(cell, M2, vx, y + 0.5)
        router.touch(key, vx)


def units_of(size, source, drain, gate):
    """A device as two-finger units (drain in the middle) and, for an odd count, one finger."""
    kind, width, length, fingers = size
    finger_w = width / fingers
    result = [(Device(kind, finger_w, length, 2), (source, drain, source), gate)] * (fingers // 2)
    if fingers % 2:
        result.append((Device(kind, finger_w, length, 1), (source, drain), gate))
    return result


def centroid(first, second, pattern="ABBA", group=1):
    """Interleave two unit lists by a repeated pattern, each letter standing for group units.
    ABBA is exact when both have the same even count of groups. ABBABAAB is exact for a multiple
    of four groups each, and its mirror image is the same row with A and B exchanged."""
    order, a, b = [], list(first), list(second)
    for k in range(len(a) + len(b)):
        if (pattern[k // group % len(pattern)] == "A" and a) or not b:
            order.append(a.pop(0))
        else:
            order.append(b.pop(0))
    return order


def mirrored(first, second, group=1):
    """Interleave two sides' units so that the row's right half is its left half mirrored with the
    sides exchanged, which the tracks cut at x = 0 need. The left half is the pattern of groups
    of units whose two sides' centroids lie closest, with the first side innermost for the
    crossing and then the fewest changes of side; an even count of groups a side gives exact
    common centroid. Units of one unit each are tried too where that lies closer. A one-finger
    unit, and any units short of a whole group, go to the row's ends."""
    def split(units, size):
        whole = [unit for unit in units if unit[0].fingers == 2]
        rest = [unit for unit in units if unit[0].fingers != 2]
        count = len(whole) - len(whole) % size
        return [whole[k:k + size] for k in range(0, count, size)], whole[count:] + rest

    def arrange(letters, size):
        a, odd_a = split(first, size)
        b, odd_b = split(second, size)
        left = [(a if letter == "A" else b).pop(0) for letter in letters]
        right = [reversed_units((b if letter == "A" else a).pop(0)) for letter in reversed(letters)]
        return odd_a + [unit for chunk in left + right for unit in chunk] + reversed_units(odd_b)

    own = {net for unit in first for net in unit[1]} - {net for unit in second for net in unit[1]}

    def offset(order):
        positions, x = ([], []), 0
        for device, columns, _ in order:
            positions[0 if own & set(columns) else 1].extend(range(x, x + device.fingers))
            x += device.fingers
        return abs(sum(positions[0]) / len(positions[0]) - sum(positions[1]) / len(positions[1]))

    if len(first) != len(second):
        raise SystemExit("the two sides of a row differ")
    best = None
    for size in dict.fromkeys((group, 1)):
        count = len(split(first, size)[0])
        if count == 0 or count > 14:
            continue
        for code in range(2 ** (count - 1)):
            letters = ["B" if code >> k & 1 else "A" for k in range(count - 1)] + ["A"]
            order = arrange(letters, size)
            changes = sum(x != y for x, y in zip(letters, letters[1:]))
            score = (round(offset(order), 6), changes, size != group)
            if best is None or score < best[0]:
                best = (score, order)
    if best is None:
        raise SystemExit("no arrangement of the row")
    return best[1]


def dummy(kind, finger_w, length, net):
    return (Device(kind, finger_w, length, 1), (net, net), net)


def row_width(units, y, side, tracks, gap=GAP, gates=None):
    """Width of a row, found by placing it in a scratch cell."""
    scratch = gdstk.Cell("scratch")
    scratch_router = Router(scratch)
    for value in list(tracks.values()) + list((gates or {}).values()):
        for key in value if isinstance(value, tuple) else (value,):
            scratch_router.declare(key, 0)
    return row(scratch, scratch_router, 0, y, units, side, tracks, gap, gates)


def centred_row(cell, router, units, y, side, tracks, gap=GAP, gates=None):
    width = row_width(units, y, side, tracks, gap, gates)
    return row(cell, router, snap(-width / 2), y, units, side, tracks, gap, gates)


def reversed_units(units):
    """The same units in mirror order, each with its columns reversed."""
    return [(device, tuple(reversed(nets)), gate) for device, nets, gate in reversed(units)]


def resistor(cell, size, x, y):
    """An rppd lying along x and centred at (x, y); returns its two contact pads' centres, left first."""
    kind, width, length, bends = size
    device = pcell("rppd", w=f"{width:.3f}u", l=f"{length:.3f}u", b=str(bends))
    origin = (snap(x + length / 2), snap(y - width / 2))
    cell.add(gdstk.Reference(device, origin, rotation=1.5707963267948966))
    pads = [(origin[0] - (a[1] + b[1]) / 2, origin[1] + (a[0] + b[0]) / 2) for a, b in shapes(device, M1)]
    return sorted((snap(px), snap(py)) for px, py in pads)


def nwell(cell, x0, y0, x1, y1):
    rect(cell, NWELL, x0, y0, x1, y1)


def finger_w(size):
    return size[1] / size[3]


def crossing(cell, router, near, far, straps, drains):
    """Join the two halves of each inner rail at the middle of an inverter row.

    The near track's left half meets the far track's right half through a Metal2 jog left of
    the cut, and the far track's left half reaches the near track's right half in Metal5 above
    it. Each end of the Metal5 bar has two via stacks, for the high-mode current of half a
    side, between the output straps (straps gives their distances from the middle). A stack
    sits right on a column's Via1 or clear of it, and as far from the drain columns (the
    tracks in drains) as the row allows. The far tracks end at their last column, because
    beyond it an output track only trades one rail for the other."""
    y_near, y_far = router.y(near + "L"), router.y(far + "L")
    low, high = straps[0] + 0.15 + 0.21 + 0.105, straps[1] - 0.15 - 0.21 - 0.105
    columns = [abs(x) for key in drains for half_name in "LR" for x in router.tracks[key + half_name][1]]

    def clear(x, key):
        return all(abs(x - abs(t)) >= 0.3 or abs(x - abs(t)) < 0.001 for t in router.tracks[key][1])

    places = [snap(low + 0.005 * k) for k in range(int((high - low) / 0.005) + 1)]
    places = [x for x in places if clear(x, far + "L") and clear(x, near + "R")]
    pairs = [(a, b) for a in places for b in places if b - a >= 0.42]
    first, second = max(pairs, key=lambda pair: min(abs(x - c) for x in pair for c in columns))

    # Metal4 here would lie beside the output joins and add about 0.1 fF to each output
    for x in (first, second):
        for stack_x, stack_y in ((-x, y_far), (x, y_near)):
            via(cell, M3, stack_x, stack_y, horizontal=False)
            via(cell, M4, stack_x, stack_y, horizontal=False)
            via(cell, M5, stack_x, stack_y, horizontal=False)
    for sign, stack_y in ((-1, y_far), (1, y_near)):
        for layer in (M3, M4):
            rect(cell, layer, sign * (first - 0.105), stack_y - 0.145, sign * (second + 0.105), stack_y + 0.145)
    rect(cell, M5, -second - 0.2, y_near - 0.2, second + 0.2, y_near + 0.2)
    rect(cell, M5, -second - 0.2, y_near, -first + 0.2, y_far)

    jog = (-0.6, -0.3)
    rect(cell, M2, jog[0], y_near, jog[1], y_far)
    outer_near = max(abs(x) for key in (near + "L", near + "R") for x in router.tracks[key][1]) + 0.3
    outer_far = max(abs(x) for key in (far + "L", far + "R") for x in router.tracks[key][1]) + 0.3
    router.span(near + "L", -outer_near, -0.15, 0.1)
    router.span(near + "R", 0.15, outer_near, 0.1)
    router.span(far + "L", -outer_far, -first + 0.2, 0.1)
    router.span(far + "R", jog[0], outer_far, 0.1)


# Each core names its schematic devices by role, the p side first: the inverters (a list, one
# or more devices a side), the NMOS and PMOS shunts and partial shunts, the tails (the NMOS one
# as a list, two devices in series where the schematic has them), the PMOS rails' split
# resistor with its gate capacitor, and the NMOS rails' resistor.
def core(mn, mp, tn=(["xtn_p"], ["xtn_n"]), **names):
    roles = dict(ssn=("xssn_p", "xssn_n"), ssp=("xssp_p", "xssp_n"), sn=("xsn_p", "xsn_n"),
                 sp=("xsp_p", "xsp_n"), tp=("xtp_p", "xtp_n"), rdp=("xrdp_a", "xrdp_b"), cdp="xcdp", rdn="xrdn")
    return dict(roles, mn=mn, mp=mp, tn=tn, **names)


def cml_core(letter):
    return core(mn=([f"xm{letter}n_p"], [f"xm{letter}n_n"]), mp=([f"xm{letter}p_p"], [f"xm{letter}p_n"]),
                tn=([f"xtn{letter}_p", f"xtn{letter}2_p"], [f"xtn{letter}_n", f"xtn{letter}2_n"]),
                ssn=(f"xss{letter}n_p", f"xss{letter}n_n"), ssp=(f"xss{letter}p_p", f"xss{letter}p_n"),
                sn=(f"xsn{letter}_p", f"xsn{letter}_n"), sp=(f"xsp{letter}_p", f"xsp{letter}_n"),
                tp=(f"xtp{letter}_p", f"xtp{letter}_n"), rdp=(f"xrd{letter}p_a", f"xrd{letter}p_b"),
                cdp=f"xcd{letter}p", rdn=f"xrd{letter}n")


CORES = {
    "nf_gm": core(mn=(["xmn1"], ["xmn2"]), mp=(["xmp1"], ["xmp2"])),
    "nf_gdq1": core(mn=(["xmn_p"], ["xmn_n"]), mp=(["xmp_p"], ["xmp_n"])),
    "nf_gdq2": core(mn=(["xmn_p"], ["xmn_n"]), mp=(["xmp_p"], ["xmp_n"]),
                    tn=(["xtn_p", "xtn2_p"], ["xtn_n", "xtn2_n"])),
    "nf_cmload": core(mn=(["xmcn_p", "xmbn_p"], ["xmcn_n", "xmbn_n"]),
                      mp=(["xmcp_p", "xmbp_p"], ["xmcp_n", "xmbp_n"])),
}


def heights(sizes, spec):
    """Finger heights of the core's rows, and the PMOS resistor's width."""
    return dict(ns=max(finger_w(sizes[name]) for name in (spec["ssn"][0], spec["sn"][0], spec["tn"][0][0])),
                ni=max(finger_w(sizes[name]) for name in spec["mn"][0]),
                pi=max(finger_w(sizes[name]) for name in spec["mp"][0]),
                ps=max(finger_w(sizes[name]) for name in (spec["ssp"][0], spec["sp"][0])),
                pt=finger_w(sizes[spec["tp"][0]]),
                res=sizes[spec["rdp"][0]][1],
                cap=finger_w(sizes[spec["cdp"]]))


def build_core(name, sizes, nets, spec, plan=None):
    """One transconductor core as drawn for nf_gm: each side's inverters on their own inner rails,
    the shunts, partial shunts and tails of both sides, and the degeneration between the rails.
    plan gives the rows' finger heights, so that two cores can share their track heights."""
    plan = plan or heights(sizes, spec)
    cell = gdstk.Cell(name)
    router = Router(cell)
    pitch, wide = 0.6, SIGNAL_PITCH
    tie_space = 2.15  # far signal track to a tie strip's track

    # nets of the two sides, from the first inverter device of each
    (mn_p, mn_n), (mp_p, mp_n) = [(devices[0][0], devices[1][0]) for devices in (spec["mn"], spec["mp"])]
    out_a, gate_a, vssip = nets[mn_p][:3]
    out_b, gate_b, vssin = nets[mn_n][:3]
    vddip, vddin = nets[mp_p][2], nets[mp_n][2]
    own = {"_p": (vssip, vddip), "_n": (vssin, vddin)}

    # Inner-rail straps past an inverter row's end and near its middle; the middle one keeps
    # out of the crossing between the output straps
    out_near, out_far = 3.0, 0.9

    def rail_straps(extent):
        middle = snap(max(extent / 2, out_near + 0.51))
        return ([middle] if middle <= extent - 0.3 else []) + [snap(extent + 0.5), snap(extent + 1.1)]

    # Rows from the bottom: NMOS switches, substrate tie, NMOS inverters, PMOS inverters, well
    # tie, PMOS shunts, PMOS tails, well tie, and the PMOS side's resistor outside the well.
    # Every signal and inner-rail track beside the inverters is cut at x = 0 and its two halves
    # carry the two sides, so each side reaches the near track from one half of its units and
    # the far track from the other half.
    def pairs(y, steps):
        for track, step in steps:
            y += step
            router.declare(track + "L", y)
            router.declare(track + "R", y)
        return y

    stack(router, 0.5, [("hi", 0), ("vbn", pitch), ("part", pitch)])
    y_ns = router.y("part") + 1.4
    top_ns = y_ns + plan["ns"]
    y = stack(router, top_ns + 0.5, [("vssip_s", 0)])
    router.declare("vssin_s", y)
    y_ptap = y + 0.5
    y = stack(router, y_ptap, [("vss_rail", 0.5)])
    y = pairs(y, [("on2", tie_space), ("on1", wide), ("rn2", wide), ("rn1", pitch)])
    y_ni = y + 0.5
    top_ni = y_ni + plan["ni"]
    y = pairs(top_ni + 1.1, [("gn1", 0), ("gn2", wide), ("gp2", wide), ("gp1", wide)])
    y_pi = y + 1.0
    top_pi = y_pi + plan["pi"]
    y = pairs(top_pi + 0.5, [("rp1", 0), ("rp2", pitch), ("op1", wide), ("op2", wide)])
    y = stack(router, y, [("vdd_rail", tie_space)])
    y_ntap = y - 0.5
    y = stack(router, y_ntap + 1.0, [("vddip_a", 0.5)])
    router.declare("vddin_a", y)
    y_ps = y + 0.5
    top_ps = y_ps + plan["ps"]
    stack(router, top_ps + 1.1, [("hi_b", 0), ("part_b", pitch), ("vbp", pitch)])
    y_pt = router.y("vbp") + 1.1
    top_pt = y_pt + plan["pt"]
    y = stack(router, top_pt + 0.5, [("vddin_b", 0), ("vddip_b", wide)])
    y_ntap_top = y + 0.5
    router.declare("vdd_top", y_ntap_top + 0.5)

    # NMOS switches, each half with its side's tail, shunt and partial shunt, and the resistor
    # between the halves. A series pair of tails is drawn as one two-finger device.
    def nmos_tail(devices, rail):
        if len(devices) == 1:
            return units_of(sizes[devices[0]], "vss", rail, "vbn")
        (kind, width, length, fingers), second = sizes[devices[0]], sizes[devices[1]]
        if fingers != 1 or second != sizes[devices[0]]:
            raise SystemExit(f"{name}: cannot draw {devices} as one series device")
        return [(Device(kind, width, length, 2), ("vss", None, rail), "vbn")]

    def nmos_half(index, suffix):
        rail = own[suffix][0]
        return (nmos_tail(spec["tn"][index], rail) + units_of(sizes[spec["ssn"][index]], rail, "vss", "hi")
                + units_of(sizes[spec["sn"][index]], rail, "vss", "part"))

    tracks = {"hi": "hi", "vbn": "vbn", "part": "part", "vss": "vss_rail", vssip: "vssip_s", vssin: "vssin_s"}
    left = nmos_half(0, "_p")
    right = reversed_units(nmos_half(1, "_n"))
    width = row_width(left, y_ns, -1, tracks, TIGHT_GAP)
    hole = snap(sizes[spec["rdn"]][2] + 3.5)  # body, heads and a micrometre to either half

    # The partial shunts go into the resistor's hole, under its ends, where they clear it and
    # their columns clear its pads; otherwise they lengthen the row.
    partial = sizes[spec["sn"][0]]
    smaller = hole - 2 * (row_width(units_of(partial, vssip, "vss", "part"), y_ns, -1, tracks) + TIGHT_GAP)
    reach = max(abs(px) for px, _ in resistor(gdstk.Cell("probe"), sizes[spec["rdn"]], 0.0, 0.0))
    if (y_ns + finger_w(partial) + 1.5 < top_ns - 1.0 - sizes[spec["rdn"]][1] / 2
            and smaller / 2 >= reach + 0.3):
        hole = smaller
    row(cell, router, -hole / 2 - width, y_ns, left, -1, tracks, TIGHT_GAP)
    right_ns = row(cell, router, hole / 2, y_ns, right, -1, tracks, TIGHT_GAP)
    pads = resistor(cell, sizes[spec["rdn"]], 0.0, top_ns - 1.0)
    for (px, py), key in zip(pads, ("vssip_s", "vssin_s")):
        rect(cell, M1, px - 0.105, py, px + 0.105, router.y(key) + 0.145)
        via(cell, M2, px, router.y(key), horizontal=False)
        router.touch(key, px)

    # Inverters, ABBABAAB between dummies on the neighbouring rail, the PMOS in pairs of units,
    # which halves the gaps between the sides' diffusions and so the row's length and the
    # signal tracks' capacitance. Where a side has two devices, they alternate within it.
    def side_units(devices, rail, group):
        units = units_of(sizes[devices[0]], rail, *nets[devices[0]][:2])
        for other in devices[1:]:
            units = centroid(units, units_of(sizes[other], rail, *nets[other][:2]), "ABBA", group)
        return units

    def edge_dummy(unit, end):
        device, columns, _ = unit
        return dummy(device.kind, device.finger_w, device.length, columns[end])

    def inverters(devices, rails, group):
        order = mirrored(side_units(devices[0], rails[0], group), side_units(devices[1], rails[1], group), group)
        return [edge_dummy(order[0], 0)] + order + [edge_dummy(order[-1], -1)]

    right_ni = centred_row(cell, router, inverters(spec["mn"], (vssip, vssin), 1), y_ni, +1,
                           {vssip: ("rn1L", "rn2R"), vssin: ("rn2L", "rn1R"),
                            out_a: ("on1L", "on2R"), out_b: ("on2L", "on1R")}, TIGHT_GAP,
                           {gate_a: ("gn1L", "gn2R"), gate_b: ("gn2L", "gn1R")})
    right_pi = centred_row(cell, router, inverters(spec["mp"], (vddip, vddin), 2), y_pi, -1,
                           {vddip: ("rp1L", "rp2R"), vddin: ("rp2L", "rp1R"),
                            out_a: ("op1L", "op2R"), out_b: ("op2L", "op1R")}, TIGHT_GAP,
                           {gate_a: ("gp1L", "gp2R"), gate_b: ("gp2L", "gp1R")})

    # PMOS shunts, the partial shunts between them; the two sides' partial shunts abut on their
    # vdd column where they can, and the sides' inner rails stand HALF_GAP apart elsewhere
    def pmos_half(index, suffix):
        rail = own[suffix][1]
        return (units_of(sizes[spec["ssp"][index]], rail, "vdd", "hi_b")
                + units_of(sizes[spec["sp"][index]], rail, "vdd", "part_b"))

    def switch_gap(before, after):
        return HALF_GAP if {before, after} == {vddip, vddin} else TIGHT_GAP

    tracks = {"hi_b": "hi_b", "part_b": "part_b", "vdd": "vdd_rail", vddip: "vddip_a", vddin: "vddin_a"}
    units = pmos_half(0, "_p") + reversed_units(pmos_half(1, "_n"))
    right_ps = centred_row(cell, router, units, y_ps, +1, tracks, switch_gap)

    # PMOS tails, ABBA
    a = units_of(sizes[spec["tp"][0]], "vdd", vddip, "vbp")
    b = units_of(sizes[spec["tp"][1]], "vdd", vddin, "vbp")
    right_pt = centred_row(cell, router, centroid(a, b), y_pt, -1,
                           {"vbp": "vbp", "vdd": "vdd_top", vddip: "vddip_b", vddin: "vddin_b"}, TIGHT_GAP)

    # ties and the well
    p_right = max(right_pi, right_ps, right_pt)
    right = max(right_ns, right_ni, p_right)
    tap(cell, router, "ptap1", "vss_rail", -right, right, y_ptap)
    tap(cell, router, "ntap1", "vdd_rail", -p_right, p_right, y_ntap)
    tap(cell, router, "ntap1", "vdd_top", -p_right, p_right, y_ntap_top)
    well_top = y_ntap_top + 1.4
    nwell(cell, -p_right - 0.4, y_pi - 0.4, p_right + 0.4, well_top)

    # PMOS resistor above the well, on the substrate like the schematic's third terminal, in two
    # halves side by side. Each half's outer pad lies on the column of the strap that joins its
    # rail's inverter track to the switch row's track, and the inner pads, the middle node, are
    # joined over the cut in Metal2.
    size_a, size_b = sizes[spec["rdp"][0]], sizes[spec["rdp"][1]]
    y_res = well_top + 1.2 + plan["res"] / 2
    probe = gdstk.Cell("probe")
    reach = max(abs(px) for px, _ in resistor(probe, size_a, 0.0, 0.0))
    # each outer pad on a rail strap's column, where the halves then clear each other
    fits = [x for x in rail_straps(right_pi) if x >= 2 * reach + 0.5]
    outer = min(fits) if fits else max(snap(2 * reach + 0.5), max(rail_straps(right_pi)) + 0.6)
    pads_a = resistor(cell, size_a, -outer + reach, y_res)
    pads_b = resistor(cell, size_b, outer - reach, y_res)
    for (px, py), key in ((pads_a[0], "vddip"), (pads_b[1], "vddin")):
        router.strap(px, [key + "_a", key + "_b"], top=py)
        via(cell, M3, px, py, horizontal=False)
        via(cell, M2, px, py, horizontal=False)
        rect(cell, M2, px - 0.145, py - 0.3, px + 0.145, py + 0.3)
    (ax, ay), (bx, _) = pads_a[1], pads_b[0]
    for px in (ax, bx):
        via(cell, M2, px, ay)
    rect(cell, M2, ax - 0.145, ay - TRACK / 2, bx + 0.145, ay + TRACK / 2)
    via(cell, M3, 0.0, ay, horizontal=False)

    # The middle node's gate capacitor above the resistor, its channel and the tie strip below
    # it on vss, which reaches the substrate tie's track through a strap at each edge of the cell
    cap = sizes[spec["cdp"]]
    middle = nets[spec["cdp"]][1]
    y_tap = y_res + plan["res"] / 2 + 1.0
    y_cap = y_tap + 1.0 + GAP
    router.declare("vss_top", y_tap + 0.5)
    router.declare("vddim", y_cap + plan["cap"] + 1.0)
    centred_row(cell, router, units_of(cap, "vss", "vss", middle), y_cap, +1,
                {"vss": "vss_top", middle: "vddim"})
    edge = right + 2.0
    tap(cell, router, "ptap1", "vss_top", -edge + 0.5, edge - 0.5, y_tap)
    router.strap(0.0, ["vddim"], bottom=ay)
    for x in (-edge, edge):
        router.strap(snap(x), ["vss_rail", "vss_top"])

    # Inner rails. Each side's near half-track is strapped past the row's end and near its middle
    # to that side's half of the switch row's track, and the far half-track is reached through
    # the crossing at the middle, so the two rails of a pair never run side by side over a switch
    # row or along a strap.
    for near, extent, target in (("rn1", right_ni, "vss{}_s"), ("rp1", right_pi, "vdd{}_a")):
        for x in rail_straps(extent):
            router.strap(snap(-x), [near + "L", target.format("ip")])
            router.strap(snap(x), [near + "R", target.format("in")])

    # well ties joined over the PMOS switch rows
    for x in (-p_right + 0.75, 0.0, p_right - 0.75):
        router.strap(snap(x), ["vdd_rail", "vdd_top"])

    # Each net has a strap on the near tracks' half and one on the far tracks' half, joined
    # over the cut by Metal4; the two sides' straps and joins are placed as mirror images. A
    # gate net that is also an output (a self-connected or cross-coupled load) joins its
    # output's straps.
    in_near, in_far = 1.8, 4.2
    joins = {out_a: [["on1L", "op1L"], ["on2R", "op2R"], -out_near, out_far, "on1L"],
             out_b: [["on2L", "op2L"], ["on1R", "op1R"], -out_far, out_near, "op1L"]}
    for net, left_keys, right_keys, left_x, right_x, join_key in (
            (gate_a, ["gn1L", "gp1L"], ["gn2R", "gp2R"], -in_near, in_far, "gn1L"),
            (gate_b, ["gn2L", "gp2L"], ["gn1R", "gp1R"], -in_far, in_near, "gp1L")):
        if net in joins:
            joins[net][0] += left_keys
            joins[net][1] += right_keys
        else:
            joins[net] = [left_keys, right_keys, left_x, right_x, join_key]
    for left_keys, right_keys, left_x, right_x, join_key in joins.values():
        join_y = router.y(join_key)
        router.strap(left_x, left_keys, bottom=join_y, top=join_y)
        router.strap(right_x, right_keys, bottom=join_y, top=join_y)
        for x in (left_x, right_x):
            via(cell, M4, x, join_y, horizontal=False)
        rect(cell, M4, left_x - 0.15, join_y - 0.15, right_x + 0.15, join_y + 0.15)

    # Every signal half-track runs from the cut to the same outer end as its partners.
    for names in (("on1", "on2"), ("gn1", "gn2"), ("gp1", "gp2"), ("op1", "op2")):
        keys = [track + half_name for track in names for half_name in "LR"]
        outer = max(abs(x) for key in keys for x in router.tracks[key][1]) + 0.3
        for track in names:
            router.span(track + "L", -outer, -CUT)
            router.span(track + "R", CUT, outer)

    # The rails are cut only 0.3 um wide, since the two sides' middle source columns stand only
    # a device gap apart.
    for near, far, drains in (("rn1", "rn2", ("on1", "on2")), ("rp1", "rp2", ("op1", "op2"))):
        crossing(cell, router, near, far, (out_far, out_near), drains)

    # each switch row's track, its p half left and its n half right
    for left, right in (("vddip_a", "vddin_a"), ("vssip_s", "vssin_s")):
        xs = router.tracks[left][1]
        router.span(left, min(xs) - 0.3, min(max(xs) + 0.3, -0.15), 0.1)
        xs = router.tracks[right][1]
        router.span(right, max(min(xs) - 0.3, 0.15), max(xs) + 0.3, 0.1)
    router.draw()

    # ports, and the inner rails by name
    for net, (left_keys, _, left_x, _, _) in joins.items():
        label(cell, M3, net, left_x, router.y(left_keys[0]))
    for net, key in (("hi", "hi"), ("hi_b", "hi_b"), ("part", "part"), ("part_b", "part_b"),
                     ("vbp", "vbp"), ("vbn", "vbn"), ("vdd", "vdd_rail"), ("vss", "vss_rail"),
                     (vssip, "vssip_s"), (vssin, "vssin_s"), (vddip, "vddip_a"), (vddin, "vddin_a")):
        label(cell, M2, net, min(router.tracks[key][1]), router.y(key))
    return cell, router, joins


def build(name):
    sizes, nets = read_sizes(name), read_nets(name)
    return build_core(name, sizes, nets, CORES[name])[0]


def build_cml():
    """nf_cml's Gmc and Gmb cores side by side on shared track heights. Their supply, bias and
    switch tracks meet in Metal2 across the gap, and p and n in Metal4 over the gate tracks."""
    sizes, nets = read_sizes("nf_cml"), read_nets("nf_cml")
    specs = [cml_core("c"), cml_core("b")]
    plans = [heights(sizes, spec) for spec in specs]
    plan = {key: max(entry[key] for entry in plans) for key in plans[0]}
    cores = [build_core(f"nf_cml_{letter}", sizes, nets, spec, plan) for letter, spec in zip("cb", specs)]
    cell = gdstk.Cell("nf_cml")
    gap = 1.0
    boxes = [core.bounding_box() for core, _, _ in cores]
    shifts = [snap(-gap / 2 - boxes[0][1][0]), snap(gap / 2 - boxes[1][0][0])]

    # both cores flattened into the cell, each port labelled once
    named = set()
    for (core, _, _), dx in zip(cores, shifts):
        for polygon in core.polygons:
            cell.add(polygon.copy().translate(dx, 0))
        for reference in core.references:
            cell.add(gdstk.Reference(reference.cell, (reference.origin[0] + dx, reference.origin[1]),
                                     rotation=reference.rotation, x_reflection=reference.x_reflection))
        for text in core.labels:
            if text.text not in named:
                cell.add(gdstk.Label(text.text, (text.origin[0] + dx, text.origin[1]),
                                     layer=text.layer, texttype=text.texttype))
        named |= {text.text for text in core.labels}

    (_, left, left_joins), (_, right, right_joins) = cores
    for key in ("hi", "vbn", "part", "vss_rail", "vdd_rail", "hi_b", "part_b", "vbp"):
        y = left.y(key)
        if abs(right.y(key) - y) > 0.001:
            raise SystemExit(f"nf_cml: track {key} differs in height between the cores")
        rect(cell, M2, left.extent(key)[1] + shifts[0] - 0.3, y - TRACK / 2,
             right.extent(key)[0] + shifts[1] + 0.3, y + TRACK / 2)
    for net, key in (("p", "gn2L"), ("n", "gp2L")):
        y = left.y(key)
        x0, x1 = snap(left_joins[net][3] + shifts[0]), snap(right_joins[net][2] + shifts[1])
        for x in (x0, x1):
            via(cell, M4, x, y, horizontal=False)
        rect(cell, M4, x0 - 0.15, y - 0.15, x1 + 0.15, y + 0.15)
    return cell


def build_cap():
    sizes = read_sizes("nf_cap")
    cell = gdstk.Cell("nf_cap")
    router = Router(cell)
    pitch = 0.6
    bits = range(4)

    # from the bottom: vss tap, gate tracks, one NMOS row, then the vss, switch node and vdd tracks
    y_n = 3.0
    top_n = y_n + max(finger_w(sizes[f"xs{k}"]) for k in bits)
    router.declare("vss", top_n + 0.5)
    tracks = {"vss": "vss", "vdd": "vdd"}
    for k in bits:
        router.declare(f"c{k}", y_n - 1.0)
        router.declare(f"h{k}", y_n - 1.6)
        router.declare(f"x{k}_n", top_n + 0.5 + pitch)
        router.declare(f"y{k}_n", top_n + 0.5 + 2 * pitch)
        tracks |= {f"c{k}": f"c{k}", f"h{k}": f"h{k}", f"x{k}": f"x{k}_n", f"y{k}": f"y{k}_n"}
    router.declare("vdd", top_n + 0.5 + 3 * pitch)

    # one slice per bit: gate capacitor, pull-down, switch, pull-down, then the pass device,
    # whose gate goes up to vdd and whose columns go down to the gate tracks
    # A bit's x and y buses run at one height, so its slice must lie between its two MIM
    # centres. Bit 0 has the innermost MIMs, so its slice goes second from the left.
    slices = []
    for k in (1, 0, 2, 3):
        units = (units_of(sizes[f"xm{k}"], "vss", "vss", f"h{k}")
                 + units_of(sizes[f"xd{k}x"], "vss", f"x{k}", f"h{k}")
                 + units_of(sizes[f"xs{k}"], f"y{k}", f"x{k}", f"c{k}")
                 + units_of(sizes[f"xd{k}y"], "vss", f"y{k}", f"h{k}"))
        kind, w, length, fingers = sizes[f"xh{k}"]
        passing = [(Device(kind, w / fingers, length, fingers), (f"c{k}", f"h{k}"), "vdd")]
        width = row_width(units, y_n, -1, tracks) + GAP + row_width(passing, y_n, +1, tracks)
        slices.append((k, units, passing, width))
    slice_gap = 3.0
    x = -(sum(entry[-1] for entry in slices) + slice_gap * (len(slices) - 1)) / 2
    edges = []
    for k, units, passing, width in slices:
        x = snap(x)
        end = row(cell, router, x, y_n, units, -1, tracks)
        row(cell, router, snap(end + GAP), y_n, passing, +1, tracks)
        edges.append((x, x + width))
        x += width + slice_gap
    left, right = edges[0][0] - 1.5, edges[-1][1] + 1.5
    tap(cell, router, "ptap1", "vss_rail", left, right, 0.0)
    for x in [left + 0.75] + [a - slice_gap / 2 for a, _ in edges[1:]] + [right - 0.75]:
        router.strap(snap(x), ["vss_rail", "vss"])
    y_top = router.y("vdd") + 0.5

    # capacitors in one row, each bit's halves mirrored about the base capacitor, whose two
    # halves sit side by side with p's top plate on the left and n's on the right
    y_bus = [y_top + 2.5 + 1.5 * (3 - k) for k in bits]
    widths = {name: sizes[name][1] for name in sizes if sizes[name][0] == "cmim"}
    largest = max(widths.values())
    yc = snap(max(y_bus) + 1.5 + 0.6 + largest / 2)
    gap = 3.0
    half = widths["xcba"]
    centres = {"xcba": -snap((half + gap) / 2), "xcbb": snap((half + gap) / 2)}
    offset = half + gap / 2
    for k in bits:
        w = widths[f"xc{k}p"]
        centres[f"xc{k}n"] = snap(offset + gap + w / 2)
        centres[f"xc{k}p"] = -snap(offset + gap + w / 2)
        offset += gap + w
    for name, cx in centres.items():
        # MIM sides on the 10 nm grid keep every edge on the 5 nm grid once centred
        kind, w, l = sizes[name]
        w, l = round(w, 2), round(l, 2)
        mim = pcell("cmim", w=f"{w:.2f}u", l=f"{l:.2f}u")
        (x0, y0), _ = max(shapes(mim, (36, 0)), key=lambda box: box[1][0] - box[0][0])
        cell.add(gdstk.Reference(mim, (snap(cx - w / 2 - x0), snap(yc - l / 2 - y0))))

    # bottom plates down to their buses, buses to the slices
    for (k, *_), (a, b) in zip(slices, edges):
        ybus = y_bus[k]
        for side, name, strap_x in (("x", f"xc{k}p", a + 0.3), ("y", f"xc{k}n", b - 0.3)):
            cx, w = centres[name], widths[name]
            rect(cell, M5, cx - 1.0, ybus - 0.5, cx + 1.0, yc - w / 2 - 0.3)
            for dx in (-0.41, 0.0, 0.41):
                rect(cell, V4, cx + dx - 0.095, ybus - 0.095, cx + dx + 0.095, ybus + 0.095)
            rect(cell, M4, min(cx - 1.0, strap_x - 0.3), ybus - 0.5, max(cx + 1.0, strap_x + 0.3), ybus + 0.5)
            strap_x = snap(strap_x)
            router.strap(strap_x, [f"{side}{k}_n"], top=ybus)
            via(cell, M4, strap_x, ybus, horizontal=False)

    # top plates: p on the left, n on the right, each over its own half of the base
    p_left = centres["xc3p"] - widths["xc3p"] / 2 + 0.5
    n_right = centres["xc3n"] + widths["xc3n"] / 2 - 0.5
    rect(cell, TM1, p_left, yc - 1.5, -gap / 2 - 0.5, yc + 1.5)
    rect(cell, TM1, gap / 2 + 0.5, yc - 1.5, n_right, yc + 1.5)

    # Each base half's bottom plate reaches the other side through TopVia1 and a TopMetal1 bar,
    # the left half's (n) above the array and the right half's (p) below it, so the two routes
    # are images of each other under a half turn about the array's centre.
    n_edge = centres["xc0n"] - widths["xc0n"] / 2
    for sign, cx in ((+1, centres["xcba"]), (-1, centres["xcbb"])):
        edge = yc + sign * half / 2
        near, far = edge + sign * 1.7, edge + sign * 3.7
        rect(cell, M5, cx - 1.5, edge, cx + 1.5, far + sign * 0.1)
        for dx in (-0.5, 0.5):
            rect(cell, TV1, cx + dx - 0.21, (near + far) / 2 - 0.21, cx + dx + 0.21, (near + far) / 2 + 0.21)
        rect(cell, TM1, cx - sign * 1.5, near, sign * (n_edge + 2.5), far)
        rect(cell, TM1, sign * (n_edge + 0.5), yc, sign * (n_edge + 2.5), far)
    router.draw()

    # ports
    label(cell, TM1, "p", centres["xc1p"], yc)
    label(cell, TM1, "n", centres["xc1n"], yc)
    for k in bits:
        label(cell, M2, f"c{k}", min(router.tracks[f"c{k}"][1]), router.y(f"c{k}"))
    label(cell, M2, "vdd", min(router.tracks["vdd"][1]), router.y("vdd"))
    label(cell, M2, "vss", left + 0.5, router.y("vss_rail"))
    return cell


def write(cell):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(f"{OUT}/{cell.name}.gds")


if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    for name in CORES:
        write(build(name))
    write(build_cml())
    write(build_cap())
