"""The SPEF part of the bad-input corpus, made from line4's good SPEF.

    python tests/spef_corpus.py            # tests/cases/bad/spef/ from tests/cases/line4/line4.spef
    python tests/spef_corpus.py --base     # first the good SPEF again, from the corner library

The good SPEF is the flow's own (write_spef on line4's built line, with the
corner library in runs/lib/). Each bad file is one fault, edited into it by
hand-like text edits; its first lines say the fault and the regex its error
must match (`// expect: :LINE: ...`, the line where `obrin check` must point).
A file that cannot hold a comment (binary, gzip, not UTF-8) has the regex in
a sidecar `<file>.expect`. A fault only the case's extraction can show has
`// with-case: line4`: `obrin check tests/cases/line4 FILE` catches it, the
file alone reads clean. tests/test_check_cmd.py checks that the committed
files are what this script makes.
"""
from __future__ import annotations

import gzip
import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent
BASE = TESTS / "cases" / "line4" / "line4.spef"
OUT = TESTS / "cases" / "bad" / "spef"


def find(lines: list, text: str, start: int = 0) -> int:
    """Index of the one line equal to `text` (after `start`)."""
    hits = [i for i, ln in enumerate(lines) if ln == text and i >= start]
    assert len(hits) == 1, (text, hits)
    return hits[0]


def net_span(lines: list, net: str) -> tuple:
    """(index of *D_NET net, index of its *END)."""
    a = next(i for i, ln in enumerate(lines) if ln.startswith(f"*D_NET {net} "))
    return a, lines.index("*END", a)


def in_net(lines: list, net: str, text: str) -> int:
    a, b = net_span(lines, net)
    hits = [i for i in range(a, b) if lines[i] == text]
    assert len(hits) == 1, (net, text, hits)
    return hits[0]


def replace(lines, i, new) -> list:
    out = list(lines)
    out[i] = new
    return out


def set_total(lines, net, total) -> list:
    a, _ = net_span(lines, net)
    return replace(lines, a, f"*D_NET {net} {total}")


# Each fault: (file, what, edit) with edit(lines) -> (lines, index of the line
# the error must name, regex after ':LINE: ').

def negative_r(L):
    i = in_net(L, "t2", "7 t2:5 t2:6 394.148")
    return replace(L, i, "7 t2:5 t2:6 -394.148"), i, r"net t2: resistor R7 t2:5-t2:6 = -394\.148 ohm, not > 0"


def zero_r(L):
    i = in_net(L, "d0", "2 d0:1 d0:2 4.944")
    return replace(L, i, "2 d0:1 d0:2 0"), i, r"net d0: resistor R2 d0:1-d0:2 = 0 ohm, not > 0"


def r_underscore(L):
    i = in_net(L, "in", "1 in drv:A 0.84375")
    return replace(L, i, "1 in drv:A 0_84375"), i, r"'0_84375' is not a number as SPEF writes one"


def r_fullwidth(L):
    i = in_net(L, "in", "1 in drv:A 0.84375")
    return (replace(L, i, "1 in drv:A \uff10.\uff18\uff14\uff13\uff17\uff15"), i,
            "'\uff10.\uff18\uff14\uff13\uff17\uff15' is not a number as SPEF writes one")


def negative_c(L):
    i = in_net(L, "in", "1 in 0.034392")
    return replace(L, i, "1 in -0.034392"), i, r"net in: capacitance at in = -0\.034392 fF, not > 0"


def zero_c(L):
    i = in_net(L, "t3", "3 t3:2 0.446496")
    return replace(L, i, "3 t3:2 0"), i, r"net t3: capacitance at t3:2 = 0 fF, not > 0"


def isolated_cap(L):
    i = in_net(L, "d0", "2 d0:2 0.446496") + 1
    return L[:i] + ["3 d0:77 0.2"] + L[i:], i, r"net d0: node d0:77 is isolated: its C 0\.2 fF touches no resistor"


def broken_ladder(L):
    i = in_net(L, "t1", "9 t1:7 t1:8 394.148")
    return L[:i] + L[i + 1:], in_net(L, "t1", "*I tb_t1_3:A I *L 2.76584 *D sg13g2_inv_1"), \
        r"net t1: load pin tb_t1_3:A is not reached from driver s1:X"


def empty_res(L):
    a, b = net_span(L, "d0")
    r = L.index("*RES", a)
    return L[:r + 1] + L[b:], r, r"net d0: \*RES is empty: no resistive path from driver drv:X to its load pins s1:A"


def node_typo(L):
    i = in_net(L, "t1", "13 t1:11 t1:12 1.545")
    return replace(L, i, "13 t1:11 tl:12 1.545"), i, \
        r"net t1: tl:12 is not a pin of its \*CONN, a port or an internal node t1:N"


def conn_typo(L):
    i = in_net(L, "t1", "*I tb_t1_2:A I *L 2.76584 *D sg13g2_inv_1")
    return replace(L, i, "*I tb_tl_2:A I *L 2.76584 *D sg13g2_inv_1"), i, \
        r"net t1: load pin tb_tl_2:A is not reached from driver s1:X"


def pf_over_ff(L):
    i = find(L, "*C_UNIT 1 FF")
    return replace(L, i, "*C_UNIT 1 PF"), i, \
        r"\*C_UNIT 1 PF: 18 of 18 \*L pin capacitances lie outside 0\.1 fF-100 fF, e\.g\. drv:A in net in " \
        r"\(line \d+\) = 2448\.16 fF: fF numbers under a PF unit\?"


def kohm_over_ohm(L):
    i = find(L, "*R_UNIT 1 OHM")
    return replace(L, i, "*R_UNIT 1 KOHM"), i, \
        r"\*R_UNIT 1 KOHM: no resistor has the rppd's 394\.148 ohm \(header note, line \d+\); 12 have 1000x " \
        r"it, .*: ohm numbers under a KOHM unit\?"


def cut_at_net(L):
    a, _ = net_span(L, "o_t3_2")
    return L[:a], find(L, "o_t3_2 O"), r"port o_t3_2 is in no \*D_NET: the file is cut short"


def truncated_in_net(L):
    i = in_net(L, "t3", "12 t3:1 t3:11 20")
    return L[:i], i - 1, r"file ends inside \*D_NET t3 \(no \*END\)"


def dropped_load(L):
    i = in_net(L, "t2", "*I tb_t2_1:A I *L 2.76584 *D sg13g2_inv_1")
    out = L[:i] + L[i + 1:]
    return out, in_net(out, "t2", "17 t2:14 tb_t2_1:A 20"), \
        r"net t2: tb_t2_1:A is not a pin of its \*CONN, a port or an internal node t2:N"


def stray_r(L):
    i = in_net(L, "t3", "23 t3:18 tb_t3_3:A 20") + 1
    return L[:i] + ["24 t3:6 t3:99 5"] + L[i:], i, \
        r"net t3: node t3:99 ends resistor R24 \(5 ohm\) with no C, no pin and no join"


def wrong_d_cell(L):
    i = in_net(L, "t2", "*I s3:A I *L 2.44816 *D sg13g2_buf_2")
    return replace(L, i, "*I s3:A I *L 2.44816 *D sg13g2_buf_8"), \
        in_net(L, "t3", "*I s3:X O *D sg13g2_buf_2"), \
        rf"net t3: instance s3 is \*D sg13g2_buf_2 at pin s3:X, but \*D sg13g2_buf_8 at line {i + 3}"


def total_c_x100(L):
    a, _ = net_span(L, "t2")
    return set_total(L, "t2", "1640.58"), a, \
        r"net t2: \*D_NET total C 1640\.58 fF, but its \*CAP and \*L sum to 16\.4058 fF \(ratio 99\.9999\)"


def delimiter(L):
    i = find(L, "*DELIMITER :")
    return replace(L, i, "*DELIMITER ."), i, r"\*DELIMITER must be ':' \(OBRIN's node names are instance:pin and net:N"


# only the case's extraction shows these: the file alone is consistent

def missing_dnet(L):
    a, b = net_span(L, "d0")
    return L[:a] + L[b + 2:], find(L, '*DESIGN "line4"'), r"SPEF lacks \*D_NET for d0, a net of case line4's extraction"


def dropped_load_whole(L):
    i = in_net(L, "t1", "*I tb_t1_2:A I *L 2.76584 *D sg13g2_inv_1")
    r = in_net(L, "t1", "20 t1:16 tb_t1_2:A 20")
    out = set_total(L, "t1", "13.5629")         # 16.3287 less the pin's 2.76584 fF
    out = out[:i] + out[i + 1:r] + out[r + 1:]
    return out, net_span(out, "t1")[0] + 1, \
        r"net t1: load pin tb_t1_2:A of the extraction is not in \*CONN \(a dropped load\)"


def stray_r_parallel(L):
    i = in_net(L, "t1", "23 t1:18 tb_t1_3:A 20") + 1
    return L[:i] + ["24 t1:2 t1:3 4.944"] + L[i:], i, \
        r"net t1: resistor R24 t1:2-t1:3 = 4\.944 ohm is not in the extraction"


def wrong_d_cell_whole(L):
    i = in_net(L, "t2", "*I tb_t2_1:A I *L 2.76584 *D sg13g2_inv_1")
    j = in_net(L, "o_t2_1", "*I tb_t2_1:Y O *D sg13g2_inv_1")
    out = replace(replace(L, i, "*I tb_t2_1:A I *L 2.76584 *D sg13g2_buf_2"), j,
                  "*I tb_t2_1:Y O *D sg13g2_buf_2")
    return out, i, r"net t2: tb_t2_1:A \*D sg13g2_buf_2, but the case's instance tb_t2_1 is sg13g2_inv_1"


def total_c_x100_whole(L):
    a, b = net_span(L, "o_t2")
    out = set_total(L, "o_t2", "6.8784")
    i, j = in_net(L, "o_t2", "1 tb_t2:Y 0.034392"), in_net(L, "o_t2", "2 o_t2 0.034392")
    out = replace(replace(out, i, "1 tb_t2:Y 3.4392"), j, "2 o_t2 3.4392")
    return out, i, r"net o_t2: C at tb_t2:Y = 3\.4392 fF, extraction 0\.034392 fF \(ratio 100\)"


EXTRA = 2000


def extra_nets(L):
    add = []
    for k in range(1, EXTRA + 1):
        add += ["", f"*D_NET x{k} 2.4", "*CONN", f"*I a{k}:X O", f"*I b{k}:A I *L 2.4", "*RES",
                f"1 a{k}:X b{k}:A 10", "*END"]
    return L + add, len(L) + 1, rf"{EXTRA} nets are not in case line4's extraction: x1, x2, x3, \.\.\. x{EXTRA}"


FAULTS = [
    ("negative_r", "a negative R", negative_r),
    ("zero_r", "a zero R", zero_r),
    ("r_underscore", "a resistance written 0_84375 (Python's float() takes it, OpenSTA does not)",
     r_underscore),
    ("r_fullwidth", "a resistance in full-width digits (Python's float() takes them, OpenSTA does not)",
     r_fullwidth),
    ("negative_c", "a negative C", negative_c),
    ("zero_c", "a zero C", zero_c),
    ("isolated_cap", "a C on a node no resistor touches", isolated_cap),
    ("broken_ladder", "one rppd of t1's ladder gone: the chain no longer reaches tb_t1_3", broken_ladder),
    ("empty_res", "d0's *RES empty", empty_res),
    ("node_typo", "t1:12 typed tl:12 in a resistor", node_typo),
    ("conn_typo", "tb_t1_2:A typed tb_tl_2:A in *CONN", conn_typo),
    ("pf_over_ff", "*C_UNIT 1 PF over fF numbers", pf_over_ff),
    ("kohm_over_ohm", "*R_UNIT 1 KOHM over ohm numbers", kohm_over_ohm),
    ("cut_at_net", "the file cut at the *D_NET o_t3_2 boundary", cut_at_net),
    ("truncated_in_net", "the file cut inside *D_NET t3", truncated_in_net),
    ("dropped_load", "tb_t2_1:A's *CONN entry dropped, its resistor kept", dropped_load),
    ("stray_r", "a resistor to a node nothing else names", stray_r),
    ("wrong_d_cell", "*D of s3:A sg13g2_buf_8, s3:X still sg13g2_buf_2", wrong_d_cell),
    ("total_c_x100", "t2's *D_NET total C x100", total_c_x100),
    ("delimiter", "*DELIMITER . over names written with :", delimiter),
    ("missing_dnet", "*D_NET d0 dropped whole", missing_dnet),
    ("dropped_load_whole", "tb_t1_2:A dropped with its resistor, the total C made to agree", dropped_load_whole),
    ("stray_r_parallel", "a resistor in parallel with t1's R3", stray_r_parallel),
    ("wrong_d_cell_whole", "tb_t2_1 given *D sg13g2_buf_2 at both its pins", wrong_d_cell_whole),
    ("total_c_x100_whole", "o_t2's *CAP and total C x100, consistently", total_c_x100_whole),
    ("extra_nets", f"{EXTRA} nets the case does not have", extra_nets),
]
WITH_CASE = {"missing_dnet", "dropped_load_whole", "stray_r_parallel", "wrong_d_cell_whole",
             "total_c_x100_whole", "extra_nets"}


def corpus(base: str) -> dict:
    """file name -> bytes: every fault of FAULTS, and the three that are not text."""
    L = base.split("\n")
    assert L[-1] == ""
    L = L[:-1]
    out = {}
    for name, what, edit in FAULTS:
        lines, at, regex = edit(list(L))
        head = [f"// fault: {what}"]
        if name in WITH_CASE:
            head.append("// with-case: line4")
        head.append("")        # the expect line, known once its line is
        no = at + len(head) + 1
        head[-1] = f"// expect: :{no}: {regex}"
        assert lines != L
        out[f"{name}.spef"] = "\n".join(head + lines + [""]).encode()
    # not text: the regex in a sidecar
    out["binary.spef"] = b"\x7fELF\x02\x01\x01\x00" + bytes((i * 37 + 11) % 256 for i in range(248))
    out["binary.spef.expect"] = rb":1: binary data \(a NUL byte at offset 7\), not SPEF text" + b"\n"
    out["gzip.spef"] = gzip.compress(base.encode(), mtime=0)
    out["gzip.spef.expect"] = rb":1: gzip-compressed data, not SPEF text" + b"\n"
    i = in_net(L, "t1", "*CAP")
    note = "// ladder link 0.8 "
    raw = L[:i] + [note + "\udcb5m"] + L[i:]       # a latin-1 micro sign
    out["non_utf8.spef"] = "\n".join(raw + [""]).encode("utf-8", "surrogateescape")
    out["non_utf8.spef.expect"] = (f":{i + 1}: byte 0xb5 at column {len(note) + 1} is not UTF-8, "
                                    f"as SPEF text must be\n").encode()
    out["README.md"] = readme().encode()
    return out


def readme() -> str:
    rows = [(f"{n}.spef", what, "only the case's extraction" if n in WITH_CASE else "the file alone")
            for n, what, _ in FAULTS]
    rows += [("binary.spef", "binary bytes (an ELF header)", "the file alone"),
             ("gzip.spef", "the good SPEF gzip-compressed", "the file alone"),
             ("non_utf8.spef", "a latin-1 byte in a comment", "the file alone")]
    out = ["# SPEF bad-input corpus", "",
           "Made by `python tests/spef_corpus.py` from `tests/cases/line4/line4.spef` (the flow's",
           "own SPEF of line4); checked by tests/test_check_cmd.py. Each file's `expect:` line",
           "(or `<file>.expect`) holds the regex its `obrin check` output must match; a file with",
           "`with-case: line4` is checked as `obrin check tests/cases/line4 FILE` and reads clean alone.",
           "",
           "Units in the file alone: every *L pin C read with *C_UNIT lies in 0.1-100 fF (sg13g2 input",
           "pins are 1.5-10 fF, a wrong unit is 1000x off); some resistor equals the rppd R of OBRIN's",
           "header note under *R_UNIT. A stray or mistyped node is found by its dangling end (no C, no",
           "pin, no `// join` note) or its name (not a *CONN pin, a port, or this net's net:N).", "",
           "| file | fault | shown by |", "|---|---|---|"]
    out += [f"| {f} | {w} | {b} |" for f, w, b in rows]
    return "\n".join(out) + "\n"


def write_base(lib_dir=None) -> Path:
    """line4's SPEF as the flow writes it, from the corner library as it is."""
    from obrin.checks.files import case_line
    from obrin.geometry.case import builtin_case, load_case
    from obrin.parasitics.spef import write_spef
    return write_spef(case_line(load_case(builtin_case("line4")), lib_dir), BASE)


def main(argv) -> None:
    if "--base" in argv:
        print(f"wrote {write_base()}")
    OUT.mkdir(parents=True, exist_ok=True)
    for name, data in corpus(BASE.read_text()).items():
        (OUT / name).write_bytes(data)
    print(f"wrote {len(FAULTS) + 7} files in {OUT}")


if __name__ == "__main__":
    main(sys.argv[1:])

