"""The text handling of scripts/rfmode_compare.py (design review R24), without ngspice.

The study itself runs outside CI (scripts/rfmode_compare.sh); these tests cover what it reads and
rewrites: rfmode=1 on the lv nmos instances, the RG parameter, M1's instances, the card's gate
resistance formula against a hand calculation, and the check of the signed variant against the
sign-off's own sp and noise runs, just inside and just past its 0.002 dB."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import rfmode_compare as rc  # noqa: E402

EXTRACTED = """* lna_core, extracted by Magic
.subckt lna_core RFIN SRC DRN RFOUT IBIAS EN VDD VSS
X10 mid_1 g1 SRC_1 VSS_1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X11 SRC_2 g1__a_1 mid_2
+ VSS_1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X12 DRN vcas mid_1 VSS_1 sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X13 VCAS ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=2
X14 DRN RFOUT cap_cmim l=9.75u w=9.75u
.ends
"""


def test_rfmode_on_every_lv_nmos_only():
    text, count = rc.with_rfmode(EXTRACTED)
    assert count == 3
    lines = text.split("\n")
    assert [line.endswith(" rfmode=1") for line in lines if line.startswith("X")] == [True, True, True, False, False]
    # the continuation line is joined, so its instance gets the parameter once
    assert any(line.startswith("X11 SRC_2 g1__a_1 mid_2 VSS_1 sg13_lv_nmos") for line in lines)


def test_rfmode_fails_without_lv_nmos_or_when_set():
    with pytest.raises(rc.StudyError, match="no sg13_lv_nmos"):
        rc.with_rfmode("X1 a b c d sg13_lv_pmos w=1u l=0.13u\n")
    with pytest.raises(rc.StudyError, match="already sets rfmode"):
        rc.with_rfmode("X1 a b c d sg13_lv_nmos w=1u l=0.13u rfmode=0\n")


def test_rg_parameter_replaced_once():
    values = "* rg in ohm\n.param rg = 1.066\n.param ibias = 0.0003\n"
    assert rc.param(values, "rg") == 1.066
    assert rc.param(rc.with_param(values, "rg", "0"), "rg") == 0
    assert rc.param(rc.with_param(values, "rg", "0"), "ibias") == 0.0003
    with pytest.raises(rc.StudyError, match="0 times"):
        rc.param(".param ibias = 1\n", "rg")
    with pytest.raises(rc.StudyError, match="2 times"):
        rc.param(".param rg = 1\n.param rg = 2\n", "rg")


def test_m1_instances_on_its_gate_net():
    gate, nf = rc.m1_sizing(ROOT / "designs/lna_core/sizing.json")
    assert gate == "G1" and nf >= 1
    found = rc.m1_instances(EXTRACTED, gate)
    assert [name for name, _ in found] == ["X10", "X11"]
    schematic = ("XM1 MID G1 SRC VSS sg13_lv_nmos w=40u l=0.13u ng=40 m=1\n"
                 "XM2 DRN VCAS MID VSS sg13_lv_nmos w=120u l=0.13u ng=120 m=1\n")
    found = rc.m1_instances(schematic, gate)
    assert [name for name, _ in found] == ["XM1"]
    assert rc.fingers(found[0][1]) == 40


def test_sizing_without_m1_fails(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text('{"devices": [{"name": "M2", "pins": {"g": "VCAS"}, "nf": 120}]}')
    with pytest.raises(rc.StudyError, match="no M1"):
        rc.m1_sizing(sizing)


def test_card_gate_resistance_by_hand():
    # RINT/(Wf*Lf) = 1.3025e-11/(1e-6*0.13e-6) = 100.192 ohm a finger; RSHG's part with rfmode=1
    # 3*(1e-6/6 + 1e-7)/(2*0.13e-6) = 3.077 ohm; RGO 40 ohm once an instance
    one = "X1 d g s b sg13_lv_nmos w=1u l=0.13u"
    forty = "X1 d g s b sg13_lv_nmos w=40u l=0.13u ng=40"
    assert rc.card_rg(one, 0) == pytest.approx(100.192, abs=1e-3)
    assert rc.card_rg(one, 1) == pytest.approx(143.269, abs=1e-3)
    assert rc.card_rg(forty, 0) == pytest.approx(2.5048, abs=1e-4)
    assert rc.card_rg(forty, 1) == pytest.approx(42.582, abs=1e-3)
    with pytest.raises(rc.StudyError, match="no l in um"):
        rc.card_rg("X1 d g s b sg13_lv_nmos w=1u", 0)


def test_deck_body_reads_the_benches():
    values = (ROOT / "benches/lna_core/values.spice").read_text()
    body = rc.deck_body(ROOT / "benches/lna_core/sp.sp", rc.with_param(values, "rg", "0"))
    assert ".param rg = 0" in body
    assert "RG LG_B RFIN {rg}" in body
    assert not any(line.lower().startswith((".param vdd", ".include")) or line.strip().lower() == ".end"
                   for line in body)
    extra = rc.with_control(body, ["echo done"])
    assert extra[extra.index(".endc") - 1] == "echo done"


def test_deck_body_fails_on_its_own_library(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n.lib cornerMOSlv.lib mos_tt\n.control\n.endc\n.end\n")
    with pytest.raises(rc.StudyError, match="unexpected line"):
        rc.deck_body(deck, "")


def test_garbled_figures_fail():
    assert rc.values_of("nf_db = 3.1008\nNote: done\n") == {"nf_db": 3.1008}
    with pytest.raises(rc.StudyError, match="unparsed"):
        rc.values_of("nf_db = 3.1x\n")
    assert rc.printed("noise ss: nf_db=3.1008, rg_ohm=1.066\n", "noise", "ss") == {"nf_db": 3.1008, "rg_ohm": 1.066}
    with pytest.raises(rc.StudyError, match="no line"):
        rc.printed("noise typ: nf_db=3.1\n", "noise", "ss")
    with pytest.raises(rc.StudyError, match="unparsed"):
        rc.printed("noise ss: nf_db=fault\n", "noise", "ss")


def study_tree(tmp_path, signed_nf):
    """A run folder as scripts/rfmode_compare.sh leaves it, with the sign-off's NF at 3.1000 dB."""
    for netlist, _ in rc.NETLISTS:
        for corner in rc.CORNERS:
            for variant, bench in rc.STUDY_BENCHES.items():
                folder = tmp_path / "runs" / netlist / corner / bench
                folder.mkdir(parents=True)
                nf = signed_nf if variant == "signed" else 3.2
                (folder / "command.log").write_text(f"s21_db = 13.0\ns11_db = -13.0\nnf_db = {nf}\n")
            (tmp_path / f"{netlist}.{corner}.signoff_sp.txt").write_text(f"sp {corner}: s21_db=13.0, s11_db=-13.0\n")
            (tmp_path / f"{netlist}.{corner}.signoff_noise.txt").write_text(f"noise {corner}: nf_db=3.1000\n")
    return tmp_path


@pytest.mark.parametrize("signed_nf", [3.1019, 3.0981])
def test_signed_variant_within_the_check(tmp_path, signed_nf):
    runs = rc.gather(study_tree(tmp_path, signed_nf))
    assert runs["extracted", "ss", "signed"]["nf_db"] == signed_nf


@pytest.mark.parametrize("signed_nf", [3.1021, 3.0979])
def test_signed_variant_past_the_check_fails(tmp_path, signed_nf):
    with pytest.raises(rc.StudyError, match="is not the sign-off's"):
        rc.gather(study_tree(tmp_path, signed_nf))


def test_missing_run_fails(tmp_path):
    tree = study_tree(tmp_path, 3.1)
    os.remove(tree / "runs" / "schematic" / "ss" / "rf_mode1" / "command.log")
    with pytest.raises(rc.StudyError, match="missing"):
        rc.gather(tree)
