"""Reduction step: moments, Elmore, two-pole fits, superposed ramps and the pi model.

Every reference here is computed independently of obrin.reduction: the nodal
matrices are stamped again in this file, solved densely at complex s, and
time responses come from the matrix exponential of an augmented state.
"""
from __future__ import annotations

import numpy as np
import pytest
from scipy import linalg

from obrin import ObrinError
from obrin.rcnet.network import RCNet, Resistor
from obrin.reduction import (PiModel, elmore_pole, Ramp, build_mna, check_pi, count_fits, delay_slew,
                             elmore_delays, exact_poles_residues, fit_two_pole, moments,
                             net_mna, admittance_moments, pi_model, pi_moments, reduce_net,
                             superpose, crossing_time)

fF = 1e-15


# ---------------------------------------------------------------- references

def random_tree(seed: int, n: int = 25) -> RCNet:
    """An RC tree from driver d with some zero-C internal nodes and loads on the leaves."""
    rng = np.random.default_rng(seed)
    net = RCNet(name=f"tree{seed}", driver="d:X")
    names = ["d:X"]
    for i in range(1, n):
        parent = names[int(rng.integers(0, len(names)))]
        node = f"tree{seed}:{i}"
        net.res.append(Resistor(f"R{i}", parent, node, float(rng.uniform(20, 400))))
        if rng.random() > 0.2:
            net.add_cap(node, float(rng.uniform(0.5, 5)) * fF)
        names.append(node)
    parents = {r.n1 for r in net.res}
    for node in names[1:]:
        if node not in parents:
            pin = f"u{node.split(':')[1]}:A"
            net.res.append(Resistor(f"Rp{pin}", node, pin, 5.0, kind="via"))
            net.loads[pin] = 2 * fF
            net.pin_cells[pin] = "sg13g2_inv_1"
    net.add_cap("d:X", 1 * fF)
    return net


def dense_transfer(resistors, caps, ports, rd=None):
    """H(s) for all named nodes by a full nodal solve, stamped here on its own."""
    rd = rd or {}
    nodes = []
    for n in list(ports) + [x for r in resistors for x in r[:2]] + list(caps):
        if n not in nodes:
            nodes.append(n)
    everything = nodes + [f"__src{p}" for p in ports if rd.get(p)]
    idx = {n: i for i, n in enumerate(everything)}
    N = len(everything)
    Gf = np.zeros((N, N))
    Cf = np.zeros(N)
    edges = list(resistors) + [(f"__src{p}", p, rd[p]) for p in ports if rd.get(p)]
    for a, b, ohm in edges:
        i, j = idx[a], idx[b]
        g = 1.0 / ohm
        Gf[i, i] += g
        Gf[j, j] += g
        Gf[i, j] -= g
        Gf[j, i] -= g
    for n, c in caps.items():
        Cf[idx[n]] += c
    src = [idx[f"__src{p}"] if rd.get(p) else idx[p] for p in ports]
    unk = [i for i in range(N) if i not in src]

    def H(s):
        Y = Gf + s * np.diag(Cf)
        x = np.linalg.solve(Y[np.ix_(unk, unk)], -Y[np.ix_(unk, src)])
        full = np.zeros((N, len(ports)), dtype=complex)
        full[unk] = x
        full[src] = np.eye(len(ports))
        return full[[idx[n] for n in nodes]]

    return nodes, H, (Gf, Cf, src, unk, idx)


def net_lists(net: RCNet):
    return [(r.n1, r.n2, r.ohms) for r in net.res], net.node_caps(with_pins=True)


def path_resistance_elmore(net: RCNet) -> dict:
    """T_i = sum_k C_k R_shared(i, k) on a tree (Rubinstein-Penfield-Horowitz)."""
    parent = {}
    for r in net.res:
        parent[r.n2] = (r.n1, r.ohms)
    path = {}

    def edges_to(n):
        if n not in path:
            path[n] = set() if n == net.driver else edges_to(parent[n][0]) | {n}
        return path[n]

    caps = net.node_caps(with_pins=True)
    out = {}
    for i in caps:
        pi_ = edges_to(i)
        out[i] = sum(c * sum(parent[e][1] for e in pi_ & edges_to(k)) for k, c in caps.items())
    return out


def ladder(n_seg: int, r_tot: float, c_tot: float, name: str = "line") -> RCNet:
    """Uniform open RC line: each segment is a pi (C/2N at both ends)."""
    net = RCNet(name=name, driver="drv:X")
    prev = "drv:X"
    for i in range(1, n_seg + 1):
        node = f"{name}:{i}"
        net.res.append(Resistor(f"R{i}", prev, node, r_tot / n_seg))
        net.add_cap(prev, c_tot / (2 * n_seg))
        net.add_cap(node, c_tot / (2 * n_seg))
        prev = node
    return net


def two_port_ladder():
    """Port A -- a1 .. a8 -- port B; a1 has little C so H(a1, A) rises fast with a long tail."""
    res = [("A", "a1", 50.0)] + [(f"a{i}", f"a{i + 1}", 100.0) for i in range(1, 8)] \
        + [("a8", "B", 2000.0)]
    caps = {f"a{i}": 5 * fF for i in range(1, 9)}
    caps["a1"] = 0.2 * fF
    return res, caps, ["A", "B"]


def pwl_reference(resistors, caps, ports, ramps, v_init, t_eval):
    """Node voltages under saturated-ramp port inputs, by exact matrix exponentials of
    the augmented state [x, u, du/dt]; all unknown nodes must carry C."""
    nodes, _, (Gf, Cf, src, unk, idx) = dense_transfer(resistors, caps, ports)
    n, P = len(unk), len(ports)
    Cu = Cf[unk]
    assert np.all(Cu > 0)
    A = -Gf[np.ix_(unk, unk)] / Cu[:, None]
    Bs = -Gf[np.ix_(unk, src)] / Cu[:, None]
    M = np.zeros((n + 2 * P, n + 2 * P))
    M[:n, :n] = A
    M[:n, n:n + P] = Bs
    M[n:n + P, n + P:] = np.eye(P)

    def u_and_slope(t):
        u = np.array([v + (rp.amp * min(max((t - rp.t0) / rp.tr, 0.0), 1.0))
                      for v, rp in zip(v_init, ramps)])
        du = np.array([rp.amp / rp.tr if rp.t0 <= t < rp.t0 + rp.tr else 0.0 for rp in ramps])
        return u, du

    kinks = sorted({0.0} | {rp.t0 for rp in ramps} | {rp.t0 + rp.tr for rp in ramps})
    expm_of = {}

    def advance(z, dt):   # a grid aligned with the kinks repeats dt: one expm per step size
        if dt not in expm_of:
            expm_of[dt] = linalg.expm(M * dt)
        return expm_of[dt] @ z

    # DC start from the initial port voltages
    x = np.linalg.solve(Gf[np.ix_(unk, unk)], -Gf[np.ix_(unk, src)] @ np.array(v_init))
    t_now = kinks[0]
    out = np.zeros((len(t_eval), len(nodes)))
    k = 0
    for t_end in kinks[1:] + [np.inf]:
        u, du = u_and_slope(t_now)
        z, t_z = np.concatenate([x, u, du]), t_now
        while k < len(t_eval) and t_eval[k] <= t_end:
            z, t_z = advance(z, t_eval[k] - t_z), t_eval[k]
            full = np.zeros(len(Gf))
            full[unk] = z[:n]
            full[src] = z[n:n + P]
            out[k] = full[[idx[m] for m in nodes]]
            k += 1
        if np.isfinite(t_end):
            x, t_now = advance(z, t_end - t_z)[:n], t_end
    return nodes, out


# ---------------------------------------------------------------- moments

@pytest.mark.parametrize("seed", [1, 2, 3])
def test_moments_equal_contour_integral_of_dense_solve(seed):
    net = random_tree(seed)
    res, caps = net_lists(net)
    nodes, H, _ = dense_transfer(res, caps, [net.driver])
    mom = moments(net_mna(net), order=4)
    # every pole lies beyond 1/T_P, T_P = sum_k C_k R_kk bounds the sum of time constants
    tp = sum(caps[k] * r for k, r in _rkk(net).items())
    radius = 0.5 / tp
    K = 64
    z = radius * np.exp(2j * np.pi * np.arange(K) / K)
    Hz = np.array([H(s)[:, 0] for s in z])                       # (K, nodes)
    for k in range(5):
        ref = np.mean(Hz * z[:, None] ** (-k), axis=0).real      # trapezoid Cauchy integral
        got = np.array([mom.of(n)[k] for n in nodes])
        scale = np.max(np.abs(ref))
        assert np.max(np.abs(got - ref)) <= 1e-9 * scale, f"m{k}"


def _rkk(net):
    parent = {r.n2: (r.n1, r.ohms) for r in net.res}
    out = {}
    for n in net.node_caps():
        r, m = 0.0, n
        while m != net.driver:
            m, ohm = parent[m]
            r += ohm
        out[n] = r
    return out


def test_moment_series_matches_dense_solve_at_small_real_s_two_ports_with_rd():
    res, caps, ports = two_port_ladder()
    rd = {"A": 300.0, "B": 1200.0}
    nodes, H, _ = dense_transfer(res, caps, ports, rd)
    mna = build_mna(res, caps, ports, rd=rd)
    mom = moments(mna, order=10)
    tau = sum(caps.values()) * (sum(r for *_, r in res) + sum(rd.values()))
    for s in (0.02 / tau, -0.02 / tau, 0.05 / tau):
        series = sum(mom.m[k] * s ** k for k in range(11))
        ref = H(s).real
        rows = [mom.nodes.index(n) for n in nodes]
        assert np.allclose(series[rows], ref, rtol=0, atol=1e-12)
    # DC gains of every node sum to one over the ports (no path to ground)
    assert np.allclose(mom.m[0].sum(axis=1), 1.0)
    # a first moment is never positive for an RC network
    assert np.all(mom.m[1] <= 0)


def test_admittance_moments_are_c_weighted_node_moments_and_match_dense():
    net = random_tree(4)
    res, caps = net_lists(net)
    nodes, H, (Gf, Cf, src, unk, idx) = dense_transfer(res, caps, [net.driver])
    y = admittance_moments(net_mna(net), 3)

    def Y(s):  # source current = sum of cap currents
        return s * np.sum(Cf[[idx[n] for n in nodes]] * H(s)[:, 0])

    tp = sum(caps[k] * r for k, r in _rkk(net).items())
    K, radius = 64, 0.5 / tp
    z = radius * np.exp(2j * np.pi * np.arange(K) / K)
    Yz = np.array([Y(s) for s in z])
    for k in (1, 2, 3):
        ref = np.mean(Yz * z ** (-k)).real
        assert y[k - 1] == pytest.approx(ref, rel=1e-9, abs=1e-12 * abs(ref))   # F s^(k-1)
    assert y[0] == pytest.approx(net.total_cap(), rel=1e-12, abs=1e-27)
    assert y[1] < 0 < y[2]


@pytest.mark.parametrize("seed", [5, 6, 7, 8])
def test_elmore_equals_path_resistance_formula(seed):
    net = random_tree(seed, n=40)
    ref = path_resistance_elmore(net)
    got = elmore_delays(net)
    assert set(got) == set(ref)
    for n in ref:
        assert got[n] == pytest.approx(ref[n], rel=1e-10, abs=1e-24)
    assert got[net.driver] == 0.0


def test_exact_model_matches_dense_solve_with_zero_c_and_dangling_nodes():
    net = random_tree(9)
    net.res.append(Resistor("Rdangle", "tree9:3", "tree9:stub", 80.0))   # no C at its end
    res, caps = net_lists(net)
    nodes, H, _ = dense_transfer(res, caps, [net.driver])
    mna = net_mna(net)
    assert np.count_nonzero(mna.C == 0) >= 2
    ex = exact_poles_residues(mna)
    assert np.all(ex.poles < 0)
    rows = [ex.nodes.index(n) for n in nodes]
    for s in (1e9, 3e10 + 2e10j, 1e12j, 5e12):
        assert np.allclose(ex.H(s)[rows], H(s), rtol=1e-9, atol=1e-12)
    # the stub follows its parent at every frequency: same response, all of it direct + poles
    assert np.allclose(ex.H(1e11)[ex.nodes.index("tree9:stub")],
                       ex.H(1e11)[ex.nodes.index("tree9:3")])


def test_floating_node_is_named():
    res = [("d", "a", 10.0), ("b", "c", 10.0)]
    with pytest.raises(ObrinError, match=r"net n7: .*\bb\b"):
        build_mna(res, {"a": fF, "b": fF}, ["d"], name="n7")


def test_zero_ohm_resistor_merges_nodes():
    res = [("d", "a", 100.0), ("a", "b", 0.0), ("b", "c", 50.0)]
    caps = {"a": fF, "b": 2 * fF, "c": fF}
    mom = moments(build_mna(res, caps, ["d"]), 1)
    assert mom.of("a")[1] == mom.of("b")[1] == pytest.approx(-100.0 * 4 * fF, rel=1e-9, abs=1e-22)
    assert mom.of("c")[1] == pytest.approx(-(100.0 * 4 * fF + 50.0 * fF), rel=1e-9, abs=1e-22)


# ---------------------------------------------------------------- pi model

@pytest.mark.parametrize("n_seg", [10, 100, 1000])
def test_pi_of_uniform_line_converges_to_closed_form(n_seg):
    # a ladder of N pi segments is off the continuous line by about 2.5 / N^2
    # (c_near 2.49 % at N = 10): second order, held at 3 / N^2
    tol = 3.0 / n_seg ** 2
    r_tot, c_tot = 1500.0, 120 * fF
    y = admittance_moments(net_mna(ladder(n_seg, r_tot, c_tot)), 3)
    pi = pi_model(*y, net="line")
    assert pi.c_near == pytest.approx(c_tot / 6, rel=tol, abs=1e-20)
    assert pi.r_pi == pytest.approx(12 * r_tot / 25, rel=tol, abs=1e-6)
    assert pi.c_far == pytest.approx(5 * c_tot / 6, rel=tol, abs=1e-20)
    assert np.allclose(pi_moments(pi.c1, pi.r, pi.c2), y, rtol=1e-12)


def test_pi_of_1000_segment_line_is_tight():
    r_tot, c_tot = 1500.0, 120 * fF
    pi = pi_model(*admittance_moments(net_mna(ladder(1000, r_tot, c_tot)), 3), net="line")
    # pi segments converge as 1/N^2: far inside the 0.5 % asked for
    for got, want in ((pi.c1, c_tot / 6), (pi.r, 12 * r_tot / 25), (pi.c2, 5 * c_tot / 6)):
        assert abs(got / want - 1) < 1e-5


def test_pi_of_single_rc_is_exact_and_of_capacitive_net_is_lumped():
    pi = pi_model(*pi_moments(3 * fF, 250.0, 7 * fF), net="x")
    assert pi.c1 == pytest.approx(3 * fF, rel=1e-12, abs=1e-27)
    assert pi.r == pytest.approx(250.0, rel=1e-12, abs=1e-10)
    assert pi.c2 == pytest.approx(7 * fF, rel=1e-12, abs=1e-27)
    net = RCNet(name="lumpy", driver="d:X", loads={"u1:A": 2 * fF},
                res=[Resistor("R0", "d:X", "u1:A", 0.0)], caps={"d:X": 5 * fF})
    red = reduce_net(net)
    assert red.pi == PiModel(c1=pytest.approx(7 * fF, rel=1e-9, abs=1e-24), r=0.0, c2=0.0)
    assert red.pi.lumped
    check_pi("lumpy", red.pi, red.y)


def test_pi_with_impossible_moments_names_the_net():
    with pytest.raises(ObrinError, match="net bad7"):
        pi_model(10 * fF, +1e-27, 1e-39, net="bad7")
    with pytest.raises(ObrinError, match="net bad8"):
        pi_model(10 * fF, -1e-27, -1e-39, net="bad8")


def test_check_pi_catches_exchanged_caps_and_the_tolerance_edge():
    net = random_tree(11)
    red = reduce_net(net)
    y, pi = red.y, red.pi
    assert 0 < pi.c1 < pi.c2
    check_pi(net.name, pi, y)
    swapped = PiModel(c1=pi.c2, r=pi.r, c2=pi.c1)
    with pytest.raises(ObrinError, match=rf"net {net.name}: .*y2"):
        check_pi(net.name, swapped, y)
    rel = 1e-3
    # r scaled by (1+e): y2 moves by e, y3 by about 2e, so the edge is at e = rel/2
    check_pi(net.name, PiModel(pi.c1, pi.r * (1 + 0.49 * rel), pi.c2), y, rel=rel)
    with pytest.raises(ObrinError, match=r"y3 .*off by 0\.10[0-9]%, tolerance 0\.100%"):
        check_pi(net.name, PiModel(pi.c1, pi.r * (1 + 0.51 * rel), pi.c2), y, rel=rel)
    # the net's y2 moved by just under / just over the tolerance
    y1, y2, y3 = y
    check_pi(net.name, pi, (y1, y2 * (1 + 0.99 * rel), y3), rel=rel)
    with pytest.raises(ObrinError, match=rf"net {net.name}: .*y2"):
        check_pi(net.name, pi, (y1, y2 * (1 + 1.01 * rel), y3), rel=rel)


# ---------------------------------------------------------------- two-pole fits

def exact_step_of(net, pin):
    return exact_poles_residues(net_mna(net)).model(pin)


@pytest.mark.parametrize("seed", [12, 13])
def test_two_pole_step_close_to_exact_on_a_tree(seed):
    net = random_tree(seed, n=30)
    red = reduce_net(net)
    ex = exact_poles_residues(net_mna(net))
    # 2pole fits sit at loads behind most of the tree's C; pade12 at shielded loads
    # near the driver, where any two-pole model is coarser
    limits = {"2pole": (0.03, 0.025), "pade12": (0.10, 0.15)}
    for pin, h2 in red.two_pole.items():
        assert h2.stable and h2.fit in limits
        h = ex.model(pin)
        assert h2.dc == pytest.approx(1.0, rel=1e-9, abs=1e-12)
        t = np.linspace(0, 8 * h.tau_max, 800)
        max_err, rel_t50 = limits[h2.fit]
        assert np.max(np.abs(h2.step(t) - h.step(t))) < max_err, (pin, h2.fit)
        t50_exact = crossing_time([(h, Ramp(0.0, 0.0))], 0.5)
        t50_fit = crossing_time([(h2, Ramp(0.0, 0.0))], 0.5)
        assert t50_fit == pytest.approx(t50_exact, rel=rel_t50, abs=1e-15), (pin, h2.fit)
        # Elmore bounds the 50 % delay of an RC tree
        assert t50_exact <= red.elmore[pin]
    assert red.fits()["2pole"] >= 5
    # each fit matches the moments it was built from
    for pin, h2 in red.two_pole.items():
        k = 3 if h2.fit == "2pole" else 4
        assert np.allclose(h2.moments(k - 1), red.moments[pin][:k], rtol=1e-8)


def l1_error(h, ref) -> float:
    """Area between step responses, in units of gain x slowest time constant."""
    t = np.linspace(0, 8 * ref.tau_max, 4000)
    return float(np.trapezoid(np.abs(h.step(t) - ref.step(t)), t) / (ref.dc * ref.tau_max))


def test_pade12_fallback_for_the_near_port_node_of_a_two_port_ladder():
    res, caps, ports = two_port_ladder()
    mna = build_mna(res, caps, ports)
    mom = moments(mna, 3)
    m0, m1, m2, m3 = mom.of("a1", "A")
    # the all-pole fit puts a pole in the right half plane here
    b1, b2 = -m1 / m0, (m1 * m1 - m0 * m2) / m0 ** 2
    assert np.max(np.roots([b2, b1, 1.0]).real) > 0
    h = fit_two_pole((m0, m1, m2, m3))
    assert h.fit == "pade12"
    assert h.stable and np.all(np.isreal(h.poles))
    assert np.allclose(h.moments(3), (m0, m1, m2, m3), rtol=1e-9)
    ex = exact_poles_residues(mna)
    # a1 jumps to 70 % within 0.1 ps and then creeps: no two-pole model gets its 50 %
    # point, but the fallback keeps the waveform's area error small and well below Elmore's
    assert l1_error(h, ex.model("a1", "A")) < 0.03
    fits = {(n, p): fit_two_pole(mom.of(n, p)) for n in mom.nodes for p in ports}
    counts = count_fits(fits)
    assert counts["pade12"] >= 3 and counts["2pole"] >= 3 and counts["direct"] == 4
    assert all(f.stable or f.fit == "direct" for f in fits.values())
    for (n, p), f in fits.items():
        if f.fit == "pade12":
            m = mom.of(n, p)
            assert l1_error(f, ex.model(n, p)) < 0.5 * l1_error(elmore_pole(m[0], m[1]), ex.model(n, p))
    # without m3 the same node can only fall back to Elmore
    assert fit_two_pole((m0, m1, m2)).fit == "elmore"


def test_single_rc_falls_through_to_the_exact_elmore_pole():
    tau = 250.0 * 4 * fF
    h = fit_two_pole((1.0, -tau, tau ** 2, -tau ** 3))   # one exponential: b2 = 0, det = 0
    assert h.fit == "elmore"
    assert h.poles == pytest.approx([-1 / tau])
    t = np.linspace(0, 5 * tau, 50)
    assert np.allclose(h.step(t), 1 - np.exp(-t / tau), atol=1e-14)


# ---------------------------------------------------------------- superposition

def test_superposed_ramps_of_two_ports_equal_exact_response():
    res, caps, ports = two_port_ladder()
    ps = 1e-12
    vdd = 1.2
    ramps = [Ramp(10 * ps, 30 * ps, vdd), Ramp(25 * ps, 50 * ps, -vdd)]   # A rises, B falls
    v_init = [0.0, vdd]
    t = np.arange(81) * 5 * ps          # on the kinks at 10, 25, 40, 75 ps
    nodes, ref = pwl_reference(res, caps, ports, ramps, v_init, t)
    mna = build_mna(res, caps, ports)
    ex = exact_poles_residues(mna)
    m0 = moments(mna, 0)
    for node in ("a1", "a4", "a8"):
        v0 = float(m0.m[0, m0.nodes.index(node)] @ np.array(v_init))
        terms = [(ex.model(node, p), rp) for p, rp in zip(ports, ramps)]
        got = superpose(terms, t, v0)
        want = ref[:, nodes.index(node)]
        assert np.max(np.abs(got - want)) < 1e-9 * vdd, node
    # crossing and slew land where the reference says
    node = "a4"
    v0 = float(m0.m[0, m0.nodes.index(node)] @ np.array(v_init))
    terms = [(ex.model(node, p), rp) for p, rp in zip(ports, ramps)]
    t50, slew = delay_slew(terms, v0)
    v1 = v0 + sum(rp.amp * ex.model(node, p).dc for p, rp in zip(ports, ramps))
    _, at = pwl_reference(res, caps, ports, ramps, v_init, np.array([t50]))
    assert at[0, nodes.index(node)] == pytest.approx(v0 + 0.5 * (v1 - v0), abs=1e-9)
    assert slew > 0


# crossing_time's root finder stops within 1e-18 s (brentq xtol)
XTOL_S = 1e-18


def test_falling_edge_and_step_delay_with_offset():
    tau = 10e-12
    h = fit_two_pole((1.0, -tau, tau ** 2, -tau ** 3))
    # a falling step from 1.2 V: 50 % at tau ln 2, 20-80 % slew tau ln 4
    t50, slew = delay_slew([(h, Ramp(5e-12, 0.0, -1.2))], v0=1.2)
    assert t50 == pytest.approx(5e-12 + tau * np.log(2), rel=1e-9, abs=XTOL_S)
    assert slew == pytest.approx(tau * np.log(4), rel=1e-9, abs=XTOL_S)
    # a slow ramp through a fast pole: delay tr/2 + tau
    tr = 400e-12
    t50, _ = delay_slew([(h, Ramp(0.0, tr, 1.0))])
    assert t50 == pytest.approx(tr / 2 + tau, rel=1e-6, abs=1e-17)


def test_reduce_net_holds_what_the_report_needs():
    net = random_tree(14)
    red = reduce_net(net)
    assert set(red.moments) == set(red.elmore) == set(red.two_pole) == set(net.loads)
    assert red.y[0] == pytest.approx(net.total_cap(), rel=1e-9, abs=1e-24)
    ed = elmore_delays(net)
    for pin in net.loads:
        assert red.elmore[pin] == pytest.approx(ed[pin], rel=1e-9, abs=1e-21)
        assert red.moments[pin][0] == pytest.approx(1.0)
    assert sum(red.fits().values()) == len(net.loads)
    check_pi(net.name, red.pi, red.y, rel=1e-9)


def test_ramp_response_is_the_running_mean_of_the_step_response_with_direct_terms():
    from scipy.integrate import quad
    net = random_tree(9)
    net.res.append(Resistor("Rdangle", "tree9:3", "tree9:stub", 80.0))
    ex = exact_poles_residues(net_mna(net))
    # tree9:11 has no C and hangs next to the driver: part of its response is instantaneous
    h = ex.model("tree9:11")
    assert h.direct > 0.1
    assert ex.model("tree9:5").direct == 0.0
    t0, tr = 3e-12, 20e-12
    for t in (1e-12, 5e-12, 12e-12, 23e-12, 40e-12, 150e-12):
        lo, hi = max(t - tr, t0), max(t, t0)
        f = lambda x: float(h.step(np.array([x]), t0)[0])
        # the step has poles down to ~1e-14 s: tell quad where its fast edge is
        edge = [t0 + k * 1e-14 for k in (1, 10, 100)] if lo == t0 else None
        want = quad(f, lo, hi, epsabs=1e-20, epsrel=1e-12, limit=500, points=edge)[0] / tr \
            if hi > lo else 0.0
        assert float(h.ramp(np.array([t]), t0, tr)[0]) == pytest.approx(want, rel=1e-9, abs=1e-14)


def test_complex_poles_are_refused_down_to_elmore():
    # moments of a pure delay e^{-sT}: both two-pole fits give complex poles
    T = 30e-12
    h = fit_two_pole((1.0, -T, T ** 2 / 2, -T ** 3 / 6))
    assert h.fit == "elmore" and h.poles == pytest.approx([-1 / T])


def test_first_and_last_crossing_of_a_glitch():
    tau = 10e-12
    h = fit_two_pole((1.0, -tau, tau ** 2, -tau ** 3))
    # up at 0, down at 100 ps, half up again at 200 ps: final 0.5, level 0.25 crossed three times
    terms = [(h, Ramp(0.0, 0.0, 1.0)), (h, Ramp(100e-12, 0.0, -1.0)), (h, Ramp(200e-12, 0.0, 0.5))]
    first = crossing_time(terms, 0.5, which="first")
    last = crossing_time(terms, 0.5, which="last")
    assert first == pytest.approx(tau * np.log(4 / 3), rel=1e-9, abs=XTOL_S)
    # after 200 ps (u = t - 200 ps): v = 0.5 - (0.5 - v_left) e^{-u/tau}
    v_left = np.exp(-100e-12 / tau) - np.exp(-200e-12 / tau)   # what remains of the first pulse at 200 ps
    assert last == pytest.approx(200e-12 + tau * np.log((0.5 - v_left) / 0.25), rel=1e-6, abs=1e-17)
