import re

import numpy
import pytest

from sokbern import benchmark, clocking, kit

DECK = kit.ROOT / "benches" / "return.sp"
SCHEMATIC = (kit.ROOT / "build" / "spice" / "th_stage2.spice", benchmark.SECOND_BIAS)
# B at code 16 is (K + 16) / N = 1.94 of ideal units, so B A is about 38.8 uA before the stages' gain.
B_AMP_UA = 1.94 * 20


def run_return(folder, netlists=SCHEMATIC, flipped=False):
    folder = kit.prepare_run(folder)
    text = benchmark.deck_text(kit.corner("tt"), netlists, deck=DECK)
    # Waveforms for the second calculation, one file a case.
    text = text.replace("  let case[0] = case + 1\n", "  if case = 0\n    wrdata first.txt i(vout)\n  else\n"
                        "    wrdata second.txt i(vout)\n  end\n  let case[0] = case + 1\n")
    if flipped:
        text = text.replace(".param sign=1", ".param sign=-1").replace("let signs[0] = 1\nlet signs[1] = -1",
                                                                      "let signs[0] = -1\nlet signs[1] = 1")
    _, output = benchmark.run_deck(folder, "return.sp", text)
    return folder, output


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(return_\w+|b_amp_ua)\s*=\s*(\S+)", output, re.M)}


@pytest.fixture(scope="module")
def normal(tmp_path_factory):
    if not SCHEMATIC[0].is_file():
        pytest.fail(f"{SCHEMATIC[0]} is missing; run make first")
    return run_return(tmp_path_factory.mktemp("return"))


@pytest.fixture(scope="module")
def flipped(tmp_path_factory):
    return run_return(tmp_path_factory.mktemp("return_flipped"), flipped=True)


def second_calculation(folder):
    widths = clocking.split()
    closing = 1e-9 + widths["early"] + 2 * widths["gap"] + widths["phase1"]
    opening, reference = closing + widths["phase2a"], closing + 10 * widths["phase2a"]
    held, errors = [], []
    for name in ("first.txt", "second.txt"):
        data = numpy.loadtxt(folder / name)
        time, current = data[:, 0], data[:, 1]
        settled = numpy.interp(reference, time, current)
        held.append(numpy.interp(closing - widths["gap"] - widths["early"] - 0.5e-9, time, current) - settled)
        after = (time >= opening) & (time <= reference)
        errors.append(numpy.max(numpy.abs(current[after] - settled)))
    amplitude = abs(held[0] - held[1]) / 2
    return amplitude * 1e6, [100 * error / amplitude for error in errors]


def test_figures_against_the_waveforms(normal):
    folder, output = normal
    found = figures(output)
    amplitude, errors = second_calculation(folder)
    assert found["b_amp_ua"] == pytest.approx(amplitude, rel=1e-3)
    # The deck's max and min come from the simulator's points, the second calculation from the written ones.
    assert found["return_positive_pct"] == pytest.approx(errors[0], rel=0.05, abs=2e-5)
    assert found["return_negative_pct"] == pytest.approx(errors[1], rel=0.05, abs=2e-5)


def test_b_amp_against_a_hand_calculation(normal):
    assert figures(normal[1])["b_amp_ua"] == pytest.approx(B_AMP_UA, rel=0.02)


def test_the_figure_is_the_worse_sign_in_both_orders(normal, flipped):
    first, second = figures(normal[1]), figures(flipped[1])
    for found in (first, second):
        assert found["return_positive_pct"] != found["return_negative_pct"]
        assert found["return_error_pct"] == max(found["return_positive_pct"], found["return_negative_pct"])
    # Flipping the order of the two cases swaps which one is called positive.
    assert second["return_positive_pct"] == pytest.approx(first["return_negative_pct"], rel=0.05, abs=2e-5)
    assert second["return_error_pct"] == pytest.approx(first["return_error_pct"], rel=0.05, abs=2e-5)


def test_the_return_is_read_after_phase_2a_not_before():
    text = DECK.read_text()
    assert "from=$&opening to=$&reference" in text
    assert "let opening = closing + clock_phase2a" in text


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(benchmark.BenchmarkError, match="missing"):
        run_return(tmp_path, netlists=(tmp_path / "th_stage2.spice", benchmark.SECOND_BIAS))
