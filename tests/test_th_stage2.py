import re

import numpy
import pytest

from sokbern import benchmark, kit, sizing
from sokbern.cells import array, th_stage2
from sokbern.cells.th_stage import SizeError

AMPLITUDE = 20e-6
SCHEMATIC = kit.ROOT / "build" / "spice" / "th_stage2.spice"
BIAS = kit.ROOT / "build" / "spice" / "th_stage2_bias.spice"


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_netlist_has_every_port_in_order_and_the_array_before_it():
    text = th_stage2.netlist()
    heads = [line.split() for line in text.splitlines() if line.startswith(".subckt")]
    assert [head[1] for head in heads] == ["b_array_5", "th_stage2"]
    assert tuple(heads[1][2:]) == th_stage2.PORTS
    assert re.search(r"^Xarray MG MD OD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VSS b_array_5$",
                     text, re.M)


def test_every_device_has_its_size_from_the_sizing_and_no_multiplier():
    sizes = sizing.default().second["sizes"]
    for device in th_stage2.devices():
        assert device.finger_um == sizes[device.name].finger_um and device.fingers == sizes[device.name].fingers
    for words in cards(th_stage2.cell_netlist() + th_stage2.bias_netlist()):
        assert not any(word.startswith("m=") for word in words), words


def test_dummy_is_half_the_switch_and_shorted_on_the_memory_gate():
    parts = {device.name: device for device in th_stage2.devices()}
    assert parts["dummy"].width_um == pytest.approx(parts["switch"].width_um / 2)
    assert parts["dummy"].drain == parts["dummy"].source == parts["switch"].source == "MG"


def test_nothing_but_the_switch_dummy_and_array_sits_on_the_memory_gate():
    on_gate = [device.name for device in th_stage2.devices() if "MG" in (device.drain, device.gate, device.source)]
    assert on_gate == ["switch", "dummy"]


def test_hold_cascode_is_the_output_cascode_scaled_to_j2():
    parts = {device.name: device for device in th_stage2.devices()}
    second = sizing.default().second
    ratio = (second["offset"] + 31) / second["units"]
    assert parts["hold_cascode"].finger_um == parts["output_cascode"].finger_um
    assert parts["hold_cascode"].fingers == round(parts["output_cascode"].fingers / ratio)
    assert (parts["hold_cascode"].gate, parts["memory_cascode"].gate) == ("cg", "cg")


def test_level_shift_sits_on_its_own_well():
    shift = next(device for device in th_stage2.devices() if device.name == "level_shift")
    assert (shift.source, shift.bulk, shift.gate) == ("IN", "IN", "VSS")


def test_bias_sinks_j2():
    current = sizing.default().second["current"] * 1e6
    assert re.findall(r"^I\w+ \w+ VSS (\S+)u$", th_stage2.bias_netlist(), re.M) == [f"{current:g}"] * 2


@pytest.mark.parametrize("sizes", [{"pullup": {"finger_um": 1.0}}, {"switch": {"finger_um": 11.0}},
                                   {"level_shift": "wide"}])
def test_unknown_or_wrong_size_fails(sizes):
    with pytest.raises(SizeError):
        th_stage2.netlist(sizes)


def test_memory_units_take_the_memory_size():
    second = dict(sizing.default().second)
    halved = sizing.Size("memory", "nmos", 0.3, second["unit"].length_um, second["units"])
    text = array.netlist(5, second | {"sizes": second["sizes"] | {"memory": halved}})
    memory = [words for words in cards(text) if words[1:4] == ["MD", "MG", "VSS"]]
    assert len(memory) == second["units"] and all("w=0.3u" in words for words in memory)
    with pytest.raises(array.ArrayError):
        array.netlist(5, second | {"sizes": second["sizes"] | {"memory": sizing.Size("memory", "nmos", 0.25, 0.75, 1)}})


# BENCH
def run(corner, folder, bench):
    for path in (SCHEMATIC, BIAS):
        if not path.is_file():
            pytest.fail(f"{path} is missing; run make first")
    folder = kit.prepare_run(folder)
    (folder / f"{bench}.sp").write_text(benchmark.deck_text(corner, (SCHEMATIC, BIAS), deck=benchmark.deck_path(bench)))
    env = kit.environment()
    _, text = benchmark.core_seconds(["ngspice", "-b", f"{bench}.sp"], folder, env)
    assert not any(kit.failed(line) for line in text.splitlines())
    return text


@pytest.fixture(scope="module")
def ss_hot(tmp_path_factory):
    return run(kit.corner("ss_hot"), tmp_path_factory.mktemp("stage2"), "stage2")


def readings(text):
    return [-float(value) for value in re.findall(r"^reading\s*=\s*(\S+)", text, re.M)]


def test_both_cases_read_nine_levels(ss_hot):
    assert len(readings(ss_hot)) == 18


def test_figures_against_a_second_fit(ss_hot):
    """numpy's least-squares fit of the printed held currents, against the deck's own arithmetic."""
    held = numpy.array(readings(ss_hot))
    level = AMPLITUDE * (numpy.arange(9) / 4 - 1)
    slope, intercept = numpy.polyfit(level, held[:9], 1)
    reference, _ = numpy.polyfit(level, held[9:], 1)
    residual = numpy.abs(held[:9] - (slope * level + intercept)).max()
    figure = {name: benchmark.figure(ss_hot, name) for name in
              ("b_stage2", "b_stage2_reference", "stage2_linearity_pct", "b_drift_pct")}
    assert figure["b_stage2"] == pytest.approx(slope, rel=1e-5)
    assert figure["b_stage2_reference"] == pytest.approx(reference, rel=1e-5)
    assert figure["stage2_linearity_pct"] == pytest.approx(residual / AMPLITUDE * 100, abs=1e-4)
    assert figure["b_drift_pct"] == pytest.approx(abs(slope / reference - 1) * 100, abs=1e-4)


def test_held_current_rises_with_the_input_by_about_b(ss_hot):
    held = readings(ss_hot)[:9]
    assert all(later > earlier for earlier, later in zip(held, held[1:]))
    second = sizing.default().second
    nominal = (second["offset"] + 16) / second["units"]
    assert (held[-1] - held[0]) / (2 * AMPLITUDE) == pytest.approx(nominal, rel=0.05)


# ERROR SPLIT
def test_error_split_against_a_hand_calculation():
    from sokbern import stage2_error
    real = {"memory": 20e-6, "sampled": 38.6e-6, "held": 38.5e-6, "later": 38.46e-6}
    bare = {"memory": 20e-6, "sampled": 38.6e-6, "held": 38.2e-6, "later": 38.16e-6}
    parts = stage2_error.split(real, bare, 1.94, 20e-6)
    scale = 100 / (1.94 * 20e-6)
    assert parts["copy"] == pytest.approx((38.6e-6 - 38.8e-6) * scale)
    assert parts["droop"] == pytest.approx(-0.04e-6 * scale)
    assert parts["injection"] == pytest.approx(-0.06e-6 * scale)
    assert parts["dummy"] == pytest.approx(0.3e-6 * scale)


@pytest.mark.parametrize("text", ["", "memory = 1e-5\nsampled = 2e-5\nheld = -2e-5\n",
                                  "memory = 0\nsampled = 2e-5\nheld = -2e-5\nlater = -2e-5\n",
                                  "memory = 1e-5\nsampled = fast\nheld = -2e-5\nlater = -2e-5\n"])
def test_error_run_missing_or_garbled_fails(text):
    from sokbern import stage2_error
    with pytest.raises(kit.KitError):
        stage2_error.parse(text)
