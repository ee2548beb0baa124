# ---------------------------------------------------------------------------
# test_log_singular.py  singular-matrix count of a run log
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "log_singular.py"
CASES = ROOT / "tests" / "cases" / "log_singular"


def run(*arguments, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, env=env)


def test_clean_log_counts_zero():
    done = run(CASES / "clean.log")
    assert done.returncode == 0
    assert done.stdout.strip() == "singular_lines = 0"


def test_three_reports_count_three():
    done = run(CASES / "singular3.log")
    assert done.returncode == 0
    assert done.stdout.strip() == "singular_lines = 3"


def test_log_from_run_folder(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "singular3.log").read_text())
    done = run(env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    assert done.stdout.strip() == "singular_lines = 3"


def test_missing_log_fails(tmp_path):
    done = run(tmp_path / "run.log")
    assert done.returncode != 0
    assert "singular_lines" not in done.stdout


def test_unfinished_log_fails():
    done = run(CASES / "garbled.log")
    assert done.returncode != 0
    assert "singular_lines" not in done.stdout


def test_empty_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("")
    done = run(tmp_path / "run.log")
    assert done.returncode != 0


def test_no_log_named_fails():
    done = run(env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
