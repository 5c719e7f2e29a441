"""Step 2 of the spine: the Elmore delay bounds ngspice's 50 % delay on
single-driver RC trees (line4's split nets and synthetic trees), driven at the
driver pin by an ideal fast step; linear R and C only (deck template
obrin/spice/decks/elmore_step.sp). The gates have their just-past-limit cases."""
from __future__ import annotations

import math

import pytest

from obrin.geometry.case import builtin_case, load_case
from obrin.kit import load_kit
from obrin.kit.layers import read_tech_lef
from obrin.rcnet.build import build_line
from obrin.rcnet.network import RCNet, Resistor
from obrin.rcnet.rppd import measure_rppd
from obrin.reduction import elmore_delays
from obrin.spice.deck import spice_node
from obrin.spice.measure import crossing
from obrin.spice.run import run_deck, template

PIN_CAPS = {("sg13g2_buf_2", "A"): 2.6e-15, ("sg13g2_inv_1", "A"): 2.9e-15}   # test-only
FLOOR = 0.3          # far pins: ngspice t50 >= FLOOR x Elmore, or Elmore has a factor error
FAR = 0.5            # a far pin: Elmore at least FAR x the net's largest


# ------------------------------------------------------------------- gates

def pins_exceeding(t50: dict, bound: dict) -> list:
    """Load pins whose ngspice 50 % delay exceeds the bound."""
    return sorted(p for p in t50 if t50[p] > bound[p])


def gate_never_exceeds(t50: dict, bound: dict, what: str = "") -> None:
    bad = pins_exceeding(t50, bound)
    if bad:
        raise AssertionError(f"{what}: ngspice t50 exceeds the Elmore bound at "
                             + ", ".join(f"{p} ({t50[p] * 1e12:.5g} > {bound[p] * 1e12:.5g} ps)"
                                         for p in bad))


def far_pins(elmore: dict, pins) -> list:
    top = max(elmore[p] for p in pins)
    return [p for p in pins if elmore[p] >= FAR * top]


def gate_not_absurdly_below(t50: dict, elmore: dict, pins, floor: float = FLOOR, what: str = "") -> None:
    bad = [p for p in pins if not t50[p] >= floor * elmore[p]]
    if bad:
        raise AssertionError(f"{what}: ngspice t50 below {floor} x Elmore at "
                             + ", ".join(f"{p} ({t50[p] / elmore[p]:.3g} x)" for p in bad))


# ------------------------------------------------------------- the ngspice run

def rc_body(net: RCNet, r_scale: float = 1.0, c_scale: float = 1.0) -> str:
    """The net's resistors and grounded C (load pin C included) as SPICE lines."""
    out = [f"R{i} {spice_node(r.n1)} {spice_node(r.n2)} {r.ohms * r_scale:.12g}"
           for i, r in enumerate(net.res, 1)]
    for i, (n, c) in enumerate(net.node_caps(with_pins=True).items(), 1):
        if c > 0:
            out.append(f"C{i} {spice_node(n)} 0 {c * c_scale:.12g}")
    return "\n".join(out)


def spice_t50(kit, net: RCNet, run_dir, rise: float, t_stop: float, tmax: float,
              r_scale: float = 1.0, c_scale: float = 1.0) -> dict:
    """{load pin: ngspice 50 % time - the driver's 50 % time} for a 0 -> 1 V ramp
    of length `rise` at the driver pin."""
    name = f"elmore_{net.name}"
    table = f"{name}.txt"
    drv = spice_node(net.driver)
    pins = list(net.loads)
    deck = template("elmore_step.sp").substitute(
        title=f"Elmore check of net {net.name}", driver=drv, t_start=f"{rise:.6g}",
        t_end=f"{2 * rise:.6g}", t_stop=f"{t_stop:.6g}", tstep=f"{tmax:.6g}", tmax=f"{tmax:.6g}",
        body=rc_body(net, r_scale, c_scale), table=table,
        vectors=" ".join(f"v({spice_node(n)})" for n in [net.driver, *pins]))
    run = run_deck(kit, run_dir, name, deck, tables=[table])
    data = run.tables[table]
    t = data["time"]
    t_in = crossing(t, data[f"v({drv})"], 0.5, True, what=f"{name} {net.driver}")
    assert t_in == pytest.approx(1.5 * rise, rel=1e-6, abs=1e-17)
    out = {}
    for p in pins:
        v = data[f"v({spice_node(p)})"]
        assert v[-1] == pytest.approx(1.0, abs=1e-3), f"{name}: {p} did not settle by {t_stop:g} s"
        out[p] = crossing(t, v, 0.5, True, what=f"{name} {p}") - t_in
    return out


def step_t50(kit, net, run_dir, **kw) -> tuple:
    """(t50, elmore) at every load pin, driven by a step 1000x faster than the fastest pin."""
    elm = elmore_delays(net)
    e = [elm[p] for p in net.loads]
    t_stop = 12 * max(e)
    t50 = spice_t50(kit, net, run_dir, rise=1e-3 * min(e), t_stop=t_stop, tmax=t_stop / 6000, **kw)
    return t50, {p: elm[p] for p in net.loads}


# ------------------------------------------------------------------- networks

@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def line(kit, tmp_path_factory):
    case = load_case(builtin_case("line4"))
    rp = measure_rppd(kit, case.corner, case.rppd_w_um, case.rppd_l_um, tmp_path_factory.mktemp("rppd"))
    return build_line(case, read_tech_lef(kit.tech_lef), rp, PIN_CAPS)


def chain(name: str, n: int, r: float, c: float, c_load: float) -> RCNet:
    """n equal R-C sections from driver `drv:X` to load pin `ld:A`."""
    net = RCNet(name=name, driver="drv:X")
    prev = "drv:X"
    for k in range(1, n + 1):
        node = "ld:A" if k == n else f"{name}:{k}"
        net.res.append(Resistor(f"R{k}", prev, node, r))
        if k < n:
            net.add_cap(node, c)
        prev = node
    net.add_cap("ld:A", c)
    net.loads["ld:A"] = c_load
    return net


def branched() -> RCNet:
    """A trunk splitting into a long resistive branch, a heavy lumped branch, a
    short stub and a distributed line; loads at different depths, one node with no C."""
    net = RCNet(name="tree", driver="d:X")
    R = lambda n1, n2, ohms: net.res.append(Resistor(f"R{len(net.res) + 1}", n1, n2, ohms))
    R("d:X", "tree:1", 200.0)
    net.add_cap("tree:1", 5e-15)
    R("tree:1", "tree:2", 1000.0)             # long branch
    net.add_cap("tree:2", 2e-15)
    R("tree:2", "a:A", 1000.0)
    net.loads["a:A"] = 10e-15
    R("tree:1", "tree:3", 30.0)               # heavy lumped branch, node without C
    R("tree:3", "b:A", 20.0)
    net.loads["b:A"] = 40e-15
    R("tree:1", "c:A", 5.0)                   # short stub off the trunk
    net.loads["c:A"] = 1e-15
    prev = "tree:1"                           # distributed line of 12 sections
    for k in range(12):
        node = f"tree:{10 + k}"
        R(prev, node, 150.0)
        net.add_cap(node, 0.5e-15)
        prev = node
    R(prev, "e:A", 10.0)
    net.loads["e:A"] = 3e-15
    return net


def hand_elmore(net: RCNet) -> dict:
    """Sum over the driver-to-node path of R x the C downstream of it (a tree)."""
    caps = net.node_caps(with_pins=True)
    adj = {}
    for r in net.res:
        adj.setdefault(r.n1, []).append((r.n2, r.ohms))
        adj.setdefault(r.n2, []).append((r.n1, r.ohms))
    parent, order, todo = {net.driver: (None, 0.0)}, [], [net.driver]
    while todo:
        n = todo.pop()
        order.append(n)
        for m, ohms in adj.get(n, []):
            if m not in parent:
                parent[m] = (n, ohms)
                todo.append(m)
    down = dict(caps)
    for n in reversed(order[1:]):
        down[parent[n][0]] += down[n]
    out = {net.driver: 0.0}
    for n in order[1:]:
        up, ohms = parent[n]
        out[n] = out[up] + ohms * down[n]
    return out


# ---------------------------------------------------------------- the checks

def check_bound(t50, elm, what):
    gate_never_exceeds(t50, elm, what)
    gate_not_absurdly_below(t50, elm, far_pins(elm, t50), what=what)
    for p in t50:
        assert t50[p] > 0, (what, p)


@pytest.mark.parametrize("name", ["d0", "t1", "t4"])
def test_line4_nets_elmore_bounds_spice(kit, line, tmp_path, name):
    net = line.nets[name]
    t50, elm = step_t50(kit, net, tmp_path)
    assert set(t50) == set(net.loads) and len(t50) == {"d0": 1, "t1": 5, "t4": 1}[name]
    check_bound(t50, elm, f"net {name}")
    if name == "t1":
        # the ladder's far interpolated node is the slowest and its delay is no rounding error
        assert max(t50, key=t50.get) == "tb_t1_3:A"
        assert t50["tb_t1_3:A"] > 5e-12


def test_elmore_matches_hand_sum_on_trees(line):
    for net in (branched(), line.nets["t1"], line.nets["t2"], chain("c", 5, 100.0, 1e-15, 2e-15)):
        hand, elm = hand_elmore(net), elmore_delays(net)
        assert set(hand) == set(elm)
        for n in hand:
            assert elm[n] == pytest.approx(hand[n], rel=1e-9, abs=1e-21), (net.name, n)


def test_branched_tree(kit, tmp_path):
    net = branched()
    t50, elm = step_t50(kit, net, tmp_path)
    check_bound(t50, elm, "tree")
    assert sorted(far_pins(elm, t50)) == ["a:A", "e:A"]


def test_single_rc_is_ln2_of_elmore(kit, tmp_path):
    net = chain("rc", 1, 1e3, 0.0, 10e-15)           # R = 1 kOhm, C = 10 fF: RC = 10 ps
    t50, elm = step_t50(kit, net, tmp_path)
    assert elm["ld:A"] == pytest.approx(10e-12, rel=1e-12, abs=1e-23)
    assert t50["ld:A"] / elm["ld:A"] == pytest.approx(math.log(2), rel=2e-3, abs=1e-6)


def test_uniform_line_far_end(kit, tmp_path):
    """50 equal sections: far end t50 tends to 0.377 RC, Elmore to RC/2 (ratio about 0.75)."""
    n, r, c = 50, 20.0, 0.2e-15
    net = chain("ln", n, r, c, 0.0)
    t50, elm = step_t50(kit, net, tmp_path)
    RC = n * r * n * c
    assert elm["ld:A"] == pytest.approx(RC * (n + 1) / (2 * n), rel=1e-9, abs=1e-21)
    assert t50["ld:A"] == pytest.approx(0.377 * RC, rel=0.04, abs=1e-15)   # 50 lumps run 2.5 % slow
    check_bound(t50, elm, "uniform line")


# --------------------------------------------------- gates, just past limit

def test_gate_on_synthesised_numbers():
    elm = {"a": 10e-12, "b": 20e-12}
    close = {"a": 10e-12 * (1 - 5e-4), "b": 12e-12}
    gate_never_exceeds(close, elm)
    tight = {p: v * (1 - 1e-3) for p, v in elm.items()}
    assert pins_exceeding(close, tight) == ["a"]
    with pytest.raises(AssertionError, match=r"exceeds the Elmore bound at a "):
        gate_never_exceeds(close, tight)
    gate_not_absurdly_below({"a": 0.31 * 10e-12, "b": 1e-12}, elm, ["a"])
    with pytest.raises(AssertionError, match=r"below 0.3 x Elmore at a \(0.29 x\)"):
        gate_not_absurdly_below({"a": 0.29 * 10e-12, "b": 1e-12}, elm, ["a"])


def test_gate_just_past_limit_on_ngspice(kit, tmp_path):
    """A single RC driven by a ramp of 16 RC: the 50 % delay from the input's
    50 % is RC (1 - e^-9) = Elmore x (1 - 1.2e-4), so the Elmore bound holds
    and the bound Elmore x (1 - 1e-3) fails."""
    net = chain("slow", 1, 1e3, 0.0, 1e-12)          # RC = 1 ns
    RC = 1e-9
    elm = {"ld:A": elmore_delays(net)["ld:A"]}
    t50 = spice_t50(kit, net, tmp_path, rise=16 * RC, t_stop=40 * RC, tmax=RC / 500)
    assert t50["ld:A"] == pytest.approx(RC * (1 - math.exp(-9)), rel=3e-5, abs=1e-15)
    gate_never_exceeds(t50, elm, "slow ramp")
    tight = {p: v * (1 - 1e-3) for p, v in elm.items()}
    with pytest.raises(AssertionError, match="exceeds the Elmore bound at ld:A"):
        gate_never_exceeds(t50, tight, "slow ramp, tight bound")


def test_gates_catch_planted_factor_errors(kit, line, tmp_path):
    """ngspice fed R x 2 (e.g. a wrong unit on the way) exceeds the Elmore of the
    extraction; C x 0.1 falls absurdly below it at the far pins."""
    net = line.nets["t1"]
    t50, elm = step_t50(kit, net, tmp_path / "r2", r_scale=2.0)
    with pytest.raises(AssertionError, match="exceeds the Elmore bound at .*tb_t1_3:A"):
        gate_never_exceeds(t50, elm, "R x 2")
    t50, elm = step_t50(kit, net, tmp_path / "c01", c_scale=0.1)
    gate_never_exceeds(t50, elm, "C x 0.1")
    with pytest.raises(AssertionError, match="below 0.3 x Elmore at .*tb_t1_3:A"):
        gate_not_absurdly_below(t50, elm, far_pins(elm, t50), what="C x 0.1")
