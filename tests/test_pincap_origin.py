"""Where an extracted pin's capacitance comes from (obrin.charz.pincap_origin):
the netlist variants it writes and Magic's capacitors by class, on a
made-up extracted cell (the ngspice measurement itself runs in
`python -m obrin.checks.extracted`, reports/shipped_extracted.md)."""
from types import SimpleNamespace

import pytest

from obrin.charz.pincap_origin import CLASSES, cap_classes, variant_subckt

CELL = """* made up
.subckt sg13g2_inv_1 Y A VDD VSS
XM1 Y A VSS VSS sg13_lv_nmos l=1.3e-07 pre_layout=1 w=7.4e-07
XM2 Y A VDD VDD sg13_lv_pmos l=1.3e-07 pre_layout=1 w=1.12e-06
Cpar0 A VSS 1.5e-16
Cpar1 A Y 7e-17
.ends sg13g2_inv_1
"""


@pytest.mark.parametrize("pre, caps", [(0, True), (1, False), (0, False)])
def test_a_variant_sets_pre_layout_on_every_device_and_keeps_or_drops_the_capacitors(pre, caps):
    text = variant_subckt(CELL, "sg13g2_inv_1", "v_x", pre, caps)
    lines = [l for l in text.splitlines() if not l.startswith("*")]
    assert lines[0] == ".subckt v_x Y A VDD VSS" and lines[-1] == ".ends"
    dev = [l for l in lines if l.startswith("XM")]
    assert len(dev) == 2 and all(f" pre_layout={pre} " in l for l in dev)
    assert sum(l.startswith("Cpar") for l in lines) == (2 if caps else 0)


def test_a_device_without_pre_layout_is_refused():
    with pytest.raises(ValueError, match="pre_layout"):
        variant_subckt(CELL.replace(" pre_layout=1", "", 1), "sg13g2_inv_1", "v", 1, True)


def test_magic_capacitors_by_the_node_at_their_other_end():
    """To VSS, VDD, the output, another input, an internal node; a
    capacitor not on the pin counted nowhere."""
    ex = SimpleNamespace(caps=[("A", "VSS", 1e-16), ("VDD", "A", 2e-16), ("A", "Y", 3e-16), ("B", "A", 4e-16),
                               ("A", "a_41_304#", 5e-16), ("Y", "VSS", 9e-16)])
    got = cap_classes(ex, "A", "Y", ["A", "B"])
    assert list(got) == list(CLASSES)
    assert got == pytest.approx({"VSS": 1e-16, "VDD": 2e-16, "output": 3e-16, "other inputs": 4e-16,
                                 "internal": 5e-16}, abs=1e-22)
