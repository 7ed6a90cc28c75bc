# ============================================================================
# test_plots.py    Inputs of the datasheet figures
# ============================================================================

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def test_model_codes_known_answer(tmp_path):
    path = tmp_path / "model_codes.csv"
    path.write_text("code,model_mhz\n0,2.61\n16,1.93\n31,1.52\n")
    rows = plots.read_model_codes(path)
    assert rows[:, 0].tolist() == [0, 16, 31]
    assert rows[:, 1].tolist() == [2.61, 1.93, 1.52]


def test_model_codes_without_header(tmp_path):
    path = tmp_path / "model_codes.csv"
    path.write_text("0,2.61\n31,1.52\n")
    assert plots.read_model_codes(path)[:, 1].tolist() == [2.61, 1.52]


@pytest.mark.parametrize("text", ["code,model_mhz\n0,2.61\n1,abc\n", "0,2.61\n1\n",
                                  "0,2.61\n1,-1.9\n", "code,model_mhz\n0,2.61\n"])
def test_garbled_model_codes_fail(tmp_path, text):
    path = tmp_path / "model_codes.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_model_codes(path)


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "wake",
                             "--signoff", str(tmp_path / "none"), "--sims", str(tmp_path),
                             "--out", str(tmp_path)],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no run of wake" in result.stderr
    assert not (tmp_path / "wake.png").exists()
