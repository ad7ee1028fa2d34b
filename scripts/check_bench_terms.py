#!/usr/bin/env python3
"""check_bench_terms: the corner check's S11 against the sign-off benches (design review R32).

wac_lna's corner check runs its own decks on the schematic core; the sign-off runs its sp, noise
and op benches on the xschem netlist. `decks` writes the sign-off's decks at typ, ff and ss into
run folders, first as signoff runs them, then with each part that the check's deck adds (every
MIM's bottom plate on a net other than VSS, the check's sweep grid, its IBIAS, its nodeset)
alone, and with the parts added one after the other. `table` reads the runs, the signoff sim log
of the same benches and the check's own figures from sizing.json, and prints the table.
scripts/check_bench_terms.sh runs both, with ngspice between them.
"""
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_DIR = ROOT / "benches" / "lna_core"
LIMITS = ROOT / "signoff" / "lna_core.limits.toml"
KIT_TCL = ROOT / "lib" / "wacsizer" / "kit.tcl"
LNA_TCL = ROOT / "lib" / "wacsizer" / "lna.tcl"

CORNERS = ("typ", "ff", "ss")
BENCHES = ("sp", "noise", "op")
FIGURES = {"sp": ("s11_db", "s21_db"), "noise": ("nf_db",), "op": ("idd_ma",)}
# the benches' band, 2.40-2.48 GHz, is centred on this f0
BENCH_F0 = 2.44e9
# the plain bench against signoff sim, which prints 5 significant digits
SIGNOFF_DB = 0.01
SIGNOFF_MA = 0.001
# the study's aim: the bench with every term within this of the check on S11
AGREE_DB = 0.3
# the nodeset's gate and mirror voltage; only the start of the operating point
NODESET_VG = 0.9

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|no such vector|"
                   r"^Undefined parameter|Unable to open input file|^Too (few|many) parameters")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class StudyError(Exception):
    pass


def number(value, what):
    """VALUE as a finite float, or a StudyError naming WHAT."""
    if isinstance(value, bool):
        raise StudyError(f"{what} is not a number: {value!r}")
    try:
        out = float(value)
    except (TypeError, ValueError):
        raise StudyError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(out):
        raise StudyError(f"{what} is not finite: {value!r}")
    return out


# ---- inputs ----

def tcl_variable(path, pattern, what):
    """The number that PATTERN's one group finds once in the Tcl file at PATH."""
    found = re.findall(pattern, Path(path).read_text(), re.M)
    if len(found) != 1:
        raise StudyError(f"{path}: {what} is set {len(found)} times, not once")
    return number(found[0], f"{path}: {what}")


def kit_facts(path=KIT_TCL):
    """The MIM bottom plate's area (F/um2) and edge (F/um) terms of the tool's kit facts."""
    return {key: tcl_variable(path, rf"^\s*dict set facts {key}\s+(\S+)\s*$", key)
            for key in ("mim_bottom_area_f_um2", "mim_bottom_perim_f_um")}


def check_grid(path=LNA_TCL):
    """The check's sweep around f0: step (fraction of f0), points, centre and band half-width."""
    grid = {key: tcl_variable(path, rf"^\s*variable {key}\s+(\S+)\s*$", key)
            for key in ("sweep_step", "sweep_points", "sweep_center", "band_half")}
    for key in ("sweep_points", "sweep_center", "band_half"):
        if grid[key] != int(grid[key]) or grid[key] < 0:
            raise StudyError(f"{path}: {key} is not a count: {grid[key]}")
        grid[key] = int(grid[key])
    return grid


def corners(path=LIMITS):
    """The limits file's typ, ff and ss corners: process, vdd, temp, res and cap sections."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    out = {}
    for corner in data.get("corner", []):
        if corner.get("name") in CORNERS:
            name = corner["name"]
            out[name] = {"process": corner.get("process"), "res": corner.get("res", "typ"),
                         "cap": corner.get("cap", "typ"),
                         "vdd": number(corner.get("vdd"), f"{path}: vdd of corner {name}"),
                         "temp": number(corner.get("temp"), f"{path}: temp of corner {name}")}
            if out[name]["process"] not in ("tt", "ff", "ss", "sf", "fs"):
                raise StudyError(f"{path}: corner {name} has no process")
    missing = [c for c in CORNERS if c not in out]
    if missing:
        raise StudyError(f"{path}: no corner {', '.join(missing)}")
    return out


def read_sizing(path):
    """A wac_lna sizing: its cell, f0, devices and the check's figures of the kept design."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StudyError(f"no sizing file {path}") from None
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: not JSON: {error}") from None
    if not isinstance(data, dict):
        raise StudyError(f"{path}: not a sizing")
    devices = data.get("devices")
    if not isinstance(devices, list) or not devices:
        raise StudyError(f"{path}: no devices")
    m1 = [d for d in devices if isinstance(d, dict) and d.get("name") == "M1"]
    if len(m1) != 1:
        raise StudyError(f"{path}: no single M1 among the devices")
    request = data.get("request")
    f0 = number(request.get("f0_hz") if isinstance(request, dict) else None, f"{path}: request f0_hz")
    return {"name": data.get("name"), "f0_hz": f0, "devices": devices,
            "check": check_figures(data, path, number(m1[0].get("nf"), f"{path}: M1 nf"))}


def check_figures(data, path, m1_nf):
    """{corner: {s11_db, nf_db, s21_db, idd_ma, ibias_a}} of the corner check's kept design."""
    check = data.get("corner_check")
    if not isinstance(check, dict):
        raise StudyError(f"{path}: no corner_check (not a wac_lna sizing)")
    kept = number(check.get("kept_m1_nf"), f"{path}: corner_check kept_m1_nf")
    if kept != m1_nf:
        raise StudyError(f"{path}: the check kept M1 {kept:g} fingers, the devices have {m1_nf:g}")
    tried = [t for t in check.get("tried", []) if isinstance(t, dict) and t.get("m1_nf") == kept]
    if len(tried) != 1:
        raise StudyError(f"{path}: corner_check holds {len(tried)} designs of M1 {kept:g} fingers, not one")
    design = tried[0]
    if not isinstance(design.get("corners"), dict):
        raise StudyError(f"{path}: the kept design has no corners")
    ibias = number(design.get("ibias_a"), f"{path}: the kept design's ibias_a")
    out = {}
    for corner in CORNERS:
        figures = design["corners"].get(corner)
        if not isinstance(figures, dict):
            raise StudyError(f"{path}: the kept design has no figures at {corner}")
        label = f"{path}: the kept design at {corner}"
        out[corner] = {"s11_db": number(figures.get("s11_db"), f"{label}, s11_db"),
                       "nf_db": number(figures.get("nf_db"), f"{label}, nf_db"),
                       "s21_db": number(figures.get("s21_db"), f"{label}, s21_db"),
                       "idd_ma": number(figures.get("idd_a"), f"{label}, idd_a") * 1e3,
                       "ibias_a": ibias}
    return out


# ---- the check's parts as terms ----

@dataclass
class Deck:
    """One bench's run folder before it is written: the subcircuit, the values and the deck."""
    bench: str
    corner: str
    cells: str
    values: str
    body: list


@dataclass
class Term:
    key: str
    label: str
    apply: object


def replace_once(lines, old, new, what):
    """LINES with the one line equal to OLD replaced by NEW."""
    found = [k for k, line in enumerate(lines) if line.strip() == old]
    if len(found) != 1:
        raise StudyError(f"{what}: the bench has {len(found)} lines \"{old}\", not one")
    out = list(lines)
    out[found[0]] = new
    return out


def plate_term(device, facts):
    """A MIM's Metal5 plate to substrate on its bottom net, as the check's SubcktLines adds it."""
    name = device["name"]
    w = number(device.get("w_um"), f"{name} w_um")
    l = number(device.get("l_um"), f"{name} l_um")
    net = device["pins"]["bot"]
    farad = facts["mim_bottom_area_f_um2"] * w * l + facts["mim_bottom_perim_f_um"] * 2 * (w + l)

    def apply(deck):
        lines = deck.cells.split("\n")
        ends = [k for k, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
        if len(ends) != 1 or not re.search(rf"(?i)\s{re.escape(net)}(\s|$)", deck.cells):
            raise StudyError(f"the netlist has no single subcircuit holding net {net}")
        lines.insert(ends[0], f"CBOT{name} {net} VSS {farad:.6g}")
        deck.cells = "\n".join(lines)

    return Term(f"plate_{name.lower()}", f"{name}'s plate on {net}, {farad * 1e15:.1f} fF", apply)


def plate_terms(sizing, facts):
    """A plate term for each MIM whose bottom is not VSS, in the sizing's order."""
    out = []
    for device in sizing["devices"]:
        if device.get("type") == "cap_cmim" and device.get("pins", {}).get("bot") not in (None, "VSS"):
            out.append(plate_term(device, facts))
    if not out:
        raise StudyError("the sizing has no MIM off VSS: no bottom plate to add")
    return out


def grid_term(f0, grid):
    """The check's sweep: POINTS points STEP of f0 apart, f0 on CENTER, the band CENTER +- HALF."""
    step, points, centre, half = (grid[k] for k in ("sweep_step", "sweep_points", "sweep_center", "band_half"))
    first = f0 * (1 - centre * step)
    last = f0 * (1 + (points - 1 - centre) * step)

    def apply(deck):
        if deck.bench != "sp":
            return
        body = replace_once(deck.body, "sp lin 31 2.30e9 2.60e9", f"sp lin {points} {first:.6g} {last:.6g}", "grid")
        body = replace_once(body, "let f_check = frequency[14]", f"let f_check = frequency[{centre}]", "grid")
        # the check's own test: its centre point is f0 to 1 ppm, the written ends being rounded
        body = replace_once(body, "if abs(f_check - 2.44e9) > 1", f"if abs(f_check - {f0:.6g}) > {f0 * 1e-6:.6g}", "grid")
        body = replace_once(body, 'echo "sp grid error: point 14 is not 2.44 GHz"',
                            f'  echo "sp grid error: point {centre} is not {f0 / 1e9:g} GHz"', "grid")
        body = replace_once(body, "let s21_db = s21_all[14]", f"let s21_db = s21_all[{centre}]", "grid")
        body = replace_once(body, "let s11_db = vecmax(s11_all[10,18])",
                            f"let s11_db = vecmax(s11_all[{centre - half},{centre + half}])", "grid")
        deck.body = body

    low, high = f0 * (1 - half * step), f0 * (1 + half * step)
    return Term("grid", f"the check's grid: S11 band {low / 1e9:.4f}-{high / 1e9:.4f} GHz in {half * 2 + 1} points", apply)


def ibias_term(check):
    """The check's IBIAS: trimmed at typ for IDD = the request and held at ff and ss."""
    ibias = check["typ"]["ibias_a"]

    def apply(deck):
        found = re.findall(r"(?m)^\.param ibias = \S+$", deck.values)
        if len(found) != 1:
            raise StudyError(f"values.spice sets ibias {len(found)} times, not once")
        deck.values = re.sub(r"(?m)^\.param ibias = \S+$", f".param ibias = {ibias:.6g}", deck.values)

    return Term("ibias", f"the check's IBIAS, {ibias * 1e6:.2f} uA at every corner", apply)


def nodeset_term(corner_facts):
    """The check's nodeset, on the bench's nets."""
    def apply(deck):
        vdd = corner_facts[deck.corner]["vdd"]
        line = (f".nodeset v(ibias)={NODESET_VG} v(xdut.g1)={NODESET_VG} v(xdut.vcas)={vdd:g} "
                "v(xdut.enb)=0 v(xdut.mid)=0.5 v(xdut.mird)=0.5")
        deck.body = replace_once(deck.body, ".control", line + "\n.control", "nodeset")

    return Term("nodeset", f"the check's nodeset, G1 and IBIAS at {NODESET_VG} V", apply)


def terms(sizing, facts, grid, corner_facts):
    if abs(sizing["f0_hz"] / BENCH_F0 - 1) > 1e-9:
        raise StudyError(f"f0 is {sizing['f0_hz']:g} Hz: the sign-off benches' band is centred on {BENCH_F0:g} Hz")
    return [*plate_terms(sizing, facts), grid_term(sizing["f0_hz"], grid),
            ibias_term(sizing["check"]), nodeset_term(corner_facts)]


def steps(term_list):
    """(key, label, terms) of each step: the bench, each term alone, then the terms added in turn."""
    out = [("bench", "the bench as signoff runs it", [])]
    for term in term_list:
        out.append((f"alone_{term.key}", f"alone: {term.label}", [term]))
    for k in range(1, len(term_list)):
        out.append((f"upto_{term_list[k].key}", f"with those above: {term_list[k].label}", term_list[:k + 1]))
    return out


# ---- decks ----

def header(corner, facts, kit):
    """The corner's models, temperature and supply, as signoff heads its decks."""
    models = Path(kit) / "models"
    return [f".lib {models}/cornerMOSlv.lib mos_{facts['process']}",
            f".lib {models}/cornerRES.lib res_{facts['res']}",
            f".lib {models}/cornerCAP.lib cap_{facts['cap']}",
            f".temp {facts['temp']:g}",
            f".param vdd={facts['vdd']:g}"]


def bench_body(text, bench):
    """The bench deck from its second line, without its .end."""
    lines = text.rstrip("\n").split("\n")
    if not lines or lines[-1].strip().lower() != ".end":
        raise StudyError(f"{bench}.sp does not end with .end")
    return lines[1:-1]


def deck_text(deck, step_label, corner_facts, kit):
    # The bench sets vdd=1.2 itself; signoff repeats the corner's after it, and the last wins.
    vdd = corner_facts[deck.corner]["vdd"]
    return "\n".join([f"* check_bench_terms: {deck.bench} at {deck.corner}, {step_label}",
                      *header(deck.corner, corner_facts[deck.corner], kit), ".include cells.spice",
                      *deck.body, f".param vdd={vdd:g}", ".end", ""])


def write_decks(folder, netlist, out, kit):
    """Every step's run folders under OUT/runs, listed in OUT/runs.txt, and the steps in OUT/steps.json."""
    folder, out = Path(folder), Path(out)
    sizing = read_sizing(folder / "sizing.json")
    corner_facts = corners()
    term_list = terms(sizing, kit_facts(), check_grid(), corner_facts)
    cells = Path(netlist).read_text()
    values = (folder / "benches" / "values.spice").read_text()
    network = (BENCH_DIR / "network.spice").read_text()
    spiceinit = (Path(kit) / ".spiceinit").read_text() + "\n* one thread a run (design review R9)\nset num_threads=1\n"
    bodies = {bench: bench_body((BENCH_DIR / f"{bench}.sp").read_text(), bench) for bench in BENCHES}
    runs = []
    for key, label, chosen in steps(term_list):
        for corner in CORNERS:
            for bench in BENCHES:
                deck = Deck(bench, corner, cells, values, list(bodies[bench]))
                for term in chosen:
                    term.apply(deck)
                run = out / "runs" / key / corner / bench
                run.mkdir(parents=True)
                (run / ".spiceinit").write_text(spiceinit)
                (run / "cells.spice").write_text(deck.cells)
                (run / "values.spice").write_text(deck.values)
                (run / "network.spice").write_text(network)
                (run / "deck.sp").write_text(deck_text(deck, label, corner_facts, kit))
                runs.append(str(run))
    (out / "runs.txt").write_text("\n".join(runs) + "\n")
    (out / "steps.json").write_text(json.dumps([[key, label] for key, label, _ in steps(term_list)], indent=1) + "\n")
    return runs


# ---- results ----

def values_of(text, wanted, label):
    """The figures named in WANTED from ngspice's `name = value` lines, each once and finite."""
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if errors:
        raise StudyError(f"{label}: ngspice error: {errors[0]}")
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match and match[1] in wanted:
            if match[1] in found:
                raise StudyError(f"{label}: {match[1]} is printed twice")
            found[match[1]] = number(match[2], f"{label}: {match[1]}")
    missing = [key for key in wanted if key not in found]
    if missing:
        raise StudyError(f"{label}: no {', '.join(missing)} printed")
    return found


def read_run(run):
    """One run folder's figures, after its exit status."""
    run = Path(run)
    bench = run.name
    label = str(run)
    status = run / "status"
    if not status.is_file():
        raise StudyError(f"{label}: the run left no status")
    if status.read_text().strip() != "0":
        raise StudyError(f"{label}: ngspice exit {status.read_text().strip()}; see {run / 'ngspice.out'}")
    text = (run / "ngspice.out").read_text() + "\n" + (run / "ngspice.err").read_text()
    return values_of(text, FIGURES[bench], label)


def signoff_figures(text):
    """{corner: figures} from signoff sim's lines `BENCH CORNER: name=value, ...`."""
    out = {corner: {} for corner in CORNERS}
    for bench in BENCHES:
        for corner in CORNERS:
            lines = re.findall(rf"(?m)^{bench} {corner}: (.*)$", text)
            if len(lines) != 1:
                raise StudyError(f"signoff sim printed {len(lines)} lines for {bench} at {corner}, not one")
            found = {}
            for item in lines[0].split(", "):
                key, sep, value = item.partition("=")
                if not sep:
                    raise StudyError(f"unparsed figure of {bench} at {corner}: {item}")
                found[key.strip()] = number(value, f"signoff sim {bench} at {corner}, {key.strip()}")
            for key in FIGURES[bench]:
                if key not in found:
                    raise StudyError(f"signoff sim printed no {key} for {bench} at {corner}")
                out[corner][key] = found[key]
    return out


def gather(out, step_keys):
    """{step: {corner: figures}} of every run under OUT/runs."""
    results = {}
    for key in step_keys:
        for corner in CORNERS:
            figures = {}
            for bench in BENCHES:
                figures.update(read_run(Path(out) / "runs" / key / corner / bench))
            results.setdefault(key, {})[corner] = figures
    return results


def same_as_signoff(ours, theirs):
    """Fails where the plain bench is not the sign-off's own run."""
    for corner in CORNERS:
        for key in ("s11_db", "s21_db", "nf_db", "idd_ma"):
            limit = SIGNOFF_MA if key == "idd_ma" else SIGNOFF_DB
            if abs(ours[corner][key] - theirs[corner][key]) > limit:
                raise StudyError(f"the plain bench's {key} at {corner}, {ours[corner][key]:.4f}, is not "
                                 f"signoff sim's {theirs[corner][key]:.4f}: the decks are not the sign-off's")


def s11_gap(figures, check):
    """The greatest S11 distance to the check over the corners, in dB."""
    return max(abs(figures[c]["s11_db"] - check[c]["s11_db"]) for c in CORNERS)


def row(label, figures, check):
    cells = [label, f"{s11_gap(figures, check):.2f}"]
    for key, form in (("s11_db", "{:.2f}"), ("nf_db", "{:.3f}"), ("s21_db", "{:.2f}"), ("idd_ma", "{:.3f}")):
        cells += [form.format(figures[c][key]) for c in CORNERS]
    return "| " + " | ".join(cells) + " |"


def table(folder, out):
    """The markdown table and the verdict line; the verdict is whether every term brings the bench to the check."""
    out = Path(out)
    sizing = read_sizing(Path(folder) / "sizing.json")
    check = sizing["check"]
    try:
        step_list = json.loads((out / "steps.json").read_text())
    except (FileNotFoundError, json.JSONDecodeError) as error:
        raise StudyError(f"{out / 'steps.json'}: {error}") from None
    results = gather(out, [key for key, _ in step_list])
    theirs = signoff_figures((out / "signoff.log").read_text())
    same_as_signoff(results["bench"], theirs)
    names = [f"{figure} {corner}" for figure in ("S11", "NF", "S21", "IDD") for corner in CORNERS]
    lines = ["| step | S11 off the check | " + " | ".join(names) + " |",
             "|---" * (len(names) + 2) + "|",
             row("signoff sim --schematic", theirs, check)]
    for key, label in step_list:
        lines.append(row(label, results[key], check))
    lines.append(row("the check's own figures (sizing.json, corner_check, the kept design)", check, check))
    lines += ["", "S11 is the worst point over the band; S11 off the check is its greatest distance to the "
              "check's over the corners. S11, NF and S21 in dB, IDD in mA."]
    last_key, last_label = step_list[-1]
    gap = s11_gap(results[last_key], check)
    agrees = gap <= AGREE_DB
    verdict = (f"S11 with every term ({last_label.split(': ', 1)[-1]} the last) is {gap:.2f} dB from the check at worst "
               f"over {', '.join(CORNERS)}: {'within' if agrees else 'outside'} {AGREE_DB} dB")
    return lines, verdict, agrees


def main(argv):
    usage = ("usage: check_bench_terms.py decks WAC_LNA_OUT NETLIST OUT KIT_NGSPICE_DIR\n"
             "       check_bench_terms.py table WAC_LNA_OUT OUT")
    try:
        if len(argv) == 6 and argv[1] == "decks":
            runs = write_decks(argv[2], argv[3], argv[4], argv[5])
            print(f"wrote {len(runs)} run folders under {Path(argv[4]) / 'runs'}")
            return 0
        if len(argv) == 4 and argv[1] == "table":
            lines, verdict, agrees = table(argv[2], argv[3])
            print("\n".join(lines))
            print()
            print(verdict)
            return 0 if agrees else 1
    except (StudyError, OSError) as error:
        print(f"check_bench_terms: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))
