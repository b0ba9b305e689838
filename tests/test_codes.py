import pytest

from tester.codes import CODES, centre, max_error


def test_code_centres_span_full_scale():
    assert len(CODES) == 16 and len(set(CODES)) == 16
    assert CODES[0] == 0 and CODES[-1] == 63
    assert centre(32) == pytest.approx(12.5e-3)
    assert centre(31) == pytest.approx(-12.5e-3)
    assert centre(0) == pytest.approx(-787.5e-3)


def test_max_error_is_the_worst_in_either_order():
    assert max_error([3, 9, 20], [3, 8, 22]) == 2
    assert max_error([20, 9, 3], [22, 8, 3]) == 2
    assert max_error([0, 63], [0, 63]) == 0


def test_max_error_refuses_missing_or_garbled_codes():
    with pytest.raises(ValueError):
        max_error([1, 2], [1, 2, 3])
    with pytest.raises(ValueError):
        max_error([1.5, 2], [1, 2])
    with pytest.raises(ValueError):
        max_error([], [])
