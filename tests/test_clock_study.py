import math

import numpy
import pytest

from sokbern import clock_study


def test_delivery_time_against_a_hand_calculation():
    # A current that settles with one time constant leaves the band at tau ln(step / band).
    tau, step, band = 2e-9, 10e-6, 40e-9
    time = numpy.linspace(0, 40e-9, 40001)
    current = -5e-6 + step * numpy.exp(-time / tau)
    found = clock_study.delivered_within(time, current, 0.0, band)
    assert found == pytest.approx(tau * math.log(step / band), rel=1e-3)


def test_delivery_time_takes_the_last_excursion_in_both_orders():
    time = numpy.arange(0, 10) * 1e-9
    early = numpy.array([0, 5, 0, 0, 0, 0, 0, 0, 0, 0]) * 1e-6
    late = numpy.array([0, 0, 0, 0, 0, 0, 5, 0, 0, 0]) * 1e-6
    assert clock_study.delivered_within(time, early, 0.0, 1e-7) == pytest.approx(2e-9)
    assert clock_study.delivered_within(time, late, 0.0, 1e-7) == pytest.approx(7e-9)
    assert clock_study.delivered_within(time, early + late, 0.0, 1e-7) == pytest.approx(7e-9)
    assert clock_study.delivered_within(time, numpy.zeros(10), 0.0, 1e-7) == 0.0


def test_an_excursion_just_before_the_end_takes_the_whole_phase():
    time = numpy.arange(0, 10) * 1e-9
    current = numpy.array([0, 0, 0, 0, 0, 0, 0, 0, 5, 0]) * 1e-6
    assert clock_study.delivered_within(time, current, 0.0, 1e-7) == pytest.approx(9e-9)
    assert clock_study.delivered_within(time, current, 0.0, 6e-6) == 0.0


@pytest.mark.parametrize("time, current", [
    ([0.0], [1.0]),
    ([0.0, 1e-9], [1.0, float("nan")]),
    ([0.0, 1e-9], [1.0, 2.0]),
])
def test_a_garbled_or_short_waveform_fails(time, current):
    start = 0.0 if len(time) == 1 or current[1] != 2.0 else 5e-9
    with pytest.raises(clock_study.StudyError):
        clock_study.delivered_within(time, current, start)


def test_each_deck_is_the_bench_with_its_changes():
    text = clock_study.return_deck(24, 21, 2.5, 12)
    assert "{closing - 2.5n} 0 {closing - 2.5n + edge}" in text and "closing + 1.200000e-08" in text
    assert ".param phase1=24n" in text and ".param phase2a=21n" in text and ".include $ROOT/benches/clock.inc" not in text
    assert "closing - gap - early" in clock_study.return_deck(24, 21)
    assert "wrdata level4.txt i(vout)" in clock_study.delivery_deck()


def test_a_split_that_does_not_fill_clk_high_fails():
    with pytest.raises(clock_study.clocking.ClockError):
        clock_study.with_split((clock_study.kit.ROOT / "benches" / "settling.sp").read_text(), 24, 22)


def test_a_bench_that_lost_its_line_fails():
    with pytest.raises(clock_study.StudyError, match="exactly once"):
        clock_study.replaced("abc", "x", "y")
    with pytest.raises(clock_study.StudyError, match="exactly once"):
        clock_study.replaced("xx", "x", "y")
