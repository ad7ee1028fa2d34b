"""Tests of layout/guard_ring.py on small GDS cases built with klayout.db in a tmp folder.

Run:  $PYTHON_EXE -m pytest -q tests/py/test_guard_ring.py

The standard case: a p-tap ring of 20 x 20 um outside, 1 um wide (hole 1..19 um), drawn as the
kit's ptap1 PCell draws a tap: Activ, pSD 0.03 um over it, Metal1 0.07 um inside it, Cont on it.
"""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import pytest

CHECK = Path(__file__).resolve().parents[2] / "layout" / "guard_ring.py"
ACTIV, CONT, METAL1, PSD, NWELL = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0)

# M1 is 1.0 um from the hole's left edge (3.0 um from its bottom); M2 is 0.5 um from its top
# (1.5 um from its right): each device's least side differs.
DEVICES = {"M1": (2.0, 4.0, 8.0, 9.0), "M2": (10.0, 12.0, 17.5, 18.5)}


def bars(x1, y1, x2, y2, w):
    """The four sides of a ring with outer box (x1, y1, x2, y2) and width w, in um."""
    return [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]


def tap(box, metal=True, cont=True):
    """Shapes of one p-tap bar, as the kit's ptap1 draws them."""
    x1, y1, x2, y2 = box
    shapes = [(ACTIV, box), (PSD, (x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03))]
    if metal:
        shapes.append((METAL1, (x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)))
    if cont:
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        shapes.append((CONT, (cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)))
    return shapes


def ring(gap=None, metal_sides=(0, 1, 2, 3), cont=True):
    """The standard ring; gap (um) cuts the right side on every layer."""
    shapes = []
    for i, box in enumerate(bars(0.0, 0.0, 20.0, 20.0, 1.0)):
        pieces = [box]
        if gap is not None and i == 3:
            x1, y1, x2, y2 = box
            pieces = [(x1, y1, x2, 10.0), (x1, 10.0 + gap, x2, y2)]
        for piece in pieces:
            shapes += tap(piece, metal=i in metal_sides, cont=cont)
    return shapes


def write_gds(path, ring_shapes, devices, top="lna_core", ring_cell=None, extra_cells=(),
              device_shapes=None, place=True):
    """GDS with the ring in the top cell (or in ring_cell) and each device in its dev_ cell.

    Each device's Activ is drawn at its cell's origin and the instance moves it into place,
    so the check must flatten to find it.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top_cell = layout.create_cell(top)
    holder = top_cell
    if ring_cell:
        holder = layout.create_cell(ring_cell)
        top_cell.insert(db.CellInstArray(holder.cell_index(), db.Trans()))
    for layer, box in ring_shapes:
        holder.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, (x1, y1, x2, y2) in devices.items():
        cell = layout.create_cell(f"dev_{name}")
        for layer, box in (device_shapes or {}).get(name, [(ACTIV, (0.0, 0.0, x2 - x1, y2 - y1))]):
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        if place:
            top_cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x1, y1))))
    for name in extra_cells:
        layout.create_cell(name)
    layout.write(str(path))
    return path


def write_sizing(path, rf=("M1", "M2"), devices=None, name="lna_core"):
    devices = list(rf) if devices is None else devices
    path.write_text(json.dumps({"name": name, "rf_devices": list(rf),
                                "devices": [{"name": d} for d in devices]}))
    return path


def run(gds, sizing):
    proc = subprocess.run([sys.executable, str(CHECK), str(gds), str(sizing)],
                          capture_output=True, text=True, timeout=120)
    return proc.returncode, proc.stdout.strip().splitlines()


def passes(tmp_path, ring_shapes, devices=DEVICES, **kw):
    code, lines = run(write_gds(tmp_path / "c.gds", ring_shapes, devices, **kw),
                      write_sizing(tmp_path / "s.json", rf=tuple(devices)))
    return code, lines


def fails_with(tmp_path, ring_shapes, devices=DEVICES, fragment="", **kw):
    code, lines = passes(tmp_path, ring_shapes, devices, **kw)
    assert code == 1, lines
    assert len(lines) == 1 and lines[0].startswith("guard_ring = fail: "), lines
    assert fragment in lines[0], lines
    return lines[0]


# --- passing layouts ---------------------------------------------------------------------------

def test_closed_ring_around_two_devices_passes_with_least_margins(tmp_path):
    code, lines = passes(tmp_path, ring())
    assert code == 0, lines
    assert lines == ["M1.enclosure_um = 1.000", "M2.enclosure_um = 0.500", "guard_ring = pass"]


def test_margins_follow_the_devices_when_sides_swap(tmp_path):
    # mirrored about the ring's centre: M1's least side is now its right, M2's its bottom
    mirrored = {n: (20 - x2, 20 - y2, 20 - x1, 20 - y1) for n, (x1, y1, x2, y2) in DEVICES.items()}
    code, lines = passes(tmp_path, ring(), mirrored)
    assert code == 0, lines
    assert lines[:2] == ["M1.enclosure_um = 1.000", "M2.enclosure_um = 0.500"]


def test_ring_in_guard_ring_cell_passes(tmp_path):
    code, lines = passes(tmp_path, ring(), ring_cell="guard_ring")
    assert code == 0 and lines[-1] == "guard_ring = pass", lines


def test_device_touching_inner_edge_passes_with_zero_margin(tmp_path):
    devices = dict(DEVICES, M2=(10.0, 12.0, 19.0, 18.5))
    code, lines = passes(tmp_path, ring(), devices)
    assert code == 0, lines
    assert lines[1] == "M2.enclosure_um = 0.000"


def test_rotated_device_cell_is_flattened(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    for layer, box in ring():
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    cell = layout.create_cell("dev_M1")
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 6, 2))
    # rotated 90 degrees: the Activ lands on x 8..10, y 3..9 (2.0 um from the hole's bottom)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(10, 3))))
    gds = tmp_path / "rot.gds"
    layout.write(str(gds))
    code, lines = run(gds, write_sizing(tmp_path / "s.json", rf=("M1",)))
    assert code == 0 and lines[0] == "M1.enclosure_um = 2.000", lines


def test_device_cells_sharing_a_child_cell_are_told_apart(tmp_path):
    # dev_M1 (RF, in the ring) and dev_MX (not RF, outside) place the same child cell, as two
    # devices of equal size share one PCell variant; only M1's placement counts for M1
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    for layer, box in ring():
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    shared = layout.create_cell("nmos")
    shared.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 6, 5))
    for name, x, y in (("M1", 2.0, 4.0), ("MX", 30.0, 4.0)):
        cell = layout.create_cell(f"dev_{name}")
        cell.insert(db.DCellInstArray(shared.cell_index(), db.DTrans()))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
    gds = tmp_path / "shared.gds"
    layout.write(str(gds))
    code, lines = run(gds, write_sizing(tmp_path / "s.json", rf=("M1",), devices=["M1", "MX"]))
    assert code == 0 and lines[0] == "M1.enclosure_um = 1.000", lines


# the kit's own ptap1 and nmos PCells, placed by KLayout as layout/lna_core.py places them
KIT_SCRIPT = """
import pya
layout = pya.Layout()
layout.technology_name = "sg13g2"
lib = pya.Library.library_by_name("SG13_dev", "sg13g2")
def variant(name, params):
    return layout.add_pcell_variant(lib, lib.layout().pcell_declaration(name).id(), params)
top = layout.create_cell("lna_core")
sides = [(0, 0, 20, 1), (0, 19, 20, 1), (0, 0, 1, 20), (19, 0, 1, 20)][:int(nsides)]
for x, y, w, l in sides:
    tap = variant("ptap1", {"w": str(w) + "u", "l": str(l) + "u"})
    top.insert(pya.DCellInstArray(tap, pya.DTrans(pya.DVector(x, y))))
for name, x, y in (("M1", 5, 5), ("M2", 11, 12)):
    dev = layout.create_cell("dev_" + name)
    dev.insert(pya.DCellInstArray(variant("nmos", {"w": "4u", "l": "0.13u", "ng": "4"}), pya.DTrans()))
    top.insert(pya.DCellInstArray(dev.cell_index(), pya.DTrans(pya.DVector(x, y))))
layout.write(out)
"""


@pytest.mark.parametrize("nsides, expect", [(4, 0), (3, 1)])
def test_ring_of_kit_ptap1_pcells(tmp_path, nsides, expect):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    script = tmp_path / "kit_ring.py"
    script.write_text(KIT_SCRIPT)
    gds = tmp_path / "kit.gds"
    # a TMPDIR of its own: the kit's PCell library loads its modules through fixed names there
    with tempfile.TemporaryDirectory() as kit_tmp:
        subprocess.run(["klayout", "-zz", "-rd", f"nsides={nsides}", "-rd", f"out={gds}", "-r", str(script)],
                       env=dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=kit_tmp), check=True, timeout=300,
                       capture_output=True)
    code, lines = run(gds, write_sizing(tmp_path / "s.json"))
    assert code == expect, lines
    if expect == 0:
        # the nmos Activ (w 4u, ng 4) spans 2.34 x 1.0 um from its origin: M1 at (5, 5), M2 at (11, 12)
        assert lines == ["M1.enclosure_um = 4.000", "M2.enclosure_um = 5.660", "guard_ring = pass"]
    else:
        assert lines == ["guard_ring = fail: the p-tap ring is not closed: "
                         "no polygon of Activ AND pSD NOT NWell has a hole"]


# --- the ring itself ---------------------------------------------------------------------------

def test_no_ring_fails(tmp_path):
    fails_with(tmp_path, [], fragment="no p-tap ring")


def test_ring_with_half_micron_gap_fails(tmp_path):
    fails_with(tmp_path, ring(gap=0.5), fragment="not closed")


def test_ring_with_one_grid_step_gap_fails(tmp_path):
    fails_with(tmp_path, ring(gap=0.005), fragment="not closed")


def test_ring_under_nwell_is_no_p_tap(tmp_path):
    fails_with(tmp_path, ring() + [(NWELL, (-1.0, -1.0, 21.0, 21.0))], fragment="no p-tap ring")


def test_ring_without_psd_is_no_p_tap(tmp_path):
    fails_with(tmp_path, [s for s in ring() if s[0] != PSD], fragment="no p-tap ring")


def test_ring_drawn_only_inside_a_dev_cell_does_not_count(tmp_path):
    shapes = {"M1": [(layer, (x1 - 2, y1 - 4, x2 - 2, y2 - 4)) for layer, (x1, y1, x2, y2) in ring()]
              + [(ACTIV, (0.0, 0.0, 6.0, 5.0))]}
    fails_with(tmp_path, [], {"M1": DEVICES["M1"]}, fragment="no p-tap ring", device_shapes=shapes)


# --- devices against the ring ------------------------------------------------------------------

def test_device_outside_ring_fails(tmp_path):
    devices = dict(DEVICES, M2=(25.0, 5.0, 30.0, 10.0))
    fails_with(tmp_path, ring(), devices, fragment="RF device M2 lies outside")


def test_device_straddling_ring_fails(tmp_path):
    devices = dict(DEVICES, M2=(18.0, 5.0, 22.0, 10.0))
    fails_with(tmp_path, ring(), devices, fragment="RF device M2 crosses")


def test_device_one_grid_step_into_ring_fails(tmp_path):
    devices = dict(DEVICES, M1=(0.995, 4.0, 8.0, 9.0))
    fails_with(tmp_path, ring(), devices, fragment="RF device M1 crosses")


def test_devices_in_two_separate_rings_pass(tmp_path):
    # a second closed ring 30 um to the right holds M2; M1 stays in the standard ring
    second = [(layer, (x1 + 30, y1, x2 + 30, y2)) for layer, (x1, y1, x2, y2) in ring()]
    devices = dict(DEVICES, M2=(40.0, 12.0, 47.5, 18.5))
    code, lines = passes(tmp_path, ring() + second, devices)
    assert code == 0 and lines[1] == "M2.enclosure_um = 0.500", lines


def test_nested_rings_measure_to_the_innermost(tmp_path):
    # an inner ring of 9..18 um (hole 10..17) around M2 only; M1 stays between the two rings
    inner = [s for box in bars(9.0, 9.0, 18.0, 18.0, 1.0) for s in tap(box)]
    devices = dict(DEVICES, M2=(11.0, 11.0, 16.5, 15.0))
    code, lines = passes(tmp_path, ring() + inner, devices)
    assert code == 0, lines
    assert lines[:2] == ["M1.enclosure_um = 1.000", "M2.enclosure_um = 0.500"]


def test_nested_inner_ring_without_metal1_fails(tmp_path):
    inner = [s for box in bars(9.0, 9.0, 18.0, 18.0, 1.0) for s in tap(box, metal=False)]
    devices = dict(DEVICES, M2=(11.0, 11.0, 16.5, 15.0))
    fails_with(tmp_path, ring() + inner, devices,
               fragment="Metal1 does not cover the p-tap ring around RF device M2")


# --- Metal1 and Cont ---------------------------------------------------------------------------

def test_ring_missing_metal1_on_one_side_fails(tmp_path):
    fails_with(tmp_path, ring(metal_sides=(0, 1, 2)), fragment="Metal1 does not cover")


def test_ring_metal1_with_one_grid_step_gap_fails(tmp_path):
    shapes = [s for s in ring() if s[0] != METAL1]
    shapes += [(METAL1, b) for b in bars(0.07, 0.07, 19.93, 19.93, 0.86)[:3]]
    shapes += [(METAL1, (19.07, 0.07, 19.93, 10.0)), (METAL1, (19.07, 10.005, 19.93, 19.93))]
    fails_with(tmp_path, shapes, fragment="Metal1 does not cover")


def test_ring_without_cont_fails(tmp_path):
    fails_with(tmp_path, ring(cont=False), fragment="carries no Cont")


# --- the device cells --------------------------------------------------------------------------

def test_sizing_names_device_with_no_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "c.gds", ring(), DEVICES)
    sizing = write_sizing(tmp_path / "s.json", rf=("M1", "M2", "M3"))
    code, lines = run(gds, sizing)
    assert code == 1 and lines == ["guard_ring = fail: RF device M3 has no cell dev_M3 in the GDS"]


def test_device_cell_not_placed_fails(tmp_path):
    fails_with(tmp_path, ring(), place=False, fragment="is not placed under lna_core")


def test_device_cell_without_activ_fails(tmp_path):
    shapes = {"M1": [(METAL1, (0.0, 0.0, 1.0, 1.0))]}
    fails_with(tmp_path, ring(), device_shapes=shapes, fragment="dev_M1 of RF device M1 holds no Activ")


def test_top_cell_missing_fails(tmp_path):
    fails_with(tmp_path, ring(), top="other_top", fragment="has no top cell lna_core")


# --- missing, empty or garbled inputs ----------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    code, lines = run(tmp_path / "none.gds", write_sizing(tmp_path / "s.json"))
    assert code == 1 and len(lines) == 1 and "is missing" in lines[0], lines


def test_empty_gds_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    code, lines = run(gds, write_sizing(tmp_path / "s.json"))
    assert code == 1 and len(lines) == 1 and "is empty" in lines[0], lines


def test_garbled_gds_fails(tmp_path):
    gds = write_gds(tmp_path / "c.gds", ring(), DEVICES)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])  # cut in the middle of a record stream
    code, lines = run(gds, write_sizing(tmp_path / "s.json"))
    assert code == 1 and len(lines) == 1 and lines[0].startswith("guard_ring = fail: "), lines


def test_text_instead_of_gds_fails(tmp_path):
    gds = tmp_path / "text.gds"
    gds.write_text("this is not a layout\n")
    code, lines = run(gds, write_sizing(tmp_path / "s.json"))
    assert code == 1 and len(lines) == 1 and "cannot be read" in lines[0], lines


@pytest.mark.parametrize("text, fragment", [
    (None, "is missing"),
    ("", "is empty"),
    ("{\"name\": \"lna_core\", \"rf_devices\": [", "not readable JSON"),
    ("[1, 2]", "no JSON object"),
    ("{\"name\": \"lna_core\", \"devices\": [{\"name\": \"M1\"}]}", "rf_devices"),
    ("{\"name\": \"lna_core\", \"rf_devices\": [], \"devices\": []}", "rf_devices"),
    ("{\"rf_devices\": [\"M1\"], \"devices\": [{\"name\": \"M1\"}]}", "\"name\""),
    ("{\"name\": \"lna_core\", \"rf_devices\": [\"M1\", \"M9\"], \"devices\": [{\"name\": \"M1\"}]}",
     "rf_devices names M9, which is not in devices"),
])
def test_bad_sizing_fails(tmp_path, text, fragment):
    gds = write_gds(tmp_path / "c.gds", ring(), DEVICES)
    sizing = tmp_path / "s.json"
    if text is not None:
        sizing.write_text(text)
    code, lines = run(gds, sizing)
    assert code == 1 and len(lines) == 1 and fragment in lines[0], lines


def test_wrong_arguments_exit_2(tmp_path):
    proc = subprocess.run([sys.executable, str(CHECK)], capture_output=True, text=True, timeout=60)
    assert proc.returncode == 2 and "usage" in proc.stderr
