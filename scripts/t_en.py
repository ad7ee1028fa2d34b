#!/usr/bin/env python3
"""t_en: start-up time of lna_core from EN rising (post script of the tran bench).

t_en is the last time after the EN edge at which the output envelope, half the peak-to-peak over
each carrier period, lies outside +-1 dB of the reference run's settled envelope (R4). The bench
raises the IBIAS reference with EN, so the power-down state before the edge is measured with both
off. A core that is on there or that EN cannot turn on (off in both runs), and one still moving at
the window's end, read 2 us, above the limit. A core whose enable switches stay on starts from zero
like a good one and is not caught here (R23).
"""
import argparse
import os
import re
import sys

import numpy as np

from wrdata import WrdataError, read_wrdata

F0_HZ = 2.44e9          # carrier of the bench's tone
SETTLE_DB = 1.0         # the specification's +-1 dB band
OFF_DB = 20.0           # EN must hold the core at least this far below the reference
REF_TAIL_S = 20e-9      # the reference envelope is the median over the last 20 ns of its run
REF_STEADY_DB = 0.1     # and every period of that tail lies this close to the median
# The step window holds at least six of the slowest bias time constant: G1 takes about one to
# charge to M1's threshold before the core conducts, and the core needs five more to settle.
WINDOW_TAUS = 6.0
# A settled core's last fifth of the window lies within TAIL_DB of the reference, and a line fitted
# over it moves less than TREND_DB: at that pace the envelope needs five more fifths to leave
# +-1 dB (R22). The tail is a fifth of the window whatever WINDOW_TAUS is.
TAIL_PARTS = 5
TAIL_DB = 0.5
TREND_DB = 0.1
NOT_SETTLED_US = 2.0    # the figure of an unsettled core, twice the limit (the bench's header)
VALUES = "benches/lna_core/values.spice"


TenError = WrdataError


def envelope(time, volts, f0=F0_HZ):
    """Half the peak-to-peak value over each whole carrier period: (period end times, amplitudes)."""
    period = 1.0 / f0
    step = period / 64
    grid = np.arange(time[0], time[-1], step)
    wave = np.interp(grid, time, volts)
    per = 64
    cycles = len(wave) // per
    if cycles < 4:
        raise TenError("fewer than 4 carrier periods in the run")
    blocks = wave[: cycles * per].reshape(cycles, per)
    amplitude = (blocks.max(axis=1) - blocks.min(axis=1)) / 2
    ends = grid[0] + period * np.arange(1, cycles + 1)
    return ends, amplitude


def edge_time(time, en):
    """The first time EN crosses half its final value, rising."""
    half = en[-1] / 2
    if en[-1] <= 0 or en[0] >= half:
        raise TenError("EN does not rise in the step run")
    index = int(np.argmax(en >= half))
    t0, t1, v0, v1 = time[index - 1], time[index], en[index - 1], en[index]
    return t0 + (half - v0) * (t1 - t0) / (v1 - v0)


def read_values(path):
    """The bias time constants {NAME: seconds} and the t_en limit (seconds) of a values.spice.
    Every line that is not a comment and names a time constant or the limit must read
    `.param tau_NAME = NUMBER` or `.param t_en_max = NUMBER`, each name once."""
    if not os.path.isfile(path):
        raise TenError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            text = line.rstrip()
            if text.lstrip().startswith("*") or not re.search(r"tau_|t_en_max", text, re.IGNORECASE):
                continue
            match = re.fullmatch(r"\.param\s+(tau_\w+|t_en_max)\s*=\s*(\S+)", text)
            try:
                name, value = match.group(1), float(match.group(2))
            except (AttributeError, ValueError):
                # AttributeError: no match
                raise TenError(f"{path}: unparsed line: {text}")
            if not value > 0 or not np.isfinite(value):
                raise TenError(f"{path}: {name} = {match.group(2)} is not above 0")
            if name in values:
                raise TenError(f"{path}: {name} is given twice")
            values[name] = value
    limit = values.pop("t_en_max", None)
    taus = {name[len("tau_"):]: value for name, value in values.items()}
    if not taus:
        raise TenError(f"{path}: no bias time constants (.param tau_...): run make benches")
    if limit is None:
        raise TenError(f"{path}: no t_en limit (.param t_en_max): run make benches")
    return taus, limit


def reference_envelope(ref_time, ref_out):
    """The reference run's settled envelope; an error unless its tail is steady."""
    ref_ends, ref_env = envelope(ref_time, ref_out)
    tail = ref_env[ref_ends >= ref_time[-1] - REF_TAIL_S]
    if len(tail) < 4:
        raise TenError("the reference run is shorter than its settling tail")
    reference = float(np.median(tail))
    if reference <= 0:
        raise TenError("the reference envelope is zero")
    spread = np.abs(20 * np.log10(np.maximum(tail, reference * 1e-6) / reference)).max()
    if spread > REF_STEADY_DB:
        raise TenError(f"the reference run is not steady: its envelope moves {spread:.3g} dB "
                       f"over its last {REF_TAIL_S * 1e9:.0f} ns")
    return reference


def t_en_seconds(ref_time, ref_out, time, out, en, taus, limit):
    """The start-up time in seconds, or None for an unsettled core, and the step window."""
    # step window long enough (N5)
    t_edge = edge_time(time, en)
    window = time[-1] - t_edge
    name, slowest = max(taus.items(), key=lambda item: item[1])
    if window < min(WINDOW_TAUS * slowest, limit):
        needed = f"{WINDOW_TAUS:g} times tau_{name} = {slowest * 1e9:.4g} ns"
        if WINDOW_TAUS * slowest > limit:
            needed = f"the t_en limit of {limit * 1e9:.4g} ns, which caps {needed}"
        raise TenError(f"the step window of {window * 1e9:.4g} ns is shorter than {needed}: "
                       "run make benches")

    # envelope against the reference
    reference = reference_envelope(ref_time, ref_out)
    ends, env = envelope(time, out)
    env_db = 20 * np.log10(np.maximum(env, reference * 1e-6) / reference)
    before = env_db[ends <= t_edge]
    after_ends, after_db = ends[ends > t_edge], env_db[ends > t_edge]
    if len(before) == 0 or len(after_db) == 0:
        raise TenError("no whole carrier period before or after the EN edge")

    # off before the edge
    if before.max() > -OFF_DB:
        print(f"t_en: the envelope is {before.max():.3g} dB from the reference before the edge "
              "(on with EN and the reference off, or off in both runs): EN does not control the core",
              file=sys.stderr)
        return None, window

    # steady tail (R22)
    tail = window / TAIL_PARTS
    in_tail = after_ends >= time[-1] - tail
    tail_ends, tail_db = after_ends[in_tail], after_db[in_tail]
    if len(tail_db) < 4:
        raise TenError("fewer than 4 carrier periods in the step window's last fifth")
    worst = tail_db[np.argmax(np.abs(tail_db))]
    if abs(worst) > TAIL_DB:
        print(f"t_en: the envelope is {worst:+.3g} dB from the reference in the window's last "
              f"{tail * 1e9:.4g} ns (band +-{TAIL_DB:g} dB): not settled", file=sys.stderr)
        return None, window
    trend = np.polyfit(tail_ends - tail_ends[0], tail_db, 1)[0] * tail
    if abs(trend) > TREND_DB:
        print(f"t_en: the envelope moves {trend:+.3g} dB over the window's last {tail * 1e9:.4g} ns "
              f"(at most {TREND_DB:g} dB): not settled", file=sys.stderr)
        return None, window

    # last time outside +-1 dB
    outside = np.abs(after_db) > SETTLE_DB
    if not outside.any():
        return after_ends[0] - t_edge, window
    return after_ends[np.nonzero(outside)[0][-1]] - t_edge, window


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--values", default=VALUES, help="the bench's values.spice")
    args = parser.parse_args(argv)
    try:
        taus, limit = read_values(args.values)
        ref_time, (ref_out,) = read_wrdata(os.path.join(args.dir, "tran_reference.txt"), 1, 100)
        time, (out, en) = read_wrdata(os.path.join(args.dir, "tran_en_step.txt"), 2, 100)
        value, window = t_en_seconds(ref_time, ref_out, time, out, en, taus, limit)
    except TenError as error:
        print(f"t_en: {error}", file=sys.stderr)
        return 1
    print(f"t_en_us = {NOT_SETTLED_US if value is None else value * 1e6:.6g}")
    print(f"t_window_us = {window * 1e6:.6g}")
    for name, tau in taus.items():
        print(f"tau_{name}_ns = {tau * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
