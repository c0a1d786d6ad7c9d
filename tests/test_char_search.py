"""Tests of the bisection in the ngspice control language, on a source and a resistor"""

import pytest

from char import ngspice, search
from char.ngspice import SimulationError

# A ramp of 100 ps starts at s_x and is read at 1 ns, so it is above half its swing there while s_x < 0.95 ns.
LIMIT = 0.95  # ns
ROUNDING = 1e-9  # ns, of the six digits that ngspice prints
TRIAL = ["let s_t1 = s_x + 100e-12",
         "alter @va[pwl] = [ 0 0 $&s_x 0 $&s_t1 1 3e-9 1 ]",
         "tran 10p 1.2n",
         "meas tran m_v find v(a) at=1n",
         "let s_ok = m_v gt 0.5",
         "destroy all"]


def deck(points):
    """A deck of one search for each (key, guess, width, iterations, sign)."""
    keys = [key for key, *_ in points]
    lines = ["* search test", "va a 0 pwl(0 0 1 0)", "r1 a 0 1k", ".control"] + search.declarations(keys, ["s_t1"])
    for key, guess, width, iterations, sign in points:
        trial = TRIAL if sign == 1 else [line.replace("gt 0.5", "lt 0.5") for line in TRIAL]
        lines += search.limit(key, trial, 0.0005, iterations, guess, width, (0, 1.5), sign)
    return "\n".join(lines + ['echo "@done"', "quit", ".endc", ".end"]) + "\n"


def found(tmp_path, points):
    text, _ = ngspice.run(deck(points), tmp_path / "run")
    print(text[-2000:])
    return ngspice.read_values(text, [key for key, *_ in points], ("limit", "count"))


def test_finds_the_latest_passing_point_within_the_resolution(tmp_path):
    values = found(tmp_path, [("p0", 0.5, 0.004, 24, 1), ("p1", search.result("p0"), 0.004, 24, 1)])
    for key in ("p0", "p1"):
        limit = values[key]["limit"] * 1e9
        print(f"{key}: {limit * 1000:.2f} ps after {values[key]['count']:g} transients")
        assert LIMIT - 0.0005 - ROUNDING <= limit <= LIMIT + ROUNDING

    # a search that starts from its neighbour's result needs only the bracket and the bisection
    assert values["p0"]["count"] > values["p1"]["count"]
    assert values["p1"]["count"] <= 6


def test_finds_the_earliest_passing_point_when_it_passes_above(tmp_path):
    values = found(tmp_path, [("p0", 0.5, 0.004, 24, -1)])
    limit = values["p0"]["limit"] * 1e9
    print(f"earliest passing point {limit * 1000:.2f} ps")
    assert LIMIT - ROUNDING <= limit <= LIMIT + 0.0005 + ROUNDING


@pytest.mark.parametrize("iterations", [5, 12])
def test_a_search_that_cannot_resolve_within_its_count_fails(tmp_path, iterations):
    # from 0.5 ns with a 4 ps bracket, 12 transients widen the bracket but leave no room to halve it
    text, _ = ngspice.run(deck([("p0", 0.5, 0.004, iterations, 1)]), tmp_path / "run")
    print(text[-1000:])
    assert f"@unresolved p0 after {iterations} transients" in text
    with pytest.raises(SimulationError, match="did not resolve"):
        ngspice.read_values(text, ["p0"], ("limit", "count"))


def test_a_search_that_leaves_its_bounds_fails_at_once(tmp_path):
    # with the trial turned round, nothing passes below the limit, so the bracket runs away downwards
    points = [("p0", 0.5, 0.004, 24, 1)]
    text, _ = ngspice.run(deck(points).replace("m_v gt 0.5", "m_v gt 2"), tmp_path / "run")
    print(text[-1000:])
    assert "@unresolved p0 after 7 transients: it left 0 to 1.5 ns" in text


@pytest.mark.parametrize("arguments", [(2, 0.004, 1, (0, 1)), (24, 0.0, 1, (0, 1)), (24, -0.004, 1, (0, 1)),
                                       (24, 0.004, 0, (0, 1)), (24, 0.004, 1, (1, 0))])
def test_refuses_a_search_without_a_count_bracket_bounds_or_sign(arguments):
    iterations, width, sign, bounds = arguments
    with pytest.raises(ValueError, match="needs a count"):
        search.limit("p0", TRIAL, 0.0005, iterations, 0.5, width, bounds, sign)


@pytest.mark.parametrize("name", ["s-x", "9s", "S_X", ""])
def test_refuses_a_garbled_vector_name(name):
    with pytest.raises(ValueError, match="no vector name"):
        search.declarations(["p0"], [name])


# The scan of the fall setup

ISLAND = ["let s_outside = (s_x lt 0.3e-9) | (s_x gt 0.4e-9)"]


def scan_deck(start, island=True, steps=40):
    trial = TRIAL[:-2] + ["let s_ok = (m_v gt 0.5) & s_outside" if island else TRIAL[-2], "destroy all"]
    lines = ["* scan test", "va a 0 pwl(0 0 1 0)", "r1 a 0 1k", ".control"]
    lines += search.declarations(["p0"], ["s_t1", "s_outside"]) + ISLAND
    body = search.scan("p0", ISLAND + trial, 0.0005, 0.04, start, 24, steps, (0, 1.5))
    return "\n".join(lines + body + ['echo "@done"', "quit", ".endc", ".end"]) + "\n"


def scanned(tmp_path, *arguments):
    text, _ = ngspice.run(scan_deck(*arguments), tmp_path / "run")
    print(text[-1500:])
    values = ngspice.read_values(text, ["p0"], ("limit", "count"))
    return values["p0"]["limit"] * 1e9, values["p0"]["count"]


def test_a_scan_stops_at_a_failing_stretch_that_a_bisection_steps_over(tmp_path):
    limit, count = scanned(tmp_path, 0.1)
    print(f"scan from 0.1 ns: {limit * 1000:.2f} ps after {count:g} transients")
    assert 0.3 - 0.0005 - ROUNDING <= limit <= 0.3 + ROUNDING

    # the same trial bisected from inside the stretch's far side finds the ramp's limit instead
    text, _ = ngspice.run(deck([("p1", 0.5, 0.004, 24, 1)]).replace(
        "let s_ok = m_v gt 0.5", "let s_ok = (m_v gt 0.5) & ((s_x lt 0.3e-9) | (s_x gt 0.4e-9))"), tmp_path / "bisect")
    bisected = ngspice.read_values(text, ["p1"], ("limit", "count"))["p1"]["limit"] * 1e9
    assert LIMIT - 0.0005 - ROUNDING <= bisected <= LIMIT + ROUNDING


def test_a_scan_whose_start_fails_doubles_down(tmp_path):
    limit, count = scanned(tmp_path, 1.2, False)
    print(f"scan from 1.2 ns: {limit * 1000:.2f} ps after {count:g} transients")
    assert LIMIT - 0.0005 - ROUNDING <= limit <= LIMIT + ROUNDING


def test_a_scan_that_finds_no_failure_within_its_steps_fails(tmp_path):
    text, _ = ngspice.run(scan_deck(0.1, False, 5), tmp_path / "run")
    assert "@unresolved p0 after 6 transients: the scan found no failure" in text
    with pytest.raises(SimulationError, match="did not resolve"):
        ngspice.read_values(text, ["p0"], ("limit", "count"))


@pytest.mark.parametrize("arguments", [(0.0005, 0.04, 0.1, 2, 40), (0.0005, 0.0009, 0.1, 24, 40),
                                       (0.0005, 0.04, 1.6, 24, 40), (0.0005, 0.04, 0.1, 24, 0)])
def test_refuses_a_scan_without_counts_a_step_or_a_start_inside_its_bounds(arguments):
    resolution, step, start, iterations, steps = arguments
    with pytest.raises(ValueError, match="a scan needs"):
        search.scan("p0", TRIAL, resolution, step, start, iterations, steps, (0, 1.5))
