import importlib.util

from plaid.template import ROOT


def generator():
    spec = importlib.util.spec_from_file_location("c2r_function", ROOT / "benches" / "c2r_function.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_function_deck_is_its_generators_output():
    module = generator()
    assert (ROOT / "benches" / "c2r_function.sp").read_text() == module.deck()


def test_function_steps_follow_a_c_element_with_reset():
    module = generator()
    y = 0
    seen = set()
    for reset, a, b, expected in module.STEPS:
        if not reset:
            y = 0
        elif a == b:
            y = a
        assert expected == y
        seen.add((reset, a, b, y))
    # every hold and driven state is visited, and reset from both outputs
    assert {(1, 1, 0, 0), (1, 1, 0, 1), (1, 0, 1, 0), (1, 0, 1, 1), (1, 0, 0, 0), (1, 1, 1, 1)} <= seen
    assert sum(1 for step in module.STEPS if step[0] == 0) >= 3


def test_decks_set_one_thread():
    for deck in (ROOT / "benches").rglob("*.sp"):
        assert "set num_threads=1" in deck.read_text(), deck.name
