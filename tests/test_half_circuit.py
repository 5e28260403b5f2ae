import math

import numpy as np
import pytest

from caudal_notch import half_circuit, model_bench, spiral
from caudal_notch.half_circuit import ELEMENTS, ElementError
from caudal_notch.measure import SPARAM_NAMES, MeasureError


def reduced_elements():
    # gm1 Ls / (Cgs1 + Cex) = 50 mS * 1 nH / 1 pF = 50 ohm, and Ls + Lg = 10 nH resonates
    # with 1 pF at 1e10 rad/s
    return {"gm1": 0.05, "c_gs1": 1e-12, "l_s": 1e-9, "l_g": 9e-9}


def ideal_inductor_admittance(inductance, omega):
    y = 1 / (1j * np.asarray(omega) * inductance)
    return np.stack([np.stack([y, -y], axis=-1), np.stack([-y, y], axis=-1)], axis=-2)


def lumped_q8_admittance(inductance, omega):
    # the lumped inductor that CHOSEN_CORE_S was computed with: Q of 8 at 0.9 and 2 GHz from a series
    # and a shunt loss, and no capacitance
    w1, w2 = 2 * math.pi * 0.9e9, 2 * math.pi * 2.0e9
    y = (1 / (1j * np.asarray(omega) * inductance + inductance * w1 * w2 / (8 * (w1 + w2)))
         + 1 / (8 * inductance * (w1 + w2)))
    return np.stack([np.stack([y, -y], axis=-1), np.stack([-y, y], axis=-1)], axis=-2)


@pytest.fixture
def ideal_inductors(monkeypatch):
    monkeypatch.setattr(half_circuit, "inductor_admittance", ideal_inductor_admittance)


def divider_elements():
    # every element on the path from rfin to rfout is a short but Rf, and nothing else
    # touches the path, so the circuit is 50 ohm, Rf in series and a 50 ohm load
    short_capacitance = 1e-6
    short_inductance = 1e-15
    open_resistance = 1e15
    elements = {name: 0.0 for name in ELEMENTS}
    elements.update(
        z0=50.0, r_f=100.0,
        c_in=short_capacitance, c_fb=short_capacitance, c_out=short_capacitance,
        c_3=short_capacitance, c_dc=short_capacitance,
        l_g=short_inductance, l_3=short_inductance,
        l_s=1e-9, l_d=20e-9, l_1=4e-9, l_2=4e-9, c_1=10e-12, c_b=10e-12, c_x=3e-12,
        r_on=2.0, r_m=4.7e3, r_g=open_resistance, r_d=open_resistance, r_t1=open_resistance,
        r_sg3=open_resistance)
    return elements


def test_reduced_input_impedance_is_equation_4_at_resonance():
    impedance = half_circuit.input_impedance_reduced(reduced_elements(), 1e10 / (2 * math.pi))
    assert impedance[0] == pytest.approx(50.0 + 0.0j, abs=1e-9)


def test_reduced_input_impedance_is_equation_4_above_resonance():
    # at 2e10 rad/s: 2e10 * 10 nH - 1 / (2e10 * 1 pF) = 200 - 50 = 150 ohm
    impedance = half_circuit.input_impedance_reduced(reduced_elements(), 2e10 / (2 * math.pi))
    assert impedance[0].real == pytest.approx(50.0, rel=1e-9)
    assert impedance[0].imag == pytest.approx(150.0, rel=1e-9)


def test_reduced_input_impedance_real_part_follows_gm1():
    # twice gm1 gives twice the real part, 100 ohm, and leaves the reactance alone
    elements = dict(reduced_elements(), gm1=0.1)
    impedance = half_circuit.input_impedance_reduced(elements, 2e10 / (2 * math.pi))
    assert impedance[0] == pytest.approx(100.0 + 150.0j, rel=1e-9)


def test_divider_through_the_whole_solve(ideal_inductors):
    # 100 ohm between two 50 ohm ports: S21 = 100 / (100 + 100) = 0.5 and
    # S11 = (150 - 50) / (150 + 50) = 0.5
    s = half_circuit.s_parameters(divider_elements(), [1e9, 2e9]).s
    for point in s:
        assert point[1, 0] == pytest.approx(0.5, abs=1e-5)
        assert point[0, 1] == pytest.approx(0.5, abs=1e-5)
        assert point[0, 0] == pytest.approx(0.5, abs=1e-5)
        assert point[1, 1] == pytest.approx(0.5, abs=1e-5)


def test_divider_follows_the_port_impedance(ideal_inductors):
    # 100 ohm between two 25 ohm ports: S21 = 50 / (50 + 100) = 1/3
    elements = dict(divider_elements(), z0=25.0)
    s = half_circuit.s_parameters(elements, 1e9).s
    assert s[0, 1, 0] == pytest.approx(1 / 3, abs=1e-5)


def test_injection_through_the_divider(ideal_inductors):
    # 1 A into rfin out of rfout: by symmetry v(rfin) = -v(rfout) = v, and 1 = v/50 + 2v/100,
    # so v = 25 V; into rfin from ground it sees 50 ohm || (100 + 50 ohm) = 37.5 ohm
    voltages = half_circuit.injection(divider_elements(), 1e9, into="rfin", out_of="rfout")
    assert voltages["rfin"][0] == pytest.approx(25.0, abs=1e-3)
    assert voltages["rfout"][0] == pytest.approx(-25.0, abs=1e-3)
    voltages = half_circuit.injection(divider_elements(), 1e9, into="rfin", out_of="ground")
    assert voltages["rfin"][0] == pytest.approx(37.5, abs=1e-3)
    assert voltages["rfout"][0] == pytest.approx(12.5, abs=1e-3)


# s11, s12, s21 and s22 of chosen_core() from the nodal solve's array form, before it became a network,
# with the lumped Q-8 inductors of that time
CHOSEN_CORE_S = {
    0.9e9: (0.1584917748 - 0.1622693957j, 0.03334200296 + 0.002305527447j,
            -4.512804083 + 1.31154625j, -0.3123117935 - 0.3835863857j),
    1.25e9: (0.1652995861 - 0.2984452524j, 0.01957030557 - 0.00352245024j,
             -0.6704380347 + 0.5425308401j, 0.4055513835 - 0.3330301262j),
    2e9: (0.2436061599 - 0.0343443589j, 0.03910982019 - 0.01396330206j,
          1.637472129 + 5.75654014j, -0.3514542687 - 0.2752425871j),
}


def test_network_matches_the_array_form(monkeypatch):
    monkeypatch.setattr(half_circuit, "inductor_admittance", lumped_q8_admittance)
    frequency = list(CHOSEN_CORE_S)
    network = half_circuit.s_parameters(chosen_core(), frequency)
    assert network.nports == 2
    assert network.port_names == ["rfin", "rfout"]
    assert np.array_equal(network.f, frequency)
    assert np.all(network.z0 == 50.0)
    assert np.array_equal(network.s, half_circuit.solve(chosen_core(), frequency).s)
    for point, expected in zip(network.s, CHOSEN_CORE_S.values()):
        assert point.ravel() == pytest.approx(np.array(expected), rel=1e-9)


def test_spiral_stamp_is_the_twin_admittance():
    # a lone spiral between two nodes leaves exactly the twin's matrix, with the shunts to ground
    omega = 2 * math.pi * np.array([0.9e9, 2.0e9])
    network = half_circuit.Network(("a", "b"), omega)
    network.inductor("a", "b", 5e-9)
    expected = spiral.admittance(spiral.elements(5e-9), omega)
    assert network.matrix == pytest.approx(expected, rel=1e-12)
    assert abs(network.matrix[0, 0, 0] + network.matrix[0, 0, 1]) > 0


def test_missing_element_raises():
    elements = divider_elements()
    del elements["c_gs3"]
    with pytest.raises(ElementError, match="c_gs3"):
        half_circuit.s_parameters(elements, 1e9)
    reduced = reduced_elements()
    del reduced["l_s"]
    with pytest.raises(ElementError, match="l_s"):
        half_circuit.input_impedance_reduced(reduced, 1e9)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_element_raises(value):
    with pytest.raises(ElementError, match="r_f"):
        half_circuit.s_parameters(dict(divider_elements(), r_f=value), 1e9)
    with pytest.raises(ElementError, match="gm1"):
        half_circuit.input_impedance_reduced(dict(reduced_elements(), gm1=value), 1e9)


def test_unknown_or_garbled_element_raises():
    with pytest.raises(ElementError, match="c_extra"):
        half_circuit.s_parameters(dict(divider_elements(), c_extra=1e-12), 1e9)
    with pytest.raises(ElementError, match="r_f"):
        half_circuit.s_parameters(dict(divider_elements(), r_f="100"), 1e9)


# bench measurement code

def test_s21_error_takes_the_worst_band_point_in_either_order():
    # a 0.3 dB step inside the high band and 0.8 dB outside both bands: the figure is 0.3
    frequency = np.array([0.824e9, 0.9e9, 0.96e9, 1.25e9, 1.57e9, 2.0e9, 2.5e9])
    transistors = np.ones(len(frequency), dtype=complex)
    model = transistors.copy()
    model[5] = 10 ** (0.3 / 20)
    model[3] = 10 ** (0.8 / 20)
    assert model_bench.s21_error_db(frequency, model, transistors) == pytest.approx(0.3, rel=1e-9)
    assert model_bench.s21_error_db(frequency, transistors, model) == pytest.approx(0.3, rel=1e-9)
    model[1] = 10 ** (-0.5 / 20)
    assert model_bench.s21_error_db(frequency, model, transistors) == pytest.approx(0.5, rel=1e-9)


def test_s21_error_needs_both_bands_covered():
    frequency = np.linspace(0.7e9, 2.0e9, 14)
    values = np.ones(len(frequency), dtype=complex)
    with pytest.raises(MeasureError, match="does not cover"):
        model_bench.s21_error_db(frequency, values, values)


@pytest.mark.parametrize("text, value", [("4.74n", 4.74e-9), ("0.573n", 0.573e-9), ("2.4k", 2400.0),
                                         ("1meg", 1e6), ("150u", 150e-6), ("1e-9", 1e-9), ("50", 50.0)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text, "test") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4.74nn3", "n4", "", "1..2"])
def test_garbled_spice_number_raises(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number(text, "test")


def test_lumped_inductors_missing_parameter_raises(tmp_path):
    deck = tmp_path / "top.spice"
    deck.write_text(".param l_g=4.74n l_s=0.573n l_d=24.9n l_1=4.03n l_2=3.98n\n")
    with pytest.raises(model_bench.BenchError, match="l_3"):
        model_bench.lumped_inductors(deck)


def chosen_core():
    # round values near the design's, each to be read back from the core's admittance
    elements = {name: 0.0 for name in ELEMENTS}
    elements.update(
        z0=50.0, l_g=4.7e-9, l_s=0.6e-9, l_d=25e-9, l_1=4e-9, l_2=4e-9, l_3=1.4e-9,
        c_in=9e-12, c_rfin_ground=10e-15, c_in_ground=60e-15, r_g=2400.0, c_g_ground=150e-15,
        gm1=0.08, gmb1=0.01, gds1=0.007, c_gs1=1.1e-12, c_gd1=0.2e-12, c_ds1=0.1e-12, c_m1=0.1e-12,
        c_s_ground=0.35e-12, gm2=0.075, gds2=0.004, c_ds2=0.1e-12, c_m2=0.09e-12, c_x=3e-12,
        r_d=240.0, c_d_ground=0.45e-12, c_1=11e-12, c_b=10e-12, r_on=1.3, r_m=4700.0,
        c_a_ground=25e-15, c_b_ground=90e-15, c_m_ground=0.8e-12, gm3=0.03, c_gs3=80e-15,
        c_m3=15e-15, g_o=0.006, c_o_ground=0.22e-12, r_f=510.0, c_fb=3.75e-12, c_f_ground=30e-15,
        c_out=9e-12, c_3=12e-12, c_t1_sg3=0.25e-12, c_t2_sg3=0.25e-12, r_sg3=4700.0,
        c_sg3_ground=45e-15, r_t1=4700.0, c_t1_ground=0.19e-12, c_t2_ground=0.21e-12,
        c_dc=9e-12, c_rfout_ground=60e-15)
    return elements


def test_elements_read_back_from_a_known_core():
    # the core's admittance is built from chosen values, with the common drives as a
    # circuit gives them (R_G and R_D take current out of the held net, the return feeds m)
    chosen = chosen_core()
    frequency = np.array([model_bench.CONDUCTANCE_FREQUENCY, model_bench.CAPACITANCE_FREQUENCY])
    admittance = half_circuit.core_admittance(chosen, frequency)
    common = {"vg1": -1 / chosen["r_g"], "vdd": -1 / chosen["r_d"], "m_common": 1 / chosen["r_m"]}
    inductors = {name: chosen[name] for name in ("l_g", "l_s", "l_d", "l_1", "l_2", "l_3")}
    measured = model_bench.measure_elements(frequency, admittance, common, inductors)
    for name, value in chosen.items():
        assert measured[name] == pytest.approx(value, rel=1e-6, abs=1e-22), name


def test_elements_need_both_measurement_frequencies():
    chosen = chosen_core()
    frequency = np.array([0.5e9, model_bench.CAPACITANCE_FREQUENCY])
    admittance = half_circuit.core_admittance(chosen, frequency)
    common = {"vg1": -1 / chosen["r_g"], "vdd": -1 / chosen["r_d"], "m_common": 1 / chosen["r_m"]}
    with pytest.raises(model_bench.BenchError, match="conductances"):
        model_bench.measure_elements(frequency, admittance, common, {})


def test_elements_with_a_garbled_drive_raise():
    # R_G read with the wrong sign, as from a swapped source, comes out negative
    chosen = chosen_core()
    frequency = np.array([model_bench.CONDUCTANCE_FREQUENCY, model_bench.CAPACITANCE_FREQUENCY])
    admittance = half_circuit.core_admittance(chosen, frequency)
    common = {"vg1": 1 / chosen["r_g"], "vdd": -1 / chosen["r_d"], "m_common": 1 / chosen["r_m"]}
    inductors = {name: chosen[name] for name in ("l_g", "l_s", "l_d", "l_1", "l_2", "l_3")}
    with pytest.raises(model_bench.BenchError, match="r_g"):
        model_bench.measure_elements(frequency, admittance, common, inductors)


def test_missing_drive_file_raises(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        model_bench.differential_admittance(tmp_path)


def test_transistors_of_two_equal_halves_compare_exactly(tmp_path):
    # two uncoupled copies of the chosen half, p from port 1 to 3 and n from 2 to 4: the
    # differential two-port from se2gmm is the half again, at twice its reference
    frequency = np.array([0.9e9, 1.25e9, 2e9])
    half = half_circuit.s_parameters(chosen_core(), frequency).s
    four = np.zeros((len(frequency), 4, 4), dtype=complex)
    for ports in ((0, 2), (1, 3)):
        four[np.ix_(range(len(frequency)), ports, ports)] = half
    names = ["frequency"] + [name for name in SPARAM_NAMES for _ in range(2)]
    rows = [[f] + [part for value in point.ravel() for part in (value.real, value.imag)]
            for f, point in zip(frequency, four)]
    lines = [" ".join(names)] + [" ".join(f"{value:.17g}" for value in row) for row in rows]
    (tmp_path / "whole_sparams.dat").write_text("\n".join(lines) + "\n")

    transistors = model_bench.whole_sparams(tmp_path)
    assert np.all(transistors.z0 == 100.0)
    model = model_bench.model_against(transistors, chosen_core())
    assert np.allclose(transistors.s, model.s, rtol=1e-12, atol=1e-14)


def test_model_against_transistors_of_another_reference():
    # a half circuit standing in for the transistors has 50 ohm ports, not 100 ohm
    frequency = [1e9, 2e9]
    transistors = half_circuit.s_parameters(chosen_core(), frequency)
    with pytest.raises(model_bench.BenchError, match="for a half"):
        model_bench.model_against(transistors, chosen_core())
