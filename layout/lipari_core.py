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
FINGER_MAX = {"lipari_arb_cell": 0.9, "lipari_arb_dummy": 0.9, "lipari_ring_stage": 2.3, "lipari_ring_drive": 4.0,
              "lipari_arb_tree": 3.0, "lipari_cbuf": 1.68, "lipari_cbuf_load": 1.0}

# device order along the nmos and pmos rows; "name:k/n" is finger k of n and "~" swaps its
# source and drain, so the input pairs sit ABBA on shared tails between dummies; "a+b" is a
# series pair, drawn from its rail side inward whatever the order of its names; devices left
# out follow in netlist order
PREAMP = [
    "dummy_n", "Xn1:0/2~", "Xn2:0/2", "Xn2:1/2~", "Xn1:1/2", "dummy_n", "Xnk1", "Xnk2", "Xnt", "Xnh",
    "dummy_p", "Xp1:0/2~", "Xp2:0/2", "Xp2:1/2~", "Xp1:1/2", "dummy_p", "Xpk1", "Xpk2", "Xpt", "Xph",
]
ORDER = {
    "lipari_arb_dummy": PREAMP,
    "lipari_arb_cell": PREAMP + [
        "Xstn", "Xpc1", "Xpc2", "Xgan", "Xgbn", "Xlan", "Xlbn", "Xha2+Xha1", "Xhb2+Xhb1",
        "Xian", "Xibn", "Xdan", "Xdbn", "Xcd+Xcc",
        "Xstp", "Xnc1", "Xnc2", "Xgap", "Xgbp", "Xlap", "Xlbp", "Xlt", "Xiap", "Xibp",
        "Xdap", "Xdbp", "Xca", "Xcb",
    ],
    # data devices, keepers and reset nearest the bus, the wide gating devices at the far end
    "lipari_ring_stage": [
        "Xmna", "Xmnb", "Xkna+Xhna", "Xrn", "Xknb+Xhnb", "Xtn", "Xgna", "Xgnb",
        "Xmpa", "Xmpb", "Xkpa+Xhpa", "Xtp", "Xkpb+Xhpb", "Xrp", "Xgpa", "Xgpb",
    ],
}

# phase tracks in the lane between the rows, from the nmos side up; an empty name leaves a slot
# free; a stage output sits beside the input that moves the same way
LANE = {
    "lipari_arb_cell": ["inp", "", "", "", "inn"],
    "lipari_arb_dummy": ["inp", "", "", "", "inn"],
    "lipari_ring_stage": ["inp", "", "outp", "", "outn", "", "inn"],
}

# ports that face the phase bus, found from the placements
PHASE_PORTS = {}

# layout rules used below, in um
PITCH = 0.40            # met1 column pitch
DIFF_SPACE = 0.27
TAP_SPACE = 0.30
TRACK_WIDTH = 0.28
TRACK_PITCH = 0.42
BUS_WIDTH = 0.40
BUS_PITCH = 0.80
PHASE_PITCH = 1.20
TAP_EVERY = 8
GATE_CONTACT = 0.335    # diffusion edge to gate contact centre
GATE_LEVEL = 0.65       # second level of lane gate contacts, further into the lane
CONNECTOR_PITCH = 0.80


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


def contact_column(cell, x, y1, y2):
    """Licons along a source or drain of height y2 - y1, with li1 and mcons over them; returns
    the extent that met1 must cover."""
    count = max(1, int((y2 - y1 - 0.12 + 0.17) / 0.34))
    start = snap((y1 + y2) / 2 - (count - 1) * 0.34 / 2)
    for i in range(count):
        cell.square("licon", x, start + i * 0.34, 0.17)
    low, high = start - 0.085 - 0.08, start + (count - 1) * 0.34 + 0.085 + 0.08
    if high - low < 0.40:
        low, high = (low + high) / 2 - 0.20, (low + high) / 2 + 0.20
    cell.box("li", x - 0.085, low, x + 0.085, high)
    mcons = max(1, int((high - low - 0.06 + 0.19) / 0.36))
    first = snap((low + high) / 2 - (mcons - 1) * 0.36 / 2)
    for i in range(mcons):
        cell.square("mcon", x, first + i * 0.36, 0.17)
    return first - 0.145, first + (mcons - 1) * 0.36 + 0.145


def device_width(finger):
    return 2 * gate_offset(finger["l"]) + 0.29


def gate_offset(length):
    return snap(max(PITCH, length / 2 + 0.14))


def draw_finger(cell, x, finger, gate_y):
    """One transistor finger with its left diffusion edge at x and its gate contact at gate_y;
    returns its source and drain columns and the x of its gate."""
    w, l = finger["w"], finger["l"]
    offset = gate_offset(l)
    xs, xg, xd = x + 0.145, x + 0.145 + offset, x + 0.145 + 2 * offset
    cell.box("diff", x, 0, xd + 0.145, w)
    source = contact_column(cell, xs, 0, w)
    drain = contact_column(cell, xd, 0, w)
    cell.box("poly", xg - l / 2, min(-0.13, gate_y), xg + l / 2, max(w + 0.13, gate_y))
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
    if kind == "p":
        frame.box("nwell", 0.5 - 0.18, -0.30, end + 0.18, height + 0.30)

    # low-vt groups, with the dummies beside them
    group = None
    for finger, low, high in extents + [({}, 0, 0)]:
        if finger.get("lvt"):
            group = [group[0] if group else low, high]
            continue
        if group:
            frame.box("lvtn", group[0] - 0.18, -0.18, group[1] + 0.18, height + 0.18)
        group = None
    return terminals, end, height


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
    lane_span = (len(lane_order) - 1) * TRACK_PITCH + TRACK_WIDTH if lane_order else 0
    lane = snap(max(0.7, reach["n"] + reach["p"] + 0.3, lane_span + 0.6))
    lane_first = (lane - lane_span) / 2 + TRACK_WIDTH / 2
    lane_y = {net: lane_first + i * TRACK_PITCH for i, net in enumerate(lane_order) if net}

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


# top cell

SLICE_GAP = 0.5
BUS_DUMMY = "vss"
OTHER_SIDE = {"lipari_arb_tree": "west", "lipari_ring_drive": "east"}


def folded(stages):
    """Stages in the order s0 s7 s1 s6 s2 s5 s3 s4, so that every link of the loop spans one or two slices."""
    return [stages[i // 2] if i % 2 == 0 else stages[-(i // 2) - 1] for i in range(len(stages))]


def slot(used):
    """Side and place of a cell in its slice, counted from the end away from the next stage, from
    the stage ports whose phases it takes."""
    places = {
        frozenset({"outp"}): ("east", 0), frozenset({"outp", "outn"}): ("east", 2),
        frozenset({"inp", "outn"}): ("west", 0), frozenset({"outp", "inn"}): ("west", 1),
        frozenset({"outn"}): ("west", 2),
    }
    return places[frozenset(used)]


def assign_slices(placements):
    """One slice a stage, holding every cell whose phases are all terminals of that stage; where two
    stages would do, the one that drives more of them."""
    stages = folded([p for p in placements if p[0] == "lipari_ring_stage"])
    roles = [{nets[port]: port for port in PHASE_PORTS[name]} for name, nets, _ in stages]
    slices = [{("east", 1): stage} for stage in stages]
    others = []
    for placement in placements:
        name, nets, path = placement
        if name == "lipari_ring_stage":
            continue
        if name not in PHASE_PORTS:
            others.append(placement)
            continue
        phases = [nets[port] for port in PHASE_PORTS[name]]
        fits = [i for i, role in enumerate(roles) if all(n in role for n in phases)]
        if not fits:
            sys.exit(f"{path}: no stage holds all of {phases}")
        k = max(fits, key=lambda i: sum(roles[i][n].startswith("out") for n in phases))
        place = slot({roles[k][n] for n in phases})
        if place in slices[k]:
            sys.exit(f"{path} and {slices[k][place][2]} want the same place")
        slices[k][place] = placement
    return slices, others


def via_stack(top, x, y, low, high):
    """Vias from met(low) to met(high), with landing pads."""
    for level in range(low, high):
        top.square("via%d" % level, x, y, 0.15 if level == 1 else 0.20)
        if level + 1 < high:
            top.box("met%d" % (level + 1), x - 0.30, y - 0.25, x + 0.30, y + 0.25)


def build_top(layout, top, built, placements, ports):
    slices, others = assign_slices(placements)

    # slices up the column, with the ring drivers and the tree above them; each side of a slice is
    # a stack of its own, so the pitch is the taller stack of a slice with counter-buffer loads
    def stack(cells, side):
        return [cells[place] for place in sorted(place for place in cells if place[0] == side)]

    def stack_height(cells):
        return sum(built[name][2] + SLICE_GAP for name, _, _ in cells)

    pitch = max(stack_height(stack(cells, side)) for cells in slices[1:] for side in ("west", "east"))
    # a slice whose stage drives a stage further down the column is stacked upside down, so
    # that every phase line reaches from one stage to the next and no further
    entries = []
    for index, cells in enumerate(slices):
        stage_nets = cells[("east", 1)][1]
        below = any(stage_nets["outp"] in (slices[k][("east", 1)][1]["inp"], slices[k][("east", 1)][1]["inn"])
                    for k in range(index))
        for side in ("west", "east"):
            column = stack(cells, side)
            # the slice of s0 holds the two counter buffers, which are taller than the loads; it
            # is the lowest slice, so its stacks grow downward and leave the pitch alone
            offset = min(0, pitch - stack_height(column))
            if offset and (index or below):
                sys.exit("a slice taller than the pitch is not the lowest one")
            for placement in column:
                height = built[placement[0]][2]
                y = pitch - SLICE_GAP - offset - height if below else offset
                entries.append((side, index * pitch + y, placement))
                offset += height + SLICE_GAP
    heights = {"west": len(slices) * pitch, "east": len(slices) * pitch}
    for placement in others:
        side = OTHER_SIDE.get(placement[0], "east")
        entries.append((side, heights[side], placement))
        heights[side] += built[placement[0]][2] + SLICE_GAP

    # phase lines, each as long as the longest one, packed onto the fewest tracks; outp and outn
    # lines pack apart with a vss line between them, because neighbours that swing the opposite
    # way couple twice over
    spans = {}
    for side, y, (name, nets, _) in entries:
        for port, (track_y, face) in built[name][3].items():
            if face == "west":
                low, high = spans.get(nets[port], (math.inf, -math.inf))
                spans[nets[port]] = (min(low, y + track_y - 0.5), max(high, y + track_y + 0.5))
    length = max(high - low for low, high in spans.values())
    spans = {net: ((low + high - length) / 2, (low + high + length) / 2) for net, (low, high) in spans.items()}
    family = {nets[port]: port for name, nets, _ in placements if name == "lipari_ring_stage"
              for port in ("outp", "outn")}
    line_x, dummy_x = {}, [BUS_WIDTH / 2]
    for group in ("outn", "outp"):
        ends = []
        for net in sorted((n for n in spans if family[n] == group), key=lambda n: spans[n][0]):
            free = [i for i, end in enumerate(ends) if end + 1.0 < spans[net][0]]
            if not free:
                ends.append(0)
                free = [len(ends) - 1]
            ends[free[0]] = spans[net][1]
            line_x[net] = dummy_x[-1] + (free[0] + 1) * PHASE_PITCH
        dummy_x.append(dummy_x[-1] + (len(ends) + 1) * PHASE_PITCH)
    bus_left, bus_right = -0.3, dummy_x[-1] + BUS_WIDTH / 2 + 0.3
    bottom = min(y for _, y, _ in entries) - 0.5

    # service nets of each side; a net with one connection in the core needs no line
    uses = {}
    for name, nets, _ in placements:
        for port in built[name][3]:
            uses[nets[port]] = uses.get(nets[port], 0) + 1
    service = {}
    for side in ("west", "east"):
        found = []
        for _, _, (name, nets, _) in [e for e in entries if e[0] == side]:
            for port, (_, face) in built[name][3].items():
                net = nets[port]
                if face == "east" and net not in found and (uses.get(net, 2) > 1 or net in ports):
                    found.append(net)
        service[side] = sorted(found, key=lambda n: (n not in ports, ports.index(n) if n in ports else 0, n))

    edge = {"west": bus_left - 1.0, "east": bus_right + 1.5}
    stack_x = bus_right + 1.0
    widest = {side: max(built[p[0]][1] for s, _, p in entries if s == side) for side in edge}
    service_x = {}
    for i, net in enumerate(service["west"]):
        service_x[("west", net)] = edge["west"] - widest["west"] - 1.5 - i * BUS_PITCH
    for i, net in enumerate(service["east"]):
        service_x[("east", net)] = edge["east"] + widest["east"] + 1.5 + i * BUS_PITCH

    # cells; phase tracks of the east side cross the bus on met4 and keep 0.75 um apart
    connections = {}
    crossings = []
    for side, y, (name, nets, _) in entries:
        cell, width, height, cell_ports = built[name]
        if side == "west":
            top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 180, True, edge[side], y)))
            outer = edge[side] - width
        else:
            top.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, edge[side], y)))
            outer = edge[side] + width
        for port, (track_y, face) in cell_ports.items():
            connections.setdefault(nets[port], []).append((face, side, y + track_y, outer))
            if face == "west" and side == "east":
                crossings.append(y + track_y)
    crossings.sort()
    if any(b - a < 0.70 for a, b in zip(crossings, crossings[1:])):
        sys.exit("phase tracks that cross the bus on met4 are too close")

    # phase ports: the west side reaches its line on met2, the east side on met4
    for net, items in connections.items():
        for face, side, y, _ in items:
            if face != "west":
                continue
            line = line_x[net]
            if side == "west":
                top.box("met2", edge["west"], y - TRACK_WIDTH / 2, line + 0.25, y + TRACK_WIDTH / 2)
                top.square("via2", line, y, 0.20)
            else:
                top.box("met2", stack_x - 0.3, y - TRACK_WIDTH / 2, edge["east"], y + TRACK_WIDTH / 2)
                via_stack(top, stack_x, y, 2, 4)
                top.box("met4", line - 0.25, y - 0.20, stack_x + 0.25, y + 0.20)
                top.square("via3", line, y, 0.20)

    # straps above the column join nets that both service buses carry
    top_y = max(heights.values()) + 1.0
    straps = [net for net in service["west"] if net in service["east"]]
    if BUS_DUMMY not in straps:
        straps.append(BUS_DUMMY)
    strap_y = {net: top_y + 0.5 + i * 0.8 for i, net in enumerate(straps)}
    line_top = top_y + 0.5 + len(straps) * 0.8
    labelled = {net: next(side for side in service if net in service[side]) for net in ports}

    # service lines, and the service tracks of each cell out to their line
    for (side, net), lx in service_x.items():
        ys = [item[2] for item in connections[net] if item[0] == "east" and item[1] == side]
        high = strap_y[net] + 0.3 if net in strap_y else max(ys) + 0.5
        if labelled.get(net) == side:
            high = max(high, line_top)
        top.box("met3", lx - BUS_WIDTH / 2, min(ys) - 0.5, lx + BUS_WIDTH / 2, high)
        for y in ys:
            top.square("via2", lx, y, 0.20)
    for net, items in connections.items():
        for face, side, y, outer in items:
            if face != "east" or (side, net) not in service_x:
                continue
            lx = service_x[(side, net)]
            far = lx - 0.3 if side == "west" else lx + 0.3
            top.box("met2", min(outer, far), y - TRACK_WIDTH / 2, max(outer, far), y + TRACK_WIDTH / 2)

    # phase lines, and the vss dummy lines beside them
    for net, (low, high) in spans.items():
        top.box("met3", line_x[net] - BUS_WIDTH / 2, low, line_x[net] + BUS_WIDTH / 2, high)
    for lx in dummy_x:
        top.box("met3", lx - BUS_WIDTH / 2, bottom, lx + BUS_WIDTH / 2, strap_y[BUS_DUMMY] + 0.3)

    for net, y in strap_y.items():
        xs = [lx for (side, n), lx in service_x.items() if n == net]
        if net == BUS_DUMMY:
            xs += dummy_x
        top.box("met4", min(xs) - 0.25, y - 0.20, max(xs) + 0.25, y + 0.20)
        for lx in xs:
            top.square("via3", lx, y, 0.20)

    # port labels, in the schematic's order
    label_layer = layout.layer(*LAYERS["met3_label"])
    for net in ports:
        lx = service_x[(labelled[net], net)]
        top.box("met3_pin", lx - BUS_WIDTH / 2, line_top - 0.8, lx + BUS_WIDTH / 2, line_top)
        top.cell.shapes(label_layer).insert(db.DText(net, db.DTrans(lx, line_top - 0.4)))

    # phase names, for probes on the extracted netlist
    for net, (low, high) in spans.items():
        top.cell.shapes(label_layer).insert(db.DText(net, db.DTrans(line_x[net], high - 0.3)))


def build_core():
    subckts = read_subckts("lipari_ring.spice", "lipari_arb.spice", "lipari_core.spice")
    cells, placements = flatten(subckts, "lipari_core")
    layout = db.Layout()
    layout.dbu = 0.001
    top = Cell(layout, "lipari_core")
    for name, nets, _ in placements:
        phase = [port for port, net in nets.items() if re.fullmatch(r"p\d+", net)]
        if phase:
            PHASE_PORTS[name] = phase
    built = {name: build_cell(layout, name, spec) for name, spec in cells.items()}
    return layout, top, built, placements, subckts


def main():
    layout, top, built, placements, subckts = build_core()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    if len(sys.argv) < 2:
        build_top(layout, top, built, placements, subckts["lipari_core"]["ports"])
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
