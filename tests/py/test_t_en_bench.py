"""The short tran bench against the long one, on the committed core at typ.

Runs the tran bench of the sign-off (benches/lna_core/tran.sp, its step window from values.spice)
on the extracted core at typ with `signoff sim`, and compares its t_en with the long bench's
figure (tests/cases/t_en_long_bench.json, one run outside CI): they must agree to the six digits
that the post script prints. Needs the layout (make layout); about a CPU-minute."""
import csv
import json
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def test_short_bench_against_the_long_one_at_typ(tmp_path):
    assert os.path.isfile(os.path.join(ROOT, "build", "gds", "lna_core.gds")), "no layout: run make layout"
    with open(os.path.join(ROOT, "tests", "cases", "t_en_long_bench.json")) as handle:
        long_us = json.load(handle)["t_en_us"]["typ"]
    done = subprocess.run(["signoff", "sim", "signoff/lna_core.toml", "tran", "--corner", "typ",
                           "--out", str(tmp_path / "sim")], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    with open(tmp_path / "sim" / "spec" / "values.csv") as handle:
        rows = [row for row in csv.reader(handle) if row[:2] == ["t_en", "typ"]]
    assert len(rows) == 1, rows
    short_us = float(rows[0][2])
    assert f"{short_us:.6g}" == f"{long_us:.6g}", (short_us, long_us)
