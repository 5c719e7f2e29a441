"""OpenSTA reads the sample's capacitance ranges: min and max arrivals differ
on a small chain (each net's load taken from the receiving pin's range), and
with the ranges taken out they are the same again (the three-cell file of
before had none)."""
import copy
import re

import pytest

from obrin.liberty.reader import read_liberty_tables
from obrin.liberty.verify import run_sta
from obrin.liberty.writer import write_liberty

NETLIST = """module chain (a, y);
  input a; output y;
  wire n1, n2;
  sg13g2_inv_1 u1 (.A(a), .Y(n1));
  sg13g2_inv_4 u2 (.A(n1), .Y(n2));
  sg13g2_nand2_2 u3 (.A(n2), .B(a), .Y(y));
endmodule
"""


def arrivals(lib, tmp_path) -> dict:
    """pin -> (max_rise, min_rise, max_fall, min_fall) in ns from OpenSTA."""
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "chain.v").write_text(NETLIST)
    lines = [f"read_liberty {{{lib}}}", "read_verilog chain.v", "link_design chain",
             "set_input_transition 0.1 [all_inputs]", "set_load 0.005 [get_ports y]",
             "sta::find_timing 1"]
    for p in ("u2/A", "u3/A"):
        props = " ".join(f"[get_property [get_pins {p}] arrival_{m}_{e}]"
                         for e in ("rise", "fall") for m in ("max", "min"))
        lines.append(f'puts "OBRIN_PIN {p} {props}"')
    rc, out = run_sta("\n".join(lines) + "\n", tmp_path, "ranges")
    assert rc == 0, out
    got = {m.group(1): tuple(float(x) for x in m.group(2).split())
           for m in re.finditer(r"^OBRIN_PIN (\S+) (.+)$", out, re.M)}
    assert set(got) == {"u2/A", "u3/A"}, out
    return got


def test_min_and_max_arrivals_differ_by_the_ranges(liberty_path, tmp_path):
    got = arrivals(liberty_path, tmp_path / "ranges")
    for pin, (max_r, min_r, max_f, min_f) in got.items():
        # at least 3 % apart: the receiving pins' ranges span 10-25 %
        assert min_r < 0.97 * max_r and min_f < 0.97 * max_f, (pin, got[pin])
    lib = read_liberty_tables(liberty_path)
    flat = copy.deepcopy(lib)
    for cell in flat.cells.values():
        for pin in cell.inputs:
            pin.rise_capacitance_range = pin.fall_capacitance_range = None
    none = arrivals(write_liberty(flat, tmp_path / "no_ranges.lib"), tmp_path / "none")
    for pin, (max_r, min_r, max_f, min_f) in none.items():
        assert min_r == pytest.approx(max_r, rel=1e-6, abs=1e-9)
        assert min_f == pytest.approx(max_f, rel=1e-6, abs=1e-9)
