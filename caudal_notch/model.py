import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq


class ModelError(ValueError):
    pass


def parallel(*impedances):
    admittance = sum(1 / np.asarray(z, dtype=complex) for z in impedances if not np.all(np.isinf(z)))
    return 1 / admittance


# notch tank

# equation 1 is the impedance of the ladder C || (kL + ((1 - k)L || C/(k(1 - k)))), inductive with
# L at low frequency and capacitive with C at high frequency, and the paper names C as C1. In this
# design C1 is the tank capacitor across L1 instead: L2 = kL is the series coil from x to a, L1 = (1 - k)L
# lies across C1 = C/(k(1 - k)), and C is the capacitance of the cascode node x. So L = L1 + L2 as in
# the paper, k = L2/(L1 + L2), and equation 1 holds exactly when the node carries C = k(1 - k)C1.
# C_b, the switch and the coil losses are left out.
def tank_symbols(L1, L2, C1):
    """Equation 1's L, C and k for the tank as built."""
    if not (L1 > 0 and L2 > 0 and C1 > 0):
        raise ModelError(f"tank values must be above zero: L1 = {L1}, L2 = {L2}, C1 = {C1}")
    L = L1 + L2
    k = L2 / L
    return L, k * (1 - k) * C1, k


def resolve_symbols(L, C, k, L1, L2, C1, need_k=True):
    if L1 is not None or L2 is not None or C1 is not None:
        if L is not None or C is not None or k is not None:
            raise ModelError("give either L, C and k or L1, L2 and C1, not both")
        if L1 is None or L2 is None or C1 is None:
            raise ModelError("L1, L2 and C1 are all needed")
        return tank_symbols(L1, L2, C1)
    if L is None or C is None or (need_k and k is None):
        raise ModelError("L, C and k are all needed")
    if need_k and not 0 < k <= 1:
        raise ModelError(f"k = {k} is outside 0 < k <= 1")
    return L, C, k


# equation 1
def tank_impedance(omega, L=None, C=None, k=None, L1=None, L2=None, C1=None):
    """Equation 1, from the paper's L, C and k or from the built tank's L1, L2 and C1."""
    L, C, k = resolve_symbols(L, C, k, L1, L2, C1)
    omega = np.asarray(omega, dtype=float)
    x = omega ** 2 * L * C
    return 1j * omega * L * (1 - x) / (x ** 2 - x * (1 + k) / k + 1)


# equation 2
def f_stop(L=None, C=None, L1=None, L2=None, C1=None):
    """Equation 2, the stop frequency in Hz."""
    L, C, _ = resolve_symbols(L, C, None, L1, L2, C1, need_k=False)
    return 1 / (2 * math.pi * math.sqrt(L * C))


# equation 3
def f_pass(L=None, C=None, k=None, L1=None, L2=None, C1=None):
    """Equation 3, the lower and upper pass frequencies in Hz."""
    L, C, k = resolve_symbols(L, C, k, L1, L2, C1)
    center = 1 / (2 * math.pi * math.sqrt(L * C))
    return (center * 0.5 * (math.sqrt(1 / k + 3) - math.sqrt(1 / k - 1)),
            center * 0.5 * (math.sqrt(1 / k + 3) + math.sqrt(1 / k - 1)))


# tank as built

# S sits between the two halves, so each half sees C_b in series with half of Ron to the
# differential virtual ground; C_a is the capacitance at a, which S2 off adds to
def tank_impedance_built(omega, L1, L2, C1, C_b, Ron, Cx=0.0, C_a=0.0):
    """Impedance from x of one half's tank as drawn, with the node capacitance Cx across it."""
    s = 1j * np.asarray(omega, dtype=float)
    rest = s * L1 / (1 + s * s * L1 * C1) + 1 / (s * C_b) + Ron / 2
    z = s * L2 + 1 / (1 / rest + s * C_a)
    return z if Cx == 0 else 1 / (1 / z + s * Cx)


def tank_reactance(omega, L1, L2, C1, C_b, C_a=0.0):
    rest = omega * L1 / (1 - omega ** 2 * L1 * C1) - 1 / (omega * C_b)
    return omega * L2 + rest / (1 - omega * C_a * rest)


def first_crossing(function, low, high=None, rising=True, points=4000):
    # a reactance rises between its poles, so a zero is where it turns from negative to positive
    # and a pole where it falls from positive to negative; its inverse falls between its zeros
    high = high or 1e3 * low
    grid = np.geomspace(low, high, points)
    values = np.array([function(w) for w in grid])
    if rising:
        found = np.nonzero((values[:-1] < 0) & (values[1:] > 0))[0]
    else:
        found = np.nonzero((values[:-1] > 0) & (values[1:] < 0))[0]
    if not len(found):
        raise ModelError(f"no {'zero' if rising else 'root'} found from {low:.4g} to {high:.4g} rad/s")
    index = found[0]
    return brentq(function, grid[index], grid[index + 1], xtol=1e-12 * low, rtol=1e-14)


def f_stop_built(L1, L2, C1, C_b, C_a=0.0):
    """Stop frequency in Hz of the tank as drawn, where its reactance crosses zero above 1/sqrt(L1 C1)."""
    # the reactance rises from below zero just above the parallel resonance of L1 and C1, and its
    # zero there is the notch; C_b adds a second zero below that resonance, which is not returned
    resonance = 1 / math.sqrt(L1 * C1)
    omega = first_crossing(lambda w: tank_reactance(w, L1, L2, C1, C_b, C_a), resonance * (1 + 1e-9))
    return omega / (2 * math.pi)


def f_pass_built(L1, L2, C1, C_b, Cx, C_a=0.0):
    """Lower and upper pass frequencies in Hz, where the tank resonates with the node capacitance Cx."""
    if not Cx > 0:
        raise ModelError("the pass frequencies of the built tank need a node capacitance Cx above zero")
    resonance = 1 / math.sqrt(L1 * C1)

    def reactance(w):
        return tank_reactance(w, L1, L2, C1, C_b, C_a)

    # the admittance w Cx - 1/X falls through zero where X = 1/(w Cx), between each zero of X and the
    # pole above it
    def node(w):
        return 1 / reactance(w) - w * Cx

    floor = resonance * 1e-6
    low = floor if reactance(floor) > 0 else first_crossing(reactance, floor, resonance * (1 - 1e-9))
    lower = first_crossing(node, low * (1 + 1e-12), resonance * (1 - 1e-9), rising=False)
    stop = first_crossing(reactance, resonance * (1 + 1e-9))
    upper = first_crossing(node, stop * (1 + 1e-12), rising=False)
    return lower / (2 * math.pi), upper / (2 * math.pi)


# input match and gain

# equation 4
def input_impedance(omega, gm1, Cgs1, Cex, Ls, Lg):
    """Equation 4, the input impedance in ohm."""
    s = 1j * np.asarray(omega, dtype=float)
    C = Cgs1 + Cex
    return gm1 * Ls / C + 1 / (s * C) + s * (Ls + Lg)


# equation 5
def voltage_gain(omega, gm1, gm2, Cgs1, Cex, Ls, Lg, RD, L1, L2, C1,
                 ro1=math.inf, ro2=math.inf, LD=math.inf, Z_notch=None):
    """Equation 5, the gain from the input to the drain d; LD, this design's drain coil, goes across RD."""
    omega = np.asarray(omega, dtype=float)
    s = 1j * omega
    if Z_notch is None:
        Z_notch = tank_impedance(omega, L1=L1, L2=L2, C1=C1)
    cascode = parallel(1 / gm2, Z_notch, ro1)
    load = parallel(RD, ro2, math.inf if math.isinf(LD) else s * LD)
    return gm1 * cascode * gm2 * load / (s * (Cgs1 + Cex) * input_impedance(omega, gm1, Cgs1, Cex, Ls, Lg))


# noise

# equation 10
def noise_factor(omega, gm1, gm3, Rs, Rf, RD, RB, Cgs1, Cgs3, Gamma):
    """Equation 10, the noise factor of the input stage with its follower."""
    w2 = np.asarray(omega, dtype=float) ** 2
    loop = (1 - gm1 * Rf) ** 2
    feedback = Rf * ((1 + Rs * gm1) ** 2 + w2 * Rs ** 2 * Cgs1 ** 2) / (loop * Rs)
    m1 = ((Rf + Rs) ** 2 + w2 * Rs ** 2 * Rf ** 2 * Cgs1 ** 2) / (loop * Rs) * (Gamma * gm1 + 1 / RD)
    denominator = ((Rf + RD + Rs + gm1 * RD * Rs - w2 * Rf * RD * Rs * Cgs1 * Cgs3) ** 2
                   + w2 * (RD * (Rf + Rs) * Cgs3 + Rs * (Rf + RD) * Cgs1) ** 2)
    m3 = denominator / (gm3 ** 2 * RD ** 2 * loop * Rs) * (Gamma * gm3 + 1 / RB)
    return 1 + feedback + m1 + m3


# equation 11
def noise_factor_approx(omega, gm1, gm3, Rs, Rf, RD, RB, Cgs1, Cgs3, Gamma):
    """Equation 11, equation 10 for gm1 Rf >> 1, Rf >> Rs and Rf >> RD."""
    w2 = np.asarray(omega, dtype=float) ** 2
    feedback = ((1 + Rs * gm1) ** 2 + w2 * Rs ** 2 * Cgs1 ** 2) / (gm1 ** 2 * Rf * Rs)
    # the printed M1 term has gm1^2 Rf Rs below; (1 - gm1 Rf)^2 Rs of equation 10 becomes
    # gm1^2 Rf^2 Rs, so the factor Rf is restored here
    m1 = (Rf ** 2 + w2 * Rs ** 2 * Rf ** 2 * Cgs1 ** 2) / (gm1 ** 2 * Rf ** 2 * Rs) * (Gamma * gm1 + 1 / RD)
    denominator = ((Rf + RD + Rs + gm1 * RD * Rs - w2 * Rf * RD * Rs * Cgs1 * Cgs3) ** 2
                   + w2 * (RD * Rf * Cgs3 + Rs * Rf * Cgs1) ** 2)
    m3 = denominator / (gm1 ** 2 * gm3 ** 2 * Rf ** 2 * RD ** 2 * Rs) * (Gamma * gm3 + 1 / RB)
    return 1 + feedback + m1 + m3


def noise_figure_db(F):
    """Noise figure in dB of a noise factor."""
    F = np.asarray(F, dtype=float)
    if not np.all(np.isfinite(F)) or np.any(F < 1):
        raise ModelError(f"noise factor below 1 or not finite: {F}")
    return 10 * np.log10(F)


# linearity

def taylor_coefficients(vgs, id, bias=None, window=0.1, degree=5):
    """g1, g2 and g3 of Id(Vgs) at bias (the sweep's middle by default), from a polynomial within window volts."""
    vgs = np.asarray(vgs, dtype=float)
    id = np.asarray(id, dtype=float)
    if vgs.shape != id.shape or vgs.ndim != 1:
        raise ModelError("vgs and id must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(id))):
        raise ModelError("the gate sweep holds a value that is not finite")
    if bias is None:
        bias = 0.5 * (vgs.min() + vgs.max())
    inside = np.abs(vgs - bias) <= window * (1 + 1e-9)
    below = np.count_nonzero(inside & (vgs < bias))
    above = np.count_nonzero(inside & (vgs > bias))
    if np.count_nonzero(inside) < degree + 3 or min(below, above) < 2:
        raise ModelError(f"too few sweep points within {window} V on each side of {bias} V "
                         f"({below} below, {above} above)")

    # the fit runs on vgs scaled to the window, so the step of the sweep does not matter
    x = (vgs[inside] - bias) / window
    coefficients = np.polynomial.polynomial.polyfit(x, id[inside], degree)
    return {"g1": coefficients[1] / window,
            "g2": coefficients[2] / window ** 2,
            "g3": coefficients[3] / window ** 3}


def input_network(omega, Rs, Lg, Ls, Cgs1, Cex, Rf=math.inf, Cfb=math.inf, Zo=None):
    """Open-loop transfer H from the source emf to vgs, and Z_F, the vgs per ampere of M1's drain current."""
    # nodes g and s, with M1's channel current i flowing into s. Rf and C_fb return to o, which
    # moves by -Zo(omega) i, or stays at AC ground when Zo is not given
    s = 1j * omega
    source = 1 / (Rs + s * Lg)
    feedback = 0 if math.isinf(Rf) else 1 / (Rf + (0 if math.isinf(Cfb) else 1 / (s * Cfb)))
    Y_a = source + feedback
    Y_c = s * (Cgs1 + Cex)
    Z_s = s * Ls
    output = 0 if Zo is None else Zo(omega)
    common = Y_a + Y_c + Y_a * Y_c * Z_s

    # per ampere of i
    v_g = (Y_c * Z_s - feedback * output * (1 + Y_c * Z_s)) / common
    v_s = Z_s * (1 + Y_c * v_g) / (1 + Y_c * Z_s)
    Z_F = -(v_g - v_s)

    # per volt of emf behind Rs, with i held at zero
    H = source / common
    return H, Z_F


def iip3_amplitude(g1, g2, g3, transfer, Z_F, Z_F_beat, Z_F_second):
    """Emf amplitude in volts at the third-order intercept of a transconductor in a linear network."""
    # third-order kernel of i = g1 v + g2 v^2 + g3 v^3 with v = H e - Z_F i; the second-order
    # products return through B = Z_F/(1 + g1 Z_F) at the tone spacing and at twice the tone
    B_beat = Z_F_beat / (1 + g1 * Z_F_beat)
    B_second = Z_F_second / (1 + g1 * Z_F_second)
    epsilon = g3 - (2 / 3) * g2 ** 2 * (2 * B_beat + B_second)
    if epsilon == 0:
        raise ModelError("the third-order coefficient cancels, so the intercept is unbounded")

    # with A1 = 1/(1 + g1 Z_F), the fundamental of i is g1 H A1 e and the third-order product
    # 3/4 H^3 A1^4 epsilon e^3, so A^2 = 4/3 |g1/epsilon| / (|H|^2 |A1|^3), where H A1 is the
    # closed-loop transfer from emf to vgs
    loop = 1 + g1 * Z_F
    return math.sqrt(4 / 3 * abs(g1 / epsilon) * abs(loop)) / abs(transfer)


# the intercept is referred to M1's drain current, so the signal that passes M1 by through Rf
# is left out
def iip3_dbm(g1, g2, g3, omega, Rs, Ls, Lg, Cgs1, Cex=0.0, Rf=math.inf, Cfb=math.inf,
             transfer=None, Zo=None, spacing=1e6):
    """IIP3 in dBm of available power from Rs; transfer is the closed-loop vgs per volt of emf at omega."""
    network = dict(Rs=Rs, Lg=Lg, Ls=Ls, Cgs1=Cgs1, Cex=Cex, Rf=Rf, Cfb=Cfb, Zo=Zo)
    H, Z_F = input_network(omega, **network)
    if transfer is None:
        transfer = H / (1 + g1 * Z_F)
    _, Z_F_beat = input_network(2 * math.pi * spacing, **network)
    _, Z_F_second = input_network(2 * omega, **network)

    amplitude = iip3_amplitude(g1, g2, g3, transfer, Z_F, Z_F_beat, Z_F_second)
    power = amplitude ** 2 / (8 * Rs)
    return 10 * math.log10(power / 1e-3)


# mismatch

# the kit's own files, read at run time:
# sg13g2_moslv_mismatch.lib, the .param lines sg13g2_lv_nmos_*_mm
# sg13g2_moslv_mod_mismatch.lib, subcircuit sg13_lv_nmos, which divides them by sqrt(m*l*w*1e12)
# resistors_mod_mismatch.lib, .model res_rppd, smm_rsh, smm_w and smm_l of the r3_cmc model
# capacitors_mod_mismatch.lib, subcircuit cap_cmim (cap_carea_mm) and .model cmim_core (CJSW)
# cornerCAP.lib, section cap_typ (cap_carea)
@dataclass
class MismatchCoefficients:
    vt: float            # threshold sigma times sqrt(area), V m
    beta: float          # relative current-factor sigma times sqrt(area), m
    width: float         # width sigma of one instance, m
    length: float        # length sigma of one instance, m
    sheet: float         # relative sheet-resistance sigma of rppd times sqrt(area), m
    resistor_width: float    # rppd width sigma times sqrt(length), m^1.5
    resistor_length: float   # rppd length sigma times sqrt(width), m^1.5
    mim: float           # relative capacitance sigma of cap_cmim times sqrt(area), m
    mim_area: float      # cap_cmim capacitance per area, F/m^2
    mim_perimeter: float     # cap_cmim capacitance per perimeter, F/m


def models_directory(directory=None):
    if directory is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ModelError("PDK_ROOT is not set, so the kit's model files cannot be found")
        directory = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    return Path(directory)


def read_kit_file(directory, name):
    path = directory / name
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    return path, path.read_text()


def kit_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ModelError(f"{where}: {value} is not a positive number")
    return value


def kit_block(path, text, opening, closing):
    match = re.search(opening, text, re.IGNORECASE | re.MULTILINE)
    if match is None:
        raise ModelError(f"{path}: no '{opening}'")
    rest = text[match.start():]
    end = re.search(closing, rest, re.IGNORECASE | re.MULTILINE)
    if end is None:
        raise ModelError(f"{path}: '{opening}' has no end")
    return rest[:end.start()]


def kit_value(path, text, pattern, what):
    values = re.findall(pattern, text, re.IGNORECASE | re.MULTILINE)
    if not values:
        raise ModelError(f"{path}: {what} not found")
    numbers = {kit_number(value, f"{path}: {what}") for value in values}
    if len(numbers) > 1:
        raise ModelError(f"{path}: {what} is given more than once with different values")
    return numbers.pop()


def require_form(path, block, name, pattern):
    # every quoted expression of the parameter must use the scaling this model assumes
    total = len(re.findall(rf"\b{name}\s*='", block, re.IGNORECASE))
    matching = len(re.findall(pattern, block, re.IGNORECASE))
    if total == 0 or matching != total:
        raise ModelError(f"{path}: {name} is not varied as {pattern!r} in every instance line")


def mismatch_coefficients(directory=None):
    """The kit's mismatch coefficients for sg13_lv_nmos, rppd and cap_cmim, in SI units."""
    directory = models_directory(directory)
    micron = 1e-6

    # sg13_lv_nmos
    path, text = read_kit_file(directory, "sg13g2_moslv_mismatch.lib")
    mos = {name: kit_value(path, text, rf"^\s*\.param\s+sg13g2_lv_nmos_{name}_mm\s*=\s*(\S+)",
                           f"sg13g2_lv_nmos_{name}_mm")
           for name in ("delvto", "factuo", "dw", "dl")}
    path, text = read_kit_file(directory, "sg13g2_moslv_mod_mismatch.lib")
    block = kit_block(path, text, r"^\.subckt\s+sg13_lv_nmos\b", r"^\.ends")
    area_scaled = r"/\s*sqrt\(\s*m\s*\*\s*l\s*\*\s*w\s*\*\s*1e12\s*\)"
    require_form(path, block, "delvto", rf"\bdelvto\s*=\s*'agauss\(\s*0\s*,\s*sg13g2_lv_nmos_delvto_mm\s*{area_scaled}")
    require_form(path, block, "factuo", rf"\bfactuo\s*=\s*'agauss\(\s*1\s*,\s*sg13g2_lv_nmos_factuo_mm\s*{area_scaled}")
    require_form(path, block, "w", r"\bw\s*=\s*'agauss\(\s*w\s*,\s*sg13g2_lv_nmos_dw_mm\s*,")
    require_form(path, block, "l", r"\bl\s*=\s*'agauss\(\s*l\s*,\s*sg13g2_lv_nmos_dl_mm\s*,")

    # rppd
    path, text = read_kit_file(directory, "resistors_mod_mismatch.lib")
    block = kit_block(path, text, r"^\.model\s+res_rppd\s+r3_cmc\b", r"\n(?!\+)")
    resistor = {name: kit_value(path, block, rf"^\+\s*{name}\s*=\s*([^\s;]+)", f"res_rppd {name}")
                for name in ("smm_rsh", "smm_w", "smm_l")}

    # cap_cmim
    path, text = read_kit_file(directory, "capacitors_mod_mismatch.lib")
    block = kit_block(path, text, r"^\.subckt\s+cap_cmim\b", r"^\.ends")
    mim = kit_value(path, block, r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", "cap_cmim cap_carea_mm")
    require_form(path, block, "scale",
                 r"\bscale\s*=\s*'\(\s*1\s*\+\s*\(\s*cap_carea_mm\s*-\s*1\s*\)\s*/\s*sqrt\(\s*l\s*\*\s*w\s*\*\s*1e12\s*\)\s*\)'")
    perimeter = kit_value(path, text, r"^\.model\s+cmim_core\s+C\s*\([^)]*\bCJSW\s*=\s*([^\s)]+)", "cmim_core CJSW")
    path, text = read_kit_file(directory, "cornerCAP.lib")
    block = kit_block(path, text, r"^\.lib\s+cap_typ\s*$", r"^\.endl")
    area = kit_value(path, block, r"^\s*\.param\s+cap_carea\s*=\s*(\S+)", "cap_typ cap_carea")

    # the kit takes areas in um^2 and lengths in um, and gives smm_rsh in percent
    return MismatchCoefficients(
        vt=mos["delvto"] * micron, beta=mos["factuo"] * micron, width=mos["dw"], length=mos["dl"],
        sheet=resistor["smm_rsh"] / 100 * micron,
        resistor_width=resistor["smm_w"] * micron ** 1.5, resistor_length=resistor["smm_l"] * micron ** 1.5,
        mim=mim * micron, mim_area=area / micron ** 2, mim_perimeter=perimeter / micron)


# drawn device of the p half, and the element of the half circuit it sets
TRANSISTORS = {"m1": "gm1", "m2": "gm2", "m3": "gm3"}
GATE_SET = ("m1",)
RESISTORS = {"r_d": "r_d", "r_g": "r_g", "r_f": "r_f"}
CAPACITORS = {"c_ex": "c_gs1", "c_x": "c_x", "c_1": "c_1", "c_b": "c_b", "c_fb": "c_fb",
              "c_out": "c_out", "c_3": "c_3", "c_dc": "c_dc", "c_in": "c_in"}
# m4 only sets the follower's current, and no element of the half circuit stands for it
LEFT_OUT = ("m4",)


def device_sigmas(sizes, elements, drain_currents, coefficients=None):
    """Relative sigma of each half-circuit element, from sizes {name: {w, l, count}} of the p half."""
    if coefficients is None:
        coefficients = mismatch_coefficients()
    known = set(TRANSISTORS) | set(RESISTORS) | set(CAPACITORS) | set(LEFT_OUT)
    unknown = sorted(set(sizes) - known)
    if unknown:
        raise ModelError(f"no element is known for device(s) {', '.join(unknown)}")

    sigmas = {}
    for device, size in sizes.items():
        if device in LEFT_OUT:
            continue
        element = {**TRANSISTORS, **RESISTORS, **CAPACITORS}[device]
        if element not in elements:
            raise ModelError(f"{device} sets {element}, which is not among the elements")
        width, length, count = float(size["w"]), float(size["l"]), int(size.get("count", 1))
        if not (width > 0 and length > 0 and count >= 1):
            raise ModelError(f"{device}: size {size} is not usable")
        area = width * length

        if device in TRANSISTORS:
            if device not in drain_currents:
                raise ModelError(f"no drain current given for {device}")
            gm_over_id = elements[element] / drain_currents[device]
            # the count instances are in parallel, each with its own width and length
            vt = coefficients.vt / math.sqrt(area)
            beta = math.hypot(coefficients.beta / math.sqrt(area),
                              math.hypot(coefficients.length / length,
                                         coefficients.width * count / width) / math.sqrt(count))
            # square law: m1 sits at the shared vg1, so a threshold shift moves its overdrive and gm
            # follows as gm = beta vov; m2 and m3 carry a current set by m1 and m4, where a threshold
            # shift only moves their dc voltages and gm = sqrt(2 beta id)
            if device in GATE_SET:
                sigmas[element] = math.hypot(gm_over_id * vt / 2, beta)
            else:
                sigmas[element] = beta / 2
            continue

        if count != 1:
            raise ModelError(f"{device}: {count} instances; resistors and capacitors are taken one at a time")
        if device in RESISTORS:
            # the body's relative sigma is applied to the whole resistor, heads included, which
            # overstates it slightly for a short resistor
            sigmas[element] = math.sqrt(
                (coefficients.sheet / math.sqrt(area)) ** 2
                + (coefficients.resistor_width / (math.sqrt(length) * width)) ** 2
                + (coefficients.resistor_length / (math.sqrt(width) * length)) ** 2)
        else:
            mim = coefficients.mim_area * area + coefficients.mim_perimeter * 2 * (width + length)
            share = mim / elements[element]
            # the share is taken at the typical mim density, which the kit's cap corners move by 10 %
            if share > 1.15:
                raise ModelError(f"{element} = {elements[element]:.4g} F is less than its MIM's {mim:.4g} F")
            sigmas[element] = coefficients.mim / math.sqrt(area) * min(share, 1.0)
    return sigmas


@dataclass
class Imbalance:
    gain_imbalance_db: float
    phase_imbalance_deg: float
    gain_shares: dict
    phase_shares: dict


def imbalance(s21, elements, sigmas, frequency, step=1e-4):
    """3-sigma gain (dB) and phase (degrees) imbalance of the halves, and each element's share of the variance."""
    gain_variance, phase_variance = {}, {}
    for name, sigma in sigmas.items():
        if name not in elements:
            raise ModelError(f"sigma given for {name}, which is not an element")
        if not (math.isfinite(sigma) and sigma >= 0):
            raise ModelError(f"sigma of {name} is {sigma}")
        value = elements[name]
        if value == 0 and sigma > 0:
            raise ModelError(f"{name} is zero, so a relative sigma cannot move it")

        up = dict(elements, **{name: value * (1 + step)})
        down = dict(elements, **{name: value * (1 - step)})
        ratio = complex(s21(up, frequency)) / complex(s21(down, frequency))
        if not (math.isfinite(ratio.real) and math.isfinite(ratio.imag)) or ratio == 0:
            raise ModelError(f"S21 is not finite or is zero when {name} is moved")
        gain = 20 * math.log10(abs(ratio)) / (2 * step)
        phase = math.degrees(math.atan2(ratio.imag, ratio.real)) / (2 * step)

        # each half varies on its own, so the difference of the halves has twice the variance of one
        gain_variance[name] = 2 * (gain * sigma) ** 2
        phase_variance[name] = 2 * (phase * sigma) ** 2

    gain_total, phase_total = sum(gain_variance.values()), sum(phase_variance.values())
    return Imbalance(
        gain_imbalance_db=3 * math.sqrt(gain_total),
        phase_imbalance_deg=3 * math.sqrt(phase_total),
        gain_shares={name: v / gain_total if gain_total else 0.0 for name, v in gain_variance.items()},
        phase_shares={name: v / phase_total if phase_total else 0.0 for name, v in phase_variance.items()})
