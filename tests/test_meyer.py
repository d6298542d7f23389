"""Meyer equations against hand-solved networks"""

import math
from dataclasses import replace

import numpy as np
import pytest

from tavbuf import measure, meyer

# Hand-solved network at k = 1 (tap at M3's gate)
#   RS1 || RF2 = 12.5 || 50 = 10, Gm1 = 0.1 / (1 + 0.1 * 10) = 0.05, beta_V = 12.5 / 62.5 = 0.2
#   R'_L1 = RDD1 = 200, so Gm1 R'_L1 = 10
#   R_x = RB2 || RF1 = 50, gm2 R_x = 2, a_F = 2/3, A_x = 20/3
#   Gm3 = 0.1 / (1 + 0.1 * 10) = 0.05
#   R'_L = 62.5 || 250 || 50 = 25, A = 20/3 * 0.05 * 25 = 25/3, T = 5/3
#   R_in = 100 / (1 + (20/3) / (8/3)) = 100 / 3.5 = 28.571
#   w1: R'_1 = 50 || 100 = 33.33, R_gs1 = (33.33 + 10) / 2 = 21.667, Cgs1 = 1 pF, tau1 = 21.667 ps
#   w2: R_g = 25 || 100 || 100 = 16.667, R_gs3 = (16.667 + 10) / 2 = 13.333, Cgs3 = 1.625 pF,
#       tau2 = 21.667 ps, so the stage poles are equal at 1 / 21.667 ps = 4.6154e10 rad/s
#   w0 = sqrt(8/3) * 4.6154e10 = 7.5368e10 rad/s, Q = sqrt(8/3) / 2 = 0.8165
GATE_TAP = meyer.Network(gm1=0.1, gm2=0.04, gm3=0.1, rdd1=200.0, rs1=12.5, rf2=50.0,
                         rf1=100.0, rb2=100.0, rs2=10.0, rdd2=250.0,
                         cgs1=1e-12, cgs3=1.625e-12, tap="gate")
GATE_EXPECTED = {"t": 5.0 / 3.0, "omega0": 7.5368e10, "q": 0.8165, "r_in": 100.0 / 3.5}

# Hand-solved network at the paper's tap (M3's source), equations (4) to (20)
#   RF1 + RS2 = 72, RS2 || RF1 = 12 || 60 = 10, Gm2 = 0.1 / 2 = 0.05, Gm1 = 0.05, R'_L1 = 200
#   A_I0 = 72 * 0.05 * 200 * 0.05 = 36, K = 25 / 72, A_I0 K = 12.5, T = 12.5 * 0.2 = 2.5
#   beta_I = 12 / 72, A_I0 beta_I = 6, R_in (6) = 72 * 3.5 / 7 = 36
#   w1: R'_1 = 50 || 72 = 29.508, R_gs1 = (29.508 + 10) / 2 = 19.754, Cgs1 = 1 pF
#   w2: R_c = RF1, R_c || RS2 = 10, R_eq = 1 / gm2 = 10, R_gs = (10 + 10) / (1 + 0.1 * 10) = 10,
#       Cgs3 = 1.9754 pF, so both taus are 19.754 ps and the poles 5.0623e10 rad/s
#   w0 = sqrt(3.5) * 5.0623e10 = 9.4707e10 rad/s, Q = sqrt(3.5) / 2 = 0.9354
SOURCE_TAP = meyer.Network(gm1=0.1, gm2=0.1, gm3=0.1, rdd1=200.0, rs1=12.5, rf2=50.0,
                           rf1=60.0, rs2=12.0, rdd2=250.0,
                           cgs1=1e-12, cgs3=1.9754e-12, tap="source")
SOURCE_EXPECTED = {"t": 2.5, "omega0": 9.4707e10, "q": 0.9354, "r_in": 36.0}


def figures(network):
    response = meyer.analyse(network)
    return {"t": response.loop_gain, "omega0": response.omega0, "q": response.q,
            "r_in": response.input_resistance}


def matches(network, expected):
    found = figures(network)
    return all(math.isclose(found[name], value, rel_tol=2e-3) for name, value in expected.items())


@pytest.mark.parametrize("network, expected", [(GATE_TAP, GATE_EXPECTED), (SOURCE_TAP, SOURCE_EXPECTED)],
                         ids=["gate_tap", "source_tap"])
def test_hand_solved_network(network, expected):
    found = figures(network)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=2e-3), name


@pytest.mark.parametrize("network, expected", [(GATE_TAP, GATE_EXPECTED), (SOURCE_TAP, SOURCE_EXPECTED)],
                         ids=["gate_tap", "source_tap"])
def test_exchanged_feedback_resistors_fail(network, expected):
    assert not matches(network.exchanged(), expected)


def test_gate_tap_input_resistance_against_nodal_solution():
    # Solve the same network's nodes at DC: in, M1 source, d1, x, M3 source, out
    n = GATE_TAP
    g = np.zeros((6, 6))

    def resistor(a, b, r):
        for i, j in ((a, a), (b, b)):
            if i is not None:
                g[i, j] += 1.0 / r
        if a is not None and b is not None:
            g[a, b] -= 1.0 / r
            g[b, a] -= 1.0 / r

    def transconductor(sink, source, gate, gm):
        for node, sign in ((sink, 1.0), (source, -1.0)):
            if node is not None:
                g[node, gate] += sign * gm
                g[node, source] -= sign * gm

    resistor(0, None, n.rs); resistor(0, 3, n.rf1); resistor(1, None, n.rs1); resistor(1, 5, n.rf2)
    resistor(2, None, n.rdd1); resistor(3, None, n.rb2); resistor(4, None, n.rs2)
    resistor(5, None, n.rdd2); resistor(5, None, n.rl)
    transconductor(2, 1, 0, n.gm1); transconductor(None, 3, 2, n.gm2); transconductor(5, 4, 3, n.gm3)
    drive = np.zeros(6)
    drive[0] = 1.0 / n.rs
    v_in = np.linalg.solve(g, drive)[0]
    exact = v_in / ((1.0 - v_in) / n.rs)
    # Allow for RF1's loading of x, which the closed form takes to ground
    assert meyer.analyse(n).input_resistance == pytest.approx(exact, rel=0.05)


def test_three_equal_poles_peaking():
    # H = (1 + T) / ((1 + s)^3 + T) with s normalised to the pole.
    # |den|^2 = u^3 + 3u^2 + (9 - 6(1 + T)) u + (1 + T)^2 with u = w^2,
    # least at (u + 1)^2 = 2T. For T = 2, u = 1 and |den|^2 = 1 + 3 - 9 + 9 = 4,
    # so the peak is 3 / 2 = 3.522 dB above DC, at the pole frequency.
    pole = 2.0 * math.pi * 1e9
    frequency = np.logspace(6, 11, 20001)
    s = 2j * math.pi * frequency
    response = meyer.closed_loop_response(s, 1.0, 2.0, (pole, pole, pole))
    peak = measure.peaking(frequency, response, low=1e6, reference=1e6)
    assert peak == pytest.approx(20.0 * math.log10(1.5), abs=0.01)
    assert frequency[np.argmax(np.abs(response))] == pytest.approx(1e9, rel=0.01)


def test_two_poles_reduce_to_equation_13():
    # Equal poles at T = 1 give Q = 0.707 and a flat magnitude with w0 = sqrt(2) w1
    pole = 2.0 * math.pi * 1e9
    assert meyer.quality_factor(pole, pole, 1.0) == pytest.approx(1.0 / math.sqrt(2.0))
    s = 1j * math.sqrt(2.0) * pole
    response = meyer.closed_loop_response(np.array([s]), 1.0, 1.0, (pole, pole, math.inf))
    assert abs(response[0]) == pytest.approx(1.0 / math.sqrt(2.0), rel=1e-9)


def test_pull_up_in_parallel_at_the_input():
    # R_in = 28.571 || 100 = 2857.1 / 128.571 = 22.222
    network = replace(GATE_TAP, rpu=100.0)
    assert meyer.analyse(network).input_resistance == pytest.approx(22.222, rel=1e-4)


def test_shared_header_lowers_the_stage_one_load():
    # a_F = 2/3 with R_x = 100 || 100 = 50, m = 1 + 0.01 * 200 = 3
    # R'_L1 = (200 + 3 * 5) / (1 + 3 * 5 * (2/3) / 50) = 215 / 1.2 = 179.17
    network = replace(GATE_TAP, rh1=5.0, gmp1=0.01)
    follower = meyer.follower_gain(network)
    assert meyer.stage1_load(network, follower) == pytest.approx(179.17, rel=1e-4)


def test_nodal_solution_with_header_near_closed_form():
    # The closed form takes RF1's loading of x to ground, so allow 5%
    network = replace(GATE_TAP, rh1=5.0, gmp1=0.01)
    exact = abs(meyer.nodal_response(network, [1e3])[0])
    assert meyer.analyse(network).s21_dc == pytest.approx(exact, rel=0.05)


def test_mp1_gate_divider_lowers_the_stage_one_load():
    # C_G = 0.9 + 0.1 + 4 = 5 pF, so MP1 returns 0.01 * 0.1 / 5 = 0.2 mS of v_d1: 5 kohm
    # R'_L1 = 200 || 5000 = 192.31
    network = replace(GATE_TAP, gmp1=0.01, cgs_p1=0.9e-12, cgd_p1=0.1e-12, c_gate_p1=4e-12)
    assert meyer.gate_divider_resistance(network) == pytest.approx(5000.0, rel=1e-6)
    assert meyer.stage1_load(network, meyer.follower_gain(network)) == pytest.approx(192.31, rel=1e-4)


def test_nodal_mp1_gate_above_the_filter_corner_near_closed_form():
    # C_G = 0.9 + 1 + 4 = 5.9 pF gives 590 ohms across R'_L1. At 100 MHz the 100 kohm filter
    # is open against C_G (270 ohms), so the nodal gain meets the closed form within 2%
    network = replace(GATE_TAP, gmp1=0.01, cgs_p1=0.9e-12, cgd_p1=1e-12, c_gate_p1=4e-12,
                      r_gate_p1=1e5, cgs1=0.0, cgs3=0.0)
    exact = abs(meyer.nodal_response(network, [1e8])[0])
    assert meyer.analyse(network).s21_dc == pytest.approx(exact, rel=0.02)

    # Without the divider the closed form stands more than 4% higher
    plain = replace(network, cgs_p1=0.0, cgd_p1=0.0, c_gate_p1=0.0)
    assert meyer.analyse(plain).s21_dc > 1.04 * exact


def test_nodal_m1_output_resistance_to_its_source():
    # M1's drain-source resistance lowers the gain in the nodal solution as in the closed form
    network = replace(GATE_TAP, ro_m1=2000.0)
    exact = abs(meyer.nodal_response(network, [1e3])[0])
    assert meyer.analyse(network).s21_dc == pytest.approx(exact, rel=0.05)
    assert exact < abs(meyer.nodal_response(GATE_TAP, [1e3])[0])


def test_closed_input_reduces_to_the_dc_divider():
    # At DC the input admittance is 1/R_in, so S21 is the divider of (12) times A / (1 + T)
    response = meyer.analyse(replace(GATE_TAP, rpu=400.0, cgd1=0.1e-12, c_in=1e-12))
    assert abs(response.s21_closed_input([1.0])[0]) == pytest.approx(response.s21_dc, rel=1e-6)


# Hand-solved network whose closed-loop poles differ from (19) and (20)
# GATE_TAP with 1 pF on d1 and 3 pF on x only, so the stage poles are single nodes:
#   w1 = 1 / (200 ohm * 1 pF) = 5e9 rad/s, w2 = 1 / (3 pF / 0.06 S) = 2e10 rad/s
#   (x sees gm2 + 1/RB2 + 1/RF1 = 0.06 S with the loops open)
# Solve the closed network node by node, with t1 = 200 ps and t2 = 50 ps:
#   s1:  0.1 v_s1 = i1 + 0.02 v_out and i1 = 0.1 (v_in - v_s1), so i1 = 0.05 v_in - 0.01 v_out
#   d1:  v_d1 = -200 i1 / (1 + s t1)
#   x:   0.06 (1 + s t2) v_x = 0.04 v_d1 + 0.01 v_in
#   out: 0.042 v_out = 0.01 v_in - 0.05 v_x (M3 draws 0.05 v_x through RS2)
#   in:  v_in = (2 v_s + v_x) / 3, the source and RF1
# Eliminating v_in, v_out and v_d1 leaves the characteristic
#   (1 + s t1)(1 + s t2) - (1 + s t1) / 18 + 100 / 27
#   = 1e-20 s^2 + 238.889e-12 s + 251 / 54,
# so w0 = sqrt(251 / 54) 1e10 = 2.15595e10 rad/s and Q = 2.15595e-10 / 238.889e-12 = 0.90249,
# poles at -1.19444e10 +- 1.79484e10j rad/s. Equations (19) and (20) with T = 5/3 give
# w0 = sqrt(8/3) 1e10 = 1.63299e10 rad/s and Q = 0.65320: the shunt loop through RF1 and the
# source (T_sh = (50 || 100) / 100 * 20/3 = 20/9) closes around both poles too.
TWO_NODE = replace(GATE_TAP, cgs1=0.0, cgs3=0.0, c_drain1=1e-12, c_tap=3e-12)
TWO_NODE_POLE = complex(-1.19444e10, 1.79484e10)


def test_nodal_solution_finds_the_real_poles():
    figures = meyer.nodal_analyse(TWO_NODE)
    assert figures.omega0 == pytest.approx(2.15595e10, rel=1e-4)
    assert figures.q == pytest.approx(0.90249, rel=1e-4)
    pair = sorted(figures.closed_poles, key=lambda s: s.imag)
    assert pair[1].real == pytest.approx(TWO_NODE_POLE.real, rel=1e-4)
    assert pair[1].imag == pytest.approx(TWO_NODE_POLE.imag, rel=1e-4)
    assert pair[0] == pytest.approx(pair[1].conjugate(), rel=1e-9)


def test_nodal_stage_poles_and_loop_gains_of_the_open_network():
    figures = meyer.nodal_analyse(TWO_NODE)
    assert figures.omega1 == pytest.approx(5e9, rel=1e-6)
    assert figures.omega2 == pytest.approx(2e10, rel=1e-6)
    # Taken at 30 MHz, where the two poles cost under 0.1 %
    assert figures.loop_gain == pytest.approx(5.0 / 3.0, rel=2e-3)
    assert figures.shunt_loop_gain == pytest.approx(20.0 / 9.0, rel=2e-3)


def test_equations_19_and_20_miss_the_real_poles():
    response = meyer.analyse(TWO_NODE)
    assert response.omega1 == pytest.approx(5e9, rel=1e-6)
    assert response.omega2 == pytest.approx(2e10, rel=1e-6)
    assert response.omega0 == pytest.approx(1.63299e10, rel=1e-4)
    assert response.q == pytest.approx(0.65320, rel=1e-4)
    exact = meyer.nodal_analyse(TWO_NODE)
    assert abs(response.omega0 / exact.omega0 - 1.0) > 0.2
    assert abs(response.q / exact.q - 1.0) > 0.2


def test_both_loops_bring_equations_19_and_20_near_the_real_poles():
    # With T + T_sh = 35/9 in place of T, (19) and (20) come within 3 % of the real pair
    response = meyer.analyse(TWO_NODE)
    assert response.shunt_loop_gain == pytest.approx(20.0 / 9.0, rel=1e-6)
    exact = meyer.nodal_analyse(TWO_NODE)
    assert response.omega0_both == pytest.approx(exact.omega0, rel=0.03)
    assert response.q_both == pytest.approx(exact.q, rel=0.03)


def test_shunt_loop_zero_at_m3_source_of_the_hand_solved_network():
    # w_S3 = (1 + 0.1 * 10) / (1.625 pF * 10 ohm) = 1.23077e11 rad/s
    response = meyer.analyse(GATE_TAP)
    assert response.omega_source3 == pytest.approx(1.23077e11, rel=1e-4)

    # Without the zero, (20) with T + T_sh reads Q 1.106 against the exact pair's
    assert meyer.quality_factor(response.omega1, response.omega2, response.total_loop_gain) \
        == pytest.approx(1.1055, rel=1e-3)


@pytest.mark.parametrize("network", [GATE_TAP, replace(GATE_TAP, cgs1=0.0, c_drain1=1e-12),
                                     replace(GATE_TAP, cgs3=0.0, c_tap=3e-12), TWO_NODE],
                         ids=["gate_capacitances", "drain_and_m3", "m1_and_tap", "two_node"])
def test_both_loops_give_the_exact_q(network):
    # The exact Q is that of the nodal network's closed-loop pair
    response = meyer.analyse(network)
    exact = meyer.nodal_analyse(network)
    print(f"Q {response.q_both:.4f} against {exact.q:.4f}, w0 {response.omega0_both:.4e} "
          f"against {exact.omega0:.4e}")
    # RF1's load on both the input and the tap leaves up to 4 % without Cgs3
    assert response.q_both == pytest.approx(exact.q, rel=0.04)
    assert response.omega0_both == pytest.approx(exact.omega0, rel=0.03)
