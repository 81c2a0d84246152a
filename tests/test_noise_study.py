import pytest

from sokbern import noise_study
from sokbern.noise_map import Cycle


def test_committed_tables_are_the_study_output():
    assert noise_study.TABLES.read_text() == noise_study.study()


@pytest.mark.parametrize("figures, expected", [
    ({1.92: 1.6, 1.925: 1.2, 1.93: 1.0, 1.935: 1.4, 1.94: 1.51}, (1.925, 1.935)),
    ({1.92: 1.51, 1.925: 1.4, 1.93: 1.0, 1.935: 1.2, 1.94: 1.6}, (1.925, 1.935)),
    ({1.92: 1.5, 1.925: 1.4, 1.93: 1.0, 1.935: 1.2, 1.94: 1.5}, (1.92, 1.94)),
    ({1.925: 1.0, 1.93: 1.51, 1.935: 1.0}, None),
])
def test_window_stops_at_the_first_figure_past_the_limit(figures, expected):
    assert noise_study.window(figures, 1.5) == expected


def cycles(values):
    return [Cycle(0.0, 1, value, 0.0, False, 0) for value in values]


def test_rows_figures_by_hand():
    # Cycles 1 to 16 are left out: a clip there does not count.
    values = [32.0] * 16 + [5.0, -3.0, -4.0, 21.0, 2.0, -1.0]
    peak, changes = noise_study.rows_figures(cycles(values))
    assert peak == pytest.approx(105.0)
    assert changes == 3


def test_rows_figures_take_the_greater_magnitude_in_both_signs():
    assert noise_study.rows_figures(cycles([0.0] * 16 + [-22.0, 21.0]))[0] == pytest.approx(110.0)
    assert noise_study.rows_figures(cycles([0.0] * 16 + [22.0, -21.0]))[0] == pytest.approx(110.0)
