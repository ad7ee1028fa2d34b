"""Tests of scripts/t_en.py, the start-up time of the tran bench, on synthetic waveforms.

Each case writes the two wrdata files that the tran bench writes, with a 2.44 GHz tone whose
amplitude follows a chosen envelope, and a values.spice with the bias time constants and the t_en
limit, and runs the script as signoff does (cwd = project root, SIGNOFF_DIR = the run folder). The
timing is the bench's: a 40 ns reference, EN rising at 25 ns, a step window of 140 ns for a
slowest time constant of 22.39 ns, a limit of 1 us. The window's last fifth, 28 ns, is its tail."""
import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "t_en.py")
F0 = 2.44e9
PERIOD = 1 / F0
STEP = 20e-12
EDGE = 25e-9
WINDOW = 140e-9
REF_STOP = 40e-9
LIMIT = 1e-6
AMP = 0.02   # 20 mV settled output amplitude
TAUS = {"gate": 22.39e-9, "mirror": 0.6656e-9, "cascode": 1.591e-9}
NOT_SETTLED = 2.0
# EN steps on the sample at EDGE, so the script's edge lies half a sample before it
TAIL_START = EDGE + WINDOW - (WINDOW + STEP / 2) / 5


def write(folder, ref_env, step_env, en_rises=True, window=WINDOW, taus=TAUS, limit=LIMIT,
          en=None, values_lines=()):
    """ref_env, step_env: functions of time (s) giving the amplitude in V; en, one giving v(EN)
    (default a step at EDGE). values_lines are written after the time constants and the limit."""
    ref_time = np.arange(0.0, REF_STOP + 1e-15, STEP)
    with open(os.path.join(folder, "tran_reference.txt"), "w") as handle:
        for t in ref_time:
            handle.write(f" {t:.12e} {ref_env(t) * np.sin(2 * np.pi * F0 * t):.9e}\n")
    time = np.arange(0.0, EDGE + window + 1e-15, STEP)
    tone = np.sin(2 * np.pi * F0 * time)
    if en is None:
        en = (lambda t: 1.2 if t >= EDGE else 0.0) if en_rises else (lambda t: 0.0)
    with open(os.path.join(folder, "tran_en_step.txt"), "w") as handle:
        for t, s in zip(time, tone):
            handle.write(f" {t:.12e} {step_env(t) * s:.9e} {t:.12e} {en(t):.6e}\n")
    with open(os.path.join(folder, "values.spice"), "w") as handle:
        handle.write("* values.spice of a test case\n.param f0 = 2.44e+09\n")
        for name, tau in taus.items():
            handle.write(f".param tau_{name} = {tau:.4g}\n")
        if limit is not None:
            handle.write(f".param t_en_max = {limit:.6g}\n")
        handle.write("".join(line + "\n" for line in values_lines))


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


def in_db(db_of_t):
    """Off before the edge, then db_of_t(t - EDGE) dB from the reference."""
    def env(t):
        return 0.0 if t < EDGE else AMP * 10 ** (db_of_t(t - EDGE) / 20)
    return env


def step_down(until, db=-3.0):
    """db from the reference from the edge until EDGE + until, then on it."""
    return in_db(lambda s: db if s < until else 0.0)


def steady(t):
    return AMP


# the ramp from 0.5 reaches -1 dB at this fraction of its length
X_1DB = 2 * 10 ** (-1 / 20) - 1


def test_settles_early(tmp_path):
    write(tmp_path, steady, ramp(40e-9))
    code, value, _, figures = run(tmp_path)
    assert code == 0
    assert value == pytest.approx(0.040 * X_1DB, abs=PERIOD * 1e6)
    assert figures["t_window_us"] == pytest.approx(0.140, abs=0.001)
    assert figures["tau_gate_ns"] == pytest.approx(22.39)


# ---- the steady tail (design review R22) ----

def test_settled_just_before_the_tail(tmp_path):
    # 3 dB low until four carrier periods before the tail: a figure, within a period of the step
    until = TAIL_START - EDGE - 4 * PERIOD
    write(tmp_path, steady, step_down(until))
    code, value, _, _ = run(tmp_path)
    assert code == 0
    assert value == pytest.approx(until * 1e6, abs=PERIOD * 1e6)


def test_not_settled_in_the_tail(tmp_path):
    # 3 dB low until four carrier periods into the tail: twice the limit
    write(tmp_path, steady, step_down(TAIL_START - EDGE + 4 * PERIOD))
    code, value, err, _ = run(tmp_path)
    assert code == 0 and value == NOT_SETTLED
    assert "in the window's last 28 ns" in err


@pytest.mark.parametrize("db, settled", [(-0.45, True), (-0.55, False), (0.45, True), (0.55, False)])
def test_tail_band_edge(tmp_path, db, settled):
    # a core that sits at db from the reference from the edge on, against the tail's +-0.5 dB;
    # the detector reads a sampled tone within -0.033/+0.017 dB
    write(tmp_path, steady, in_db(lambda s: db))
    code, value, err, _ = run(tmp_path)
    assert code == 0
    if settled:
        assert value < 0.01
    else:
        assert value == NOT_SETTLED and "band +-0.5 dB" in err


@pytest.mark.parametrize("change_db, steady_enough", [(0.06, True), (-0.06, True), (0.14, False), (-0.14, False)])
def test_trend_in_the_tail(tmp_path, change_db, steady_enough):
    # on the reference until the tail, then a straight line in dB to change_db at the window's end
    def db(s):
        return max(0.0, (s - (TAIL_START - EDGE)) / (EDGE + WINDOW - TAIL_START)) * change_db
    write(tmp_path, steady, in_db(db))
    code, value, err, _ = run(tmp_path)
    assert code == 0
    if steady_enough:
        assert value < 0.01
    else:
        assert value == NOT_SETTLED and "over the window's last" in err


def test_ringing_envelope(tmp_path):
    # 3 dB * exp(-t / 2 us) * cos(2 pi t / 53 ns): inside +-1 dB only after 2.2 us; the last
    # point outside the band is the window's end, 0.140 us
    write(tmp_path, steady, in_db(lambda s: 3 * np.exp(-s / 2e-6) * np.cos(2 * np.pi * s / 53e-9)))
    code, value, err, _ = run(tmp_path)
    assert code == 0 and value == NOT_SETTLED
    assert "not settled" in err


@pytest.mark.parametrize("drift_db", [0.9, -0.9])
def test_drifting_envelope(tmp_path, drift_db):
    # 3 dB low until 16 ns after the edge, then on the reference, then drift_db over the
    # window's last 20 ns: inside +-1 dB from 16 ns on
    def db(s):
        if s < 16e-9:
            return -3.0
        return drift_db * min(1.0, max(0.0, (s - (WINDOW - 20e-9)) / 20e-9))
    write(tmp_path, steady, in_db(db))
    code, value, err, _ = run(tmp_path)
    assert code == 0 and value == NOT_SETTLED
    assert "not settled" in err


@pytest.mark.parametrize("db, figure_ns", [(-0.95, 0), (-1.05, 60), (0.95, 0), (1.05, 60)])
def test_settle_band_edge(tmp_path, db, figure_ns):
    # db from the reference for 60 ns after the edge, then on it: the +-1 dB band
    write(tmp_path, steady, step_down(60e-9, db))
    code, value, _, _ = run(tmp_path)
    assert code == 0
    assert value == pytest.approx(figure_ns * 1e-3, abs=2 * PERIOD * 1e6)


# ---- before the edge ----

def test_en_not_controlling_the_core(tmp_path):
    write(tmp_path, steady, steady)
    code, value, err, _ = run(tmp_path)
    assert code == 0 and value == NOT_SETTLED
    assert "EN does not control the core" in err


def test_on_before_the_edge_after_an_off_start(tmp_path):
    # off until 10 ns, then at the reference level, before the edge and after it
    write(tmp_path, steady, lambda t: 0.0 if t < 10e-9 else AMP)
    code, value, err, _ = run(tmp_path)
    assert code == 0 and value == NOT_SETTLED
    assert "EN does not control the core" in err


def test_on_early_and_off_just_before_the_edge(tmp_path):
    # at the reference level until 15 ns, off from there to the edge, then a normal start-up
    normal = ramp(40e-9)
    write(tmp_path, steady, lambda t: AMP if t < 15e-9 else normal(t))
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


def test_slow_en_edge(tmp_path):
    # EN rises over 20 ns from EDGE, so it crosses half its final value at EDGE + 10 ns; the core
    # is off until then and ramps from there. t_en counts from the half crossing.
    half = EDGE + 10e-9
    normal = ramp(40e-9)
    write(tmp_path, steady, lambda t: 0.0 if t < half else normal(t - 10e-9), window=WINDOW + 10e-9,
          en=lambda t: 1.2 * min(1.0, max(0.0, (t - EDGE) / 20e-9)))
    code, value, _, _ = run(tmp_path)
    assert code == 0
    assert value == pytest.approx(0.040 * X_1DB, abs=PERIOD * 1e6)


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
    # a figure above the limit is printed as it is: with a 1.3 us window (its tail from 1.04 us),
    # 3 dB low until 1.01 us reads past the limit and until 0.99 us inside it
    for until_us, above in ((1.01, True), (0.99, False)):
        write(tmp_path, steady, step_down(until_us * 1e-6), window=1.3e-6)
        code, value, _, _ = run(tmp_path)
        assert code == 0 and value != NOT_SETTLED
        assert (value > 1.0) is above, value


# ---- the step window ----

@pytest.mark.parametrize("ratio, passes", [(0.99, True), (1.01, False)])
def test_window_just_inside_and_just_outside_six_taus(tmp_path, ratio, passes):
    # the data's window runs from the EN edge to the run's end
    tau = WINDOW * ratio / 6
    write(tmp_path, steady, ramp(40e-9), taus={"gate": tau, "mirror": 1e-9})
    code, value, err, _ = run(tmp_path)
    if passes:
        assert code == 0 and value < 0.05
    else:
        assert code == 1 and value is None
        assert "shorter than 6 times tau_gate" in err and "make benches" in err


@pytest.mark.parametrize("order", [("gate", "mirror"), ("mirror", "gate")])
def test_slowest_constant_in_either_order(tmp_path, order):
    # 30 ns slowest (6 x = 180 ns > 140 ns) fails whichever line comes first
    taus = {name: (30e-9 if name == "gate" else 20e-9) for name in order}
    write(tmp_path, steady, ramp(40e-9), taus=taus)
    code, value, err, _ = run(tmp_path)
    assert code == 1 and "tau_gate = 30 ns" in err


# six times tau_gate is 1279.8 ns, above either limit
SLOW = {"gate": 213.3e-9, "mirror": 0.6656e-9}


@pytest.mark.parametrize("limit", [1e-6, 0.5e-6])
def test_window_capped_at_the_limit(tmp_path, limit):
    # a window of the limit from values.spice holds: a settled core reads its figure, an
    # unsettled one the fail value, not an error
    write(tmp_path, steady, ramp(40e-9), window=limit, taus=SLOW, limit=limit)
    code, value, _, _ = run(tmp_path)
    assert code == 0 and value < 0.05
    write(tmp_path, steady, step_down(limit * 0.95), window=limit, taus=SLOW, limit=limit)
    code, value, err, _ = run(tmp_path)
    assert code == 0 and value == NOT_SETTLED and "not settled" in err


@pytest.mark.parametrize("limit", [1e-6, 0.5e-6])
def test_window_just_under_the_limit(tmp_path, limit):
    write(tmp_path, steady, ramp(40e-9), window=limit - 10e-9, taus=SLOW, limit=limit)
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None
    assert f"shorter than the t_en limit of {limit * 1e9:.4g} ns, which caps 6 times tau_gate = 213.3 ns" in err


def test_rb_ten_times_larger(tmp_path):
    # values.spice written by make_view.tcl from a copy of the sizing with RB ten times longer:
    # six of its tau_gate (1.28 us) pass the specification's 1 us, so the window is 1 us; the
    # bench's 140 ns fails and says why, a 1 us run gives a figure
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
    assert ".param t_en_max = 1e-06" in text and ".param t_window = 1e-06" in text
    values = tmp_path / "bench" / "values.spice"
    write(tmp_path, steady, ramp(40e-9))
    code, value, err, _ = run(tmp_path, values=values)
    assert code == 1 and value is None
    assert "shorter than the t_en limit of 1000 ns, which caps 6 times tau_gate = 213.3 ns" in err
    write(tmp_path, steady, ramp(40e-9), window=1e-6)
    code, value, _, _ = run(tmp_path, values=values)
    assert code == 0 and value < 0.05


# ---- the reference ----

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


# ---- missing and garbled input ----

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

    write(tmp_path, steady, ramp(40e-9), values_lines=[".param tau_extra = 22n"])
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "unparsed" in err

    write(tmp_path, steady, ramp(40e-9), values_lines=[".param tau_gate = 1e-9"])
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "tau_gate is given twice" in err


@pytest.mark.parametrize("line", [".param tau_gate = 2.239e-08 $ RB with the gate's caps",
                                  ".PARAM tau_gate = 2.239e-08"])
def test_garbled_spellings_of_a_time_constant(tmp_path, line):
    # a 60 ns window, where six of tau_gate need 134 ns: read without tau_gate, the window
    # would pass on tau_cascode
    taus = {"mirror": TAUS["mirror"], "cascode": TAUS["cascode"]}
    write(tmp_path, steady, ramp(40e-9), window=60e-9, taus=taus, values_lines=[line])
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None
    assert f"unparsed line: {line}" in err


@pytest.mark.parametrize("limit_line, message", [
    (None, "no t_en limit"),
    (".param t_en_max = 1u", "unparsed line"),
    (".PARAM t_en_max = 1e-06", "unparsed line"),
    (".param t_en_max = 1e-06 $ the specification's", "unparsed line"),
    (".param t_en_max = 0", "t_en_max = 0 is not above 0"),
])
def test_missing_or_garbled_limit_fails(tmp_path, limit_line, message):
    write(tmp_path, steady, ramp(40e-9), limit=None, values_lines=[limit_line] if limit_line else [])
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and message in err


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


def test_time_going_back_fails(tmp_path):
    # two points of the step run swapped, one third of the way into the window
    write(tmp_path, steady, ramp(40e-9))
    lines = (tmp_path / "tran_en_step.txt").read_text().splitlines(True)
    k = int((EDGE + WINDOW / 3) / STEP)
    lines[k], lines[k + 1] = lines[k + 1], lines[k]
    (tmp_path / "tran_en_step.txt").write_text("".join(lines))
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "time is not increasing" in err


@pytest.mark.parametrize("name, extra", [("tran_reference.txt", " 0 0"), ("tran_en_step.txt", " 0 0"),
                                         ("tran_en_step.txt", None)])
def test_wrong_column_count_fails(tmp_path, name, extra):
    # one vector more on every line, or the step file's last number cut from one line
    write(tmp_path, steady, ramp(40e-9))
    lines = (tmp_path / name).read_text().splitlines()
    if extra is None:
        lines[200] = lines[200].rsplit(" ", 1)[0]
    else:
        lines = [line + extra for line in lines]
    (tmp_path / name).write_text("\n".join(lines) + "\n")
    code, value, err, _ = run(tmp_path)
    assert code == 1 and value is None and "expected" in err


def test_short_files_fail(tmp_path):
    # a step file cut at 60 ns after the edge no longer holds six time constants
    write(tmp_path, steady, ramp(40e-9))
    lines = (tmp_path / "tran_en_step.txt").read_text().splitlines(True)
    (tmp_path / "tran_en_step.txt").write_text("".join(lines[: int((EDGE + 60e-9) / STEP)]))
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
