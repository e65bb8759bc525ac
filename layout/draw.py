"""Op-amp and CMFB layout."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "layout"
GRID = 0.005

# GDS layers
ACTIV, POLY, CONT, NWELL = 1, 5, 6, 31
METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIA = {1: 19, 2: 29, 3: 49, 4: 66}
TOPVIA1, TOPMETAL1 = 125, 126
PIN, TEXT = 2, 25

# wiring pitches
JOG = 0.3
JOG_PITCH = 0.8
SLOT_MARGIN = 0.8
TRACK_GAP = 0.5
WIDE = {"vdd", "vss", "head", "foot", "outp", "outn", "tail"}

# Placement of each cell, left to right.
# A row entry is a device name, or (name, units) to split a device into equal units,
# or ("abba", a, b, units) for a common-centroid pair, ("abba", a, b, units, half) for one half of it,
# ("abba", a, b, units, half, c) for a half with one of c's two units at its middle,
# ("pair", a, b, units) for a common-centroid pair on one diffusion with a dummy finger at each end,
# ("mirror", entry) for an entry drawn mirrored, and "centre" or ("centre", entry) where the rows are aligned.
# Sizes and nets come from the schematic, so a changed finger count needs no edit here.
# The halves right of the centre are mirrored, and each second half of an abba swaps the sides,
# so the p side left of the centre sees what the n side sees right of it.
PLACEMENT = {
    "opamp": {
        "top": ["tap", "xmlinkp",
                ("xmhead", 2, 0), "xmpd3", "xm5p",
                ("abba", "xm4p", "xm4n", 1, 0, "xm3"),
                ("abba", "xm6p", "xm6n", 4, 0),
                "xcp", "xrzp", "centre", ("mirror", "xrzn"), ("mirror", "xcn"),
                ("mirror", ("abba", "xm6p", "xm6n", 4, 1)),
                ("mirror", ("abba", "xm4p", "xm4n", 1, 1, "xm3")),
                ("mirror", "xm5n"), ("mirror", "xmpd4"), ("mirror", ("xmhead", 2, 1)),
                "tap", "xmi1p", "xmnor3", "xmnor4", "xmi2p", "xmi3p", "xmrefp", "xmpull", "xmkeep", "tap"],
        "bottom": ["tap",
                   ("xmfoot", 2, 0),
                   ("abba", "xm7p", "xm7n", 11, 0),
                   "xm8p", ("xm0", 4, 0), ("xm0", 4, 1), "xmb1",
                   ("centre", ("pair", "xm1", "xm2", 2)),
                   ("mirror", "xmpd1"), ("mirror", ("xm0", 4, 2)), ("mirror", ("xm0", 4, 3)), ("mirror", "xm8n"),
                   ("mirror", ("abba", "xm7p", "xm7n", 11, 1)),
                   ("mirror", ("xmfoot", 2, 1)),
                   "xmlinkn", "xmfeed", "xrg", "tap",
                   "xmramp", "xmrampsw", "xmpd5", "xmsense", "xmrefn", "xmi1n", "xmnor1", "xmnor2", "xmi2n", "xmi3n", "tap"],
    },
    "cmfb": {
        "top": ["xcsp", "xrsp", "tap",
                "xm13", "xm14", "xm5",
                "xmpd2", "xmpd3",
                "tap", "xrsn", "xcsn", "xcz"],
        "bottom": ["tap",
                   ("xmfoot", 2, 0),
                   ("pair", "xm1", "xm2", 2),
                   ("xm0", 2, 0), "xmb1", ("xm0", 2, 1),
                   ("abba", "xm11", "xm12", 1), "xm10",
                   ("xm7", 2, 0), "xm6", ("xm7", 2, 1),
                   "xmpd1", "xmpd4",
                   ("xmfoot", 2, 1),
                   "tap"],
    },
}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1, datatype=0):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer, datatype=datatype))


def via_stack(cell, x, y, low, high, pad=0.4):
    """Vias from metal low to metal high at (x, y), with pads on the metals between."""
    for level in range(low, high):
        rect(cell, VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if level > low:
            rect(cell, METAL[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def microns(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    match = re.fullmatch(r"([-+0-9.eE]+)([unp]?)", text.strip())
    if not match:
        raise SystemExit(f"size {text!r} is not in microns")
    return float(match[1]) * scale.get(match[2], 1e6)


# Read the schematic

def read_cell(name):
    """Devices of one subcircuit: name -> (model, nets, parameters)."""
    text = (ROOT / "circuit" / f"{name}.spice").read_text()
    text = re.sub(r"\$.*", "", text).replace("\n+", " ")
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise SystemExit(f"circuit/{name}.spice has no subcircuit {name}")
    ports = body[1].split()
    devices = {}
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if not words[0].lower().startswith("x"):
            raise SystemExit(f"{name}: {words[0]} is no kit device and has no layout")
        nets = [word for word in words[1:] if "=" not in word]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        devices[words[0].lower()] = (nets[-1], nets[:-1], parameters)
    return ports, devices


# Kit devices

class Kit:
    def __init__(self):
        self.requests = {}

    def name(self, kind, params):
        key = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = re.sub(r"[^A-Za-z0-9_]", "p", key)
        self.requests[key] = (kind, params)
        return key

    def build(self):
        """Draw every requested device through KLayout, one PCell at a time, and read them back."""
        OUT.mkdir(parents=True, exist_ok=True)
        listing = OUT / "devices.json"
        listing.write_text(json.dumps([[key, kind, params] for key, (kind, params) in self.requests.items()]))
        python = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE")
        if not python:
            raise SystemExit("set PYTHON_EXE to a Python that has the klayout module")
        subprocess.run([python, str(ROOT / "layout" / "pcells.py"), str(listing), str(OUT / "devices.gds")], check=True)
        library = gdstk.read_gds(str(OUT / "devices.gds"))
        self.cells = {}
        for cell in library.cells:
            # Drop the PCells' pin shapes and texts; the top cell carries its own port labels.
            keep = [p for p in cell.polygons if p.datatype != PIN]
            cell.remove(*cell.polygons)
            cell.remove(*cell.labels)
            cell.add(*keep)
            self.cells[cell.name] = cell
        return library


def layer_boxes(cell, layer, datatype=0):
    return sorted((tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1])) for p in cell.polygons
                  if p.layer == layer and p.datatype == datatype)


# Slots: one device or tap, with its jogs to the channel

class Slot:
    """A placed piece of a row, in the row's frame: y grows away from the channel."""

    mirror = False
    centre = False

    def __init__(self, width):
        self.width = width
        self.jogs = []

    def jog_positions(self, count):
        middle = self.width / 2
        positions = [middle + (i - (count - 1) / 2) * JOG_PITCH for i in range(count)]
        return positions[::-1] if self.mirror else positions


# Gate bar beyond the far edge of the active, bands for the drain and source on the channel side
GATE_BAND = (-0.48, -0.18)
BAND_PITCH = 0.7


def channel_band(wf, index):
    return wf + 0.60 + index * BAND_PITCH, wf + 0.91 + index * BAND_PITCH


def kit_device(kit, name):
    """The kit cell, its active's extent, its gate fingers and its source and drain strips."""
    device = kit.cells[name]
    boxes = layer_boxes(device, ACTIV)
    # A finger narrower than a contact has wider active at its contacts, so take the extent of all of it.
    active = (min(box[0] for box in boxes), min(box[1] for box in boxes),
              max(box[2] for box in boxes), max(box[3] for box in boxes))
    height = active[3] - active[1]
    gates = [box for box in layer_boxes(device, POLY) if box[3] - box[1] > height]
    strips = [box for box in layer_boxes(device, METAL[1]) if box[1] <= active[1] + 0.05 and box[3] >= active[3] - 0.05]
    strips = sorted({(box[0], box[2]) for box in strips})
    return device, active, gates, strips


class MosSlot(Slot):
    def __init__(self, kit, model, nets, finger_width, length, fingers):
        self.kind = "pmos" if "pmos" in model else "nmos"
        self.cell = kit.name(self.kind, {"w": f"{finger_width * fingers:.3f}u", "l": f"{length:.3f}u", "ng": fingers})
        self.nets = nets
        self.finger_width, self.length, self.fingers = finger_width, length, fingers
        self.active = 0.0

    def size(self, kit):
        _, active, _, _ = kit_device(kit, self.cell)
        self.active = active[2] - active[0]
        Slot.__init__(self, max(self.active, 3 * JOG_PITCH) + SLOT_MARGIN)

    def draw(self, cell, kit, place):
        drain, gate, source, _ = self.nets
        device, active, gates, strips = kit_device(kit, self.cell)
        wf = active[3]
        offset = (self.width - self.active) / 2
        bands = {"gate": GATE_BAND, "drain": channel_band(wf, 0), "source": channel_band(wf, 1)}
        top = bands["source"][1] + 0.2

        # Local y runs from the active's far edge (0) toward the channel (top)
        def put(layer, x0, y0, x1, y1):
            place.rect(cell, layer, x0 + offset, top - y1, x1 + offset, top - y0)

        place.reference(cell, device, offset, top, x_reflection=True)
        centres = [(box[0] + box[2]) / 2 for box in gates]

        # Join the gates with a contacted poly bar
        x0 = min(gates[0][0], centres[0] - 0.2)
        x1 = max(gates[-1][2], centres[-1] + 0.2)
        put(POLY, x0, -0.52, x1, -0.10)
        for centre in centres:
            put(CONT, centre - 0.08, -0.39, centre + 0.08, -0.23)
        put(METAL[1], x0, -0.46, x1, -0.20)
        middle = (x0 + x1) / 2
        put(VIA[1], middle - 0.095, -0.425, middle + 0.095, -0.235)

        # Run drains and sources out on the channel side to their straps
        for index, (sx0, sx1) in enumerate(strips):
            band = bands["source" if index % 2 == 0 else "drain"]
            centre = (sx0 + sx1) / 2
            put(METAL[1], sx0, 0, sx1, band[1])
            put(METAL[1], centre - 0.12, band[0], centre + 0.12, band[1])
            put(VIA[1], centre - 0.095, (band[0] + band[1]) / 2 - 0.095, centre + 0.095, (band[0] + band[1]) / 2 + 0.095)
        for low, high in bands.values():
            place.rect(cell, METAL[2], 0.2, top - high, self.width - 0.2, top - low)

        # Jog each terminal's strap to the channel
        for x, (net, key) in zip(self.jog_positions(3), [(gate, "gate"), (source, "source"), (drain, "drain")]):
            low, high = bands[key]
            self.jogs.append((net, x, top - (low + high) / 2, 2))
        self.depth = top + 0.52


class PairSlot(Slot):
    """Two matched devices on one diffusion in units of an even finger count, with a dummy finger at each end.

    Every unit starts and ends on the common source, so neighbouring units share it.
    """

    def __init__(self, kit, devices, first, second, unit):
        if unit % 2:
            raise SystemExit(f"{first} and {second}: a unit on one diffusion needs an even finger count")
        (model, nets_a, parameters), (model_b, nets_b, parameters_b) = devices[first], devices[second]
        if model != model_b or parameters["w"] != parameters_b["w"] or parameters["l"] != parameters_b["l"]:
            raise SystemExit(f"{first} and {second} differ in model or size")
        if nets_a[2] != nets_b[2]:
            raise SystemExit(f"{first} and {second} share no source")
        fingers = int(parameters.get("ng", 1))
        if fingers % (2 * unit):
            raise SystemExit(f"{first}: {fingers} fingers do not split into an even number of units of {unit}")
        self.kind = "pmos" if "pmos" in model else "nmos"
        self.finger_width = microns(parameters["w"]) / fingers
        length = microns(parameters["l"])

        # Order the units ABBA BAAB and list each finger's gate and each strip's net
        units = fingers // unit
        order = []
        for i in range(0, units, 2):
            order += ["a", "b", "b", "a"] if (i // 2) % 2 == 0 else ["b", "a", "a", "b"]
        order = order[:2 * units]
        nets = {"a": nets_a, "b": nets_b}
        self.source = nets_a[2]
        self.drains = (nets_b[0], nets_a[0])
        # Tie the dummies' gates to the source: netgen drops a device shorted on every terminal, not one gated by vss.
        self.dummy_gate = self.source
        self.gates = [self.dummy_gate]
        self.strips = [self.source, self.source]
        for side in order:
            self.gates += [nets[side][1]] * unit
            self.strips += [nets[side][0] if k % 2 == 0 else self.source for k in range(unit)]
        self.gates.append(self.dummy_gate)
        self.strips.append(self.source)
        total = len(self.gates)
        self.cell = kit.name(self.kind, {"w": f"{self.finger_width * total:.3f}u", "l": f"{length:.3f}u", "ng": total})
        self.nets = [nets_a[0], nets_b[0], nets_a[1], nets_b[1], self.source, self.dummy_gate]
        self.inputs = (nets_b[1], nets_a[1])
        self.local = set()
        self.active = 0.0

    def size(self, kit):
        _, active, _, _ = kit_device(kit, self.cell)
        self.active = active[2] - active[0]
        Slot.__init__(self, self.active + 4.0)

    def draw(self, cell, kit, place):
        device, _, gates, strips = kit_device(kit, self.cell)
        if len(gates) != len(self.gates) or len(strips) != len(self.strips):
            raise SystemExit(f"{self.cell}: the kit drew {len(gates)} gates and {len(strips)} strips")
        wf = self.finger_width
        offset = (self.width - self.active) / 2
        top = wf + 0.6

        def put(layer, x0, y0, x1, y1):
            place.rect(cell, layer, x0 + offset, top - y1, x1 + offset, top - y0)

        place.reference(cell, device, offset, top, x_reflection=True)
        centres = [(box[0] + box[2]) / 2 for box in gates]
        middles = [(x0 + x1) / 2 for x0, x1 in strips]

        # Contact each run of gates of one net with its own poly bar, on the channel side
        runs, start = [], 0
        for index in range(1, len(self.gates) + 1):
            if index == len(self.gates) or self.gates[index] != self.gates[start]:
                runs.append((start, index))
                start = index
        for first, last in runs:
            x0, x1 = centres[first] - 0.15, centres[last - 1] + 0.15
            put(POLY, x0, wf + 0.10, x1, wf + 0.52)
            # Widen the end runs outward, or a dummy's pad is under the Metal1 minimum area.
            put(METAL[1], x0 - (0.2 if first == 0 else 0), wf + 0.20, x1 + (0.2 if last == len(self.gates) else 0), wf + 0.46)
            for centre in centres[first:last]:
                put(CONT, centre - 0.08, wf + 0.23, centre + 0.08, wf + 0.39)

        # Tie each dummy's gate to its outer strip, which is the source
        for strip in (strips[0], strips[-1]):
            put(METAL[1], strip[0], wf, strip[1], wf + 0.46)

        # Join the outer side's runs on Metal2 over the inner run when the inner side needs no jog
        b_gate, a_gate = self.inputs
        a_runs = [(centres[first] + centres[last - 1]) / 2 for first, last in runs if self.gates[first] == a_gate]
        b_runs = [(centres[first] + centres[last - 1]) / 2 for first, last in runs if self.gates[first] == b_gate]
        if b_gate in self.local:
            if len(b_runs) != 1:
                raise SystemExit(f"{self.cell}: the inner side needs exactly one run of gates")
            for x in a_runs:
                put(VIA[1], x - 0.095, wf + 0.235, x + 0.095, wf + 0.425)
            put(METAL[2], a_runs[0] - 0.2, wf + 0.18, a_runs[-1] + 0.2, wf + 0.48)
            a_runs = a_runs[:1]

        # Label an input that nothing else uses where it is, or jog each of its runs up to its track
        for net, spots, layer in ((a_gate, a_runs, 2 if b_gate in self.local else 1), (b_gate, b_runs, 1)):
            for x in spots:
                if net in self.local:
                    place.label(cell, net, METAL[layer], x + offset - 0.15, top - (wf + 0.46), x + offset + 0.15, top - (wf + 0.20))
                    break
                self.jogs.append((net, x + offset, top - (wf + 0.33), layer))

        # Strap sources and drains on the far side and lead them round the active's ends
        # The far straps keep every source and drain jog off the input runs and their tracks.
        b_drain, a_drain = self.drains
        columns = {a_drain: offset - 0.6, b_drain: offset + self.active + 0.6}
        ends = (offset - 1.4, offset + self.active + 1.4)
        bands = {b_drain: (-0.91, -0.60), a_drain: (-1.61, -1.30), self.source: (-2.31, -2.00)}
        for net, middle, (sx0, sx1) in zip(self.strips, middles, strips):
            low, high = bands[net]
            put(METAL[1], sx0, low, sx1, 0)
            put(METAL[1], middle - 0.12, low, middle + 0.12, high)
            put(VIA[1], middle - 0.095, (low + high) / 2 - 0.095, middle + 0.095, (low + high) / 2 + 0.095)
        for net, (low, high) in bands.items():
            spots = [m + offset for n, m in zip(self.strips, middles) if n == net]
            spots += list(ends) if net == self.source else [columns[net]]
            place.rect(cell, METAL[2], min(spots) - 0.2, top - high, max(spots) + 0.2, top - low)
            for x in (ends if net == self.source else [columns[net]]):
                self.jogs.append((net, x, top - (low + high) / 2, 2))
        self.depth = top + 2.51


class ResistorSlot(Slot):
    def __init__(self, kit, model, nets, width, length):
        self.cell = kit.name(model, {"w": f"{width:.3f}u", "l": f"{length:.3f}u", "b": 0})
        self.nets = nets[:2]
        self.body_width, self.body_length = width, length
        Slot.__init__(self, length + 1.22 + SLOT_MARGIN + 0.8)

    def size(self, kit):
        pass

    def draw(self, cell, kit, place):
        # Lay the body along the row, heads at both ends
        device = kit.cells[self.cell]
        left = 0.4 + 0.61
        base = 0.8
        place.reference(cell, device, left, base + self.body_width + 0.2, rotation=-1)
        heads = [left - 0.28, left + self.body_length + 0.28]
        if self.mirror:
            heads.reverse()
        centre_y = base + 0.2 + self.body_width / 2
        for net, x in zip(self.nets, heads):
            place.via_stack(cell, x, centre_y, 1, 2)
            place.rect(cell, METAL[2], x - 0.15, centre_y - 0.3, x + 0.15, centre_y + 0.3)
            self.jogs.append((net, x, centre_y, 2))
        self.depth = base + self.body_width + 0.8


class CapacitorSlot(Slot):
    def __init__(self, kit, nets, width, length):
        self.cell = kit.name("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
        self.top_net, self.bottom_net = nets[0], nets[1]
        self.side = width
        Slot.__init__(self, width + 1.2 + 2.2 + SLOT_MARGIN + 0.6)

    def size(self, kit):
        pass

    def draw(self, cell, kit, place):
        device = kit.cells[self.cell]
        plate = layer_boxes(device, METAL[5])[0]
        top = layer_boxes(device, TOPMETAL1)[0]
        y0 = 0.8 - plate[1]
        low = y0 + top[1]

        # Bring the top plate out to a Metal5 island beside the plate, outward when mirrored
        if self.mirror:
            x0 = self.width - 0.4 - plate[2]
            island = x0 + plate[0] - 1.6
            place.rect(cell, TOPMETAL1, island - 0.82, low, x0 + top[0] + 0.5, low + 1.64)
        else:
            x0 = 0.4 - plate[0]
            island = x0 + plate[2] + 1.6
            place.rect(cell, TOPMETAL1, x0 + top[2] - 0.5, low, island + 0.82, low + 1.64)
        place.reference(cell, device, x0, y0)
        place.rect(cell, TOPVIA1, island - 0.21, low + 0.61, island + 0.21, low + 1.03)
        place.rect(cell, METAL[5], island - 0.6, low + 0.22, island + 0.6, low + 1.42)
        self.jogs.append((self.top_net, island, low + 0.82, 5))
        self.jogs.append((self.bottom_net, x0 + (plate[0] + plate[2]) / 2, y0 + plate[1] + 0.3, 5))
        self.depth = y0 + plate[3]


class TapSlot(Slot):
    """Where the row's well or substrate tap reaches the channel."""

    def __init__(self, width=1.6):
        Slot.__init__(self, width)

    def size(self, kit):
        pass

    def draw(self, cell, kit, place):
        self.depth = 0


class CentreSlot(TapSlot):
    """Where the two rows are aligned."""

    centre = True

    def __init__(self):
        TapSlot.__init__(self, 0.0)


# Rows

class Place:
    """Maps a slot's frame into the cell: the bottom row hangs below the channel, the top row stands above it."""

    def __init__(self, x, y, up):
        self.x, self.y, self.sign = x, y, 1 if up else -1

    def point(self, x, y):
        return self.x + x, self.y + self.sign * y

    def rect(self, cell, layer, x0, y0, x1, y1, datatype=0):
        a, b = self.point(x0, y0), self.point(x1, y1)
        rect(cell, layer, a[0], a[1], b[0], b[1], datatype)

    def label(self, cell, net, layer, x0, y0, x1, y1):
        self.rect(cell, layer, x0, y0, x1, y1, PIN)
        px, py = self.point((x0 + x1) / 2, (y0 + y1) / 2)
        cell.add(gdstk.Label(net, (snap(px), snap(py)), layer=layer, texttype=TEXT))

    def via_stack(self, cell, x, y, low, high):
        px, py = self.point(x, y)
        via_stack(cell, px, py, low, high)

    def reference(self, cell, device, x, y, x_reflection=False, rotation=0):
        # The bottom row mirrors every device about the channel's axis.
        px, py = self.point(x, y)
        flip = x_reflection != (self.sign < 0)
        angle = rotation * 3.141592653589793 / 2
        if rotation and self.sign < 0:
            angle = -angle
        cell.add(gdstk.Reference(device, (snap(px), snap(py)), rotation=angle, x_reflection=flip))


def expand(entry, devices, kit):
    """Slots for one placement entry."""
    if entry == "tap":
        return [TapSlot()]
    if entry == "centre":
        return [CentreSlot()]
    if isinstance(entry, str):
        entry = (entry, 1, 0)
    if entry[0] in ("mirror", "centre"):
        slots = expand(entry[1], devices, kit)
        for slot in slots:
            setattr(slot, entry[0], True)
        if entry[0] == "centre" and len(slots) != 1:
            raise SystemExit(f"the centre {entry[1]} is more than one slot")
        return slots
    if entry[0] == "abba":
        first, second, unit = entry[1:4]
        a = expand_units(first, devices, kit, unit)
        b = expand_units(second, devices, kit, unit)
        if len(a) != len(b) or len(a) % 2:
            raise SystemExit(f"{first} and {second} do not split into an even number of equal units")
        order = []
        for i in range(0, len(a), 2):
            order += [a[i], b[i], b[i + 1], a[i + 1]] if (i // 2) % 2 == 0 else [b[i], a[i], a[i + 1], b[i + 1]]
        if len(entry) == 4:
            return order
        if len(order) % 4:
            raise SystemExit(f"{first} and {second} do not split into two balanced halves")
        half = len(order) // 2
        order = order[:half] if entry[4] == 0 else order[half:]
        if len(entry) == 6:
            centre = expand_units(entry[5], devices, kit, unit)
            if len(centre) != 2:
                raise SystemExit(f"{entry[5]} does not split into two units of {unit}")
            order.insert(len(order) // 2, centre[entry[4]])
        return order
    if entry[0] == "pair":
        return [PairSlot(kit, devices, *entry[1:4])]
    name, parts, index = entry
    return [expand_units(name, devices, kit, None, parts)[index]]


def entry_devices(entry):
    if entry in ("tap", "centre"):
        return set()
    if isinstance(entry, str):
        return {entry}
    if entry[0] in ("mirror", "centre"):
        return entry_devices(entry[1])
    if entry[0] == "abba":
        return set(entry[1:3]) | set(entry[5:6])
    if entry[0] == "pair":
        return set(entry[1:3])
    return {entry[0]}


def expand_units(name, devices, kit, unit=None, parts=1):
    model, nets, parameters = devices[name]
    if model.startswith("sg13_"):
        fingers = int(parameters.get("ng", 1))
        finger_width = microns(parameters["w"]) / fingers
        if unit is None:
            sizes = [fingers // parts + (1 if i < fingers % parts else 0) for i in range(parts)]
        else:
            if fingers % unit:
                raise SystemExit(f"{name}: {fingers} fingers do not split into units of {unit}")
            sizes = [unit] * (fingers // unit)
        if 0 in sizes:
            raise SystemExit(f"{name}: {fingers} fingers can not fill {parts} parts")
        return [MosSlot(kit, model, nets, finger_width, microns(parameters["l"]), size) for size in sizes]
    if model in ("rppd", "rhigh"):
        return [ResistorSlot(kit, model, nets, microns(parameters["w"]), microns(parameters["l"]))]
    if model == "cap_cmim":
        return [CapacitorSlot(kit, nets, microns(parameters["w"]), microns(parameters["l"]))]
    raise SystemExit(f"{name}: no layout for {model}")


def draw_cell(name, kit, rows):
    ports, devices = rows
    cell = gdstk.Cell(name)
    placement = PLACEMENT[name]
    slots = {side: [slot for entry in placement[side] for slot in expand(entry, devices, kit)] for side in ("top", "bottom")}
    placed = set().union(*(entry_devices(entry) for entry in placement["top"] + placement["bottom"]))
    missing = set(devices) - placed
    if missing:
        raise SystemExit(f"{name}: no place for {sorted(missing)}")
    return cell, slots, ports


def size_rows(slots, kit):
    """Size every slot, align the rows on their centres and request the tap strip that spans each row's taps."""
    centres, widths = {}, {}
    for side in ("top", "bottom"):
        x = 0.0
        for slot in slots[side]:
            slot.size(kit)
            if slot.centre:
                centres[side] = x + slot.width / 2
            x += slot.width
        widths[side] = x
    shift = centres.get("bottom", 0.0) - centres.get("top", 0.0)
    starts = {"top": max(shift, 0.0), "bottom": max(-shift, 0.0)}

    spans = {}
    for side, up in (("top", True), ("bottom", False)):
        x, taps = starts[side], []
        for slot in slots[side]:
            if type(slot) is TapSlot:
                taps.append((x, x + slot.width))
            x += slot.width
        if len(taps) < 2:
            raise SystemExit(f"the {side} row needs a tap at each end")
        first, last = taps[0][0] + 0.2, taps[-1][1] - 0.2
        kind = "ntap1" if up else "ptap1"
        spans[side] = (starts[side], first, last, taps, kit.name(kind, {"w": "1u", "l": f"{last - first:.3f}u"}))
    return spans


def twin(net):
    ends = {"p": "n", "n": "p"}
    return net[:-1] + ends[net[-1]] if net[-1:] in ends else None


def by_pair(names):
    order = []
    for net in names:
        if net not in order:
            order.append(net)
            if twin(net) in names and twin(net) not in order:
                order.append(twin(net))
    return order


def track_order(nets, rows, slots):
    """Channel tracks from the bottom row up.

    The pair's gate nets that only its own row reaches lie next to that row. Nets of both rows sit in the
    middle, p nets below and n nets above in mirrored order. The innermost twins lie side by side at the
    centre, so a jog of either crosses the other's track and no other, and the shared nets go between them
    and the outer twins, wide ones inside.
    """
    signals = [net for net in nets if net not in ("vdd", "vss")]
    shared = [net for net in signals if len(rows[net]) == 2]
    twins = sorted(net for net in shared if net.endswith("p") and twin(net) in shared)
    commons = [net for net in shared if net not in twins and twin(net) not in twins]
    narrow = [net for net in commons if net not in WIDE]
    wide = [net for net in commons if net in WIDE]
    below = narrow[::2] + wide[::2]
    above = wide[1::2][::-1] + narrow[1::2][::-1]
    middle = twins[:-1] + below + twins[-1:] + [twin(net) for net in twins[-1:]] + above
    middle += [twin(net) for net in reversed(twins[:-1])]

    def inputs(side):
        return [net for slot in slots[side] if isinstance(slot, PairSlot) for net in slot.inputs
                if rows[net] == {side} and net in nets]

    def near(side):
        return by_pair([net for net in signals if rows[net] == {side} and net not in inputs(side)])

    return inputs("bottom") + ["vss"] + near("bottom") + middle + near("top")[::-1] + ["vdd"] + inputs("top")[::-1]


def finish_cell(cell, slots, ports, kit, spans):
    # Find the channel's nets and the rows that reach them
    nets, rows = [], {}
    for side, row in slots.items():
        for slot in row:
            for net in getattr(slot, "nets", []) + [getattr(slot, "top_net", None), getattr(slot, "bottom_net", None)]:
                if net and net not in nets:
                    nets.append(net)
                if net:
                    rows.setdefault(net, set()).add(side)

    # Keep an input that only its pair uses off the channel
    local = set()
    for row in slots.values():
        for slot in row:
            if isinstance(slot, PairSlot):
                slot.local = {net for net in slot.inputs
                              if sum(net in getattr(other, "nets", []) for other in row) == 1 and len(rows[net]) == 1}
                # The outer side's strap runs over the inner run, so an inner side with a jog takes both to tracks.
                if slot.inputs[0] not in slot.local:
                    slot.local = set()
                local |= slot.local

    # Stack the tracks by row and by pair, supplies at the edges
    tracks, y = {}, 1.0
    for net in track_order([net for net in nets if net not in local], rows, slots):
        width = 1.0 if net in WIDE else 0.5
        tracks[net] = (y + width / 2, width)
        y += width + TRACK_GAP
    channel = y + 0.5

    # Draw each row
    jogs = []
    for side, up in (("top", True), ("bottom", False)):
        x, depth = spans[side][0], 0.0
        base = channel if up else 0.0
        level = 5 if up else 3
        for slot in slots[side]:
            place = Place(x, base, up)
            slot.draw(cell, kit, place)
            depth = max(depth, slot.depth)
            for net, jx, jy, low in slot.jogs:
                px, py = place.point(jx, jy)
                jogs.append((net, px, py, low, level))
            x += slot.width

        # Tap the row along its far edge
        _, first, last, taps, tap_name = spans[side]
        rail = "vdd" if up else "vss"
        y0 = channel + depth + 0.6 if up else -depth - 1.6
        cell.add(gdstk.Reference(kit.cells[tap_name], (snap(last), snap(y0)), rotation=3.141592653589793 / 2))
        for x0, x1 in taps:
            jogs.append((rail, (x0 + x1) / 2, y0 + 0.5, 1, level))
        if up:
            rect(cell, NWELL, taps[0][0], channel, taps[-1][1], y0 + 1.24)

    # Jog every terminal to its track
    for net, x, y, low, level in jogs:
        track_y, width = tracks[net]
        if low < level:
            via_stack(cell, x, y, low, level)
        below = y < track_y
        rect(cell, METAL[level], x - JOG / 2, y - 0.2 if below else y + 0.2, x + JOG / 2, track_y + (0.15 if below else -0.15))
        rect(cell, VIA[3] if level == 3 else VIA[4], x - 0.095, track_y - 0.095, x + 0.095, track_y + 0.095)

    # Run the tracks under their jogs and label the ports
    for net, (track_y, width) in tracks.items():
        xs = [x for jog_net, x, *_ in jogs if jog_net == net]
        if not xs:
            raise SystemExit(f"{cell.name}: net {net} reaches no device")
        x0, x1 = min(xs) - 0.4, max(xs) + 0.4
        rect(cell, METAL[4], x0, track_y - width / 2, x1, track_y + width / 2)
        if net in ports:
            rect(cell, METAL[4], x0, track_y - width / 2, x1, track_y + width / 2, PIN)
            cell.add(gdstk.Label(net, (snap(x0 + 0.2), snap(track_y)), layer=METAL[4], texttype=TEXT))
    missing = set(ports) - set(tracks) - local
    if missing:
        raise SystemExit(f"{cell.name}: ports {sorted(missing)} reach no device")
    return cell


def main():
    names = sys.argv[1:] or list(PLACEMENT)
    kit = Kit()
    drafts = {}
    for name in names:
        print(f"layout: reading circuit/{name}.spice", flush=True)
        drafts[name] = draw_cell(name, kit, read_cell(name))

    # Size the rows on the devices, then add the tap strips they need
    kit.build()
    spans = {name: size_rows(slots, kit) for name, (cell, slots, ports) in drafts.items()}
    kit.build()

    # Place, wire and write each cell
    for name, (cell, slots, ports) in drafts.items():
        finish_cell(cell, slots, ports, kit, spans[name])
        out = gdstk.Library(name, unit=1e-6, precision=1e-9)
        out.add(cell, *cell.dependencies(True))
        out.write_gds(str(OUT / f"{name}.gds"))
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"layout: wrote build/layout/{name}.gds, {x1 - x0:.1f} x {y1 - y0:.1f} um", flush=True)


if __name__ == "__main__":
    main()
