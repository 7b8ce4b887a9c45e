import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import ring  # noqa: E402


def falling(top, step=0.25):
    """Divide-by-2 frequencies in GHz that fall by step a code from top."""
    return {code: top - step * code for code in ring.CODES}


def counted(table):
    calls = []

    def free_ghz(code):
        calls.append(code)
        return table[code]
    return free_ghz, calls


def test_known_code_in_the_middle():
    # doubled: code 5 gives 12.25, code 6 gives 11.75, so 5 is nearest 12.2
    table = falling(7.375)
    free_ghz, calls = counted(table)
    code, ran = ring.search_code(free_ghz)
    assert code == 5
    assert ring.pick_code(table) == 5
    assert set(ran) == set(calls)
    assert all(ran[c] == table[c] for c in ran)
    assert len(calls) <= 5
    assert len(set(calls)) == len(calls)


def test_slower_neighbour_when_it_is_nearer():
    # doubled: code 8 gives 12.5, code 9 gives 12.15, so 9 is nearest
    table = {code: 7.65 - 0.175 * code for code in ring.CODES}
    assert ring.search_code(counted(table)[0])[0] == ring.pick_code(table) == 9


def test_tie_goes_to_the_lower_code():
    # doubled: code 4 gives 12.7 and code 5 gives 11.7, both 0.5 from the target
    table = {code: 8.35 - 0.5 * code for code in ring.CODES}
    assert 2 * table[4] - ring.TARGET == ring.TARGET - 2 * table[5]
    assert ring.search_code(counted(table)[0])[0] == 4
    assert ring.pick_code(table) == 4


def test_exact_hit():
    table = falling(6.1 + 0.25 * 11)
    assert 2 * table[11] == pytest.approx(ring.TARGET)
    assert ring.search_code(counted(table)[0])[0] == ring.pick_code(table) == 11


def test_fastest_end():
    # every code is slower than the target
    table = falling(6.0, 0.1)
    code, ran = ring.search_code(counted(table)[0])
    assert code == 0
    assert 0 in ran and len(ran) <= 5


def test_slowest_end():
    # every code is faster than the target
    table = falling(9.0, 0.1)
    code, ran = ring.search_code(counted(table)[0])
    assert code == 15
    assert 15 in ran and len(ran) <= 5


@pytest.mark.parametrize("top", [6.0 + 0.0625 * k for k in range(80)])
def test_agrees_with_pick_code_over_all_codes(top):
    table = {code: top - 0.17 * code - 0.004 * code ** 2 for code in ring.CODES}
    free_ghz, calls = counted(table)
    code, ran = ring.search_code(free_ghz)
    assert code == ring.pick_code(table)
    assert len(calls) <= 5


def test_other_codes():
    table = {code: 7.0 - 0.3 * code for code in (2, 3, 4, 5, 6, 7)}
    assert ring.search_code(counted(table)[0], codes=range(2, 8))[0] == ring.pick_code(table) == 3


def test_rising_ring_fails():
    table = {code: 5.0 + 0.25 * code for code in ring.CODES}
    with pytest.raises(ValueError, match="does not fall"):
        ring.search_code(counted(table)[0])


def test_flat_ring_fails():
    with pytest.raises(ValueError, match="does not fall"):
        ring.search_code(lambda code: 6.1)


def test_failed_run_fails():
    with pytest.raises(ValueError):
        ring.search_code(lambda code: float("nan"))


def test_run_error_is_passed_on():
    def broken(code):
        raise ring.spice.SimulationError("no oscillation")
    with pytest.raises(ring.spice.SimulationError):
        ring.search_code(broken)


def test_unsorted_codes_fail():
    with pytest.raises(ValueError):
        ring.search_code(lambda code: 6.1, codes=[3, 1, 2])


# the codes beside the target

@pytest.mark.parametrize("free, codes", [
    ({7: 6.2, 8: 5.9, 3: 7.4, 5: 6.8}, [7, 8]),     # 12.4 above and 11.8 below the target
    ({8: 5.9, 7: 6.2}, [7, 8]),                      # the same in the other order
    ({4: 6.1, 5: 5.8}, [4, 5]),                      # 12.2 exactly counts as at the target
    ({0: 5.0, 1: 4.8}, [0]),                         # every code below: the fastest alone
    ({14: 7.0, 15: 6.5}, [15]),                      # every code above: the slowest alone
])
def test_neighbours_of_the_target(free, codes):
    assert ring.neighbours(free) == codes


def test_neighbours_of_nothing_fail():
    with pytest.raises(ValueError):
        ring.neighbours({})
