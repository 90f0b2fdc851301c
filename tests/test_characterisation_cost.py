"""Model loading and search comparison of characterisation."""

import importlib.util
from pathlib import Path

import pytest

from busk.benches import PS
from busk.corners import Corner

REPOSITORY = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("characterisation_cost", REPOSITORY / "benches" / "characterisation_cost.py")
cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cost)


def test_flatten_names_every_number_and_refuses_text():
    print("cost: a table's numbers by their path of keys, and a garbled entry")
    assert cost.flatten({(True, 40e-12, 2e-15): {"rise": 2.0, "fall": 3}}) == {"True, 40 ps, 2 fF/rise": 2.0, "True, 40 ps, 2 fF/fall": 3.0}
    with pytest.raises(cost.CostError, match="not a number"):
        cost.flatten({"rise": "nan?"})


@pytest.mark.parametrize("other, differs", [(1.0 + 0.9e-6, False), (1.0 + 1.1e-6, True)])
def test_models_compare_just_inside_and_past_the_tolerance(other, differs):
    print(f"cost: a figure of 1.0 included against {other!r} by .lib")
    assert bool(cost.compare_models({"a": 1.0}, {"a": other})) == differs
    assert bool(cost.compare_models({"a": other}, {"a": 1.0})) == differs


def test_models_compare_refuses_a_missing_figure_and_an_empty_run():
    print("cost: a figure on one side only, and a run without figures")
    assert cost.compare_models({"a": 1.0, "b": 2.0}, {"a": 1.0}) == ["b is missing from one run"]
    with pytest.raises(cost.CostError):
        cost.compare_models({}, {"a": 1.0})


@pytest.mark.parametrize("secant, bisection, apart", [(100.0, 101.0, False), (101.0, 100.0, False), (100.0, 101.1, True), (101.1, 100.0, True)])
def test_searches_compare_within_one_resolution_in_either_order(secant, bisection, apart):
    print(f"cost: secant {secant} ps against bisection {bisection} ps")
    assert bool(cost.compare_searches({"p": secant * PS}, {"p": bisection * PS}, 1 * PS)) == apart


def test_searches_compare_refuses_unequal_points():
    print("cost: the two searches must cover the same points")
    with pytest.raises(cost.CostError):
        cost.compare_searches({"p": 1.0}, {"q": 1.0}, 1 * PS)


def test_library_deck_swaps_the_included_models_for_the_section(tmp_path):
    print("cost: the .lib deck keeps every line but the corner's model lines")
    corner = Corner.parse("lay_tt_025C_1v80")
    pdk_root = cost.os.environ.get("PDK_ROOT", "/opt/pdk")
    models = cost.model_lines(corner, pdk_root)
    deck = tmp_path / "bench.sp"
    deck.write_text("\n".join(["* title", *models, ".temp 25", ".param vdd=1.8", ".include /x/xdut.spi", ".end"]) + "\n")
    lines = cost.library_deck(deck, corner, pdk_root).read_text().splitlines()
    assert lines[0] == "* title" and lines[1].startswith(".lib ") and lines[1].endswith("sky130.lib.spice tt")
    assert lines[2:] == [".temp 25", ".param vdd=1.8", ".include /x/xdut.spi", ".end"]
    deck.write_text("* title\n.end\n")
    with pytest.raises(cost.CostError, match="model lines"):
        cost.library_deck(deck, corner, pdk_root)
