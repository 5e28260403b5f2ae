import pytest

from caudal_notch import noise_parts
from caudal_notch.measure import MeasureError

NETLIST = """* lna_core, extracted by Magic
.subckt lna_core g_p g_n vcas d_p o_p vdd vss
X0 x_p g_p s_p vss sg13_lv_nmos w=5u l=0.13u rfmode=1
X1 d_p vcas x_p vss sg13_lv_nmos w=5u l=0.13u rfmode=1
X2 vdd d_p vss rppd l=4.3u w=2.5u
X3 xoutp_f o_p vss rppd l=7.66u w=2u
X4 vss vss vss vss sg13_lv_nmos w=5u l=0.13u
.ends lna_core
"""


def write_case(directory, parts):
    (directory / "cells.spice").write_text(NETLIST)
    (directory / "parts.dat").write_text(
        "frequency = 2.0e+09\n" + "".join(f"onoise_{name} = {value}\n" for name, value in parts))


def test_shares_of_known_contributions(tmp_path):
    write_case(tmp_path, [
        ("n.xboard.xdut.xcore.x0.nsg13_lv_nmos", 9.0),
        ("n.xboard.xdut.xcore.x0.nsg13_lv_nmos_idid", 4.0),
        ("n.xboard.xdut.xcore.x0.nsg13_lv_nmos_rgate", 1.0),
        ("n.xboard.xdut.xcore.x0.nsg13_lv_nmos_rbulk", 2.0),
        ("n.xboard.xdut.xcore.x1.nsg13_lv_nmos_idid", 1.0),
        ("n.xboard.xdut.xcore.x2.nr1", 9.0),
        ("n.xboard.xdut.xcore.x2.nr1_body thermal noise", 1.0),
        ("n.xboard.xdut.xcore.x3.nr1_body thermal noise", 0.5),
        ("n.xboard.xdut.xcore.x3.nr1_end 1 resistance thermal noise", 0.5),
        ("r.xboard.xdut.xlgp.rdc", 0.0),
        ("r.xboard.xdut.xlgn.rshp", 0.0),
    ])
    shares = noise_parts.group(noise_parts.read_parts(tmp_path / "parts.dat"),
                               noise_parts.classify_core(tmp_path / "cells.spice"))
    # device totals are left out, so the sources add up to 10
    assert shares["m1 channel"] == pytest.approx(40.0)
    assert shares["m1 gate resistance"] == pytest.approx(10.0)
    assert shares["m1 substrate"] == pytest.approx(20.0)
    assert shares["m2 channel"] == pytest.approx(10.0)
    assert shares["r_d"] == pytest.approx(10.0)
    assert shares["rf"] == pytest.approx(10.0)
    assert shares["lg"] == pytest.approx(0.0)


def test_unknown_device_fails(tmp_path):
    write_case(tmp_path, [("n.xboard.xdut.xcore.x9.nsg13_lv_nmos_idid", 1.0)])
    with pytest.raises(MeasureError, match="no extracted device x9"):
        noise_parts.group(noise_parts.read_parts(tmp_path / "parts.dat"),
                          noise_parts.classify_core(tmp_path / "cells.spice"))


def test_garbled_value_fails(tmp_path):
    write_case(tmp_path, [("n.xboard.xdut.xcore.x0.nsg13_lv_nmos_idid", "1.0e-")])
    assert noise_parts.main([str(tmp_path)]) == 1


def test_missing_parts_file_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert noise_parts.main([str(tmp_path)]) == 1
