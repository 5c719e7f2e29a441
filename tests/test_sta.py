"""OpenSTA reads what OBRIN writes, cleanly, and OBRIN's checks catch what it
accepts silently. Every OpenSTA run takes well under a second."""
import dataclasses
import re
from pathlib import Path

import pytest

from obrin.parasitics.spef import write_spef
from obrin.rcnet.network import RCNet, Resistor
from obrin.sdf.writer import SdfError, write_sdf
from obrin.sta.libhead import read_header
from obrin.sta.opensta import StaError, arrival_mismatches, run_opensta, time_line
from obrin.sta.sdc import SdcError, sdc_text
from obrin.sta.verilog import verilog_text

CELLS = ["sg13g2_buf_2", "sg13g2_inv_1", "sg13g2_nor2_1"]


@pytest.fixture(scope="module")
def line(sample_line4):
    return sample_line4


@pytest.fixture(scope="module")
def spef(line, tmp_path_factory):
    return write_spef(line, tmp_path_factory.mktemp("spef") / "line4.spef")


def synthetic(line):
    """Arrivals at every pin of the line (rise and fall differ everywhere) and
    IOPATH delays for the inverters, as the lead's prediction would give."""
    arr = {"in": {"rise": 0.0, "fall": 0.0}}
    cell_delays = {}
    by_driver = {net.driver: net for net in line.nets.values()}
    todo = ["in"]
    while todo:
        net = by_driver[todo.pop(0)]
        for i, load in enumerate(net.loads):
            arr[load] = {"rise": arr[net.driver]["rise"] + (0.31 + 1.7 * i) * 1e-12,
                         "fall": arr[net.driver]["fall"] + (0.43 + 2.1 * i) * 1e-12}
            inst = line.cells[load.split(":")[0]]
            if inst.cell.startswith("sg13g2_buf"):
                out = inst.pins[inst.outputs[0]]
                arr[out] = {"rise": arr[load]["rise"] + 81.234e-12, "fall": arr[load]["fall"] + 72.517e-12}
                todo.append(out)
            else:
                cell_delays[inst.name] = {"rise": 30.1e-12, "fall": 25.3e-12}
    return arr, cell_delays


def drop_res(text: str, net: str) -> str:
    """The SPEF with every *RES entry of one net removed (its ladder broken)."""
    out, inside, in_res = [], False, False
    for ln in text.splitlines():
        if ln.startswith("*D_NET"):
            inside = ln.split()[1] == net
        if in_res and ln.startswith("*END"):
            in_res = False
        if in_res:
            continue
        if inside and ln.startswith("*RES"):
            in_res = True
        out.append(ln)
    return "\n".join(out) + "\n"


def joined(line, a: str, b: str):
    """The line with nets a and b joined by the rppd the split cut: b's driver
    (the next stage's output) then sits on its own input net, a loop."""
    na, nb = line.nets[a], line.nets[b]
    ren = lambda n: f"{a}:{100 + int(n.split(':')[1])}" if n.startswith(b + ":") else n
    m = RCNet(name=a, driver=na.driver,
              loads={**na.loads, **{ren(k): v for k, v in nb.loads.items()}, nb.driver: 0.0},
              pin_cells={**na.pin_cells, **nb.pin_cells},
              res=na.res + [dataclasses.replace(r, n1=ren(r.n1), n2=ren(r.n2)) for r in nb.res])
    for n, c in na.caps.items():
        m.add_cap(n, c)
    for n, c in nb.caps.items():
        m.add_cap(ren(n), c)
    (x, y), = [(p, q) for p, q in line.joins if p.startswith(a + ":") and q.startswith(b + ":")]
    m.res.append(Resistor("Rjoin", x, ren(y), line.rppd.r_ohm, "rppd"))
    nets = {k: v for k, v in line.nets.items() if k != b}
    nets[a] = m
    return dataclasses.replace(line, nets=nets)


# ---------------------------------------------------------------- Verilog, SDC

def test_verilog_names_follow_the_nets(line):
    v = verilog_text(line)
    assert re.search(r"^module line4 \(in, o_t1, ", v, re.M)
    for name in line.nets:
        decl = "output" if name.startswith("o_") else "input" if name == "in" else "wire"
        assert re.search(rf"^\s*{decl} {name};", v, re.M), name
    assert "sg13g2_buf_2 s2 (.A(t1), .X(t2));" in v
    assert "sg13g2_inv_1 tb_t1_2 (.A(t1), .Y(o_t1_2));" in v
    assert len(re.findall(r"^\s*sg13g2_\w+ \w+ \(", v, re.M)) == len(line.cells) == 18


def test_sdc_matches_spec(line, spec, liberty_path):
    text = sdc_text(line, spec, liberty_path)
    h = read_header(liberty_path)
    m = re.search(r"^set_units -time (\S+) -capacitance (\S+)$", text, re.M)
    assert m and (m.group(1), m.group(2)) == (h.time_unit_name, h.cap_unit_name)
    (tr,) = re.findall(r"^set_input_transition (\S+) \[get_ports \{in\}\]$", text, re.M)
    assert float(tr) * h.time_unit == pytest.approx(spec["sdc"]["input_transition_ps"] * 1e-12, rel=1e-9, abs=1e-20)
    loads = dict((p, float(v)) for v, p in re.findall(r"^set_load (\S+) \[get_ports \{(\S+)\}\]$", text, re.M))
    assert set(loads) == {p for p, d in line.ports.items() if d == "output"}
    for v in loads.values():
        assert v * h.cap_unit == pytest.approx(spec["sdc"]["tap_buffer_load_ff"] * 1e-15, rel=1e-9, abs=1e-24)
    assert re.search(r"^set_input_delay 0 -clock vclk \[get_ports \{in\}\]$", text, re.M)
    assert len(re.findall(r"^set_output_delay 0 -clock vclk", text, re.M)) == len(loads)


def test_sdc_refuses_a_spec_that_differs_from_the_case(line, liberty_path):
    with pytest.raises(SdcError, match="input_slew_ps"):
        sdc_text(line, {"sdc": {"input_transition_ps": 40.0, "tap_buffer_load_ff": 5.0}}, liberty_path)
    with pytest.raises(SdcError, match="o_t1"):
        sdc_text(line, {"sdc": {"input_transition_ps": 50.0, "tap_buffer_load_ff": 4.0}}, liberty_path)
    with pytest.raises(SdcError, match="missing"):
        sdc_text(line, {"sdc": {"input_transition_ps": 50.0}}, liberty_path)


# ---------------------------------------------------------------- OpenSTA, clean

@pytest.mark.parametrize("dcalc", ["arnoldi", "dmp_ceff_elmore"])
def test_opensta_own_delays_clean(line, spec, spef, liberty_path, tmp_path, dcalc):
    run = time_line(line, spec, liberty_path, spef, tmp_path, delay_calculator=dcalc)
    log = run.log.read_text()
    assert "Found 0 unannotated drivers." in log and "Found 0 partially unannotated drivers." in log
    assert not run.sections["disabled_edges"] and not run.sections["check_setup"]
    # the SDC's numbers arrived in the right units: 50 ps at the driver's input, 5 fF per port
    for edge in ("rise", "fall"):
        assert 49e-12 < run.slews["drv:A"][edge]["max"] < 52e-12
    assert run.port_loads == pytest.approx({p: 5e-15 for p in line.port_loads}, rel=1e-3, abs=1e-18)
    # every node later than the one before it along the line, min never above max
    nodes = line.case.node_names
    for edge in ("rise", "fall"):
        times = [run.arrival(f"tb_{n}:A", edge) for n in nodes]
        assert all(b > a for a, b in zip(times, times[1:])), (edge, times)
        for pin in run.arrivals:
            assert run.arrival(pin, edge, "min") <= run.arrival(pin, edge, "max")
    # tap drivers are reported too
    assert all(f"s{k}:X" in run.arrivals for k in range(1, line.case.stages + 1))


def test_sdf_arrivals_come_back_through_opensta(line, spec, spef, liberty_path, tmp_path):
    arr, cell_delays = synthetic(line)
    sdf = write_sdf(line, arr, tmp_path / "line4.sdf", cell_delays)
    run = time_line(line, spec, liberty_path, spef, tmp_path / "sta", sdf=sdf)
    assert run.annotated_delay["cell arcs"] == (18, 18, 0)
    expected = {n: a for n, a in arr.items() if n != "in"}
    assert arrival_mismatches(run, expected, tol=0.1e-12) == []
    # the comparison's limit: 0.09 ps off passes, 0.11 ps off is caught (max and min)
    for off, n_bad in ((0.09e-12, 0), (0.11e-12, 2)):
        shifted = {**expected, "tb_t3_2:A": {"rise": arr["tb_t3_2:A"]["rise"] + off,
                                             "fall": arr["tb_t3_2:A"]["fall"]}}
        assert len(arrival_mismatches(run, shifted, tol=0.1e-12)) == n_bad
    measure = [line.measure_pin(n) for n in line.case.node_names]
    assert all(p in arr and p in run.arrivals for p in measure)
    # the inverters' IOPATH from cell_delays: A falls, Y rises 30.1 ps later
    assert run.arrival("tb_t2_1:Y", "rise") - arr["tb_t2_1:A"]["fall"] == pytest.approx(30.1e-12, abs=1e-16)


def test_sdf_with_rise_and_fall_swapped_is_caught(line, spec, spef, liberty_path, tmp_path):
    arr, cell_delays = synthetic(line)
    sdf = write_sdf(line, arr, tmp_path / "line4.sdf", cell_delays)
    text = sdf.read_text()
    pat = re.compile(r"(\(INSTANCE s2\)\s*\(DELAY\s*\(ABSOLUTE\s*\(IOPATH A X )(\([^)]*\)) (\([^)]*\))")
    swapped, n = pat.subn(lambda m: m.group(1) + m.group(3) + " " + m.group(2), text)
    assert n == 1
    sdf.write_text(swapped)
    run = time_line(line, spec, liberty_path, spef, tmp_path / "sta", sdf=sdf)
    bad = arrival_mismatches(run, {n: a for n, a in arr.items() if n != "in"}, tol=0.1e-12)
    pins = {b[0] for b in bad}
    assert "s2:X" in pins and "tb_t4:A" in pins and "tb_t2_1:A" in pins
    assert not pins & {"s1:X", "s2:A", "tb_t1_3:A"}      # upstream of s2 untouched
    assert {b[1] for b in bad} == {"rise", "fall"} and {b[2] for b in bad} == {"max", "min"}
    diff = 81.234e-12 - 72.517e-12
    assert all(abs(abs(got - want) - diff) < 1e-15 for _, _, _, got, want in bad)


def test_sdf_refuses_non_positive_interconnect(line, tmp_path):
    arr, cell_delays = synthetic(line)
    arr["tb_t1_2:A"] = {"rise": arr["s1:X"]["rise"] - 1e-12, "fall": arr["tb_t1_2:A"]["fall"]}
    with pytest.raises(SdfError, match=r"INTERCONNECT s1:X -> tb_t1_2:A \(net 't1'\) rise"):
        write_sdf(line, arr, tmp_path / "bad.sdf", cell_delays)
    arr, cell_delays = synthetic(line)
    del cell_delays["tb_t3_1"]
    with pytest.raises(SdfError, match="tb_t3_1"):
        write_sdf(line, arr, tmp_path / "bad.sdf", cell_delays)


# ---------------------------------------------------------------- planted faults

def test_missing_res_is_a_partially_unannotated_driver(line, spec, spef, liberty_path, tmp_path):
    broken = tmp_path / "nores.spef"
    broken.write_text(drop_res(spef.read_text(), "t2"))
    assert broken.read_text().count("*RES") == spef.read_text().count("*RES")
    with pytest.raises(StaError, match=r"1 partially unannotated drivers[\s\S]*s2/X") as e:
        time_line(line, spec, liberty_path, broken, tmp_path / "sta")
    assert str(tmp_path / "sta" / "sta.log") in str(e.value)


def test_missing_net_is_an_unannotated_driver(line, spec, spef, liberty_path, tmp_path):
    text = spef.read_text()
    cut = re.sub(r"\n\*D_NET t3 .*?\*END\n", "\n", text, flags=re.S)
    assert cut != text
    broken = tmp_path / "nonet.spef"
    broken.write_text(cut)
    with pytest.raises(StaError, match=r"found 1 unannotated and 0 partially[\s\S]*s3/X"):
        time_line(line, spec, liberty_path, broken, tmp_path / "sta")


def planted_template(monkeypatch, tmp_path, tcl: str, what: str) -> Path:
    """A planted fault in a copy of OBRIN's OpenSTA script (tests only): `tcl`
    run right after read_sdf; the copy says so in its first lines."""
    from obrin.sta import opensta
    text = opensta.TEMPLATE.read_text()
    anchor = "    read_sdf $obrin(sdf)\n  }\n"
    assert anchor in text, "the template's read_sdf step moved"
    copy = tmp_path / "line_planted.tcl"
    copy.write_text(f"# deliberate test bug: {what}\n# (a copy of obrin/sta/tcl/line.tcl made by "
                    f"tests/test_sta.py)\n" + text.replace(anchor, anchor + tcl, 1))
    monkeypatch.setattr(opensta, "TEMPLATE", copy)
    return copy


def test_warning_from_a_bogus_command_raises(line, spec, spef, liberty_path, tmp_path, monkeypatch):
    copy = planted_template(monkeypatch, tmp_path, "  set_load 1 [get_ports no_such_port]\n",
                            "a load on a port the netlist does not have")
    with pytest.raises(StaError, match=rf"sta\.log: OpenSTA: Warning \d+: {copy.name} line \d+, port "
                                       r"'no_such_port' not found"):
        time_line(line, spec, liberty_path, spef, tmp_path / "sta")


def test_sdc_in_wrong_units_raises(line, spec, spef, liberty_path, tmp_path):
    """SDC numbers are in library units; a set_units that disagrees is a warning."""
    h = read_header(liberty_path)
    wrong = "ps" if h.time_unit_name != "ps" else "ns"
    sdc = tmp_path / "wrong.sdc"
    sdc.write_text(re.sub(r"set_units -time \S+", f"set_units -time {wrong}", sdc_text(line, spec, liberty_path)))
    v = tmp_path / "line4.v"
    v.write_text(verilog_text(line))
    with pytest.raises(StaError, match=r"Warning \d+: wrong\.sdc line \d+, time scale .* does not match "
                                       r"library scale"):
        run_opensta(tmp_path / "sta", liberty=liberty_path, verilog=v, top="line4", sdc=sdc, spef=spef,
                    pins=["tb_t1:A"])


def test_loop_through_the_ladder_raises_on_the_disabled_edge(line, spec, liberty_path, tmp_path):
    loop = joined(line, "t1", "t2")
    v = verilog_text(loop)
    assert "wire t2;" not in v and "sg13g2_buf_2 s2 (.A(t1), .X(t1));" in v
    spef = write_spef(loop, tmp_path / "loop.spef")
    with pytest.raises(StaError, match=r"disabled timing edges[\s\S]*s2/X s2/A loop"):
        time_line(loop, spec, liberty_path, spef, tmp_path / "sta")


def test_a_crash_inside_the_capture_still_names_its_message(line, spec, spef, liberty_path, tmp_path,
                                                            monkeypatch):
    # a Critical message exits OpenSTA while its output is being captured
    planted_template(monkeypatch, tmp_path, '  puts "Critical 999: planted"\n  exit 1\n',
                     "OpenSTA exits with a Critical message inside the capture")
    with pytest.raises(StaError, match=r"exited 1 in step 'read'[\s\S]*Critical 999: planted"):
        time_line(line, spec, liberty_path, spef, tmp_path / "sta")


@pytest.mark.parametrize("edit, what", [
    (("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;"), "10"),
    (("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 90;"), "90"),
    (("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;"), "derate 0.5"),
])
def test_sdc_refuses_a_library_whose_slews_are_not_20_80_underated(line, spec, liberty_path, tmp_path,
                                                                 edit, what):
    """The SDC's input transition is a 20-80 % slew: a library measuring
    slews between other thresholds, or derating them, is refused (each
    condition alone); the sample itself is taken."""
    sdc_text(line, spec, liberty_path)
    text = liberty_path.read_text()
    assert text.count(edit[0]) == 1, edit[0]
    bad = tmp_path / "other_slews.lib"
    bad.write_text(text.replace(*edit))
    with pytest.raises(SdcError, match=rf"slew thresholds .*{what}.*is not converted|{what}.*is not converted"):
        sdc_text(line, spec, bad)


def test_one_port_high_and_one_low_are_named(line, spec, spef, liberty_path, tmp_path):
    """The written SDC with one output port's set_load doubled and another's
    halved (a fault in the data, made here): OpenSTA reads exactly those two
    off, and the comparison with spec.toml names those two ports alone."""
    from test_spec import port_loads_vs_spec
    text = sdc_text(line, spec, liberty_path)
    ports = [p for p, d in line.ports.items() if d == "output"]
    hi, lo = ports[1], ports[4]
    edits = 0

    def edit(m):
        nonlocal edits
        f = 2.0 if m.group(2) == hi else 0.5 if m.group(2) == lo else None
        if f is None:
            return m.group(0)
        edits += 1
        return f"set_load {float(m.group(1)) * f:.9g} [get_ports {{{m.group(2)}}}]"
    bad = re.sub(r"^set_load (\S+) \[get_ports \{(\S+)\}\]$", edit, text, flags=re.M)
    assert edits == 2
    sdc = tmp_path / "one_off.sdc"
    sdc.write_text(bad)
    v = tmp_path / "line4.v"
    v.write_text(verilog_text(line))
    run = run_opensta(tmp_path / "sta", liberty=liberty_path, verilog=v, top="line4", sdc=sdc, spef=spef,
                      pins=["tb_t1:A"], ports=ports)
    off = port_loads_vs_spec(run, ports)
    want = spec["sdc"]["tap_buffer_load_ff"] * 1e-15
    assert sorted(p for p, _, _ in off) == sorted([hi, lo])
    got = {p: c for p, c, _ in off}
    assert got[hi] == pytest.approx(2 * want, rel=1e-3, abs=1e-18)
    assert got[lo] == pytest.approx(0.5 * want, rel=1e-3, abs=1e-18)


def test_opensta_runs_in_a_folder_whose_path_holds_a_space(line, spec, spef, liberty_path, tmp_path):
    """A run folder under a path with a space: OpenSTA 3.1.0 handed its
    script's path to Tcl unquoted and stopped with `wrong # args` after all
    of `obrin line`'s ngspice work (issue 46, item 10); the script is passed
    relative to the folder it runs in, and the run times the line."""
    folder = tmp_path / "a run folder" / "sta"
    run = time_line(line, spec, liberty_path, spef, folder)
    assert " " in str(run.run_dir) and "Found 0 unannotated drivers." in run.log.read_text()
    assert 49e-12 < run.slews["drv:A"]["rise"]["max"] < 52e-12
