"""Powerdown bench, after the deck: VDDA current averaged over the last 1 us (lapra.current),
printed as a positive magnitude in uA (idd_ua). Exits non-zero on any fault."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lapra.current import average_current  # noqa: E402
from lapra.wave import read_wrdata  # noqa: E402

WINDOW = 1e-6  # s, the last microsecond of the run


def main():
    run = os.environ["SIGNOFF_DIR"]
    t, i = read_wrdata(os.path.join(run, "idd.dat"), ["i(vsup)"])["i(vsup)"]
    print(f"idd_ua = {average_current(t, i, t[-1] - WINDOW, t[-1]) * 1e6:.5f}")


if __name__ == "__main__":
    main()
