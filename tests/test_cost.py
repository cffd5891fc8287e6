"""The cost summary (coral.cost) that CI prints: tests land in the step they belong to, each step
grows by its unit up to the brief's count, and the projection for two cores is the work over
the cores, never less than the longest test.  Only arithmetic on recorded figures: no test here
times anything."""
import pytest

from coral import cost

NOW = {"cell": 5, "signal": 4, "shifter": 3, "cell-corner": 8, "corners": 2, "fault": 20}
BRIEF = {"cell": 29, "signal": 22, "shifter": 16, "cell-corner": 98, "corners": 5}


def _row(test, core_s, **params):
    return {"test": test, "params": params, "core_s": core_s, "wall_s": core_s}


def test_tests_land_in_their_step():
    assert cost.step_of("tests/test_range.py::test_shifter_works[a-tt]").name == "voltage ranges"
    assert cost.step_of("tests/test_views.py::test_liberty_matches_fresh_characterisation[a-typ]").name \
        == "Liberty vs a fresh characterisation"
    assert cost.step_of("tests/test_views.py::test_lef_equals_generated").name == cost.OTHER.name
    assert cost.step_of("tests/test_abutment.py::test_every_kit_cell_and_every_coral_cell_beside[central]").name \
        == "all-kit abutment"


def test_brief_counts_from_the_spec():
    counts = cost.library_counts()
    assert counts["cell"] == 29 and counts["corners"] == 5
    # a corner marked `cells: shifters` holds only the shifters
    assert counts["cell-corner"] == 3 * counts["signal"] + 2 * counts["shifter"]


def test_each_step_grows_by_its_unit():
    rows = [_row("tests/test_sim.py::test_x[a-typ]", 2.0, cell="a", corner="typ"),
            _row("tests/test_sim.py::test_x[a-slow]", 2.0, cell="a", corner="slow"),
            _row("tests/test_range.py::test_r[a-tt]", 3.0, cell="a", process="tt"),
            _row("tests/test_views.py::test_lef_equals_generated", 1.0),
            _row("tests/test_cells.py::test_drc[a]", 5.0, cell="a")]
    by = {(s.step, s.unit): s for s in cost.summarise(rows, NOW, BRIEF)}
    sim = by[("vectors and figures", "cell-corner")]
    # per unit the tests covered (a, typ and a, slow), times the brief's units
    assert sim.per_unit == pytest.approx(2.0) and sim.brief_s == pytest.approx(2.0 * 98)
    assert by[("voltage ranges", "shifter")].brief_s == pytest.approx(3.0 * 16)
    assert by[(cost.OTHER.name, "fixed")].brief_s == pytest.approx(1.0)
    assert by[(cost.OTHER.name, "cell")].brief_s == pytest.approx(5.0 * 29)


def test_projection_is_the_work_over_the_cores_or_the_longest_test():
    spread = [cost.StepCost("s", "fixed", tests=10, core_s=1000.0, longest_s=100.0, units_now=1, units_brief=1)]
    assert cost.projection(spread, cores=2)[0] == pytest.approx(500.0 / 60)
    one_long = [cost.StepCost("s", "fixed", tests=2, core_s=1000.0, longest_s=900.0, units_now=1, units_brief=1)]
    assert cost.projection(one_long, cores=2)[0] == pytest.approx(900.0 / 60)


@pytest.mark.parametrize("core_s,verdict", [(cost.PROJECTION_LIMIT_MIN * 60 * 2 - 1, "within"),
                                            (cost.PROJECTION_LIMIT_MIN * 60 * 2 + 1, "OVER")])
def test_the_limit_just_inside_and_just_past(core_s, verdict):
    costs = [cost.StepCost("s", "fixed", tests=100, core_s=core_s, longest_s=10.0, units_now=1, units_brief=1)]
    assert f"({verdict} the {cost.PROJECTION_LIMIT_MIN} min limit" in cost.table(costs, NOW, BRIEF, cores=2)
