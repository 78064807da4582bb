import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import fsolve

from cravel import embed

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# a driver-like bare stage at 60 GHz, in S
TRANSISTOR = 1e-3 * np.array([[18.26 + 17.70j, -1.00 - 5.99j], [63.24 - 50.24j, 0.31 + 12.41j]])


def nodal(transistor, first, second, third):
    """Yeq by direct nodal analysis: nodes in, out, base, collector; base and collector eliminated."""
    matrix = np.zeros((4, 4), dtype=complex)

    def stamp(element, a, b):
        matrix[np.ix_([a, b], [a, b])] += element

    stamp(first, 0, 2)
    stamp(transistor, 2, 3)
    stamp(second, 3, 1)
    stamp(third, 0, 1)
    outer, inner = matrix[:2, :2], matrix[2:, 2:]
    return outer - matrix[:2, 2:] @ np.linalg.solve(inner, matrix[2:, :2])


def general(z, shunt_a, shunt_b):
    """An asymmetric element: series z with unequal shunt admittances at its ends."""
    y = embed.series(z)
    y[0, 0] += shunt_a
    y[1, 1] += shunt_b
    return y


def test_equations_1_to_4_match_nodal_solution():
    # unequal Y11M and Y22M and unequal element ends, so the printed form of
    # equation (4), with Y11Z1 + Y22M, fails here by several mS
    first = general(0.8 - 6j, 0.4e-3j, 1.1e-3j)
    second = general(1.5 + 20j, 0.9e-3j, 0.2e-3j)
    third = general(7 + 150j, 0.3e-3j, 0.6e-3j)
    expected = nodal(TRANSISTOR, first, second, third)
    np.testing.assert_allclose(embed.embed(TRANSISTOR, first, second, third), expected, rtol=1e-12, atol=1e-15)


def test_lossless_embedding_keeps_unilateral_gain():
    before = embed.unilateral_gain(TRANSISTOR)
    after = embed.unilateral_gain(embed.lossless(TRANSISTOR, -4.0, 10.0, 170.0))
    assert after == pytest.approx(before, rel=1e-9)
    assert 10 * math.log10(before) == pytest.approx(13.45, abs=0.02)


def test_rollet_and_mu_known_answer():
    # S11 0.5, S21 2, S12 0.1, S22 0.4: delta 0, k = (1 - 0.25 - 0.16) / 0.4 = 1.475,
    # mu = 0.75 / (0.4 + 0.2) = 1.25; a factor of 2 in either denominator misses
    s = np.array([[0.5, 0.1], [2.0, 0.4]], dtype=complex)
    y = np.linalg.inv(np.eye(2) + s) @ (np.eye(2) - s) / 50
    assert embed.rollet(y) == pytest.approx(1.475, rel=1e-9)
    assert embed.mu(y) == pytest.approx(1.25, rel=1e-9)
    np.testing.assert_allclose(embed.to_s(y), s, atol=1e-12)


def test_transducer_gain_known_answer():
    # 20 mS both ports, Y21 = -0.1 S, unilateral: GT = 4 * 0.02 * 0.02 * 0.01 / (0.04 * 0.04)^2 = 6.25
    y = np.array([[0.02, 0], [-0.1, 0.02]], dtype=complex)
    assert embed.transducer_gain(y, 0.02, 0.02) == pytest.approx(6.25, rel=1e-12)


def test_inductor_realisation_has_q_15_at_60_ghz():
    impedance = embed.inductor_impedance(100e-12, 60e9)
    reactance = 2 * math.pi * 60e9 * 100e-12
    assert impedance.imag == pytest.approx(reactance, rel=1e-9)
    assert impedance.real == pytest.approx(reactance / 15, rel=1e-9)
    assert embed.inductor_impedance(100e-12, 1.0).real == pytest.approx(0.2, rel=1e-6)


def test_cmim_size_known_answer():
    # 10 um square: 150 fF of area and 1.6 fF of perimeter
    assert embed.cmim_capacitance(10.0) == pytest.approx(151.6e-15, rel=1e-9)
    assert embed.cmim_side(151.6e-15) == pytest.approx(10.0, rel=1e-9)


def simultaneous_match(y):
    """YS and YL with YS = YIN* and YL = YOUT*, found from equations (5) and (6) by root finding."""
    def residual(values):
        source = complex(values[0], values[1]) * 1e-3
        load = complex(values[2], values[3]) * 1e-3
        first = 1e3 * (source - np.conj(embed.input_admittance(y, load)))
        second = 1e3 * (load - np.conj(embed.output_admittance(y, source)))
        return [first.real, first.imag, second.real, second.imag]

    guess = 1e3 * np.array([y[0, 0].real, -y[0, 0].imag, y[1, 1].real, -y[1, 1].imag])
    values, _, flag, message = fsolve(residual, guess, xtol=1e-13, full_output=True)
    assert flag == 1, message
    assert max(abs(value) for value in residual(values)) < 1e-9
    return complex(values[0], values[1]) * 1e-3, complex(values[2], values[3]) * 1e-3


def test_equations_9_to_12_against_simultaneous_match():
    # Im(Y21 Y12) exceeds Re(Y21 Y12) here, so a factor of 2 slip in
    # (10), (12) or the squared term of (9), (11) moves the answer by over 1 %
    y = embed.lossless(TRANSISTOR, -4.0, 10.0, 150.0)
    product = y[1, 0] * y[0, 1]
    assert abs(product.imag) > abs(product.real)
    assert embed.rollet(y) > 1
    g_in, b_in, g_out, b_out = embed.conjugate_match(y)
    source, load = simultaneous_match(y)
    assert source.real > 0 and load.real > 0
    assert complex(g_in, b_in) == pytest.approx(np.conj(source), rel=1e-8)
    assert complex(g_out, b_out) == pytest.approx(np.conj(load), rel=1e-8)
    assert embed.output_admittance(y, complex(g_in, -b_in)) == pytest.approx(complex(g_out, b_out), rel=1e-9)


def test_solved_sets_give_phase_pi_and_k():
    found = embed.solve(TRANSISTOR, 10.0, 1.2)
    assert found
    for x1, x3 in found:
        y = nodal(TRANSISTOR, embed.series(1j * x1), embed.series(10j), embed.series(1j * x3))
        ratio = y[1, 0] / y[0, 1]
        assert ratio.real < 0
        assert abs(ratio.imag / ratio.real) < 1e-9
        assert embed.rollet(y) == pytest.approx(1.2, abs=1e-9)


def test_solved_set_is_sharp():
    # one set at X2 = 10 ohm, X1 = -4.13 ohm and X3 = 148.1 ohm; a sign slip on
    # X1 or X3 or a doubled X2 leaves phase pi or k = 1.2 far behind
    found = embed.solve(TRANSISTOR, 10.0, 1.2)
    assert len(found) == 1
    x1, x3 = found[0]
    assert x1 == pytest.approx(-4.13, abs=0.01)
    assert x3 == pytest.approx(148.1, abs=0.1)
    for slip in ((-x1, 10.0, x3), (x1, 10.0, -x3), (x1, 20.0, x3)):
        y = embed.lossless(TRANSISTOR, *slip)
        assert abs(embed.transfer_phase(y)) < math.pi - 0.05 or abs(embed.rollet(y) - 1.2) > 0.05


def test_dc_feed_refuses_capacitive_x2():
    assert "X2" in embed.dc_feed({"x1": -3.0, "x2": -5.0, "x3": 170.0})
    assert "X2" in embed.dc_feed({"x1": -3.0, "x2": 0.0, "x3": 170.0})


def test_dc_feed_accepts_capacitive_x1_with_inductive_x2():
    assert embed.dc_feed({"x1": -14.6, "x2": 10.0, "x3": 170.0}) is None
    components = embed.parts({"x1": -14.6, "x2": 10.0, "x3": 170.0}, 1.0)
    assert components["x2"][0] == 0 and components["x2"][1] > 0
    assert components["x1"][0] > 0 and components["x1"][1] == 0


def test_set_under_the_smallest_cmim_is_refused():
    case = network([60e9], [TRANSISTOR])
    # X1 of -1400 ohm needs about 2 fF, under the 1.14 um side; -14.6 ohm needs about 180 fF
    tiny = embed.evaluate({"x1": -1400.0, "x2": 10.0, "x3": 170.0}, {"tt": case})
    usual = embed.evaluate({"x1": -14.6, "x2": 10.0, "x3": 170.0}, {"tt": case})
    assert "X1 cmim" in tiny["reason"]
    assert "cmim" not in usual["reason"]


def network(points, figures):
    import skrf

    frequency = skrf.Frequency.from_f(np.asarray(points, dtype=float), unit="hz")
    y = np.array(figures, dtype=complex)
    return skrf.Network(frequency=frequency, s=embed.to_s(y), z0=50, name="case")


def test_worst_band_mu_found_in_both_orders():
    stable = embed.lossless(TRANSISTOR, -4.0, 10.0, 170.0)
    bare = TRANSISTOR
    for order in ((stable, bare, stable), (stable, stable, bare)):
        points = [30e9, 60e9, 90e9]
        # the middle point carries the 60 GHz figures of the bare stage in one order
        case = network(points, order)
        row = embed.evaluate({"x1": -4.0, "x2": 10.0, "x3": 170.0}, {"tt": case})
        worst = row["corners"]["tt"]
        values = embed.mu(embed.realised(np.array(order), embed.parts({"x1": -4.0, "x2": 10.0, "x3": 170.0}, 1.0),
                                         1.0, np.array(points)))
        assert worst["mu_band"] == pytest.approx(values.min(), rel=1e-9)
        assert worst["mu_band_ghz"] == pytest.approx(points[int(np.argmin(values))] / 1e9)


def test_worst_corner_named_in_both_orders():
    low = network([60e9], [TRANSISTOR])
    high = network([60e9], [TRANSISTOR * np.array([[1, 1], [6, 1]])])
    found = {"x1": -4.0, "x2": 10.0, "x3": 170.0}
    for networks in ({"tt": low, "ff_cold": high}, {"ff_cold": high, "tt": low}):
        row = embed.evaluate(found, networks)
        assert row["corners"]["ff_cold"]["k"] < row["corners"]["tt"]["k"]
        assert "at ff_cold" in row["reason"] and "at tt" not in row["reason"]
        assert row["reason"].startswith("k ")


def run_check(name):
    return subprocess.run([sys.executable, "-m", "cravel.embed", "--check", str(CASES / name)], cwd=ROOT,
                          capture_output=True, text=True)


def test_good_case_reads():
    done = run_check("good.s2p")
    assert done.returncode == 0, done.stderr
    assert "Y at 60 GHz" in done.stdout


@pytest.mark.parametrize("name, words", [
    ("truncated_row.s2p", "line 5: 7 values"),
    ("text_field.s2p", "'n/a' is not a number"),
    ("three_port.s3p", "3-port file"),
    ("three_port_data.s2p", "line 3: 7 values"),
    ("no_60ghz.s2p", "no point within 1% of 60 GHz"),
    ("empty.s2p", "no data rows"),
])
def test_malformed_case_fails(name, words):
    done = run_check(name)
    assert done.returncode != 0
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in done.stderr
    assert words in lines[0]


def test_malformed_case_stops_the_table(tmp_path):
    import shutil

    for corner in embed.CORNERS:
        for suffix in ("", "_w0.5", "_w2"):
            shutil.copy(CASES / "good.s2p", tmp_path / f"driver_{corner}{suffix}.s2p")
    shutil.copy(CASES / "truncated_row.s2p", tmp_path / "driver_ss_hot.s2p")
    done = subprocess.run([sys.executable, "-m", "cravel.embed", "--stage", "driver", "--folder", str(tmp_path),
                           "--output", str(tmp_path / "table.csv")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "driver_ss_hot.s2p, line 5" in done.stderr and "Traceback" not in done.stderr
    assert not (tmp_path / "table.csv").exists()
