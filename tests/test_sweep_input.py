"""obrin sweep's lists of supplies and temperatures read as the user meant
them: a list that could be one number with a decimal comma is refused in
one sentence naming both readings (issue 46, item 12)."""
import pytest


@pytest.mark.parametrize("what, text", [("temp", "27,5"), ("vdd", "1,08"), ("vdd", "1,2"), ("temp", "27,05")])
def test_a_list_that_reads_as_a_decimal_comma_is_refused_in_one_sentence(what, text):
    """`--temp 27,5` was two temperatures, 27 and 5 C, without a word (issue
    46, item 12): refused, saying both readings and how to write each."""
    from obrin.sweep.grid import SweepInputError, grid
    a, b = text.split(",")
    kw = {"temp": text} if what == "temp" else {"vdd": text}
    with pytest.raises(SweepInputError, match=rf"^--{what} {text}: two values \({a} and {b} [CV]\) or one "
                                             rf"written with a decimal comma \({a}\.{b} [CV]\)\? Write "
                                             rf"--{what} {a}\.{b} for the one, or --{what} '{a}, {b}'"):
        grid(**kw)


@pytest.mark.parametrize("what, text, want", [("temp", "27, 5", [27.0, 5.0]), ("temp", "-40,125", [-40.0, 125.0]),
                                              ("temp", "27,125", [27.0, 125.0]), ("vdd", "1.08,1.32", [1.08, 1.32])])
def test_a_list_that_cannot_be_a_decimal_comma_is_taken(what, text, want):
    from obrin.sweep.grid import grid
    pts = grid(**({"temp": text} if what == "temp" else {"vdd": text}))
    got = sorted({p.temp_c if what == "temp" else p.vdd for p in pts})
    assert got == sorted(want)


def test_a_sweep_of_too_many_points_is_refused():
    """Every count bounded from both sides with its reason (issue 46, item
    8): 1001 distinct supplies at one corner and temperature are past
    spec.toml [sweep] points_max (1000); 1000 are taken."""
    from obrin.spec import load_spec
    from obrin.sweep.grid import SweepInputError, grid
    assert load_spec()["sweep"]["points_max"] == 1000
    vals = lambda n: ",".join(f"{1.08 + 0.24 * k / n:.6f}" for k in range(n))
    assert len(grid("mos_tt", vals(1000), "27")) == 1000
    with pytest.raises(SweepInputError, match=r"^1001 points: a sweep takes at most 1000 \(spec.toml \[sweep\] "
                                             r"points_max"):
        grid("mos_tt", vals(1001), "27")


@pytest.mark.parametrize("n, ok", ((0, False), (1, True), (256, True), (257, False)))
def test_workers_are_bounded_from_both_sides(obrin_cli, monkeypatch, n, ok):
    """--workers from 1 to spec.toml [run] workers_max (256), the same for
    $OBRIN_WORKERS: a pool of a hundred thousand processes is refused."""
    from obrin.spec import load_spec
    from obrin.spice.pool import default_workers
    assert load_spec()["run"]["workers_max"] == 256
    rc, out, err = obrin_cli(["line", "tests/cases/nokit_missing", "--workers", str(n)])
    if ok:
        assert "--workers must be" not in err
    else:
        assert rc == 2 and f"--workers must be from 1 to 256 (spec.toml [run] workers_max" in err
    if n >= 1:
        monkeypatch.setenv("OBRIN_WORKERS", str(n))
        if ok:
            assert default_workers() == n
        else:
            with pytest.raises(Exception, match=r"OBRIN_WORKERS='257': at most 256"):
                default_workers()
