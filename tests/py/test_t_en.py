"""Tests of scripts/t_en.py, the start-up time of the tran bench, on synthetic waveforms.

Each case writes the two wrdata files that the tran bench writes, with a 2.44 GHz tone whose
amplitude follows a chosen envelope, and a values.spice with the bias time constants, and runs
the script as signoff does (cwd = project root, SIGNOFF_DIR = the run folder). The timing is the
bench's: a 40 ns reference, EN rising at 25 ns, a step window of 120 ns for a slowest time
constant of 22.39 ns."""
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "t_en.py")
F0 = 2.44e9
PERIOD = 1 / F0
EDGE = 25e-9
WINDOW = 120e-9
REF_STOP = 40e-9
AMP = 0.02   # 20 mV settled output amplitude
TAUS = {"gate": 22.39e-9, "mirror": 0.6656e-9, "cascode": 1.591e-9}
NOT_SETTLED = 2.0


def write(folder, ref_env, step_env, en_rises=True, window=WINDOW, taus=TAUS):
    """ref_env, step_env: functions of time (s) giving the amplitude in V."""
    ref_time = np.arange(0.0, REF_STOP + 1e-15, 20e-12)
    with open(os.path.join(folder, "tran_reference.txt"), "w") as handle:
        for t in ref_time:
            handle.write(f" {t:.12e} {ref_env(t) * np.sin(2 * np.pi * F0 * t):.9e}\n")
    time = np.arange(0.0, EDGE + window + 1e-15, 20e-12)
    tone = np.sin(2 * np.pi * F0 * time)
    en = np.where(time >= EDGE, 1.2, 0.0) if en_rises else np.full_like(time, 0.0)
    with open(os.path.join(folder, "tran_en_step.txt"), "w") as handle:
        for t, s, e in zip(time, tone, en):
            handle.write(f" {t:.12e} {step_env(t) * s:.9e} {t:.12e} {e:.6e}\n")
    with open(os.path.join(folder, "values.spice"), "w") as handle:
        handle.write("* values.spice of a test case\n.param f0 = 2.44e+09\n")
        for name, tau in taus.items():
            handle.write(f".param tau_{name} = {tau:.4g}\n")


def run(folder, values=None):
    values = values or os.path.join(folder, "values.spice")
    done = subprocess.run([sys.executable, SCRIPT, "--values", str(values)], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures.get("t_en_us"), done.stderr, figures


def ramp(t_settle, low=0.0, start=0.5):
    """Off (amplitude `low`) before the edge, then a linear ramp from start * AMP to AMP that
    ends at EDGE + t_settle."""
    def env(t):
        if t < EDGE:
            return low
        return AMP * min(1.0, start + (1 - start) * (t - EDGE) / t_settle)
    return env


def steady(t):
    return AMP


# the ramp from 0.5 reaches -1 dB at this fraction of its length
X_1DB = 2 * 10 ** (-1 / 20) - 1


def test_settles_early(tmp_path):
    write(tmp_path, steady, ramp(40e-9))
    code, value, _, figures = run(tmp_path)
    assert code == 0
    assert value == pytest.approx(0.040 * X_1DB, abs=PERIOD * 1e6)
    assert figures["t_window_us"] == pytest.approx(0.120, abs=0.001)
    assert figures["tau_gate_ns"] == pytest.approx(22.39)


def test_settled_just_before_the_window_end(tmp_path):
    # the -1 dB crossing four carrier periods before the window's end: a figure, not the flag
    t_settle = (WINDOW - 4 * PERIOD) / X_1DB
    write(tmp_path, steady, ramp(t_settle))
    code, value, _, _ = run(tmp_path)
    assert code == 0
    # the detector reads a sampled tone up to 0.1 dB low, 3 ns on this ramp's slope
    assert (WINDOW - 4 * PERIOD - 3e-9) * 1e6 < value < WINDOW * 1e6


def test_not_settled_at_the_window_end(tmp_path):
    # the -1 dB crossing four periods after the window's end: twice the limit
    t_settle = (WINDOW + 4 * PERIOD) / X_1DB
    write(tmp_path, steady, ramp(t_settle))
    code, value, err, _ = run(tmp_path)
    assert code == 0 and value == NOT_SETTLED
    assert "at the window's end" in err


@pytest.mark.parametrize("db, settled", [(-0.95, True), (-1.05, False), (0.95, True), (1.05, False)])
def test_band_edge_at_the_window_end(tmp_path, db, settled):
    # a core that sits at db from the reference from the edge on
    write(tmp_path, steady, lambda t: 0.0 if t < EDGE else AMP * 10 ** (db / 20))
    code, value, _, _ = run(tmp_path)
    assert code == 0
    assert (value < 0.01) if settled else (value == NOT_SETTLED)


def test_en_not_controlling_the_core(tmp_path):
    write(tmp_path, steady, steady)
    code, value, err, _ = run(tmp_path)
    assert code == 0 and value == NOT_SETTLED
    assert "EN does not control the core" in err


def test_off_state_just_under_20_db(tmp_path):
    # 19 dB below the reference before the edge is not off: the flag
    write(tmp_path, steady, ramp(40e-9, low=AMP * 10 ** (-19 / 20)))
    assert run(tmp_path)[1] == NOT_SETTLED
    # 21 dB below is off: a real start-up time
    write(tmp_path, steady, ramp(40e-9, low=AMP * 10 ** (-21 / 20)))
    assert run(tmp_path)[1] < 0.05


@pytest.mark.parametrize("early_first", [True, False])
def test_last_excursion_is_taken(tmp_path, early_first):
    # two dips of 3 dB after settling, at 40 ns and 80 ns after the edge, written in both orders:
    # the figure is the end of the later one, whichever is written first
    dips = [(EDGE + 40e-9, EDGE + 45e-9), (EDGE + 80e-9, EDGE + 85e-9)]
    if not early_first:
        dips.reverse()

    def env(t):
        if t < EDGE:
            return 0.0
        if any(a <= t < b for a, b in dips):
            return AMP * 10 ** (-3 / 20)
        return AMP
    write(tmp_path, steady, env)
    code, value, _, _ = run(tmp_path)
    assert code == 0
    assert value == pytest.approx(0.085, abs=PERIOD * 1e6)


def test_just_inside_and_just_past_one_us(tmp_path):
    # the script holds no window length of its own: with a 1.1 us window, the 1 dB crossing at
    # 1.01 us reads past the limit and at 0.99 us inside it
    for t_cross_us, above in ((1.01, True), (0.99, False)):
        write(tmp_path, steady, ramp(t_cross_us * 1e-6 / X_1DB), window=1.1e-6)
        code, value, _, _ = run(tmp_path)
        assert code == 0 and value != NOT_SETTLED
        assert (value > 1.0) is above, value


@pytest.mark.parametrize("ratio, passes", [(0.99, True), (1.01, False)])
def test_window_just_inside_and_just_outside_five_taus(tmp_path, ratio, passes):
    # the data's window runs from the EN edge to the run's end
    tau = WINDOW * ratio / 5
    write(tmp_path, steady, ramp(40e-9), taus={"gate": tau, "mirror": 1e-9})
    code, value, err, _ = run(tmp_path)
    if passes:
        assert code == 0 and value < 0.05
    else:
        assert code == 1 and value is None
        assert "shorter than 5 times tau_gate" in err and "make benches" in err


@pytest.mark.parametrize("order", [("gate", "mirror"), ("mirror", "gate")])
def test_slowest_constant_in_either_order(tmp_path, order):
    # 30 ns slowest (5 x = 150 ns > 120 ns) fails whichever line comes first
    taus = {name: (30e-9 if name == "gate" else 20e-9) for name in order}
    write(tmp_path, steady, ramp(40e-9), taus=taus)
    code, value, err, _ = run(tmp_path)
    assert code == 1 and "tau_gate = 30 ns" in err


def test_rb_ten_times_larger(tmp_path):
    # values.spice written by make_view.tcl from a copy of the sizing with RB ten times longer:
    # its window (1.07 us) outgrows the bench's 120 ns, and the script fails and says why
    with open(os.path.join(ROOT, "designs", "lna_core", "sizing.json")) as handle:
        sizing = json.load(handle)
    for device in sizing["devices"]:
        if device["name"] == "RB":
            device["l_um"] *= 10
    with open(tmp_path / "sizing.json", "w") as handle:
        json.dump(sizing, handle)
    made = subprocess.run(["tclsh", os.path.join(ROOT, "scripts", "make_view.tcl"), "benches",
                           str(tmp_path / "sizing.json"), str(tmp_path / "bench")],
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    text = (tmp_path / "bench" / "values.spice").read_text()
    assert ".param t_window = 1.07e-06" in text
    write(tmp_path, steady, ramp(40e-9))
    code, value, err, _ = run(tmp_path, values=tmp_path / "bench" / "values.spice")
    assert code == 1 and value is None
    assert "shorter than 5 times tau_gate = 213.3 ns" in err


@pytest.mark.parametrize("step_db, steady_enough", [(0.06, True), (0.14, False)])
def test_reference_just_steady_and_just_not(tmp_path, step_db, steady_enough):
    # a reference that moves by step_db over its last 5 ns, against 0.1 dB allowed about the
    # median of its last 20 ns; the detector itself reads a steady tone within -0.033/+0.017 dB
    def reference(t):
        return AMP * 10 ** (step_db / 20) if t > REF_STOP - 5e-9 else AMP
    write(tmp_path, reference, ramp(40e-9))
    code, value, err, _ = run(tmp_path)
    if steady_enough:
        assert code == 0 and value < 0.05
    else:
        assert code == 1 and value is None and "not steady" in err


def test_missing_files_fail(tmp_path):
    write(tmp_path, steady, ramp(40e-9))
    os.remove(tmp_path / "tran_reference.txt")
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "missing" in err

    write(tmp_path, steady, ramp(40e-9))
    os.remove(tmp_path / "values.spice")
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "missing" in err


def test_values_without_or_with_garbled_time_constants_fail(tmp_path):
    write(tmp_path, steady, ramp(40e-9), taus={})
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "no bias time constants" in err

    write(tmp_path, steady, ramp(40e-9))
    with open(tmp_path / "values.spice", "a") as handle:
        handle.write(".param tau_extra = 22n\n")
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "unparsed" in err


def test_garbled_line_fails(tmp_path):
    write(tmp_path, steady, ramp(40e-9))
    with open(tmp_path / "tran_en_step.txt", "a") as handle:
        handle.write(" 1.5e-07 nan 1.5e-07 1.2\n")
    code, value, _, _ = run(tmp_path)
    assert code == 1 and value is None

    write(tmp_path, steady, ramp(40e-9))
    with open(tmp_path / "tran_en_step.txt", "a") as handle:
        handle.write("Error: no such vector\n")
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "unparsed" in err


def test_short_files_fail(tmp_path):
    # a step file cut at 60 ns after the edge no longer holds five time constants
    write(tmp_path, steady, ramp(40e-9))
    lines = (tmp_path / "tran_en_step.txt").read_text().splitlines(True)
    (tmp_path / "tran_en_step.txt").write_text("".join(lines[: int((EDGE + 60e-9) / 20e-12)]))
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "shorter than" in err

    # a reference of 50 points is too short a run
    write(tmp_path, steady, ramp(40e-9))
    lines = (tmp_path / "tran_reference.txt").read_text().splitlines(True)
    (tmp_path / "tran_reference.txt").write_text("".join(lines[:50]))
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "too short" in err


def test_en_that_never_rises_fails(tmp_path):
    write(tmp_path, steady, steady, en_rises=False)
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "EN does not rise" in err
