"""Liberty reading on small made-up files (issue 45, item 8): a function
with an implied AND before `!` (`A !B`) is read, and the timing_sense an arc
leaves out follows from it; a bit of a bus with no capacitance of its own
and none on its bus is refused (OpenSTA would take 0 fF), one the bus or its
own attribute covers is read; an arc related to several pins whose senses
differ is non_unate, whichever pin is named first."""
from __future__ import annotations

from pathlib import Path

import pytest

from obrin.liberty.logic import LogicError, eval_function, unateness
from obrin.liberty.parse import LibertyError
from obrin.liberty.reader import read_liberty_tables

HEADER = """library (made_up) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  lu_table_template (t2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  type (bus2) {
    base_type : array;
    data_type : bit;
    bit_width : 2;
    bit_from : 1;
    bit_to : 0;
    downto : true;
  }
"""


def arc(related: str, sense: str | None = None) -> str:
    """A combinational timing group with its four tables; no timing_sense
    unless given (the function then decides it)."""
    tables = "".join(f"""        {k} (t2x2) {{
          values ("0.02, 0.05", "0.04, 0.07");
        }}
""" for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    s = f"        timing_sense : {sense};\n" if sense else ""
    return f"""      timing () {{
        related_pin : "{related}";
{s}        timing_type : combinational;
{tables}      }}
"""


def gate_cell(name: str, function: str, arcs: list) -> str:
    """A cell of inputs A and B (0.002 pF each) and output Y = function, its
    timing groups `arcs` (related_pin text, one a group)."""
    return f"""  cell ({name}) {{
    area : 5;
    pin (A) {{
      direction : input;
      capacitance : 0.002;
    }}
    pin (B) {{
      direction : input;
      capacitance : 0.002;
    }}
    pin (Y) {{
      direction : output;
      function : "{function}";
      max_capacitance : 0.05;
{"".join(arc(r) for r in arcs)}    }}
  }}
"""


def write(tmp_path: Path, *cells: str) -> Path:
    p = tmp_path / "made_up.lib"
    p.write_text(HEADER + "".join(cells) + "}\n")
    return p


def senses(path: Path, cell: str) -> dict | str:
    """related_pin -> timing_sense of the cell's output Y as read; the
    reader's refusal (its text) if it refuses the file."""
    try:
        lib = read_liberty_tables(path, [cell])
    except LibertyError as e:
        return f"refused: {e}"
    return {a.related_pin: a.timing_sense for a in lib.cells[cell].pins["Y"].timing}


def truth(function: str) -> list | str:
    """The function's value at every pin value, A the high bit; the reason
    it cannot be read, if it cannot."""
    try:
        return [eval_function(function, {"A": a, "B": b}) for a in (0, 1) for b in (0, 1)]
    except LogicError as e:
        return f"not read: {e}"


# ------------------------------------------- an implied AND before `!`

@pytest.mark.parametrize("function,table", [
    ("A !B", [0, 0, 1, 0]), ("A&!B", [0, 0, 1, 0]), ("!A !B", [1, 0, 0, 0]), ("!A B", [0, 1, 0, 0]),
    ("A !(B)", [0, 0, 1, 0]), ("A B'", [0, 0, 1, 0]), ("A !B + B", [0, 1, 1, 1]),
])
def test_an_implied_and_before_not_is_read(function, table):
    """`A !B` is A AND NOT B, as `A&!B`: juxtaposition is AND before `!` as
    before a name; AND binds tighter than OR (`A !B + B` is A OR B)."""
    assert truth(function) == table


@pytest.mark.parametrize("function,expect", [
    ("A !B", {"A": "positive_unate", "B": "negative_unate"}),
    ("!A !B", {"A": "negative_unate", "B": "negative_unate"}),
    ("A&!B", {"A": "positive_unate", "B": "negative_unate"}),
])
def test_a_sense_left_out_follows_an_implied_and_before_not(function, expect, tmp_path):
    """A cell whose output is `A !B`, its arcs without timing_sense: read,
    the arc from A positive_unate and from B negative_unate, as `A&!B`."""
    p = write(tmp_path, gate_cell("andn", function, ["A", "B"]))
    assert senses(p, "andn") == expect


# ------------------------------------------- a bus bit's capacitance

def bus_cell(bus_cap: bool, member: str, member_cap: bool) -> str:
    """A cell with input CLK and an input bus D (type bus2) holding one
    member pin; the bus's and the member's capacitance as asked."""
    bc = "      capacitance : 0.003;\n" if bus_cap else ""
    mc = "        capacitance : 0.001;\n" if member_cap else ""
    return f"""  cell (bus_in) {{
    area : 10;
    pin (CLK) {{
      direction : input;
      capacitance : 0.002;
    }}
    bus (D) {{
      bus_type : bus2;
      direction : input;
{bc}      pin ({member}) {{
{mc}      }}
    }}
  }}
"""


@pytest.mark.parametrize("member", ["D[0]", "D[1]"])
def test_a_bus_bit_without_capacitance_is_refused(member, tmp_path):
    """An input bit of a bus, neither it nor its bus giving a capacitance:
    refused, naming the bit (OpenSTA would take 0 fF without a word)."""
    p = write(tmp_path, bus_cell(bus_cap=False, member=member, member_cap=False))
    with pytest.raises(LibertyError, match=rf"cell bus_in pin D\[{member[2]}\]: an input without capacitance"):
        read_liberty_tables(p)


@pytest.mark.parametrize("bus_cap,member,member_cap", [
    (True, "D[0]", False), (False, "D[0]", True), (True, "D[1]", True), (False, "D[1:0]", False),
])
def test_a_bus_bit_with_a_capacitance_is_read(bus_cap, member, member_cap, tmp_path):
    """A bit whose bus gives a capacitance, a bit with its own, a member
    naming a range of bits: read; a bit's own capacitance is its pin's."""
    p = write(tmp_path, bus_cell(bus_cap, member, member_cap))
    pin = read_liberty_tables(p).cells["bus_in"].pins[member]
    assert pin.direction == "input"
    if member_cap:
        assert pin.capacitance == pytest.approx(0.001e-12, rel=1e-9, abs=1e-20)


# ------------------------------------------- an arc related to several pins

@pytest.mark.parametrize("related", ["A B", "B A"])
@pytest.mark.parametrize("function,expect", [
    ("A&!B", "non_unate"), ("A&B", "positive_unate"), ("!(A|B)", "negative_unate"), ("A^B", "non_unate"),
])
def test_an_arc_related_to_several_pins_takes_every_pins_sense(related, function, expect, tmp_path):
    """One timing group related to A and B, no timing_sense: where the two
    pins' senses differ (A&!B: A positive, B negative) the arc is
    non_unate, in either order of the names; where they agree, their sense."""
    assert {unateness(function, "A"), unateness(function, "B")} == (
        {"positive_unate", "negative_unate"} if function == "A&!B" else {expect})
    p = write(tmp_path, gate_cell("two", function, [related]))
    assert senses(p, "two") == {related: expect}
