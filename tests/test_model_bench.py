import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sieve import model_bench, noise_model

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


def test_the_noise_grid_holds_flicker_noise():
    # 1/f out to 10 MHz, where an even grid from 0 Hz reads 2.6 times the noise in the band
    frequency = np.geomspace(1.0, 1e9, 181)
    density = 1e-11 / frequency + 1e-18
    band = np.linspace(20.0, 4e3, 800)
    exact = np.trapezoid(noise_model.folded(frequency, density, band), band)
    on_grid = np.interp(band, model_bench.NOISE_GRID_HZ,
                        noise_model.folded(frequency, density, model_bench.NOISE_GRID_HZ))
    assert np.trapezoid(on_grid, band) == pytest.approx(exact, rel=1e-3)


def test_the_kick_third_harmonic_of_each_order():
    # cos^3 holds cos 3x / 4, cos^5 holds 5 cos 3x / 16
    assert model_bench.kick_hd3_db([1e-3, 0.0], 0.5) == pytest.approx(20 * np.log10(1e-3 * 0.25 / 4))
    assert model_bench.kick_hd3_db([0.0, 1e-2], 0.5) == pytest.approx(20 * np.log10(1e-2 * 5 / 16 * 0.5**4))
