"""LAPRA's main job: the whole converter on transistors, its logic co-simulated, converting the
16-level staircase at typical. Runs the staircase bench through signoff (one corner, tt),
prints the codes and writes a small PNG of code against input (build/demo/staircase_tt.png).

    python3 scripts/demo.py                       run the bench, then print and plot
    python3 scripts/demo.py --log LOG --png PNG   print and plot a staircase run's command.log
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LOG = os.path.join(ROOT, "build/signoff/lapra.sim.staircase/spec/staircase/tt/command.log")
OUT = os.path.join(ROOT, "build/demo/staircase_tt.png")
LEVEL = re.compile(r"# level\s+(\d+): vin ([\d.]+) V\s+d_raw\s+(\d+)\s+code\s+(\d+)\s+ideal\s+(\d+)")


def main():
    args = sys.argv[1:]
    log, out, label = LOG, OUT, "this run"
    if args:
        if len(args) != 4 or args[0] != "--log" or args[2] != "--png":
            raise SystemExit(__doc__)
        log, out, label = args[1], args[3], os.environ.get("LAPRA_RUN", "a recorded run")
    else:
        rc = subprocess.call(["signoff", "sim", "signoff/lapra.toml", "staircase", "--corner", "tt"], cwd=ROOT)
        if rc != 0:
            raise SystemExit(f"signoff sim exited with {rc}")
    plot(log, out, label)


def plot(log, out, label):
    with open(log) as f:
        rows = [m.groups() for m in map(LEVEL.search, f) if m]
    if len(rows) != 16:
        raise SystemExit(f"{log}: found {len(rows)} levels, expected 16")
    vin = [float(r[1]) for r in rows]
    code = [int(r[3]) for r in rows]
    ideal = [int(r[4]) for r in rows]
    print("level  vin (V)   d_raw  code  ideal")
    for r in rows:
        print(f"{int(r[0]):5d}  {float(r[1]):.5f}  {int(r[2]):5d}  {int(r[3]):4d}  {int(r[4]):5d}")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    fig, ax = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    ax.plot(vin, ideal, "-", color="0.7", label="ideal (8 + 16 k)")
    ax.plot(vin, code, "o", ms=4, label="code, transistors, tt")
    ax.set_xlabel("vin (V)")
    ax.set_ylabel("code")
    ax.set_title(f"LAPRA staircase, tt, schematic ({label})", fontsize=7)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    sys.exit(main())
