"""Bias bench, after the deck: loop gain T from the two injections, its phase margin and
unity-gain frequency (lapra.loop). Reads tv.dat and ti.dat in $SIGNOFF_DIR; prints pm_deg and
ugf_mhz. Exits non-zero on any fault."""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from lapra.loop import loop_gain, phase_margin  # noqa: E402
from lapra.wave import read_wrdata  # noqa: E402


def main():
    run = os.environ["SIGNOFF_DIR"]
    f, tv = read_wrdata(os.path.join(run, "tv.dat"), ["tv"], complex_data=True)["tv"]
    f2, ti = read_wrdata(os.path.join(run, "ti.dat"), ["ti"], complex_data=True)["ti"]
    if len(f) != len(f2) or any(abs(a - b) > 1e-6 * a for a, b in zip(f, f2)):
        raise SystemExit("bias: the two injections were swept over different frequencies")
    T = loop_gain(tv, ti)
    pm, ugf = phase_margin(f, T)
    print(f"# loop gain at {f[0]:.0f} Hz: {abs(T[0]):.1f}")
    print(f"pm_deg = {pm:.3f}")
    print(f"ugf_mhz = {ugf / 1e6:.4f}")


if __name__ == "__main__":
    main()
