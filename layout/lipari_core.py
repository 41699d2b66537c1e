import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
OUTPUT = ROOT / "build" / "gds" / "lipari_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "met3_label": (70, 5), "met3_pin": (70, 16), "met2_label": (69, 5),
    "lvtn": (125, 44),
}

# widest finger of each cell, in um
FINGER_MAX = {"lipari_arb_back": 0.9, "lipari_arb_dummy_back": 0.9, "lipari_ring_drive": 4.0, "lipari_arb_tree": 3.0,
              "lipari_cbuf_back": 1.68, "strip_stage": 8.3, "strip_front": 0.9,
              "strip_load": 1.0}

# device order along the nmos and pmos rows; "name:k/n" is finger k of n and "~" swaps its
# source and drain, so the input pairs sit ABBA on shared tails between dummies; "a+b" is a
# series pair, drawn from its rail side inward whatever the order of its names; devices left
# out follow in netlist order
QUADS = [
    "dummy_n", "Xn1:0/2~", "Xn2:0/2", "Xn2:1/2~", "Xn1:1/2", "dummy_n",
    "dummy_p", "Xp1:0/2~", "Xp2:0/2", "Xp2:1/2~", "Xp1:1/2", "dummy_p",
]
BACK = [
    "Xnk1", "Xnk2", "Xnt", "Xnh", "Xpc1", "Xpc2", "Xgan", "Xgbn", "Xha2+Xha1", "Xhb2+Xhb1", "Xstn",
    "Xlan", "Xlbn", "Xian", "Xibn", "Xdan", "Xdbn", "Xcd+Xcc",
    "Xpk1", "Xpk2", "Xpt", "Xph", "Xnc1", "Xnc2", "Xgap", "Xgbp", "Xstp",
    "Xlap", "Xlbp", "Xlt", "Xiap", "Xibp", "Xdap", "Xdbp", "Xca", "Xcb",
]
ORDER = {
    "lipari_arb_back": BACK,
    "lipari_arb_dummy_back": [
        "Xnk1", "Xnk2", "Xnt", "Xnh", "Xstn", "Xpc1", "Xpc2", "Xgan", "Xgbn", "Xha1", "Xhb1",
        "Xpk1", "Xpk2", "Xpt", "Xph", "Xstp", "Xnc1", "Xnc2", "Xgap", "Xgbp", "Xlt",
    ],
    # strip units: the nmos and pmos lists pair up finger by finger, so that a phase gate is one
    # column in both rows and every phase drain meets its twin in line
    "strip_front": QUADS,
    "strip_stage": [
        "Xgna+Xmna", "Xgnb+Xmnb", "Xkna+Xhna", "Xrn", "Xtn", "Xhnb", "Xknb",
        "Xgpa+Xmpa", "Xgpb+Xmpb", "Xkpa+Xhpa", "Xtp", "Xrp", "Xhpb", "Xkpb",
    ],
    "strip_load": ["Xin", "Xip"],
}

# devices of each cell that sit in the phase strip; the rest of the cell is drawn beside it
FRONT = {
    "lipari_arb_cell": ("strip_front", ["Xn1", "Xn2", "Xp1", "Xp2"]),
    "lipari_arb_dummy": ("strip_front", ["Xn1", "Xn2", "Xp1", "Xp2"]),
    "lipari_cbuf": ("strip_load", ["Xin", "Xip"]),
    "lipari_cbuf_load": ("strip_load", ["Xin", "Xip"]),
    "lipari_ring_stage": ("strip_stage", None),
}

# tracks in the lane of a back cell, from the nmos side up, at the pitch of the met3 joins to the strip
LANE = {
    "lipari_arb_back": ["xa", "xb", "tn", "ya", "yb", "tp"],
    "lipari_arb_dummy_back": ["xa", "xb", "tn", "ya", "yb", "tp"],
    "lipari_cbuf_back": ["n1"],
}

# ports that face the strip, found from the placements
PHASE_PORTS = {}

# layout rules used below, in um
PITCH = 0.40            # met1 column pitch
DIFF_SPACE = 0.27
TAP_SPACE = 0.30
TRACK_WIDTH = 0.28
TRACK_PITCH = 0.42
SERVICE_WIDTH = 0.56
SERVICE_PITCH = 1.6
BUS_WIDTH = 0.40
BUS_PITCH = 0.80
TAP_EVERY = 8
GATE_CONTACT = 0.335    # diffusion edge to gate contact centre
GATE_LEVEL = 0.65       # second level of lane gate contacts, further into the lane
CONNECTOR_PITCH = 0.80
JOIN_PITCH = 0.70


def snap(value):
    return round(value / 0.005) * 0.005


# netlist

def read_subckts(*names):
    subckts = {}
    for name in names:
        text = (SPICE / name).read_text()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                current = {"ports": words[2:], "devices": [], "instances": []}
                subckts[words[1]] = current
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                params = dict(w.lower().split("=") for w in words if "=" in w)
                nodes = [w for w in words[1:] if "=" not in w]
                if nodes[-1].startswith("sky130_fd_pr__"):
                    kind = "p" if "pfet" in nodes[-1] else "n"
                    current["devices"].append({
                        "name": words[0], "kind": kind, "d": nodes[0], "g": nodes[1], "s": nodes[2],
                        "b": nodes[3], "w": float(params["w"]), "l": float(params["l"]),
                        "lvt": nodes[-1].endswith("_lvt"),
                        "nf": int(params.get("nf", 1)), "m": int(params.get("m", 1))})
                else:
                    current["instances"].append({"name": words[0], "subckt": nodes[-1], "nets": nodes[:-1]})
    return subckts


def flatten(subckts, top):
    """Placements of every drawn cell in the top cell, with their ports mapped onto top nets."""
    placements = []
    cells = {}

    def walk(name, mapping, path):
        subckt = subckts[name]
        if subckt["devices"] and subckt["instances"]:
            inner = set()
            for instance in subckt["instances"]:
                inner.update(instance["nets"])
            outer = set(subckt["ports"]) | inner
            misc = name + ("_drive" if name == "lipari_ring" else "_tree")
            nets = sorted({n for d in subckt["devices"] for n in (d["d"], d["g"], d["s"])} & outer)
            cells[misc] = {"ports": list(dict.fromkeys(nets + ["vdd", "vss"])), "devices": subckt["devices"]}
            placements.append((misc, {net: mapping(net) for net in cells[misc]["ports"]}, path + misc))
        elif subckt["devices"]:
            cells[name] = subckt
            placements.append((name, {net: mapping(net) for net in subckt["ports"]}, path))
            return
        for instance in subckt["instances"]:
            local = dict(zip(subckts[instance["subckt"]]["ports"], instance["nets"]))
            prefix = path + instance["name"] + "/"
            walk(instance["subckt"], lambda net, local=local, prefix=prefix: mapping(local[net])
                 if net in local else prefix + net, prefix)

    walk(top, lambda net: net, "")
    return cells, placements


# drawing

class Cell:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Frame(Cell):
    """A row's own coordinates: diffusion from y = 0 outward, the lane at negative y."""

    def __init__(self, cell, base, sign, shift=0, dry=False):
        self.layout, self.cell, self.base, self.sign = cell.layout, cell.cell, base, sign
        self.shift, self.dry = shift, dry

    def y(self, value):
        return self.base + self.sign * value

    def box(self, layer, x1, y1, x2, y2):
        if not self.dry:
            low, high = sorted((self.y(y1), self.y(y2)))
            super().box(layer, x1 + self.shift, low, x2 + self.shift, high)


def contact_column(cell, x, y1, y2, single=False):
    """Licons along a source or drain of height y2 - y1, with li1 and mcons over them (or one mcon
    at the y1 end); returns the extent that met1 must cover."""
    count = max(1, int((y2 - y1 - 0.12 + 0.17) / 0.34))
    start = snap((y1 + y2) / 2 - (count - 1) * 0.34 / 2)
    for i in range(count):
        cell.square("licon", x, start + i * 0.34, 0.17)
    low, high = start - 0.085 - 0.08, start + (count - 1) * 0.34 + 0.085 + 0.08
    if high - low < 0.40:
        low, high = (low + high) / 2 - 0.20, (low + high) / 2 + 0.20
    cell.box("li", x - 0.085, low, x + 0.085, high)
    if single:
        cell.square("mcon", x, start, 0.17)
        return start - 0.145, start + 0.145
    mcons = max(1, int((high - low - 0.06 + 0.19) / 0.36))
    first = snap((low + high) / 2 - (mcons - 1) * 0.36 / 2)
    for i in range(mcons):
        cell.square("mcon", x, first + i * 0.36, 0.17)
    return first - 0.145, first + (mcons - 1) * 0.36 + 0.145


def device_width(finger):
    return 2 * gate_offset(finger["l"]) + 0.29


def gate_offset(length):
    return snap(max(PITCH, length / 2 + 0.14))


def draw_finger(cell, x, finger, gate_y, single=(False, False), contact=True):
    """One transistor finger with its left diffusion edge at x and its gate contact at gate_y;
    returns its source and drain columns and the x of its gate."""
    w, l = finger["w"], finger["l"]
    offset = gate_offset(l)
    xs, xg, xd = x + 0.145, x + 0.145 + offset, x + 0.145 + 2 * offset
    cell.box("diff", x, 0, xd + 0.145, w)
    source = contact_column(cell, xs, 0, w, single[0])
    drain = contact_column(cell, xd, 0, w, single[1])
    cell.box("poly", xg - l / 2, min(-0.13, gate_y), xg + l / 2, max(w + 0.13, gate_y))
    if not contact:
        return (xs, *source), xg, (xd, *drain)
    cell.box("poly", xg - 0.165, gate_y - 0.135, xg + 0.165, gate_y + 0.135)
    cell.square("licon", xg, gate_y, 0.17)
    cell.square("npc", xg, gate_y, 0.37)
    cell.box("li", xg - 0.085, gate_y - 0.20, xg + 0.085, gate_y + 0.20)
    return (xs, *source), xg, (xd, *drain)


def draw_tap(cell, x, height):
    cell.box("tap", x, 0, x + 0.41, height)
    return (x + 0.205, *contact_column(cell, x + 0.205, 0, height))


def fingers_of(device, count):
    """Fingers of one device, for each of its m copies."""
    w = snap(device["w"] / count)
    return [dict(device, w=w) for _ in range(count * device.get("m", 1))]


def ordered_fingers(name, spec):
    """Fingers of a cell in the order of ORDER, then the devices that it leaves out."""
    devices = {d["name"]: d for d in spec["devices"]}
    widest = FINGER_MAX.get(name, 2.0)
    fingers = []

    def count(device):
        return max(device["nf"], math.ceil(device["w"] / widest - 1e-9))

    placed = set()
    for entry in ORDER.get(name, []):
        if entry.startswith("dummy_"):
            rail = "vss" if entry[-1] == "n" else "vdd"
            fingers.append({"kind": entry[-1], "d": rail, "g": rail, "s": rail, "w": 0.42, "l": 0.15, "dummy": True})
            continue
        names = entry.rstrip("~").split(":")[0].split("+")
        if any(n not in devices for n in names):
            print(f"{name}: {entry} is not in the netlist", file=sys.stderr)
            continue
        placed.update(names)
        if ":" in entry:
            k, n = (int(v) for v in entry.rstrip("~").split(":")[1].split("/"))
            device = devices[names[0]]
            if device["w"] / n < 0.42:
                # too narrow to split: one finger takes the first place of the pattern
                if k == 0:
                    print(f"{name}: {names[0]} is too narrow for {n} fingers, drawn as one", file=sys.stderr)
                    fingers.append(dict(device, flipped=entry.endswith("~")))
            else:
                fingers.append(dict(fingers_of(device, n)[k], flipped=entry.endswith("~")))
        elif len(names) == 2 and count(devices[names[0]]) == count(devices[names[1]]):
            # series pair, fingers interleaved so that the middle node is shared diffusion
            names.sort(key=lambda n: not {devices[n]["d"], devices[n]["s"]} & {"vdd", "vss"})
            outer = fingers_of(devices[names[0]], count(devices[names[0]]))
            inner = fingers_of(devices[names[1]], count(devices[names[1]]))
            for i in range(len(outer)):
                fingers.extend((outer[i], inner[i]) if i % 2 == 0 else (inner[i], outer[i]))
        else:
            for device_name in names:
                fingers.extend(fingers_of(devices[device_name], count(devices[device_name])))
    for device in spec["devices"]:
        if device["name"] not in placed:
            fingers.extend(fingers_of(device, count(device)))
    return fingers


def lane_levels(fingers, phase):
    """Contact level of each phase gate in a row: a net whose fingers enclose those of another
    (the A of an ABBA quad) takes the second level, so that both can be strapped in li1."""
    order = [f["g"] for f in fingers if f["g"] in phase]
    levels = {}
    for net in dict.fromkeys(order):
        first, last = order.index(net), len(order) - 1 - order[::-1].index(net)
        levels[net] = 2 if any(n != net for n in order[first:last]) else 1
    spans = sorted((order.index(n), len(order) - order[::-1].index(n)) for n in levels if levels[n] == 2)
    if any(b[0] < a[1] for a, b in zip(spans, spans[1:])):
        sys.exit(f"phase gates {order} need more than two contact levels")
    return levels


def draw_row(frame, kind, fingers, levels):
    """Taps and fingers of one kind along x; returns terminals (net, x, low, high) in frame y
    and the right end of the row."""
    terminals = []
    straps = {}
    extents = []
    x = 0.5
    implant_edges = [x - 0.125]
    previous = None
    for i, finger in enumerate(fingers):
        if i % TAP_EVERY == 0:
            if i:
                x += TAP_SPACE - DIFF_SPACE
                implant_edges.append(x - TAP_SPACE / 2)
            terminals.append(("vss" if kind == "n" else "vdd", *draw_tap(frame, x, 0.42)))
            x += 0.41 + TAP_SPACE
            implant_edges.append(x - TAP_SPACE / 2)
            previous = None
        flipped = finger.get("flipped", False)
        if previous and previous["w"] == finger["w"]:
            if finger["d" if flipped else "s"] == previous["net"]:
                x = previous["column"] - 0.145
            elif not flipped and finger["d"] == previous["net"]:
                x, flipped = previous["column"] - 0.145, True
        gate = finger["g"]
        if gate in levels:
            gate_y = -GATE_CONTACT - GATE_LEVEL * (levels[gate] - 1)
        else:
            gate_y = finger["w"] + GATE_CONTACT
        left, xg, right = draw_finger(frame, x, finger, gate_y)
        if gate in levels:
            straps.setdefault(gate, []).append(xg)
        else:
            frame.square("mcon", xg, gate_y, 0.17)
            terminals.append((gate, xg, gate_y - 0.145, gate_y + 0.145))
        first, last = ("d", "s") if flipped else ("s", "d")
        terminals.append((finger[first], *left))
        terminals.append((finger[last], *right))
        extents.append((finger, x, x + device_width(finger)))
        previous = {"net": finger[last], "w": finger["w"], "column": right[0]}
        x += device_width(finger) + DIFF_SPACE
    end = x - DIFF_SPACE
    implant_edges.append(end + 0.125)

    # phase gates strapped in li1 beside the row, one stub each from the end nearest the bus
    for net, xs in straps.items():
        y = -GATE_CONTACT - GATE_LEVEL * (levels[net] - 1)
        frame.box("li", min(xs) - 0.085, y - 0.085, max(xs) + 0.085, y + 0.085)
        frame.square("mcon", min(xs), y, 0.17)
        terminals.append((net, min(xs), y - 0.145, y + 0.145))

    # implants and well
    height = max([f["w"] for f in fingers] + [0.42])
    tap_implant, device_implant = ("psdm", "nsdm") if kind == "n" else ("nsdm", "psdm")
    for i in range(len(implant_edges) - 1):
        implant = tap_implant if i % 2 == 0 else device_implant
        frame.box(implant, implant_edges[i], -0.255, implant_edges[i + 1], height + 0.125)
    draw_well_and_lvt(frame, kind, end, height, extents)
    return terminals, end, height


def draw_well_and_lvt(frame, kind, end, height, extents):
    if kind == "p":
        frame.box("nwell", 0.5 - 0.18, -0.30, end + 0.18, height + 0.30)

    # low-vt groups, with the dummies beside them: lvtn 0.18 um beyond their diffusion, pulled
    # back to halfway between gates where a standard-vt finger shares that diffusion, so that it
    # encloses each low-vt gate and keeps off each standard-vt gate by 0.18 um or more
    def gate(finger, low):
        centre = low + 0.145 + gate_offset(finger["l"])
        return centre - finger["l"] / 2, centre + finger["l"] / 2

    runs, run = [], None
    for i, (finger, _, _) in enumerate(extents):
        if finger.get("lvt"):
            run = [run[0] if run else i, i]
            continue
        if run:
            runs.append(run)
        run = None
    if run:
        runs.append(run)
    for first, last in runs:
        left, right = extents[first][1] - 0.18, extents[last][2] + 0.18
        if first > 0:
            outside, inside = gate(*extents[first - 1][:2])[1], gate(*extents[first][:2])[0]
            if left - outside < 0.18:
                left = snap((outside + inside) / 2)
        if last + 1 < len(extents):
            inside, outside = gate(*extents[last][:2])[1], gate(*extents[last + 1][:2])[0]
            if outside - right < 0.18:
                right = snap((inside + outside) / 2)
        frame.box("lvtn", left, -0.18, right, height + 0.18)


def assign_tracks(spans):
    """Slots of a channel; nets whose spans do not overlap share one."""
    slots, assigned = [], {}
    for net in sorted(spans, key=lambda n: spans[n][0]):
        left, right = spans[net]
        free = [i for i, used in enumerate(slots) if all(right + 0.3 < a or left > b + 0.3 for a, b in used)]
        if not free:
            slots.append([])
            free = [len(slots) - 1]
        slots[free[0]].append((left, right))
        assigned[net] = free[0]
    return assigned


def build_cell(layout, name, spec):
    """An nmos row and a pmos row facing each other across a lane that carries the phase nets
    alone; every other net takes a channel of met2 tracks on the outer side of its row."""
    cell = Cell(layout, name)
    phase = set(PHASE_PORTS.get(name, []))
    fingers = ordered_fingers(name, spec)
    rows = {kind: [f for f in fingers if f["kind"] == kind] for kind in "np"}
    for row in rows.values():
        for i, finger in enumerate(row):
            if finger.get("dummy"):
                beside = row[max(i - 1, 0):i] + row[i + 1:i + 2]
                finger["lvt"] = any(f.get("lvt") and not f.get("dummy") for f in beside)

    # lane: room for both rows' gate contacts and the phase tracks
    levels = {kind: lane_levels(rows[kind], phase) for kind in rows}
    reach = {kind: GATE_CONTACT + 0.2 + GATE_LEVEL * (max(levels[kind].values(), default=1) - 1) for kind in rows}
    lane_order = LANE.get(name, sorted(phase))
    lane_span = (len(lane_order) - 1) * JOIN_PITCH + TRACK_WIDTH if lane_order else 0
    lane = snap(max(0.7, reach["n"] + reach["p"] + 0.3, lane_span + 0.6))
    lane_first = (lane - lane_span) / 2 + TRACK_WIDTH / 2
    lane_y = {net: snap(lane_first + i * JOIN_PITCH) for i, net in enumerate(lane_order) if net}

    # the pmos row slides along x until none of its lane stubs comes near an nmos stub, unless
    # the two are on one net and in line
    stubs = {}
    for kind, frame in (("n", Frame(cell, 0, -1, dry=True)), ("p", Frame(cell, lane, 1, dry=True))):
        found = draw_row(frame, kind, rows[kind], levels[kind])[0] if rows[kind] else []
        stubs[kind] = [(net, x, min(frame.y(low), frame.y(high), lane_y[net] - 0.16),
                        max(frame.y(low), frame.y(high), lane_y[net] + 0.16))
                       for net, x, low, high in found if net in phase]

    def clashes(shift):
        return sum(1 for net, x, low, high in stubs["n"] for other, xp, low_p, high_p in stubs["p"]
                   if (net != other or abs(x - xp - shift) > 0.001) and abs(x - xp - shift) < 0.41
                   and high + 0.14 > low_p and high_p + 0.14 > low)

    shift = next((snap(0.05 * i) for i in range(200) if not clashes(0.05 * i)), None)
    if shift is None:
        sys.exit(f"{name}: lane stubs of the two rows cannot be kept apart")
    frames = {"n": Frame(cell, 0, -1), "p": Frame(cell, lane, 1, shift)}

    terminals, ends, heights = [], [], {}
    for kind in "np":
        if not rows[kind]:
            continue
        found, end, heights[kind] = draw_row(frames[kind], kind, rows[kind], levels[kind])
        ends.append(end + frames[kind].shift)
        for net, x, low, high in found:
            low, high = sorted((frames[kind].y(low), frames[kind].y(high)))
            terminals.append((net, kind if net not in phase else "lane", x + frames[kind].shift, low, high))
    width = max(ends) + 0.5

    # phase tracks, from the west edge to their last terminal
    track_y = {}
    lane_end = 0
    for net, y in lane_y.items():
        xs = [t[2] for t in terminals if t[0] == net]
        if not xs:
            continue
        track_y[("lane", net)] = y
        lane_end = max(lane_end, max(xs) + 0.16)
        cell.box("met2", 0, y - TRACK_WIDTH / 2, max(xs) + 0.16, y + TRACK_WIDTH / 2)

    # nets on both outer channels meet on a met3 connector beyond the phase tracks
    columns = {kind: {} for kind in "np"}
    for net, side, x, _, _ in terminals:
        if side != "lane":
            columns[side].setdefault(net, []).append(x)
    connectors = {}
    candidates = [snap(lane_end + 0.6 + i * CONNECTOR_PITCH) for i in range(int(width / CONNECTOR_PITCH) + 40)]
    for net in [n for n in columns["n"] if n in columns["p"]]:
        xs = columns["n"][net] + columns["p"][net]
        centre = sum(xs) / len(xs)
        x = min((c for c in candidates if c not in connectors.values()), key=lambda c: abs(c - centre))
        connectors[net] = x
    width = max([width] + [x + 0.5 for x in connectors.values()])

    # outer channels; a port leaves on the east edge from the first channel that has it
    ports = {}
    for kind in "np":
        if not columns[kind]:
            continue
        spans = {}
        for net, xs in columns[kind].items():
            left, right = min(xs) - 0.16, max(xs) + 0.16
            if net in connectors:
                left, right = min(left, connectors[net] - 0.25), max(right, connectors[net] + 0.25)
            if net in spec["ports"] and (kind == "n" or net not in columns["n"]):
                right = width
                ports[net] = kind
            spans[net] = (left, right)
        assigned = assign_tracks(spans)
        frame = frames[kind]
        channel = heights[kind] + 0.3
        for net, slot in assigned.items():
            y = channel + TRACK_WIDTH / 2 + slot * TRACK_PITCH
            track_y[(kind, net)] = frame.y(y)
            low, high = sorted((frame.y(y - TRACK_WIDTH / 2), frame.y(y + TRACK_WIDTH / 2)))
            cell.box("met2", spans[net][0], low, spans[net][1], high)

    # stubs from every terminal to its track
    for net, side, x, low, high in terminals:
        y = track_y[(side, net)]
        cell.box("met1", x - 0.13, min(low, y - 0.16), x + 0.13, max(high, y + 0.16))
        cell.square("via1", x, y, 0.15)
    for net, x in connectors.items():
        low, high = sorted((track_y[("n", net)], track_y[("p", net)]))
        cell.box("met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        cell.square("via2", x, low, 0.20)
        cell.square("via2", x, high, 0.20)

    # origin at the bottom of the drawing
    box = cell.cell.dbbox()
    lift = snap(0.2 - box.bottom)
    cell.cell.transform(db.DTrans(db.DVector(0, lift)))
    port_y = {net: (track_y[(kind, net)] + lift, "east") for net, kind in ports.items()}
    port_y.update({net: (track_y[("lane", net)] + lift, "west") for net in phase if ("lane", net) in track_y})
    return cell.cell, width, box.top + lift + 0.2, port_y


# phase strip

LANE_PITCH = 0.70
STRIP_GAP = 1.0         # between the two strips, nmos channels facing
JOIN_GAP = 1.5          # strip edge to its back cells
END_PITCH = 1.5         # turns and exits beyond the ends of the strips
OTHER_SIDE = {"lipari_arb_tree": "west", "lipari_ring_drive": "east"}


def is_phase(net):
    return re.fullmatch(r"p\d+", net) is not None


def strip_unit(kind, spec, nets, path):
    """Fingers of one unit of the strip on core nets, as nmos and pmos lists of one length."""
    def net(name):
        return name if name in ("vdd", "vss") else nets.get(name, path + name)

    rows = {}
    for side in "np":
        row = [dict(f, d=net(f["d"]), g=net(f["g"]), s=net(f["s"])) for f in ordered_fingers(kind, spec)
               if f["kind"] == side]
        levels = lane_levels(row, {f["g"] for f in row if is_phase(f["g"])})
        for i, finger in enumerate(row):
            if finger.get("dummy"):
                beside = row[max(i - 1, 0):i] + row[i + 1:i + 2]
                finger["lvt"] = any(f.get("lvt") and not f.get("dummy") for f in beside)
            if finger["g"] in levels:
                finger["strap"] = (path, levels[finger["g"]])
        rows[side] = row
    length = max(len(row) for row in rows.values())
    return {side: row + [None] * (length - len(row)) for side, row in rows.items()}


def plan_columns(rows):
    """Left edge of every finger and tap, common to both rows; a finger shares the diffusion of the
    one before it only where every row that has both fingers can share."""
    count = len(rows["n"])
    plan, flips = [], {side: [False] * count for side in rows}
    previous = {side: None for side in rows}
    x, last_x = 0.5, None
    for i in range(count):
        if i % TAP_EVERY == 0:
            if i:
                x += TAP_SPACE - DIFF_SPACE
            plan.append(("tap", x))
            x += 0.41 + TAP_SPACE
            previous = {side: None for side in rows}
        offsets = {gate_offset(row[i]["l"]) for row in rows.values() if row[i]}
        if len(offsets) > 1:
            sys.exit(f"column {i} of the strip mixes gate pitches")
        choices = {}
        for side, row in rows.items():
            finger, before = row[i], previous[side]
            if finger is None or before is None:
                continue
            flipped = finger.get("flipped", False)
            choices[side] = None
            if before["w"] == finger["w"]:
                if finger["d" if flipped else "s"] == before["net"]:
                    choices[side] = flipped
                elif not flipped and finger["d"] == before["net"]:
                    choices[side] = True
        shared = bool(choices) and all(c is not None for c in choices.values())
        if shared:
            x = last_x + 2 * offsets.pop()
        for side, row in rows.items():
            finger = row[i]
            if finger is None:
                previous[side] = None
                continue
            flipped = choices[side] if shared and side in choices else finger.get("flipped", False)
            before = previous[side]
            if not shared and before and "/Xs" in before["net"] and before["net"] in (finger["s"], finger["d"]):
                # an unshared stack turns its inner node towards the finger before it
                flipped = finger["d"] == before["net"]
            flips[side][i] = flipped
            previous[side] = {"net": finger["s" if flipped else "d"], "w": finger["w"]}
        plan.append(("finger", i, x))
        last_x = x
        x += 2 * max(offsets or {PITCH}) + 0.29 + DIFF_SPACE
    return plan, flips, x - DIFF_SPACE


def draw_strip_row(frame, kind, row, plan, flips, end, crossing, lane):
    """One row of the strip; returns terminals (net, x, low, high) in frame y and the row height.
    crossing holds the columns whose nmos and pmos gates are one poly line across the lane,
    contacted on the nmos side only."""
    terminals, extents, taps, straps = [], [], [], {}

    # neighbouring outer gates on one net share a li1 strap and one stub, which keeps the ring
    # lines' stubs few
    outer = None
    for entry in plan:
        if entry[0] == "tap":
            taps.append(entry[1])
            terminals.append(("vss" if kind == "n" else "vdd", *draw_tap(frame, entry[1], 0.42)))
            continue
        _, i, x = entry
        finger = row[i]
        if finger is None:
            continue
        first, last = ("d", "s") if flips[i] else ("s", "d")
        single = (is_phase(finger[first]), is_phase(finger[last]))
        if i in crossing and kind == "p":
            left, xg, right = draw_finger(frame, x, finger, -0.13, single, contact=False)
        elif "strap" in finger:
            gate_y = -GATE_CONTACT - GATE_LEVEL * (finger["strap"][1] - 1)
            left, xg, right = draw_finger(frame, x, finger, gate_y, single)
            straps.setdefault((finger["strap"], finger["g"]), []).append(xg)
            if i in crossing:
                frame.box("poly", xg - finger["l"] / 2, -lane, xg + finger["l"] / 2, gate_y)
        else:
            gate_y = finger["w"] + GATE_CONTACT
            left, xg, right = draw_finger(frame, x, finger, gate_y, single)
            if outer and outer[:2] == (finger["g"], gate_y) and xg - outer[2] < 3.3:
                frame.box("li", outer[2], gate_y - 0.085, xg, gate_y + 0.085)
            else:
                frame.square("mcon", xg, gate_y, 0.17)
                terminals.append((finger["g"], xg, gate_y - 0.145, gate_y + 0.145))
            outer = (finger["g"], gate_y, xg)
        terminals.append((finger[first], *left))
        terminals.append((finger[last], *right))
        extents.append((finger, x, x + device_width(finger)))

    # phase gates of one unit strapped in li1 beside the row, one stub each
    for ((_, level), net), xs in straps.items():
        y = -GATE_CONTACT - GATE_LEVEL * (level - 1)
        frame.box("li", min(xs) - 0.085, y - 0.085, max(xs) + 0.085, y + 0.085)
        frame.square("mcon", min(xs), y, 0.17)
        terminals.append((net, min(xs), y - 0.145, y + 0.145))

    # implants and well
    height = max([f["w"] for f in row if f] + [0.42])
    tap_implant, device_implant = ("psdm", "nsdm") if kind == "n" else ("nsdm", "psdm")
    for k, tx in enumerate(taps):
        frame.box(tap_implant, tx - (0.125 if k == 0 else TAP_SPACE / 2), -0.255, tx + 0.41 + TAP_SPACE / 2, height + 0.125)
        stop = taps[k + 1] - TAP_SPACE / 2 if k + 1 < len(taps) else end + 0.125
        frame.box(device_implant, tx + 0.41 + TAP_SPACE / 2, -0.255, stop, height + 0.125)
    draw_well_and_lvt(frame, kind, end, height, extents)
    return terminals, height


def build_strip(layout, name, rows, joins, turns, exits):
    """A double row with the phase lane between: phase gates and phase sources and drains meet their
    tracks in the lane, every other net runs on met2 tracks outside the rows. joins are the nets
    taken up to the pmos edge on met3 (net, x), turns the phase tracks carried on to an x beyond
    the ends, exits the nets carried on to an x and up to met4."""
    cell = Cell(layout, name)
    plan, flips, end = plan_columns(rows)
    crossing = {i for i, (n, p) in enumerate(zip(rows["n"], rows["p"]))
                if n and p and n["g"] == p["g"] and is_phase(n["g"]) and "strap" in n}

    # lane: one track a phase, sharing a slot where the spans leave room
    found = {side: draw_strip_row(Frame(cell, 0, 1, dry=True), side, rows[side], plan, flips[side], end,
                                  crossing, 0)[0]
             for side in rows}
    lane_xs = {}
    for side in rows:
        for net, x, _, _ in found[side]:
            if is_phase(net):
                lane_xs.setdefault(net, []).append(x)
    for net, x in turns.items():
        lane_xs[net].append(x)
    # a phase's complement runs two tracks away, because neighbours that swing the opposite way
    # couple twice over
    spans = {net: (min(xs) - 0.3, max(xs) + 0.3) for net, xs in lane_xs.items()}
    slots = {net: int(net[1:]) % 2 + 2 * (int(net[1:]) // 8) for net in spans}
    if any(a < b and slots[a] == slots[b] and spans[a][0] < spans[b][1] + 0.3 and spans[b][0] < spans[a][1] + 0.3
           for a in spans for b in spans):
        slots = assign_tracks(spans)
    count = max(slots.values()) + 1
    lane = snap(max(2 * (GATE_CONTACT + GATE_LEVEL) + 0.65, (count - 1) * LANE_PITCH + 0.5))
    first = (lane - (count - 1) * LANE_PITCH) / 2
    lane_y = {net: snap(first + slot * LANE_PITCH) for net, slot in slots.items()}

    # rows
    frames = {"n": Frame(cell, 0, -1), "p": Frame(cell, lane, 1)}
    terminals, heights = [], {}
    for side in "np":
        found, heights[side] = draw_strip_row(frames[side], side, rows[side], plan, flips[side], end,
                                              crossing, lane)
        for net, x, low, high in found:
            low, high = sorted((frames[side].y(low), frames[side].y(high)))
            terminals.append((net, "lane" if is_phase(net) else side, x, low, high))

    # a lane terminal must not share a column with another phase in the other row
    for net, side, x, low, high in terminals:
        for other, side_o, xo, low_o, high_o in terminals:
            if side == side_o == "lane" and net != other and abs(x - xo) < 0.395:
                a = (min(low, lane_y[net]), max(high, lane_y[net]))
                b = (min(low_o, lane_y[other]), max(high_o, lane_y[other]))
                if a[1] + 0.3 > b[0] and b[1] + 0.3 > a[0]:
                    sys.exit(f"{name}: lane stubs of {net} and {other} meet at x = {x:.2f}")

    for net, y in lane_y.items():
        xs = lane_xs[net]
        cell.box("met2", min(xs) - 0.25, y - TRACK_WIDTH / 2, max(xs) + 0.25, y + TRACK_WIDTH / 2)
        cell.cell.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.DText(net, db.DTrans(min(xs), y)))
    for net, x in turns.items():
        cell.square("via2", x, lane_y[net], 0.20)
        cell.box("met3", x - 0.3, lane_y[net] - 0.3, x + 0.3, lane_y[net] + 0.3)

    # inner nodes of a stage take a met1 bar across their own columns near the outer end of the
    # shortest one, clear of the phase drains that meet met1 at the lane end; a track in the
    # outer channel would add its wire to every cycle
    local = {}
    for net, side, x, low, high in terminals:
        if side != "lane" and "/Xs" in net:
            local.setdefault(net, []).append((side, x, low, high))
    for net, found in local.items():
        xs = sorted({x for _, x, _, _ in found})
        sides = {side for side, _, _, _ in found}
        low, high = max(f[2] for f in found), min(f[3] for f in found)
        y = snap(high - 0.13 if sides == {"p"} else low + 0.13)
        between = [term for term in terminals if term[0] != net and xs[0] < term[2] < xs[-1]
                   and term[3] < y + 0.4 and term[4] > y - 0.4]
        if len(sides) > 1 or xs[-1] - xs[0] > 6.0 or high - low < 0.3 or between:
            continue
        for x in xs:
            extent = [f for f in found if f[1] == x]
            cell.box("met1", x - 0.13, min(f[2] for f in extent), x + 0.13, max(f[3] for f in extent))
        cell.box("met1", xs[0] - 0.13, y - 0.13, xs[-1] + 0.13, y + 0.13)
        terminals = [term for term in terminals if term[0] != net]

    # outer channels; nets on both meet on a met3 connector, or on their met3 join
    columns = {side: {} for side in "np"}
    for net, side, x, _, _ in terminals:
        if side != "lane":
            columns[side].setdefault(net, []).append(x)
    joined = dict(joins)
    reserved = [x for _, x in joins]
    connectors = {}
    for net in [n for n in columns["n"] if n in columns["p"] and n not in joined]:
        xs = columns["n"][net] + columns["p"][net]
        centre = sum(xs) / len(xs)
        candidates = [snap(1.0 + k * 0.8) for k in range(int(end / 0.8))]
        free = [c for c in candidates if all(abs(c - r) > 0.75 for r in reserved)]
        x = min(free, key=lambda c: abs(c - centre))
        connectors[net] = x
        reserved.append(x)
    track_y = {}
    for side in "np":
        spans = {}
        for net, xs in columns[side].items():
            xs = xs + [v for n, v in list(connectors.items()) + list(joined.items()) + list(exits.items()) if n == net]
            spans[net] = (min(xs) - 0.25, max(xs) + 0.25)
        # ring lines run outside the local tracks, wide and well apart, because they span
        # both strips and their load and RC spread set the freeze timing
        service = sorted(n for n in spans if n in exits and n not in ("vdd", "vss"))
        slots = assign_tracks({n: s for n, s in spans.items() if n not in service})
        outer = heights[side] + 0.3 + (max(slots.values()) + 1) * TRACK_PITCH + SERVICE_PITCH / 2
        places = {net: (heights[side] + 0.3 + TRACK_WIDTH / 2 + slot * TRACK_PITCH, TRACK_WIDTH)
                  for net, slot in slots.items()}
        places.update({net: (outer + i * SERVICE_PITCH, SERVICE_WIDTH) for i, net in enumerate(service)})
        for net, (y, width) in places.items():
            track_y[(side, net)] = frames[side].y(y)
            low, high = sorted((frames[side].y(y - width / 2), frames[side].y(y + width / 2)))
            cell.box("met2", spans[net][0], low, spans[net][1], high)

    # stubs from every terminal to its track
    for net, side, x, low, high in terminals:
        y = lane_y[net] if side == "lane" else track_y[(side, net)]
        cell.box("met1", x - 0.13, min(low, y - 0.16), x + 0.13, max(high, y + 0.16))
        cell.square("via1", x, y, 0.15)

    # connectors, joins and exits
    top = max(y for (side, _), y in track_y.items() if side == "p") + 0.5
    bottom = min(y for (side, _), y in track_y.items() if side == "n") - 0.5
    for net, x in list(connectors.items()) + list(joins):
        ys = [track_y[(side, net)] for side in "np" if (side, net) in track_y]
        high = top if net in joined else max(ys) + 0.2
        cell.box("met3", x - 0.2, min(ys) - 0.2, x + 0.2, high)
        for y in ys:
            cell.square("via2", x, y, 0.20)
    exit_y = {}
    for net, x in exits.items():
        side = "n" if ("n", net) in track_y else "p"
        exit_y[net] = track_y[(side, net)]
        via_stack(cell, x, exit_y[net], 2, 4)
        cell.box("met4", x - 0.25, exit_y[net] - 0.25, x + 0.25, exit_y[net] + 0.25)
    return cell.cell, {"end": end, "lane": lane_y, "exits": exit_y, "top": top, "bottom": bottom}


# top cell

def via_stack(top, x, y, low, high):
    """Vias from met(low) to met(high), with landing pads."""
    for level in range(low, high):
        top.square("via%d" % level, x, y, 0.15 if level == 1 else 0.20)
        if level + 1 < high:
            top.box("met%d" % (level + 1), x - 0.30, y - 0.25, x + 0.30, y + 0.25)


def strip_groups(placements):
    """Units of each strip in order along it: each stage follows the quads of the two arbiters that
    take one of its inputs, and precedes the quads of the arbiter on both its outputs and the
    buffer inputs or loads on them."""
    by_phases = {}
    for placement in placements:
        name, nets, _ = placement
        if name in FRONT and name != "lipari_ring_stage":
            by_phases[frozenset(nets[port] for port in PHASE_PORTS[name])] = placement
    stages = {frozenset((p[1]["inp"], p[1]["inn"])): p for p in placements if p[0] == "lipari_ring_stage"}
    stage = next(p for p in stages.values() if p[2] == "Xring/Xs0/")
    order = []
    for _ in range(len(stages)):
        order.append(stage)
        stage = stages[frozenset((stage[1]["outp"], stage[1]["outn"]))]
    groups = []
    for stage in order:
        inp, inn, outp, outn = (stage[1][port] for port in ("inp", "inn", "outp", "outn"))
        cells = [by_phases.pop(frozenset(pair)) for pair in ((inp, outn), (outp, inn), (outp, outn), (outp,), (outn,))]
        groups.append(cells[:2] + [stage] + cells[2:])
    if by_phases:
        sys.exit(f"cells left out of the strip: {sorted(p[2] for p in by_phases.values())}")
    half = len(groups) // 2
    return [sum(groups[:half], []), sum(groups[half:], [])]


def build_top(layout, top, built, cells, placements, ports):
    strips = strip_groups(placements)
    back_of = {name: name.replace("_cell", "") + "_back" for name in FRONT}

    # rows of each strip, and the x of each unit along it
    rows, centres, ends = [], [], []
    for units in strips:
        row = {"n": [], "p": []}
        spans = []
        for name, nets, path in units:
            kind, names = FRONT[name]
            spec = {"devices": [d for d in cells[name]["devices"] if names is None or d["name"] in names]}
            unit = strip_unit(kind, spec, nets, path)
            spans.append((len(row["n"]), len(row["n"]) + len(unit["n"])))
            for side in "np":
                row[side] += unit[side]
        plan, _, end = plan_columns(row)
        xs = {entry[1]: entry[2] for entry in plan if entry[0] == "finger"}
        centres.append([(xs[a] + xs[b - 1] + device_width(row["n"][a] or row["p"][a])) / 2 for a, b in spans])
        rows.append(row)
        ends.append(end)

    # strip a runs up from s0 to s3 and strip b down from s4 to s7; y along the core is x along
    # strip a and ends[1] - x along strip b
    def along(k, y):
        return y if k == 0 else ends[1] - y

    # back cells abut beside their quads, west of strip a and east of strip b; a stack longer
    # than its strip is centred on it
    entries, joins = [], [[], []]
    heights = {}
    for k, side in enumerate(("west", "east")):
        wanted = sorted((along(k, centre), placement) for centre, placement in zip(centres[k], strips[k])
                        if back_of.get(placement[0]) in built)
        length = sum(built[back_of[p[0]]][2] for _, p in wanted)
        y = (max(ends) - length) / 2 if length > max(ends) else -math.inf
        for centre, (name, nets, path) in wanted:
            back = back_of[name]
            cell, width, height, cell_ports = built[back]
            y = max(snap(centre - height / 2), y)
            mapping = {port: nets.get(port, path + port) for port in cells[back]["ports"]}
            entries.append((side, y, (back, mapping, path)))
            for port, (port_y, face) in cell_ports.items():
                if face == "west":
                    joins[k].append((mapping[port], along(k, y + port_y)))
            y += height
        heights[side] = y + 1.0
    for placement in placements:
        if placement[0] in OTHER_SIDE:
            side = OTHER_SIDE[placement[0]]
            entries.append((side, heights[side], placement))
            heights[side] += built[placement[0]][2] + 0.5

    # phases that pass from one strip to the other cross at the end where they meet; these turns
    # and the exits keep clear of every join
    taken = [(along(k, x), 0.8) for k in range(2) for _, x in joins[k]]

    def free(start, step):
        y = snap(start)
        while any(abs(y - other) < space for other, space in taken):
            y = snap(y + step * 0.05)
        taken.append((y, END_PITCH))
        return y

    turns, turn_y = [{}, {}], {}
    lane_nets = [{f["g"] for side in "np" for f in row[side] if f and is_phase(f["g"])} for row in rows]
    for net in sorted(lane_nets[0] & lane_nets[1], key=lambda n: int(n[1:])):
        index = [f and f["g"] for f in rows[0]["n"]].index(net)
        turn_y[net] = free(max(ends) + 0.8, 1) if index > len(rows[0]["n"]) / 2 else free(-0.8, -1)
        for k in range(2):
            turns[k][net] = along(k, turn_y[net])

    # nets that leave a strip for the drivers, the tree or the service buses
    outside = {nets[port] for side, _, (name, nets, _) in entries for port, (_, face) in built[name][3].items()
               if face == "east"}
    exits, exit_y = [{}, {}], {}
    for k, row in enumerate(rows):
        strip_nets = {f[t] for side in "np" for f in row[side] if f for t in "dgs"}
        for net in sorted(strip_nets & outside):
            exit_y[(k, net)] = free(max(turn_y.values()) + 1.2, 1)
            exits[k][net] = along(k, exit_y[(k, net)])

    strip_cells = [build_strip(layout, f"lipari_strip_{'ab'[k]}", rows[k], joins[k], turns[k], exits[k])
                   for k in range(2)]
    (cell_a, info_a), (cell_b, info_b) = strip_cells
    x_a = info_a["bottom"] - STRIP_GAP / 2
    x_b = STRIP_GAP / 2 - info_b["bottom"]
    top.cell.insert(db.DCellInstArray(cell_a.cell_index(), db.DCplxTrans(1, 90, False, x_a, 0)))
    top.cell.insert(db.DCellInstArray(cell_b.cell_index(), db.DCplxTrans(1, 270, False, x_b, ends[1])))

    def strip_x(k, y):
        return x_a - y if k == 0 else x_b + y

    # joins to the back cells, turns between the strips
    edge = {"west": strip_x(0, info_a["top"]) - JOIN_GAP, "east": strip_x(1, info_b["top"]) + JOIN_GAP}
    for k, side in enumerate(("west", "east")):
        info = strip_cells[k][1]
        sign = -1 if k == 0 else 1
        for net, x in joins[k]:
            y = along(k, x)
            start, stop = strip_x(k, info["top"]) - sign * 0.2, edge[side] + sign * 0.45
            top.box("met3", min(start, stop), y - 0.2, max(start, stop), y + 0.2)
            top.square("via2", edge[side] + sign * 0.25, y, 0.20)
    for net, y in turn_y.items():
        xs = (strip_x(0, info_a["lane"][net]), strip_x(1, info_b["lane"][net]))
        top.box("met3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)

    # service nets of each side; a net with one connection in the core needs no line
    uses = {}
    for _, _, (name, nets, _) in entries:
        for port, (_, face) in built[name][3].items():
            if face == "east":
                uses[nets[port]] = uses.get(nets[port], 0) + 1
    for k, net in exit_y:
        uses[net] = uses.get(net, 0) + 1
    service = {}
    for side in ("west", "east"):
        found = []
        for _, _, (name, nets, _) in [e for e in entries if e[0] == side]:
            for port, (_, face) in built[name][3].items():
                net = nets[port]
                if face == "east" and net not in found and (uses.get(net, 0) > 1 or net in ports):
                    found.append(net)
        # lines with many taps lie nearest the cells, so that their many stubs cross no other line
        taps = {net: sum(1 for s, _, (name, nets, _) in entries if s == side
                         for port, (_, face) in built[name][3].items() if face == "east" and nets[port] == net)
                for net in found}
        service[side] = sorted(found, key=lambda n: (-min(taps[n], 3), n not in ports,
                                                     ports.index(n) if n in ports else 0, n))

    widest = {side: max(built[p[0]][1] for s, _, p in entries if s == side) for side in edge}
    service_x = {}
    for i, net in enumerate(service["west"]):
        service_x[("west", net)] = edge["west"] - widest["west"] - 1.5 - i * BUS_PITCH
    for i, net in enumerate(service["east"]):
        service_x[("east", net)] = edge["east"] + widest["east"] + 1.5 + i * BUS_PITCH

    # cells
    connections = {}
    for side, y, (name, nets, _) in entries:
        cell, width, height, cell_ports = built[name]
        if side == "west":
            top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 180, True, edge[side], y)))
            outer = edge[side] - width
        else:
            top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, edge[side], y)))
            outer = edge[side] + width
        for port, (track_y, face) in cell_ports.items():
            if face == "east":
                connections.setdefault(nets[port], []).append((side, y + track_y, outer))

    # exits of the strips reach their service line on met4
    for (k, net), y in exit_y.items():
        side = "west" if ("west", net) in service_x else "east"
        lx = service_x[(side, net)]
        x = strip_x(k, strip_cells[k][1]["exits"][net])
        top.box("met4", min(x, lx) - 0.25, y - 0.2, max(x, lx) + 0.25, y + 0.2)
        top.square("via3", lx, y, 0.20)
        connections.setdefault(net, []).append((side, y, None))

    # straps above the core join nets that both service buses carry
    top_y = max(list(heights.values()) + list(exit_y.values())) + 1.0
    straps = [net for net in service["west"] if net in service["east"]]
    strap_y = {net: top_y + 0.5 + i * 0.8 for i, net in enumerate(straps)}
    labelled = {net: next(side for side in service if net in service[side]) for net in ports}

    # service lines, and the service tracks of each cell out to their line
    line_end = {}
    for (side, net), lx in service_x.items():
        ys = [item[1] for item in connections[net] if item[0] == side]
        high = strap_y[net] + 0.3 if net in strap_y else max(ys) + 0.5
        if labelled.get(net) == side:
            high = max(high, min(ys) + 0.5)
            line_end[net] = high
        top.box("met3", lx - BUS_WIDTH / 2, min(ys) - 0.5, lx + BUS_WIDTH / 2, high)
        for side_c, y, outer in connections[net]:
            if side_c == side and outer is not None:
                top.square("via2", lx, y, 0.20)
                far = lx - 0.3 if side == "west" else lx + 0.3
                top.box("met2", min(outer, far), y - TRACK_WIDTH / 2, max(outer, far), y + TRACK_WIDTH / 2)
    for net, y in strap_y.items():
        xs = [lx for (side, n), lx in service_x.items() if n == net]
        top.box("met4", min(xs) - 0.25, y - 0.20, max(xs) + 0.25, y + 0.20)
        for lx in xs:
            top.square("via3", lx, y, 0.20)

    # port labels at the upper end of each line, which keeps the output lines as short as their taps
    label_layer = layout.layer(*LAYERS["met3_label"])
    for net in ports:
        lx, high = service_x[(labelled[net], net)], line_end[net]
        top.box("met3_pin", lx - BUS_WIDTH / 2, high - 0.8, lx + BUS_WIDTH / 2, high)
        top.cell.shapes(label_layer).insert(db.DText(net, db.DTrans(lx, high - 0.4)))


def build_core():
    subckts = read_subckts("lipari_ring.spice", "lipari_arb.spice", "lipari_cbuf.spice", "lipari_core.spice")
    cells, placements = flatten(subckts, "lipari_core")
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "lipari_core")
    for name, nets, _ in placements:
        phase = [port for port, net in nets.items() if is_phase(net)]
        if phase:
            PHASE_PORTS[name] = phase

    # the part of each cell that is not in the strip, with the nets that it shares with the strip
    # in its lane
    for name, (_, names) in FRONT.items():
        spec = cells.get(name)
        if names is None or spec is None or all(d["name"] in names for d in spec["devices"]):
            continue
        front = {n for d in spec["devices"] if d["name"] in names for n in (d["d"], d["g"], d["s"])}
        devices = [d for d in spec["devices"] if d["name"] not in names]
        inner = {n for d in devices for n in (d["d"], d["g"], d["s"])}
        shared = sorted((inner & front) - set(spec["ports"]))
        back = name.replace("_cell", "") + "_back"
        cells[back] = {"ports": [p for p in spec["ports"] if p in inner | {"vdd", "vss"}] + shared, "devices": devices}
        PHASE_PORTS[back] = shared
    built = {name: build_cell(layout, name, cells[name]) for name in cells if name not in FRONT}
    return layout, top, built, cells, placements, subckts


def lvtn_gate_space(layout, cell, space=0.18):
    """Places where lvtn comes nearer than space to a gate (poly on diffusion) outside it, the
    kit's rule lvtn.3a (SKY130 periphery rules), which the sign-off DRC deck leaves out; returns
    the centres of the offending edge pairs in um."""
    def region(name):
        return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    gates = region("diff") & region("poly")
    if gates.is_empty():
        raise ValueError(f"{cell.name} has no gate to check")
    pairs = region("lvtn").separation_check(gates, round(space / layout.dbu))
    return [(round(p.bbox().center().x * layout.dbu, 3), round(p.bbox().center().y * layout.dbu, 3))
            for p in pairs.each()]


def main():
    layout, top, built, cells, placements, subckts = build_core()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    if len(sys.argv) < 2:
        build_top(layout, top, built, cells, placements, subckts["lipari_core"]["ports"])
        near = lvtn_gate_space(layout, top.cell)
        if near:
            sys.exit(f"lvtn.3a: lvtn within 0.18 um of a standard-vt gate at {len(near)} places: {near[:4]}")
        layout.write(str(OUTPUT))
        return

    # one cell alone, with its ports labelled on met2, for checks of that cell
    name = sys.argv[1]
    cell, width, _, ports = built[name]
    for other in list(layout.each_cell()):
        if other.cell_index() != cell.cell_index():
            other.delete()
    for net, (y, side) in ports.items():
        x = 0.2 if side == "west" else width - 0.2
        cell.shapes(layout.layer(*LAYERS["met2_label"])).insert(db.DText(net, db.DTrans(x, y)))
    layout.write(str(OUTPUT.with_name(name + ".gds")))


if __name__ == "__main__":
    main()
