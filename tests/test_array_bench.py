import re
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from sokbern import array_bench, array_unit, kit, sizing
from sokbern.cells import array

DECK = kit.ROOT / "benches" / "array.sp"


def linear(step=0.01, start=1.78):
    return [start + step * code for code in range(array_bench.CODES)]


def log(values):
    return "\n".join(f"b_code_{code} = {value:.6g}" for code, value in enumerate(values)) + "\n"


# POST SCRIPT
def test_gap_of_an_even_array_is_its_step():
    assert array_bench.largest_gap(linear()) == pytest.approx(0.01)


@pytest.mark.parametrize("order", [1, -1])
def test_gap_is_taken_after_sorting_in_either_order(order):
    values = linear()
    values[16] -= 0.015
    assert array_bench.largest_gap(values[::order]) == pytest.approx(0.02)


@pytest.mark.parametrize("gap, holds", [(0.0199, True), (0.0201, False)])
def test_a_gap_just_past_the_row_is_seen(gap, holds):
    values = linear()
    values = values[:20] + [each + gap - 0.01 for each in values[20:]]
    assert bool(array_bench.largest_gap(values) <= 0.02) is holds


def test_carry_against_a_hand_calculation():
    values = linear()
    values = values[:16] + [each - 0.005 for each in values[16:]]
    lsb = (values[31] - values[0]) / 31
    assert array_bench.carry_dnl(values) == pytest.approx(0.005 / lsb - 1)
    assert array_bench.carry_dnl(values) < 0 < array_bench.carry_dnl(linear()[:16] + [each + 0.005 for each in linear()[16:]])


def test_the_log_is_read_back():
    assert array_bench.read(log(linear())) == pytest.approx(linear(), abs=1e-5)


@pytest.mark.parametrize("damage", ["drop", "twice", "garble", "range", "nan"])
def test_a_damaged_log_fails(damage):
    text = log(linear())
    if damage == "drop":
        text = text.replace("b_code_7 = ", "b_seven = ")
    elif damage == "twice":
        text += "b_code_3 = 1.81\n"
    elif damage == "garble":
        text = text.replace("b_code_9 = 1.87", "b_code_9 = 1.8x7")
    elif damage == "range":
        text += "b_code_32 = 2.1\n"
    elif damage == "nan":
        text = text.replace("b_code_4 = 1.82", "b_code_4 = nan")
    with pytest.raises(array_bench.BenchError):
        array_bench.read(text)


def test_the_post_script_prints_gap_max(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(log(linear()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert array_bench.main([]) == 0
    assert re.fullmatch(r"gap_max = 0\.01\n", capsys.readouterr().out)


def test_the_post_script_fails_without_its_log(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        array_bench.main([])
    assert stop.value.code == 1
    with pytest.raises(SystemExit) as stop:
        array_bench.main([str(tmp_path / "missing.log")])
    assert stop.value.code == 1


# DECK AGAINST THE SIZING
def test_the_deck_takes_j2_and_the_drain_from_the_sizing():
    text = DECK.read_text()
    second = sizing.default().second
    bias = float(re.search(r"^\.param bias=(\S+)u$", text, re.M)[1]) * 1e-6
    drain = float(re.search(r"^\.param drain=(\S+)$", text, re.M)[1])
    assert bias == pytest.approx(second["current"], rel=1e-6)
    assert drain == pytest.approx(second["drain_v"], abs=5e-4)


# UNIT CHOICE
def candidate(current=36e-6, series=3, sigma=0.12, length=0.75, share=1.0, fits=True):
    return sizing.Candidate(sizing.Size("unit", "nmos", 0.6, length, 1), series, current, 0.25, 0.3, 20.0, sigma,
                            1e-12, 3e-9, "ss_hot", fits, share=share)


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_j2_that_holds_is_chosen_in_either_order(order):
    low, high = candidate(current=34e-6, sigma=0.14), candidate(current=36e-6, sigma=0.10)
    best, _ = sizing.choose([low, high][::order])
    assert best is low


@pytest.mark.parametrize("order", [1, -1])
def test_fewer_trim_devices_then_less_mismatch_win_at_one_j2(order):
    two, three = candidate(series=2, sigma=0.13), candidate(series=3, sigma=0.10)
    assert sizing.choose([two, three][::order])[0] is two
    worse, better = candidate(sigma=0.13), candidate(sigma=0.11)
    assert sizing.choose([worse, better][::order])[0] is better


def test_a_candidate_just_under_the_share_does_not_hold():
    short = candidate(current=32e-6, share=sizing.GAP_SHARE - 0.01)
    held = candidate(current=38e-6, share=sizing.GAP_SHARE)
    assert sizing.choose([short, held])[0] is held
    best, rule = sizing.choose([short])
    assert best is short and rule.startswith("none holds")
    assert sizing.choose([candidate(fits=False)]) == (None, "")


def test_the_gap_model_grows_with_the_trim_mismatch():
    second, gain = sizing.default().second, sizing.default().gain
    even, _ = sizing.gap_model(0.0, second["offset"], second["units"], gain)
    assert even == pytest.approx(gain / second["units"])
    assert sizing.gap_model(0.04, second["offset"], second["units"], gain)[1] > \
        sizing.gap_model(0.08, second["offset"], second["units"], gain)[1]


def test_the_chosen_unit_fits_with_the_greatest_share():
    second = sizing.default().second
    chosen = second["chosen"]
    fitting = [each for each in second["candidates"] if each.fits]
    assert chosen.share == max(each.share for each in fitting)
    assert chosen.tau <= sizing.second_target(sizing.default().spec)
    assert second["trim_sigma"] == pytest.approx(second["sigma"] / second["trim_series"])


# SECOND SIMULATION
@pytest.fixture(scope="module")
def study(tmp_path_factory):
    return array_unit.study(tmp_path_factory.mktemp("array_unit"))


def test_predicted_mismatch_within_a_factor_of_one_and_a_half(study):
    for name in ("unit", "trim"):
        ratio = study["sigma"][name] / study["predicted"][name]
        assert 1 / 1.5 <= ratio <= 1.5, (name, ratio)


def test_the_drawn_trim_unit_carries_one_unit_at_every_corner(study):
    trim = [corners["trim"] for corners in study["ratios"].values()]
    assert len(trim) == 6 and 0.85 <= min(trim) and max(trim) <= 1.0
    assert max(trim) - min(trim) < 0.04
    assert min(corners["same_ratio"] for corners in study["ratios"].values()) > 1.5


def test_a_study_line_missing_fails():
    text, names = array_unit.deck(kit.corner("tt"), array_unit.forms(), 0.36e-6, 2, False)
    with pytest.raises(array_unit.StudyError):
        array_unit.parse("current 0 0 1e-7\ncurrent 0 1 1e-7\n", names, 2)
    with pytest.raises(array_unit.StudyError):
        array_unit.parse("current 0 0 1e-7x\n", names, 1)


# WIRING AGAINST THE EXTRACTION
def test_the_sizing_wiring_against_the_extracted_array():
    """MG and every GB net join at code 31; their extracted wiring over the gate devices is what the sizing puts on
    each device of the node."""
    if not (kit.ROOT / "build" / "gds" / "b_array_5.gds").is_file():
        pytest.fail("build/gds/b_array_5.gds is missing; run make first")
    subprocess.run(["signoff", "extract", "signoff/sokbern.toml", "b_array_5"], cwd=kit.ROOT, check=True,
                   capture_output=True)
    nets = array.wiring(5)
    extracted = nets["MG"] + sum(nets[f"GB{bit}"] for bit in range(5))
    second = sizing.default().second
    devices = second["units"] + second["offset"] + (2 ** 5 - 1) * second["trim_series"] ** 2
    ratio = sizing.ARRAY_WIRING_F * devices / extracted
    assert 1.0 <= ratio <= 1.25, ratio
