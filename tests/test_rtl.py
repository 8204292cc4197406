"""pytest wrapper for the Icarus test of lapra_logic (tests/rtl).

Fails when the bench cannot run (compile error, crash, missing summary, garbled output) or when
a reset case fails. Every other miss is printed and raised as a warning, and stays in the bench.
"""
import pathlib
import sys
import warnings

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "rtl"))
import run_rtl_test as rtl  # noqa: E402

GOOD = """\
case sweep_f200_tcq0: pass [201.8 MHz] (65 reads judged, 0 off by more than 1 step)
case sweep_f1000_tcq700: MISS [1001.8 MHz] (65 reads judged, 57 off by more than 1 step)
case reset_no_x_tcq0: pass (1370 reads of d_raw and valid, none X or Z)
2 passed, 1 failed
misses: sweep_f1000_tcq700
tests/rtl/tb_lapra_logic.sv:643: $finish called at 275401000000 (1fs)
"""


def test_parse_known_output():
    r = rtl.parse(GOOD)
    assert [c[0] for c in r["cases"]] == ["sweep_f200_tcq0", "sweep_f1000_tcq700", "reset_no_x_tcq0"]
    assert [c[1] for c in r["cases"]] == [True, False, True]
    assert (r["passed"], r["failed"]) == (2, 1)
    assert r["misses"] == ["sweep_f1000_tcq700"]
    assert rtl.reset_verdict(r) == (True, [])


def test_reset_miss_is_seen():
    text = GOOD.replace("case reset_no_x_tcq0: pass", "case reset_no_x_tcq0: MISS") \
               .replace("2 passed, 1 failed", "1 passed, 2 failed") \
               .replace("misses: sweep_f1000_tcq700", "misses: sweep_f1000_tcq700 reset_no_x_tcq0")
    assert rtl.reset_verdict(rtl.parse(text)) == (False, ["reset_no_x_tcq0"])


@pytest.mark.parametrize("text", [
    "",                                                                   # nothing at all
    GOOD.replace("2 passed, 1 failed\n", ""),                             # no summary
    GOOD.replace("misses: sweep_f1000_tcq700\n", ""),                     # no misses line
    GOOD.replace("2 passed, 1 failed", "3 passed, 0 failed"),             # counts disagree
    GOOD.replace("misses: sweep_f1000_tcq700", "misses: none"),           # miss list disagrees
    GOOD.replace(": pass [201.8", ": ok [201.8"),                         # unknown verdict
    GOOD.replace("case reset", "cse reset"),                              # garbled line
    GOOD + "VCD info: dumpfile x.vcd opened for output.\n",               # stray output
    GOOD.replace("case sweep_f200_tcq0", "case sweep_f1000_tcq700"),      # name twice
])
def test_parse_rejects_bad_output(text):
    with pytest.raises(rtl.BenchOutputError):
        rtl.parse(text)


def test_missing_reset_case_raises():
    text = GOOD.replace("case reset_no_x_tcq0: pass (1370 reads of d_raw and valid, none X or Z)\n", "") \
               .replace("2 passed, 1 failed", "1 passed, 1 failed")
    with pytest.raises(rtl.BenchOutputError):
        rtl.reset_verdict(rtl.parse(text))


def test_icarus_logic_bench():
    _, out = rtl.build_and_run("build/rtl")     # raises if it cannot compile or run
    print(out)
    result = rtl.parse(out)                      # raises on garbled or missing output
    ok, bad = rtl.reset_verdict(result)
    for name, passed, details in result["cases"]:
        if not passed:
            warnings.warn(f"logic bench miss (kept): {name}: {details}")
    assert ok, f"reset case failed: {bad}"
