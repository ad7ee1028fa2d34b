#!/usr/bin/env python3
"""iip3: input third-order intercept of lna_core (post script of the iip3 bench).

One DFT bin at each tone and each third-order product over the bench's window gives the output
powers into the load, P = A^2 / (2 R). At each side IIP3 = Pin + (P_fund - P_im3) / 2, with
P_fund the mean of the two tones' powers, and the figure is the lower side.
"""
import argparse
import math
import os
import sys

import numpy as np

from wrdata import WrdataError, read_wrdata

F1_HZ, F2_HZ = 2.440e9, 2.450e9
R_LOAD = 50.0
WINDOW_S = 100e-9        # the bench's window: whole periods of every frequency above


Iip3Error = WrdataError


def amplitudes(time, volts, freqs, span=WINDOW_S):
    """Amplitude of each frequency over the window [t0, t0 + span]: the trapezoid rule on the
    simulator's own points, which is exact for whole periods of a tone sampled well above it."""
    if time[-1] - time[0] < span - 0.05e-9:
        raise Iip3Error(f"the run covers {(time[-1] - time[0]) * 1e9:.3f} ns, less than the {span * 1e9:.0f} ns window")
    for f in freqs:
        cycles = f * span
        if abs(cycles - round(cycles)) > 0.01:
            raise Iip3Error(f"the window ({span * 1e9:.3f} ns) holds {cycles:.3f} periods of {f / 1e9:.3f} GHz, not a whole number")
    keep = time <= time[0] + span + 1e-15
    t, v = time[keep] - time[0], volts[keep]
    if t[-1] < span:
        # Close the window with its start value: the last point can fall a little short of its end.
        t, v = np.append(t, span), np.append(v, v[0])
    weights = np.zeros_like(t)
    weights[1:] += np.diff(t) / 2
    weights[:-1] += np.diff(t) / 2
    return [2.0 / span * abs(np.sum(weights * v * np.exp(-2j * np.pi * f * t))) for f in freqs]


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * R_LOAD) / 1e-3)


def pin_from_log(path):
    """The deck prints the available power per tone as `iip3_pin_dbm = X`."""
    if not os.path.isfile(path):
        raise Iip3Error(f"{path}: missing, and no --pin-dbm given")
    for line in open(path, errors="replace"):
        if line.startswith("iip3_pin_dbm = "):
            try:
                return float(line.split("=", 1)[1])
            except ValueError:
                break
    raise Iip3Error(f"{path}: no line iip3_pin_dbm = NUMBER")


def iip3(time, volts, pin_dbm, f1=F1_HZ, f2=F2_HZ):
    a1, a2, lo, hi = amplitudes(time, volts, [f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    if min(a1, a2, lo, hi) <= 0:
        raise Iip3Error("a tone or a product has zero amplitude")
    p_fund = (dbm(a1) + dbm(a2)) / 2
    sides = [pin_dbm + (p_fund - dbm(a)) / 2 for a in (lo, hi)]
    if min(p_fund - dbm(lo), p_fund - dbm(hi)) <= 0:
        raise Iip3Error("a third-order product is at or above the tones: the bench is not in its small-signal range")
    return min(sides), p_fund, max(dbm(lo), dbm(hi)) - p_fund


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--pin-dbm", type=float, help="available power per tone (default: from run.log)")
    args = parser.parse_args(argv)
    try:
        pin = args.pin_dbm if args.pin_dbm is not None else pin_from_log(os.path.join(args.dir, "run.log"))
        time, (volts,) = read_wrdata(os.path.join(args.dir, "iip3_window.txt"), 1, 1000)
        value, p_fund, im3 = iip3(time, volts, pin)
    except Iip3Error as error:
        print(f"iip3: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {value:.4f}")
    print(f"pout_dbm = {p_fund:.4f}")
    print(f"im3_dbc = {im3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
