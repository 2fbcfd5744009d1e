"""Best point of the injection pulse width sweep."""
from pathlib import Path

import pytest

from measure import MeasureError, best_width, read_sweep

CASES = Path(__file__).parent / "cases"


def test_known_table_picks_the_smallest_worst_pattern():
    rows = read_sweep(CASES / "pulse_sweep_tt.csv")
    points = [(row["short_ps"], row["eps_pct"], row["pattern_pp_ps"], row["pattern_spur_dbc"]) for row in rows]
    # 25 ps short: worst pattern 2.4 ps at +0.4 %, worst spur -41.5 dBc; 20 ps short is worse at 2.6 ps
    assert best_width(points) == (25.0, 2.4, -41.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_epsilon_in_both_orders(order):
    # the ε = 0 point alone would pick 10 ps; its worst case over ε is the larger
    points = [(10, -0.4, 5.0, -35), (10, 0.0, 0.5, -50), (10, 0.4, 1.0, -45),
              (20, -0.4, 1.5, -44), (20, 0.0, 1.0, -46), (20, 0.4, 1.2, -45)]
    assert best_width(points[::order]) == (20.0, 1.5, -44.0)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_lower_spur(order):
    points = [(15, 0.0, 1.00, -40), (15, 0.4, 1.00, -42), (25, 0.0, 1.05, -46), (25, 0.4, 0.9, -47)]
    assert best_width(points[::order])[0] == 25.0
    # outside the tie band the pattern wins over a lower spur
    assert best_width(points[::order], tie_ps=0.01)[0] == 15.0


@pytest.mark.parametrize("points", [
    [],
    [(25, 0.0, 1.0)],
    [(25, 0.0, float("nan"), -40)],
    [(25, 0.0, 1.0, -40), (25, 0.0, 1.2, -41)],
    [(25, 0.0, 1.0, -40), (25, 0.4, 1.0, -40), (30, 0.0, 1.0, -40)],
    [(25, 0.0, -1.0, -40)],
    [("x", 0.0, 1.0, -40)],
])
def test_bad_points_fail(points):
    with pytest.raises(MeasureError):
        best_width(points)


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_sweep(tmp_path / "none.csv")
    header = "m,short_ps,eps_pct,width_ps,pattern_pp_ps,pattern_spur_dbc\n"
    for text in ["", header, "m,short\n6,25\n", header + "6,25,0.0,141.7,0.8\n", header + "6,25,0.0,141.7,nan,-48\n",
                 header + "6,25,0.0,141.7,x,-48\n"]:
        path = tmp_path / "table.csv"
        path.write_text(text)
        with pytest.raises(MeasureError):
            read_sweep(path)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_takes_each_shortfall_at_its_worst_spur(order):
    # 30 ps has the best single spur (-50 dBc) but the worse worst one (-40 dBc)
    points = [(30, 0.0, 1.0, -50), (30, 0.4, 1.0, -40), (20, 0.0, 1.0, -45), (20, 0.4, 1.0, -45)]
    assert best_width(points[::order]) == (20.0, 1.0, -45.0)
