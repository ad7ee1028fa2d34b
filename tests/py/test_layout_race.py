"""Tests of scripts/layout_race.sh, the study of design review R28, on small repositories whose
`make layout` passes, fails, or fails in one round only."""
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "layout_race.sh")
KIT_ERROR = "FileNotFoundError: [Errno 2] No such file or directory: '/tmp/via_stack_code_pre.py'"


def repository(folder, recipe):
    """A git repository at folder whose Makefile's layout target runs recipe (lines)."""
    os.makedirs(folder)
    with open(os.path.join(folder, "Makefile"), "w") as handle:
        handle.write("layout:\n" + "".join(f"\t{line}\n" for line in recipe))
    git = ["git", "-C", str(folder), "-c", "user.name=test", "-c", "user.email=test@localhost"]
    subprocess.run(git + ["init", "-q"], check=True)
    subprocess.run(git + ["add", "Makefile"], check=True)
    subprocess.run(git + ["commit", "-q", "-m", "layout"], check=True)
    return str(folder)


def race(tmp_path, *arguments):
    result = subprocess.run(["bash", SCRIPT, *arguments], capture_output=True, text=True, timeout=120,
                            env=dict(os.environ, TMPDIR=str(tmp_path)))
    return result.returncode, result.stdout.splitlines(), result.stderr


def test_all_pass(tmp_path):
    code, lines, _ = race(tmp_path, "2", "2", repository(tmp_path / "repo", ["mkdir -p build", "touch build/gds"]))
    assert code == 0
    assert lines[-1] == "layout_race: 0 of 4 failed"
    assert not any("failed:" in line for line in lines)


def test_every_failure_counted_with_its_error(tmp_path):
    recipe = [f"@echo \"ERROR: __init__.py:244: {KIT_ERROR}\"", "@echo 'ERROR: RuntimeError: later'", "exit 1"]
    code, lines, _ = race(tmp_path, "3", "2", repository(tmp_path / "repo", recipe))
    assert code == 1
    assert lines[-1] == "layout_race: 6 of 6 failed"
    failures = [line for line in lines if " failed: " in line]
    assert len(failures) == 6
    assert all(line.endswith(f"failed: ERROR: __init__.py:244: {KIT_ERROR}") for line in failures)


def test_one_failure_fails(tmp_path):
    # the second round fails in the one clone; the count file outlives the build folder
    recipe = ["n=$$(cat count 2>/dev/null || echo 0); echo $$((n + 1)) >count; test $$n -ne 1"]
    code, lines, _ = race(tmp_path, "1", "3", repository(tmp_path / "repo", recipe))
    assert code == 1
    assert "layout_race: round 2 clone 1 failed: make: *** [Makefile:2: layout] Error 1" in lines
    assert "layout_race: round 1: 0 of 1 failed" in lines and "layout_race: round 3: 0 of 1 failed" in lines
    assert lines[-1] == "layout_race: 1 of 3 failed"


@pytest.mark.parametrize("arguments", [[], ["8"], ["0", "6"], ["8", "0"], ["eight", "6"], ["8", "6x"],
                                       ["8", "6", "/no/such/repository", "extra"]])
def test_garbled_arguments_fail(tmp_path, arguments):
    code, lines, stderr = race(tmp_path, *arguments)
    assert code == 2 and lines == [] and "usage:" in stderr


def test_missing_repository_fails(tmp_path):
    code, lines, stderr = race(tmp_path, "2", "1", str(tmp_path / "no_such_repository"))
    assert code == 2 and "cannot clone" in stderr
    assert not any(name.startswith("layout_race.") for name in os.listdir(tmp_path))
