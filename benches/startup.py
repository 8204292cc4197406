"""Start-up bench: enable to the first valid code, whole converter on transistors with its logic
co-simulated, at the row's vin (SIGNOFF_VIN).

Two runs, started together (one ngspice thread each): en rising 1 ns after a clk_s edge, and
1 ns before one (a clk_s edge that just sees it). Each judges validity on d_raw (the trimmed code
sits on a clip rail at 0.9 and 1.5 V and would hide a dead or racing ring): the D at valid's
first rise and every later valid D must lie within +-2 tap steps of the mean of the last four,
else the bench fails (lapra.startup); it fails too if t0 has no edges. Prints the later of the
two times as valid_us.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import converter as cv  # noqa: E402
from lapra.freq import edge_times  # noqa: E402
from lapra.startup import valid_us  # noqa: E402
from lapra.wave import read_wrdata  # noqa: E402

PHASES = {"after": cv.rising_edge(0) + 1e-9, "before": cv.rising_edge(1) - 1e-9}
RECORDS_AFTER_VALID = 4   # settled mean: the last four D after valid's rise
T_VALID_NOMINAL = 900e-9  # en to valid at most, when the first edge after en sees it


def main():
    base = cv.env("SIGNOFF_DIR")
    vdd = float(cv.env("SIGNOFF_VDD"))
    vin = float(cv.env("SIGNOFF_VIN"))
    procs = {}
    for name, t_en in PHASES.items():
        run_dir = os.path.join(base, name)
        os.makedirs(run_dir, exist_ok=True)
        t_stop = t_en + T_VALID_NOMINAL + (RECORDS_AFTER_VALID + 0.5) * cv.CLK_PERIOD
        en_points = [(0.0, 0.0), (t_en - 0.1e-9, 0.0), (t_en + 0.1e-9, vdd)]
        text = cv.deck(f"LAPRA start-up, en {name} a clk_s edge", [(0.0, vin)], en_points,
                       t_stop, cv.MAX_STEP["startup"], save=("v(t0)",), wr="t0.dat")
        procs[name] = cv.start("startup", text, run_dir)  # the two phases run side by side
    logs = {name: cv.finish("startup", p, os.path.join(base, name)) for name, p in procs.items()}
    worst = 0.0
    for name, t_en in PHASES.items():
        run_dir = os.path.join(base, name)
        w = read_wrdata(os.path.join(run_dir, "t0.dat"), ["v(t0)"])
        t, v = w["v(t0)"]
        edges = edge_times(t, v, vdd / 2)
        if edges.size < 10 or edges[-1] < t[-1] - 100e-9:
            raise SystemExit(f"startup: t0 has no edges at the end of the run (en {name})")
        records = [r for r in logs[name] if r[1] is not None]
        us = valid_us(records, t_en)
        print(f"# en {name} a clk_s edge: valid {us:.4f} us after en")
        worst = max(worst, us)
    print(f"valid_us = {worst:.4f}")


if __name__ == "__main__":
    main()
