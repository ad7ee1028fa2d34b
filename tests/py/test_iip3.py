"""Tests of scripts/iip3.py, the post script of the iip3 bench.

Hand calculation: a memoryless y = a1*x + a3*x^3 driven by two tones of amplitude A each has its
input intercept at A_IP3 = sqrt(4/3 * |a1/a3|) (the products grow as 3/4*|a3|*A^3 against a1*A).
The test builds that output over the bench's 100 ns window and compares iip3_dbm with the
intercept's power into 50 ohm."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "iip3.py")
F1, F2 = 2.440e9, 2.450e9


def dbm_of(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


def write(folder, wave_of_time, start=50e-9, stop=150e-9, pin_line="iip3_pin_dbm = -45"):
    time = np.arange(start, stop + 1e-13, 20e-12)
    with open(os.path.join(folder, "iip3_window.txt"), "w") as handle:
        for t in time:
            handle.write(f" {t:.12e} {wave_of_time(t):.12e}\n")
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("Circuit: iip3\n" + (pin_line + "\n" if pin_line else ""))


def run(folder, *extra):
    done = subprocess.run([sys.executable, SCRIPT, *extra], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    found = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return done.returncode, found, done.stderr


def test_cubic_polynomial_against_hand(tmp_path):
    a1, a3 = 5.0, -50.0
    a_in = 3.557e-3                      # tone amplitude at the input, V
    pin = dbm_of(a_in)
    hand = dbm_of(math.sqrt(4 / 3 * abs(a1 / a3)))

    def out(t):
        x = a_in * (math.cos(2 * math.pi * F1 * t) + math.cos(2 * math.pi * F2 * t))
        return a1 * x + a3 * x ** 3
    write(tmp_path, out, pin_line=f"iip3_pin_dbm = {pin}")
    code, found, err = run(tmp_path)
    assert code == 0, err
    assert found["iip3_dbm"] == pytest.approx(hand, abs=0.05)
    assert found["pout_dbm"] == pytest.approx(dbm_of(a1 * a_in), abs=0.02)


@pytest.mark.parametrize("lower_first", [True, False])
def test_the_greater_product_sets_the_figure(tmp_path, lower_first):
    # products of 1 mV and 2 mV against tones of 100 mV, in both orders: the 2 mV side sets it
    small, big = (1e-3, 2e-3) if lower_first else (2e-3, 1e-3)

    def out(t):
        return (0.1 * math.cos(2 * math.pi * F1 * t) + 0.1 * math.cos(2 * math.pi * F2 * t)
                + small * math.cos(2 * math.pi * (2 * F1 - F2) * t) + big * math.cos(2 * math.pi * (2 * F2 - F1) * t))
    write(tmp_path, out)
    code, found, _ = run(tmp_path)
    assert code == 0
    assert found["iip3_dbm"] == pytest.approx(-45 + (dbm_of(0.1) - dbm_of(2e-3)) / 2, abs=0.02)
    assert found["im3_dbc"] == pytest.approx(dbm_of(2e-3) - dbm_of(0.1), abs=0.02)


def test_product_above_the_tones_fails(tmp_path):
    def out(t):
        return (0.01 * math.cos(2 * math.pi * F1 * t) + 0.01 * math.cos(2 * math.pi * F2 * t)
                + 0.02 * math.cos(2 * math.pi * (2 * F1 - F2) * t) + 0.001 * math.cos(2 * math.pi * (2 * F2 - F1) * t))
    write(tmp_path, out)
    code, found, err = run(tmp_path)
    assert code == 1 and "iip3_dbm" not in found and "small-signal" in err


def test_short_window_fails(tmp_path):
    write(tmp_path, lambda t: math.cos(2 * math.pi * F1 * t), stop=140e-9)
    code, found, err = run(tmp_path)
    assert code == 1 and "less than" in err


def test_missing_and_garbled_inputs_fail(tmp_path):
    code, found, err = run(tmp_path)
    assert code == 1 and "missing" in err

    write(tmp_path, lambda t: math.cos(2 * math.pi * F1 * t), pin_line=None)
    code, found, err = run(tmp_path)
    assert code == 1 and "iip3_pin_dbm" in err

    write(tmp_path, lambda t: math.cos(2 * math.pi * F1 * t))
    with open(tmp_path / "iip3_window.txt", "a") as handle:
        handle.write(" 1.5e-07 -nan\n")
    code, found, err = run(tmp_path)
    assert code == 1 and "iip3_dbm" not in found
