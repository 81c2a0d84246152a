import numpy as np
import pytest

from sokbern import noise_map, sizing
from sokbern.noise_map import Escape, Map, MapError, Tap


# MAP
def test_step_takes_the_branch_from_the_discriminator_input():
    chaotic = Map(1.93, 20, 21, 1.0)
    assert chaotic.step(0.6) == pytest.approx(1.93 * 0.6 - 20)
    assert chaotic.step(0.5) == pytest.approx(1.93 * 0.5 + 21)


def test_offset_from_the_map_input_is_scaled_by_b():
    assert Map.from_figures(1.93, 20, 20, 500).offset == pytest.approx(0.965)


@pytest.mark.parametrize("fields", [(1.0, 20, 20), (0.5, 20, 20), (1.93, 0, 20), (1.93, 20, -1), (float("nan"), 20, 20),
                                    (1.93, 20, 20, float("inf")), ("1.93", 20, 20), (True, 20, 20)])
def test_bad_map_is_refused(fields):
    with pytest.raises(MapError):
        Map(*fields)


# CONFINEMENT MARGIN
def test_margin_by_hand():
    # A (2 - B) = 20 x 0.07 = 1.4 uA, 7 % of A
    assert noise_map.margin(Map(1.93, 20, 20)) == pytest.approx(1.4)
    assert noise_map.margin_pct(Map(1.93, 20, 20)) == pytest.approx(7.0)


@pytest.mark.parametrize("offset", [1.0, -1.0])
def test_margin_takes_the_smaller_side_in_both_orders(offset):
    # 20 - 0.93 x 21 = 0.47 uA on the binding side, 20 - 0.93 x 19 = 2.33 uA on the other
    assert noise_map.margin(Map(1.93, 20, 20, offset)) == pytest.approx(0.47)


@pytest.mark.parametrize("a_pos, a_neg, expected", [(20, 21, 20 - 0.93 * 21), (21, 20, 20 - 0.93 * 21)])
def test_margin_with_unequal_branches_in_both_orders(a_pos, a_neg, expected):
    assert noise_map.margin(Map(1.93, a_pos, a_neg)) == pytest.approx(expected)


def test_margin_is_the_orbit_excursion_past_the_top():
    # A second calculation: from the top of the box, one step lands margin below it.
    chaotic = Map(1.95, 20, 20.5, 0.3)
    top = chaotic.box[1]
    assert top - chaotic.step(top) == pytest.approx(chaotic.a_pos - (chaotic.b - 1) * (chaotic.offset + chaotic.a_neg))


@pytest.mark.parametrize("room, escapes", [(0.002, False), (-0.002, True)])
def test_orbit_just_inside_and_just_past_the_box(room, escapes):
    # B chosen so that the top margin is room uA; the orbit starts at the top of the box.
    b = 1 + (20 - room) / 20.5
    chaotic = Map(b, 20, 20, 0.5)
    assert noise_map.margin(chaotic) == pytest.approx(room)
    if escapes:
        with pytest.raises(Escape, match="iterate 1"):
            noise_map.orbit(chaotic, chaotic.box[1], 100)
    else:
        assert len(noise_map.orbit(chaotic, chaotic.box[1], 100)) == 100


def test_start_outside_the_box_fails():
    with pytest.raises(Escape, match="iterate 0"):
        noise_map.orbit(Map(1.93, 20, 20), 20.01, 10)


def test_orbit_is_never_clipped():
    with pytest.raises(Escape):
        noise_map.orbit(Map(1.98, 20, 20, 0.5), 2.468, 2 ** 14)


# TAP
def test_tap_from_gains_by_hand():
    tap = Tap.from_gains(0.369, -0.050, 1.93, 20)
    assert (tap.next, tap.now, tap.decision) == pytest.approx((0.25, -0.25 * (0.369 - 0.05 / 1.93), 0.25 * 0.05 * 20 / 1.93))
    assert tap.gains(1.93, 20) == pytest.approx((0.369, -0.050))


def test_tap_equals_the_second_order_filter_on_the_orbit():
    chaotic = Map(1.93, 20, 20)
    x = noise_map.orbit(chaotic, 2.468, 200)
    tapped = Tap.from_gains(0.369, -0.050, 1.93, 20, scale=1.0).apply(chaotic, x)
    assert np.allclose(tapped, x[2:] - 0.369 * x[1:-1] + 0.050 * x[:-2])


def test_fit_recovers_a_known_predictor():
    rng = np.random.default_rng(0)
    noise = rng.uniform(-1, 1, 2 ** 17)
    x = np.zeros_like(noise)
    for n in range(2, len(x)):
        x[n] = 0.4 * x[n - 1] - 0.1 * x[n - 2] + noise[n]
    assert noise_map.fit(x) == pytest.approx((0.4, -0.1), abs=0.01)


def test_fit_at_the_specification_point_agrees_with_the_sizing():
    x = noise_map.orbit(Map(1.93, 20, 20), 0.1234 * 20, 2 ** 18)
    g1, g2 = noise_map.fit(x)
    assert g1 == pytest.approx(sizing.TAP_G1, abs=0.005)
    assert g2 == pytest.approx(sizing.TAP_G2, abs=0.005)


# MACRO
def test_macro_follows_the_map_inside_the_box():
    chaotic = Map(1.93, 20, 20)
    cycles = noise_map.macro([chaotic] * 64, Tap(0.25, -0.08578, 0.1295), 6.0, 32.0, dout=1)
    x = noise_map.orbit(chaotic, 6.0, 65)
    assert [cycle.sampled for cycle in cycles] == pytest.approx(list(x[1:]))
    assert not any(cycle.reseed for cycle in cycles)


@pytest.mark.parametrize("start", [32.0, -32.0])
def test_clip_is_a_stable_state_without_the_counter(start):
    cycles = noise_map.macro([Map(1.93, 20, 20)] * 64, Tap(0.25, 0, 0), start, 32.0, limit=10 ** 6)
    assert all(cycle.sampled == start for cycle in cycles)


@pytest.mark.parametrize("start", [32.0, -32.0])
def test_counter_reseeds_after_twelve_equal_decisions(start):
    cycles = noise_map.macro([Map(1.93, 20, 20)] * 64, Tap(0.25, 0, 0), start, 32.0, dout=int(np.sign(start)))
    reseeds = [index for index, cycle in enumerate(cycles) if cycle.reseed]
    assert reseeds == [12]
    assert cycles[12].sampled == pytest.approx(20 / 3)
    assert all(abs(cycle.sampled) <= 20 for cycle in cycles[13:])


def test_reseed_of_a_quarter_lands_near_the_breakpoint():
    # The architecture's hand figure: (1 - B/2)^2 A = 24.5 nA at B = 1.93.
    chaotic = Map(1.93, 20, 20)
    assert chaotic.step(chaotic.step(5.0)) == pytest.approx((1 - 1.93 / 2) ** 2 * 20)


def test_counter_state_carries_into_a_run():
    # With eleven equal decisions counted, the twelfth makes the next cycle reseed.
    cycles = noise_map.macro([Map(1.93, 20, 20)] * 2, Tap(0.25, 0, 0), 32.0, 32.0, dout=1, run=11)
    assert [cycle.reseed for cycle in cycles] == [False, True]


@pytest.mark.parametrize("x, expected", [([1, 2, 3, -1, -2, 4], 3), ([-1, -2, 3, 1, 2, 4, 5], 5), ([1], 1),
                                         ([-1, 1, -1, 1], 1)])
def test_longest_run_of_equal_decisions_by_hand(x, expected):
    assert noise_map.longest_run(Map(1.93, 20, 20), x) == expected
