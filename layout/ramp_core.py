# Ring-amplifier core layout

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(os.path.abspath(__file__)).parent.parent
NETLIST = ROOT / "cells" / "ramp_core.spice"
OUTPUT = ROOT / "build" / "gds" / "ramp_core.gds"
DEVICES = ROOT / "build" / "gds" / "ramp_core_devices.gds"

TOP = "ramp_core"
HALF = "ramp_half"
PORTS = "inp inn outp outn vcm az rst amp en trim2 trim1 trim0 vdd vss".split()
PROBED = ["vbn"]
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim", "rppd": "rppd"}
STAGE1 = ["xmp1", "xmn1", "xmt1a", "xmt1b"]
SPACED = ["o2n", "o2p", "o1", "s1", "g1"]
SUPPLIES = ["vdd", "vss"]

# GDS layers of the kit
ACTIV, GATPOLY, CONT, METAL1, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (31, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# Pitches and offsets in um, from the kit's rules
GRID = 0.005
PIN_PITCH = 0.51
FINGER_MAX = 9.0
TAP_EVERY = 6
ACTIVE_Y = 0.52
VIA = 0.19
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.46
TRACK_GAP = 0.3
CHANNEL_MARGIN = 0.6
PAD_LOW, PAD_HIGH = 0.145, 0.615
PLATE_GAP = 2.0
LANE_START = 2.0
PIN_DEPTH = ACTIVE_Y + 0.145
DEEP = 1.5
PLATE_LIFT = 1.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pad(cell, layer, x, y):
    box(cell, layer, x - 0.1, y - PAD_LOW, x + 0.1, y + PAD_HIGH)


def um(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]] * 1e6
    return float(text) * 1e6


# Read the netlist

def read_subcircuits(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subcircuits[words[1]] = {"ports": words[2:], "elements": []}
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return subcircuits


def flatten(subcircuits, name, nets, path, side, devices):
    subcircuit = subcircuits[name]
    local = dict(zip(subcircuit["ports"], nets))
    halves = 0
    for words in subcircuit["elements"]:
        ident = words[0].lower()
        if ident[0] in "cr":
            print(f"layout: {path}{ident} is an ideal element and is not drawn")
            continue
        if ident[0] != "x":
            sys.exit(f"layout: cannot draw {words[0]}")
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        model, pins = plain[-1], [local.get(pin, path + pin) for pin in plain[:-1]]
        if model in subcircuits:
            inner = side
            if model == HALF:
                inner = ("left", "right")[halves]
                halves += 1
            flatten(subcircuits, model, pins, f"{path}{ident}.", inner, devices)
        elif model in MODELS:
            devices.append({"name": path + ident, "local": ident, "side": side, "kind": MODELS[model],
                            "pins": pins, "w": snap(um(params["w"])), "l": snap(um(params["l"]))})
        else:
            sys.exit(f"layout: no layout for model {model}")


# Split into fingers

def finger_count(width, even):
    count = 2 if even else 1
    while count < 64:
        share = width / count
        if share <= FINGER_MAX and abs(share / GRID - round(share / GRID)) < 1e-6:
            return count
        count += 2 if even else 1
    sys.exit(f"layout: no finger split for w={width}")


# Generate the kit devices

def device_name(kind, w, l):
    return f"dev_{kind}_w{w:g}_l{l:g}".replace(".", "p")


def make_devices(wanted):
    request = DEVICES.with_suffix(".json")
    text = json.dumps(wanted, sort_keys=True)
    if DEVICES.exists() and request.exists() and request.read_text() == text:
        print(f"layout: kit devices unchanged in {DEVICES.relative_to(ROOT)}")
    else:
        # Record the request only once the library is written, so a failed run is redone
        request.unlink(missing_ok=True)
        DEVICES.parent.mkdir(parents=True, exist_ok=True)
        pending = DEVICES.with_suffix(".request.json")
        pending.write_text(text)
        python = os.environ.get("PYTHON_EXE", "python3")
        subprocess.run([python, str(ROOT / "layout" / "devices.py"), str(pending), str(DEVICES)], check=True)
        pending.rename(request)
    return {cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells}


def shapes_top(cell):
    """Highest Metal1 or GatPoly edge of an element."""
    edges = [b[1][1] for layer in (METAL1, GATPOLY) for b in shapes_on(cell, layer)]
    return max(edges, default=0)


def shapes_on(cell, layer):
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]


# Elements drawn with the channel below, pins on Metal2

class Element:
    def __init__(self, cell, kind, pins, left, right):
        self.cell, self.kind, self.pins, self.left, self.right = cell, kind, pins, left, right

    def pin_span(self):
        xs = [x for x, _ in self.pins.values()]
        return min(xs), max(xs)


ELEMENTS = {}


def via_up(cell, x, y):
    square(cell, VIA1, x, y, VIA)
    pad(cell, METAL2, x, y)


def mos_element(library, kind, w, l):
    name = device_name(kind, w, l).replace("dev_", "el_")
    if name in ELEMENTS:
        return ELEMENTS[name]
    device = library[device_name(kind, w, l)]
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device, (0, ACTIVE_Y)))
    gate = shapes_on(device, GATPOLY)[0]
    strips = sorted(shapes_on(device, METAL1), key=lambda b: b[0][0])
    active = shapes_on(device, ACTIV)
    active_left = min(b[0][0] for b in active)
    active_right = max(b[1][0] for b in active)
    x_gate = (gate[0][0] + gate[1][0]) / 2
    x_source = (strips[0][0][0] + strips[0][1][0]) / 2
    x_drain = (strips[-1][0][0] + strips[-1][1][0]) / 2
    x_pin = x_source - PIN_PITCH

    # Contact the gate below the active area and put its pin beside the source. A gate strap
    # beside the drain strap would add Miller capacitance.
    box(cell, GATPOLY, gate[0][0], 0.04, gate[1][0], ACTIVE_Y)
    box(cell, GATPOLY, x_gate - 0.15, 0.04, x_gate + 0.15, 0.34)
    square(cell, CONT, x_gate, 0.19, 0.16)
    box(cell, METAL1, x_pin - 0.145, 0.06, x_gate + 0.13, 0.32)
    via_up(cell, x_pin, 0.19)

    # Take source and drain up at the channel end
    y_pin = ACTIVE_Y + 0.145
    for x in (x_source, x_drain):
        box(cell, METAL1, x - 0.105, ACTIVE_Y, x + 0.105, ACTIVE_Y + 0.45)
        via_up(cell, x, y_pin)

    pins = {"d": (x_drain, y_pin), "g": (x_pin, 0.19), "s": (x_source, y_pin)}
    ELEMENTS[name] = Element(cell, kind, pins, x_pin - 0.15, active_right + 0.05)
    return ELEMENTS[name]


def resistor_element(library, w, l):
    name = device_name("rppd", w, l).replace("dev_", "el_")
    if name in ELEMENTS:
        return ELEMENTS[name]
    device = library[device_name("rppd", w, l)]
    cell = gdstk.Cell(name)
    offset = 0.75
    cell.add(gdstk.Reference(device, (0, offset)))
    heads = sorted(shapes_on(device, METAL1), key=lambda b: b[0][1])
    near, far = heads[0], heads[-1]
    x_near = (near[0][0] + near[1][0]) / 2
    x_far = x_near + PIN_PITCH + 0.01
    y_near = offset + (near[0][1] + near[1][1]) / 2
    y_far = offset + (far[0][1] + far[1][1]) / 2

    # Bring the far head beside the body
    box(cell, METAL1, far[0][0], offset + far[0][1], x_far + 0.145, offset + far[1][1])
    via_up(cell, x_near, y_near)
    via_up(cell, x_far, y_far)

    extent = device.bounding_box()
    pins = {"1": (x_near, y_near), "2": (x_far, y_far)}
    ELEMENTS[name] = Element(cell, "rppd", pins, extent[0][0], x_far + 0.15)
    return ELEMENTS[name]


def tap_element(library, kind):
    name = f"el_{kind}"
    if name in ELEMENTS:
        return ELEMENTS[name]
    device = library[f"dev_{kind}"]
    cell = gdstk.Cell(name)
    cell.add(gdstk.Reference(device, (0, ACTIVE_Y)))
    active = shapes_on(device, ACTIV)[0]
    x = (active[0][0] + active[1][0]) / 2
    y = ACTIVE_Y + (active[0][1] + active[1][1]) / 2
    via_up(cell, x, y)
    ELEMENTS[name] = Element(cell, kind, {"1": (x, y)}, active[0][0] - 0.1, active[1][0] + 0.1)
    return ELEMENTS[name]


def stack_down(cell, x, y):
    for via, metal in ((VIA4, METAL4), (VIA3, METAL3), (VIA2, METAL2)):
        square(cell, via, x, y, VIA)
        pad(cell, metal, x, y)


def cap_element(library, w, l):
    """Pins of a MIM capacitor in the top row, the plate itself lies above the row."""
    name = device_name("cmim", w, l).replace("dev_", "el_")
    if name in ELEMENTS:
        return ELEMENTS[name]
    cell = gdstk.Cell(name)
    y_pin = 0.19
    x_top, x_bottom = 1.0, 3.0

    # Stack the bottom-plate pin up to Metal4, the plate's strap is drawn with the plate
    stack_down(cell, x_bottom, y_pin)

    # Drop the top plate through TopVia1 to a Metal5 island
    square(cell, TOPVIA1, x_top, y_pin, 0.42)
    square(cell, METAL5, x_top, y_pin, 0.62)
    stack_down(cell, x_top, y_pin)

    pins = {"1": (x_top, y_pin), "2": (x_bottom, y_pin)}
    element = Element(cell, "cmim", pins, x_top - 0.85, x_bottom + 0.85)
    element.device, element.size = library[device_name("cmim", w, l)], (w, l)
    element.reach = {"2": (x_bottom - 0.2, x_bottom + 0.2), "1": (x_top - 0.52, x_top + 0.52)}
    element.straps = {"2": (METAL5, 0.2, 0.31), "1": (TOPMETAL1, 0.82, 0.63)}
    ELEMENTS[name] = element
    return element


# Place the rows

class Placed:
    def __init__(self, element, nets, x, mirrored, control=False):
        self.element, self.nets, self.x, self.mirrored, self.control = element, nets, x, mirrored, control

    def point(self, local):
        return self.x - local[0] if self.mirrored else self.x + local[0]


def gap(first, second):
    kinds = {first.kind, second.kind}
    if len(kinds) == 1:
        return 0.3
    if "rppd" in kinds:
        return 1.0
    return 0.6


def pack(elements):
    """Offsets of elements placed left to right, keeping bodies and pins apart."""
    offsets, previous = [], None
    for element in elements:
        if previous is None:
            x = -element.left
        else:
            last, at = previous
            low, _ = element.pin_span()
            _, high = last.pin_span()
            x = max(at + last.right + gap(last, element) - element.left, at + high + PIN_PITCH - low)
        offsets.append(x)
        previous = (element, x)
    return offsets


def build_row(center, side, ends, reach=(0, 0)):
    """Center elements across the axis, side elements left of them and mirrored right, end elements outermost."""
    placed = []
    offsets = pack([element for element, _, _ in center])
    left = offsets[0] + center[0][0].left if center else 0
    right = offsets[-1] + center[-1][0].right if center else 0
    shift = -(left + right) / 2
    for (element, nets, mirrored), x in zip(center, offsets):
        # A mirrored element keeps its slot
        x = x + element.left + element.right if mirrored else x
        placed.append(Placed(element, nets, snap(x + shift), mirrored))
    pin_xs = [item.point(local) for item in placed for local in item.element.pins.values()]
    pin_low, pin_high = min(pin_xs, default=0), max(pin_xs, default=0)

    # Side elements mirrored about the axis
    offsets = pack([element for element, _, _ in side])
    last = side[-1][0]
    limit_body = (left + shift) - gap(last, center[0][0] if center else last)
    limit_pin = min(pin_low, -pin_high) - PIN_PITCH
    move = min(limit_body - (offsets[-1] + last.right),
               min(limit_pin - (x + e.pin_span()[1]) for (e, _, _), x in zip(side, offsets)))
    for (element, nets_left, nets_right), x in zip(side, offsets):
        placed.append(Placed(element, nets_left, snap(x + move), False))
        placed.append(Placed(element, nets_right, snap(-(x + move)), True))

    # End elements beyond the outermost side element, unmirrored
    outer, at = side[0][0], snap(offsets[0] + move)
    body, pins = at + outer.left, at + outer.pin_span()[0]
    end_left, end_right = ends
    if end_left:
        offsets = pack([element for element, _ in end_left])
        final = end_left[-1][0]
        shift = min(body - gap(final, outer) - (offsets[-1] + final.right), reach[0] - (offsets[-1] + final.right),
                    min(pins - PIN_PITCH - (x + e.pin_span()[1]) for (e, _), x in zip(end_left, offsets)))
        placed += [Placed(e, nets, snap(x + shift), False, True) for (e, nets), x in zip(end_left, offsets)]
    if end_right:
        offsets = pack([element for element, _ in end_right])
        first = end_right[0][0]
        shift = max(-body + gap(outer, first) - (offsets[0] + first.left), reach[1] - (offsets[0] + first.left),
                    max(-pins + PIN_PITCH - (x + e.pin_span()[0]) for (e, _), x in zip(end_right, offsets)))
        placed += [Placed(e, nets, snap(x + shift), False, True) for (e, nets), x in zip(end_right, offsets)]
    return placed


def gate_of(device):
    """The gate net as the netlist has it. The R_OS trim switches (xmb2, xmb1, xmb0) take trimN_bar here."""
    return device["pins"][1]


def pins_of(device):
    if device["kind"] in ("nmos", "pmos"):
        drain, _, source, _ = device["pins"]
        return {"d": drain, "g": gate_of(device), "s": source}
    return {"1": device["pins"][0], "2": device["pins"][1]}


def main():
    subcircuits = read_subcircuits(NETLIST)
    devices = []
    flatten(subcircuits, TOP, subcircuits[TOP]["ports"], "", None, devices)
    print(f"layout: {len(devices)} devices in {NETLIST.relative_to(ROOT)}")

    # Check the wells
    for device in devices:
        bulk = device["pins"][3] if device["kind"] in ("nmos", "pmos") else device["pins"][-1]
        wanted = "vdd" if device["kind"] == "pmos" else "vss"
        if device["kind"] != "cmim" and bulk != wanted:
            sys.exit(f"layout: {device['name']} has its bulk on {bulk}, the rows tie it to {wanted}")

    # Split the transistors into fingers
    for device in devices:
        even = device["local"] in STAGE1 and device["side"] is not None
        count = finger_count(device["w"], even) if device["kind"] in ("nmos", "pmos") else 1
        device["fingers"], device["finger_w"] = count, snap(device["w"] / count)

    # Generate each distinct device once
    wanted = {"dev_ntap1": ["ntap1", {"w": 1e-6, "l": 1e-6}], "dev_ptap1": ["ptap1", {"w": 1e-6, "l": 1e-6}]}
    for device in devices:
        width = device["finger_w"]
        params = {"w": round(width * 1e-6, 12), "l": round(device["l"] * 1e-6, 12)}
        if device["kind"] in ("nmos", "pmos"):
            params["ng"] = 1
        if device["kind"] == "rppd":
            params["b"] = 0
        wanted[device_name(device["kind"], width, device["l"])] = [device["kind"], params]
    library = make_devices(wanted)

    def element(device):
        kind, width, length = device["kind"], device["finger_w"], device["l"]
        if kind in ("nmos", "pmos"):
            return mos_element(library, kind, width, length)
        if kind == "rppd":
            return resistor_element(library, width, length)
        return cap_element(library, width, length)

    ntap, ptap = tap_element(library, "ntap1"), tap_element(library, "ptap1")
    ntap.net, ptap.net = "vdd", "vss"

    # Sort the devices by half
    left = [d for d in devices if d["side"] == "left"]
    right = {d["local"]: d for d in devices if d["side"] == "right"}
    shared = [d for d in devices if d["side"] is None]
    stage1_nets = {net for d in left + list(right.values()) if d["local"] in STAGE1 for net in pins_of(d).values()}
    bias_nets = {net for d in shared for net in d["pins"]} & stage1_nets - set(SUPPLIES)
    bias = [d for d in shared if bias_nets & set(d["pins"])]
    controls = [d for d in shared if d not in bias]
    print(f"layout: {len(bias)} bias devices on the axis, {len(controls)} control devices at the ends")

    # Rank each device of a half by its distance in nets from stage 1
    local_nets = {net for d in left for net in d["pins"]} - {net for d in shared for net in d["pins"]} - set(SUPPLIES)
    rank, frontier, level = {}, {net for net in local_nets if net in stage1_nets}, 0
    while frontier:
        for net in frontier:
            rank.setdefault(net, level)
        reached = [d for d in left if frontier & set(d["pins"])]
        frontier = {net for d in reached for net in d["pins"] if net in local_nets and net not in rank}
        level += 1

    def distance(device):
        return min((rank.get(net, level) for net in device["pins"]), default=level)

    def row_of(device):
        return "top" if device["kind"] in ("pmos", "cmim") else "bottom"

    # Group the control buffers into chains and share the chains out between the ends
    chains = []
    for device in controls:
        nets = set(device["pins"]) - set(SUPPLIES)
        joined = [chain for chain in chains if chain[0] & nets]
        chain = [nets | set().union(*(c[0] for c in joined)), [d for c in joined for d in c[1]] + [device]]
        chains = [c for c in chains if c not in joined] + [chain]
    sides = [[], []]
    for _, members in sorted(chains, key=lambda chain: -len(chain[1])):
        smaller = min(sides, key=len)
        smaller += members
    sides = [[d for d in controls if d in part] for part in sides]

    rows = {}
    for row, tap in (("top", ntap), ("bottom", ptap)):
        # Bias on the axis, with the capacitors that sense the common mode on either side
        center = []
        for device in bias:
            if row_of(device) == row:
                center += [(element(device), pins_of(device), False)] * device["fingers"]
        center = with_taps(center, tap)

        # Stage 1 of both halves interleaved, each device symmetric about the axis, the input pair innermost
        inputs, tails = [], []
        for name in reversed(STAGE1):
            for device in [d for d in left if d["local"] == name and row_of(d) == row]:
                twin = right[name]
                group = tails if gate_of(device) in bias_nets else inputs
                for _ in range(device["fingers"] // 2):
                    group.append((element(device), pins_of(device), pins_of(device)))
                    group.append((element(twin), pins_of(twin), pins_of(twin)))

        # Other devices of each half in signal order outwards, those on the stage-1 nets between the
        # input pair and the tails, the common-mode capacitor next to the input pair
        sensing, near, outer = [], [], []
        others = [d for d in left if d["local"] not in STAGE1 and d["kind"] != "rppd" and row_of(d) == row]
        def order(device):
            return (distance(device), -len(stage1_nets & set(device["pins"])))

        for device in sorted(others, key=order, reverse=True):
            twin = right[device["local"]]
            if device["kind"] == "cmim" and bias_nets & set(device["pins"]):
                group = sensing
            else:
                group = near if distance(device) == 0 else outer
            group += [(element(device), pins_of(device), pins_of(twin))] * device["fingers"]
        stage1 = tails + near + sensing + inputs

        # R_OS segments between their dummies, outermost
        resistors = [d for d in left if d["kind"] == "rppd" and row_of(d) == row]
        order = [d for d in resistors if len(set(d["pins"])) > 1]
        for index, dummy in enumerate(d for d in resistors if len(set(d["pins"])) == 1):
            order.insert(0 if index % 2 == 0 else len(order), dummy)
        passive = [(element(d), pins_of(d), pins_of(right[d["local"]])) for d in reversed(order)]

        # Control buffers split between the two ends, each chain whole
        ends = [with_taps([(element(d), pins_of(d)) for d in part if row_of(d) == row], tap) for part in sides]

        # The axis block ends in a tap of its own
        side = passive + with_taps(outer + stage1, tap, last=not center)
        rows[row] = (center, side, ends)

    # Start the buffers of both rows at the same place, so each inverter stands over its twin
    reach = [0, 0]
    for row, (center, side, ends) in rows.items():
        placed = build_row(center, side, ([], []))
        reach[0] = min(reach[0], min(item.point((item.element.left, 0)) for item in placed) - 1.0)
        reach[1] = max(reach[1], max(item.point((item.element.right, 0)) for item in placed) + 1.0)
    for row, (center, side, ends) in rows.items():
        rows[row] = build_row(center, side, ends, reach)
        print(f"layout: {row} row holds {len(rows[row])} elements")

    # Stage-1 nets of each half and the bias nets between them
    def named(side, local):
        return [net for d in devices if d["side"] == side for net in d["pins"] if net.split(".")[-1] == local][:1]

    # Keep each output off the tracks beside the stage-1 nets, because a femtofarad from out to g1
    # adds to Cf through CC and lowers the residue gain by about 3%
    outputs = {side: [net for d in devices if d["side"] == side for net in d["pins"] if net in PORTS[2:4]][:1]
               for side in ("left", "right")}
    spaced = outputs["left"] + [net for local in SPACED for net in named("left", local)] + sorted(bias_nets)
    spaced += [net for local in reversed(SPACED) for net in named("right", local)] + outputs["right"]
    write(rows, spaced)


def with_taps(elements, tap, last=True):
    """Insert a tap before the first transistor, after every few and after the last."""
    out, count = [], 0
    for item in elements:
        tap_item = (tap,) + tuple({"1": tap.net} if isinstance(field, dict) else False for field in item[1:])
        if item[0].kind in ("nmos", "pmos") and count % TAP_EVERY == 0:
            out.append(tap_item)
        out.append(item)
        if item[0].kind in ("nmos", "pmos"):
            count += 1
    if count and last:
        out.append(tap_item)
    return out


def span_of(pins):
    low = min(x for _, x, _ in pins) - 0.145
    return low, max(max(x for _, x, _ in pins) + 0.145, low + 0.8)


def assign_tracks(nets, first, alone=False):
    """Tracks of nets mostly on top-row pins fill from the top of the channel, the others from the bottom.

    Each net takes the track nearest its row where it fits, the nets in first before the rest, so
    their straps stay short. A net in first never lies beside another one, and with alone it has no
    neighbour at all.
    """
    def share(net):
        return sum(row == "bottom" for row, _, _ in nets[net]) / len(nets[net])

    sides = {"top": [], "bottom": []}
    for net in sorted(nets, key=lambda net: (net not in first, -abs(share(net) - 0.5), net)):
        sides["top" if share(net) <= 0.5 else "bottom"].append(net)

    def clear(taken, low, high, sensitive=False):
        return all(high + TRACK_GAP <= a or b + TRACK_GAP <= low for a, b, tender in taken if tender or not sensitive)

    placed = {}
    for side, members in sides.items():
        tracks = []
        for net in members:
            low, high = span_of(nets[net])
            tender = net in first
            for index in range(len(tracks) + 2):
                while len(tracks) <= index + 1:
                    tracks.append([])
                # Keep the sensitive nets off the tracks beside each other
                beside = (tracks[index - 1] if index else []) + tracks[index + 1]
                if clear(tracks[index], low, high) and (
                        clear(beside, low, high, not (tender and alone)) if tender or alone else True):
                    tracks[index].append((low, high, tender))
                    break
            placed[net] = (side, index, low, high)
        while tracks and not tracks[-1]:
            tracks.pop()
        sides[side] = len(tracks)
    count = sides["top"] + sides["bottom"]

    # Leave a track free where sensitive nets would meet across the two halves of the channel
    inner = {side: [span for net, (where, index, *span) in placed.items()
                    if where == side and net in first and index == sides[side] - 1] for side in sides}
    if any(a < d + TRACK_GAP and c < b + TRACK_GAP for a, b in inner["top"] for c, d in inner["bottom"]):
        count += 1
    track_of = {}
    for net, (side, index, low, high) in placed.items():
        track_of[net] = (index if side == "top" else count - 1 - index, low, high)
    return track_of, count


def write(rows, spaced):
    # Control nets reach their switches on lanes inside the rows, and the channel only at the buffers
    driven = {net for placed in rows.values() for item in placed if item.control for net in item.nets.values()}
    used = {net for placed in rows.values() for item in placed if not item.control for net in item.nets.values()}
    controls = (driven & used) - set(SUPPLIES)
    lanes = {"top": {}, "bottom": {}}

    # Shared references run on lanes too and cross between the rows beyond the left end
    halves = [{net for item in placed if not item.control and item.x < 0 for net in item.nets.values()}
              & {net for item in placed if not item.control and item.x > 0 for net in item.nets.values()}
              for placed in rows.values()]
    crossed = (halves[0] | halves[1]) - controls - set(SUPPLIES) - set(spaced)
    crossed = {net for net in crossed if net in PORTS and net not in driven}

    # Nets of one row stay in that row
    reached = {row: {net for item in placed for net in item.nets.values()} for row, placed in rows.items()}
    single = {row: reached[row] - reached[other] - set(SUPPLIES)
              for row, other in (("top", "bottom"), ("bottom", "top"))}

    # Collect the pins of every net
    nets, rails = {}, {"top": [], "bottom": []}
    for row, placed in rows.items():
        taps = [item for item in placed if item.element.kind in ("ntap1", "ptap1")]
        ends = {min(taps, key=lambda item: item.x)} if taps else set()
        rail = taps[0].element.net if taps else None
        for item in placed:
            for pin, local in item.element.pins.items():
                net, x = item.nets[pin], snap(item.point(local))
                # Supply pins take the rail, only the leftmost tap reaches the channel for the label
                # A pin on the other row's supply (a gate tied high in the n-channel row) is routed
                # like a signal, because the rail under it carries the wrong supply.
                if net in SUPPLIES and item.element.kind != "cmim" and net == rail:
                    rails[row].append((x, local[1]))
                    if item not in ends:
                        continue
                if net in controls | crossed | single[row]:
                    lanes[row].setdefault(net, []).append((row, x, local[1]))
                    if not item.control or net in single[row]:
                        continue
                nets.setdefault(net, []).append((row, x, local[1]))
    for port in PORTS + PROBED:
        if port not in nets and port not in crossed | single["top"] | single["bottom"]:
            sys.exit(f"layout: {port} reaches no device")
    kinds = {}
    for placed in rows.values():
        for item in placed:
            kinds[item.element.kind] = kinds.get(item.element.kind, 0) + 1
    print("layout: drawn " + ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items())))
    track_of, count = assign_tracks(nets, [net for net in spaced if net in nets])
    bottom = -(2 * CHANNEL_MARGIN + (count - 1) * TRACK_PITCH)
    print(f"layout: {len(nets)} nets on {count} tracks")

    def track_y(net):
        return -(CHANNEL_MARGIN + track_of[net][0] * TRACK_PITCH)

    library = gdstk.Library(TOP, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(TOP)

    # Place the elements, the bottom row flipped towards the channel
    cells = {}
    for row, placed in rows.items():
        for item in placed:
            cell = item.element.cell
            cells[cell.name] = cell
            if row == "top":
                top.add(gdstk.Reference(cell, (item.x, 0), rotation=math.pi if item.mirrored else 0,
                                        x_reflection=item.mirrored))
            else:
                top.add(gdstk.Reference(cell, (item.x, bottom), rotation=math.pi if item.mirrored else 0,
                                        x_reflection=not item.mirrored))

    # Run a supply rail along the far edge of each row and extend the supply pins to it on Metal1
    rail_top = 0
    for row, placed in rows.items():
        if not rails[row]:
            continue
        reach = max(shapes_top(item.element.cell) for item in placed if item.element.kind != "cmim") + 0.3
        low, high = min(x for x, _ in rails[row]) - 0.105, max(x for x, _ in rails[row]) + 0.105
        for x, local_y in rails[row]:
            y0, y1 = (local_y, reach) if row == "top" else (bottom - reach, bottom - local_y)
            box(top, METAL1, x - 0.105, y0, x + 0.105, y1)
        y0, y1 = (reach, reach + 0.4) if row == "top" else (bottom - reach - 0.4, bottom - reach)
        box(top, METAL1, low, y0, high, y1)
        if row == "top":
            rail_top = y1

    # Share one n-well over the p-channel row
    wells = []
    for item in rows["top"]:
        if item.element.kind in ("pmos", "ntap1"):
            low, high = item.element.left, item.element.right
            wells += [item.x - high, item.x - low] if item.mirrored else [item.x + low, item.x + high]
    height = max(top_edge for item in rows["top"] if item.element.kind in ("pmos", "ntap1")
                 for (_, _), (_, top_edge) in shapes_on(item.element.cell, ACTIV))
    box(top, NWELL, min(wells) - 1.3, ACTIVE_Y - 0.35, max(wells) + 1.3, height + 0.35)

    # Route: tracks on Metal3, straps on Metal2 from the top row and on Metal4 from the bottom row
    for net, pins in nets.items():
        index, low, high = track_of[net]
        y = track_y(net)
        box(top, METAL3, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        for row, x, local_y in pins:
            if row == "top":
                box(top, METAL2, x - 0.1, y - 0.145, x + 0.1, local_y)
                square(top, VIA2, x, y, VIA)
            else:
                if local_y > DEEP:
                    # Bring a far resistor head up on Metal2 so its pads stay out of the lanes
                    box(top, METAL2, x - 0.1, bottom - local_y - 0.145, x + 0.1, bottom - PIN_DEPTH + 0.145)
                    local_y = PIN_DEPTH
                pin_y = bottom - local_y
                square(top, VIA2, x, pin_y, VIA)
                box(top, METAL3, x - 0.1, pin_y - PAD_HIGH, x + 0.1, pin_y + PAD_LOW)
                square(top, VIA3, x, pin_y, VIA)
                box(top, METAL4, x - 0.1, pin_y - 0.145, x + 0.1, y + 0.145)
                square(top, VIA3, x, y, VIA)

    # Run the lanes between the pin pads and the far edge of each row
    edge = snap(min(item.point((item.element.left, 0)) for placed in rows.values() for item in placed
                    if not item.mirrored) - 1.0)
    for row in lanes:
        for net in crossed & set(lanes[row]):
            lanes[row][net].append((row, edge, None))
    labels, crossing, lane_top = {}, {}, 0
    for row, members in lanes.items():
        layout_lanes, count = assign_tracks(members, spaced, alone=True)
        if row == "bottom":
            layout_lanes = {net: (count - 1 - index, low, high) for net, (index, low, high) in layout_lanes.items()}
        deepest = LANE_START + (count - 1) * TRACK_PITCH
        print(f"layout: {row} row holds {count} lanes")
        if row == "top":
            lane_top = deepest + TRACK_WIDTH / 2
        elif deepest > max(shapes_top(item.element.cell) for item in rows[row]):
            sys.exit(f"layout: {count} lanes do not fit in the {row} row")
        for net, (index, low, high) in layout_lanes.items():
            depth = LANE_START + index * TRACK_PITCH
            y = depth if row == "top" else bottom - depth
            box(top, METAL3, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
            labels.setdefault(net, (low, high, y))
            for _, x, local_y in members[net]:
                if local_y is None:
                    crossing.setdefault(net, []).append(y)
                    square(top, VIA2, x, y, VIA)
                else:
                    pin_y = local_y if row == "top" else bottom - local_y
                    box(top, METAL2, x - 0.1, min(y, pin_y) - 0.145, x + 0.1, max(y, pin_y) + 0.145)
                square(top, VIA2, x, y, VIA)

    for net, ys in crossing.items():
        box(top, METAL2, edge - 0.1, min(ys) - 0.145, edge + 0.1, max(ys) + 0.145)

    # Lay the capacitor plates above the top row and its lanes from the axis outwards, each over its own pins
    lift = snap(max(rail_top, lane_top) + PLATE_LIFT)
    pads = sorted((item for item in rows["top"] if item.element.kind == "cmim" and not item.mirrored),
                  key=lambda item: -item.x)
    limit, plates = -PLATE_GAP / 2, []
    for item in pads:
        element = item.element
        width, length = element.size
        low = min(item.point((span[0], 0)) for span in element.reach.values())
        high = max(item.point((span[1], 0)) for span in element.reach.values())
        x0 = snap(min(limit - 0.6 - width, low))
        y0 = lift
        jogs = []
        if x0 + width < high:
            # Run the straps outwards under the plate's edge
            for pin, layer, height in (("1", TOPMETAL1, 2.0), ("2", METAL5, 1.0)):
                x = item.point(element.pins[pin])
                jogs.append((layer, x0 + width - 1.0, y0 - height, x, y0))
            inner = [other for other in pads if x0 + width - 5.0 < other.x < item.x]
            if inner:
                sys.exit(f"layout: the plate of {item.nets} cannot reach its pins")
        for mirror in (1, -1):
            x = x0 if mirror == 1 else -(x0 + width)
            for pin, (layer, half, below) in element.straps.items():
                at = mirror * item.point(element.pins[pin])
                box(top, layer, at - half, element.pins[pin][1] - below, at + half, y0)
            top.add(gdstk.Reference(element.device, (x, y0)))
            box(top, TOPMETAL1, x - 0.3, y0 - 0.3, x + width + 0.3, y0 + length + 0.3)
            for layer, xa, ya, xb, yb in jogs:
                pad_half = 0.82 if layer == TOPMETAL1 else 0.2
                xa, xb = mirror * xa, mirror * xb
                box(top, layer, min(xa, xb) - pad_half, ya, max(xa, xb) + pad_half, yb)
        cells[element.device.name] = element.device
        limit = x0 - 0.6 - PLATE_GAP
        plates.append((item, x0, x0 + width))

    # Keep every strap clear of the other plates
    for item in pads:
        for pin, (low, high) in item.element.reach.items():
            low, high = sorted((item.point((low, 0)), item.point((high, 0))))
            clearance = 0.9 if pin == "2" else 2.0
            for other, x0, x1 in plates:
                if other is not item and low < x1 + clearance and x0 - clearance < high:
                    sys.exit(f"layout: a strap of {item.nets} runs into the plate of {other.nets}")

    # Label the ports and probed nets on their tracks or lanes
    for net in PORTS + PROBED:
        if net in track_of:
            index, low, high = track_of[net]
            y = track_y(net)
        else:
            low, high, y = labels[net]
        x = snap((low + high) / 2)
        if net in PORTS:
            box(top, METAL3_PIN, low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
            top.add(gdstk.Label(net, (x, y), layer=METAL3_PIN[0], texttype=METAL3_PIN[1]))
        top.add(gdstk.Label(net, (x, y), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    library.add(top, *top.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"layout: {OUTPUT.relative_to(ROOT)} is {x1 - x0:.1f} um by {y1 - y0:.1f} um ({(x1 - x0) * (y1 - y0):.0f} um2)")


if __name__ == "__main__":
    main()
