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
