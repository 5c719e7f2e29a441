"""`obrin bench` machinery on a 2-stage line with line4's corner library: what
bench.json holds and how it is derived. No time is asserted here (speed is
what the bench prints; .ci/run runs it on line4)."""
import json
import subprocess
from argparse import ArgumentTypeError

import pytest

from obrin import bench
from obrin.bench import BenchError, ChildWatch, count, format_table, run_bench, stage_list

KEYS = ("stages", "ngspice_1ps_s", "ngspice_5ps_s", "answer_s", "answer_first_s", "batch_questions",
        "batch_per_question_s", "ratio_1ps", "ratio_5ps", "batch_ratio_1ps", "worst_node_err_ps",
        "answer_row_steps", "answer_ns_per_row_step")


LOGGED = []


@pytest.fixture(scope="module")
def result(corner_lib, tmp_path_factory):
    """The bench on the session's corner library (built by line_run: the
    bench builds nothing and times no characterisation); its log lines kept."""
    out = tmp_path_factory.mktemp("bench")
    r = run_bench(stages=[2], out=out, repeats=2, batch=3, lib_dir=corner_lib.path, log=LOGGED.append)
    r["_out"] = out
    return r


def test_the_log_names_folders_where_they_lie_after_the_run(result):
    """The bench printed paths inside its stage folder, gone when it ended
    (issue 46, item 11): each ngspice folder it names is there afterwards."""
    from pathlib import Path
    named = [l.rsplit(" in ", 1)[1] for l in LOGGED if " ngspice at " in l]
    assert named and all(".obrin-stage-" not in p and Path(p).is_dir() for p in named), named
    assert all(p.startswith(str(result["_out"])) for p in named)


def test_bench_json_holds_every_field(result):
    doc = json.loads(open(result["path"]).read())
    (row,) = doc["lines"]
    for k in KEYS:
        assert row[k] is not None, k
    assert row["stages"] == 2 and row["batch_questions"] == 3
    assert doc["library_built"] == []
    assert len(row["answer_all_s"]) == 2
    assert doc["threads"]["blas_per_process"] == 1
    assert doc["threads"]["ngspice_deck"] == 1
    assert doc["cores"]["allowed"] >= 1 and doc["cores"]["cpu_count"] >= 1
    assert set(doc["targets"]) == set(doc["target_met"])
    # no 16- or 64-stage line: the targets are not measured, not failed
    assert all(v is None for v in doc["target_met"].values())
    assert doc["answer_scaling_64_over_16"] is None and doc["answer_work_scaling_64_over_16"] is None


def test_ratios_are_ngspice_over_obrin(result):
    (row,) = result["lines"]
    assert row["ratio_1ps"] == row["ngspice_1ps_s"] / row["answer_s"]
    assert row["ratio_5ps"] == row["ngspice_5ps_s"] / row["answer_s"]
    assert row["batch_per_question_s"] == row["batch_call_s"] / 3
    assert row["batch_ratio_1ps"] == row["ngspice_1ps_s"] / row["batch_per_question_s"]
    assert row["answer_ns_per_row_step"] == row["answer_s"] / row["answer_row_steps"] * 1e9
    # both edges of a 2-stage line: at least every row once per step of one edge
    assert row["answer_row_steps"] > 2 * 100


def test_speed_is_shown_with_its_accuracy(result):
    (row,) = result["lines"]
    # the answer against the 1 ps run, every node and both edges
    assert 0 < row["worst_node_err_ps"] < 2.0
    assert 0 <= row["ngspice_5ps_vs_1ps_ps"] < 2.0
    table = format_table(result)
    assert "err ps" in table and f"{row['worst_node_err_ps']:.3g}" in table
    assert "not measured (needs 16 stages)" in table


def test_long_lines_skip_ngspice_and_say_so():
    row = {"stages": 64, "ngspice_1ps_s": None, "ngspice_5ps_s": None, "answer_s": 1.0,
           "answer_first_s": 2.0, "batch_per_question_s": 0.1, "ratio_1ps": None, "ratio_5ps": None,
           "batch_ratio_1ps": None, "worst_node_err_ps": None, "ngspice_5ps_vs_1ps_ps": None,
           "obrin_peak_rss_mb": 100.0, "ngspice_peak_rss_mb": None, "answer_ns_per_row_step": 120.0}
    text = bench.format_row(row)
    assert "ngspice 1ps s=not run" in text and "1ps/answer=not run" in text and "err ps=not run" in text


def test_a_failed_answer_names_the_line(corner_lib, tmp_path, monkeypatch):
    from obrin import ObrinError
    import obrin.line.answer

    def broken(*a, **k):
        raise ObrinError("solver gave up")
    monkeypatch.setattr(bench, "NGSPICE_MAX_STAGES", 1)   # this test needs no ngspice run
    monkeypatch.setattr(obrin.line.answer, "answer_line", broken)
    with pytest.raises(BenchError, match="bench line2 answer: solver gave up"):
        run_bench(stages=[2], out=tmp_path, repeats=1, batch=1, lib_dir=corner_lib.path, log=lambda m: None)
    assert not (tmp_path / "bench.json").exists()


def test_child_watch_reads_threads_and_memory():
    with ChildWatch(comm="sleep", poll_s=0.01) as w:
        subprocess.run(["sleep", "0.3"], check=True)
    assert w.threads == 1 and w.peak_rss_mb > 0
    with ChildWatch(comm="sleep", poll_s=0.01) as none:
        subprocess.run(["true"], check=True)
    assert none.threads is None and none.peak_rss_mb is None


@pytest.mark.parametrize("text", ["4,x", "1", "65", "4,4", ""])
def test_stage_list_refuses(text):
    with pytest.raises(ArgumentTypeError):
        stage_list(text)


def test_stage_list_and_count():
    assert stage_list("4,8,16") == [4, 8, 16]
    assert count("3") == 3
    with pytest.raises(ArgumentTypeError):
        count("0")


def test_charz_bench_counts_runs_per_cell(tmp_path):
    """The characterisation timing of `obrin bench` on one cell: its runs (7
    slews x 2 load groups + 1 leakage), the driver waveform's 7, per-cell
    seconds from the run log; no CharLib ratio or target for less than the
    nine cells."""
    from obrin.charz.speed import bench_charz, format_charz
    r = bench_charz(tmp_path, workers=2, cells=("sg13g2_inv_1",))
    assert r["per_cell"]["sg13g2_inv_1"]["runs"] == 15 and r["driver_waveform"]["runs"] == 7
    assert r["runs"] == 22 and 0 < r["per_cell"]["sg13g2_inv_1"]["run_s"] < 2 * r["workers"] * r["wall_s"]
    assert r["ratio_to_charlib"] is None and r["target_met"] is None
    text = format_charz(r)
    assert "sg13g2_inv_1" in text and "15" in text and "no comparison with CharLib" in text
