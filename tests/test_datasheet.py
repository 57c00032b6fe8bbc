import pytest

from model import datasheet

FOUND = [("tt", 10.96), ("ss_hot", 9.4), ("ff_cold", 11.7)]


@pytest.mark.parametrize("found", [FOUND, FOUND[::-1]])
def test_least_for_a_lower_limit(found):
    assert datasheet.worst_words("peak_boost", found, 8, None) == "9.4 (ss_hot)"


@pytest.mark.parametrize("found", [FOUND, FOUND[::-1]])
def test_greatest_for_an_upper_limit(found):
    assert datasheet.worst_words("noise", found, None, 600) == "11.7 (ff_cold)"


@pytest.mark.parametrize("found", [FOUND, FOUND[::-1]])
def test_both_ends_for_a_window(found):
    assert datasheet.worst_words("peak_frequency", found, 2.2, 2.8) == "9.4 (ss_hot), 11.7 (ff_cold)"


def test_unmeasured_row_says_so():
    assert datasheet.worst_words("noise", [], None, 600) == "not measured"
