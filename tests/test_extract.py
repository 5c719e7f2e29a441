"""The nine cells extracted from the kit's GDS (obrin.layout.extract): each
matches the kit's CDL in netgen (devices, connections, w and l) with the
kit's pin order and its parasitic capacitance; a changed width or length, a
missing device, a netlist line of another kind and a report without a
verdict each fail, named."""
import re
import shutil

import pytest

from obrin.charz.cells import CELLS
from obrin.environment import EnvironmentMissing
from obrin.layout import extract
from obrin.layout.extract import ExtractError, extract_cells, lvs_cell, parse_extracted
from obrin.kit.pdk import load_kit
from obrin.spice.deck import CELL_PINS


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    return extract_cells(load_kit(), list(CELLS), tmp_path_factory.mktemp("extract"))


def test_every_cell_matches_the_kits_cdl(extracted):
    kit = load_kit()
    assert sorted(extracted) == sorted(CELLS)
    cdl = (kit.root / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl").read_text()
    for cell, ex in extracted.items():
        assert ex.lvs is not None and ex.lvs.match, cell
        # the kit's subcircuit name and pin order (power last), whatever Magic's order
        assert ex.ports == (*CELL_PINS[cell], "VDD", "VSS"), cell
        assert ex.path.read_text().splitlines()[1] == f".subckt {cell} {' '.join(ex.ports)}"
        # Magic writes a finger a device: never fewer than the CDL's devices
        body = re.search(rf"(?msi)^\.subckt {cell}\b.*?^\.ends", cdl).group(0)
        n_cdl = len(re.findall(r"(?m)^M", body))
        assert len(ex.devices) >= n_cdl > 0, cell
        # every device the kit's own MOS, with the CDL's lengths
        lengths = {round(float(x) * 1e-9, 12) for x in re.findall(r"\bl=([\d.]+)n", body)}
        assert lengths and {m for _, m, _, _ in ex.devices} <= {"sg13_lv_nmos", "sg13_lv_pmos"}
        assert {round(p["l"], 12) for _, _, p, _ in ex.devices} == lengths, cell
        out = CELL_PINS[cell][0]
        # the output net carries parasitic C: a few tenths of a fF to a few fF
        assert 0.2e-15 < ex.cap_on(out) < 5e-15, (cell, ex.cap_on(out))


def test_a_bigger_cell_carries_more_capacitance(extracted):
    """inv_4 and buf_8 drive more and are larger than inv_1 and buf_2."""
    assert extracted["sg13g2_inv_4"].cap_on("Y") > 2 * extracted["sg13g2_inv_1"].cap_on("Y")
    assert extracted["sg13g2_buf_8"].cap_on("X") > 2 * extracted["sg13g2_buf_2"].cap_on("X")


@pytest.mark.parametrize("change, topology, props", [
    ("w", True, True),          # one device's width 10 % more
    ("l", True, True),          # one device's length 0.15 um
    ("drop", False, False),     # one device gone
])
def test_a_changed_netlist_fails_lvs(extracted, tmp_path, change, topology, props):
    kit = load_kit()
    src = extracted["sg13g2_nor2_1"].path
    lines = src.read_text().splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("X"))
    if change == "w":
        lines[k] = re.sub(r"w=(\S+)", lambda m: f"w={float(m.group(1)) * 1.1:.6g}", lines[k])
    elif change == "l":
        lines[k] = re.sub(r"l=(\S+)", "l=1.5e-07", lines[k])
    else:
        del lines[k]
    bad = tmp_path / "nor2_1.sub"
    bad.write_text("\n".join(lines) + "\n")
    got = lvs_cell(kit, "sg13g2_nor2_1", bad, tmp_path / "lvs")
    assert not got.match and got.topology is topology
    if topology:
        assert got.property_errors is props


def test_a_report_without_a_verdict_is_an_error(extracted, tmp_path, monkeypatch):
    def no_verdict(cmd, cwd, env, log, what):
        out = cmd[-1]
        open(out, "w").write("Subcircuit summary:\n(no final line)\n")
    monkeypatch.setattr(extract, "_run", no_verdict)
    with pytest.raises(ExtractError, match=r"has no 'Final result' line"):
        lvs_cell(load_kit(), "sg13g2_inv_1", extracted["sg13g2_inv_1"].path, tmp_path)

    def no_report(cmd, cwd, env, log, what):
        pass
    monkeypatch.setattr(extract, "_run", no_report)
    with pytest.raises(ExtractError, match=r"netgen wrote no report"):
        lvs_cell(load_kit(), "sg13g2_inv_1", extracted["sg13g2_inv_1"].path, tmp_path)


@pytest.mark.parametrize("line, words", [
    ("R0 Y a 12.5", "is not a MOS device or a capacitor"),
    ("C9 Y VSS 0.2q", "'0.2q' is not a number"),
    ("X9 Y A VSS VSS sg13_lv_nmos w=abc", "'abc' is not a number"),
])
def test_a_netlist_line_of_another_kind_is_named(extracted, tmp_path, line, words):
    src = extracted["sg13g2_inv_1"].path.read_text().splitlines()
    src.insert(3, line)
    bad = tmp_path / "inv.spice"
    bad.write_text("\n".join(src) + "\n")
    with pytest.raises(ExtractError) as e:
        parse_extracted(bad, "sg13g2_inv_1")
    assert f"{bad}:4" in str(e.value) and words in str(e.value)


def test_no_magic_on_path_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(EnvironmentMissing, match="Magic is not on PATH"):
        extract_cells(load_kit(), ["sg13g2_inv_1"], tmp_path / "x")
    assert shutil.which("magic") is None


def test_the_same_layout_gives_the_same_file(extracted, tmp_path):
    """Magic's element order differs run to run; the written cell does not
    (a library part's corner records its sha256), and every device is given
    pre_layout=1, written out (the device's own overlap, which Magic's
    rules do not extract)."""
    again = extract_cells(load_kit(), ["sg13g2_buf_2", "sg13g2_mux2_1"], tmp_path, lvs=False)
    for cell, ex in again.items():
        assert ex.path.read_bytes() == extracted[cell].path.read_bytes(), cell
        devices = [l for l in ex.path.read_text().splitlines() if l.startswith("X")]
        assert devices and all(" pre_layout=1 " in f"{l} " for l in devices), cell
