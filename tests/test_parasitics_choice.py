"""Parasitics setting of the domino gates"""

import pytest

from study.parasitics import LIMIT, choose


def test_a_move_just_past_the_limit_takes_rc_in_either_sense():
    assert choose([0.5, LIMIT + 0.01]) == "rc"
    assert choose([-(LIMIT + 0.01), 0.5]) == "rc"
    assert choose([LIMIT - 0.01, -(LIMIT - 0.01)]) == "c"


@pytest.mark.parametrize("moves", [[], [1.0, float("nan")], ["1.0"]])
def test_missing_or_garbled_moves_fail(moves):
    with pytest.raises(ValueError):
        choose(moves)
