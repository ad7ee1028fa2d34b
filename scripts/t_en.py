#!/usr/bin/env python3
"""t_en: start-up time of lna_core from EN rising (post script of the tran bench).

Reads two ngspice wrdata files from the run folder ($SIGNOFF_DIR, or --dir):
  tran_reference.txt  time, v(RFOUT)          EN high from DC
  tran_en_step.txt    time, v(RFOUT), v(EN)   EN stepping from VSS to VDD
and prints `t_en_us = X`: the last time after the EN edge at which the output envelope lies
outside +-1 dB of the reference run's settled envelope, in us (design review R4).
The window length (end of run minus EN edge) is printed instead when the envelope is still outside
at the end of the run, or when it is not at least 20 dB below the reference before the edge.
The envelope is half the peak-to-peak output over each carrier period. Any missing file, short
run or unparsed line is an error (exit 1), never a figure.
"""
import argparse
import os
import sys

import numpy as np

from wrdata import WrdataError, read_wrdata

F0_HZ = 2.44e9          # carrier of the bench's tone
SETTLE_DB = 1.0         # the specification's +-1 dB band
OFF_DB = 20.0           # EN must hold the core at least this far below the reference
REF_TAIL_S = 0.1e-6     # the reference envelope is the median over the last 0.1 us of its run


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


def t_en_seconds(ref_time, ref_out, time, out, en):
    """The start-up time in seconds, or the window length when it is not reached (see the module doc)."""
    t_edge = edge_time(time, en)
    window = time[-1] - t_edge
    ref_ends, ref_env = envelope(ref_time, ref_out)
    tail = ref_env[ref_ends >= ref_time[-1] - REF_TAIL_S]
    if len(tail) == 0:
        raise TenError("the reference run is shorter than its settling tail")
    reference = float(np.median(tail))
    if reference <= 0:
        raise TenError("the reference envelope is zero")
    ends, env = envelope(time, out)
    env_db = 20 * np.log10(np.maximum(env, reference * 1e-6) / reference)
    before = env_db[ends <= t_edge]
    after_ends, after_db = ends[ends > t_edge], env_db[ends > t_edge]
    if len(before) == 0 or len(after_db) == 0:
        raise TenError("no whole carrier period before or after the EN edge")
    if before.max() > -OFF_DB:
        return window          # EN does not control the core
    outside = np.abs(after_db) > SETTLE_DB
    if outside[-1]:
        return window          # still outside at the end of the run
    if not outside.any():
        return after_ends[0] - t_edge
    return after_ends[np.nonzero(outside)[0][-1]] - t_edge


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    args = parser.parse_args(argv)
    try:
        ref_time, (ref_out,) = read_wrdata(os.path.join(args.dir, "tran_reference.txt"), 1, 100)
        time, (out, en) = read_wrdata(os.path.join(args.dir, "tran_en_step.txt"), 2, 100)
        value = t_en_seconds(ref_time, ref_out, time, out, en)
    except TenError as error:
        print(f"t_en: {error}", file=sys.stderr)
        return 1
    print(f"t_en_us = {value * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
