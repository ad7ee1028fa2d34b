"""Each deliberate test bug of tests/mutations, applied to a copy of the project, fails its tests.

A patch's header names the tcltest file and the tests that must catch it ("Test: FILE NAME ...").
The patch is applied at fuzz 0 to a copy; the named tests must run there and each must fail.
"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
MUTATIONS = sorted((ROOT / "tests" / "mutations").glob("*.patch"))


def header(patch):
    """The lines before the first '--- ' line, and the test file and names of its Test line."""
    text = patch.read_text()
    head = text[: text.index("\n--- ")] if "\n--- " in text else ""
    found = re.search(r"^Test: (\S+\.test)((?: \S+)+)$", head, re.M)
    if not head.startswith("Deliberate test bug:") or not found:
        raise ValueError(f"{patch}: no 'Deliberate test bug:' opening or no 'Test: FILE NAME' line")
    return head, found.group(1), found.group(2).split()


def copy_project(destination):
    shutil.copytree(ROOT, destination,
                    ignore=shutil.ignore_patterns(".git", "build", "netlist", "__pycache__"))


def test_there_are_mutations():
    assert len(MUTATIONS) >= 4, MUTATIONS


@pytest.mark.parametrize("patch", MUTATIONS, ids=lambda p: p.stem)
def test_header(patch):
    head, test_file, names = header(patch)
    assert (ROOT / "tests" / test_file).is_file(), test_file
    for name in names:
        assert re.search(rf"^test {re.escape(name)} ", (ROOT / "tests" / test_file).read_text(), re.M), name


@pytest.mark.parametrize("patch", MUTATIONS, ids=lambda p: p.stem)
def test_named_tests_fail(patch, tmp_path):
    _, test_file, names = header(patch)
    copy = tmp_path / "copy"
    copy_project(copy)
    applied = subprocess.run(["patch", "-p1", "--fuzz=0", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0 and "fuzz" not in applied.stdout, applied.stdout + applied.stderr

    # the named tests, on the copy
    run = subprocess.run(["tclsh", "tests/all.tcl", "-file", test_file, "-match", " ".join(names)],
                         cwd=copy, capture_output=True, text=True, timeout=600)
    output = run.stdout + run.stderr
    totals = re.search(r"Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)", output)
    assert totals, output
    # tcltest counts the tests that -match left out as skipped
    assert (int(totals.group(2)), int(totals.group(4))) == (0, len(names)), output
    assert run.returncode != 0, output
    for name in names:
        assert f"==== {name} " in output and re.search(rf"==== {re.escape(name)} FAILED", output), name
