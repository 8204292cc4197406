"""Tuning bench, after the deck: the ring's frequency on each vin plateau, and its figures.

Reads tuning.dat (t0 and vsrc, written by benches/tuning.sp) in $SIGNOFF_DIR, finds the plateaus
of the source voltage, measures t0's frequency on each after its first 30 ns, and prints
fmin_mhz (at 1.5 V), fmax_mhz (at 0.9 V), range_mhz, bow_pct (end-point fit, % of full scale)
and fabs_mhz (the fastest ring, at any input: here vin = 0). Exits non-zero on any fault.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lapra.freq import frequency  # noqa: E402
from lapra.tuning import tuning  # noqa: E402
from lapra.wave import read_wrdata  # noqa: E402

SETTLE = 30e-9  # s, after each step of vin, before counting periods


def plateaus(t, v, tol=1e-6):
    """(value, start, end) for every stretch where v stays constant."""
    out = []
    start = 0
    for i in range(1, len(v) + 1):
        if i == len(v) or abs(v[i] - v[start]) > tol:
            if t[i - 1] - t[start] > 2 * SETTLE:
                out.append((float(v[start]), float(t[start]), float(t[i - 1])))
            start = i
    return out


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    w = read_wrdata(os.path.join(run, "tuning.dat"), ["t0", "vsrc"])
    t, t0 = w["t0"]
    _, vsrc = w["vsrc"]
    vin, f, f_out = [], [], []
    for value, a, b in plateaus(t, vsrc):
        keep = (t >= a + SETTLE) & (t <= b)
        fr = frequency(t[keep], t0[keep], vdd / 2, skip=1)
        print(f"# vin {value:.3f} V: {fr / 1e6:.2f} MHz")
        if 0.9 - 1e-9 <= value <= 1.5 + 1e-9:
            vin.append(value)
            f.append(fr)
        else:
            f_out.append(fr)
    if len(vin) != 13 or not f_out:
        raise SystemExit(f"tuning: expected 13 plateaus in 0.9 ... 1.5 V and one outside, found {len(vin)} and {len(f_out)}")
    r = tuning(vin, f, f_out)
    print(f"fmin_mhz = {r['fmin'] / 1e6:.3f}")
    print(f"fmax_mhz = {r['fmax'] / 1e6:.3f}")
    print(f"range_mhz = {r['range'] / 1e6:.3f}")
    print(f"bow_pct = {r['bow_pct']:.4f}")
    print(f"fabs_mhz = {r['fabs'] / 1e6:.3f}")


if __name__ == "__main__":
    main()
