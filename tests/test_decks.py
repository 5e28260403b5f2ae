import pytest

from caudal_notch import decks
from caudal_notch.decks import DeckError, switch_top
from conftest import ROOT

TOP = """.include lna_core.spice
.param l_1=4n l_3=1.5n
.subckt caudal_notch a b t1 t2 vss
xcore a b t1 t2 vss lna_core
xlgp a a_w vss spiral_lg l={l_g}
xl2p a b_w vss spiral_l2 l={l_2}
xl1p b_w b vss spiral_l1 l={l_1}
xl2n b a_w vss spiral_l2 l={l_2}
xl1n a_w a vss spiral_l1 l={l_1}
xl3p t1 t2 vss spiral_l3 l={l_3}
xl3n t2 t1 vss spiral_l3 l={l_3}
.ends caudal_notch
"""


def test_tank_and_trap_coils_become_dc_returns():
    lines = switch_top(TOP).splitlines()
    assert "xl3p t1 t2 vss spiral_l3 l={l_3}" not in lines
    assert "rl3p t1 t2 1meg" in lines
    assert "rl1n a_w a 1meg" in lines
    assert sum(line.startswith("rl") for line in lines) == 6
    # the gate coil and the core stay as they are
    assert "xlgp a a_w vss spiral_lg l={l_g}" in lines
    assert "xcore a b t1 t2 vss lna_core" in lines


def test_includes_point_back_at_the_cells():
    assert ".include ../cells/lna_core.spice" in switch_top(TOP).splitlines()


def test_missing_coil_fails():
    with pytest.raises(DeckError, match="spiral_l"):
        switch_top(TOP.replace("xl3n t2 t1 vss spiral_l3 l={l_3}\n", ""))


def test_committed_switch_top_is_that_of_the_design():
    # make switch-top writes it again after a change to the top cell
    expected = switch_top((ROOT / decks.TOP).read_text())
    assert (ROOT / decks.SWITCH_TOP).read_text() == expected
