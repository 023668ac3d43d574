"""Slice pair layout"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

# KLayout's own Python has no gdstk, and it only runs klayout_step
try:
    import gdstk
except ImportError:
    gdstk = None

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist"
GDS = ROOT / "build" / "gds" / "slice_pair.gds"
LVS = ROOT / "build" / "lvs" / "slice_pair.sp"
PNG = ROOT / "doc" / "slice_pair_layout.png"
KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"

# GDS layers of the kit
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL, NBULAY, SUBSTRATE = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0), (32, 0), (40, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0)]
LABELS = {0: (8, 25), 3: (50, 25)}

# Wiring grid in um, on the kit's 5 nm grid
WIRE, VIA, PITCH, PAD = 0.29, 0.19, 0.6, 0.5
TRACK_PITCH = 1.0
CRITICAL_SPACE = 0.6
GAP, AXIS_GAP, FEED_WIDTH = 0.4, 0.5, 1.2
ACTIVE_Y = 0.6
SPINE_WIDTH = 1.0
# Metal indices: straps down into a channel on Metal3, straps up on Metal5, tracks on Metal4
STRAP_DOWN, STRAP_UP, TRACK = 2, 4, 3
RAIL = {"nmos": "VSS", "pmos": "VDD", "rppd": "VSS"}
# Supply spines at both outer edges join the rails: VSS on Metal5, VDD on Metal3
SPINE = {"VSS": (1.5, 4), "VDD": (3.0, 2)}
# Nets whose tracks go nearest their rows
CRITICAL = {"upper_outp", "upper_outn", "POP", "PON", "xlower.iwg", "xupper.iwg", "lower_right", "upper_left"}
# Differential nets of the comparator, drawn alike
MATCHED = [("xcmp.da", "xcmp.db"), ("xcmp.xa", "xcmp.xb"), ("xcmp.ea", "xcmp.eb"), ("xcmp.ca", "xcmp.cb"),
           ("xcmp.sa", "xcmp.sb"), ("xcmp.cl", "xcmp.cr")]
# Nets of the two slices whose decisions race each other, drawn alike
MIRRORED = [("xlatch.sense_a", "xlatch.sense_b"), ("WR0", "WL1"), ("lower_flag", "upper_flag"),
            ("xlower.flag_b", "xupper.flag_b"), ("xlower.xcmp.oa", "xupper.xcmp.oa"), ("xlower.xcmp.ob", "xupper.xcmp.ob")]
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}

# Floorplan, rows from top to bottom with a channel of tracks between each two
# A row holds one kind of device, its pads face the channel on its "gate" side ("up" or "down") and its tap
# rail lies on the far side. Nets listed under "far" take the channel past the rail instead. "center" items
# sit once on the pair's axis, "side" items are the lower slice's from the axis outward, and the upper slice
# mirrors them. A tuple is a matched group: "common" for a common centroid, "inter" for an interdigitated
# pair. ("feed", net) or ("feed", device, pin) reserves a slot where a net crosses the row, and a far net
# is named the same way, by its name or by a device's pin (0 drain, 1 gate, 2 source). ("space", um) leaves
# an empty slot, so the comparator's NMOS lines up under its PMOS.
ROWS = [
    # preamp loads and tails
    {"gate": "down", "side": ["xpre.xr1", "xpre.xr2", "xpre.xtd", "xpre.xt1", "xpre.xt2",
                              "xwin.xcu", "xwin.xcl", "xwin.xtl", "xwin.xtu"]},
    # preamp sources
    {"gate": "down", "far": [("xpre.xsd", 0)],
     "side": [("feed", "xpre.xr1", 1), ("feed", "xpre.xr2", 1), "xpre.xs1", "xpre.xsd", "xpre.xs2",
              ("feed", "xpre.xm1", 2), ("feed", "xpre.xm3", 2), ("feed", "xwin.xu1", 2), ("feed", "xwin.xl1", 2)]},
    # window pairs and preamp inputs, the summing current on the far side
    {"gate": "up", "far": [("xwin.xd", 0), ("xwin.xdd", 0)],
     "side": [("inter", "xwin.xu1", "xwin.xu2"), ("inter", "xwin.xl1", "xwin.xl2"),
              ("common", "xpre.xm1", "xpre.xm2", "xpre.xm3", "xpre.xm4"), "xpre.xn1", "xpre.xn4"]},
    # summing diodes, the comparator's copy beside its diode and Iref beside the copy
    {"gate": "up", "far": [("xcmp.xcr", 0), ("xcmp.xcl", 0), ("xcmp.xcopy", 0), ("xcmp.xref", 0), ("xcmp.xref", 1)],
     "side": ["xcmp.xcr", "xcmp.xcl", "xwin.xd", "xcmp.xcopy", "xcmp.xref", "xcmp.xmatcha", "xcmp.xmatchb",
              "xwin.xdd"]},
    # comparator and latch PMOS, the copies and the first stage's inner nodes on the far side
    {"gate": "down", "far": [("xcmp.xcr", 0), ("xcmp.xcl", 0), ("xcmp.xcopy", 0), ("xcmp.xref", 0),
                             ("xcmp.xia", 0), ("xcmp.xib", 0), "CMP", "VSS", "IL", "IR"],
     "center": ["xlatch.xsense_pa", "xlatch.xrestore_a", "xlatch.xdrive_pa", "xlatch.xdrive_pb",
                "xlatch.xrestore_b", "xlatch.xsense_pb"],
     "side": ["xcmp.xbr", "xcmp.xsr", "xcmp.xsl", "xcmp.xbl", "xcmp.xbp2", "xcmp.xbp1", "xcmp.xdp", "xcmp.xpa",
              "xcmp.xqa", "xcmp.xqb", "xcmp.xpb", "xcmp.xcasa", "xcmp.xka", "xcmp.xia", "xcmp.xtail", "xcmp.xkeep",
              "xcmp.xib", "xcmp.xkb", "xcmp.xcasb"]},
    # comparator and latch NMOS
    {"gate": "up",
     "center": ["xlatch.xdrive_na", "xlatch.xsense_na", "xlatch.xreset_a",
                ("inter", "xlatch.xcross_a", "xlatch.xcross_b"), "xlatch.xreset_b", "xlatch.xsense_nb",
                "xlatch.xdrive_nb"],
     "side": ["xcmp.xbn2", ("space", 7.5), "xcmp.xbn1", "xcmp.xdn", "xcmp.xna", "xcmp.xnb", ("space", 4.2),
              "xcmp.xsa", "xcmp.xza", "xcmp.xra", "xcmp.xrb", "xcmp.xzb", "xcmp.xsb"]},
]


def microns(text):
    scale = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}
    number = re.fullmatch(r"([-+.\deE]+)([fpnum]?)\w*", text.lower())
    return float(number[1]) * scale.get(number[2], 1e6)


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def read_netlist(path, subckts):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text.strip() and not text.lstrip().startswith("*"):
            lines.append(text)
    body = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            read_netlist(path.parent / words[1].strip("\"'"), subckts)
        elif keyword == ".subckt":
            body = subckts[words[1]] = {"ports": words[2:], "elements": []}
        elif keyword == ".ends":
            body = None
        elif body is not None:
            body["elements"].append(words)
    return subckts


def flatten(subckts, name, prefix, nets, devices):
    body = subckts[name]
    if len(nets) != len(body["ports"]):
        sys.exit(f"{prefix or name}: {len(nets)} nets for the {len(body['ports'])} ports of {name}")
    local = dict(zip(body["ports"], nets))
    for words in body["elements"]:
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words if "=" not in word]
        model = nodes[-1]
        pins = [local.get(net, prefix + net) for net in nodes[1:-1]]
        if nodes[0][0] in "xX" and model not in MODELS:
            if model not in subckts:
                read_netlist(NETLIST / f"{model}.sp", subckts)
            flatten(subckts, model, prefix + nodes[0] + ".", pins, devices)
        elif model in MODELS:
            devices[prefix + nodes[0]] = {"kind": MODELS[model], "pins": pins, "params": params}
        elif nodes[0].lower().startswith("cwire"):
            continue
        else:
            sys.exit(f"{prefix}{nodes[0]} is an ideal element, which the layout cannot draw")


def parts_of(name, device, count):
    """Split a transistor into count equal parts of whole fingers."""
    params = device["params"]
    if device["kind"] == "rppd":
        # put a supply end away from the channel, so the long strap is not on a signal
        ends = sorted(device["pins"][:2], key=lambda net: net in RAIL.values())
        return [{"device": name, "kind": "rppd", "spec": ("rppd", params["w"], params["l"], params.get("b", "0")),
                 "nets": ends}]
    fingers = int(params.get("ng", "1"))
    finger = microns(params["w"]) / fingers
    if abs(snap(finger, 0.01) - finger) > 1e-6:
        print(f"  {name}: finger width {finger:.4f} um is set to the 10 nm grid")
    finger, each = snap(finger, 0.01), fingers // count
    drain, gate, source = device["pins"][:3]
    spec = (device["kind"], f"{round(finger * each, 3):g}u", params["l"], str(each))
    return [{"device": name, "kind": device["kind"], "spec": spec, "nets": [gate, drain, source]} for _ in range(count)]


def group_parts(kind, names, devices):
    """Parts of a matched group in their order, with a shorted dummy at both ends.

    An interdigitated pair alternates finger by finger. A common-centroid group takes each device in halves,
    or finger by finger where its finger count is odd, and mirrors the second half of the sequence.
    """
    fingers = [int(devices[name]["params"].get("ng", "1")) for name in names]
    split = [2 if kind == "common" and count % 2 == 0 else count for count in fingers]
    pools = [parts_of(name, devices[name], count) for name, count in zip(names, split)]
    order = []
    for turn in range(max(split)):
        sequence = [pool for pool in pools if pool]
        order += [pool.pop() for pool in (sequence if turn % 2 == 0 else sequence[::-1])]
    dummy = dict(order[0], device=None, nets=[RAIL[order[0]["kind"]]] * 3)
    return [dummy, *order, dict(dummy)]


def row_parts(items, prefix, devices, placed):
    parts = []
    for item in items:
        if isinstance(item, tuple) and item[0] == "space":
            parts.append({"device": None, "space": item[1], "kind": "space", "nets": []})
            continue
        if isinstance(item, tuple) and item[0] == "feed":
            net = devices[prefix + item[1]]["pins"][item[2]] if len(item) == 3 else item[1]
            parts.append({"device": None, "feed": net, "kind": "feed", "nets": [net]})
            continue
        names = [prefix + name for name in (item[1:] if isinstance(item, tuple) else [item])]
        missing = [name for name in names if name not in devices]
        if missing:
            print(f"  not in the netlist, left out: {', '.join(missing)}")
            names = [name for name in names if name in devices]
        placed.update(names)
        if isinstance(item, tuple) and len(names) > 1:
            group = group_parts(item[0], names, devices)
            # share one dummy between two matched groups side by side
            if parts and parts[-1]["device"] is None and parts[-1].get("spec") == group[0]["spec"]:
                group = group[1:]
            parts += group
        else:
            parts += [part for name in names for part in parts_of(name, devices[name], 1)]
    return parts


def make_pcells(specs):
    """Generate every device in KLayout, one PCell after the other, into one GDS file."""
    folder = ROOT / "build" / "pcells"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "specs.json").write_text(json.dumps(specs))
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_TECH), SLICE_PAIR_STEP="pcells",
                       SLICE_PAIR_FOLDER=str(folder))
    subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).resolve())], env=environment, check=True)
    return folder / "pcells.gds"


def klayout_step():
    """Runs inside KLayout: the PCells, or the picture of the finished layout."""
    import pya
    folder = Path(os.environ["SLICE_PAIR_FOLDER"])
    if os.environ["SLICE_PAIR_STEP"] == "pcells":
        layout, out = pya.Layout(), pya.Layout()
        layout.technology_name = "sg13g2"
        for name, pcell, params in json.loads((folder / "specs.json").read_text()):
            out.create_cell(name).copy_tree(layout.create_cell(pcell, "SG13_dev", params))
        out.write(str(folder / "pcells.gds"))
        return
    view = pya.LayoutView()
    view.load_layout(str(GDS), "sg13g2")
    view.load_layer_props(str(KLAYOUT_TECH / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1200
    view.save_image(str(PNG), width, max(200, int(width * box.height() / box.width())))


def rect(cell, x0, y0, x1, y1, layer):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def square(cell, x, y, size, layer):
    rect(cell, x - size / 2, y - size / 2, x + size / 2, y + size / 2, layer)


def shapes_on(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return sorted({(round(a[0], 3), round(a[1], 3), round(b[0], 3), round(b[1], 3)) for a, b in boxes})


def device_cell(name, pcell, kind):
    """The PCell with its gate, drain and source wired to bars, and the pads where straps land.

    The cell's channel side is at y = 0. Its pads are (x, y, metal index) for gate, drain and source,
    or for the two resistor ends, nearest the channel first.
    """
    cell = gdstk.Cell(name + "_wired")
    (left, bottom), (right, top) = pcell.bounding_box()
    if kind == "rppd":
        width = max(right - left, 2 * PITCH)
        dx, dy = snap((width - (right - left)) / 2 - left), snap(-bottom)
        cell.add(gdstk.Reference(pcell, (dx, dy)))
        ends = [(x0 + dx, y0 + dy, x1 + dx, y1 + dy) for x0, y0, x1, y1 in shapes_on(pcell, METAL1)]
        slots = [width / 2 - PITCH / 2, width / 2 + PITCH / 2]
        pads = []
        for (x0, y0, x1, y1), x in zip(ends, slots):
            middle = (y0 + y1) / 2
            rect(cell, min(x0, x - WIRE / 2), middle - WIRE / 2, max(x1, x + WIRE / 2), middle + WIRE / 2, METAL1)
            pads.append((snap(x), snap(middle), 0))
        return cell, pads, (width, top - bottom)

    width = max(right - left, 3 * PITCH)
    active = shapes_on(pcell, ACTIV)
    y_active = min(box[1] for box in active)
    dx, dy = snap((width - (right - left)) / 2 - left), snap(ACTIVE_Y - y_active)
    cell.add(gdstk.Reference(pcell, (dx, dy)))
    low, high = min(box[1] for box in active) + dy, max(box[3] for box in active) + dy
    fingers = [(x0 + dx, x1 + dx) for x0, y0, x1, y1 in shapes_on(pcell, GATPOLY) if y0 < low - dy and y1 > high - dy]
    strips = [(x0 + dx, y1 + dy) for x0, y0, x1, y1 in shapes_on(pcell, METAL1)]

    # gate bar on the channel side
    middle = (fingers[0][0] + fingers[-1][1]) / 2
    poly_left, poly_right = min(fingers[0][0], middle - 0.2), max(fingers[-1][1], middle + 0.2)
    for x0, x1 in fingers:
        rect(cell, x0, low - 0.53, x1, low, GATPOLY)
    rect(cell, poly_left, low - 0.53, poly_right, low - 0.23, GATPOLY)
    contacts = max(1, int((poly_right - poly_left - 0.3) / 0.36) + 1)
    start = middle - (contacts - 1) * 0.18
    for n in range(contacts):
        square(cell, start + n * 0.36, low - 0.38, 0.16, CONT)
    rect(cell, 0, low - 0.525, width, low - 0.235, METAL1)

    # drains on a Metal2 bar near the gate, so the drain strap does not run along the source strap
    drain_y = min((low + high) / 2, low + 0.3)
    for x0, _ in strips[1::2]:
        # widen the landing to the Metal1 minimum area, which a narrow device's own strip does not reach
        rect(cell, x0 + 0.08 - 0.16, drain_y - WIRE / 2, x0 + 0.08 + 0.16, drain_y + WIRE / 2, METAL1)
        square(cell, x0 + 0.08, drain_y, VIA, VIAS[0])
    rect(cell, 0, drain_y - WIRE / 2, width, drain_y + WIRE / 2, METALS[1])

    # sources on a Metal1 bar on the far side
    source_y = max(y1 for _, y1 in strips) + 0.3 + WIRE / 2
    for x0, y1 in strips[0::2]:
        rect(cell, x0, y1 - 0.1, x0 + 0.16, source_y, METAL1)
    rect(cell, 0, source_y - WIRE / 2, width, source_y + WIRE / 2, METAL1)

    # the source pad sits between gate and drain, so the gate and drain straps do not run side by side
    pads = [(snap(width / 2 + offset * PITCH), snap(y), metal) for offset, (y, metal) in
            zip((1, -1, 0), [(low - 0.38, 0), (drain_y, 1), (source_y, 0)])]
    return cell, pads, (width, source_y + WIRE / 2)


def stack(cell, x, y, low, high, upright=1):
    """Vias from metal index low up to high, with a landing pad on each metal between.

    Landings from metal index upright up stand on end, so a strap of the same metal can pass at the next pad.
    """
    for metal in range(low, high):
        square(cell, x, y, VIA, VIAS[metal])
        if low < metal + 1 < high:
            across, along = (WIRE, PAD) if metal + 1 >= upright else (PAD, WIRE)
            rect(cell, x - across / 2, y - along / 2, x + across / 2, y + along / 2, METALS[metal + 1])
        if metal == 0 and metal == low:
            square(cell, x, y, WIRE, METAL1)


def tap_rail(cell, x0, x1, y0, kind):
    """A 1 um substrate or well tie along the row, drawn like the kit's ptap1 and ntap1."""
    rect(cell, x0, y0, x1, y0 + 1.0, ACTIV)
    if kind == "ptap":
        rect(cell, x0 - 0.03, y0 - 0.03, x1 + 0.03, y0 + 1.03, PSD)
        rect(cell, x0, y0, x1, y0 + 1.0, SUBSTRATE)
    else:
        rect(cell, x0 - 0.24, y0 - 0.24, x1 + 0.24, y0 + 1.24, NBULAY)
    count = int((x1 - x0 - 0.16 - 0.16) / 0.36) + 1
    for n in range(count):
        square(cell, x0 + 0.16 + n * 0.36, y0 + 0.5, 0.16, CONT)
    rect(cell, x0 + 0.03, y0 + 0.03, x1 - 0.03, y0 + 0.97, METAL1)


def assign_tracks(spans, pull):
    """Pack nets whose spans do not overlap onto shared tracks, the first track on top.

    Each net has a list of spans. The nets that pull hardest take the tracks nearest their row, upward for a
    positive pull and downward for a negative one, so their straps stay short.
    """
    def clear(track, spans):
        return all(b + PITCH + WIRE < x0 or x1 + PITCH + WIRE < a for x0, x1 in spans for a, b in track)

    upper, lower = [], []
    where = {}
    for net in sorted(spans, key=lambda key: (-abs(pull[key]), min(spans[key]), str(key))):
        side = upper if pull[net] >= 0 else lower
        other = lower if side is upper else upper
        fits = [track for track in side + other[::-1] if clear(track, spans[net])]
        track = fits[0] if fits and (abs(pull[net]) < 2 or fits[0] in side) else None
        if track is None:
            track = []
            side.append(track)
        track += spans[net]
        where[net] = track
    order = upper + lower[::-1]
    return {net: next(index for index, track in enumerate(order) if track is where[net]) for net in spans}, len(order)


def write_lvs_netlist():
    """The schematic of the cell as drawn: slice and slice_pair without the wire loads that the drawing replaces."""
    text = ["* Slice pair as drawn", "* Written by layout/slice_pair.py from netlist/slice.sp and netlist/slice_pair.sp, without their wire loads."]
    for name in ("slice.sp", "slice_pair.sp"):
        for line in (NETLIST / name).read_text().splitlines():
            if line.startswith(("*", ".include", "cwire")) or not line.strip():
                continue
            text.append(line)
    LVS.parent.mkdir(parents=True, exist_ok=True)
    LVS.write_text("\n".join(text) + "\n")
    print(f"wrote {LVS.relative_to(ROOT)}")


def row_kind(parts):
    kinds = {"nmos" if part["kind"] == "rppd" else part["kind"] for part in parts if part["device"] or "spec" in part}
    if len(kinds) > 1:
        sys.exit(f"a row holds both {' and '.join(sorted(kinds))} devices")
    return kinds.pop() if kinds else "nmos"


def place_row(center, side, wired):
    """Centre parts about x = 0, the lower slice's parts leftward from them and their mirror images rightward."""
    def width(part):
        if "space" in part:
            return part["space"]
        return FEED_WIDTH if "feed" in part else wired[part["cell"]][2][0]

    placements = []
    span = sum(width(part) + GAP for part in center) - GAP if center else 0.0
    x = -span / 2
    for part in center:
        placements.append({"part": part, "x": snap(x), "width": width(part), "mirror": False})
        x += width(part) + GAP
    right = -span / 2 - (GAP if center else AXIS_GAP)
    for lower, upper in side:
        x = right - width(lower)
        placements.append({"part": lower, "x": snap(x), "width": width(lower), "mirror": False})
        placements.append({"part": upper, "x": snap(-x - width(lower)), "width": width(lower), "mirror": True})
        right = x - GAP
    return placements


def far_nets(items, devices):
    nets = set()
    for item in items:
        if isinstance(item, str):
            nets.add(item)
        else:
            nets.update(devices[f"x{side}.{item[0]}"]["pins"][item[1]] for side in ("lower", "upper"))
    return nets


def main():
    # beside this script; it needs gdstk, which KLayout's own Python for klayout_step lacks
    import tie_reach
    write_lvs_netlist()

    # read and flatten the netlist
    subckts = read_netlist(NETLIST / "slice_pair.sp", {})
    top = subckts["slice_pair"]
    devices = {}
    flatten(subckts, "slice_pair", "", top["ports"], devices)
    print(f"slice_pair: {len(devices)} devices, ports {' '.join(top['ports'])}")

    # split each row into parts, the two slices side by side
    placed = set()
    rows = []
    for index, plan in enumerate(ROWS):
        center = row_parts(plan.get("center", []), "", devices, placed)
        lower = row_parts(plan.get("side", []), "xlower.", devices, placed)
        upper = row_parts(plan.get("side", []), "xupper.", devices, placed)
        rows.append({"index": index, "gate": plan["gate"], "far": far_nets(plan.get("far", []), devices),
                     "center": center, "side": list(zip(lower, upper))})
    for name in sorted(set(devices) - placed):
        if name.startswith("xupper."):
            continue
        kind = "pmos" if devices[name]["kind"] == "pmos" else "nmos"
        row = next(row for row in reversed(rows)
                   if row_kind(row["center"] + [part for pair in row["side"] for part in pair]) == kind)
        print(f"  {name} is in no placement list and goes to the end of row {row['index']}")
        if name.startswith("xlower."):
            mate = "xupper." + name[len("xlower."):]
            row["side"] += list(zip(parts_of(name, devices[name], 1), parts_of(mate, devices[mate], 1)))
        else:
            row["center"] += parts_of(name, devices[name], 1)
    for row in rows:
        row["parts"] = row["center"] + [part for pair in row["side"] for part in pair]
        row["kind"] = row_kind(row["parts"])
        row["rail"] = RAIL[row["kind"]]
        # channel indices: channel i lies below row i
        near, far = (row["index"], row["index"] - 1) if row["gate"] == "down" else (row["index"] - 1, row["index"])
        row["near"], row["away"] = near, far

    # generate one PCell for each size
    specs = {}
    for part in (part for row in rows for part in row["parts"] if "spec" in part):
        kind, w, l, extra = part["spec"]
        key = re.sub(r"[^\w]", "p", f"{kind}_{w}_{l}_{extra}")
        part["cell"] = key
        specs[key] = [key, kind, {"w": w, "l": l, ("b" if kind == "rppd" else "ng"): extra}]
    print(f"generating {len(specs)} PCells in KLayout")
    library = gdstk.read_gds(str(make_pcells(list(specs.values()))))
    wired = {}
    for pcell in library.cells:
        pcell.remove(*pcell.labels)
        wired[pcell.name] = device_cell(pcell.name, pcell, specs[pcell.name][1])

    # place every row about the pair's axis
    for row in rows:
        row["placements"] = place_row(row["center"], row["side"], wired)
        row["height"] = max([wired[p["part"]["cell"]][2][1] for p in row["placements"] if "cell" in p["part"]] or [0.0])
    edge = max(abs(p["x"] + side * p["width"]) for row in rows for p in row["placements"] for side in (0, 1)) + 1.0
    print(f"placed {sum(len(row['placements']) for row in rows)} parts in {len(rows)} rows, {2 * edge:.1f} um wide")

    # collect the terminals of each channel
    channels = [[] for _ in range(len(rows) - 1)]
    packed = []

    def channel(row, index, terminal):
        if not 0 <= index < len(channels):
            sys.exit(f"row {row['index']}: {terminal['net']} has no channel on that side")
        terminal["down"] = index == row["index"]
        channels[index].append(terminal)

    for row in rows:
        for place in row["placements"]:
            part = place["part"]
            if "space" in part:
                continue
            if "feed" in part:
                x = snap(place["x"] + FEED_WIDTH / 2)
                for index in (row["index"] - 1, row["index"]):
                    channel(row, index, {"net": part["feed"], "x": x, "row": row, "feed": True})
                continue
            pads = wired[part["cell"]][1]
            for index, ((px, py, metal), net) in enumerate(zip(pads, part["nets"])):
                gx = snap(place["x"] + (place["width"] - px if place["mirror"] else px))
                terminal = {"net": net, "x": gx, "local_y": py, "metal": metal, "row": row}
                if net == row["rail"]:
                    terminal["to_rail"] = "stub" if index == len(pads) - 1 else "strap"
                    row.setdefault("rail_terminals", []).append(terminal)
                    continue
                if net in SPINE:
                    terminal["key"] = (net, -1 if gx < 0 else 1)
                channel(row, row["away"] if net in row["far"] else row["near"], terminal)

    # pack the tracks of each channel, supplies of the wrong kind running out to their spine
    for terminals in channels:
        spans = {}
        for terminal in terminals:
            key = terminal.setdefault("key", terminal["net"])
            low, high = spans.get(key, (terminal["x"], terminal["x"]))
            spans[key] = (min(low, terminal["x"]), max(high, terminal["x"]))
        for key in spans:
            if isinstance(key, tuple):
                reach = key[1] * (edge + SPINE[key[0]][0])
                spans[key] = (min(spans[key][0], reach), max(spans[key][1], reach))
        pull = dict.fromkeys(spans, 0)
        for terminal in terminals:
            pull[terminal["key"]] += 1 if terminal["down"] else -1
        pull = {key: value * (10 if key in CRITICAL else 1) for key, value in pull.items()}

        # give the two nets of a matched pair one track where their spans leave room, so their straps match,
        # and then the racing nets of the two slices one track each
        groups = {key: [key] for key in spans}

        def join(first, second):
            apart = all(a1 + PITCH + WIRE < b0 or b1 + PITCH + WIRE < a0
                        for a0, a1 in map(spans.get, first) for b0, b1 in map(spans.get, second))
            if first is not second and apart:
                first += second
                for key in second:
                    groups[key] = first

        for side in ("xlower.", "xupper."):
            for first, second in MATCHED:
                if side + first in groups and side + second in groups:
                    join(groups[side + first], groups[side + second])
        for first, second in MIRRORED:
            if first in groups and second in groups:
                join(groups[first], groups[second])
        unique = list({id(group): group for group in groups.values()}.values())
        tracks, count = assign_tracks({index: [spans[key] for key in group] for index, group in enumerate(unique)},
                                      {index: sum(pull[key] for key in group) for index, group in enumerate(unique)})
        tracks = {key: tracks[index] for index, group in enumerate(unique) for key in group}
        packed.append({"spans": spans, "tracks": tracks, "count": count})

    # stack rows and channels from the top down, each row's tap rail on its far side
    # The rails sit away from the gate side, so most straps cross no rail. A row whose far rail would leave
    # part of its Activ out of the tie reach gets a second rail on its channel side, which the straps cross
    # on Metal3 and Metal5.
    y = 0.0
    for index, row in enumerate(rows):
        space = 1.4 if row["kind"] == "pmos" else 0.6
        row["ties"] = []
        # Latch-up (the kit's layout rules, section 7.2): every part of an N+ or P+ Activ lies within
        # tie_reach.REACH of a tie. Only a row whose Activ would lie beyond that gets a second rail: the rail
        # lengthens each of the row's straps by 1.6 um, which on the comparator row (19.7 um) would add 0.8 fF
        # to each second-stage output. The Activ farthest from the far rail starts ACTIVE_Y from the channel
        # side of the tallest device.
        second = space + row["height"] - ACTIVE_Y > tie_reach.REACH
        if row["gate"] == "down":
            row["rail_y"] = y - 1.0
            row["edge"] = row["rail_y"] - space - row["height"]
            y = row["edge"]
            if second:
                row["ties"].append(row["edge"] - space - 1.0)
                y = row["ties"][-1]
        else:
            if second:
                row["ties"].append(y - 1.0)
                y = row["ties"][-1] - space
            row["edge"] = y
            row["rail_y"] = y - row["height"] - space - 1.0
            y = row["rail_y"]
        if row["ties"]:
            print(f"  row {index}: Activ up to {space + row['height'] - ACTIVE_Y:.1f} um from its rail, "
                  f"a second tie rail on its channel side")
        if index < len(channels):
            info = packed[index]
            # critical tracks keep an extra space to their neighbours, because coupling between tracks dominates
            quiet = [any(info["tracks"][key] == track for key in CRITICAL if key in info["tracks"])
                     for track in range(info["count"])]
            levels = [y - 0.8]
            for track in range(1, info["count"]):
                levels.append(levels[-1] - TRACK_PITCH - (CRITICAL_SPACE if quiet[track] or quiet[track - 1] else 0))
            info["y"] = {key: levels[track] for key, track in info["tracks"].items()}
            y = levels[-1] - 0.8
    print(f"{len(rows)} rows, channels of {', '.join(str(info['count']) for info in packed)} tracks")

    # draw parts, taps and wells
    cell = gdstk.Cell("slice_pair")
    reach = edge + max(offset for offset, _ in SPINE.values()) + 0.6
    for row in rows:
        down = row["gate"] == "down"
        for place in row["placements"]:
            if "cell" not in place["part"]:
                continue
            device = wired[place["part"]["cell"]][0]
            origin = (place["x"] + (place["width"] if place["mirror"] else 0), row["edge"])
            rotation = 3.141592653589793 if place["mirror"] else 0
            cell.add(gdstk.Reference(device, (snap(origin[0]), snap(origin[1])), rotation=rotation,
                                     x_reflection=(down == place["mirror"])))
        pmos = row["kind"] == "pmos"
        for rail_y in [row["rail_y"], *row["ties"]]:
            tap_rail(cell, -reach, reach, rail_y, "ntap" if pmos else "ptap")
        if pmos:
            low, high = (row["edge"] - 0.5, row["rail_y"] + 1.24) if down else (row["rail_y"] - 0.24, row["edge"] + 0.5)
            low, high = min([low, *(tie - 0.24 for tie in row["ties"])]), max([high, *(tie + 1.24 for tie in row["ties"])])
            rect(cell, -reach - 0.24, low, reach + 0.24, high, NWELL)

    def pad_y(terminal):
        row = terminal["row"]
        return row["edge"] + terminal["local_y"] if row["gate"] == "down" else row["edge"] - terminal["local_y"]

    # tie supply pads to the rail on the far side, a source bar straight down or up in Metal1
    for row in rows:
        strap = STRAP_UP if row["gate"] == "down" else STRAP_DOWN
        rail = row["rail_y"] + 0.5
        for terminal in row.get("rail_terminals", []):
            x, y = terminal["x"], pad_y(terminal)
            if terminal["to_rail"] == "stub":
                rect(cell, x - WIRE / 2, min(y, rail) - WIRE / 2, x + WIRE / 2, max(y, rail) + WIRE / 2, METAL1)
                continue
            stack(cell, x, y, terminal["metal"], strap, upright=2)
            stack(cell, x, rail, 0, strap, upright=1)
            rect(cell, x - WIRE / 2, min(y, rail) - WIRE / 2, x + WIRE / 2, max(y, rail) + WIRE / 2, METALS[strap])

    # draw straps, feeds and tracks
    for terminals, info in zip(channels, packed):
        for terminal in terminals:
            row, x = terminal["row"], terminal["x"]
            strap = STRAP_DOWN if terminal["down"] else STRAP_UP
            ty = info["y"][terminal["key"]]
            if terminal.get("feed"):
                # a feed changes metal halfway across its row
                y = row["edge"] + (row["height"] / 2 if row["gate"] == "down" else -row["height"] / 2)
                if not terminal["down"]:
                    stack(cell, x, y, STRAP_DOWN, STRAP_UP, upright=1)
            else:
                y = pad_y(terminal)
                stack(cell, x, y, terminal["metal"], strap, upright=2)
            square(cell, x, ty, VIA, VIAS[min(strap, TRACK)])
            rect(cell, x - WIRE / 2, min(y, ty) - WIRE / 2, x + WIRE / 2, max(y, ty) + WIRE / 2, METALS[strap])
        for key, (x0, x1) in info["spans"].items():
            ty = info["y"][key]
            rect(cell, x0 - PITCH / 2, ty - WIRE / 2, x1 + PITCH / 2, ty + WIRE / 2, METALS[TRACK])
            if isinstance(key, tuple):
                offset, metal = SPINE[key[0]]
                square(cell, key[1] * (edge + offset), ty, VIA, VIAS[min(metal, TRACK)])

    # join the rails with a spine for each supply at both edges
    for net, (offset, metal) in SPINE.items():
        rails = [rail_y + 0.5 for row in rows if row["rail"] == net for rail_y in [row["rail_y"], *row["ties"]]]
        everything = [rail_y + 0.5 for row in rows for rail_y in [row["rail_y"], *row["ties"]]]
        for side in (-1, 1):
            x = side * (edge + offset)
            rect(cell, x - SPINE_WIDTH / 2, min(everything) - 0.5, x + SPINE_WIDTH / 2, max(everything) + 0.5,
                 METALS[metal])
            for rail_y in rails:
                stack(cell, x, rail_y, 0, metal, upright=1)

    # label the ports, on a track or on a rail
    for port in top["ports"]:
        if port in SPINE:
            row = next(row for row in rows if row["rail"] == port)
            spot, layer = (-edge, row["rail_y"] + 0.5), LABELS[0]
        else:
            info = next(info for info in packed if port in info["spans"])
            spot, layer = (info["spans"][port][0], info["y"][port]), LABELS[TRACK]
        cell.add(gdstk.Label(port, (snap(spot[0]), snap(spot[1])), layer=layer[0], texttype=layer[1]))

    # write the GDS and its picture
    GDS.parent.mkdir(parents=True, exist_ok=True)
    out = gdstk.Library("slice_pair", unit=1e-6, precision=1e-9)
    out.add(cell, *cell.dependencies(True))
    out.write_gds(str(GDS))
    (left, bottom), (right, top_y) = cell.bounding_box()
    print(f"wrote {GDS.relative_to(ROOT)}: {right - left:.1f} x {top_y - bottom:.1f} um")
    # the kit's deck judges only whole shapes for LU.b, so the reach of every part is measured here
    misses = tie_reach.report(GDS)
    if misses:
        sys.exit(f"{misses} parts of Activ lie beyond {tie_reach.REACH:g} um of a tie")
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_TECH), SLICE_PAIR_STEP="picture",
                       SLICE_PAIR_FOLDER=str(GDS.parent))
    subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).resolve())], env=environment, check=True)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    if "SLICE_PAIR_STEP" in os.environ:
        klayout_step()
    else:
        main()
