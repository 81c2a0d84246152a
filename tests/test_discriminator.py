import re

import pytest

from sokbern import autozero_study, kit, sizing
from sokbern.cells import discriminator
from sokbern.cells.th_stage import SizeError

COMPLETE = """input_v = 5.1e-01
first_v = 6.2e-01
gate_v = 3.8e-01
gain_low = 3.5
unity_hz = 2.2e+07
phase_margin_deg = 85.3
"""


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_netlist_has_every_port_and_device_and_no_multiplier():
    text = discriminator.netlist()
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", "discriminator"] and tuple(head[2:]) == discriminator.PORTS
    assert len(cards(text)) == len(discriminator.DEVICES)
    assert " m=" not in text
    for device in discriminator.devices():
        assert device.finger_um <= 10.0


def test_open_loop_gives_the_memory_gate_its_own_port_and_nothing_else():
    closed, opened = discriminator.netlist(), discriminator.netlist(name="discriminator", open_loop=True)
    assert opened.splitlines()[0].split()[2] == "PGM"
    changed = [(a, b) for a, b in zip(cards(closed), cards(opened)) if a != b]
    assert [(a[0], a[2], b[2]) for a, b in changed] == [("Xmemory", "pg", "PGM")]


def test_sizes_come_from_the_sizing_and_the_sinks_copy_the_a_sink():
    sizes, _ = discriminator.sized()
    parts = {device.name: device for device in discriminator.devices()}
    assert parts["memory"].width_um == sizes["memory"].width_um
    assert parts["load2_sink0"].width_um == parts["a_sink"].width_um == parts["load2_sink1"].width_um
    share = parts["load2_replica"].width_um / parts["memory"].width_um
    spec = sizing.default().spec
    assert share == pytest.approx(2 * spec.a / (spec.b * sizing.default().second["current"]), rel=0.03)


def test_an_unknown_or_garbled_size_is_refused():
    with pytest.raises(SizeError):
        discriminator.devices({"nonesuch": {"fingers": 1}})
    with pytest.raises(SizeError):
        discriminator.devices({"memory": 3})
    with pytest.raises(SizeError):
        discriminator.devices({"memory": {"finger_um": 12.0}})


def test_trip_point_moves_with_the_stronger_device_in_both_orders():
    sizing.use_tables()
    narrow = sizing.Size("n", "nmos", 0.15, 0.13, 1)
    wide = sizing.Size("n", "nmos", 1.5, 0.13, 1)
    pmos = sizing.Size("p", "pmos", 0.45, 0.13, 1)
    strong = sizing.Size("p", "pmos", 4.5, 0.13, 1)
    assert sizing.trip("tt", wide, pmos) < sizing.trip("tt", narrow, pmos)
    assert sizing.trip("tt", narrow, strong) > sizing.trip("tt", narrow, pmos)
    assert 0.3 < sizing.trip("tt", narrow, pmos) < 0.9


def test_loop_section_reports_every_corner_and_the_injection_budget():
    _, report = discriminator.sized()
    text = report.text()
    for corner in kit.corners():
        assert re.search(rf"^autozero {corner.name}: .*phase margin", text, re.M)
    assert "at most the budget of 0.05 uA (design review, finding 27)" in text


def test_parse_reads_a_complete_run():
    found = autozero_study.parse(COMPLETE)
    assert found["unity_hz"] == 2.2e7 and found["phase_margin_deg"] == 85.3 and found["gain_low"] == 3.5


def test_parse_accepts_a_loop_below_unity_gain_without_a_crossing():
    text = "\n".join(line for line in COMPLETE.splitlines() if not line.startswith(("unity", "phase")))
    assert "unity_hz" not in autozero_study.parse(text.replace("gain_low = 3.5", "gain_low = 0.07"))


@pytest.mark.parametrize("text", [
    COMPLETE.replace("input_v = 5.1e-01\n", ""),
    COMPLETE.replace("gate_v = 3.8e-01", "gate_v = nan?"),
    "\n".join(line for line in COMPLETE.splitlines() if not line.startswith("unity")),
    ""])
def test_parse_refuses_a_missing_or_garbled_figure(text):
    with pytest.raises(kit.KitError):
        autozero_study.parse(text)


def test_deck_takes_the_corner_supply_temperature_and_models():
    corner = kit.corner("ss_cold")
    text = autozero_study.deck(corner, "* title\n.param vdd=1.2\n.include $ROOT/x.spice\n")
    assert ".param vdd=1.08" in text and ".temp -40" in text and "mos_ss" in text
    assert str(kit.ROOT) + "/x.spice" in text and text.startswith("* title\n")


# SECOND CALCULATION
def test_sizing_crossover_and_margin_agree_with_the_loop_gain_run_at_tt():
    found = autozero_study.simulated(kit.corner("tt"), kit.ROOT / "build" / "test_autozero")
    loop = discriminator.sized()[1].text()
    match = re.search(r"^autozero tt: .*w_u = gm A1 A2 / C_x = (\S+) Grad/s.*phase margin (\S+) degrees", loop, re.M)
    predicted, margin = float(match[1]) * 1e9, float(match[2])
    simulated = found["unity_hz"] * 2 * 3.141592653589793
    assert 1 / 1.5 <= simulated / predicted <= 1.5
    assert abs(found["phase_margin_deg"] - margin) <= 10


@pytest.mark.xfail(strict=True, reason="tests/misses.md: at ss the loop finds no operating point near the trip point")
@pytest.mark.parametrize("name", ["ss_hot", "ss_cold"])
def test_loop_settles_near_the_trip_point_with_gain_above_one(name):
    found = autozero_study.simulated(kit.corner(name), kit.ROOT / "build" / "test_autozero")
    assert found["gain_low"] > 1 and found["phase_margin_deg"] >= 60


@pytest.mark.xfail(strict=True, reason="tests/misses.md: the supply table's auto-zero section keeps the first plan's 200 nA")
def test_supply_table_auto_zero_section_takes_the_50_na_budget():
    hold = [line for line in sizing.default().report.text().splitlines() if line.startswith("autozero hold")]
    assert hold and "/ 0.05 uA" in hold[0]
