from tools.merge_fingers import merge

EXTRACTED = """* cell, extracted by Magic
.subckt cell A B Y AVDD AVSS
X0 Y A AVSS AVSS sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.435 ps=3.29 w=5 l=0.15
X1 AVSS A Y AVSS sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.725 ps=5.29 w=5 l=0.15
X2 A B AVSS sky130_fd_pr__res_high_po_5p73 l=4.4
X3 B A AVSS sky130_fd_pr__res_high_po_5p73 l=4.4
X4 AVSS AVSS AVSS sky130_fd_pr__res_high_po_5p73 l=4.4
X5 Y B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 A AVSS 1.5e-15
.ends cell
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_become_one_device_with_mult_and_m():
    fets = [words for words in devices(merge(EXTRACTED.splitlines(True))) if "fet" in words[5]]
    assert len(fets) == 1
    words = fets[0]
    assert "mult=2" in words and "m=2" in words
    assert words[1:5] == ["AVSS", "A", "Y", "AVSS"]
    assert "ad=0.435" in words and "as=0.725" in words


def test_parallel_strips_name_the_resistor_itself():
    resistors = [words for words in devices(merge(EXTRACTED.splitlines(True))) if "res" in words[4]]
    assert len(resistors) == 1
    assert resistors[0][4:] == ["sky130_fd_pr__res_high_po", "w=5.73", "l=4.4", "mult=2", "m=2"]


def test_capacitors_and_wiring_stay():
    merged = merge(EXTRACTED.splitlines(True))
    assert any("cap_mim_m3_1" in line for line in merged)
    assert any(line.startswith("Cw0") for line in merged)
    assert merged[-1].startswith(".ends")
