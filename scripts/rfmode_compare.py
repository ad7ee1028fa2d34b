#!/usr/bin/env python3
"""rfmode_compare: the kit's RF model card against the sign-off's model choice (design review R24).

The `bench` command, run by `signoff sim` at one corner, runs the sign-off's sp and noise decks
on its netlist as signed off (rfmode=0, equation (1)'s RG at RFIN) or with rfmode=1 on every
sg13_lv_nmos and RG = 0, then measures M1's operating point and the gate resistance of M1's
instances alone at that bias; `table` gathers the runs into tables. With rfmode=1 the kit's card
switches to the NQS model pspnqs103va, adds the gate, bulk and junction resistances and moves the
charge model's dlq and dwq (sg13g2_moslv_mod.lib line 74, sg13g2_moslv_parm.lib lines 197 and
313-316). PSP 103.6 puts an instance's NF fingers in parallel (PSP103_module.include, line 1767),
so RGO = 40 ohm adds once per instance whatever its finger count.
"""
import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path("benches/lna_core")
SIZING = Path("designs/lna_core/sizing.json")
F_GATE_HZ = 2.44e9
DEVICE = "sg13_lv_nmos"
VARIANTS = ("signed", "rfmode1")

# signoff's ngspice error lines
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"interrupted due to error|Timestep too small|no such command|is not a valid .* line|"
                   r"^Undefined parameter|Unable to open input file|"
                   r"^Too (few|many) parameters for subcircuit")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class StudyError(Exception):
    pass


def logical_lines(text):
    """The netlist's lines with each `+` continuation joined to its line."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subckt_name(words):
    """The subcircuit that an X line instantiates: the last word before its parameters."""
    names = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    return names[-1].lower() if names else ""


def with_rfmode(text):
    """TEXT with rfmode=1 on every sg13_lv_nmos instance, and how many there are."""
    out, count = [], 0
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "xX" and subckt_name(words) == DEVICE:
            if re.search(r"(?i)\brfmode\s*=", line):
                raise StudyError(f"an instance already sets rfmode: {line[:80]}")
            line += " rfmode=1"
            count += 1
        out.append(line)
    if count == 0:
        raise StudyError(f"the netlist holds no {DEVICE} instance")
    return "\n".join(out), count


def param(text, name):
    """The value of `.param NAME = X` in TEXT, which must be defined once."""
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise StudyError(f".param {name} is defined {len(found)} times, not once")
    return float(found[0])


def with_param(text, name, value):
    param(text, name)
    return re.sub(rf"(?im)^(\.param\s+{name}\s*=\s*)\S+\s*$", rf"\g<1>{value}", text)


def deck_body(path, values):
    """The deck PATH without its title, its .end and its own `.param vdd` (the header sets the
    corner's), with values.spice (the text VALUES) and network.spice read in."""
    lines = path.read_text().split("\n")[1:]
    body = []
    for line in lines:
        include = re.match(r"(?i)^\.inc\w*\s+['\"]?([^'\"\s]+)", line)
        if include and include[1] == "values.spice":
            body += values.split("\n")
        elif include and include[1] == "network.spice":
            body += (path.parent / "network.spice").read_text().split("\n")
        elif include or re.match(r"(?i)^\.lib\b", line):
            raise StudyError(f"{path}: unexpected line {line}")
        elif re.match(r"(?i)^\.param\s+vdd\s*=", line) or line.strip().lower() == ".end":
            continue
        else:
            body.append(line)
    if ".control" not in body or ".endc" not in body:
        raise StudyError(f"{path}: no .control block")
    return body


def with_control(body, extra):
    """BODY with the lines EXTRA at the end of its .control block."""
    end = body.index(".endc")
    return body[:end] + extra + body[end:]


def circuit(body):
    """BODY without its .control block."""
    return body[:body.index(".control")] + body[body.index(".endc") + 1:]


def values_of(text):
    found = {}
    for line in text.split("\n"):
        match = VALUE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise StudyError(f"unparsed figure: {line.strip()}") from None
    return found


def run_deck(folder, name, title, header, netlist, lines, wanted):
    """Runs one deck in FOLDER with ngspice; the figures named in WANTED, each a finite number."""
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, f".include {header}", f".include {netlist}", *lines, ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.split("\n") if ERROR.search(line)]
    if done.returncode != 0 or errors:
        raise StudyError(f"{deck}: ngspice exit {done.returncode}: {(errors or ['no error line'])[0]}")
    found = values_of(log)
    missing = [key for key in wanted if key not in found or not math.isfinite(found[key])]
    if missing:
        raise StudyError(f"{deck}: no finite {', '.join(missing)} in {folder / (name + '.log')}")
    return {key: found[key] for key in wanted}


def m1_sizing(path=SIZING):
    """M1's gate net and finger count in the sizing."""
    devices = {device["name"]: device for device in json.loads(path.read_text())["devices"]}
    if "M1" not in devices:
        raise StudyError(f"{path} has no M1")
    return devices["M1"]["pins"]["g"], int(devices["M1"]["nf"])


def m1_instances(text, gate):
    """M1's instances: (name, line) of each sg13_lv_nmos on the gate net GATE (in the extracted
    netlist it is lower-cased, and its pieces are GATE__*)."""
    gate = gate.lower()
    found = []
    for line in logical_lines(text):
        words = line.split()
        if words and words[0][0] in "xX" and subckt_name(words) == DEVICE and len(words) > 5:
            if words[2].lower() == gate or words[2].lower().startswith(gate + "__"):
                found.append((words[0], line))
    return found


def fingers(line):
    match = re.search(r"(?i)\bng\s*=\s*(\d+)", line)
    return int(match[1]) if match else 1


def length_m(line, name):
    match = re.search(rf"(?i)\b{name}\s*=\s*([0-9.]+(?:e-?\d+)?)u\b", line)
    if not match:
        raise StudyError(f"no {name} in um on {line[:80]}")
    return float(match[1]) * 1e-6


# The cards' gate-resistance parameters: RINT (both cards, sg13g2_moslv_parm.lib lines 181 and
# 309), RSHG and RGO (line 314, times rfmode), NGCON = 2 (sg13g2_moslv_mod.lib, the instance
# line), XGW at PSP's default of 0.1 um; LVARO and WVARO are 0, so L_f = L and W_f = W/NF.
RINT = 1.3025e-11
RSHG = 3.0
RGO = 40.0
NGCON = 2.0
XGW = 1e-7


def card_rg(line, rfmode):
    """An instance's gate resistance by PSP 103.6's formula (PSP103_module.include, line 1568)."""
    nf = fingers(line)
    w_f, l_f = length_m(line, "w") / nf, length_m(line, "l")
    finger = rfmode * RSHG * (w_f / (3 * NGCON) + XGW) / (NGCON * l_f) + RINT / (w_f * l_f) + nf * rfmode * RGO
    return finger / nf


def bench(variant):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ["SIGNOFF_CORNER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()

    # the variant's netlist and values
    values = (BENCHES / "values.spice").read_text()
    rg_eq1 = param(values, "rg")
    lv_nmos = len([line for line in logical_lines(netlist)
                   if line.split() and line[0] in "xX" and subckt_name(line.split()) == DEVICE])
    if variant == "rfmode1":
        netlist, lv_nmos = with_rfmode(netlist)
        values = with_param(values, "rg", "0")
    (folder / "cells_variant.spice").write_text(netlist)
    title = f"* lna_core {variant} at {corner}"

    # M1's instances in the netlist
    gate_net, nf = m1_sizing()
    m1 = m1_instances(netlist, gate_net)
    m1_fingers = sum(fingers(line) for _, line in m1)
    if m1_fingers != nf:
        raise StudyError(f"the netlist has {m1_fingers} fingers on {gate_net} in {len(m1)} instances, "
                         f"not M1's {nf}")
    paths = [f"@n.xdut.{name.lower()}.n{DEVICE}" for name, _ in m1]

    figures = {"lv_nmos_instances": lv_nmos, "m1_instances": len(m1), "m1_fingers": m1_fingers,
               "rg_eq1_ohm": rg_eq1}

    # sp bench, plus S11 at 2.44 GHz (point 14)
    sp = with_control(deck_body(BENCHES / "sp.sp", values),
                      ["let s11_f0_db = s11_all[14]", 'echo "s11_f0_db = $&s11_f0_db"'])
    figures |= run_deck(folder, "sp", title, header, "cells_variant.spice", sp,
                        ["s21_db", "s11_db", "s11_f0_db", "s12_db", "f_pk_ghz"])

    # sign-off noise bench
    noise = deck_body(BENCHES / "noise.sp", values)
    figures |= run_deck(folder, "noise", title, header, "cells_variant.spice", noise, ["nf_db", "rg_ohm"])

    # M1's bias and model RG
    op = circuit(noise) + [".control", "op",
                           "let m1_id = 0", "let m1_g = 0", "let m1_vds = 0", "let m1_vsb = 0"]
    for path in paths:
        op += [f"let m1_id = m1_id + {path}[ids]", f"let m1_g = m1_g + 1 / {path}[rg]",
               f"let m1_vds = m1_vds + {path}[vds] / {len(paths)}",
               f"let m1_vsb = m1_vsb + {path}[vsb] / {len(paths)}"]
    op += ["let m1_id_ma = m1_id * 1000", "let m1_vds_v = m1_vds", "let m1_vsb_v = m1_vsb",
           "let m1_rg_model_ohm = 1 / m1_g"]
    op_figures = ["m1_id_ma", "m1_vds_v", "m1_vsb_v", "m1_rg_model_ohm"]
    op += [f'echo "{key} = $&{key}"' for key in op_figures] + [".endc"]
    figures |= run_deck(folder, "op", title, header, "cells_variant.spice", op, op_figures)

    # card formula against the model
    card = 1 / sum(1 / card_rg(line, 1 if variant == "rfmode1" else 0) for _, line in m1)
    if abs(card / figures["m1_rg_model_ohm"] - 1) > 0.005:
        raise StudyError(f"M1's gate resistance by the card's formula, {card:.4g} ohm, is not "
                         f"the model's {figures['m1_rg_model_ohm']:.4g} ohm")
    figures["m1_rg_card_ohm"] = card

    # M1 alone at that bias
    figures |= gate(folder, title, header, m1, figures["m1_id_ma"] / 1000, figures["m1_vds_v"])

    for key, value in figures.items():
        print(f"{key} = {value:.10g}")


def gate(folder, title, header, m1, id_a, vds_v):
    """Z11 = 1/y11 of M1's instances (drains at VDS, sources and bulk at 0) at 2.44 GHz, with the
    gate at the VGS where they take ID_A together."""
    devices = ["* M1's instances, gate on G, drains on D, sources and bulk at 0"]
    for name, line in m1:
        devices.append(" ".join([f"XG{name[1:]}", "D", "G", "0", "0", *line.split()[5:]]))
    devices.append(f"VD D 0 dc {vds_v:.6g}")
    # An empty netlist stands in for $SIGNOFF_NETLIST: the gate decks hold M1's instances themselves.
    (folder / "no_cells.spice").write_text("* M1's instances are in the deck\n")

    # VGS by a loop whose node NB settles where the drains take all of IREF. Tighten reltol to
    # 1e-6: at ngspice's default of 1e-3 the loop left the drains 0.2% off the target current.
    loop = devices + [f"IREF 0 NB dc {id_a:.6g}", "FREF NB 0 VD -1", "RREF NB 0 1e9", "EREF G 0 NB 0 1",
                      ".option reltol=1e-6", ".nodeset v(NB)=0.6", ".control", "op", "let gate_vgs_v = v(G)",
                      'echo "gate_vgs_v = $&gate_vgs_v"', ".endc"]
    vgs = run_deck(folder, "gate_bias", title, header, "no_cells.spice", loop, ["gate_vgs_v"])

    # Y11 with the gate on a plain source at that VGS: a DC loop, or a farad of coupling beside the
    # device's femtofarads, would spoil Re{Z11}, which is only 0.2% of its magnitude.
    ac = devices + [f"VG G 0 dc {vgs['gate_vgs_v']:.9g} ac 1", ".control", "op",
                    "let gate_id_ma = -i(VD) * 1000", 'echo "gate_id_ma = $&gate_id_ma"',
                    f"ac lin 1 {F_GATE_HZ:g} {F_GATE_HZ:g}",
                    "let z11 = -1 / i(VG)",
                    "let gate_re_z11_ohm = real(z11)",
                    f"let gate_cgg_ff = -1e15 / (2 * 3.141592653589793 * {F_GATE_HZ:g} * imag(z11))",
                    'echo "gate_re_z11_ohm = $&gate_re_z11_ohm"', 'echo "gate_cgg_ff = $&gate_cgg_ff"',
                    ".endc"]
    found = vgs | run_deck(folder, "gate", title, header, "no_cells.spice", ac,
                           ["gate_id_ma", "gate_re_z11_ohm", "gate_cgg_ff"])
    if abs(found["gate_id_ma"] / (id_a * 1000) - 1) > 0.001:
        raise StudyError(f"M1's instances take {found['gate_id_ma']:.5g} mA at VGS "
                         f"{found['gate_vgs_v']:.5g} V, not {id_a * 1000:.5g} mA")
    return found


# study runs
NETLISTS = (("extracted", ""), ("schematic", "--schematic"))
CORNERS = ("typ", "ss")
STUDY_BENCHES = {"signed": "rf_signed", "rfmode1": "rf_mode1"}
# sign-off figures to reproduce
CHECKS = {"sp": ("s21_db", "s11_db"), "noise": ("nf_db",)}
CHECK_DB = 0.002        # both print 5 significant digits


def printed(text, bench, corner):
    """The figures of signoff sim's line `BENCH CORNER: name=value, ...`."""
    match = re.search(rf"(?m)^{bench} {corner}: (.*)$", text)
    if not match:
        raise StudyError(f"signoff sim printed no line for {bench} at {corner}")
    found = {}
    for item in match[1].split(", "):
        key, _, value = item.partition("=")
        try:
            found[key.strip()] = float(value)
        except ValueError:
            raise StudyError(f"unparsed figure of {bench} at {corner}: {item}") from None
    return found


def gather(out):
    """{(netlist, corner, variant): figures} from the runs, after the check against the sign-off's benches."""
    runs = {}
    for netlist, _ in NETLISTS:
        for corner in CORNERS:
            for variant, bench_name in STUDY_BENCHES.items():
                log = out / "runs" / netlist / corner / bench_name / "command.log"
                if not log.is_file():
                    raise StudyError(f"missing {log}")
                runs[netlist, corner, variant] = values_of(log.read_text())
            for deck, keys in CHECKS.items():
                text = (out / f"{netlist}.{corner}.signoff_{deck}.txt").read_text()
                theirs = printed(text, deck, corner)
                ours = runs[netlist, corner, "signed"]
                for key in keys:
                    if key not in theirs or key not in ours or abs(theirs[key] - ours[key]) > CHECK_DB:
                        raise StudyError(f"{netlist} {corner}: the signed variant's {key} "
                                         f"{ours.get(key)} is not the sign-off's {theirs.get(key)}")
    return runs


def ohm(value):
    """A series resistance for the tables: ngspice sets a 0 ohm resistor to 1e-12 ohm."""
    return "0" if value < 1e-6 else f"{value:.2f}"


def both(runs, netlist, variant, key, form):
    """KEY at typ and ss, or once where the two agree at the printed precision."""
    values = [form.format(runs[netlist, corner, variant][key]) for corner in CORNERS]
    return values[0] if len(set(values)) == 1 else " / ".join(values)


def table(out):
    runs = gather(out)
    model = {"signed": "rfmode=0, equation (1)'s RG at RFIN", "rfmode1": "rfmode=1, RG = 0"}
    drawn = {"extracted": "extracted: 40 instances of 1 finger", "schematic": "schematic: 1 instance of 40 fingers"}

    # S21, NF and S11
    lines = ["| M1 in the netlist | model | corner | S21, dB | NF, dB | S11, worst of band, dB | S11 at 2.44 GHz, dB |",
             "|---|---|---|---|---|---|---|"]
    for netlist, _ in NETLISTS:
        for variant in STUDY_BENCHES:
            for corner in CORNERS:
                run = runs[netlist, corner, variant]
                lines.append(f"| {drawn[netlist]} | {model[variant]} | {corner} | {run['s21_db']:.2f} | "
                             f"{run['nf_db']:.2f} | {run['s11_db']:.2f} | {run['s11_f0_db']:.2f} |")

    # gate resistance
    lines += ["", "| M1 in the netlist | model | RG at RFIN, ohm | the model's RG of M1, ohm | "
              "Re{Z11} of M1, ohm (typ / ss) | Cgg of M1, fF (typ / ss) |",
              "|---|---|---|---|---|---|"]
    for netlist, _ in NETLISTS:
        for variant in STUDY_BENCHES:
            lines.append(f"| {drawn[netlist]} | {model[variant]} | "
                         f"{ohm(runs[netlist, CORNERS[0], variant]['rg_ohm'])} | "
                         f"{both(runs, netlist, variant, 'm1_rg_model_ohm', '{:.2f}')} | "
                         f"{both(runs, netlist, variant, 'gate_re_z11_ohm', '{:.2f}')} | "
                         f"{both(runs, netlist, variant, 'gate_cgg_ff', '{:.1f}')} |")

    # shifts with rfmode=1
    lines += ["", "| M1 in the netlist | corner | M1's ID, mA | M1's VDS, V | shift of S21, NF, S11 worst, "
              "S11 at 2.44 GHz with rfmode=1, dB |", "|---|---|---|---|---|"]
    for netlist, _ in NETLISTS:
        for corner in CORNERS:
            a, b = runs[netlist, corner, "signed"], runs[netlist, corner, "rfmode1"]
            shifts = ", ".join(f"{b[key] - a[key]:+.2f}" for key in ("s21_db", "nf_db", "s11_db", "s11_f0_db"))
            lines.append(f"| {drawn[netlist]} | {corner} | {a['m1_id_ma']:.2f} | {a['m1_vds_v']:.2f} | {shifts} |")

    # rfmode.md and figures.csv
    text = "\n".join(lines) + "\n"
    (out / "rfmode.md").write_text(text)
    with open(out / "figures.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["netlist", "corner", "variant", "figure", "value"])
        for (netlist, corner, variant), run in sorted(runs.items()):
            for key, value in run.items():
                writer.writerow([netlist, corner, variant, key, f"{value:.10g}"])
    print(text, end="")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("bench", help="the study bench, run by signoff sim")
    one.add_argument("--variant", choices=VARIANTS, required=True)
    many = sub.add_parser("table", help="the tables of a run of scripts/rfmode_compare.sh")
    many.add_argument("out", type=Path)
    args = parser.parse_args()
    try:
        bench(args.variant) if args.command == "bench" else table(args.out)
    except (StudyError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"rfmode_compare: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
