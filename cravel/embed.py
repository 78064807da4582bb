import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq

from cravel import kit

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = 60e9
TOLERANCE = 0.01
TARGET_K = 1.2
SOLVE_CORNER = "ff_cold"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
WIRING_SCALES = (0.5, 2.0)

# mu of the bare embedded stage is also given above 10 GHz, because below it
# the shunt inductors of the input match and the supply stub short both ports
BAND_SPLIT = 10e9

# kit cmim: 55 mohm in series, area capacitance scaled per cap corner
CMIM_RESISTANCE = 0.055
CMIM_DENSITY = 1.5e-15
CMIM_PERIMETER = 40e-18
CAP_FACTOR = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}

# an inductive X1 or X3 keeps a cmim in series as its DC block
BLOCK_CAPACITANCE = 500e-15

MIN_K = 1.05
MAX_S22_DB = -12.0
MIN_K_WIRING = 1.0
MIN_X2_OVER_WIRING = 3.0

# smallest cmim side of the layout rules, in um
CMIM_MINIMUM_SIDE = 1.14


class EmbedError(Exception):
    pass


# touchstone input

def check_touchstone(path):
    """Checks the data rows of a two-port Touchstone file before scikit-rf reads it."""
    path = Path(path)
    if not path.is_file():
        raise EmbedError(f"{path}: no such file")
    suffix = path.suffix.lower()
    if not (suffix.startswith(".s") and suffix.endswith("p") and suffix[2:-1].isdigit()):
        raise EmbedError(f"{path}: not a Touchstone file name (.s2p expected)")
    ports = int(suffix[2:-1])
    if ports != 2:
        raise EmbedError(f"{path}: {ports}-port file, a stage is a two-port")
    option = None
    rows = 0
    previous = None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        text = line.split("!", 1)[0].strip()
        if not text:
            continue
        if text.startswith("#"):
            option = text
            continue
        if text.startswith("["):
            raise EmbedError(f"{path}, line {number}: Touchstone 2 keywords are not read here")
        fields = text.split()
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise EmbedError(f"{path}, line {number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise EmbedError(f"{path}, line {number}: {field!r} is not a finite number")
        if len(fields) != 9:
            raise EmbedError(f"{path}, line {number}: {len(fields)} values, a two-port row has 9")
        frequency = float(fields[0])
        if previous is not None and frequency <= previous:
            raise EmbedError(f"{path}, line {number}: frequency does not increase")
        previous = frequency
        rows += 1
    if option is None:
        raise EmbedError(f"{path}: no option line (# GHz S RI R 50)")
    if rows == 0:
        raise EmbedError(f"{path}: no data rows")


def read_network(path):
    check_touchstone(path)
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise EmbedError(f"{path}: scikit-rf cannot read it ({error})") from None
    if network.nports != 2:
        raise EmbedError(f"{path}: {network.nports}-port data, a stage is a two-port")
    if not np.all(np.isfinite(network.y)):
        raise EmbedError(f"{path}: Y is not finite at some frequency")
    return network


def pick(network, frequency=FREQUENCY, tolerance=TOLERANCE):
    """Index of the point nearest to frequency, which must lie within tolerance."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    found = network.f[index]
    if abs(found - frequency) > tolerance * frequency:
        raise EmbedError(f"{network.name or 'network'}: no point within {tolerance:.0%} of "
                         f"{frequency / 1e9:g} GHz (nearest {found / 1e9:g} GHz)")
    return index


def read_y(path, frequency=FREQUENCY):
    """The Y matrix of a two-port Touchstone file at frequency."""
    network = read_network(path)
    try:
        index = pick(network, frequency)
    except EmbedError as error:
        raise EmbedError(f"{path}: {str(error).split(': ', 1)[1]}") from None
    return network.y[index]


# two-port algebra

def series(impedance):
    """Two-port Y of a series impedance (any shape)."""
    admittance = 1 / np.asarray(impedance, dtype=complex)
    return np.stack([np.stack([admittance, -admittance], -1), np.stack([-admittance, admittance], -1)], -2)


def embed(transistor, first, second, third):
    """Yeq of the three-element Gmax core, the Gmax-core paper, Section III.B, equations (1) to (4).

    first is the two-port Z1 (input to base), second Z2 (collector to output),
    third Z3 (input to output); all are Y matrices with the last two axes 2x2.
    """
    m = np.asarray(transistor, dtype=complex)
    a, b, c = (np.asarray(element, dtype=complex) for element in (first, second, third))
    denominator = (a[..., 1, 1] + m[..., 0, 0]) * (m[..., 1, 1] + b[..., 0, 0]) - m[..., 0, 1] * m[..., 1, 0]
    y11 = (-(m[..., 1, 1] + b[..., 0, 0]) * a[..., 0, 1] * a[..., 1, 0] / denominator
           + a[..., 0, 0] + c[..., 0, 0])
    y12 = a[..., 0, 1] * m[..., 0, 1] * b[..., 0, 1] / denominator + c[..., 0, 1]
    y21 = m[..., 1, 0] * a[..., 1, 0] * b[..., 1, 0] / denominator + c[..., 1, 0]
    # equation (4) as printed has Y11Z1 + Y22M here; the nodal solution gives Y22Z1 + Y11M
    y22 = (-(a[..., 1, 1] + m[..., 0, 0]) * b[..., 0, 1] * b[..., 1, 0] / denominator
           + b[..., 1, 1] + c[..., 1, 1])
    return np.stack([np.stack([y11, y12], -1), np.stack([y21, y22], -1)], -2)


def rollet(y):
    y = np.asarray(y)
    product = y[..., 0, 1] * y[..., 1, 0]
    return (2 * y[..., 0, 0].real * y[..., 1, 1].real - product.real) / np.abs(product)


def unilateral_gain(y):
    y = np.asarray(y)
    numerator = np.abs(y[..., 1, 0] - y[..., 0, 1]) ** 2
    return numerator / (4 * (y[..., 0, 0].real * y[..., 1, 1].real - y[..., 0, 1].real * y[..., 1, 0].real))


def transfer_phase(y):
    """Phase of A = Y21eq/Y12eq."""
    y = np.asarray(y)
    return np.angle(y[..., 1, 0] / y[..., 0, 1])


def to_s(y, impedance=50.0):
    y = np.asarray(y, dtype=complex)
    unit = np.eye(2)
    return (unit - impedance * y) @ np.linalg.inv(unit + impedance * y)


def mu(y, impedance=50.0):
    """Edwards-Sinsky stability factor mu, seen from the load side."""
    s = to_s(y, impedance)
    delta = s[..., 0, 0] * s[..., 1, 1] - s[..., 0, 1] * s[..., 1, 0]
    return ((1 - np.abs(s[..., 0, 0]) ** 2)
            / (np.abs(s[..., 1, 1] - delta * np.conj(s[..., 0, 0])) + np.abs(s[..., 0, 1] * s[..., 1, 0])))


def conjugate_match(y):
    """YIN and YOUT under the simultaneous conjugate match, equations (9) to (12) of the Gmax-core paper.

    Returns (gIN, bIN, gOUT, bOUT); the root is nan where k < 1.
    """
    y = np.asarray(y)
    g11, b11 = y[..., 0, 0].real, y[..., 0, 0].imag
    g22, b22 = y[..., 1, 1].real, y[..., 1, 1].imag
    product = y[..., 1, 0] * y[..., 0, 1]
    radicand = 1 - product.real / (g11 * g22) - (product.imag / (2 * g11 * g22)) ** 2
    root = np.sqrt(np.where(radicand >= 0, radicand, np.nan))
    return g11 * root, b11 - product.imag / (2 * g22), g22 * root, b22 - product.imag / (2 * g11)


def input_admittance(y, load):
    """Equation (5) of the Gmax-core paper."""
    return y[..., 0, 0] - y[..., 0, 1] * y[..., 1, 0] / (y[..., 1, 1] + load)


def output_admittance(y, source):
    """Equation (6) of the Gmax-core paper."""
    return y[..., 1, 1] - y[..., 0, 1] * y[..., 1, 0] / (y[..., 0, 0] + source)


def transducer_gain(y, source, load):
    y = np.asarray(y)
    determinant = (y[..., 0, 0] + source) * (y[..., 1, 1] + load) - y[..., 0, 1] * y[..., 1, 0]
    return 4 * np.real(source) * np.real(load) * np.abs(y[..., 1, 0]) ** 2 / np.abs(determinant) ** 2


def mismatch(admittance, load):
    """Power-wave reflection between an output admittance and the load admittance facing it."""
    return np.abs((admittance - np.conj(load)) / (admittance + load))


def decibel(power_ratio):
    """Power ratio in dB, floored at -99 dB."""
    return 10 * np.log10(np.maximum(power_ratio, 10 ** -9.9))


# solver

def inner(transistor, x1, x2):
    """Yeq with Z1 and Z2 only (Z3 open)."""
    return embed(transistor, series(1j * x1), series(1j * x2), np.zeros((2, 2)))


def feedback_reactance(transistor, x1, x2):
    """The X3 that sets phase(Y21eq/Y12eq) to 0 or pi for given X1 and X2.

    With y3 = 1/(jX3) = jb, Im((Y21 - jb) conj(Y12 - jb)) is linear in b.
    """
    partial = inner(transistor, x1, x2)
    forward, reverse = partial[..., 1, 0], partial[..., 0, 1]
    slope = forward.real - reverse.real
    susceptance = -np.imag(forward * np.conj(reverse)) / slope
    return -1 / susceptance


def lossless(transistor, x1, x2, x3):
    return embed(transistor, series(1j * x1), series(1j * x2), series(1j * x3))


def _state(transistor, x1, x2):
    with np.errstate(divide="ignore", invalid="ignore"):
        x3 = feedback_reactance(transistor, x1, x2)
        y = lossless(transistor, x1, x2, x3)
        ratio = y[..., 1, 0] / y[..., 0, 1]
        return x3, rollet(y), ratio.real


def x1_grid(limit=2000.0, count=4001):
    span = np.sinh(np.linspace(-1, 1, count) * np.arcsinh(limit / 0.05))
    return span * 0.05


def solve(transistor, x2, k=TARGET_K, grid=None):
    """Every (X1, X3) with phase(Y21eq/Y12eq) = pi and Rollet k = k for one X2, lossless elements."""
    transistor = np.asarray(transistor, dtype=complex)
    grid = x1_grid() if grid is None else grid
    x3, stability, real = _state(transistor, grid, x2)
    error = stability - k
    found = []
    for index in range(len(grid) - 1):
        left, right = error[index], error[index + 1]
        if not (np.isfinite(left) and np.isfinite(right)) or left * right > 0:
            continue
        if real[index] >= 0 or real[index + 1] >= 0 or x3[index] * x3[index + 1] <= 0:
            continue

        def residual(x1):
            return float(_state(transistor, x1, x2)[1] - k)

        try:
            x1 = brentq(residual, grid[index], grid[index + 1], xtol=1e-12, rtol=1e-12)
        except ValueError:
            continue
        x3_root, k_root, real_root = _state(transistor, x1, x2)
        if abs(k_root - k) < 1e-6 and real_root < 0 and np.isfinite(x3_root):
            found.append((float(x1), float(x3_root)))
    return found


def sweep(transistor, x2_values, k=TARGET_K):
    """Sets as dicts (x1, x2, x3, branch) over an X2 grid."""
    sets = []
    for x2 in x2_values:
        for branch, (x1, x3) in enumerate(solve(transistor, x2, k)):
            sets.append({"x1": x1, "x2": float(x2), "x3": x3, "branch": branch})
    return sets


# realisation with the kit cmim and ind_q15

def inductor_impedance(inductance, frequency):
    """Series branch of ind_q15, mirroring netlist/passives.spice."""
    w0 = 2 * math.pi * 60e9
    xl = w0 * inductance
    rdc = 2e9 * inductance
    lx = 0.2 * inductance
    xx = w0 * lx
    rp = xl / 15 - rdc
    rx = (xx * xx + math.sqrt(xx ** 4 - 4 * rp * rp * xx * xx)) / (2 * rp)
    ximag = rx * rx * xx / (rx * rx + xx * xx)
    l0 = inductance - ximag / w0
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    branch = 1j * omega * lx * rx / (rx + 1j * omega * lx)
    return rdc + 1j * omega * l0 + branch


def inductor(inductance, frequency):
    """Two-port Y of ind_q15 with its end capacitance."""
    end = 1j * 2 * np.pi * np.asarray(frequency, dtype=float) * inductance * 5e-5
    y = series(inductor_impedance(inductance, frequency))
    y[..., 0, 0] += end
    y[..., 1, 1] += end
    return y


def cmim_capacitance(side):
    """Typical capacitance of a square cap_cmim of side in um."""
    return CMIM_DENSITY * side * side + CMIM_PERIMETER * 4 * side


def cmim_side(capacitance):
    """Side in um of the square cap_cmim with this typical capacitance."""
    return (-4 * CMIM_PERIMETER + math.sqrt(16 * CMIM_PERIMETER ** 2 + 4 * CMIM_DENSITY * capacitance)) / (
        2 * CMIM_DENSITY)


def capacitor_impedance(capacitance, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return CMIM_RESISTANCE + 1 / (1j * omega * capacitance)


def part(x, factor, blocked=True):
    """Typical-corner parts for a reactance x solved at a corner whose cmim factor is factor.

    Returns (capacitance, inductance); an inductive x gets an inductor, with the
    DC-block cmim in series where blocked.
    """
    omega = 2 * math.pi * FREQUENCY
    if x < 0:
        return -1 / (omega * x) / factor, 0.0
    if not blocked:
        return 0.0, x / omega
    block = -1 / (omega * BLOCK_CAPACITANCE * factor)
    return BLOCK_CAPACITANCE, (x - block) / omega


def element(capacitance, inductance, factor, frequency):
    """Two-port Y of a cmim (scaled by its corner factor) in series with an ind_q15."""
    frequency = np.asarray(frequency, dtype=float)
    if inductance <= 0:
        return series(capacitor_impedance(capacitance * factor, frequency))
    y = inductor(inductance, frequency)
    if capacitance <= 0:
        return y
    chain = series(capacitor_impedance(capacitance * factor, frequency))
    return _cascade(chain, y)


def _cascade(first, second):
    """Y of two two-ports in cascade."""
    a, b = first, second
    middle = a[..., 1, 1] + b[..., 0, 0]
    y11 = a[..., 0, 0] - a[..., 0, 1] * a[..., 1, 0] / middle
    y12 = -a[..., 0, 1] * b[..., 0, 1] / middle
    y21 = -a[..., 1, 0] * b[..., 1, 0] / middle
    y22 = b[..., 1, 1] - b[..., 0, 1] * b[..., 1, 0] / middle
    return np.stack([np.stack([y11, y12], -1), np.stack([y21, y22], -1)], -2)


def parts(found, solve_factor):
    """Component values of a set: (C, L) per element at the typical corner."""
    return {name: part(found[name], solve_factor, name != "x2") for name in ("x1", "x2", "x3")}


def describe(capacitance, inductance):
    words = []
    if capacitance > 0:
        words.append(f"C {capacitance * 1e15:.1f} fF ({cmim_side(capacitance):.2f} um square)")
    if inductance > 0:
        words.append(f"L {inductance * 1e12:.1f} pH")
    return " + ".join(words)


def realised(transistor, components, factor, frequency):
    """Yeq of a set built from kit parts at one corner's cmim factor."""
    elements = [element(*components[name], factor, frequency) for name in ("x1", "x2", "x3")]
    return embed(transistor, *elements)


# per-corner evaluation

def dc_feed(found):
    """Reason for refusing a set on DC grounds, or None.

    X2 must be inductive to feed the collector, and X1 must be capacitive
    because its cmim is the stage's DC block.
    """
    if found["x2"] <= 0:
        return "X2 not inductive (no DC feed to the collector)"
    if found["x1"] >= 0:
        return "X1 inductive (the base takes only its cmim)"
    return None


def evaluate(found, networks, wiring=None, collector_wiring=None, load=None, source=None,
             factors=None, solve_factor=1.0, components=None):
    """Per-corner figures of one set and the reason it is refused (empty if kept).

    networks maps corner to scikit-rf Network; wiring maps (corner, scale) to
    Network; load and source default to the conjugate match of the realised
    set at tt, used unchanged at every corner. components overrides the parts
    derived from the set (for rounded values).
    """
    factors = factors or {corner: 1.0 for corner in networks}
    components = components or parts(found, solve_factor)
    at = {}
    for corner, network in networks.items():
        index = pick(network)
        y = realised(network.y[index], components, factors[corner], FREQUENCY)
        band = realised(network.y, components, factors[corner], network.f)
        at[corner] = {"y": y, "band": band, "f": network.f}
    reference = "tt" if "tt" in at else next(iter(at))
    g_in, b_in, g_out, b_out = conjugate_match(at[reference]["y"])
    if source is None:
        source = complex(g_in, -b_in)
    if load is None:
        load = complex(g_out, -b_out)
    row = {"source": source, "load": load, "corners": {}}
    reasons = []
    matched = bool(np.isfinite(source) and np.isfinite(load))
    if not matched:
        reasons.append(f"no conjugate match at {reference}")
    for corner, values in at.items():
        y = values["y"]
        k = float(rollet(y))
        stability = float(mu(y))
        with np.errstate(invalid="ignore"):
            s22 = float(decibel(mismatch(output_admittance(y, source), load) ** 2))
            gain = float(decibel(transducer_gain(y, source, load)))
        band = mu(values["band"])
        worst = int(np.nanargmin(band))
        upper = np.where(values["f"] >= BAND_SPLIT, band, np.inf)
        above = int(np.nanargmin(upper))
        row["corners"][corner] = {"k": k, "mu": stability, "s22_db": s22, "gain_db": gain,
                                  "mu_band": float(band[worst]), "mu_band_ghz": float(values["f"][worst] / 1e9),
                                  "mu_above": float(upper[above]), "mu_above_ghz": float(values["f"][above] / 1e9)}
        if not (np.isfinite(k) and k >= MIN_K):
            reasons.append(f"k {k:.3f} at {corner}")
        if matched and not s22 <= MAX_S22_DB:
            reasons.append(f"S22 {s22:.1f} dB at {corner}")
    row["k_wiring"] = {}
    for (corner, scale), network in (wiring or {}).items():
        y = realised(network.y[pick(network)], components, factors[corner], FREQUENCY)
        k = float(rollet(y))
        row["k_wiring"][(corner, scale)] = k
        if not (np.isfinite(k) and k >= MIN_K_WIRING):
            reasons.append(f"k {k:.3f} at {corner} with wiring x{scale:g}")
    dc = dc_feed(found)
    if dc:
        reasons.insert(0, dc)
    elif collector_wiring is not None:
        inductance = components["x2"][1]
        if inductance < MIN_X2_OVER_WIRING * collector_wiring:
            reasons.append(f"X2 {inductance * 1e12:.1f} pH under 3x the collector wiring")
    for name in ("x1", "x3"):
        capacitance = components[name][0]
        if 0 < capacitance and cmim_side(capacitance) < CMIM_MINIMUM_SIDE:
            reasons.append(f"{name.upper()} cmim of {capacitance * 1e15:.1f} fF under the smallest side")
    row["reason"] = "; ".join(reasons)
    return row


# table

def touchstone(folder, stage, corner, scale=1.0):
    name = f"{stage}_{corner}" + ("" if scale == 1.0 else f"_w{scale:g}")
    return Path(folder) / f"{name}.s2p"


def read_stage(path):
    """A stage Touchstone file that must hold a point at 60 GHz."""
    network = read_network(path)
    try:
        pick(network)
    except EmbedError as error:
        raise EmbedError(f"{path}: {str(error).split(': ', 1)[1]}") from None
    return network


def table(stage, folder, x2_values, load=None, source=None, k=TARGET_K, corners=CORNERS,
          solve_corner=SOLVE_CORNER, collector_wiring=None, solve_scale=1.0):
    """Solves the sets on solve_corner, with the wiring at solve_scale, and evaluates each
    at every corner with the wiring as drawn; returns rows."""
    factors = {corner: CAP_FACTOR[kit.corner(corner)["cap"]] for corner in corners}
    networks = {corner: read_stage(touchstone(folder, stage, corner)) for corner in corners}
    wiring = {(corner, scale): read_stage(touchstone(folder, stage, corner, scale))
              for corner in corners for scale in WIRING_SCALES}
    solved = networks[solve_corner] if solve_scale == 1.0 else wiring[(solve_corner, solve_scale)]
    transistor = solved.y[pick(solved)]
    rows = []
    for found in sweep(transistor, x2_values, k):
        ideal = lossless(transistor, found["x1"], found["x2"], found["x3"])
        g_in, b_in, g_out, b_out = conjugate_match(ideal)
        result = evaluate(found, networks, wiring, collector_wiring, load, source, factors, factors[solve_corner])
        rows.append({**found, "parts": parts(found, factors[solve_corner]), "g_in": float(g_in),
                     "b_in": float(b_in), "g_out": float(g_out), "b_out": float(b_out),
                     "u_db": float(decibel(unilateral_gain(transistor))), **result})
    return rows


def write_table(rows, path, command, corners=CORNERS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scales = sorted({key for row in rows for key in row["k_wiring"]})
    header = ["x2_ohm", "branch", "x1_ohm", "x3_ohm", "x1_part", "x2_part", "x3_part",
              "g_in_ms", "b_in_ms", "g_out_ms", "b_out_ms", "yout_conj_ms", "ys_ms", "yl_ms"]
    for corner in corners:
        header += [f"k_{corner}", f"mu_{corner}", f"s22_db_{corner}", f"gain_db_{corner}",
                   f"mu_min_{corner}", f"mu_min_ghz_{corner}", f"mu_min_above_10ghz_{corner}",
                   f"mu_min_above_10ghz_ghz_{corner}"]
    header += [f"k_{corner}_w{scale:g}" for corner, scale in scales] + ["kept", "reason"]
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {command}; do not edit\n")
        handle.write("# g and b: equations (9) to (12), lossless, at the solve corner; ys and yl: the common source "
                     "and load, YIN* and YOUT* of the realised set at tt; admittances in mS\n")
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            line = [f"{row['x2']:.3f}", row["branch"], f"{row['x1']:.3f}", f"{row['x3']:.3f}"]
            line += [describe(*row["parts"][name]) for name in ("x1", "x2", "x3")]
            line += [f"{1e3 * row[name]:.3f}" for name in ("g_in", "b_in", "g_out", "b_out")]
            line.append(_complex_ms(complex(row["g_out"], -row["b_out"])))
            line += [_complex_ms(row["source"]), _complex_ms(row["load"])]
            for corner in corners:
                figures = row["corners"][corner]
                line += [f"{figures['k']:.4f}", f"{figures['mu']:.4f}", f"{figures['s22_db']:.2f}",
                         f"{figures['gain_db']:.2f}", f"{figures['mu_band']:.4f}", f"{figures['mu_band_ghz']:.1f}",
                         f"{figures['mu_above']:.4f}", f"{figures['mu_above_ghz']:.1f}"]
            line += [f"{row['k_wiring'].get(key, float('nan')):.4f}" for key in scales]
            line += ["no" if row["reason"] else "yes", row["reason"]]
            writer.writerow(line)


def _complex_ms(value):
    value = complex(value) * 1e3
    sign = "-" if value.imag < 0 else "+"
    return f"{value.real:.3f}{sign}j{abs(value.imag):.3f}"


def admittance_argument(text):
    try:
        conductance, susceptance = (float(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not G,B in mS") from None
    return complex(conductance, susceptance) * 1e-3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cravel.embed",
                                     description="Gmax embedding sets of one stage over the corners")
    parser.add_argument("--stage", choices=("driver", "power"))
    parser.add_argument("--check", metavar="FILE", help="read one Touchstone file and print its Y at 60 GHz")
    parser.add_argument("--folder", default=str(ROOT / "build" / "touchstone"), help="Touchstone folder")
    parser.add_argument("--x2", nargs=3, type=float, default=(-40.0, 120.0, 2.0), metavar=("FIRST", "LAST", "STEP"),
                        help="X2 grid in ohm")
    parser.add_argument("--k", type=float, default=TARGET_K)
    parser.add_argument("--solve-wiring", type=float, default=1.0, choices=(1.0,) + WIRING_SCALES,
                        help="wiring scale of the Touchstone that the sets are solved on")
    parser.add_argument("--load", type=admittance_argument, help="common load admittance G,B in mS (default: YOUT* at tt)")
    parser.add_argument("--source", type=admittance_argument, help="common source admittance G,B in mS (default: YIN* at tt)")
    parser.add_argument("--output", help="CSV path (default runs/embed_STAGE.csv)")
    arguments = parser.parse_args(argv)

    if arguments.check:
        try:
            y = read_y(arguments.check)
        except EmbedError as error:
            print(f"embed: {error}", file=sys.stderr)
            return 2
        print(f"{arguments.check}: Y at 60 GHz in mS {_complex_ms(y[0, 0])} {_complex_ms(y[0, 1])} "
              f"{_complex_ms(y[1, 0])} {_complex_ms(y[1, 1])}")
        return 0
    if not arguments.stage:
        parser.error("--stage is required")

    first, last, step = arguments.x2
    if step <= 0 or last < first:
        parser.error("--x2 needs FIRST <= LAST and a positive STEP")
    x2_values = np.round(np.arange(first, last + step / 2, step), 9)
    output = Path(arguments.output) if arguments.output else ROOT / "runs" / f"embed_{arguments.stage}.csv"
    command = "python3 -m cravel.embed " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        from cravel import stage

        wiring = stage.STAGES[arguments.stage]["wiring"]["collector"]
        rows = table(arguments.stage, arguments.folder, x2_values, arguments.load, arguments.source,
                     arguments.k, collector_wiring=wiring, solve_scale=arguments.solve_wiring)
    except (EmbedError, kit.SimulationError) as error:
        print(f"embed: {error}", file=sys.stderr)
        return 2
    if not rows:
        print(f"embed: no set reaches phase pi and k = {arguments.k:g} on the X2 grid", file=sys.stderr)
        return 1
    write_table(rows, output, command)
    kept = sum(1 for row in rows if not row["reason"])
    print(f"{len(rows)} sets, {kept} kept, written to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
