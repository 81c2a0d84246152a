import re

import numpy
import pytest

from sokbern import benchmark, clocking, kit

DECK = kit.ROOT / "benches" / "delivery.sp"
SCHEMATIC = (kit.ROOT / "build" / "spice" / "th_stage.spice", benchmark.BIAS,
             kit.ROOT / "build" / "spice" / "discriminator.spice", benchmark.DISCRIMINATOR_BIAS)
AMP = 20e-6
NAMES = ("low", "below", "above", "high")


def run_delivery(folder, netlists=SCHEMATIC):
    folder = kit.prepare_run(folder)
    text = benchmark.deck_text(kit.corner("tt"), netlists, deck=DECK)
    # Waveforms of the run of the figures for the second calculation.
    text = text.replace("setplot const\n", "wrdata figures.txt i(vmeter) v(xdut.pg) v(level) v(dout)\nsetplot const\n", 1)
    _, output = benchmark.run_deck(folder, "delivery.sp", text)
    return folder, output


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", output, re.M)}


@pytest.fixture(scope="module")
def normal(tmp_path_factory):
    if not SCHEMATIC[2].is_file():
        pytest.fail(f"{SCHEMATIC[2]} is missing; run make first")
    return run_delivery(tmp_path_factory.mktemp("delivery"))


def second_calculation(folder, gm):
    widths = clocking.split()
    period = widths["period"]
    deciding = widths["phase2a"] + 2 * widths["gap"] + widths["phase2b"]
    data = numpy.loadtxt(folder / "figures.txt")
    time, given, gate, level, latched = (data[:, column] for column in (0, 1, 3, 5, 7))
    errors = []
    for cycle in range(1, 5):
        reading = cycle * period + deciding + widths["phase1"] - widths["early"] - 0.5e-9
        copied = numpy.interp(cycle * period + widths["phase2a"] - 0.1e-9, time, gate)
        net = numpy.interp(reading, time, level) - gm * (numpy.interp(reading, time, gate) - copied)
        branch = 1 if numpy.interp((cycle + 1) * period - widths["gap"] + 1.5e-9, time, latched) > 0.5 else -1
        errors.append(100 * abs(numpy.interp(reading, time, given) - (net - AMP * branch)) / AMP)
    return errors


def test_figures_agree_with_a_second_calculation_from_the_waveforms(normal):
    folder, output = normal
    found = figures(output)
    errors = second_calculation(folder, found["memory_gm_us"] * 1e-6)
    for name, error in zip(NAMES, errors):
        assert found[f"error_{name}_pct"] == pytest.approx(error, rel=0.02, abs=0.02)
    assert found["delivery_full_scale_pct"] == pytest.approx(max(errors[:3]), rel=0.02, abs=0.02)
    assert found["delivery_high_pct"] == pytest.approx(errors[3], rel=0.02, abs=0.02)


def test_near_levels_straddle_the_threshold_and_each_branch_gives_its_sign(normal):
    found = figures(normal[1])
    assert found["decided_below"] < 0.6 < found["decided_above"]
    assert found["decided_low"] < 0.6 < found["decided_high"]
    # The map's own values by hand: B x[n] less the threshold, less A of the chosen branch, about +A and -A near it.
    assert found["wanted_below_ua"] == pytest.approx(20 - 0.5, abs=6)
    assert found["wanted_above_ua"] == pytest.approx(-20 + 0.5, abs=6)
    assert found["given_low_ua"] < 0 < found["given_high_ua"]


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(benchmark.BenchmarkError):
        run_delivery(tmp_path, netlists=(tmp_path / "none.spice", *SCHEMATIC[1:]))
