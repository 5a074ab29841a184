import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_the_bench_fails_without_its_corner(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, "-m", "sieve.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stderr.startswith("error:")
    assert "thd_db" not in result.stdout


def test_the_bench_fails_on_a_missing_header(tmp_path):
    environment = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27",
                   "SIGNOFF_HEADER": str(tmp_path / "missing.spice"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice")}
    result = subprocess.run([sys.executable, "-m", "sieve.model_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1 and result.stderr.startswith("error:") and "thd_db" not in result.stdout
