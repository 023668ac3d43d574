"""Tie reach of a drawn cell, against the latch-up rules of the kit's layout rules (section 7.2).

LU.b: every part of N+ Activ in PWell lies within 20 um of a pSD tie in PWell (a substrate tie).
LU.a: every part of P+ Activ in NWell lies within 20 um of an nSD tie in NWell (a well tie).

The layers are derived as the kit's KLayout deck derives them:

    PWell    = everywhere outside NWell and PWell:block
    N+ Activ = Activ outside pSD and nSD:block          P+ Activ = Activ inside pSD
    ptap     = P+ Activ in PWell                        ntap     = N+ Activ in NWell
    nFET     = N+ Activ in PWell                        pFET     = P+ Activ in NWell

The reach is the Euclidean distance from each point of a FET's Activ to the nearest tie of its kind, so a part
of a long device far from every tie is a miss even where the rest of it lies near one. The worst distance is
found by growing the ties until nothing of the devices is left outside them.

    python3 layout/tie_reach.py build/gds/slice_pair.gds      prints both rules, exits 1 on a miss
"""

import sys
from pathlib import Path

import gdstk

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)
REACH = 20.0
# Arcs of the grown ties lie inside the true circle by at most this, so a measured distance errs long, never short
TOLERANCE = 0.001
# The search for the worst distance stops at this resolution, and gives up beyond FAR
RESOLUTION, FAR = 0.005, 200.0
# Pieces of a boolean result smaller than this (um2) are slivers of the arc approximation
SLIVER = 1e-6


class TieReachError(Exception):
    """The layout cannot be judged: missing, unreadable, without one top cell or without any Activ."""


def read_layers(path):
    """The flattened polygons of the single top cell on each layer that the rules use."""
    path = Path(path)
    if not path.is_file():
        raise TieReachError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises RuntimeError or its own errors for a file that is no GDS
        raise TieReachError(f"{path}: not a readable GDS ({error})") from error
    top = library.top_level()
    if len(top) != 1:
        raise TieReachError(f"{path}: {len(top)} top cells, expected one")
    layers = {}
    for layer in (ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK):
        layers[layer] = top[0].get_polygons(layer=layer[0], datatype=layer[1])
    if not layers[ACTIV]:
        raise TieReachError(f"{path}: no Activ in cell {top[0].name}")
    return layers


def solid(polygons):
    """Polygons with the slivers of a boolean operation left out."""
    return [polygon for polygon in polygons if polygon.area() > SLIVER]


def regions(layers):
    """nFET, ptap, pFET and ntap regions, as lists of polygons."""
    activ, psd, nwell = layers[ACTIV], layers[PSD], layers[NWELL]
    n_activ = gdstk.boolean(activ, psd + layers[NSD_BLOCK], "not")
    p_activ = gdstk.boolean(activ, psd, "and")
    not_pwell = nwell + layers[PWELL_BLOCK]
    return {
        "nfet": solid(gdstk.boolean(n_activ, not_pwell, "not")),
        "ptap": solid(gdstk.boolean(p_activ, not_pwell, "not")),
        "pfet": solid(gdstk.boolean(p_activ, nwell, "and")),
        "ntap": solid(gdstk.boolean(n_activ, nwell, "and")),
    }


def outside(devices, ties, distance):
    """The parts of devices that lie farther than distance from every tie."""
    if not ties:
        return list(devices)
    grown = gdstk.offset(ties, distance, join="round", tolerance=TOLERANCE)
    return solid(gdstk.boolean(devices, grown, "not"))


def worst_distance(devices, ties):
    """The largest distance from a point of the devices to its nearest tie, or inf beyond FAR or without ties."""
    if not devices:
        return 0.0
    if not ties or outside(devices, ties, FAR):
        return float("inf")
    low, high = 0.0, FAR
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if outside(devices, ties, middle):
            low = middle
        else:
            high = middle
    return high


def check(path, reach=REACH):
    """Each rule's worst distance, count of devices and the bounding boxes of the parts beyond reach."""
    found = regions(read_layers(path))
    results = {}
    for rule, devices, ties in (("LU.b", "nfet", "ptap"), ("LU.a", "pfet", "ntap")):
        beyond = outside(found[devices], found[ties], reach) if found[devices] else []
        results[rule] = {
            "devices": len(found[devices]),
            "ties": len(found[ties]),
            "worst_um": worst_distance(found[devices], found[ties]),
            "outside": [tuple(round(value, 3) for corner in polygon.bounding_box() for value in corner)
                        for polygon in beyond],
        }
    if not any(result["devices"] for result in results.values()):
        raise TieReachError(f"{path}: Activ but no transistor of either kind")
    return results


def report(path, reach=REACH):
    """Print both rules and return the number of parts beyond reach."""
    misses = 0
    for rule, result in check(path, reach).items():
        kind = "substrate" if rule == "LU.b" else "well"
        if not result["devices"]:
            print(f"{rule}: no {'N+' if rule == 'LU.b' else 'P+'} Activ to judge")
            continue
        print(f"{rule}: {result['devices']} Activ shapes, {result['ties']} {kind} ties, "
              f"worst distance {result['worst_um']:.2f} um against {reach:g} um")
        for box in result["outside"]:
            print(f"  {rule} miss: ({box[0]}, {box[1]}; {box[2]}, {box[3]}) is beyond {reach:g} um of a {kind} tie")
        misses += len(result["outside"])
    return misses


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: tie_reach.py LAYOUT.gds")
    try:
        misses = report(argv[1])
    except TieReachError as error:
        sys.exit(f"tie reach: {error}")
    if misses:
        sys.exit(f"tie reach: {misses} parts of Activ beyond {REACH:g} um of a tie")


if __name__ == "__main__":
    main(sys.argv)
