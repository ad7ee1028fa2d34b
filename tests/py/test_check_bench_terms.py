"""The reading and table code of scripts/check_bench_terms.py (design review R32), without ngspice.

The study runs outside CI (scripts/check_bench_terms.sh); these tests cover what it reads from a
wac_lna sizing, ngspice and signoff sim, the terms it writes into the decks, and the table: a
missing or garbled input fails, and a figure that no run printed fails, never reads as zero."""
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import check_bench_terms as cbt  # noqa: E402

SIZING = CASES / "check_bench_terms_sizing.json"
SIGNOFF_LOG = CASES / "check_bench_terms_signoff.txt"
SP_OUT = CASES / "check_bench_terms_sp.out"
FACTS = {"mim_bottom_area_f_um2": 7.136e-18, "mim_bottom_perim_f_um": 27.527e-18}
CELLS = """** sch_path: lna_core.sch
.subckt lna_core RFIN SRC DRN RFOUT IBIAS EN VDD VSS
XM1 MID G1 SRC VSS sg13_lv_nmos w=35u l=0.13u ng=35 m=1
XCIN RFIN G1 cap_cmim w=31.6e-6 l=31.6e-6 m=1
XCEX G1 SRC cap_cmim w=12.9e-6 l=12.9e-6 m=1
XCOUT DRN RFOUT cap_cmim w=12.35e-6 l=12.35e-6 m=1
.ends
"""


def sizing_with(tmp_path, change):
    """The sizing case with CHANGE applied to its JSON data, as a file."""
    data = json.loads(SIZING.read_text())
    change(data)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def deck(bench="sp", corner="typ"):
    body = cbt.bench_body((cbt.BENCH_DIR / f"{bench}.sp").read_text(), bench)
    return cbt.Deck(bench, corner, CELLS, (ROOT / "benches/lna_core/values.spice").read_text(), body)


# ---- the sizing ----

def test_check_figures_of_the_kept_design():
    sizing = cbt.read_sizing(SIZING)
    assert sizing["name"] == "lna_core" and sizing["f0_hz"] == 2.44e9
    check = sizing["check"]
    # M1 35 x 1 um is kept; the design at J_OPT (21 fingers) is tried first and must not be read
    assert check["ff"]["s11_db"] == pytest.approx(-14.5937)
    assert check["ss"]["nf_db"] == pytest.approx(3.0273)
    assert check["typ"]["s21_db"] == pytest.approx(17.4509)
    assert check["typ"]["idd_ma"] == pytest.approx(2.99993, abs=1e-3)
    assert check["ss"]["ibias_a"] == pytest.approx(8.43995e-05)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("corner_check"), "no corner_check"),
    (lambda d: d["corner_check"].pop("kept_m1_nf"), "kept_m1_nf is not a number"),
    (lambda d: d["corner_check"].update(kept_m1_nf=30), "kept M1 30 fingers"),
    (lambda d: d["corner_check"]["tried"].pop(), "0 designs of M1 35"),
    (lambda d: d["corner_check"]["tried"][1]["corners"].pop("ss"), "no figures at ss"),
    (lambda d: d["corner_check"]["tried"][1]["corners"]["ff"].update(s11_db=None), "s11_db is not a number"),
    (lambda d: d["corner_check"]["tried"][1]["corners"]["ff"].update(nf_db="NaN"), "nf_db is not finite"),
    (lambda d: d["corner_check"]["tried"][1].pop("ibias_a"), "ibias_a is not a number"),
    (lambda d: d["request"].pop("f0_hz"), "f0_hz is not a number"),
    (lambda d: d.update(devices=[]), "no devices"),
])
def test_sizing_faults_fail(tmp_path, change, message):
    with pytest.raises(cbt.StudyError, match=message):
        cbt.read_sizing(sizing_with(tmp_path, change))


def test_garbled_or_missing_sizing_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text(SIZING.read_text()[:2000])
    with pytest.raises(cbt.StudyError, match="not JSON"):
        cbt.read_sizing(garbled)
    with pytest.raises(cbt.StudyError, match="no sizing file"):
        cbt.read_sizing(tmp_path / "none.json")


def test_tool_facts_read_from_the_tool():
    assert cbt.kit_facts() == FACTS
    grid = cbt.check_grid()
    assert (grid["sweep_points"], grid["sweep_center"], grid["band_half"]) == (33, 15, 4)
    assert set(cbt.corners()) == {"typ", "ff", "ss"}


# ---- the terms ----

def test_plate_terms_on_every_bottom_net_off_vss():
    plates = cbt.plate_terms(cbt.read_sizing(SIZING), FACTS)
    # CDCAS sits on VSS and gets none, as in the check's SubcktLines
    assert [t.key for t in plates] == ["plate_cin", "plate_cex", "plate_cout"]
    assert plates[0].label == "CIN's plate on G1, 10.6 fF"
    d = deck()
    plates[0].apply(d)
    lines = d.cells.strip().split("\n")
    # 7.136 aF/um2 x 31.6^2 um2 + 27.527 aF/um x 4 x 31.6 um = 7.1257 + 3.4794 fF
    assert lines[-2] == "CBOTCIN G1 VSS 1.06051e-14" and lines[-1] == ".ends"


def test_plate_on_a_missing_net_fails():
    plate = cbt.plate_terms(cbt.read_sizing(SIZING), FACTS)[0]
    d = deck()
    d.cells = d.cells.replace(" G1", " GATE")
    with pytest.raises(cbt.StudyError, match="net G1"):
        plate.apply(d)


def test_grid_term_on_the_sp_bench_only():
    grid = cbt.grid_term(2.44e9, {"sweep_step": 0.0041, "sweep_points": 33, "sweep_center": 15, "band_half": 4})
    d = deck("sp")
    grid.apply(d)
    assert "sp lin 33 2.28994e+09 2.61007e+09" in d.body
    assert "let s11_db = vecmax(s11_all[11,19])" in d.body
    assert "let s21_db = s21_all[15]" in d.body
    noise = deck("noise")
    before = list(noise.body)
    grid.apply(noise)
    assert noise.body == before
    changed = deck("sp")
    changed.body = [line.replace("sp lin 31", "sp lin 61") for line in changed.body]
    with pytest.raises(cbt.StudyError, match="0 lines"):
        grid.apply(changed)


def test_ibias_term_replaces_the_value_once():
    term = cbt.ibias_term(cbt.read_sizing(SIZING)["check"])
    d = deck()
    term.apply(d)
    assert ".param ibias = 8.43995e-05" in d.values.split("\n")
    d.values += "\n.param ibias = 1e-3\n"
    with pytest.raises(cbt.StudyError, match="2 times"):
        term.apply(d)


def test_steps_alone_then_added_in_turn():
    terms = [cbt.Term(k, k.upper(), None) for k in ("a", "b", "c")]
    keys = [key for key, _, _ in cbt.steps(terms)]
    assert keys == ["bench", "alone_a", "alone_b", "alone_c", "upto_b", "upto_c"]
    assert [t.key for t in cbt.steps(terms)[-1][2]] == ["a", "b", "c"]


def test_other_f0_refused():
    sizing = cbt.read_sizing(SIZING)
    sizing["f0_hz"] = 5e9
    with pytest.raises(cbt.StudyError, match="centred on 2.44e"):
        cbt.terms(sizing, FACTS, cbt.check_grid(), cbt.corners())


# ---- ngspice and signoff sim ----

def test_ngspice_figures():
    found = cbt.values_of(SP_OUT.read_text(), ("s11_db", "s21_db"), "case")
    assert found == {"s11_db": -12.7952, "s21_db": 18.1702}


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("s11_db = -12.7952\n", ""), "no s11_db printed"),
    (lambda t: t.replace("s11_db = -12.7952", "s11_db = nan"), "not finite"),
    (lambda t: t.replace("s11_db = -12.7952", "s11_db = -12.79.5"), "not a number"),
    (lambda t: t + "s11_db = -13\n", "printed twice"),
    (lambda t: t + "Error: no such vector s_1_1\n", "ngspice error"),
])
def test_ngspice_faults_fail(edit, message):
    with pytest.raises(cbt.StudyError, match=message):
        cbt.values_of(edit(SP_OUT.read_text()), ("s11_db", "s21_db"), "case")


def test_signoff_figures():
    theirs = cbt.signoff_figures(SIGNOFF_LOG.read_text())
    assert theirs["ff"] == {"s11_db": -12.795, "s21_db": 18.17, "nf_db": 1.9189, "idd_ma": 2.9984}


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("noise ss: nf_db=2.9856, rg_ohm=1.2183\n", ""), "0 lines for noise at ss"),
    (lambda t: t.replace("nf_db=2.9856", "nf_db=2.98.56"), "not a number"),
    (lambda t: t.replace("nf_db=2.9856, ", ""), "no nf_db for noise at ss"),
    (lambda t: t.replace("s21_db=18.17, ", "s21_db 18.17, "), "unparsed figure"),
])
def test_signoff_faults_fail(edit, message):
    with pytest.raises(cbt.StudyError, match=message):
        cbt.signoff_figures(edit(SIGNOFF_LOG.read_text()))


# ---- the table ----

def study(tmp_path, last=None):
    """An OUT folder of two steps: the bench with the sign-off's figures, then LAST (the check's)."""
    folder = tmp_path / "tool"
    folder.mkdir()
    shutil.copy(SIZING, folder / "sizing.json")
    out = tmp_path / "out"
    out.mkdir()
    shutil.copy(SIGNOFF_LOG, out / "signoff.log")
    (out / "steps.json").write_text(json.dumps([["bench", "the bench"], ["upto_x", "with those above: x"]]))
    theirs = cbt.signoff_figures(SIGNOFF_LOG.read_text())
    check = cbt.read_sizing(SIZING)["check"]
    for key, figures in (("bench", theirs), ("upto_x", last or check)):
        for corner in cbt.CORNERS:
            for bench, names in cbt.FIGURES.items():
                run = out / "runs" / key / corner / bench
                run.mkdir(parents=True)
                (run / "status").write_text("0\n")
                (run / "ngspice.err").write_text("Note: Starting dynamic gmin stepping\n")
                (run / "ngspice.out").write_text("".join(f"{n} = {figures[corner][n]:.6g}\n" for n in names))
    return folder, out


def test_table_rows_and_verdict(tmp_path):
    folder, out = study(tmp_path)
    lines, verdict, agrees = cbt.table(folder, out)
    assert lines[2].startswith("| signoff sim --schematic | 1.80 | -21.40 | -12.79 | -14.76 |")
    assert lines[4].startswith("| with those above: x | 0.00 | -19.74 | -14.59 | -13.02 | 2.431 |")
    assert agrees and "within 0.3 dB" in verdict


def test_table_outside_the_check(tmp_path):
    check = cbt.read_sizing(SIZING)["check"]
    off = {c: dict(f, s11_db=f["s11_db"] + (0.5 if c == "ss" else 0)) for c, f in check.items()}
    folder, out = study(tmp_path, off)
    _, verdict, agrees = cbt.table(folder, out)
    assert not agrees and "0.50 dB" in verdict and "outside" in verdict


def test_table_figure_not_printed_fails(tmp_path):
    folder, out = study(tmp_path)
    log = out / "runs" / "upto_x" / "ss" / "noise" / "ngspice.out"
    log.write_text("")
    with pytest.raises(cbt.StudyError, match="no nf_db printed"):
        cbt.table(folder, out)


def test_table_failed_or_missing_run_fails(tmp_path):
    folder, out = study(tmp_path)
    (out / "runs" / "upto_x" / "ff" / "sp" / "status").write_text("1\n")
    with pytest.raises(cbt.StudyError, match="ngspice exit 1"):
        cbt.table(folder, out)
    shutil.rmtree(out / "runs" / "upto_x" / "ff" / "sp")
    with pytest.raises(cbt.StudyError, match="no status"):
        cbt.table(folder, out)


def test_table_bench_not_the_signoff_fails(tmp_path):
    folder, out = study(tmp_path)
    log = out / "runs" / "bench" / "ff" / "sp" / "ngspice.out"
    log.write_text(log.read_text().replace("s11_db = -12.795", "s11_db = -12.9"))
    with pytest.raises(cbt.StudyError, match="not the sign-off's"):
        cbt.table(folder, out)


def test_table_without_signoff_log_fails(tmp_path):
    folder, out = study(tmp_path)
    (out / "signoff.log").write_text("Not a sign-off.\n")
    with pytest.raises(cbt.StudyError, match="signoff sim printed 0 lines"):
        cbt.table(folder, out)


def test_main_exit_status(tmp_path, capsys):
    folder, out = study(tmp_path)
    assert cbt.main(["check_bench_terms.py", "table", str(folder), str(out)]) == 0
    assert "| the check's own figures" in capsys.readouterr().out
    (out / "steps.json").unlink()
    assert cbt.main(["check_bench_terms.py", "table", str(folder), str(out)]) == 1
    assert "steps.json" in capsys.readouterr().err
    assert cbt.main(["check_bench_terms.py", "tables"]) == 2
