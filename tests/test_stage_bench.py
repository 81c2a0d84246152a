import re
from dataclasses import replace

import numpy
import pytest

from sokbern import benchmark, kit

AMPLITUDE = 20e-6
SCHEMATIC = kit.ROOT / "build" / "spice" / "th_stage.spice"


def run_stage(corner, folder):
    if not SCHEMATIC.is_file():
        pytest.fail(f"{SCHEMATIC} is missing; run make first")
    folder = kit.prepare_run(folder)
    deck = benchmark.deck_text(corner, (SCHEMATIC, benchmark.BIAS), deck=benchmark.deck_path("stage"))
    (folder / "stage.sp").write_text(deck)
    env = kit.environment()
    _, text = benchmark.core_seconds(["ngspice", "-b", "stage.sp"], folder, env)
    assert not any(kit.failed(line) for line in text.splitlines())
    return text


@pytest.fixture(scope="module")
def ss_cold(tmp_path_factory):
    return run_stage(kit.corner("ss_cold"), tmp_path_factory.mktemp("stage"))


def readings(text):
    return [float(value) for value in re.findall(r"^reading\s*=\s*(\S+)", text, re.M)]


def test_both_passes_read_nine_levels(ss_cold):
    assert len(readings(ss_cold)) == 18


def test_figures_against_a_second_fit(ss_cold):
    """numpy's least-squares fit of the printed held currents, against the deck's own arithmetic."""
    held = numpy.array(readings(ss_cold))
    level = AMPLITUDE * (numpy.arange(9) / 4 - 1)
    slope, intercept = numpy.polyfit(level, held[:9], 1)
    reference, _ = numpy.polyfit(level, held[9:], 1)
    residual = numpy.abs(held[:9] - (slope * level + intercept)).max()
    figure = {name: benchmark.figure(ss_cold, name) for name in
              ("gain", "gain_reference", "offset_ua", "stage_linearity_pct", "gain_drift_pct")}
    assert figure["gain"] == pytest.approx(-slope, rel=1e-5)
    assert figure["gain_reference"] == pytest.approx(-reference, rel=1e-5)
    assert figure["offset_ua"] == pytest.approx(intercept * 1e6, abs=1e-4)
    assert figure["stage_linearity_pct"] == pytest.approx(residual / AMPLITUDE * 100, abs=1e-4)
    assert figure["gain_drift_pct"] == pytest.approx(abs(slope / reference - 1) * 100, abs=1e-4)


def test_held_current_is_minus_the_input(ss_cold):
    held = readings(ss_cold)[:9]
    assert held[0] > 19e-6 and held[-1] < -19e-6
    assert all(later < earlier for earlier, later in zip(held, held[1:]))


def test_reference_pass_against_a_run_at_27_c_and_1v2(ss_cold, tmp_path):
    """A second simulation: ss_cold's process and passives at 27 C and 1.2 V from the start, one pass."""
    reference = run_stage(replace(kit.corner("ss_cold"), name="ss_cold_at_27c", temp=27.0, vdd=1.2), tmp_path)
    assert len(readings(reference)) == 9
    assert benchmark.figure(reference, "gain") == pytest.approx(benchmark.figure(ss_cold, "gain_reference"), rel=2e-5)
    assert benchmark.figure(ss_cold, "gain") != pytest.approx(benchmark.figure(ss_cold, "gain_reference"), rel=2e-5)
