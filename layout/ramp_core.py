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
SHIELDED = ["g1", "o1", "s1"]
SPACED = ["vcmfb", "vbn"]

# GDS layers of the kit
ACTIV, GATPOLY, CONT, METAL1, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (31, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# Pitches and offsets in um, from the kit's rules
GRID = 0.005
PIN_PITCH = 0.51
FINGER_MAX = 5.0
TAP_EVERY = 6
ACTIVE_Y = 0.52
VIA = 0.19
TRACK_WIDTH = 0.2
TRACK_PITCH = 0.46
TRACK_GAP = 0.3
CHANNEL_MARGIN = 0.6
PAD_LOW, PAD_HIGH = 0.145, 0.615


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
        pending = DEVICES.with_suffix(".request.json")
        pending.write_text(text)
        python = os.environ.get("PYTHON_EXE", "python3")
        subprocess.run([python, str(ROOT / "layout" / "devices.py"), str(pending), str(DEVICES)], check=True)
        pending.rename(request)
    return {cell.name: cell for cell in gdstk.read_gds(str(DEVICES)).cells}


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
    name = device_name("cmim", w, l).replace("dev_", "el_")
    if name in ELEMENTS:
        return ELEMENTS[name]
    device = library[device_name("cmim", w, l)]
    cell = gdstk.Cell(name)
    offset = 3.2
    cell.add(gdstk.Reference(device, (0, offset)))
    y_pin = 1.2
    x_bottom, x_top = 0.4, 2.4

    # Take the bottom plate down on a Metal5 tab
    box(cell, METAL5, x_bottom - 0.2, y_pin - 0.31, x_bottom + 0.2, offset)
    stack_down(cell, x_bottom, y_pin)

    # Cover the MIM with TopMetal1 and drop it through TopVia1 to a Metal5 island
    box(cell, TOPMETAL1, -0.3, offset - 0.3, w + 0.3, offset + l + 0.3)
    box(cell, TOPMETAL1, x_top - 0.82, y_pin - 0.63, x_top + 0.82, offset)
    square(cell, TOPVIA1, x_top, y_pin, 0.42)
    square(cell, METAL5, x_top, y_pin, 0.62)
    stack_down(cell, x_top, y_pin)

    pins = {"1": (x_top, y_pin), "2": (x_bottom, y_pin)}
    ELEMENTS[name] = Element(cell, "cmim", pins, -0.6, w + 0.6)
    return ELEMENTS[name]


# Place the rows

class Placed:
    def __init__(self, element, nets, x, mirrored):
        self.element, self.nets, self.x, self.mirrored = element, nets, x, mirrored

    def point(self, local):
        return self.x - local[0] if self.mirrored else self.x + local[0]


def gap(first, second):
    kinds = {first.kind, second.kind}
    if "cmim" in kinds:
        return 2.0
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


def build_row(center, side):
    """Place the center elements across the axis, the side elements left of them and mirrored right."""
    placed = []
    offsets = pack([element for element, _ in center])
    left = offsets[0] + center[0][0].left if center else 0
    right = offsets[-1] + center[-1][0].right if center else 0
    shift = -(left + right) / 2
    pin_low = min((x + e.pin_span()[0] for (e, _), x in zip(center, offsets)), default=0) + shift
    pin_high = max((x + e.pin_span()[1] for (e, _), x in zip(center, offsets)), default=0) + shift
    for (element, nets), x in zip(center, offsets):
        placed.append(Placed(element, nets, snap(x + shift), False))
    if not side:
        return placed
    offsets = pack([element for element, _, _ in side])
    last = side[-1][0]
    limit_body = (left + shift) - gap(last, center[0][0] if center else last)
    limit_pin = min(pin_low, -pin_high) - PIN_PITCH
    move = min(limit_body - (offsets[-1] + last.right),
               min(limit_pin - (x + e.pin_span()[1]) for (e, _, _), x in zip(side, offsets)))
    for (element, nets_left, nets_right), x in zip(side, offsets):
        placed.append(Placed(element, nets_left, snap(x + move), False))
        placed.append(Placed(element, nets_right, snap(-(x + move)), True))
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

    # Sort the devices by row and role
    left = [d for d in devices if d["side"] == "left"]
    right = {d["local"]: d for d in devices if d["side"] == "right"}
    shared = [d for d in devices if d["side"] is None]

    def row_of(device):
        return "top" if device["kind"] in ("pmos", "cmim") else "bottom"

    rows = {}
    for row, tap in (("top", ntap), ("bottom", ptap)):
        # Controls on the axis
        center = []
        for device in shared:
            if row_of(device) == row:
                center += [(element(device), pins_of(device))] * device["fingers"]
        center = [(e, a) for e, a, _ in with_taps([(e, a, a) for e, a in center], tap)]

        # Stage 1 of both halves interleaved, each device symmetric about the axis
        stage1 = []
        for name in STAGE1:
            for device in [d for d in left if d["local"] == name and row_of(d) == row]:
                twin = right[name]
                for _ in range(device["fingers"] // 2):
                    stage1.append((element(device), pins_of(device), pins_of(device)))
                    stage1.append((element(twin), pins_of(twin), pins_of(twin)))

        # Other transistors of each half, the first in the netlist nearest the axis
        outer = []
        for device in reversed([d for d in left if d["local"] not in STAGE1 and row_of(d) == row]):
            if device["kind"] in ("nmos", "pmos"):
                twin = right[device["local"]]
                outer += [(element(device), pins_of(device), pins_of(twin))] * device["fingers"]

        # R_OS segments between their dummies, capacitors at the outer end
        resistors = [d for d in left if d["kind"] == "rppd" and row_of(d) == row]
        order = [d for d in resistors if len(set(d["pins"])) > 1]
        for index, dummy in enumerate(d for d in resistors if len(set(d["pins"])) == 1):
            order.insert(0 if index % 2 == 0 else len(order), dummy)
        order += [d for d in left if d["kind"] == "cmim" and row_of(d) == row]
        passive = [(element(d), pins_of(d), pins_of(right[d["local"]])) for d in reversed(order)]

        # The axis block ends in a tap of its own
        side = passive + with_taps(outer + stage1, tap, last=not center)
        rows[row] = build_row(center, side)
        print(f"layout: {row} row holds {len(rows[row])} elements")

    write(rows)


def with_taps(elements, tap, last=True):
    """Insert a tap before the first transistor, after every few and after the last."""
    out, count = [], 0
    for element, nets_left, nets_right in elements:
        if element.kind in ("nmos", "pmos") and count % TAP_EVERY == 0:
            out.append((tap, {"1": tap.net}, {"1": tap.net}))
        out.append((element, nets_left, nets_right))
        if element.kind in ("nmos", "pmos"):
            count += 1
    if count and last:
        out.append((tap, {"1": tap.net}, {"1": tap.net}))
    return out


def pack_tracks(nets):
    """Left-edge packing: each net one horizontal track, nets that do not overlap share one."""
    spans = sorted((min(x for _, x, _ in pins) - 0.145, max(max(x for _, x, _ in pins) + 0.145,
                    min(x for _, x, _ in pins) + 0.655), net) for net, pins in nets.items())
    ends, track_of = [], {}
    for low, high, net in spans:
        for index, end in enumerate(ends):
            if end + TRACK_GAP <= low:
                ends[index] = high
                track_of[net] = (index, low, high)
                break
        else:
            ends.append(high)
            track_of[net] = (len(ends) - 1, low, high)
    return track_of, len(ends)


def assign_tracks(nets):
    """Pack most nets; put the sensitive ones in the middle of the channel, each on its own track.

    The stage-1 nets lie between ground tracks, the first of them vss itself. The bias and
    common-mode nets only get empty tracks beside them, because a shield's capacitance slows
    their start-up.
    """
    def local(net):
        return net.split(".")[-1]

    shielded = sorted((net for net in nets if local(net) in SHIELDED), key=lambda net: (SHIELDED.index(local(net)), net))
    spaced = sorted((net for net in nets if local(net) in SPACED), key=lambda net: (SPACED.index(local(net)), net))
    others = {net: pins for net, pins in nets.items() if net not in shielded + spaced and net != "vss"}
    track_of, count = pack_tracks(others)
    upper = count // 2
    block = 2 * len(shielded) + 2 * len(spaced) + 2
    for net, (index, low, high) in track_of.items():
        if index >= upper:
            track_of[net] = (index + block, low, high)
    track_of["vss"] = (upper, 0, 0)
    first = {net: upper + 1 + 2 * order for order, net in enumerate(shielded)}
    first |= {net: upper + 2 * len(shielded) + 2 + 2 * order for order, net in enumerate(spaced)}
    for net, index in first.items():
        spans, _ = pack_tracks({net: nets[net]})
        track_of[net] = (index, *spans[net][1:])
    shields = [upper + 2 + 2 * order for order in range(len(shielded))]
    return track_of, count + block, shields


def write(rows):
    # Collect the pins of every net
    nets = {}
    for row, placed in rows.items():
        for item in placed:
            for pin, local in item.element.pins.items():
                nets.setdefault(item.nets[pin], []).append((row, snap(item.point(local)), local[1]))
    for port in PORTS + PROBED:
        if port not in nets:
            sys.exit(f"layout: {port} reaches no device")
    kinds = {}
    for placed in rows.values():
        for item in placed:
            kinds[item.element.kind] = kinds.get(item.element.kind, 0) + 1
    print("layout: drawn " + ", ".join(f"{count} {kind}" for kind, count in sorted(kinds.items())))
    track_of, count, shields = assign_tracks(nets)
    bottom = -(2 * CHANNEL_MARGIN + (count - 1) * TRACK_PITCH)
    print(f"layout: {len(nets)} nets on {count} tracks")

    def track_y(net):
        return -(CHANNEL_MARGIN + track_of[net][0] * TRACK_PITCH)


    # Run vss and the shields the whole width
    xs = [x for pins in nets.values() for _, x, _ in pins]
    edges = (snap(min(xs) - PIN_PITCH), snap(max(xs) + PIN_PITCH))
    track_of["vss"] = (track_of["vss"][0], edges[0] - 0.145, edges[1] + 0.145)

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
                pin_y = bottom - local_y
                square(top, VIA2, x, pin_y, VIA)
                box(top, METAL3, x - 0.1, pin_y - PAD_HIGH, x + 0.1, pin_y + PAD_LOW)
                square(top, VIA3, x, pin_y, VIA)
                box(top, METAL4, x - 0.1, pin_y - 0.145, x + 0.1, y + 0.145)
                square(top, VIA3, x, y, VIA)

    # Shield the sensitive tracks and tie the shields to vss at both ends
    for index in shields:
        y = -(CHANNEL_MARGIN + index * TRACK_PITCH)
        box(top, METAL3, edges[0] - 0.145, y - TRACK_WIDTH / 2, edges[1] + 0.145, y + TRACK_WIDTH / 2)
    for x in edges:
        y_top, y_low = track_y("vss"), -(CHANNEL_MARGIN + shields[-1] * TRACK_PITCH)
        box(top, METAL2, x - 0.1, y_low - 0.145, x + 0.1, y_top + 0.145)
        for y in [y_top] + [-(CHANNEL_MARGIN + index * TRACK_PITCH) for index in shields]:
            square(top, VIA2, x, y, VIA)

    # Label the ports and probed nets on their tracks
    for net in PORTS + PROBED:
        index, low, high = track_of[net]
        y, x = track_y(net), snap((low + high) / 2)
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
