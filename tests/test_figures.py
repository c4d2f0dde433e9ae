import pytest

from fcoc.sim import figures


def test_every_name_read_once():
    assert figures.parse("a_mv = 1.5\nb_us = -2e-3\n", ["a_mv", "b_us"]) == {"a_mv": 1.5, "b_us": -2e-3}


@pytest.mark.parametrize("text, message", [
    ("a_mv = 1.5\n", "b_us: printed 0 times"),
    ("a_mv = 1.5\nb_us = 1\nb_us = 2\n", "b_us: printed 2 times"),
    ("a_mv = 1.5\nb_us = \n", "b_us: '' is not a number"),
    ("a_mv = 1.5\nb_us = nan\n", "b_us: 'nan' is not a number"),
    ("a_mv = 1.5\nb_us = 1e999\n", "b_us: '1e999' is not a number"),
    ("a_mv = 1.5\nb_us = 2 us\n", "b_us: '2 us' is not a number"),
])
def test_missing_doubled_or_garbled_fails(text, message):
    with pytest.raises(ValueError, match=message):
        figures.parse(text, ["a_mv", "b_us"])
