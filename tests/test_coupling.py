from pathlib import Path

import pytest

from kobiasgen import coupling

ROOT = Path(__file__).resolve().parents[1]


def boundary(limit):
    """run(ratio) of a cell that holds every row up to limit."""
    def run(ratio):
        return [] if ratio <= limit else ["qn0_rise_kept"]
    return run


@pytest.mark.parametrize("limit", [0.113, 0.2, 0.01])
def test_search_lands_just_under_the_limit(limit):
    found = coupling.search(boundary(limit))
    assert found <= limit < found + coupling.REACH / 2 ** coupling.SEARCH_STEPS


def test_search_of_a_cell_that_always_holds_gives_its_reach():
    assert coupling.search(boundary(1.0)) == coupling.REACH


def test_search_of_a_cell_that_never_holds_gives_zero():
    assert coupling.search(boundary(-1.0)) == 0.0


@pytest.mark.parametrize("fall, rise, problems", [
    (0.05, 0.05, 0),
    (0.05 * 1.249, 0.05 * 0.751, 0),
    (0.05 * 1.251, 0.05, 1),
    (0.05, 0.05 * 0.749, 1),
    (0.025, 0.05, 1),           # an aggressor of half the swing
    (-0.05, 0.05, 1),           # a step of the wrong sense
])
@pytest.mark.parametrize("sold", [False, True])
def test_steps_against_the_hand(fall, rise, problems, sold):
    suffix = "_sold" if sold else ""
    steps = {name: 0.05 for name in coupling.STEPS}
    steps.update({f"qn1_fall_step{suffix}": fall, f"qn0_rise_step{suffix}": rise})
    assert len(coupling.hand_problems(steps, 0.05)) == problems


def results(*limits):
    return [(f"c{index}", best, [], {}, []) for index, best in enumerate(limits)]


@pytest.mark.parametrize("limits", [(0.2, 0.1), (0.1, 0.2)])
def test_sold_ratio_against_the_least_limit(limits):
    assert coupling.sold_problems(results(*limits), 0.08) == []
    assert len(coupling.sold_problems(results(*limits), 0.0801)) == 1


def test_sold_ratio_is_the_decks():
    from kobiasgen.cells import read_parameters
    sold = read_parameters("kb_tspc_1")["operating"]["coupling_ratio"]
    for deck in ("tspc_coupling.sp", "tspc_coupling_plain.sp"):
        assert f".param ratio={sold:g}" in (ROOT / "benches" / deck).read_text().splitlines()


def test_decks_differ_in_the_cell_only():
    central = (ROOT / "benches/tspc_coupling.sp").read_text().splitlines()
    plain = (ROOT / "benches/tspc_coupling_plain.sp").read_text().splitlines()
    drop = ("kb_tspc_1", "VPW ends here")
    assert [line for line in central if not any(word in line for word in drop)] == \
        [line for line in plain if not any(word in line for word in drop)]


# The benches hold the sold load as a deck parameter in fF, since signoff runs them as written.
@pytest.mark.parametrize("deck", ["tspc_retention.sp", "tspc_retention_plain.sp", "tspc_coupling.sp",
                                  "tspc_coupling_plain.sp"])
def test_bench_load_is_the_sold_max_capacitance(deck):
    from kobiasgen.cells import read_parameters
    from kobiasgen.retention import deck_param
    sold = read_parameters("kb_tspc_1")["operating"]["max_capacitance_pf"]
    assert deck_param(ROOT / "benches" / deck, "csold") == pytest.approx(sold * 1000, rel=1e-9)

