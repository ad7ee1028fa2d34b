"""Layout check of lna_core: a closed p-tap ring, with Metal1 and Cont, around each RF device.

Each device sits in a cell dev_<NAME> of its own, and every shape outside those cells counts as
ring material. The kit's ptap1 PCell keeps its Metal1 inside the Activ edge, so the check asks for
a closed Metal1 loop on the tap, not for Metal1 over all of it.
"""

import json
import math
import os
import sys

import klayout.db as db

# drawing layers, from sg13g2.lyp
ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)


class CheckError(Exception):
    """One line naming what is wrong; the check fails with it."""


def read_sizing(path):
    """Top cell name and RF device names from sizing.json."""
    if not os.path.isfile(path):
        raise CheckError(f"sizing file {path} is missing")
    if os.path.getsize(path) == 0:
        raise CheckError(f"sizing file {path} is empty")
    try:
        with open(path, encoding="utf-8") as f:
            sizing = json.load(f)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise CheckError(f"sizing file {path} is not readable JSON: {e}")
    if not isinstance(sizing, dict):
        raise CheckError(f"sizing file {path} holds no JSON object")
    name = sizing.get("name")
    rf = sizing.get("rf_devices")
    if not isinstance(name, str) or not name:
        raise CheckError(f"sizing file {path} has no \"name\"")
    if not isinstance(rf, list) or not rf or not all(isinstance(d, str) and d for d in rf):
        raise CheckError(f"sizing file {path} has no list of names under \"rf_devices\"")
    devices = sizing.get("devices")
    if not isinstance(devices, list) or not all(isinstance(d, dict) for d in devices):
        raise CheckError(f"sizing file {path} has no list of objects under \"devices\"")
    known = {d.get("name") for d in devices}
    for dev in rf:
        if dev not in known:
            raise CheckError(f"sizing file {path}: rf_devices names {dev}, which is not in devices")
    return name, rf


def read_layout(path, top_name):
    """The layout and its top cell."""
    if not os.path.isfile(path):
        raise CheckError(f"GDS file {path} is missing")
    if os.path.getsize(path) == 0:
        raise CheckError(f"GDS file {path} is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise CheckError(f"GDS file {path} cannot be read: {str(e).splitlines()[0]}")
    top = layout.cell(top_name)
    if top is None:
        raise CheckError(f"GDS file {path} has no top cell {top_name}")
    if not top.is_top():
        raise CheckError(f"cell {top_name} in {path} is not a top cell")
    return layout, top


def flat(layout, top, layer, inside=None):
    """Merged shapes of one layer in the top cell's coordinates.

    inside=None: the shapes outside every dev_ cell (the ring material);
    inside=CELL: the shapes in every instance of CELL under the top cell, wherever it sits.
    The instance path of each shape decides; a cell selection would also take a PCell variant
    that one dev_ cell shares with another.
    """
    region = db.Region()
    it = db.RecursiveShapeIterator(layout, top, layout.layer(*layer))
    while not it.at_end():
        path = {layout.cell(e.inst().cell_index).name for e in it.path()}
        if inside is None:
            wanted = not any(name.startswith("dev_") for name in path)
        else:
            wanted = inside in path
        if wanted:
            polygon = it.shape().polygon
            if polygon is not None:
                region.insert(polygon.transformed(it.trans()))
        it.next()
    return region.merged()


def rings_of(region):
    """The polygons of a merged region that have a hole, i.e. the closed rings."""
    return db.Region([p for p in region.each_merged() if p.holes() > 0])


def margin(hole, act, dev):
    """Least distance from the device's Activ to the edge of its hole, in dbu."""
    box = hole.bbox()
    reach = box.width() + box.height() + 1  # longer than any distance inside the hole
    distances = [p.distance() for p in hole.enclosing_check(act, reach).each()]
    if not distances:
        raise CheckError(f"the enclosure margin of RF device {dev} could not be measured")
    return min(distances)


def check(gds_path, sizing_path):
    """Run the check; return the pass lines or raise CheckError."""
    top_name, rf_devices = read_sizing(sizing_path)
    layout, top = read_layout(gds_path, top_name)
    um = layout.dbu
    places = max(3, math.ceil(-math.log10(um)))

    # p-tap rings outside dev_ cells
    ptap = (flat(layout, top, ACTIV) & flat(layout, top, PSD)) - flat(layout, top, NWELL)
    if ptap.is_empty():
        raise CheckError("no p-tap ring: no Activ AND pSD NOT NWell outside the dev_ cells")
    rings = rings_of(ptap)
    if rings.is_empty():
        raise CheckError("the p-tap ring is not closed: no polygon of Activ AND pSD NOT NWell has a hole")
    metal1 = flat(layout, top, METAL1)
    cont = flat(layout, top, CONT)

    called = {layout.cell(i).name for i in top.called_cells()}
    lines = []
    for dev in rf_devices:
        cell = f"dev_{dev}"
        if layout.cell(cell) is None:
            raise CheckError(f"RF device {dev} has no cell {cell} in the GDS")
        if cell not in called:
            raise CheckError(f"cell {cell} of RF device {dev} is not placed under {top_name}")
        act = flat(layout, top, ACTIV, inside=cell)
        if act.is_empty():
            raise CheckError(f"cell {cell} of RF device {dev} holds no Activ")
        if not (act & ptap).is_empty():
            raise CheckError(f"RF device {dev} crosses the p-tap ring: its Activ overlaps the tap")
        # innermost ring around the device
        holders = []
        for ring in map(db.Region, rings.each()):
            hole = ring.holes().interacting(act)
            if not hole.is_empty() and (act - hole).is_empty():
                holders.append((hole.area(), ring, hole))
        if not holders:
            raise CheckError(f"RF device {dev} lies outside the hole of every closed p-tap ring")
        _, ring, hole = min(holders, key=lambda h: h[0])

        # Metal1 loop and Cont
        if not (act - rings_of(ring & metal1).holes()).is_empty():
            raise CheckError(f"Metal1 does not cover the p-tap ring around RF device {dev}: "
                             f"the Metal1 on the tap is not a closed loop around it")
        if (ring & cont).is_empty():
            raise CheckError(f"the p-tap ring around RF device {dev} carries no Cont")
        lines.append(f"{dev}.enclosure_um = {margin(hole, act, dev) * um:.{places}f}")
    return lines + ["guard_ring = pass"]


def main(argv):
    if len(argv) != 3:
        print("usage: guard_ring.py LAYOUT.gds SIZING.json", file=sys.stderr)
        return 2
    try:
        lines = check(argv[1], argv[2])
    except CheckError as e:
        print(f"guard_ring = fail: {e}")
        return 1
    except Exception as e:  # a check that cannot run fails, never passes
        print(f"guard_ring = fail: check could not run: {type(e).__name__}: {e}")
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
