"""Step 1 of the spine: line4 extracted from geometry, written as SPEF, read
back and checked. Every sanity check has its failing case just past its limit
and its passing side; everything OpenSTA would accept silently is caught here."""
from __future__ import annotations

import copy
import re
from collections import defaultdict
from pathlib import Path

import pytest

from obrin.geometry.case import builtin_case, load_case
from obrin.kit import load_kit
from obrin.kit.corner import Corner
from obrin.kit.layers import read_tech_lef
from obrin.parasitics.checks import (NetCheckError, check_against, check_connectivity, check_net,
                                     check_positive, check_spef, check_total)
from obrin.parasitics.spef import SpefError, read_spef, spef_text, write_spef, write_whole
from obrin.rcnet.build import build_line
from obrin.rcnet.network import Resistor
from obrin.rcnet.rppd import measure_rppd
from obrin.spec import limits

PIN_CAPS = {("sg13g2_buf_2", "A"): 2.6e-15, ("sg13g2_inv_1", "A"): 2.9e-15}   # test-only
REL = limits()["spef_rel"]


# ------------------------------------------------------------------- fixtures

@pytest.fixture(scope="module")
def kit():
    return load_kit()


@pytest.fixture(scope="module")
def case():
    return load_case(builtin_case("line4"))


@pytest.fixture(scope="module")
def rppd(kit, case, tmp_path_factory):
    return measure_rppd(kit, case.corner, case.rppd_w_um, case.rppd_l_um,
                        tmp_path_factory.mktemp("rppd"))


@pytest.fixture(scope="module")
def line(kit, case, rppd):
    return build_line(case, read_tech_lef(kit.tech_lef), rppd, PIN_CAPS)


@pytest.fixture(scope="module")
def spef_file(line, tmp_path_factory) -> Path:
    return write_spef(line, tmp_path_factory.mktemp("spef") / "line4.spef")


@pytest.fixture
def text(spef_file) -> str:
    return spef_file.read_text()


def rppd_set(line) -> set:
    return {(net, r) for net, r, _, _ in line.rppd_devices}


# -------------------------------------------------------------- SPEF editing

def edit_spef(text: str, net: str, section: str, index: str, fn) -> str:
    """Apply fn(tokens) -> tokens to entry `index` of *CAP or *RES of *D_NET `net`."""
    out, cur, sec, done = [], None, None, 0
    for raw in text.splitlines():
        tok = raw.split()
        if tok and tok[0] == "*D_NET":
            cur, sec = tok[1], None
        elif tok and tok[0] in ("*CONN", "*CAP", "*RES", "*END"):
            sec = tok[0]
        elif cur == net and sec == section and tok and tok[0] == index:
            raw = " ".join(fn(tok))
            done += 1
        out.append(raw)
    assert done == 1, (net, section, index)
    return "\n".join(out) + "\n"


def scale_value(factor: float):
    return lambda tok: [*tok[:-1], f"{float(tok[-1]) * factor:.12g}"]


def set_total(text: str, net: str, total: str) -> str:
    new, n = re.subn(rf"^\*D_NET {re.escape(net)} \S+$", f"*D_NET {net} {total}", text, flags=re.M)
    assert n == 1
    return new


def spef_at(tmp_path: Path, text: str, name: str = "edited.spef") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def read_check(tmp_path, text, line, rel=REL):
    check_spef(read_spef(spef_at(tmp_path, text)), line, rel)


# ------------------------------------------------------------ SPEF, whole

def test_spef_written_whole_with_units_and_sources(spef_file, line, rppd):
    assert spef_file.is_file()
    assert not list(spef_file.parent.glob("*.part")), "a .part file was left behind"
    head = spef_file.read_text().split("*PORTS")[0]
    assert re.search(r"^\*T_UNIT 1 PS$", head, re.M)
    assert re.search(r"^\*C_UNIT 1 FF$", head, re.M)
    assert re.search(r"^\*R_UNIT 1 OHM$", head, re.M)
    assert "sg13g2_tech.lef" in head
    assert f"w={rppd.w_um:g}u l={rppd.l_um:g}u" in head
    assert f"{rppd.r_ohm:.6g} ohm" in head
    assert f"{rppd.c_body * 1e15:.4g} fF" in head
    assert line.case.corner.name in head


def test_spef_reads_back_equal_to_extraction(spef_file, line):
    nets = read_spef(spef_file)
    assert set(nets) == set(line.nets)
    check_spef(nets, line, rel=REL)
    for name, ref in line.nets.items():
        got = nets[name]
        assert got.driver == ref.driver
        assert [(r.n1, r.n2) for r in got.res] == [(r.n1, r.n2) for r in ref.res]
        for r, q in zip(got.res, ref.res):
            assert r.ohms == pytest.approx(q.ohms, rel=REL, abs=1e-6)
        assert got.caps.keys() == ref.caps.keys()
        for n, c in ref.caps.items():
            assert got.caps[n] == pytest.approx(c, rel=REL, abs=1e-22)
        assert got.loads == pytest.approx(ref.loads, rel=REL, abs=1e-22)
        assert got.declared_total == pytest.approx(ref.total_cap(), rel=REL, abs=1e-22)


def test_spef_in_kohm_and_pf_reads_back_equal(line, tmp_path):
    text = spef_text("line4", line.nets.values(), line.ports, r_unit="KOHM", c_unit="PF")
    assert "*R_UNIT 1 KOHM" in text and "*C_UNIT 1 PF" in text
    read_check(tmp_path, text, line)


def test_write_whole_leaves_nothing_half_written(tmp_path, monkeypatch):
    target = tmp_path / "x.spef"

    def broken_replace(a, b):
        raise OSError("disk full")

    import obrin.files as files_mod
    monkeypatch.setattr(files_mod.os, "replace", broken_replace)
    with pytest.raises(OSError):
        write_whole(target, "*SPEF\n")
    assert not target.exists() and not list(tmp_path.iterdir())


def test_spef_lacking_a_net_fails(text, line, tmp_path):
    cut = text[:text.index("*D_NET t4 ")]             # a file cut at a net boundary
    with pytest.raises(NetCheckError, match=r"lacks \*D_NET for .*t4"):
        read_check(tmp_path, cut, line)


# ------------------------------------------------------------- connectivity

def test_connectivity_passes_on_extraction(line):
    for net in line.nets.values():
        check_connectivity(net)


def test_load_pin_cut_off_fails_naming_it(line):
    net = copy.deepcopy(line.nets["t1"])
    pin = "tb_t1_2:A"
    net.res = [r for r in net.res if pin not in (r.n1, r.n2)]
    with pytest.raises(NetCheckError, match=re.escape(f"load pin {pin} is not reached")):
        check_connectivity(net)


def test_load_pin_cut_off_in_spef_fails(text, line, tmp_path):
    # drop the resistor that reaches tb_t1_3:A from t1's *RES
    lines = text.splitlines()
    hit = [i for i, l in enumerate(lines) if re.match(r"^\d+ \S+ tb_t1_3:A \S+$", l)]
    assert len(hit) == 1
    del lines[hit[0]]
    with pytest.raises(NetCheckError, match=r"net t1: load pin tb_t1_3:A is not reached"):
        read_check(tmp_path, "\n".join(lines) + "\n", line)


def test_floating_node_fails_naming_it(line):
    net = copy.deepcopy(line.nets["d0"])
    net.add_cap("d0:99", 1e-15)                       # a cap on a node with no resistor
    with pytest.raises(NetCheckError, match=r"node d0:99 is isolated: its C 1 fF touches no resistor"):
        check_connectivity(net)
    net = copy.deepcopy(line.nets["d0"])
    net.res.append(Resistor("R9", "d0:98", "d0:99", 5.0))   # a resistor island: no path to the driver
    with pytest.raises(NetCheckError, match=r"nodes d0:98, d0:99 are floating \(no resistive path to "
                                            r"driver drv:X\)"):
        check_connectivity(net)


def test_floating_node_in_spef_fails(text, line, tmp_path):
    bad = text.replace("2 d0:2 0.446496\n", "2 d0:2 0.446496\n3 d0:77 0.2\n")
    assert bad != text
    with pytest.raises(NetCheckError, match=r":\d+: net d0: node d0:77 is isolated: its C 0\.2 fF"):
        read_check(tmp_path, bad, line)


def test_empty_res_section_fails(text, line, tmp_path):
    bad = re.sub(r"(\*D_NET d0 .*?\*RES\n).*?(\*END)", r"\1\2", text, count=1, flags=re.S)
    with pytest.raises(NetCheckError, match=r"net d0: \*RES is empty: no resistive path from driver drv:X"):
        read_check(tmp_path, bad, line)


# ------------------------------------------------------------- positive R, C

@pytest.mark.parametrize("ohms,ok", [(1e-9, True), (0.0, False), (-1e-9, False), (-20.0, False)])
def test_positive_r(line, ohms, ok):
    net = copy.deepcopy(line.nets["d0"])
    r = net.res[1]
    net.res[1] = Resistor(r.name, r.n1, r.n2, ohms, r.kind, r.layer)
    if ok:
        check_positive(net)
        check_net(net, rel=REL)
    else:
        with pytest.raises(NetCheckError, match=rf"net d0: resistor {r.name} {r.n1}-{r.n2} = {ohms:g} ohm"):
            check_positive(net)


@pytest.mark.parametrize("farads,ok", [(1e-24, True), (0.0, False), (-1e-24, False), (-1e-15, False)])
def test_positive_c(line, farads, ok):
    net = copy.deepcopy(line.nets["d0"])
    net.caps["d0:2"] = farads
    if ok:
        check_positive(net)
        check_net(net, rel=REL)
    else:
        with pytest.raises(NetCheckError, match=rf"net d0: capacitance at d0:2 = {farads * 1e15:.6g} fF"):
            check_positive(net)


def test_negative_r_in_spef_fails(text, line, tmp_path):
    bad = edit_spef(text, "t2", "*RES", "7", scale_value(-1.0))
    with pytest.raises(NetCheckError, match=r"net t2: resistor R7 t2:5-t2:6 = -394"):
        read_check(tmp_path, bad, line)


def test_zero_c_in_spef_fails(text, line, tmp_path):
    bad = edit_spef(text, "t3", "*CAP", "3", lambda tok: [*tok[:-1], "0"])
    with pytest.raises(NetCheckError, match=r"net t3: capacitance at t3:2 = 0 fF"):
        read_check(tmp_path, bad, line)


# ---------------------------------------------------------------------- units

def _named_resistor(msg: str) -> tuple:
    m = re.search(r"net (\S+): resistor (R\d+) ", msg)
    assert m, msg
    return m.group(1), m.group(2)


def _header_says(text: str, unit: str) -> str:
    """A SPEF whose R numbers stay as written while its header claims `unit`
    (the fault is in the data: made here, not by OBRIN's writer)."""
    head = re.search(r"^\*R_UNIT 1 \S+$", text, flags=re.M)
    assert head, "no *R_UNIT line"
    return text[:head.start()] + f"*R_UNIT 1 {unit}" + text[head.end():]


def test_kohm_numbers_read_as_ohm_whole_file(line, tmp_path):
    text = _header_says(spef_text("line4", line.nets.values(), line.ports, r_unit="KOHM"), "OHM")
    with pytest.raises(NetCheckError, match=r"ratio 0\.001\)") as err:
        read_check(tmp_path, text, line)
    assert _named_resistor(str(err.value)) == ("in", "R1")


def test_rppd_in_kohm_read_as_ohm_names_rppd(text, line, tmp_path):
    """Only the ladder's rppd values hand-edited to kOhm numbers under an OHM header."""
    bad = text
    for net, res, _, _ in line.rppd_devices:
        bad = edit_spef(bad, net, "*RES", res[1:], scale_value(1e-3))
    with pytest.raises(NetCheckError, match=r"ratio 0\.001\)") as err:
        read_check(tmp_path, bad, line)
    assert _named_resistor(str(err.value)) in rppd_set(line)
    assert "394" in str(err.value)


def test_ohm_numbers_under_kohm_header(line, tmp_path):
    text = _header_says(spef_text("line4", line.nets.values(), line.ports, r_unit="OHM"), "KOHM")
    with pytest.raises(NetCheckError, match=r"ratio 1000\)"):
        read_check(tmp_path, text, line)
    # only the rppd left in ohm numbers in a kOhm file
    good = spef_text("line4", line.nets.values(), line.ports, r_unit="KOHM")
    bad = good
    for net, res, _, _ in line.rppd_devices:
        bad = edit_spef(bad, net, "*RES", res[1:], scale_value(1e3))
    with pytest.raises(NetCheckError, match=r"ratio 1000\)") as err:
        read_check(tmp_path, bad, line)
    assert _named_resistor(str(err.value)) in rppd_set(line)


def test_ff_numbers_under_pf_header(text, line, tmp_path):
    """OpenSTA takes `*C_UNIT 1 PF` with fF numbers silently (every delay x1000)."""
    bad = text.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF")
    with pytest.raises(NetCheckError, match=r"C at \S+ = .* fF, extraction .* fF \(ratio 1000\)"):
        read_check(tmp_path, bad, line)


@pytest.mark.parametrize("k,ok", [(1.05, False), (0.95, True), (-0.95, True), (-1.05, False)])
def test_r_tolerance_just_past_limit(text, line, tmp_path, k, ok):
    net, res = "t1", "R5"
    assert (net, res) in rppd_set(line)
    bad = edit_spef(text, net, "*RES", "5", scale_value(1 + k * REL))
    if ok:
        read_check(tmp_path, bad, line)
    else:
        with pytest.raises(NetCheckError, match=rf"net t1: resistor R5 t1:1-t1:4 .*ratio"):
            read_check(tmp_path, bad, line)


@pytest.mark.parametrize("k,ok", [(1.05, False), (0.95, True), (-0.95, True), (-1.05, False)])
def test_c_tolerance_just_past_limit(text, line, tmp_path, k, ok):
    # t2:1 carries wire C and two rppd end halves
    bad = edit_spef(text, "t2", "*CAP", "2", scale_value(1 + k * REL))
    if ok:
        read_check(tmp_path, bad, line)
    else:
        with pytest.raises(NetCheckError, match=r"net t2: C at t2:1 = .*ratio"):
            read_check(tmp_path, bad, line)


def test_extra_cap_not_in_extraction_fails(line):
    net = copy.deepcopy(line.nets["t1"])
    net.add_cap("t1:10", 1e-16)        # the cut end carries no C in the extraction
    with pytest.raises(NetCheckError, match=r"C at t1:10 .*not in the extraction"):
        check_against(net, line.nets["t1"], REL)


def test_rewired_resistor_fails(line):
    """Resistors are matched by the nodes they join: their order is free, a
    resistor moved to other nodes is named twice (stray and missing)."""
    net = copy.deepcopy(line.nets["t1"])
    net.res[4], net.res[5] = net.res[5], net.res[4]
    check_against(net, line.nets["t1"], REL)
    r = net.res[5]
    net.res[5] = Resistor(r.name, r.n1, "t1:6", r.ohms)
    with pytest.raises(NetCheckError) as err:
        check_against(net, line.nets["t1"], REL)
    assert re.search(rf"resistor {r.name} t1:1-t1:6 = 39\d\.\d+ ohm is not in the extraction", str(err.value))
    assert re.search(r"the extraction's resistor t1:1-t1:4 \(39\d\.\d+ ohm\) is missing", str(err.value))


# ------------------------------------------- *D_NET total = *CAP + *L

@pytest.mark.parametrize("k,ok", [(-1.05, False), (-0.95, True), (0.0, True), (0.95, True), (1.05, False),
                                  (99e4, False)])
def test_declared_total_is_caps_plus_pins(text, line, tmp_path, k, ok):
    """The file alone: a total scaled alone (x100 is k = 99e4) fails, just
    past the relative limit on each side."""
    parts = line.nets["t4"].total_cap()
    bad = set_total(text, "t4", f"{parts * 1e15 * (1 + k * REL):.12g}")
    nets = read_spef(spef_at(tmp_path, bad))
    if ok:
        check_total(nets["t4"], REL)
        check_spef(nets, line, REL)
    else:
        with pytest.raises(NetCheckError, match=r":\d+: net t4: \*D_NET total C .* fF, but its \*CAP and \*L "
                                                r"sum to 3\.35934 fF"):
            check_spef(nets, None, REL)


def test_zero_total_fails(line):
    net = copy.deepcopy(line.nets["t4"])
    net.declared_total = 0.0
    with pytest.raises(NetCheckError, match=r"net t4: \*D_NET total C 0 fF"):
        check_total(net, REL)


# ---------------------------------------------------------- malformed SPEF

def _first_line(path: Path, text: str) -> int:
    return next(no for no, l in enumerate(path.read_text().splitlines(), 1) if l.strip() == text)


MALFORMED = [
    # (name, edit of the text, the offending line as it stands in the file, words in the message)
    ("bad number", lambda t: t.replace("1 in drv:A 0.84375", "1 in drv:A 0.84x375"),
     "1 in drv:A 0.84x375", "not a number"),
    ("nan", lambda t: t.replace("1 in drv:A 0.84375", "1 in drv:A nan"), "1 in drv:A nan", "finite"),
    ("bad cap", lambda t: t.replace("1 d0:1 0.446496", "1 d0:1 4.4.6"), "1 d0:1 4.4.6", "not a number"),
    ("missing *END mid-file", lambda t: t.replace("*END\n\n*D_NET d0", "\n*D_NET d0", 1),
     "*D_NET d0 3.49299", "missing"),
    ("missing *END at file end", lambda t: t.rstrip()[: -len("*END")], "LAST", "no *END"),
    ("second driver", lambda t: t.replace("*I drv:X O *D sg13g2_buf_2",
                                          "*I drv:X O *D sg13g2_buf_2\n*I s9:X O *D sg13g2_buf_2"),
     "*I s9:X O *D sg13g2_buf_2", "second driver"),
    ("coupling cap", lambda t: t.replace("2 d0:2 0.446496", "2 d0:2 0.446496\n3 d0:1 t1:2 0.01"),
     "3 d0:1 t1:2 0.01", "coupling"),
    ("unknown R unit", lambda t: t.replace("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM"), "*R_UNIT 1 MOHM", "unit"),
    ("unknown C unit", lambda t: t.replace("*C_UNIT 1 FF", "*C_UNIT 1 XF"), "*C_UNIT 1 XF", "unit"),
    ("unknown T unit", lambda t: t.replace("*T_UNIT 1 PS", "*T_UNIT 1 QS"), "*T_UNIT 1 QS", "unit"),
    ("no T unit", lambda t: t.replace("*T_UNIT 1 PS\n", ""), "*PORTS", "*T_UNIT"),
    ("short *RES entry", lambda t: t.replace("1 in drv:A 0.84375", "1 in drv:A"), "1 in drv:A", "*RES entry"),
    ("net twice", lambda t: t.replace("*D_NET d0 3.49299", "*D_NET in 3.49299"), "*D_NET in 3.49299",
     "given twice"),
    ("bad connection", lambda t: t.replace("*I s1:A I *L 2.6", "*I s1:A X *L 2.6"),
     "*I s1:A X *L 2.6 *D sg13g2_buf_2", "connection"),
    ("pin without delimiter", lambda t: t.replace("*I s1:A I *L 2.6", "*I s1A I *L 2.6"),
     "*I s1A I *L 2.6 *D sg13g2_buf_2", "not instance:pin"),
    ("unknown connection attribute", lambda t: t.replace("*I s1:A I *L 2.6", "*I s1:A I *Q 2.6"),
     "*I s1:A I *Q 2.6 *D sg13g2_buf_2", "not a connection attribute"),
    ("pin twice in *CONN", lambda t: t.replace("*I s1:A I *L 2.6 *D sg13g2_buf_2",
                                               "*I s1:A I *L 2.6 *D sg13g2_buf_2\n*I s1:A I *L 2.6", 1),
     "*I s1:A I *L 2.6", "given twice in *CONN"),
    ("*CAP after *RES", lambda t: t.replace("*RES\n1 in drv:A 0.84375\n*END", "*RES\n1 in drv:A 0.84375\n*CAP\n*END"),
     "LINE *CAP", "out of order"),
    ("no *DELIMITER", lambda t: t.replace("*DELIMITER :\n", ""), "*PORTS", "*DELIMITER"),
    ("*DELIMITER changed", lambda t: t.replace("*DELIMITER :", "*DELIMITER ."), "*DELIMITER .",
     "must be ':'"),
    ("*DIVIDER changed", lambda t: t.replace("*DIVIDER /", "*DIVIDER ."), "*DIVIDER .", "must be '/'"),
    ("header keyword twice", lambda t: t.replace("*C_UNIT 1 FF", "*C_UNIT 1 FF\n*C_UNIT 1 PF"),
     "*C_UNIT 1 PF", "given twice"),
    ("zero unit", lambda t: t.replace("*C_UNIT 1 FF", "*C_UNIT 0 FF"), "*C_UNIT 0 FF", "not > 0"),
    ("name map", lambda t: t.replace("*PORTS", "*NAME_MAP\n*1 s1\n*PORTS"), "*NAME_MAP",
     "not a keyword OBRIN's reader takes"),
    ("not SPEF", lambda t: "library (x) {\n" + t, "library (x) {", "must begin with *SPEF"),
]


@pytest.mark.parametrize("name,edit,offending,why", MALFORMED, ids=[m[0] for m in MALFORMED])
def test_malformed_spef(text, tmp_path, name, edit, offending, why):
    bad = edit(text)
    assert bad != text
    path = spef_at(tmp_path, bad)
    if offending == "LAST":
        no = len(bad.splitlines())
        offending = bad.splitlines()[-1].strip()
    elif offending.startswith("LINE "):      # the second line that reads so (the first is in order)
        offending = offending[5:]
        no = [i for i, l in enumerate(bad.splitlines(), 1) if l == offending][1]
    else:
        no = _first_line(path, offending)
    with pytest.raises(SpefError) as err:
        read_spef(path)
    msg = str(err.value)
    assert msg.startswith(f"{path}:{no}:"), msg
    assert f"'{offending}'" in msg and why in msg, msg


# --------------------------------------------------------------- the split

def lef_numbers(path: Path, layer: str) -> dict:
    """The test's own reading of one LAYER block: keyword(s) -> number."""
    out, inside = {}, False
    for raw in path.read_text().splitlines():
        s = raw.split("#", 1)[0].strip()
        if s == f"LAYER {layer}":
            inside = True
        elif s == f"END {layer}":
            break
        elif inside and s.endswith(";"):
            tok = s[:-1].split()
            if tok[:2] == ["RESISTANCE", "RPERSQ"] or tok[:2] == ["CAPACITANCE", "CPERSQDIST"]:
                out[" ".join(tok[:2])] = float(tok[2])
            elif len(tok) == 2 and tok[0] in ("WIDTH", "EDGECAPACITANCE", "RESISTANCE"):
                out[tok[0]] = float(tok[1])
    return out


@pytest.fixture(scope="module")
def geo(kit):
    """Per-um R (ohm) and C (F) of Metal1/Metal2 at minimum width and the via R, from the LEF."""
    out = {}
    for lay in ("Metal1", "Metal2"):
        v = lef_numbers(kit.tech_lef, lay)
        out[lay] = (v["RESISTANCE RPERSQ"] / v["WIDTH"],
                    (v["CAPACITANCE CPERSQDIST"] * v["WIDTH"] + 2 * v["EDGECAPACITANCE"]) * 1e-12)
    out["Via1"] = lef_numbers(kit.tech_lef, "Via1")["RESISTANCE"]
    assert out["Metal1"][1] * 1e15 == pytest.approx(0.069, abs=0.001)
    assert out["Metal2"][1] * 1e15 == pytest.approx(0.093, abs=0.001)
    assert out["Via1"] == 20.0
    return out


def tree_paths(net) -> dict:
    """node -> list of resistors on the path from the driver (the net must be a tree)."""
    adj = defaultdict(list)
    for r in net.res:
        adj[r.n1].append((r.n2, r))
        adj[r.n2].append((r.n1, r))
    path, todo = {net.driver: []}, [net.driver]
    while todo:
        n = todo.pop()
        for m, r in adj[n]:
            if m not in path:
                path[m] = path[n] + [r]
                todo.append(m)
    return path


def is_tree(nodes, res) -> bool:
    up = {n: n for n in nodes}

    def find(a):
        while up[a] != a:
            a = up[a]
        return a

    for r in res:
        a, b = find(r.n1), find(r.n2)
        if a == b:
            return False
        up[b] = a
    return len({find(n) for n in nodes}) == 1 and len(res) == len(nodes) - 1


def test_split_nets_are_single_driver_trees(line, spef_file):
    for name, net in line.nets.items():
        nodes = net.nodes()
        assert all(r.ohms > 0 for r in net.res), name          # nothing merges
        assert len(net.res) == len(nodes) - 1, name
        assert is_tree(nodes, net.res), name
        assert net.driver not in net.loads
    # and so are the nets read back from the SPEF (one driver each: the reader refuses two)
    for name, net in read_spef(spef_file).items():
        assert net.driver and is_tree(net.nodes(), net.res), name


def test_each_tap_net_owns_its_downstream_segment(line, case):
    N, I = case.stages, case.interpolation
    rp = rppd_set(line)
    for k in range(1, N + 1):
        net = line.nets[f"t{k}"]
        assert net.driver == f"s{k}:X"
        want = {f"tb_t{k}:A"} | ({f"s{k + 1}:A"} | {f"tb_t{k}_{j}:A" for j in range(1, I)} if k < N else set())
        assert set(net.loads) == want
        paths = tree_paths(net)
        n_rppd = lambda node: sum((f"t{k}", r.name) in rp for r in paths[node])
        assert n_rppd(f"tb_t{k}:A") == 0
        for j in range(1, I if k < N else 1):
            assert n_rppd(f"tb_t{k}_{j}:A") == j         # interpolated node j sits j rppd down
            assert line.net_of(f"tb_t{k}_{j}:A") == f"t{k}"
        if k < N:
            assert n_rppd(f"s{k + 1}:A") == 0
        assert sum(net_ == f"t{k}" for net_, *_ in line.rppd_devices) == (I if k < N else 0)


def test_joins_connect_cut_ends_to_next_tap_point(line, case, geo, rppd):
    N, I = case.stages, case.interpolation
    assert len(line.joins) == N - 1
    rp = rppd_set(line)
    r_stl = geo["Metal1"][0] * case.wires["stage_to_ladder"].length_um
    for k, (cut, point) in enumerate(line.joins, 1):
        here, nxt = line.nets[f"t{k}"], line.nets[f"t{k + 1}"]
        # the cut end: a leaf of tK, I rppd from the driver, touching only an rppd, with no C
        touching = [r for r in here.res if cut in (r.n1, r.n2)]
        assert len(touching) == 1 and (f"t{k}", touching[0].name) in rp
        assert sum((f"t{k}", r.name) in rp for r in tree_paths(here)[cut]) == I
        assert cut not in here.caps and cut not in here.loads
        assert cut not in nxt.nodes()
        # the tap point: on tK+1's stage_to_ladder wire from its driver, carrying the cut rppd end's C
        to_drv = [r for r in nxt.res if {r.n1, r.n2} == {nxt.driver, point}]
        assert len(to_drv) == 1 and to_drv[0].ohms == pytest.approx(r_stl)
        assert nxt.caps[point] >= rppd.c_end
    # joined back, the ladder runs from t1's tap point to tN's through I*(N-1) rppd, still a tree
    join = {a: b for a, b in line.joins}
    res = [Resistor(f"{n}/{r.name}", join.get(r.n1, r.n1), join.get(r.n2, r.n2), r.ohms, r.kind)
           for n in (f"t{k}" for k in range(1, N + 1)) for r in line.nets[n].res]
    nodes = sorted({x for r in res for x in (r.n1, r.n2)})
    assert is_tree(nodes, res)
    whole = type(line.nets["t1"])(name="ladder", driver="s1:X", res=res)
    path = tree_paths(whole)[f"s{N}:X"]
    assert sum(r.kind == "rppd" for r in path) == I * (N - 1)


def test_tap_net_totals_match_geometry(line, case, geo, rppd):
    """Each tap net's total R and C computed here from the case, the LEF and rppd."""
    N, I, W = case.stages, case.interpolation, case.wires
    (r1, c1), (r2, c2), rv = geo["Metal1"], geo["Metal2"], geo["Via1"]

    def wire(name_or_len, layer=None):
        if layer is None:
            w = W[name_or_len]
            layer, length = w.layer, w.length_um
        else:
            length = name_or_len
        r, c = (r1, c1) if layer == "Metal1" else (r2, c2)
        vias = 0 if layer == "Metal1" else 2 * rv
        return r * length + vias, c * length

    assert case.stage_wire_layer == "Metal2"
    stage = wire(case.cell_pitch_um, "Metal2")
    for k in range(1, N + 1):
        parts = [wire("stage_to_ladder"), wire("node_to_tap_buffer")]
        n_rppd, n_ends = 0, 0
        if k < N:
            parts += [stage] + [wire("ladder_link")] * (I - 1) + [wire("node_to_tap_buffer")] * (I - 1)
            n_rppd, n_ends = I, 2 * I - 1            # far end cut off: its half is in tK+1
        if k > 1:
            n_ends += 1
        r_geo = sum(p[0] for p in parts) + n_rppd * rppd.r_ohm
        c_geo = sum(p[1] for p in parts) + n_ends * rppd.c_body / 2
        pins = PIN_CAPS[("sg13g2_inv_1", "A")] * (I if k < N else 1) + (PIN_CAPS[("sg13g2_buf_2", "A")] if k < N else 0)
        net = line.nets[f"t{k}"]
        assert sum(r.ohms for r in net.res) == pytest.approx(r_geo, rel=1e-9, abs=1e-9), k
        assert net.wire_cap() == pytest.approx(c_geo, rel=1e-9, abs=1e-24), k
        assert net.pin_cap() == pytest.approx(pins, rel=1e-12, abs=1e-27), k
        assert sum(r.ohms == rppd.r_ohm for r in net.res) == n_rppd
    d0 = line.nets["d0"]
    assert sum(r.ohms for r in d0.res) == pytest.approx(stage[0], rel=1e-9, abs=1e-9)
    assert d0.wire_cap() == pytest.approx(stage[1], rel=1e-9, abs=1e-24)


# -------------------------------------------------------------------- rppd

def test_rppd_typ_values(rppd):
    # facts: 393.9 ohm (260 ohm/sq x 1 sq + 2 x 70 ohm ends, less the +12 nm width), 0.15 fF body
    assert rppd.r_ohm == pytest.approx(393.9, rel=0.003, abs=0.1)
    assert rppd.c_body * 1e15 == pytest.approx(0.154, rel=0.03, abs=1e-4)
    assert rppd.c_body == pytest.approx(_body_c(0.5, 0.5), rel=2e-3, abs=1e-19)
    assert rppd.c_end == rppd.c_body / 2


def _body_c(w: float, l: float) -> float:
    """rppd body C from the kit's subckt (resistors_mod.lib): per end
    90 aF/um^2 x 0.5 (l + 0.86 um head) w and 25 aF/um x (l + 0.86 + w)."""
    return 2 * (90e-18 * 0.5 * (l + 0.86) * w + 25e-18 * (l + 0.86 + w))


def _hot_shift(r_ohm: float, dt: float) -> float:
    """R(T) - R(27 C) from the kit's res_rppd model (resistors_mod.lib): body
    tc1 170 ppm/K, tc2 0.4 ppm/K^2; the two 70 ohm ends tc1rc -950 ppm/K."""
    r_end = 2 * 35.0 / 0.5
    return (r_ohm - r_end) * (170e-6 * dt + 0.4e-6 * dt ** 2) + r_end * (-950e-6 * dt)


def test_rppd_long_device_and_temperature(kit, rppd, tmp_path):
    long = measure_rppd(kit, Corner(), 0.5, 3.62, tmp_path / "long")
    assert long.r_ohm == pytest.approx(1978, rel=0.003, abs=0.1)
    assert long.c_body == pytest.approx(_body_c(0.5, 3.62), rel=2e-3, abs=1e-19)
    # at 125 C the end resistance's negative tc wins on a short device, the body's on a long one
    hot = measure_rppd(kit, Corner(temp_c=125.0), 0.5, 0.5, tmp_path / "hot")
    hot_long = measure_rppd(kit, Corner(temp_c=125.0), 0.5, 3.62, tmp_path / "hot_long")
    assert hot.r_ohm < rppd.r_ohm and hot_long.r_ohm > long.r_ohm
    assert hot.r_ohm - rppd.r_ohm == pytest.approx(_hot_shift(rppd.r_ohm, 98.0), rel=0.15, abs=0.01)
    assert hot_long.r_ohm - long.r_ohm == pytest.approx(_hot_shift(long.r_ohm, 98.0), rel=0.15, abs=0.01)


def test_rppd_corners_move_the_right_way(kit, rppd, tmp_path):
    bcs = measure_rppd(kit, Corner(res="res_bcs"), 0.5, 0.5, tmp_path / "bcs")
    wcs = measure_rppd(kit, Corner(res="res_wcs"), 0.5, 0.5, tmp_path / "wcs")
    assert bcs.r_ohm < rppd.r_ohm < wcs.r_ohm
    assert bcs.r_ohm == pytest.approx(368.5, rel=0.003, abs=0.1)
    assert wcs.r_ohm == pytest.approx(419.3, rel=0.003, abs=0.1)
    assert bcs.c_body == pytest.approx(rppd.c_body, rel=1e-3, abs=1e-19)   # corners move R only


@pytest.mark.parametrize("factor", (1e3, 1e-3))
def test_one_pin_capacitance_out_of_range_is_named(text, line, tmp_path, factor):
    """One *L pin capacitance of one net a thousand times high (and, apart,
    low) while every other pin is right: the check names that pin and net."""
    from obrin.parasitics.checks import pin_cap_problems
    net, pin = "t2", "tb_t2:A"
    out, cur, hit = [], None, 0
    for raw in text.splitlines():
        tok = raw.split()
        if tok and tok[0] == "*D_NET":
            cur = tok[1]
        if cur == net and tok[:2] == ["*I", pin] and "*L" in tok:
            k = tok.index("*L") + 1
            tok[k] = f"{float(tok[k]) * factor:.6g}"
            raw, hit = " ".join(tok), hit + 1
        out.append(raw)
    assert hit == 1
    spef = read_spef(spef_at(tmp_path, "\n".join(out) + "\n"))
    probs = pin_cap_problems(spef)
    assert len(probs) == 1 and "1 of " in str(probs[0]) and f"e.g. {pin} in net {net} " in str(probs[0]), probs
    assert pin_cap_problems(read_spef(spef_at(tmp_path, text, "good.spef"))) == []


@pytest.mark.parametrize("factor", (1e3, 1e-3))
def test_one_net_rppd_in_another_unit_is_named(text, line, tmp_path, factor):
    """One net's four rppd written 1000x high (and, apart, 1/1000) while every
    other net keeps the header's unit: the file-alone check names that net and
    nothing else; within its 1e-4 window on both sides, and not beyond it."""
    from obrin.parasitics.checks import rppd_unit_problems
    mine = [r for net, r, _, _ in line.rppd_devices if net == "t2"]
    assert len(mine) == 4 and any(net != "t2" for net, _, _, _ in line.rppd_devices)

    def planted(k):
        bad = text
        for r in mine:
            bad = edit_spef(bad, "t2", "*RES", r[1:], scale_value(k))
        return read_spef(spef_at(tmp_path, bad, f"x{k:.9g}.spef"))

    probs = rppd_unit_problems(planted(factor), REL)
    assert len(probs) == 1, probs
    msg = str(probs[0])
    assert "net t2: 4 resistors at " in msg and f"{factor:g}x the rppd's" in msg, msg
    for side in (0.95, -0.95):
        assert len(rppd_unit_problems(planted(factor * (1 + side * REL)), REL)) == 1
    for side in (1.05, -1.05):
        assert rppd_unit_problems(planted(factor * (1 + side * REL)), REL) == []
    assert rppd_unit_problems(read_spef(spef_at(tmp_path, text, "good.spef")), REL) == []
