import argparse
import json
import os
import re
import struct
import subprocess
import sys
import tempfile
import zlib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "TGO": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "PolyRes": (128, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal4": (50, 25)}

# Cuts: size, space and the metal enclosure used all round
CUTS = {"Cont": (0.16, 0.20, 0.07), "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05),
        "Via3": (0.19, 0.29, 0.05)}

# ARRAY
# Each leg's units sit between those of its neighbour, and the series units
# follow their pair. The shorted dummies close both ends of the array.
COLUMNS = ["XRD1", "XRT1", "XR0a", "XRT2", "XR0b", "XS0",
           "XR1a", "XR2a", "XR1b", "XR2b", "XS1", "XS2",
           "XR3a", "XR4a", "XR3b", "XR4b", "XS3", "XS4",
           "XR5a", "XR6a", "XR5b", "XR6b", "XS5", "XS6",
           "XR7a", "XR8a", "XR7b", "XR8b", "XS7", "XRD2"]
COLUMN_GAP = 1.2            # um between units, SalBlock space and room for a drop
GROUPS = [["XNT"]] + [[f"XNL{k}", f"XNH{k}", f"XPH{k}"] for k in range(9)]
STRAP = "XWOUT"

TRACK_WIDTH = 0.6
TRACK_PITCH = 1.2
STUB_WIDTH = 2.2
DROP_WIDTH = 0.6
RAIL_WIDTH = 1.0
RAIL_PITCH = 1.8
RAIL_NETS = ["VSS", "VREFL", "VREFH", "VDDH"]
TRUNK_WIDTH = 2.0
TRUNK_PITCH = 3.0
ACTIVE_Y = 2.0              # active edge above the base of a switch row
TAP = 1.0                   # tap active size


# NETLIST AND SIZES

def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1.0)


def read_params(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name] = spice_number(value)
    return params


def evaluate(text, params):
    text = text.strip()
    if text.startswith("{"):
        return float(eval(text.strip("{}"), {"__builtins__": {}}, dict(params)))
    return spice_number(text)


def read_ladder(path, params, name="ladder"):
    """Ports and devices of the subcircuit, with w and l in um."""
    lines = Path(path).read_text().splitlines()
    ports, devices, inside = None, {}, False
    for line in lines:
        line = line.split(";")[0].strip()
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            first = next(i for i, word in enumerate(words) if "=" in word)
            values = dict(word.split("=", 1) for word in words[first:])
            devices[words[0]] = {
                "nets": words[1:first - 1], "model": words[first - 1],
                "w": round(evaluate(values["w"], params) * 1e6, 4),
                "l": round(evaluate(values["l"], params) * 1e6, 4),
                "ng": int(evaluate(values.get("ng", "1"), params)),
            }
    if ports is None:
        raise ValueError(f"no subcircuit {name} in {path}")
    return ports, devices


def pcell_specs(devices):
    """One kit PCell for each distinct device size, keyed by a cell name."""
    specs, chosen = {}, {}
    for name, device in devices.items():
        if device["model"] == "rppd":
            key = f"rppd_w{device['w']:g}_l{device['l']:g}"
            specs[key] = ("rppd", {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u", "b": "0"})
        else:
            kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[device["model"]]
            key = f"{kind}_w{device['w']:g}_l{device['l']:g}_ng{device['ng']}"
            specs[key] = (kind, {"w": f"{device['w']:g}u", "l": f"{device['l']:g}u", "ng": str(device["ng"])})
        chosen[name] = key.replace(".", "p")
    return {key.replace(".", "p"): spec for key, spec in specs.items()}, chosen


# KIT PCELLS
# Runs under KLayout's Python. The cells are made one after another and
# copied into static cells, so the GDS holds no library proxies.

def write_pcells(specs_path, out_path):
    sys.path.insert(0, str(KLAYOUT_TECH / "python"))
    sys.path.insert(0, str(KLAYOUT_TECH / "python/pycell4klayout-api/source/python"))
    import pya
    import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

    specs = json.loads(Path(specs_path).read_text())
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    proxies = []
    for key, (pcell, params) in specs.items():
        proxy = layout.create_cell(pcell, "SG13_dev", params)
        if proxy is None:
            raise RuntimeError(f"SG13_dev has no PCell {pcell}")
        static = layout.create_cell(key)
        static.copy_tree(proxy)
        proxies.append(proxy.cell_index())
    for index in proxies:
        layout.delete_cell(index)
    layout.write(out_path)


# Drawn in this order, each with a colour and a KLayout stipple (0 solid, 5 and 9 hatched)
PICTURE_LAYERS = [("NWell", 0xc8e6c9, 9), ("Activ", 0x2e7d32, 0), ("PolyRes", 0xe57373, 0), ("GatPoly", 0xd32f2f, 0),
                  ("Metal1", 0x1565c0, 5), ("Metal2", 0xad1457, 5), ("Metal3", 0xef6c00, 9),
                  ("Metal4", 0x6a1b9a, 9)]


def write_picture(gds_path, png_path, width=560):
    from klayout import lay

    view = lay.LayoutView()
    view.load_layout(str(gds_path), False)
    view.clear_layers()
    for name, colour, stipple in PICTURE_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = "{}/{}@1".format(*LAYERS[name])
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png_path), width, height, 0, 0, 0, box.enlarged(2.0, 2.0), False)

    # Name the generator in a tEXt chunk right after the header chunk
    data = Path(png_path).read_bytes()
    text = b"Software\0tools/ladder_layout.py --picture, from " + Path(gds_path).name.encode()
    chunk = b"tEXt" + text
    Path(png_path).write_bytes(data[:33] + struct.pack(">I", len(text)) + chunk
                               + struct.pack(">I", zlib.crc32(chunk)) + data[33:])


def make_pcells(specs, folder):
    folder.mkdir(parents=True, exist_ok=True)
    specs_path, gds_path = folder / "pcells.json", folder / "pcells.gds"
    specs_path.write_text(json.dumps(specs, indent=1))
    python = os.environ.get("PYTHON_EXE", "python3")
    environment = {**os.environ, "KLAYOUT_PATH": str(KLAYOUT_TECH)}
    subprocess.run([python, __file__, "--pcells", str(specs_path), str(gds_path)], check=True, env=environment)
    return gds_path


# DRAWING

class Canvas:
    """Rectangles in um into the top cell, through a mirror about y = base for the lower row."""

    def __init__(self, cell, gdstk):
        self.cell, self.gdstk = cell, gdstk
        self.base, self.sign = 0.0, 1

    def y(self, value):
        return self.base + self.sign * value

    def rect(self, layer, x1, y1, x2, y2):
        x1, x2 = snap(x1), snap(x2)
        y1, y2 = sorted((snap(self.y(y1)), snap(self.y(y2))))
        layer, datatype = LAYERS[layer]
        self.cell.add(self.gdstk.rectangle((x1, y1), (x2, y2), layer=layer, datatype=datatype))
        return (x1, y1, x2, y2)

    def cuts(self, cut, x1, y1, x2, y2):
        """As many cuts as fit in the box, centred, with their enclosure inside it."""
        size, space, enclosure = CUTS[cut]
        x1, x2 = x1 + enclosure, x2 - enclosure
        y1, y2 = sorted((y1, y2))
        y1, y2 = y1 + enclosure, y2 - enclosure
        columns = int((x2 - x1 + space + 1e-6) // (size + space))
        rows = int((y2 - y1 + space + 1e-6) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {cut} in ({x1}, {y1}, {x2}, {y2})")
        x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(x0 + i * (size + space)), snap(y0 + j * (size + space))
                self.rect(cut, x, y, snap(x + size), snap(y + size))

    def place(self, cell, x, y):
        self.cell.add(self.gdstk.Reference(cell, (x, self.y(y)), x_reflection=self.sign < 0))

    def label(self, layer, text, x, y):
        layer_number, datatype = TEXT[layer]
        self.cell.add(self.gdstk.Label(text, (x, self.y(y)), layer=layer_number, texttype=datatype))


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


def shapes(cell, layer):
    """Bounding boxes of one layer of a PCell, sorted by x."""
    boxes = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x1, y1), (x2, y2) = polygon.bounding_box()
        boxes.append((round(x1, 4), round(y1, 4), round(x2, 4), round(y2, 4)))
    return sorted(set(boxes))


def transistor(canvas, cell, x, drain_net, drains):
    """A multi-finger switch at x, gate and drain toward the row base, source away from it."""
    canvas.place(cell, x, ACTIVE_Y)
    stripes = [box for box in shapes(cell, LAYERS["Metal1"]) if box[3] - box[1] > 1.0]
    gates = [box for box in shapes(cell, LAYERS["GatPoly"]) if box[3] - box[1] > 1.0]
    active = max(shapes(cell, LAYERS["Activ"]), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    finger = active[3] - active[1]
    top = ACTIVE_Y + finger

    # GATE BAR
    poly_low = ACTIVE_Y + gates[0][1]
    canvas.rect("GatPoly", x + gates[0][0], poly_low - 0.40, x + gates[-1][2], poly_low + 0.02)
    for gate in gates:
        centre = x + (gate[0] + gate[2]) / 2
        canvas.rect("Cont", snap(centre - 0.08), poly_low - 0.30, snap(centre + 0.08), poly_low - 0.14)
    gate_bar = (x + gates[0][0], poly_low - 0.35, x + gates[-1][2], poly_low - 0.09)
    canvas.rect("Metal1", *gate_bar)

    # SOURCES UP, DRAINS DOWN
    sources = stripes[0::2]
    for stripe in sources:
        canvas.rect("Metal1", x + stripe[0], top, x + stripe[2], top + 0.9)
    source_bar = (x + sources[0][0], top + 0.5, x + sources[-1][2], top + 0.9)
    canvas.rect("Metal1", *source_bar)
    for stripe in stripes[1::2]:
        centre = x + (stripe[0] + stripe[2]) / 2
        column = (snap(centre - 0.145), ACTIVE_Y + 0.05, snap(centre + 0.145), top - 0.05)
        canvas.rect("Metal1", *column)
        canvas.cuts("Via1", *column)
        canvas.rect("Metal2", column[0], 0.0, column[2], top - 0.05)
    drains.append((drain_net, x + stripes[1::2][0][0] - 0.07, x + stripes[1::2][-1][2] + 0.07))
    return (x + active[0], x + active[2]), gate_bar, source_bar, top


def tap(canvas, x, well):
    box = (x, ACTIVE_Y, x + TAP, ACTIVE_Y + TAP)
    canvas.rect("Activ", *box)
    if not well:
        canvas.rect("pSD", x - 0.18, ACTIVE_Y - 0.18, x + TAP + 0.18, ACTIVE_Y + TAP + 0.18)
    canvas.cuts("Cont", *box)
    canvas.rect("Metal1", *box)
    return box


def riser(canvas, net, x, y, rails):
    """M2 from a bar at height y up to the net's rail."""
    low, high = rails[net]
    canvas.rect("Metal2", x - 0.3, y - 0.2, x + 0.3, high)
    canvas.cuts("Via1", x - 0.3, y - 0.2, x + 0.3, y + 0.2)
    canvas.cuts("Via2", x - 0.3, low, x + 0.3, high)


def switch_group(canvas, layout, names, devices, chosen, x, rails, gate_labels):
    """One leg's switches in a row: substrate tie, NMOS, then PMOS in its well with its tie."""
    cursor, drains, tops = x, [], []
    tap(canvas, cursor, well=False)
    riser(canvas, "VSS", cursor + TAP / 2, ACTIVE_Y + TAP / 2, rails)
    cursor += TAP + 1.0
    for name in names:
        device = devices[name]
        drain, gate, source, bulk = device["nets"][:4]
        pmos = device["model"].endswith("pmos")
        if pmos:
            cursor += 1.4
        active, gate_bar, source_bar, top = transistor(canvas, layout[chosen[name]], cursor, drain, drains)
        riser(canvas, source, (source_bar[0] + source_bar[2]) / 2, (source_bar[1] + source_bar[3]) / 2, rails)
        cursor = active[1] + 1.0
        if gate in rails:
            # A switch that is always on takes its gate from the supply rail beside it.
            canvas.rect("Metal1", gate_bar[0], gate_bar[1], active[1] + 1.2, gate_bar[3])
            riser(canvas, gate, active[1] + 0.9, (gate_bar[1] + gate_bar[3]) / 2, rails)
            cursor = active[1] + 1.6
        else:
            gate_labels.append((gate, (gate_bar[0] + gate_bar[2]) / 2, (gate_bar[1] + gate_bar[3]) / 2))
        if pmos:
            well_tap = tap(canvas, cursor, well=True)
            riser(canvas, bulk, cursor + TAP / 2, ACTIVE_Y + TAP / 2, rails)
            canvas.rect("NWell", active[0] - 0.62, ACTIVE_Y - 0.62, well_tap[2] + 0.62, top + 0.62)
            cursor = well_tap[2] + 1.0
        tops.append(top)
    canvas.rect("TGO", x - 0.8, ACTIVE_Y - 1.0, cursor, max(tops) + 0.7)
    return drains[0][0], min(pin[1] for pin in drains), max(pin[2] for pin in drains), cursor + 0.4


def draw_strap(canvas, cell, nets, gaps, used, cursor, drops):
    """The output strap resistor, its near end dropped to the channel at a free gap."""
    gap = min(g for g in gaps if g > cursor + 2.0 and g not in used)
    used.add(gap)
    heads = shapes(cell, LAYERS["Metal1"])
    x = snap(gap - (heads[0][0] + heads[0][2]) / 2)
    y = ACTIVE_Y + 0.43
    canvas.place(cell, x, y)
    near = (x + heads[0][0], y + heads[0][1], x + heads[0][2], y + heads[0][3])
    far = (x + heads[-1][0], y + heads[-1][1], x + heads[-1][2], y + heads[-1][3])
    canvas.rect("Metal2", gap - DROP_WIDTH / 2, 0.0, gap + DROP_WIDTH / 2, near[3])
    canvas.cuts("Via1", gap - DROP_WIDTH / 2, near[1], gap + DROP_WIDTH / 2, near[3])
    drops.append((nets[0], gap, DROP_WIDTH))
    canvas.rect("Metal2", far[0], far[1], far[2], far[3] + 1.0)
    canvas.cuts("Via1", *far)
    canvas.label("Metal2", nets[1], (far[0] + far[2]) / 2, far[3] + 0.5)
    return far[2] + 1.0


def column_sides(devices):
    """Top or bottom for each array net: the unit ends alternate, starting with n0 on top."""
    sides, changed = {"n0": 1}, True
    units = [device["nets"][:2] for name, device in devices.items()
             if device["model"] == "rppd" and name != STRAP and device["nets"][0] != device["nets"][1]]
    while changed:
        changed = False
        for a, b in units:
            for one, other in ((a, b), (b, a)):
                if one in sides and other not in sides:
                    sides[other], changed = -sides[one], True
                elif one in sides and sides[other] == sides[one]:
                    raise ValueError(f"units at {one} and {other} can't alternate")
    return sides


def assign_tracks(spans):
    """Left-edge packing of net spans into channel tracks."""
    tracks, ends = {}, []
    for net, (left, right) in sorted(spans.items(), key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if end + STUB_WIDTH + 0.8 < left:
                tracks[net], ends[index] = index, right
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def build(sizes, schematic, out, work):
    import gdstk

    params = read_params(sizes)
    ports, devices = read_ladder(schematic, params)
    specs, chosen = pcell_specs(devices)
    unknown = (set(COLUMNS) | {name for group in GROUPS for name in group} | {STRAP}) - set(devices)
    if unknown:
        raise ValueError(f"the schematic has no {sorted(unknown)}")
    library = gdstk.read_gds(str(make_pcells(specs, work)))
    layout = {cell.name: cell for cell in library.cells}

    top = gdstk.Cell("ladder")
    canvas = Canvas(top, gdstk)
    sides = column_sides(devices)
    unit = layout[chosen[COLUMNS[0]]]
    heads = shapes(unit, LAYERS["Metal1"])
    head_boxes = {-1: heads[0], 1: heads[-1]}
    pitch = snap(devices[COLUMNS[0]]["w"] + COLUMN_GAP)
    stub_width = min(STUB_WIDTH, heads[0][2] - heads[0][0])
    width = len(COLUMNS) * pitch

    # Drops from the switch rows land halfway between two stubs. The gaps go
    # on past the array, where the output strap may have to sit.
    gaps = [snap(c * pitch + (heads[0][2] + pitch + heads[0][0]) / 2) for c in range(-1, 2 * len(COLUMNS))]

    # RESISTOR ARRAY
    stubs = {1: [], -1: []}
    for c, name in enumerate(COLUMNS):
        x = c * pitch
        canvas.place(unit, x, 0.0)
        centre = x + (heads[0][0] + heads[0][2]) / 2
        first, second = devices[name]["nets"][:2]
        upper = first if sides.get(first, 1) == 1 else second
        ends = {1: upper, -1: second if upper == first else first}
        for side, head in head_boxes.items():
            canvas.cuts("Via1", snap(centre - stub_width / 2), head[1], snap(centre + stub_width / 2), head[3])
            stubs[side].append((ends[side], centre, stub_width, head[1], head[3]))

    # SWITCH ROWS
    # The upper row serves the legs whose switch node is on top, the lower row
    # the others. Each row is drawn at its own origin and moved out past its
    # channel once the channel's tracks are known.
    rows = {1: [], -1: []}
    for group in GROUPS:
        drain = devices[group[0]]["nets"][0]
        legs = [c for c, name in enumerate(COLUMNS) if drain in devices[name]["nets"][:2]]
        rows[sides[drain]].append((sum(legs) / len(legs) * pitch, group))
    strap = devices[STRAP]
    rows[sides[strap["nets"][0]]].append((width, [STRAP]))
    tallest = max(devices[name]["w"] / devices[name]["ng"] for group in GROUPS for name in group)
    rails = {net: (ACTIVE_Y + tallest + 2.0 + index * RAIL_PITCH,
                   ACTIVE_Y + tallest + 2.0 + index * RAIL_PITCH + RAIL_WIDTH) for index, net in enumerate(RAIL_NETS)}
    trunks = {net: -6.0 - index * TRUNK_PITCH for index, net in enumerate(RAIL_NETS)}

    scratch, drops = {}, {1: [], -1: []}
    for side in (1, -1):
        scratch[side] = gdstk.Cell(f"row{side}")
        canvas.cell, canvas.base, canvas.sign = scratch[side], 0.0, side
        cursor, used, gate_labels = 0.0, set(), []
        for target, group in sorted(rows[side], key=lambda item: item[0]):
            if group == [STRAP]:
                cursor = draw_strap(canvas, layout[chosen[STRAP]], strap["nets"], gaps, used, cursor, drops[side])
                continue
            net, left, right, cursor = switch_group(
                canvas, layout, group, devices, chosen, max(cursor, snap(target - 6.0)), rails, gate_labels)
            gap = min((g for g in gaps if g not in used),
                      key=lambda g: 0 if left <= g <= right else min(abs(g - left), abs(g - right)))
            used.add(gap)
            canvas.rect("Metal2", min(left, gap - DROP_WIDTH / 2), 0.0, max(right, gap + DROP_WIDTH / 2), 0.7)
            drops[side].append((net, gap, DROP_WIDTH))
        for net, x, y in gate_labels:
            canvas.label("Metal1", net, x, y)
        for net, (low, high) in rails.items():
            canvas.rect("Metal3", trunks[net] - TRUNK_WIDTH / 2, low, cursor, high)
            canvas.cuts("Via3", trunks[net] - TRUNK_WIDTH / 2, low, trunks[net] + TRUNK_WIDTH / 2, high)

    # CHANNELS
    canvas.cell, canvas.base, canvas.sign = top, 0.0, 1
    bases = {}
    for side in (1, -1):
        spans = {}
        for net, x, *_ in stubs[side] + drops[side]:
            left, right = spans.get(net, (x, x))
            spans[net] = (min(left, x), max(right, x))
        if "VSS" in spans:
            spans["VSS"] = (trunks["VSS"], spans["VSS"][1])
        tracks, count = assign_tracks(spans)
        edge = head_boxes[side][3] if side == 1 else head_boxes[side][1]
        bases[side] = edge + side * (3.0 + count * TRACK_PITCH)

        def track(net):
            y = edge + side * (1.5 + tracks[net] * TRACK_PITCH)
            return sorted((y, y + side * TRACK_WIDTH))

        for net, (left, right) in spans.items():
            y1, y2 = track(net)
            x1 = trunks["VSS"] - TRUNK_WIDTH / 2 if net == "VSS" else left - STUB_WIDTH / 2
            canvas.rect("Metal3", x1, y1, right + STUB_WIDTH / 2, y2)
        for net, x, stub, head_low, head_high in stubs[side]:
            y1, y2 = track(net)
            canvas.rect("Metal2", x - stub / 2, min(head_low, y1), x + stub / 2, max(head_high, y2))
            canvas.cuts("Via2", x - stub / 2, y1, x + stub / 2, y2)
        for net, x, drop in drops[side]:
            y1, y2 = track(net)
            canvas.rect("Metal2", x - drop / 2, min(y1, bases[side]), x + drop / 2, max(y2, bases[side]))
            canvas.cuts("Via2", x - drop / 2, y1, x + drop / 2, y2)
        if "VSS" in spans:
            y1, y2 = track("VSS")
            canvas.cuts("Via3", trunks["VSS"] - TRUNK_WIDTH / 2, y1, trunks["VSS"] + TRUNK_WIDTH / 2, y2)

    # ROWS INTO PLACE
    for side in (1, -1):
        for polygon in scratch[side].polygons:
            top.add(polygon.translate(0, bases[side]))
        for reference in scratch[side].references:
            reference.origin = (reference.origin[0], reference.origin[1] + bases[side])
            top.add(reference)
        for label in scratch[side].labels:
            label.origin = (label.origin[0], label.origin[1] + bases[side])
            top.add(label)

    # TRUNKS
    for net, x in trunks.items():
        low = bases[-1] - rails[net][1]
        high = bases[1] + rails[net][1]
        canvas.rect("Metal4", x - TRUNK_WIDTH / 2, low, x + TRUNK_WIDTH / 2, high)
        canvas.label("Metal4", net, x, (low + high) / 2)

    missing = set(ports) - {label.text for label in top.labels}
    if missing:
        raise ValueError(f"ports with no label: {sorted(missing)}")
    library_out = gdstk.Library("ladder, generated by tools/ladder_layout.py", unit=1e-6, precision=1e-9)
    library_out.add(top, *top.dependencies(True))
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    library_out.write_gds(str(out))
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws the R-2R ladder and its switches.")
    parser.add_argument("--sizes", default=str(ROOT / "spice/sizes.spice"))
    parser.add_argument("--schematic", default=str(ROOT / "spice/ladder.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/layout/ladder.gds"))
    parser.add_argument("--picture", metavar="PNG", help="draws the GDS given by --out into a PNG (KLayout's Python)")
    parser.add_argument("--pcells", nargs=2, metavar=("SPECS", "GDS"), help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    if args.pcells:
        write_pcells(*args.pcells)
        return
    if args.picture:
        write_picture(args.out, args.picture)
        return
    with tempfile.TemporaryDirectory() as work:
        top = build(args.sizes, args.schematic, args.out, Path(work))
    (x1, y1), (x2, y2) = top.bounding_box()
    print(f"{args.out}: {x2 - x1:.1f} x {y2 - y1:.1f} um")


if __name__ == "__main__":
    main()
