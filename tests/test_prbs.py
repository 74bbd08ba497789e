import pytest

from waira.prbs import prbs7, prbs31


def test_prbs7_first_bits():
    assert "".join(map(str, prbs7(28))) == "1111111000000100000110000101"


def test_prbs7_period_is_127():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[:shift] + bits[shift:127] != bits[shift:127] + bits[:shift] for shift in (1, 63, 126))
    assert sum(bits[:127]) == 64


def test_prbs7_follows_its_polynomial_from_any_state():
    bits = prbs7(400, state=0x15)
    assert bits[:7] == [0, 0, 1, 0, 1, 0, 1]
    assert all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, 400))


def test_prbs31_first_bits_and_polynomial():
    bits = prbs31(2000)
    assert bits[:31] == [1] * 31
    assert bits[31:59] == [0] * 28
    assert bits[59:63] == [1, 1, 1, 0]
    assert all(bits[n] == bits[n - 31] ^ bits[n - 28] for n in range(31, 2000))
    assert 900 < sum(bits) < 1100


@pytest.mark.parametrize("function, state", [(prbs7, 0), (prbs7, 0x80), (prbs31, 0), (prbs31, 1 << 31)])
def test_bad_state_raises(function, state):
    with pytest.raises(ValueError):
        function(10, state=state)
