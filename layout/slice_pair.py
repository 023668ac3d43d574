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
LABEL = (50, 25)

# Wiring grid in um, on the kit's 5 nm grid
WIRE, VIA, PITCH, PAD = 0.29, 0.19, 0.6, 0.5
# Channel tracks sit twice the strap pitch apart, because coupling between long neighbours dominated their load.
TRACK_PITCH = 1.2
GAP, BLOCK_GAP = 0.4, 1.0
ACTIVE_Y = 0.6
SUPPLY_WIDTH = 2.0
# Metal indices: PMOS row straps on Metal3, NMOS row straps on Metal5, channel tracks on Metal4
ROW_A_STRAP, ROW_B_STRAP, TRACK = 2, 4, 3
RAIL = {"nmos": "VSS", "pmos": "VDD"}
MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd"}

# Placement of one slice, from its outer edge towards the latch
# A tuple is a matched group: "common" for a common centroid, "inter" for an interdigitated pair.
# The preamp's rows end at the window, so its outputs stay short.
SLICE = [
    {"A": ["xpre.xs1", "xpre.xsd", "xpre.xs2"],
     "B": ["xpre.xtd", "xpre.xt1", "xpre.xt2", "xpre.xr1", "xpre.xn1",
           ("common", "xpre.xm1", "xpre.xm2", "xpre.xm3", "xpre.xm4"), "xpre.xn4", "xpre.xr2"],
     "align": "right"},
    {"A": ["xwin.xdd", "xwin.xd", "xcmp.xcopy", "xcmp.xref", "xcmp.xmatcha", "xcmp.xmatchb", "xcmp.xcasa",
           "xcmp.xcasb", "xcmp.xtail", "xcmp.xkeep", "xcmp.xia", "xcmp.xib", "xcmp.xka", "xcmp.xkb", "xcmp.xpa",
           "xcmp.xpb", "xcmp.xqa", "xcmp.xqb", "xcmp.xdp", "xcmp.xbp1", "xcmp.xbp2", "xcmp.xcl", "xcmp.xsl",
           "xcmp.xcr", "xcmp.xsr", "xcmp.xbl", "xcmp.xbr"],
     "B": ["xwin.xtl", "xwin.xcl", ("inter", "xwin.xl1", "xwin.xl2"), ("inter", "xwin.xu1", "xwin.xu2"),
           "xwin.xcu", "xwin.xtu", "xcmp.xra", "xcmp.xrb", "xcmp.xza", "xcmp.xzb", "xcmp.xsa", "xcmp.xsb",
           "xcmp.xna", "xcmp.xnb", "xcmp.xdn", "xcmp.xbn1", "xcmp.xbn2"]},
]
LATCH = {"A": ["xdrive_pa", "xsense_pa", "xrestore_a", "xrestore_b", "xsense_pb", "xdrive_pb"],
         "B": ["xdrive_na", "xsense_na", "xreset_a", ("inter", "xcross_a", "xcross_b"), "xreset_b",
               "xsense_nb", "xdrive_nb"]}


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
        names = [prefix + name for name in (item[1:] if isinstance(item, tuple) else [item])]
        missing = [name for name in names if name not in devices]
        if missing:
            print(f"  not in the netlist, left out: {', '.join(missing)}")
            names = [name for name in names if name in devices]
        placed.update(names)
        if isinstance(item, tuple) and len(names) > 1:
            group = group_parts(item[0], names, devices)
            # share one dummy between two matched groups side by side
            if parts and parts[-1]["device"] is None and parts[-1]["spec"] == group[0]["spec"]:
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
    width = 2400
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

    # drains on a Metal2 bar across the active area
    drain_y = (low + high) / 2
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

    pads = [(snap(width / 2 + (k - 1) * PITCH), snap(y), metal) for k, (y, metal) in
            enumerate([(low - 0.38, 0), (drain_y, 1), (source_y, 0)])]
    return cell, pads, (width, source_y + WIRE / 2)


def stack(cell, x, y, low, high):
    """Vias from metal index low up to high, with a landing pad on each metal between."""
    for metal in range(low, high):
        square(cell, x, y, VIA, VIAS[metal])
        if low < metal + 1 < high:
            rect(cell, x - PAD / 2, y - WIRE / 2, x + PAD / 2, y + WIRE / 2, METALS[metal + 1])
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


def assign_tracks(spans):
    """Left-edge packing: nets whose spans do not overlap share a track."""
    ends, tracks = [], {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: item[1]):
        index = next((n for n, end in enumerate(ends) if end + PITCH + WIRE < x0), len(ends))
        ends[index:index + 1] = [x1]
        tracks[net] = index
    return tracks, len(ends)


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


def main():
    write_lvs_netlist()

    # read and flatten the netlist
    subckts = read_netlist(NETLIST / "slice_pair.sp", {})
    top = subckts["slice_pair"]
    devices = {}
    flatten(subckts, "slice_pair", "", top["ports"], devices)
    print(f"slice_pair: {len(devices)} devices, ports {' '.join(top['ports'])}")

    # split into rows of parts
    placed = set()
    slices = {side: [{row: row_parts(block[row], f"x{side}.", devices, placed) for row in "AB"}
                     | {"align": block.get("align")} for block in SLICE] for side in ("lower", "upper")}
    latch = {row: row_parts(LATCH[row], "xlatch.", devices, placed) for row in "AB"}
    for name in sorted(set(devices) - placed):
        print(f"  {name} is in no placement list and goes to the end of its row")
        side = name.split(".")[0]
        target = slices[side[1:]][-1] if side in ("xlower", "xupper") else latch
        target["A" if devices[name]["kind"] == "pmos" else "B"] += parts_of(name, devices[name], 1)

    # generate one PCell for each size
    all_parts = [part for side in slices.values() for block in side for row in "AB" for part in block[row]]
    all_parts += latch["A"] + latch["B"]
    specs = {}
    for part in all_parts:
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

    # place each row left to right, block by block
    placements = []

    def place_block(block, x0):
        lengths = {row: sum(wired[part["cell"]][2][0] + GAP for part in block[row]) - GAP for row in "AB"}
        width = max(lengths.values())
        for row in "AB":
            x = x0 + (width - lengths[row] if block.get("align") == "right" else 0)
            for part in block[row]:
                size = wired[part["cell"]][2]
                placements.append({"part": part, "row": row, "x": snap(x), "size": size, "mirror": False})
                x += size[0] + GAP
        return width

    x = 0.0
    for block in slices["lower"]:
        x += place_block(block, x) + BLOCK_GAP
    lower_width = max(place["x"] + place["size"][0] for place in placements)
    x += place_block(latch, x)
    total = x + BLOCK_GAP + lower_width

    # mirror the lower slice about the latch for the upper one
    for block_lower, block_upper in zip(slices["lower"], slices["upper"]):
        for row in "AB":
            for lower, upper in zip(block_lower[row], block_upper[row]):
                mate = next(place for place in placements if place["part"] is lower)
                placements.append({"part": upper, "row": row, "x": snap(total - mate["x"] - mate["size"][0]),
                                   "size": mate["size"], "mirror": True})
    print(f"placed {len(placements)} parts over {total:.1f} um")

    # find the pads in the top cell's coordinates
    row_b_top = 0.0
    terminals = []
    for place in placements:
        part, width = place["part"], place["size"][0]
        for (px, py, metal), net in zip(wired[part["cell"]][1], part["nets"]):
            gx = place["x"] + (width - px if place["mirror"] else px)
            terminals.append({"net": net, "x": snap(gx), "local_y": py, "metal": metal, "row": place["row"]})

    # tie the rails at both ends of the rows
    for end in (-0.8, total + 0.8):
        terminals.append({"net": "VSS", "x": snap(end), "local_y": None, "metal": 0, "row": "B", "rail": True})
        terminals.append({"net": "VDD", "x": snap(end), "local_y": None, "metal": 0, "row": "A", "rail": True})

    # pack the channel tracks
    spans = {}
    for terminal in terminals:
        low, high = spans.get(terminal["net"], (terminal["x"], terminal["x"]))
        spans[terminal["net"]] = (min(low, terminal["x"]), max(high, terminal["x"]))
    supplies = {"VSS", "VDD"}
    tracks, count = assign_tracks({net: span for net, span in spans.items() if net not in supplies})
    ptap_y = row_b_top + 0.6
    channel = ptap_y + 1.0 + 1.0
    track_y = {net: channel + SUPPLY_WIDTH + 0.4 + index * TRACK_PITCH for net, index in tracks.items()}
    track_y["VSS"] = channel + SUPPLY_WIDTH / 2
    track_y["VDD"] = channel + SUPPLY_WIDTH + 0.4 + count * TRACK_PITCH + SUPPLY_WIDTH / 2
    ntap_y = track_y["VDD"] + SUPPLY_WIDTH / 2 + 0.8
    row_a_base = ntap_y + 1.0 + 1.4
    print(f"{len(spans)} nets on {count} signal tracks and two supply tracks")

    # draw parts, taps and wells
    cell = gdstk.Cell("slice_pair")
    for place in placements:
        device, width = wired[place["part"]["cell"]][0], place["size"][0]
        a = place["row"] == "A"
        origin = (place["x"] + (width if place["mirror"] else 0), row_a_base if a else row_b_top)
        rotation = 3.141592653589793 if place["mirror"] else 0
        reflect = a == place["mirror"]
        cell.add(gdstk.Reference(device, (snap(origin[0]), snap(origin[1])), rotation=rotation, x_reflection=reflect))
    tap_rail(cell, -1.6, total + 1.6, ptap_y, "ptap")
    tap_rail(cell, -1.6, total + 1.6, ntap_y, "ntap")
    row_a_top = row_a_base + max(place["size"][1] for place in placements if place["row"] == "A")
    rect(cell, -1.6 - 0.24, ntap_y - 0.24, total + 1.6 + 0.24, row_a_top + 0.5, NWELL)

    # draw straps, vias and tracks
    for terminal in terminals:
        net, x, a = terminal["net"], terminal["x"], terminal["row"] == "A"
        if terminal.get("rail"):
            y = (ntap_y if a else ptap_y) + 0.5
        else:
            y = row_a_base + terminal["local_y"] if a else row_b_top - terminal["local_y"]
        strap = ROW_A_STRAP if a else ROW_B_STRAP
        stack(cell, x, y, terminal["metal"], strap)
        ty = track_y[net]
        rect(cell, x - WIRE / 2, min(y, ty) - WIRE / 2, x + WIRE / 2, max(y, ty) + WIRE / 2, METALS[strap])
        square(cell, x, ty, VIA, VIAS[min(strap, TRACK)])
    for net, (x0, x1) in spans.items():
        half = SUPPLY_WIDTH / 2 if net in supplies else WIRE / 2
        rect(cell, x0 - PITCH / 2, track_y[net] - half, x1 + PITCH / 2, track_y[net] + half, METALS[TRACK])

    # label the ports on their tracks
    for port in top["ports"]:
        cell.add(gdstk.Label(port, (snap(spans[port][0]), snap(track_y[port])), layer=LABEL[0], texttype=LABEL[1]))

    # write the GDS and its picture
    GDS.parent.mkdir(parents=True, exist_ok=True)
    out = gdstk.Library("slice_pair", unit=1e-6, precision=1e-9)
    out.add(cell, *cell.dependencies(True))
    out.write_gds(str(GDS))
    (left, bottom), (right, top_y) = cell.bounding_box()
    print(f"wrote {GDS.relative_to(ROOT)}: {right - left:.1f} x {top_y - bottom:.1f} um")
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_TECH), SLICE_PAIR_STEP="picture",
                       SLICE_PAIR_FOLDER=str(GDS.parent))
    subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).resolve())], env=environment, check=True)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    if "SLICE_PAIR_STEP" in os.environ:
        klayout_step()
    else:
        main()
