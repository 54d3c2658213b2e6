import subprocess
import sys
from pathlib import Path

import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "couplings.py"


def run(tmp_path, text, name="lesgain_driver_hg"):
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(text)
    return subprocess.run([sys.executable, str(TOOL), str(netlist)], capture_output=True, text=True)


def test_mirrored_couplings_compared(tmp_path):
    result = run(tmp_path, ".subckt lesgain_driver_hg SP SN\n"
                           "Cw0 SN OUTIP 8.5e-15\nCw1 OUTIN SP 0.3e-15\n"
                           "Cw2 sp tail 4e-15\nCw3 SN TAIL 1e-15\nCw4 SN TAIL 2e-15\n.ends\n")
    assert result.returncode == 0, result.stderr
    assert "wiring 15.8 fF in 5 capacitors" in result.stdout
    assert "OUTIP-SN 8.50 fF against OUTIN-SP 0.30 fF" in result.stdout
    assert "SP-TAIL 4.00 fF against SN-TAIL 3.00 fF" in result.stdout
    assert "largest P-to-N coupling difference 8.20 fF" in result.stdout


def test_no_mirrored_nets(tmp_path):
    result = run(tmp_path, "Cw0 VMID AVSS 1e-15\n", "lesgain_bias")
    assert result.returncode == 0
    assert "no mirrored P and N nets" in result.stdout


@pytest.mark.parametrize("text", ["", ".subckt x\n.ends\n", "Cw0 SP SN\n", "Cw0 SP SN big\n"])
def test_unreadable_netlist_fails(tmp_path, text):
    assert run(tmp_path, text).returncode != 0
