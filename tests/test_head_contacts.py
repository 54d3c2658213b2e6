import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PYTHON = os.environ.get("PYTHON_EXE", "python3")


def build(tmp_path, patch=None):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(ROOT / patch)], cwd=copy, check=True)
    gds = tmp_path / "lesgain_bias.gds"
    subprocess.run([PYTHON, "layout/lesgain_bias.py", str(gds)], cwd=copy, check=True, capture_output=True)
    return subprocess.run([PYTHON, str(copy / "layout" / "head_contacts.py"), str(gds)],
                          capture_output=True, text=True)


def test_drawn_heads_all_contacted(tmp_path):
    result = build(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "80 res_high_po heads of 40 strips read" in result.stdout


def test_planted_bare_head_caught(tmp_path):
    result = build(tmp_path, "tests/faults/bare_head.patch")
    assert result.returncode != 0
    bare = [line for line in result.stdout.splitlines() if "touches no licon" in line]
    assert len(bare) == 1, result.stdout
    assert bare[0].startswith("lesgain_bias: res_high_po head at (106.000, 16.040) um touches no licon")


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "head_contacts.py"), str(tmp_path / "none.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "head_contacts.py")], capture_output=True, text=True)
    assert result.returncode != 0


def test_layout_without_cells_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    subprocess.run([PYTHON, "-c", f"import klayout.db as db; db.Layout().write({str(empty)!r})"], check=True)
    result = subprocess.run([PYTHON, str(ROOT / "layout" / "head_contacts.py"), str(empty)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "holds no cell" in result.stderr
