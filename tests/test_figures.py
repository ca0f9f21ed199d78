import pytest

from keesar.figures import BenchOutputError, read_figures


def test_reads_last_value():
    text = "e_p = 0.1\nnoise\ne_p = 0.25\n  e_n =   -3e-2  \n"
    assert read_figures(text, ["e_p", "e_n"]) == {"e_p": 0.25, "e_n": -0.03}


def test_missing_value_fails():
    with pytest.raises(BenchOutputError, match="e_n"):
        read_figures("e_p = 0.1\n", ["e_p", "e_n"])


@pytest.mark.parametrize("text", ["e_p = nan\n", "e_p = failed\n", "e_p = inf\n", "e_p = \n"])
def test_garbled_value_fails(text):
    with pytest.raises(BenchOutputError, match="e_p"):
        read_figures(text, ["e_p"])
