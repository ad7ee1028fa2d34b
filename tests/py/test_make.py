"""Tests of the Makefile's committed generated files (design review R26).

A fresh clone leaves file times in any order. Each case runs `make -n` in the checkout with
make's what-if option, -W FILE, on every source of the characterisation and of the views, which
makes each of them look newer than everything else, as the worst clone would; no file is touched.
Only `make char` may run the characterisation (scripts/wac_char.tcl), and only `make schematic`
and `make benches` may rewrite the schematic and the bench values (scripts/make_view.tcl)."""
import glob
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# every file that the characterisation and the committed views are made from; never those
# files themselves, which -W would make as new as their sources
SOURCES = sorted(
    glob.glob("lib/wacsizer/*.tcl", root_dir=ROOT) + glob.glob("scripts/*", root_dir=ROOT)
    + glob.glob("designs/*/sizing.json", root_dir=ROOT) + glob.glob("signoff/*.toml", root_dir=ROOT))


def dry_run(*targets):
    """The commands that `make -n TARGETS` prints with every source newer than its products."""
    what_if = [word for source in SOURCES for word in ("-W", source)]
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    result = subprocess.run(["make", "--no-print-directory", "-n", *what_if, *targets], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout


def test_sources_found():
    for source in ("lib/wacsizer/char.tcl", "scripts/wac_char.tcl", "designs/lna_core/sizing.json",
                   "signoff/lna_core.limits.toml"):
        assert source in SOURCES


def test_char_runs_the_characterisation():
    commands = dry_run("char")
    assert "scripts/wac_char.tcl -dev sg13_lv_nmos -wf 1.0" in commands
    assert "scripts/wac_char.tcl -dev sg13_lv_nmos -wf 2.0" in commands


def test_benches_writes_values_without_the_characterisation():
    commands = dry_run("benches")
    assert "scripts/make_view.tcl benches" in commands
    assert "wac_char" not in commands


def test_schematic_writes_the_schematic_without_the_characterisation():
    commands = dry_run("schematic")
    assert "scripts/make_view.tcl schematic" in commands
    assert "wac_char" not in commands


@pytest.mark.parametrize("target", ["netlist", "layout", "guard-ring", "test-py"])
def test_built_views_read_the_committed_files(target):
    commands = dry_run(target)
    assert "wac_char" not in commands
    assert "make_view.tcl" not in commands


def test_views_write_the_schematic_before_the_netlist():
    lines = dry_run("views").splitlines()
    schematic = [at for at, line in enumerate(lines) if "make_view.tcl schematic" in line]
    netlist = [at for at, line in enumerate(lines) if "xschem_netlist.sh" in line]
    assert schematic and netlist and schematic[0] < netlist[0], lines
    assert not any("wac_char" in line for line in lines)
