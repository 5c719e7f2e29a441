"""Whole timed paths: a chain of the nine cells timed by OpenSTA from OBRIN's
Liberty against an ngspice run of the same chain (its own deck and ngspice's
own `meas`), every net's arrival on both input edges. The chain is a real
path: each cell drives the next through a loaded net, so every table is read
at the slew the cell before made, and the errors of the cells add up.

Arrivals are taken from the driver's output (n0), not the input port: the
port's ideal ramp is not the edge the Liberty declares, and the path is what
is judged, not the port."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from ..liberty.verify import _tcl_path, sta_pin_properties
from ..spice.deck import cell_line
from ..spice.run import header, read_meas, run_deck, template

EDGES = ("rise", "fall")
KEYS = ("max_rise", "max_fall", "min_rise", "min_fall")   # OpenSTA's arrival_<KEY> properties


@dataclass(frozen=True)
class Stage:
    inst: str
    cell: str
    pin: str          # the path's input pin
    out: str          # the output pin
    side: tuple = ()  # (pin, 0 or 1): the side inputs, held so the pin switches the output


# the nine cells in a row, a buf_2 driving the first; side inputs at their
# sensitising values (nand2 B=1, nor2 B=0, a21oi A2=1 B1=0, mux2 A1=0 S=0)
NINE_CHAIN = (
    Stage("u0", "sg13g2_buf_2", "A", "X"),
    Stage("u1", "sg13g2_inv_1", "A", "Y"),
    Stage("u2", "sg13g2_inv_4", "A", "Y"),
    Stage("u3", "sg13g2_buf_8", "A", "X"),
    Stage("u4", "sg13g2_nand2_2", "A", "Y", (("B", 1),)),
    Stage("u5", "sg13g2_nor2_1", "A", "Y", (("B", 0),)),
    Stage("u6", "sg13g2_a21oi_1", "A1", "Y", (("A2", 1), ("B1", 0))),
    Stage("u7", "sg13g2_mux2_1", "A0", "X", (("A1", 0), ("S", 0))),
    Stage("u8", "sg13g2_dlygate4sd3_1", "A", "X"),
    Stage("u9", "sg13g2_inv_1", "A", "Y"),
)


@dataclass(frozen=True)
class Chain:
    stages: tuple = NINE_CHAIN
    slew: float = 100e-12      # the input's 20-80 % slew (s)
    net_c: float = 10e-15      # each inner net's wire C (F)
    out_c: float = 20e-15      # the output port's load (F)

    def nets(self) -> list:
        """Each stage's output net: n0 .. n(k-1), the last one the port y."""
        k = len(self.stages)
        return [f"n{i}" for i in range(k - 1)] + ["y"]

    def inverting(self, negative: dict) -> list:
        """For each net, whether the edge there is the input's inverted;
        negative: cell -> its arc is negative_unate."""
        out, inv = [], False
        for s in self.stages:
            inv ^= negative[s.cell]
            out.append(inv)
        return out


def verilog(chain: Chain) -> str:
    nets = chain.nets()
    inner = [n for n in nets if n != "y"]
    lines = ["module path (a, hi, lo, y);", "  input a, hi, lo; output y;",
             f"  wire {', '.join(inner)};"]
    src = "a"
    for s, net in zip(chain.stages, nets):
        conn = [f".{s.pin}({src})", f".{s.out}({net})"]
        conn += [f".{p}({'hi' if v else 'lo'})" for p, v in s.side]
        lines.append(f"  {s.cell} {s.inst} ({', '.join(conn)});")
        src = net
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_arrivals(lib_path, chain: Chain, run_dir) -> dict:
    """OpenSTA's arrivals (s) at every net of the chain from OBRIN's Liberty:
    net -> {max_rise, max_fall, min_rise, min_fall}; the side ports held by
    case analysis. min and max differ by the pins' capacitance ranges."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    v = run_dir / "path.v"
    v.write_text(verilog(chain))
    nets = chain.nets()
    setup = [f"read_liberty {_tcl_path(lib_path)}", f"read_verilog {_tcl_path(v)}", "link_design path",
             "set_cmd_units -time ns -capacitance pF",
             f"set_input_transition {chain.slew * 1e9:.9g} [get_ports a]",
             "set_case_analysis 1 [get_ports hi]", "set_case_analysis 0 [get_ports lo]",
             f"set_load {chain.out_c * 1e12:.9g} [get_ports y]"]
    setup += [f"set_load {chain.net_c * 1e12:.9g} [get_nets {n}]" for n in nets if n != "y"]
    pins = {f"{s.inst}/{s.out}": n for s, n in zip(chain.stages, nets)}
    got = sta_pin_properties(setup, list(pins), tuple(f"arrival_{k}" for k in KEYS), run_dir,
                             "path_sta")
    return {n: {k: got[p][f"arrival_{k}"] * 1e-9 for k in KEYS} for p, n in pins.items()}


def spice_arrivals(kit, corner, chain: Chain, run_dir, name: str = "path") -> dict:
    """ngspice's 50 % crossings of every net after the input's rise and fall,
    from the input's own 50 % crossing: net -> {input edge: seconds}."""
    vdd = corner.vdd
    ramp = chain.slew / 0.6                      # 0-100 % of a linear edge
    t_r0, hold = 0.1e-9, 6e-9
    t_f0 = t_r0 + ramp + hold
    t_stop = t_f0 + ramp + hold
    pwl = (f"0 0 {t_r0:.6e} 0 {t_r0 + ramp:.6e} {vdd:g} {t_f0:.6e} {vdd:g} "
           f"{t_f0 + ramp:.6e} 0 {t_stop:.6e} 0")
    cells, src = [], "a"
    for s, net in zip(chain.stages, chain.nets()):
        pins = {s.pin: src, s.out: net, **{p: ("vdd" if v else "lo") for p, v in s.side}}
        cells.append(cell_line(s.inst, s.cell, pins))
        src = net
    caps = [f"C{n} {n} 0 {chain.net_c:.6e}" for n in chain.nets() if n != "y"]
    caps.append(f"Cy y 0 {chain.out_c:.6e}")
    caps.append("VLO lo 0 0")
    out = f"{name}.meas"
    meas = []
    for n in ["a", *chain.nets()]:
        for k, e in ((1, "rise"), (2, "fall")):
            meas += [f"meas tran {n}_{e} when v({n})={0.5 * vdd:.6g} cross={k}",
                     f'echo "{n}_{e} $&{n}_{e}" >> {out}']
    deck = template("path_chain.sp").substitute(
        header=header(f"OBRIN path check {name}", corner), what=f"{len(chain.stages)} cells",
        net_ff=f"{chain.net_c * 1e15:g}", out_ff=f"{chain.out_c * 1e15:g}",
        slew_note=f"{chain.slew * 1e12:g} ps 20-80 %", vdd=f"{vdd:g}", pwl=pwl,
        cells="\n".join(cells), caps="\n".join(caps), tstep="1p", tstop=f"{t_stop:.6e}",
        measures="\n".join(meas))
    run = run_deck(kit, Path(run_dir), name, deck, meas=[out])
    m = run.tables[out]
    got = {}
    for n in chain.nets():
        got[n] = {e: m[f"{n}_{e}"] - m[f"a_{e}"] for e in EDGES}
    return got


def path_table(lib, lib_path, kit, corner, chain: Chain, run_dir,
               spice: dict | None = None) -> pd.DataFrame:
    """A row per net and input edge: the edge there, OpenSTA's max and min
    arrivals and ngspice's, all from n0 (the driver's output), and each
    cell's own delay (the step from the net before). `spice`: the chain's
    spice_arrivals, when already run (they do not depend on the Liberty)."""
    sense = {s.cell: lib.cells[s.cell].arc(s.pin).timing_sense == "negative_unate"
             for s in chain.stages}
    inverted = chain.inverting(sense)
    sta = sta_arrivals(lib_path, chain, Path(run_dir) / "sta")
    sp = spice if spice is not None else spice_arrivals(kit, corner, chain, Path(run_dir) / "spice")
    nets = chain.nets()
    rows = []
    for e in EDGES:
        other = "fall" if e == "rise" else "rise"
        edge_at = {n: (other if inv else e) for n, inv in zip(nets, inverted)}
        n0 = nets[0]
        for n in nets[1:]:
            row = {"net": n, "input_edge": e, "edge": edge_at[n],
                   "spice_ps": (sp[n][e] - sp[n0][e]) * 1e12}
            for m in ("max", "min"):
                t0 = sta[n0][f"{m}_{edge_at[n0]}"]
                row[f"sta_{m}_ps"] = (sta[n][f"{m}_{edge_at[n]}"] - t0) * 1e12
            rows.append(row)
    df = pd.DataFrame(rows)
    for m in ("max", "min"):
        # each cell's own delay: the arrival's step from the net before
        first = df["net"] == nets[1]
        df[f"stage_{m}_ps"] = df[f"sta_{m}_ps"].diff().where(~first, df[f"sta_{m}_ps"])
    df["stage_spice_ps"] = df["spice_ps"].diff().where(~(df["net"] == nets[1]), df["spice_ps"])
    return df


def path_gate(df: pd.DataFrame, rel: float):
    """Every net's arrival along the path and every cell's own delay against
    ngspice's (spec.toml [limits] path_rel): the max within `rel` either way;
    the min no later than `rel` past ngspice's. The min is a bound from
    below: OpenSTA takes the fastest of a pin's `when` states there (mux2_1
    A0 falls 17 % faster with A1 high than in the path's state A1 low), while
    ngspice runs the one state the path holds."""
    from .gates import rel_abs_gate
    vals, refs = {}, {}
    for r in df.itertuples():
        for what, ref in (("arrival", r.spice_ps), ("stage", r.stage_spice_ps)):
            col = "sta" if what == "arrival" else "stage"
            key = f"{what} {r.net} {r.edge} (input {r.input_edge})"
            vals[f"{key} max"], refs[f"{key} max"] = getattr(r, f"{col}_max_ps"), ref
            # one-sided: earlier than ngspice is no error for a min
            vals[f"{key} min"], refs[f"{key} min"] = max(getattr(r, f"{col}_min_ps"), ref), ref
    return rel_abs_gate("whole path (OpenSTA from OBRIN's Liberty vs ngspice)", vals, refs, rel, 0.0,
                        "ps")


def main(argv=None) -> int:
    """python -m obrin.checks.paths [--liberty FILE] [--run-dir DIR]: the
    chain timed from a Liberty of OBRIN's (default: the committed sample, tt
    27 C 1.2 V) against ngspice; the table and the gate's verdict."""
    import argparse
    from ..charz.cells import CELLS
    from ..kit.corner import Corner
    from ..kit.pdk import load_kit
    from ..liberty import samples_path
    from ..liberty.reader import read_liberty_tables
    from ..spec import limits
    ap = argparse.ArgumentParser(description=main.__doc__.split("\n")[0])
    ap.add_argument("--liberty", default=None)
    ap.add_argument("--run-dir", default="runs/paths")
    args = ap.parse_args(argv)
    lib_path = Path(args.liberty) if args.liberty else samples_path()
    lib = read_liberty_tables(lib_path, list(CELLS))
    corner = Corner("mos_tt", "res_typ", 27.0, 1.2)
    df = path_table(lib, lib_path, load_kit(), corner, Chain(), args.run_dir)
    g = path_gate(df, limits()["path_rel"])
    # the printed table: the arrival's and each cell's own delay's error, in % of ngspice
    shown = df.assign(max_err_pct=100 * (df["sta_max_ps"] / df["spice_ps"] - 1),
                      stage_max_err_pct=100 * (df["stage_max_ps"] / df["stage_spice_ps"] - 1),
                      min_err_pct=100 * (df["sta_min_ps"] / df["spice_ps"] - 1))
    with pd.option_context("display.width", 200):
        print(shown.round(2).to_string(index=False))
    w = g.worst()
    print(f"{'PASS' if g.ok else 'FAIL'}: worst {g.describe(w)}")
    return 0 if g.ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
