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
    # g1/B + g2/B^2 = 0.369/1.93 - 0.050/3.7249 = 0.191192 - 0.013423 = 0.177769
    # x[n+1]: 0.25 x (1 - 0.177769) = 0.205558; D[n]: -0.25 x 0.177769 x 20 = -0.888843 uA;
    # D[n-1]: 0.25 x 0.050 x 20 / 1.93 = +0.129534 uA
    tap = Tap.from_gains(0.369, -0.050, 1.93, 20)
    assert (tap.next, tap.decision_now, tap.decision_before) == pytest.approx((0.205558, -0.888843, 0.129534), abs=2e-6)
    assert tap.gains(1.93, 20) == pytest.approx((0.369, -0.050))


def test_decision_is_plus_one_where_the_map_subtracts_a():
    # The tap's weights rest on x[n] = (x[n+1] + A D[n]) / B with D from decisions().
    chaotic = Map(1.93, 20, 20, 0.3)
    x = noise_map.orbit(chaotic, 2.468, 200)
    signs = noise_map.decisions(chaotic, x)
    assert set(signs) == {1.0, -1.0}
    assert np.allclose(x[:-1], (x[1:] + 20 * signs[:-1]) / 1.93)
    assert [chaotic.decision(value) for value in x] == list(signs)


@pytest.mark.parametrize("scale", [1.0, 0.25])
@pytest.mark.parametrize("offset", [0.0, 0.3, -0.3])
def test_tap_equals_the_second_order_filter_on_the_orbit(scale, offset):
    chaotic = Map(1.93, 20, 20, offset)
    x = noise_map.orbit(chaotic, 2.468, 200)
    tapped = Tap.from_gains(0.369, -0.050, 1.93, 20, scale=scale).apply(chaotic, x)
    assert np.allclose(tapped, scale * (x[2:] - 0.369 * x[1:-1] + 0.050 * x[:-2]), rtol=0, atol=1e-9)


def test_tap_with_the_decision_signs_swapped_parts_from_the_filter():
    chaotic = Map(1.93, 20, 20)
    x = noise_map.orbit(chaotic, 2.468, 200)
    tap = Tap.from_gains(0.369, -0.050, 1.93, 20)
    swapped = Tap(tap.next, -tap.decision_now, -tap.decision_before)
    error = swapped.apply(chaotic, x) - 0.25 * (x[2:] - 0.369 * x[1:-1] + 0.050 * x[:-2])
    assert np.min(np.abs(error)) > 1.0


@pytest.mark.parametrize("a_pos, a_neg", [(20.2, 19.8), (19.8, 20.2)])
def test_tap_on_unequal_branches_is_the_filter_and_a_constant(a_pos, a_neg):
    # With h = (A+ - A-)/2 the map is x[n+1] = B x[n] - A D[n] - h, so a tap that steers A = (A+ + A-)/2 reads x[n]
    # low by h/B and x[n-1] low by h/B + h/B^2: the filter plus g1 h/B + g2 (h/B + h/B^2), the same every cycle.
    chaotic = Map(1.93, a_pos, a_neg)
    x = noise_map.orbit(chaotic, 2.468, 200)
    error = Tap.from_gains(0.369, -0.050, 1.93, chaotic.a, scale=1.0).apply(chaotic, x) \
        - (x[2:] - 0.369 * x[1:-1] + 0.050 * x[:-2])
    half = (a_pos - a_neg) / 2
    assert np.allclose(error, 0.369 * half / 1.93 - 0.050 * (half / 1.93 + half / 1.93 ** 2), rtol=0, atol=1e-9)


@pytest.mark.parametrize("fields", [(0.0, -0.889, 0.130), (float("nan"), -0.889, 0.130), (0.206, float("inf"), 0.130),
                                    (0.206, -0.889, None), ("0.206", -0.889, 0.130), (0.206, True, 0.130)])
def test_bad_tap_is_refused(fields):
    with pytest.raises(MapError):
        Tap(*fields)


@pytest.mark.parametrize("gains", [(0.369, -0.050, 1.0, 20), (0.369, -0.050, -1.93, 20), (0.369, -0.050, 1.93, -20),
                                   (0.369, -0.050, 1.93, 0), (0.369, -0.050, 1.93, float("nan")),
                                   (0.369, None, 1.93, 20), (0.369, -0.050, "1.93", 20)])
def test_bad_gains_are_refused(gains):
    with pytest.raises(MapError):
        Tap.from_gains(*gains)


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
    cycles = noise_map.macro([chaotic] * 64, Tap.from_gains(0.369, -0.050, 1.93, 20), 6.0, 32.0, dout=1)
    x = noise_map.orbit(chaotic, 6.0, 65)
    assert [cycle.sampled for cycle in cycles] == pytest.approx(list(x[1:]))
    assert not any(cycle.reseed for cycle in cycles)


def test_macro_output_is_the_filter_of_the_iterates():
    # IOUT in cycle n from x[n+1], D[n] and the D[n-1] latched before, against s (x[n+1] - g1 x[n] - g2 x[n-1]).
    chaotic = Map(1.93, 20, 20)
    x = noise_map.orbit(chaotic, 2.468, 66)
    cycles = noise_map.macro([chaotic] * 64, Tap.from_gains(0.369, -0.050, 1.93, 20), x[1], 32.0,
                             dout=chaotic.decision(x[0]))
    expected = 0.25 * (x[2:] - 0.369 * x[1:-1] + 0.050 * x[:-2])
    assert [cycle.iout for cycle in cycles] == pytest.approx(list(expected), abs=1e-9)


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
