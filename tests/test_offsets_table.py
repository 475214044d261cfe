import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "offsets"


@pytest.fixture
def runs(tmp_path):
    folder = tmp_path / "offsets"
    shutil.copytree(CASE, folder)
    doc = tmp_path / "note.md"
    doc.write_text("# Note\n\n<!-- table written by offsets/table.py -->\n| old |\n|---|\n\nAfter the table.\n")
    result = subprocess.run([sys.executable, str(ROOT / "offsets" / "table.py"), str(folder), "--doc", str(doc)],
                            capture_output=True, text=True)
    rows = {line.split("|")[2].strip(): line for line in doc.read_text().splitlines() if line.startswith("| ")}
    return result, rows, doc.read_text(), (folder / "table.md").read_text()


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_printed_lock_time_and_cpu(runs):
    _, rows, _, _ = runs
    row = cells(rows["phase0"])
    assert row[0] == "tt" and row[2] == "div_phase=0"
    assert row[3] == "10.00"
    assert row[4] == "0.90"
    assert row[8] == "730"
    assert row[10] == "21.6"


def test_run_without_a_lock_time_is_no_lock(runs):
    _, rows, _, table = runs
    row = cells(rows["phase2"])
    assert row[4] == "6.00"
    assert row[8] == "no lock"
    assert row[10] == "24.8"
    assert "tt.phase2: no lock: the last window is at 1.61000 GHz" in table


def test_missing_run_is_no_lock_and_listed(runs):
    _, rows, _, table = runs
    row = cells(rows["slower"])
    assert row[8] == "no lock"
    assert "0" not in row[3:]
    assert row[9] == "-"
    assert "ss_hot.slower: not run" in table


def test_case_over_the_limit_is_marked(runs):
    _, rows, _, table = runs
    assert cells(rows["faster"])[8] == "1043 (over)"
    assert "lock.txt: no such waveform file" in table


def test_doc_table_replaced_and_exit_fails(runs):
    result, rows, doc, _ = runs
    assert result.returncode == 1
    assert "| old |" not in doc
    assert doc.endswith("\nAfter the table.\n")
    assert len(rows) == 5
