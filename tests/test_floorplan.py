from collections import Counter

import pytest

from nahanni import floorplan


def test_grid_holds_every_unit_once():
    places = floorplan.grid_assignment()
    counts = Counter(places.values())
    assert len(places) == floorplan.GRID ** 2
    assert counts[None] == 1
    for name, weight in floorplan.WEIGHTS.items():
        assert counts[name] == weight


def test_unary_cells_sit_on_the_grid_centroid():
    places = floorplan.grid_assignment()
    centre = (floorplan.GRID - 1) / 2
    for name in floorplan.UNARY:
        points = [(c - centre, r - centre) for (c, r), n in places.items() if n == name]
        assert sum(u for u, _ in points) == 0
        assert sum(v for _, v in points) == 0


def test_cell_state_at_known_codes():
    state = floorplan.cell_state(128)
    assert sum(state[n] for n in floorplan.UNARY) == 8 - 7
    assert all(state[n] == -1 for n in floorplan.BINARY)
    state = floorplan.cell_state(0x1b)
    assert state["T1"] == 1 and state["T2"] == -1
    assert [state[n] for n in ("B3", "B2", "B1", "B0")] == [1, -1, 1, 1]


def test_timing_error_of_a_known_order():
    # unary cells on from the left, a linear arrival: the on half arrives early
    order = floorplan.UNARY + list(floorplan.BINARY)
    linear = floorplan.row_profiles(len(order))["linear"]
    error = floorplan.timing_error(order, linear, 128)
    assert error < -20

    # the mirror order gives the same error with the other sign
    mirrored = floorplan.timing_error(list(reversed(order)), linear, 128)
    assert mirrored == pytest.approx(-error)


def test_uniform_arrival_leaves_no_error():
    order = floorplan.UNARY + list(floorplan.BINARY)
    assert floorplan.timing_error(order, lambda p: 3.0, 128) == pytest.approx(0.0)


def test_chosen_order_beats_the_plain_order():
    codes = floorplan.codes_of_interest()
    plain = floorplan.UNARY + list(floorplan.BINARY)
    assert floorplan.row_cost(floorplan.row_order(), codes) < 0.2 * floorplan.row_cost(plain, codes)
