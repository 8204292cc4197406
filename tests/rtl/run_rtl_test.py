#!/usr/bin/env python3
"""Compile and run the Icarus test of lapra_logic, and read its verdict.

The bench prints one line per case, "case NAME: pass|MISS details", then "N passed, N failed"
and "misses: ...". parse() reads that strictly: any other line, a count that does not match
the case lines, or a missing summary raises BenchOutputError.

Exit status: 0 when the bench ran, its output parsed and every reset case (reset_*) passed;
other misses are printed and kept, and do not change the status. 1 otherwise.
"""
import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
SOURCES = ["rtl/lapra_logic.sv", "tests/rtl/tb_lapra_logic.sv"]

CASE_RE = re.compile(r"^case (?P<name>[A-Za-z0-9_]+): (?P<verdict>pass|MISS)(?: (?P<details>.*))?$")
SUMMARY_RE = re.compile(r"^(?P<passed>\d+) passed, (?P<failed>\d+) failed$")
MISSES_RE = re.compile(r"^misses: (?P<list>.*)$")
FINISH_RE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


class BenchOutputError(Exception):
    """The bench's output is missing, garbled or inconsistent."""


def parse(text):
    """Return {'cases': [(name, passed, details)], 'passed': n, 'failed': n, 'misses': [...]}."""
    cases, summary, misses = [], None, None
    for lineno, line in enumerate(text.splitlines(), 1):
        if not line.strip() or FINISH_RE.match(line):
            continue
        m = CASE_RE.match(line)
        if m:
            if summary is not None:
                raise BenchOutputError(f"line {lineno}: case after the summary: {line!r}")
            cases.append((m["name"], m["verdict"] == "pass", m["details"] or ""))
            continue
        m = SUMMARY_RE.match(line)
        if m:
            if summary is not None:
                raise BenchOutputError(f"line {lineno}: second summary: {line!r}")
            summary = (int(m["passed"]), int(m["failed"]))
            continue
        m = MISSES_RE.match(line)
        if m:
            if summary is None or misses is not None:
                raise BenchOutputError(f"line {lineno}: misses line out of place: {line!r}")
            lst = m["list"].split()
            misses = [] if lst == ["none"] else lst
            continue
        raise BenchOutputError(f"line {lineno}: not a bench line: {line!r}")
    if not cases:
        raise BenchOutputError("no case lines")
    if summary is None:
        raise BenchOutputError("no 'N passed, N failed' summary")
    if misses is None:
        raise BenchOutputError("no 'misses:' line")
    names = [c[0] for c in cases]
    if len(set(names)) != len(names):
        raise BenchOutputError("a case name appears twice")
    n_pass = sum(1 for c in cases if c[1])
    n_fail = len(cases) - n_pass
    if summary != (n_pass, n_fail):
        raise BenchOutputError(f"summary {summary} does not match the case lines ({n_pass}, {n_fail})")
    failed = [c[0] for c in cases if not c[1]]
    if misses != failed:
        raise BenchOutputError(f"misses line {misses} does not match the failing cases {failed}")
    return {"cases": cases, "passed": n_pass, "failed": n_fail, "misses": failed}


def reset_verdict(result):
    """(ok, names): every reset case must be present and pass."""
    reset = [c for c in result["cases"] if c[0].startswith("reset_")]
    if not reset:
        raise BenchOutputError("no reset case in the output")
    return all(c[1] for c in reset), [c[0] for c in reset if not c[1]]


def build_and_run(build_dir):
    """Compile with iverilog and run with vvp; return the bench's stdout. Raises on failure."""
    build = pathlib.Path(build_dir)
    if not build.is_absolute():
        build = ROOT / build
    build.mkdir(parents=True, exist_ok=True)
    vvp_file = build / "tb_lapra_logic.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_lapra_logic", "-o", str(vvp_file)]
                          + [str(ROOT / s) for s in SOURCES],
                          capture_output=True, text=True, cwd=ROOT)
    if comp.returncode != 0:
        raise RuntimeError(f"iverilog failed ({comp.returncode}):\n{comp.stdout}{comp.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp_file)], capture_output=True, text=True, cwd=build)
    if run.returncode != 0:
        raise RuntimeError(f"vvp failed ({run.returncode}):\n{run.stdout}{run.stderr}")
    if run.stderr.strip():
        raise RuntimeError(f"vvp wrote to stderr:\n{run.stderr}")
    return comp.stdout + comp.stderr, run.stdout


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", default="build/rtl", help="build folder (default build/rtl)")
    args = ap.parse_args(argv)
    try:
        warnings, out = build_and_run(args.build)
        if warnings.strip():
            print(warnings, end="")
        print(out, end="")
        result = parse(out)
        ok, bad = reset_verdict(result)
    except (RuntimeError, BenchOutputError, OSError) as e:
        print(f"rtl test could not run: {e}", file=sys.stderr)
        return 1
    if result["misses"]:
        print(f"misses kept ({len(result['misses'])}): " + " ".join(result["misses"]))
    if not ok:
        print("reset case failed: " + " ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
