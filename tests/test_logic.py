import pytest

from plaid import logic

# (inputs, Y before) -> Y after, written out by hand from the cells' definitions
C3_TABLE = {
    ((0, 0, 0), 0): 0, ((0, 0, 0), 1): 0,
    ((0, 0, 1), 0): 0, ((0, 0, 1), 1): 1,
    ((0, 1, 0), 0): 0, ((0, 1, 0), 1): 1,
    ((0, 1, 1), 0): 0, ((0, 1, 1), 1): 1,
    ((1, 0, 0), 0): 0, ((1, 0, 0), 1): 1,
    ((1, 0, 1), 0): 0, ((1, 0, 1), 1): 1,
    ((1, 1, 0), 0): 0, ((1, 1, 0), 1): 1,
    ((1, 1, 1), 0): 1, ((1, 1, 1), 1): 1,
}
C2P_TABLE = {
    ((0, 0), 0): 0, ((0, 0), 1): 0,
    ((0, 1), 0): 0, ((0, 1), 1): 0,
    ((1, 0), 0): 0, ((1, 0), 1): 1,
    ((1, 1), 0): 1, ((1, 1), 1): 1,
}


def replay(cell, steps, function=None):
    y = 0
    for step in steps:
        levels = {pin: step[pin] for pin in logic.inputs(cell)}
        y = logic.next_y(cell, levels, y, reset_b=step["RESET_B"], function=function)
    return y


@pytest.mark.parametrize("cell, table", [("C3", C3_TABLE), ("C2P", C2P_TABLE)])
def test_function_follows_the_hand_table(cell, table):
    assert len(table) == 2 * len(logic.codes(cell))
    for (bits, before), after in table.items():
        levels = dict(zip(logic.inputs(cell), bits))
        assert logic.next_y(cell, levels, before) == after, (bits, before)


@pytest.mark.parametrize("cell", ["C2R", "C3", "C2P"])
def test_reset_forces_zero_from_every_code(cell):
    for levels in logic.codes(cell):
        assert logic.next_y(cell, levels, 1, reset_b=0) == 0


@pytest.mark.parametrize("cell, count", [("C2R", 6), ("C3", 14), ("C2P", 5)])
def test_every_state_is_reached_by_its_steps(cell, count):
    found = logic.states(cell)
    assert len(found) == count
    for name, steps, y in found:
        assert steps[0]["RESET_B"] == 0 and all(step["RESET_B"] for step in steps[1:]), name
        assert replay(cell, steps) == y, name
        assert name.endswith(logic.code_name(cell, steps[-1])), name


def test_c2p_hold_states_are_there():
    names = {name for name, _, _ in logic.states("C2P")}
    assert {"held0_a1p0", "held1_a1p0"} <= names
    assert not any(name.startswith("held") and "a0" in name for name in names)


def test_c2p_with_its_inputs_swapped_loses_a_hold_state():
    swapped = lambda a, p, y: p & (a | y)  # noqa: E731
    names = {name for name, _, _ in logic.states("C2P", function=swapped)}
    assert "held1_a1p0" not in names
    assert "held1_a0p1" in names


def test_missing_level_and_unknown_cell_fail():
    with pytest.raises(logic.LogicError, match="no level for C"):
        logic.next_y("C3", {"A": 1, "B": 1}, 0)
    with pytest.raises(logic.LogicError, match="no function"):
        logic.states("C4")
