"""Hand calculation for the noise bench's formula (design review R6).

A matched resistive T attenuator of loss L at temperature T has F = 1 + (L - 1) * T / 290.
The test takes the .control block of benches/lna_core/noise.sp as it stands (less the RG line,
which names the core's bench resistor), runs it in ngspice on such an attenuator between the
bench's noiseless 50 ohm source and load, at -40, 27 and 85 C, and compares the printed nf_db
with the hand figure. A source at 317 K instead of 290 K, or inoise taken as a power density,
moves the figure by far more than the 0.01 dB allowed."""
import math
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
NOISE_DECK = os.path.join(ROOT, "benches", "lna_core", "noise.sp")


def control_block():
    text = open(NOISE_DECK).read()
    block = re.search(r"(?ms)^\.control\n(.*?)^\.endc", text)
    assert block, "noise.sp has no .control block"
    lines = [line for line in block.group(1).splitlines() if "rg" not in line.lower()]
    assert any(line.startswith("noise ") for line in lines)
    return "\n".join(lines)


def attenuator_nf_db(tmp_path, loss_db, temp_c):
    loss = 10 ** (loss_db / 10)
    k = math.sqrt(loss)
    r_series = 50 * (k - 1) / (k + 1)        # matched T pad, 50 ohm
    r_shunt = 2 * 50 * k / (loss - 1)
    deck = f"""* matched T attenuator, {loss_db} dB, at {temp_c} C
.temp {temp_c}
VS SRC_EMF 0 dc 0 ac 1
RSRC SRC_EMF PAD 50 noisy=0
RA PAD MID {r_series}
RB MID 0 {r_shunt}
RC MID RFOUT {r_series}
RLOAD RFOUT 0 50 noisy=0
.control
{control_block()}
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=60)
    assert done.returncode == 0, done.stdout[-500:] + done.stderr[-500:]
    found = re.search(r"^nf_db = (\S+)", done.stdout, re.M)
    assert found, "no nf_db line: " + done.stdout[-500:]
    return float(found.group(1))


def test_ngspice_present():
    assert shutil.which("ngspice"), "ngspice is needed for the noise formula test"


@pytest.mark.parametrize("temp_c", [-40, 27, 85])
@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_attenuator_noise_figure(tmp_path, loss_db, temp_c):
    loss = 10 ** (loss_db / 10)
    hand = 10 * math.log10(1 + (loss - 1) * (temp_c + 273.15) / 290)
    assert attenuator_nf_db(tmp_path, loss_db, temp_c) == pytest.approx(hand, abs=0.01)


def test_hand_figures_differ_enough():
    # the 0.01 dB tolerance separates 290 K from the 317 K of R6 at 27 C: 3 dB pad, 3.09 vs 3.21 dB
    loss = 10 ** 0.3
    assert abs(10 * math.log10(1 + (loss - 1) * 317 / 290) - 10 * math.log10(1 + (loss - 1) * 300.15 / 290)) > 0.1
