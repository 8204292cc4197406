"""The README's table generator: a known table, and garbled input that must fail."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "readme_table.py")
CASE = os.path.join(ROOT, "tests", "cases", "table_two_rows.md")


def run(tmp_path, table, readme_text):
    readme = tmp_path / "README.md"
    readme.write_text(readme_text)
    p = subprocess.run([sys.executable, SCRIPT, str(table), "run X", str(readme)], capture_output=True, text=True)
    return p, readme.read_text()


def test_rows_and_run_label(tmp_path):
    p, text = run(tmp_path, CASE, "top\n<!-- results:begin -->\nold\n<!-- results:end -->\nbottom\n")
    assert p.returncode == 0, p.stderr
    assert "old" not in text and text.startswith("top\n") and text.endswith("bottom\n")
    assert "| Enable to the first valid code | at most 1 | 0.8991 | us | tt vin=0.9 | met on the schematic | run X |" in text
    assert text.count("| run X |") == 2


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "bad.md"
    bad.write_text("| Row | Limit | Worst | Unit | Status |\n|---|---|---|---|---|\n| a | b |\n")
    p, _ = run(tmp_path, bad, "<!-- results:begin -->\n<!-- results:end -->\n")
    assert p.returncode != 0 and "garbled" in p.stderr


def test_missing_markers_fail(tmp_path):
    p, _ = run(tmp_path, CASE, "no markers here\n")
    assert p.returncode != 0


def test_missing_table_fails(tmp_path):
    p, _ = run(tmp_path, tmp_path / "none.md", "<!-- results:begin -->\n<!-- results:end -->\n")
    assert p.returncode != 0
