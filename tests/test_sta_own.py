"""OpenSTA's own delay calculation from OBRIN's SPEF (no SDF), gated at every
tap and interpolated node against ngspice; the SPEF views it is given (split
*D_NET, reduced *R_NET from OBRIN's pi and Elmore delays) and what OpenSTA
does with each; the SDF round trip gated on its own."""
import dataclasses
import json
import re

import pytest

from obrin.checks.gates import GateError
from obrin.checks.line_gates import line_gates, sta_gate, sta_gates
from obrin.parasitics.spef import write_spef
from obrin.parasitics.spef_reduced import with_pin_caps, with_port_loads
from obrin.reduction import reduce_net
from obrin.reduction.elmore import elmore_delays
from obrin.spec import limits, sdf_ocv
from obrin.sta.opensta import StaRun
from obrin.sta.views import (CALCULATORS, GATED, REDUCED_PIN_C, UNMET_ROW, VIEWS, rise_max_pin_caps,
                             time_views, view_table, write_views)
from obrin.unmet import load_unmet

EDGES = ("rise", "fall")
WHICH = ("max", "min")


# ---------------------------------------------------------------- no ngspice: line4 from the sample Liberty

@pytest.fixture(scope="module")
def line(sample_line4):
    return sample_line4


@pytest.fixture(scope="module")
def pin_caps(line, liberty_path):
    """The load pins' C the reduced view holds: OpenSTA's rising max C."""
    from obrin.liberty.reader import read_liberty_tables
    return rise_max_pin_caps(line, read_liberty_tables(liberty_path))


@pytest.fixture(scope="module")
def spefs(line, liberty_path, tmp_path_factory):
    from obrin.liberty.reader import read_liberty_tables
    d = tmp_path_factory.mktemp("views")
    return write_views(line, d, write_spef(line, d / "line4.spef"), read_liberty_tables(liberty_path))


def r_nets(text: str) -> dict:
    """net -> {"driver", "cell", "pi": (near, r, far), "rc": {pin: value}} from *R_NET blocks."""
    out = {}
    for block in re.findall(r"^\*R_NET (.*?)^\*END$", text, flags=re.S | re.M):
        lines = block.strip().splitlines()
        net = lines[0].split()[0]
        row = {"rc": {}}
        for ln in lines[1:]:
            tok = ln.split()
            if tok[0] == "*DRIVER":
                row["driver"] = tok[1]
            elif tok[0] == "*CELL":
                row["cell"] = tok[1]
            elif tok[0] == "*C2_R1_C1":
                row["pi"] = tuple(float(t) for t in tok[1:])
            elif tok[0] == "*RC":
                row["rc"][tok[1]] = float(tok[2])
        out[net] = row
    return out


def test_reduced_spef_holds_obrin_pi_and_elmore(line, spefs, pin_caps):
    """*C2_R1_C1 is OBRIN's pi (SPEF's C2 the driver side), *RC OBRIN's Elmore
    delay to every load and output port, each load pin at the C OpenSTA gives
    it where it reads *R_NET (rising max: the top of its capacitance range,
    above its *L); port-driven nets stay detailed."""
    text = spefs["reduced"].read_text()
    assert "// reduced view:" in text and "*T_UNIT 1 PS" in text and "*C_UNIT 1 FF" in text
    assert f"load pin C in the pi and *RC: {REDUCED_PIN_C}" in text
    loads = {p: c for net in line.nets.values() for p, c in net.loads.items()}
    assert set(pin_caps) == set(loads) and all(pin_caps[p] > loads[p] for p in loads)
    got = r_nets(text)
    cell_driven = {n for n, net in line.nets.items() if net.driver not in line.ports}
    assert set(got) == cell_driven
    assert re.findall(r"^\*D_NET (\S+)", text, re.M) == ["in"]
    for name, row in got.items():
        net = with_port_loads(with_pin_caps(line.nets[name], pin_caps), line.port_loads)
        pi = reduce_net(net).pi
        assert row["driver"] == net.driver and row["cell"] == net.pin_cells[net.driver]
        near, r, far = row["pi"]
        assert near * 1e-15 == pytest.approx(pi.c1, rel=1e-5, abs=1e-21)
        assert r == pytest.approx(pi.r, rel=1e-5, abs=1e-3)
        assert far * 1e-15 == pytest.approx(pi.c2, rel=1e-5, abs=1e-21)
        assert pi.c1 + pi.c2 == pytest.approx(net.total_cap(), rel=1e-9, abs=1e-21)
        elmore = elmore_delays(net)
        ports = [p for p in net.nodes() if line.ports.get(p) == "output"]
        assert set(row["rc"]) == set(net.loads) | set(ports)
        for pin, v in row["rc"].items():
            assert v * 1e-12 == pytest.approx(elmore[pin], rel=1e-5, abs=1e-18)
    # the port's external load is in its net's pi
    o = got["o_t1"]["pi"]
    assert (o[0] + o[2]) * 1e-15 == pytest.approx(line.nets["o_t1"].total_cap() + line.port_loads["o_t1"],
                                                  rel=1e-5, abs=1e-21)


def test_what_opensta_does_with_each_view(line, spec, spefs, liberty_path, tmp_path):
    """Measured on OpenSTA 3.1.0, no message printed by it in any case: the
    detailed view runs clean with every calculator; *R_NET serves rising max
    arrivals only under dmp_ceff_elmore and ccs_ceff, its *RC is dropped by
    dmp_ceff_two_pole, and arnoldi and prima read no reduced net at all."""
    t = time_views(line, spec, liberty_path, spefs, tmp_path)
    assert set(t) == {(v, c) for v in VIEWS for c in CALCULATORS}
    for c in CALCULATORS:
        assert t[("detailed", c)].clean, (c, t[("detailed", c)].refused)
    for c in ("dmp_ceff_elmore", "ccs_ceff"):
        vt = t[("reduced", c)]
        assert vt.run is not None and set(vt.refused) == {"rise min", "fall max", "fall min"}
        assert all("no wire delay" in why for why in vt.refused.values())
    two = t[("reduced", "dmp_ceff_two_pole")]
    assert two.run is not None and set(two.refused) == {f"{e} {w}" for e in EDGES for w in WHICH}
    for c in ("arnoldi", "prima"):
        vt = t[("reduced", c)]
        assert vt.run is None and len(vt.refused) == 4
        assert all(re.match(r"18 unannotated and 0 partially", w) for w in vt.refused.values())


def without_pin_caps(text: str, line) -> str:
    """Each pi's C scaled to the net's wire C alone (the pin caps left out, as
    in a *D_NET, where OpenSTA adds them itself)."""
    out, net = [], None
    for ln in text.splitlines():
        if ln.startswith("*R_NET"):
            net = line.nets[ln.split()[1]]
        m = re.match(r"\*C2_R1_C1 (\S+) (\S+) (\S+)$", ln)
        if m:
            k = net.wire_cap() / (net.total_cap() + line.port_loads.get(net.name, 0.0))
            ln = f"*C2_R1_C1 {float(m.group(1)) * k:.6g} {m.group(2)} {float(m.group(3)) * k:.6g}"
        out.append(ln)
    return "\n".join(out) + "\n"


def scale_rc(text: str, k: float) -> str:
    return re.sub(r"^(\*RC \S+) (\S+)$", lambda m: f"{m.group(1)} {float(m.group(2)) * k:.6g}", text,
                  flags=re.M)


@pytest.mark.parametrize("fault", [None, "pin_caps_left_out", "rc_x2"])
def test_reduced_view_is_what_opensta_makes_of_the_detailed_net(line, spec, spefs, liberty_path, tmp_path,
                                                                fault):
    """Rising, max: OpenSTA's dmp_ceff_elmore on OBRIN's *R_NET gives each tap
    driver within 1 % and each interpolated node's wire delay within 0.5 ps of
    what it makes of the detailed net itself; the pin caps left out of the pi
    or *RC doubled (planted) is caught. (C2 and C1 exchanged moves a stage by
    about 1 ps only: the content test above holds their order.)"""
    reduced = spefs["reduced"]
    if fault:
        reduced = tmp_path / "planted.spef"
        text = spefs["reduced"].read_text()
        reduced.write_text(without_pin_caps(text, line) if fault == "pin_caps_left_out"
                           else scale_rc(text, 2.0))
    t = time_views(line, spec, liberty_path, {"detailed": spefs["detailed"], "reduced": reduced},
                   tmp_path / "sta", calculators=["dmp_ceff_elmore"])
    det, red = t[("detailed", "dmp_ceff_elmore")].run, t[("reduced", "dmp_ceff_elmore")].run
    bad = []
    for k in range(1, line.case.stages + 1):
        d, r = det.arrival(f"s{k}:X", "rise"), red.arrival(f"s{k}:X", "rise")
        if abs(r - d) > 0.01 * d:
            bad.append(f"s{k}:X")
    for net in line.nets.values():
        for load in net.loads:
            if load.startswith("tb_") and net.driver in det.arrivals:
                wd = det.arrival(load, "rise") - det.arrival(net.driver, "rise")
                wr = red.arrival(load, "rise") - red.arrival(net.driver, "rise")
                if abs(wr - wd) > 0.5e-12:
                    bad.append(load)
    if fault is None:
        assert bad == []
    elif fault == "pin_caps_left_out":
        assert any(b.endswith(":X") for b in bad), bad
    else:
        assert any(b.startswith("tb_t1_") for b in bad), bad


# ---------------------------------------------------------------- gates, planted on a copy of line4's run

def fake_sta(run, values: dict, calculator="arnoldi", view="detailed") -> StaRun:
    """A StaRun whose arrivals at each node's measure pin are values[edge][node] (max and min)."""
    arr = {run.line.measure_pin(n): {e: {w: values[e][n] for w in WHICH} for e in EDGES}
           for n in run.case.node_names}
    base = run.sta_own
    return dataclasses.replace(base, arrivals=arr, delay_calculator=calculator, view=view)


@pytest.mark.parametrize("node_kind", ["tap", "interpolated"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("which", WHICH)
@pytest.mark.parametrize("sign", [+1, -1])
def test_sta_own_gate_just_past_limit(line_run, node_kind, edge, which, sign):
    """Every node at 0.99 of sta_rel off passes; one node, edge and max/min
    at 1.01 fails that gate alone, naming it (min read for max is caught)."""
    rel = limits()["sta_rel"]
    spice = line_run.spice.arrival
    node = line_run.case.taps[1] if node_kind == "tap" else f"{line_run.case.taps[1]}_2"
    ok = {e: {n: t * (1 - sign * 0.99 * rel) for n, t in spice[e].items()} for e in EDGES}
    run = dataclasses.replace(line_run, sta_own=fake_sta(line_run, ok))
    g = sta_gates(run, limits())
    g["sta_own_max"].check()
    g["sta_own_min"].check()
    bad_run = dataclasses.replace(line_run, sta_own=fake_sta(line_run, ok))
    bad_run.sta_own.arrivals[line_run.line.measure_pin(node)][edge][which] = spice[edge][node] * (1 + sign * 1.01 * rel)
    g = sta_gates(bad_run, limits())
    other = "min" if which == "max" else "max"
    g[f"sta_own_{other}"].check()
    with pytest.raises(GateError, match=rf"gate {which} \(arnoldi, detailed SPEF\) OpenSTA node arrival "
                                        rf"failed on 1 of [\s\S]*{node} {edge}"):
        g[f"sta_own_{which}"].check()


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("which", WHICH)
@pytest.mark.parametrize("sign", [+1, -1])
def test_sdf_round_trip_gate_just_past_limit(line_run, edge, which, sign):
    """The SDF round trip against OBRIN's answer: 0.99 of sta_sdf_abs_ps off
    passes, 1.01 at one interpolated node, edge and max/min fails that gate."""
    tol = limits()["sta_sdf_abs_ps"] * 1e-12
    ans = line_run.predictions[line_run.answer].arrival
    # the SDF's min fields are early x the answer's delays, its max late x
    f = {"min": sdf_ocv()["early"], "max": sdf_ocv()["late"]}
    node = f"{line_run.case.taps[0]}_1"
    ok = {e: {n: t + sign * 0.99 * tol for n, t in ans[e].items()} for e in EDGES}
    run = dataclasses.replace(line_run, sta=fake_sta(line_run, ok))
    for pin, per_edge in run.sta.arrivals.items():
        n = next(n for n in line_run.case.node_names if line_run.line.measure_pin(n) == pin)
        for e in EDGES:
            for w in WHICH:
                per_edge[e][w] = f[w] * ans[e][n] + sign * 0.99 * tol
    g = sta_gates(run, limits())
    g["sta_sdf_max"].check()
    g["sta_sdf_min"].check()
    run.sta.arrivals[line_run.line.measure_pin(node)][edge][which] = (f[which] * ans[edge][node]
                                                                      + sign * 1.01 * tol)
    g = sta_gates(run, limits())
    g[f"sta_sdf_{'min' if which == 'max' else 'max'}"].check()
    with pytest.raises(GateError, match=rf"{node} {edge}"):
        g[f"sta_sdf_{which}"].check()


@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("sign", [+1, -1])
def test_sta_gate_just_past_limit_at_an_interpolated_node(edge, sign):
    rel = limits()["sta_rel"]
    spice = {e: {"t1": 200e-12, "t1_2": 230e-12} for e in EDGES}
    ok = {e: dict(spice[e]) for e in EDGES}
    bad = {e: dict(spice[e]) for e in EDGES}
    ok[edge]["t1_2"] *= 1 + sign * 0.99 * rel
    bad[edge]["t1_2"] *= 1 + sign * 1.01 * rel
    sta_gate(ok, spice, ["t1", "t1_2"], rel).check()
    with pytest.raises(GateError, match=f"t1_2 {edge}"):
        sta_gate(bad, spice, ["t1", "t1_2"], rel).check()


# ---------------------------------------------------------------- the line runs

def test_sdf_round_trip_gates_pass(line_run):
    g = line_gates(line_run)
    g["sta_sdf_max"].check()
    g["sta_sdf_min"].check()


@pytest.mark.unmet("opensta_own_delay_calculation")
@pytest.mark.parametrize("which_run", ["line_run", "line16_run"])
def test_opensta_own_delay_calculation_within_gate(request, which_run):
    """OpenSTA's own delays from OBRIN's SPEF (the gated view and calculator)
    within sta_rel of ngspice at every tap and interpolated node, both edges,
    max and min. Fails on the gate's assertion only (AssertionError; which
    pair is gated is held by test_metrics_and_report_show_opensta_own_timing)."""
    run = request.getfixturevalue(which_run)
    g = line_gates(run)
    bad = [g[k] for k in ("sta_own_max", "sta_own_min") if not g[k].ok]
    assert not bad, "\n".join(f"gate {x.name}: " + "; ".join(x.describe(r) for r in x.failures[:4])
                              for x in bad)


def test_unmet_row_names_this_gate():
    row = load_unmet()[UNMET_ROW]
    assert row["test"] == "tests/test_sta_own.py::test_opensta_own_delay_calculation_within_gate"
    assert "OpenSTA's own delay calculation from OBRIN's SPEF" in row["figure"]


@pytest.mark.parametrize("which_run", ["line_run", "line16_run"])
def test_metrics_and_report_show_opensta_own_timing(request, which_run):
    """metrics.json: sta_own_ps at every node and edge (the gated run's
    arrivals), its calculator and view, the table of views x calculators, the
    SDF round trip separately; report.md: the failing gate with its numbers,
    the table, the unmet figure."""
    run = request.getfixturevalue(which_run)
    m = json.loads(run.files["metrics"].read_text())
    nodes = run.case.node_names
    assert m["sta_own"]["view"] == GATED[0] and m["sta_own"]["calculator"] == GATED[1]
    for e in EDGES:
        assert list(m[e]["sta_own_ps"]) == nodes and list(m[e]["sta_sdf_ps"]) == nodes
        for n in nodes:
            pin = run.line.measure_pin(n)
            assert m[e]["sta_own_ps"][n] == pytest.approx(run.sta_own.arrival(pin, e) * 1e12, abs=1e-3)
            assert m[e]["sta_sdf_ps"][n] == pytest.approx(run.sta.arrival(pin, e) * 1e12, abs=1e-3)
    assert set(m["sta_own_views"]) == {f"{v}/{c}" for v in VIEWS for c in CALCULATORS}
    table = view_table(run.sta_views, run.line, run.spice.arrival, run.case.taps, nodes)
    gated = table[f"{GATED[0]}/{GATED[1]}"]
    assert not gated["refused"]
    g = line_gates(run)
    worst_gate = max(abs(r.err / r.ref) for k in ("sta_own_max", "sta_own_min") for r in g[k].rows)
    worst_table = max(abs(gated[e][k][1]) for e in EDGES for k in ("tap", "node"))
    assert worst_table == pytest.approx(worst_gate, rel=1e-9, abs=1e-12)
    assert abs(m["sta_sdf"]["worst_diff_ps"]) <= limits()["sta_sdf_abs_ps"]
    for k in ("sta_own_max", "sta_own_min"):
        assert m["gates"][k]["ok"] is False and m["gates"][k]["unmet"] == UNMET_ROW
        assert "(arnoldi, detailed SPEF)" in m["gates"][k]["gate"]
    for k in ("sta_sdf_max", "sta_sdf_min"):
        assert m["gates"][k]["ok"] is True
    text = run.files["report"].read_text()
    assert re.search(rf"^\| sta_own_max \| FAIL \(\d+ of \d+ outside; unmet row `{UNMET_ROW}`\) \| \d+ \| "
                     rf".* vs .* \(error ", text, re.M)
    for v in VIEWS:
        for c in CALCULATORS:
            assert re.search(rf"^\| {v} \| {c} \| ", text, re.M), (v, c)
    assert "*R_NET" in text and "single-driver RC view cannot hold a tap" in text
    assert f"unmet.toml row `{UNMET_ROW}`" in text


# ---------------------------------------------------------------- the study: fitted view, rebuilt line

def test_fitted_view_meets_the_answer_where_a_passive_c_can(line_run, tmp_path):
    """Far-end C fitted tap by tap to OBRIN's answer (never to ngspice): a tap
    given a C > 0 lands within TOL_S of the answer, unless its arrival jumps
    across the answer as the C grows (then no C can: the jump is pinned to
    within C_JUMP of its C and is many TOL_S high, the tap keeps its early
    side); a tap left at C = 0 is already late without one. Planted: a writer
    that drops the C is caught."""
    from obrin.sta import fitted_view
    from obrin.spec import load_spec
    run = line_run
    taps = run.case.taps
    answer = {e: {t: run.predictions[run.answer].arrival[e][t] for t in taps} for e in EDGES}
    sta, far, jumps = fitted_view.time_fitted(run.line, load_spec(), run.lib_path, answer, tmp_path)
    assert sta.view == "fitted" and sta.delay_calculator == GATED[1]
    assert set(far["rise"]) == set(far["fall"]) == set(taps[:-1])
    for e in EDGES:
        for t, c in far[e].items():
            got = sta.arrival(run.line.measure_pin(t), e)
            if t in jumps[e]:
                j = jumps[e][t]
                assert c == j["c_early"] > 0 and j["c_late"] - j["c_early"] <= fitted_view.C_JUMP * j["c_late"]
                assert j["early_s"] < -fitted_view.TOL_S and j["late_s"] > 10 * fitted_view.TOL_S
                assert got - answer[e][t] == pytest.approx(j["early_s"], rel=0, abs=1e-15), (e, t)
            elif c > 0:
                assert got == pytest.approx(answer[e][t], rel=0, abs=fitted_view.TOL_S), (e, t)
            else:
                assert got > answer[e][t] - fitted_view.TOL_S, (e, t)
    fitted = [(e, t) for e in EDGES for t, c in far[e].items() if c > 0 and t not in jumps[e]]
    assert fitted
    print(f"\nfitted view: far C (fF) {({e: {t: round(c * 1e15, 2) for t, c in far[e].items()} for e in EDGES})}, "
          f"jumps {jumps}")
    # the SPEF holds what it says: each C at its net's cut end, named in the header
    spef = next((tmp_path / "fitted").glob("rise_*/*.spef")).read_text()
    assert "// fitted view (rise edge)" in spef


def test_fitted_view_without_its_c_is_caught(line_run, tmp_path, monkeypatch):
    from obrin.sta import fitted_view
    from obrin.spec import load_spec
    run = line_run
    taps = run.case.taps
    answer = {e: {t: run.predictions[run.answer].arrival[e][t] for t in taps} for e in EDGES}
    real = fitted_view.fitted_spef
    monkeypatch.setattr(fitted_view, "fitted_spef", lambda line, far_c, path, edge: real(line, {}, path, edge))
    sta, far, jumps = fitted_view.time_fitted(run.line, load_spec(), run.lib_path, answer, tmp_path)
    off = [(e, t) for e in EDGES for t, c in far[e].items()
           if c > 0 and abs(sta.arrival(run.line.measure_pin(t), e) - answer[e][t]) > fitted_view.TOL_S]
    assert off


def test_study_repeats_the_flow_table(line_run, corner_lib_dir):
    """python -m obrin.sta.study on line4's run folder: the line rebuilt from
    the case writes the run's SPEF again, and the views x calculators table
    is the one in the run's metrics.json; the fitted row is added."""
    from obrin.sta.study import markdown, study
    r = study("line4", None, lib_dir=corner_lib_dir, run_dir=line_run.run_dir)
    m = json.loads(line_run.files["metrics"].read_text())
    assert set(r["table"]) == set(m["sta_own_views"])
    for k, row in r["table"].items():
        mine = m["sta_own_views"][k]
        assert row["refused"] == mine["refused"], k
        for e in EDGES:
            if e in row:
                for kk in ("tap", "node"):
                    assert row[e][kk][0] == mine[e][kk][0]
                    assert row[e][kk][1] == pytest.approx(mine[e][kk][1], rel=0, abs=1e-3)
    assert r["best"][0] == m["sta_own_best"]["pair"]
    text = markdown([r])
    assert "| fitted | arnoldi |" in text and "| reduced | arnoldi | refused (unannotated drivers)" in text
