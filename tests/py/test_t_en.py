"""Tests of scripts/t_en.py, the start-up time of the tran bench, on synthetic waveforms.

Each case writes the two wrdata files that the tran bench writes, with a 2.44 GHz tone whose
amplitude follows a chosen envelope, and runs the script as signoff does (cwd = project root,
SIGNOFF_DIR = the run folder)."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "t_en.py")
F0 = 2.44e9
EDGE = 0.05e-6
STOP = 1.1e-6
REF_STOP = 0.3e-6
WINDOW_US = (STOP - EDGE) * 1e6
AMP = 0.02   # 20 mV settled output amplitude


def write(folder, ref_env, step_env, en_rises=True):
    """ref_env, step_env: functions of time (s) giving the amplitude in V."""
    ref_time = np.arange(0.0, REF_STOP, 20e-12)
    with open(os.path.join(folder, "tran_reference.txt"), "w") as handle:
        for t in ref_time:
            handle.write(f" {t:.12e} {ref_env(t) * np.sin(2 * np.pi * F0 * t):.9e}\n")
    time = np.arange(0.0, STOP, 20e-12)
    tone = np.sin(2 * np.pi * F0 * time)
    en = np.where(time >= EDGE, 1.2, 0.0) if en_rises else np.full_like(time, 0.0)
    with open(os.path.join(folder, "tran_en_step.txt"), "w") as handle:
        for t, s, e in zip(time, tone, en):
            handle.write(f" {t:.12e} {step_env(t) * s:.9e} {t:.12e} {e:.6e}\n")


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    value = None
    for line in done.stdout.splitlines():
        if line.startswith("t_en_us = "):
            value = float(line.split("=")[1])
    return done.returncode, value, done.stderr


def settling(t_settle, low=0.0):
    """Off (amplitude `low`) before the edge, a linear ramp to AMP that ends at EDGE + t_settle."""
    def env(t):
        if t < EDGE:
            return low
        return AMP * min(1.0, 0.5 + 0.5 * (t - EDGE) / t_settle)
    return env


def steady(t):
    return AMP


def test_settles(tmp_path):
    # the ramp ends 0.3 us after the edge; within 1 dB of AMP from 0.5 + 0.5 x = 10^(-1/20)
    write(tmp_path, steady, settling(0.3e-6))
    code, value, _ = run(tmp_path)
    x = 2 * 10 ** (-1 / 20) - 1
    assert code == 0
    assert value == pytest.approx(0.3 * x, abs=0.002)


def test_just_inside_and_just_past_one_us(tmp_path):
    x = 2 * 10 ** (-1 / 20) - 1
    # the 1 dB crossing at 1.01 us (past the limit) and at 0.99 us (inside it)
    for t_settle_us, above in ((1.01 / x, True), (0.99 / x, False)):
        write(tmp_path, steady, settling(t_settle_us * 1e-6))
        code, value, _ = run(tmp_path)
        assert code == 0
        assert (value > 1.0) is above, value


def test_never_settles(tmp_path):
    write(tmp_path, steady, lambda t: 0.0 if t < EDGE else AMP * 10 ** (-2 / 20))
    code, value, _ = run(tmp_path)
    assert code == 0
    assert value == pytest.approx(WINDOW_US, abs=1e-3)


def test_on_before_en(tmp_path):
    write(tmp_path, steady, steady)
    code, value, _ = run(tmp_path)
    assert code == 0
    assert value == pytest.approx(WINDOW_US, abs=1e-3)


def test_off_state_just_under_20_db(tmp_path):
    # 19 dB below the reference before the edge is not off: window length
    write(tmp_path, steady, settling(0.2e-6, low=AMP * 10 ** (-19 / 20)))
    assert run(tmp_path)[1] == pytest.approx(WINDOW_US, abs=1e-3)
    # 21 dB below is off: a real start-up time
    write(tmp_path, steady, settling(0.2e-6, low=AMP * 10 ** (-21 / 20)))
    assert run(tmp_path)[1] < 0.2


@pytest.mark.parametrize("early_first", [True, False])
def test_last_excursion_is_taken(tmp_path, early_first):
    # two dips of 3 dB after settling, at 0.4 us and 0.8 us after the edge, written in both orders:
    # the figure is the end of the later one, whichever is written first
    dips = [(EDGE + 0.4e-6, EDGE + 0.45e-6), (EDGE + 0.8e-6, EDGE + 0.85e-6)]
    if not early_first:
        dips.reverse()

    def env(t):
        if t < EDGE:
            return 0.0
        if any(a <= t < b for a, b in dips):
            return AMP * 10 ** (-3 / 20)
        return AMP
    write(tmp_path, steady, env)
    code, value, _ = run(tmp_path)
    assert code == 0
    assert value == pytest.approx(0.85, abs=0.002)


def test_missing_file_fails(tmp_path):
    write(tmp_path, steady, settling(0.3e-6))
    os.remove(tmp_path / "tran_reference.txt")
    code, value, err = run(tmp_path)
    assert code == 1 and value is None and "missing" in err


def test_garbled_line_fails(tmp_path):
    write(tmp_path, steady, settling(0.3e-6))
    with open(tmp_path / "tran_en_step.txt", "a") as handle:
        handle.write(" 1.3e-06 nan 1.3e-06 1.2\n")
    code, value, err = run(tmp_path)
    assert code == 1 and value is None

    write(tmp_path, steady, settling(0.3e-6))
    with open(tmp_path / "tran_en_step.txt", "a") as handle:
        handle.write("Error: no such vector\n")
    code, value, err = run(tmp_path)
    assert code == 1 and value is None and "unparsed" in err


def test_en_that_never_rises_fails(tmp_path):
    write(tmp_path, steady, steady, en_rises=False)
    code, value, err = run(tmp_path)
    assert code == 1 and value is None and "EN does not rise" in err
