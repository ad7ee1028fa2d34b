"""The fault patches of signoff/lna_core.toml apply to the tree as it is, with no fuzz.

patch -p1 takes a drifted hunk with fuzz and an offset, so a patch cut against an older file can
go on working until the drift reaches the changed line; these tests catch it at the first edit.
"""
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "lna_core.toml"


def fault_patches(config=CONFIG):
    """The patch of every [[fault]] table, in file order."""
    patches = re.findall(r'^patch\s*=\s*"([^"]+)"', config.read_text(), re.M)
    if not patches:
        raise ValueError(f"{config}: no fault patch")
    return patches


def dry_run(patch, root=ROOT):
    """patch's dry run at fuzz 0: (exit status, output)."""
    run = subprocess.run(["patch", "-p1", "--dry-run", "--fuzz=0", "-i", str(root / patch)],
                         cwd=root, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("patch", fault_patches())
def test_applies_without_fuzz(patch):
    status, output = dry_run(patch)
    assert status == 0, output
    assert "fuzz" not in output and "offset" not in output, output


@pytest.mark.parametrize("patch", fault_patches())
def test_says_it_is_a_test_bug(patch):
    assert (ROOT / patch).read_text().startswith("Deliberate test bug:")


def test_drifted_patch_fails(tmp_path):
    """A copy of a patch whose context line no longer matches is refused."""
    patch = fault_patches()[0]
    text = (ROOT / patch).read_text()
    context = next(line for line in text.splitlines() if line.startswith(" ") and line.strip())
    drifted = tmp_path / "drifted.patch"
    drifted.write_text(text.replace(context, context + "  # drifted", 1))
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    status, _ = dry_run(drifted, root=tmp_path)
    assert status != 0


def test_config_without_faults_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('include = "signoff/lna_core.limits.toml"\n')
    with pytest.raises(ValueError):
        fault_patches(config)
