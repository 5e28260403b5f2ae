import cmath
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from caudal_notch import model
from caudal_notch.model import ModelError

KIT_FILES = ("sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib", "resistors_mod_mismatch.lib",
             "capacitors_mod_mismatch.lib", "cornerCAP.lib")


def two_pi(frequency):
    return 2 * math.pi * frequency


# notch tank

def test_tank_with_k_of_one_is_l1_parallel_c1():
    # with k = 1 and L2 = 0 the denominator of equation 1 is (1 - w^2 L C)^2, so Z = jwL1/(1 - w^2 L1 C1),
    # and 1 nH with 1 pF resonates at 1/(2 pi sqrt(1e-21)) = 5.0329 GHz
    L1, C1 = 1e-9, 1e-12
    omega = two_pi(np.array([0.5e9, 2e9, 4e9, 7e9]))
    expected = 1j * omega * L1 / (1 - omega ** 2 * L1 * C1)
    assert np.allclose(model.tank_impedance(omega, L=L1, C=C1, k=1.0), expected, rtol=1e-12)
    assert model.f_stop(L=L1, C=C1) == pytest.approx(5.0329212e9, rel=1e-7)
    assert model.f_pass(L=L1, C=C1, k=1.0) == pytest.approx((5.0329212e9, 5.0329212e9), rel=1e-7)


def test_pass_frequencies_at_round_values():
    # k = 1/3: (sqrt(6) -+ sqrt(2))/2 = 0.5176381 and 1.9318517 times 5.0329212 GHz
    lower, upper = model.f_pass(L=1e-9, C=1e-12, k=1 / 3)
    assert lower == pytest.approx(2.6052317e9, rel=1e-7)
    assert upper == pytest.approx(9.7228572e9, rel=1e-7)

    # equation 1 has its zero at f_stop and its poles at both pass frequencies
    stop = model.f_stop(L=1e-9, C=1e-12)
    assert abs(model.tank_impedance(two_pi(stop), L=1e-9, C=1e-12, k=1 / 3)) < 1e-6
    for frequency in (lower, upper):
        assert abs(model.tank_impedance(two_pi(frequency * (1 + 1e-9)), L=1e-9, C=1e-12, k=1 / 3)) > 1e6


def test_built_tank_maps_onto_equation_1():
    # L1 = 2 nH across C1 = 4 pF, L2 = 1 nH: L = 3 nH, k = 1/3, C = (1/3)(2/3) 4 pF = 8/9 pF,
    # and f_stop = sqrt(3e-9/(2e-9 * 1e-9 * 4e-12))/(2 pi) = sqrt(3.75e20)/(2 pi) = 3.0820222 GHz
    L1, L2, C1 = 2e-9, 1e-9, 4e-12
    L, C, k = model.tank_symbols(L1, L2, C1)
    assert (L, C, k) == pytest.approx((3e-9, 8e-12 / 9, 1 / 3), rel=1e-12)
    assert model.f_stop(L1=L1, L2=L2, C1=C1) == pytest.approx(3.0820222e9, rel=1e-7)

    # the ladder written out by hand: C at x, L2 in series, then L1 parallel C1
    omega = two_pi(np.array([0.7e9, 1.3e9, 2.9e9, 5e9]))
    ladder = 1 / (1j * omega * C + 1 / (1j * omega * L2 + 1j * omega * L1 / (1 - omega ** 2 * L1 * C1)))
    assert np.allclose(model.tank_impedance(omega, L1=L1, L2=L2, C1=C1), ladder, rtol=1e-9)

    # the drawn tank with a huge C_b, no switch resistance and Cx = C is the same network
    built = model.tank_impedance_built(omega, L1, L2, C1, C_b=1.0, Ron=0.0, Cx=C)
    assert np.allclose(built, ladder, rtol=1e-9)
    assert model.f_stop_built(L1, L2, C1, C_b=1.0) == pytest.approx(3.0820222e9, rel=1e-7)
    # 0.5176381 and 1.9318517 times 3.0820222 GHz
    assert model.f_pass_built(L1, L2, C1, C_b=1.0, Cx=C) == pytest.approx((1.5953721e9, 5.9540097e9), rel=1e-7)


def test_built_stop_with_dc_block():
    # the reactance's zeros solve L1 L2 C1 y^2 - (L1 + L2 + L1 C1/C_b) y + 1/C_b = 0 with y = w^2;
    # 2 nH, 1 nH, 4 pF, C_b = 8 pF: 8e-30 y^2 - 4e-9 y + 1.25e11 = 0, y = (4 + 2 sqrt(3)) e-9/1.6e-29
    expected = math.sqrt((4 + 2 * math.sqrt(3)) * 1e-9 / 1.6e-29) / (2 * math.pi)
    assert expected == pytest.approx(3.4375491e9, rel=1e-7)
    assert model.f_stop_built(2e-9, 1e-9, 4e-12, C_b=8e-12) == pytest.approx(expected, rel=1e-9)

    # S adds only resistance, half of Ron per side
    omega = two_pi(expected)
    assert model.tank_impedance_built(omega, 2e-9, 1e-9, 4e-12, 8e-12, Ron=3.0) == pytest.approx(1.5, abs=1e-6)


def test_built_stop_with_capacitance_at_a():
    # with C_b a short, the zero of w L2 + X1 / (1 - w C_a X1), X1 = w L1 / (1 - w^2 L1 C1), is at
    # w^2 = (L1 + L2) / (L1 L2 (C1 + C_a)); 2 nH, 1 nH, 4 pF and 1 pF give w^2 = 3e20
    expected = math.sqrt(3e20) / (2 * math.pi)
    assert expected == pytest.approx(2.7566445e9, rel=1e-7)
    assert model.f_stop_built(2e-9, 1e-9, 4e-12, C_b=1.0, C_a=1e-12) == pytest.approx(expected, rel=1e-9)
    assert model.f_stop_built(2e-9, 1e-9, 4e-12, C_b=1.0) == pytest.approx(
        math.sqrt(3e-9 / (2e-18 * 4e-12)) / (2 * math.pi), rel=1e-9)

    # the same zero in the impedance as drawn, with the node capacitance left out
    omega = two_pi(expected)
    impedance = model.tank_impedance_built(omega, 2e-9, 1e-9, 4e-12, 1.0, Ron=0.0, C_a=1e-12)
    assert abs(impedance) < 1e-6


def test_tank_values_must_be_given_once():
    with pytest.raises(ModelError):
        model.f_stop(L=1e-9, C=1e-12, L1=1e-9, L2=1e-9, C1=1e-12)
    with pytest.raises(ModelError):
        model.f_pass(L=1e-9, C=1e-12)
    with pytest.raises(ModelError):
        model.f_pass(L=1e-9, C=1e-12, k=1.5)
    with pytest.raises(ModelError):
        model.f_stop(L1=1e-9, L2=0.0, C1=1e-12)


# input match and gain

def test_input_impedance_at_round_values():
    # gm1 Ls/(Cgs1 + Cex) = 0.1 * 1e-9/2e-12 = 50 ohm; at 1e10 rad/s, -1/(w 2 pF) + w 10 nH = -50 + 100
    z = model.input_impedance(1e10, gm1=0.1, Cgs1=1e-12, Cex=1e-12, Ls=1e-9, Lg=9e-9)
    assert z == pytest.approx(50 + 50j, rel=1e-12)


def test_voltage_gain_at_input_resonance():
    # open tank and no ro: gm1 (1/gm2) gm2 RD/(jw C Zin); at w = 1/sqrt(10 nH * 2 pF) Zin = 50 ohm,
    # so |Av| = 0.1 * 200/(7.0711e9 * 2e-12 * 50) = 28.284
    omega = 1 / math.sqrt(10e-9 * 2e-12)
    gain = model.voltage_gain(omega, gm1=0.1, gm2=0.07, Cgs1=1e-12, Cex=1e-12, Ls=1e-9, Lg=9e-9, RD=200.0,
                              L1=1e-9, L2=1e-9, C1=1e-12, Z_notch=math.inf)
    assert gain == pytest.approx(-28.28427j, rel=1e-6)


# noise

NOISE_LIMIT = dict(gm1=0.0, gm3=1e9, Rs=50.0, Rf=1000.0, RD=1e15, RB=math.inf, Cgs1=1e-12, Cgs3=1e-13, Gamma=2.0)


def test_noise_factor_reduces_to_feedback_resistor():
    # M1 off (gm1 = 0), at DC, with RD and gm3 so large that RD, M1 and the follower add nothing:
    # only Rf is left, F = 1 + Rf/Rs = 21
    assert model.noise_factor(0.0, **NOISE_LIMIT) == pytest.approx(21.0, rel=1e-9)
    assert model.noise_factor(0.0, **dict(NOISE_LIMIT, Rf=200.0)) == pytest.approx(5.0, rel=1e-9)


def test_restored_approximation_at_round_values():
    # gm1 = 0.1, Rs = 50, Rf = 100 k, DC, RD = 1e15, gm3 = 1, RB infinite:
    # feedback term 36/(0.01 * 1e5 * 50) = 0.00072, M1 term 0.2/(0.01 * 50) = 0.4, follower term below 1e-7
    values = dict(gm1=0.1, gm3=1.0, Rs=50.0, Rf=1e5, RD=1e15, RB=math.inf, Cgs1=1e-12, Cgs3=1e-13, Gamma=2.0)
    approx = model.noise_factor_approx(0.0, **values)
    assert approx == pytest.approx(1.40072, rel=1e-6)
    # equation 10 has (1 - gm1 Rf)^2 for gm1^2 Rf^2 and (Rf + Rs)^2 for Rf^2, 0.1 % apart here
    assert model.noise_factor(0.0, **values) == pytest.approx(approx, rel=2e-3)


PAPER = dict(gm1=65e-3, gm3=32e-3, Rs=50.0, Rf=1e3, RD=200.0, RB=75.0, Cgs1=1.2e-12, Cgs3=90e-15, Gamma=2.0)


def test_paper_design_values_by_hand():
    # at 900 MHz, w Rs Cgs1 = 0.3393. Equation 10: (1 - 65)^2 = 4096, feedback 1000 * 18.18/(4096 * 50) = 0.0888,
    # M1 (1050^2 + 0.1151e6) 0.135/(4096 * 50) = 0.8026, follower 3.745e6/8.389e6 * 0.07733 = 0.0345.
    # Equation 11 restored: 0.0860, 1.1151 * 0.135/(0.065^2 * 50) = 0.7126 and 0.0328
    omega = two_pi(0.9e9)
    assert model.noise_factor(omega, **PAPER) == pytest.approx(1 + 0.0888 + 0.8026 + 0.0345, abs=2e-3)
    assert model.noise_factor_approx(omega, **PAPER) == pytest.approx(1 + 0.0860 + 0.7126 + 0.0328, abs=2e-3)


# a listed miss: equation 11 with the paper's own values gives 2.63 and 3.28 dB, not the 2.23 and 2.3 dB
# that the paper prints, and equation 10 gives 2.85 and 3.49 dB
@pytest.mark.xfail(strict=True, reason="the paper's printed noise figures do not follow from its equations 10 and 11")
def test_paper_noise_figures_from_equation_11():
    # the paper gives 2.23 dB at 900 MHz and 2.3 dB at 2 GHz from equation 11 with its design values
    printed = {0.9e9: (2.23, 0.01), 2e9: (2.3, 0.05)}
    misses = []
    for frequency, (figure, tolerance) in printed.items():
        nf = float(model.noise_figure_db(model.noise_factor_approx(two_pi(frequency), **PAPER)))
        if abs(nf - figure) > tolerance:
            misses.append(f"{frequency / 1e9:g} GHz: {nf:.3f} dB against {figure} dB")
    assert not misses, "; ".join(misses)


def test_noise_figure_rejects_impossible_factor():
    assert model.noise_figure_db(2.0) == pytest.approx(3.0103, rel=1e-4)
    for bad in (0.5, math.nan, math.inf):
        with pytest.raises(ModelError):
            model.noise_figure_db(bad)


# linearity

def test_iip3_without_feedback():
    # no Ls, Lg, Cgs or Rf, and vgs equal to the emf: A^2 = 4/3 |g1/g3| = 4/3 * 0.1/0.3 = 0.4444 V^2,
    # 0.4444/(8 * 50) = 1.1111 mW = 0.4576 dBm; g2 has no path back to the gate
    for g2 in (0.0, 0.05):
        iip3 = model.iip3_dbm(g1=0.1, g2=g2, g3=-0.3, omega=two_pi(2e9), Rs=50.0, Ls=0.0, Lg=0.0, Cgs1=0.0,
                              transfer=1.0)
        assert iip3 == pytest.approx(0.4576, abs=1e-4)


def test_iip3_with_resistive_degeneration():
    # series reversion of i = g1 v + g2 v^2 + g3 v^3, v = e - R i, with T = g1 R:
    # a1 = g1/(1 + T), a3 = (g3 (1 + T) - 2 g2^2 R)/(1 + T)^5.
    # g1 = 0.1, g2 = 0.2, g3 = 0.05, R = 10: a1 = 0.05, a3 = -0.7/32, A^2 = 4/3 * 0.05/0.021875 = 3.0476
    amplitude = model.iip3_amplitude(g1=0.1, g2=0.2, g3=0.05, transfer=0.5, Z_F=10.0, Z_F_beat=10.0,
                                     Z_F_second=10.0)
    assert amplitude ** 2 == pytest.approx(3.047619, rel=1e-6)
    # with g2 = 0 only the loop is left: 4/3 * 0.1/0.05 * 2^3 = 21.333
    amplitude = model.iip3_amplitude(g1=0.1, g2=0.0, g3=0.05, transfer=0.5, Z_F=10.0, Z_F_beat=10.0,
                                     Z_F_second=10.0)
    assert amplitude ** 2 == pytest.approx(21.33333, rel=1e-6)


def test_input_network_of_degenerated_device():
    # gate held by a tiny source: the drain current returns through Ls parallel (Cgs1 + Cex), and the emf
    # reaches vgs through the divider of Ls and Cgs1 + Cex, 1/(1 - w^2 Ls (Cgs1 + Cex)) = 1/(1 - 0.23687) = 1.31039
    omega = two_pi(2e9)
    H, Z_F = model.input_network(omega, Rs=1e-9, Lg=0.0, Ls=1e-9, Cgs1=1e-12, Cex=0.5e-12)
    Z_s = 1j * omega * 1e-9
    Z_c = 1 / (1j * omega * 1.5e-12)
    assert Z_F == pytest.approx(Z_s * Z_c / (Z_s + Z_c), rel=1e-6)
    assert H == pytest.approx(1.31039, rel=1e-5)


def test_taylor_coefficients_of_exact_cubic():
    # Id = 5 mA + 80 mS v + 0.4 v^2 - 0.6 v^3 about 0.55 V: g1 = 0.08, g2 = 0.4, g3 = -0.6
    for step in (1e-3, 7e-3):
        vgs = np.arange(0.35, 0.75 + step / 2, step)
        v = vgs - 0.55
        current = 5e-3 + 0.08 * v + 0.4 * v ** 2 - 0.6 * v ** 3
        for bias in (None, 0.55):
            if bias is None:
                shift = 0.5 * (vgs.min() + vgs.max()) - 0.55
                expected = (0.08 + 0.8 * shift - 1.8 * shift ** 2, 0.4 - 1.8 * shift, -0.6)
            else:
                expected = (0.08, 0.4, -0.6)
            result = model.taylor_coefficients(vgs, current, bias=bias)
            assert (result["g1"], result["g2"], result["g3"]) == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_taylor_coefficients_reject_bad_sweep():
    vgs = np.linspace(0.4, 0.7, 31)
    current = vgs ** 2
    with pytest.raises(ModelError):
        model.taylor_coefficients(vgs, current, bias=0.69)
    with pytest.raises(ModelError):
        model.taylor_coefficients(vgs[::10], current[::10])
    broken = current.copy()
    broken[5] = math.nan
    with pytest.raises(ModelError):
        model.taylor_coefficients(vgs, broken)
    with pytest.raises(ModelError):
        model.taylor_coefficients(vgs, current[:-1])


# mismatch

def test_kit_coefficients_are_read():
    coefficients = model.mismatch_coefficients()
    for name, value in vars(coefficients).items():
        assert math.isfinite(value) and value > 0, name


def copy_kit(tmp_path):
    source = model.models_directory()
    for name in KIT_FILES:
        shutil.copy(source / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_kit_values_reach_their_units(tmp_path):
    # 0.005 V um of threshold and 2 % um of rppd sheet resistance are 5e-9 V m and 2e-8 m
    directory = copy_kit(tmp_path)
    text = (directory / "sg13g2_moslv_mismatch.lib").read_text()
    line = next(line for line in text.splitlines() if "sg13g2_lv_nmos_delvto_mm" in line)
    edit(directory / "sg13g2_moslv_mismatch.lib", line, ".param sg13g2_lv_nmos_delvto_mm  = 0.005")
    text = (directory / "resistors_mod_mismatch.lib").read_text()
    block = text[text.index(".model res_rppd"):]
    line = next(line for line in block.splitlines() if line.startswith("+smm_rsh"))
    edit(directory / "resistors_mod_mismatch.lib", block, block.replace(line, "+smm_rsh=2 ; changed", 1))
    coefficients = model.mismatch_coefficients(directory)
    assert coefficients.vt == pytest.approx(5e-9, rel=1e-12)
    assert coefficients.sheet == pytest.approx(2e-8, rel=1e-12)


def test_missing_kit_file_fails(tmp_path):
    directory = copy_kit(tmp_path)
    (directory / "capacitors_mod_mismatch.lib").unlink()
    with pytest.raises(ModelError, match="no such file"):
        model.mismatch_coefficients(directory)


def test_missing_kit_parameter_fails(tmp_path):
    directory = copy_kit(tmp_path)
    text = (directory / "sg13g2_moslv_mismatch.lib").read_text()
    line = next(line for line in text.splitlines() if "sg13g2_lv_nmos_factuo_mm" in line)
    edit(directory / "sg13g2_moslv_mismatch.lib", line, "")
    with pytest.raises(ModelError, match="factuo"):
        model.mismatch_coefficients(directory)


def test_garbled_kit_value_fails(tmp_path):
    directory = copy_kit(tmp_path)
    text = (directory / "resistors_mod_mismatch.lib").read_text()
    block = text[text.index(".model res_rppd"):]
    line = next(line for line in block.splitlines() if line.startswith("+smm_w"))
    edit(directory / "resistors_mod_mismatch.lib", block, block.replace(line, "+smm_w=0.0x1", 1))
    with pytest.raises(ModelError, match="smm_w"):
        model.mismatch_coefficients(directory)


def test_changed_area_scaling_fails(tmp_path):
    directory = copy_kit(tmp_path)
    path = directory / "capacitors_mod_mismatch.lib"
    text = path.read_text()
    block = text[text.index(".subckt cap_cmim"):]
    block = block[:block.index(".ends")]
    edit(path, block, block.replace("sqrt(l*w*1e12)", "(l*w*1e12)", 1))
    with pytest.raises(ModelError, match="scale"):
        model.mismatch_coefficients(directory)


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ModelError, match="PDK_ROOT"):
        model.mismatch_coefficients()


HAND_COEFFICIENTS = model.MismatchCoefficients(
    vt=1e-8, beta=0.0, width=0.0, length=1e-7, sheet=1e-8, resistor_width=1e-11, resistor_length=1e-11,
    mim=1e-8, mim_area=1.5e-3, mim_perimeter=4e-11)


def test_device_sigmas_by_hand():
    # m1, 10 x 10 um: 1e-8/1e-5 = 1 mV times gm/Id = 10, halved, is 0.5 %, and 0.1 um/10 um of
    # length is 1 %; m3 as four 10 um instances carries a set current: 1 %/sqrt(4) = 0.5 %, halved;
    # rppd 10 x 10 um: 1e-3 sheet and 1e-11/(sqrt(1e-5) 1e-5) = 3.162e-4 for each of w and l;
    # MIM 10 x 10 um: 0.1 % times its 0.1516 pF over the 0.3032 pF element
    sizes = {"m1": {"w": 10e-6, "l": 10e-6, "count": 1}, "m3": {"w": 40e-6, "l": 10e-6, "count": 4},
             "r_f": {"w": 10e-6, "l": 10e-6, "count": 1}, "c_ex": {"w": 10e-6, "l": 10e-6, "count": 1},
             "m4": {"w": 1e-6, "l": 1e-6, "count": 1}}
    elements = {"gm1": 0.1, "gm3": 0.05, "r_f": 500.0, "c_gs1": 3.032e-13}
    sigmas = model.device_sigmas(sizes, elements, {"m1": 0.01, "m3": 0.005}, HAND_COEFFICIENTS)
    assert sigmas["gm1"] == pytest.approx(math.hypot(0.005, 0.01), rel=1e-9)
    assert sigmas["gm3"] == pytest.approx(0.0025, rel=1e-9)
    assert sigmas["r_f"] == pytest.approx(math.sqrt(1e-6 + 2e-7), rel=1e-9)
    assert sigmas["c_gs1"] == pytest.approx(5e-4, rel=1e-9)
    assert set(sigmas) == {"gm1", "gm3", "r_f", "c_gs1"}


def test_device_sigmas_reject_unknown_device_and_small_element():
    with pytest.raises(ModelError):
        model.device_sigmas({"m9": {"w": 1e-6, "l": 1e-6, "count": 1}}, {}, {}, HAND_COEFFICIENTS)
    with pytest.raises(ModelError):
        model.device_sigmas({"c_1": {"w": 10e-6, "l": 10e-6, "count": 1}}, {"c_1": 1e-13}, {}, HAND_COEFFICIENTS)
    with pytest.raises(ModelError):
        model.device_sigmas({"m1": {"w": 10e-6, "l": 10e-6, "count": 1}}, {"gm1": 0.1}, {}, HAND_COEFFICIENTS)


# imbalance

def low_pass(elements, frequency):
    return 1 / (1 + 2j * math.pi * frequency * elements["r"] * elements["c"])


ELEMENTS = {"r": 1000.0, "c": 1e-12}
CORNER = 1 / (2 * math.pi * 1e-9)


def test_imbalance_of_one_element_against_direct_change():
    # one sigma of r moves one half by a known step; both halves vary, so the 3-sigma difference is
    # 3 sqrt(2) times that step
    sigma = 0.002
    moved = low_pass(dict(ELEMENTS, r=1000.0 * (1 + sigma)), CORNER) / low_pass(ELEMENTS, CORNER)
    gain_step = 20 * math.log10(abs(moved))
    phase_step = math.degrees(cmath.phase(moved))
    result = model.imbalance(low_pass, ELEMENTS, {"r": sigma, "c": 0.0}, CORNER)
    assert result.gain_imbalance_db == pytest.approx(3 * math.sqrt(2) * abs(gain_step), rel=5e-3)
    assert result.phase_imbalance_deg == pytest.approx(3 * math.sqrt(2) * abs(phase_step), rel=5e-3)
    assert result.gain_shares == {"r": 1.0, "c": 0.0}


def test_imbalance_shares_follow_the_sigmas():
    # r and c enter only as r c, so the shares go as the squared sigmas: 4 to 1
    for sigma_r, sigma_c, share_r in ((0.002, 0.001, 0.8), (0.001, 0.002, 0.2)):
        result = model.imbalance(low_pass, ELEMENTS, {"r": sigma_r, "c": sigma_c}, CORNER)
        assert result.gain_shares["r"] == pytest.approx(share_r, rel=1e-6)
        assert result.phase_shares["c"] == pytest.approx(1 - share_r, rel=1e-6)


def test_imbalance_rejects_bad_input():
    with pytest.raises(ModelError):
        model.imbalance(low_pass, ELEMENTS, {"l": 0.01}, CORNER)
    with pytest.raises(ModelError):
        model.imbalance(low_pass, ELEMENTS, {"r": math.nan}, CORNER)
    with pytest.raises(ModelError):
        model.imbalance(lambda elements, frequency: complex(math.nan, 0), ELEMENTS, {"r": 0.01}, CORNER)
