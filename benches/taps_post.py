"""Taps bench, after the deck: the ten tap intervals over 20 periods (lapra.taps) and their
spread from the mean, spread_pct. Exits non-zero on any fault."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lapra.freq import edge_times  # noqa: E402
from lapra.taps import spread_pct, tap_intervals  # noqa: E402
from lapra.wave import read_wrdata  # noqa: E402


def main():
    run = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    names = [f"v(t{k})" for k in range(10)]
    w = read_wrdata(os.path.join(run, "taps.dat"), names)
    edges = [edge_times(*w[n], vdd / 2) for n in names]
    d = tap_intervals(edges, periods=20)
    print("# intervals (ps): " + " ".join(f"{x * 1e12:.1f}" for x in d))
    print(f"spread_pct = {spread_pct(d):.3f}")


if __name__ == "__main__":
    main()
