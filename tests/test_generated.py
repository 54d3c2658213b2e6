from pathlib import Path

from tools import cdac_netlist


def test_the_array_netlist_is_the_generator_output():
    committed = Path(__file__).parents[1] / "spice" / "lesgain_cdac.spice"
    assert committed.read_text() == cdac_netlist.netlist()
