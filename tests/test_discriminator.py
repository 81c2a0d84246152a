import re

import pytest

from sokbern import autozero_study, kit, offset_study, sizing
from sokbern.cells import discriminator
from sokbern.cells.th_stage import Device, SizeError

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


def test_open_loop_gives_the_memory_gate_its_own_port_and_a_copy_of_its_load():
    closed, opened = discriminator.netlist(), discriminator.netlist(name="discriminator", open_loop=True)
    assert opened.splitlines()[0].split()[2] == "PGM"
    changed = [(a, b) for a, b in zip(cards(closed), cards(opened)) if a != b]
    assert [(a[0], a[2], b[2]) for a, b in changed] == [("Xmemory", "pg", "PGM")]
    load = cards(opened)[-1]
    assert load[:5] == ["Xgate_load", "VDD", "pg", "VDD", "VDD"] and load[6:] == cards(closed)[0][6:]


def test_sizes_come_from_the_sizing():
    sizes, _ = discriminator.sized()
    parts = {device.name: device for device in discriminator.devices()}
    for name in ("memory", "memory_cascode", "inverter1_p", "input_capacitor", "a_source", "a_sink"):
        assert parts[name].width_um == sizes[name].width_um and parts[name].length_um == sizes[name].length_um


def test_inverter_trip_point_is_the_nearest_to_the_input_in_phase_2a():
    sizes, _ = discriminator.sized()
    spec = sizing.default().spec
    node = 1.2 - sizing.lookup("pmos", "tt", sizes["memory"], spec.b * sizing.default().second["current"], 0.25).vgs
    chosen = sizes["inverter1_p"]
    miss = abs(sizing.trip("tt", sizes["inverter1_n"], chosen) - node)
    for width in (chosen.finger_um - sizing.GRID_UM, chosen.finger_um + sizing.GRID_UM):
        assert miss <= abs(sizing.trip("tt", sizes["inverter1_n"], sizing.replace(chosen, finger_um=width)) - node)
    assert miss < 0.01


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


# BRANCH SWITCHES
def branch_report():
    default = sizing.default()
    report = sizing.Report()
    sources = sizing.discriminator(default.spec, sizing.Report())
    found = sizing.branch_switches(default.spec, default.stage, default.current, sources, report)
    return found, report


def test_branch_switches_are_transmission_gates_on_complementary_gates():
    parts = {device.name: device for device in discriminator.devices()}
    for side, gate in (("p", "sp"), ("n", "sm")):
        nmos, pmos = parts[f"pass_{side}"], parts[f"pass_{side}_pmos"]
        assert (nmos.kind, pmos.kind) == ("nmos", "pmos")
        assert {nmos.drain, nmos.source} == {pmos.drain, pmos.source} == {f"b{side}", "OUT"}
        assert nmos.gate == gate and pmos.gate == gate + "b"
        drive = [device for device in parts.values() if device.drain == gate + "b"]
        assert sorted((device.kind, device.gate) for device in drive) == [("nmos", gate), ("pmos", gate)]


def test_branch_switch_pmos_is_the_least_width_that_fits_every_corner():
    found, report = branch_report()
    assert not [line for line in report.lines if line.startswith("branch switch") and line.endswith("[misses]")]
    pmos = found["pass_n_pmos"]
    assert found["pass_p_pmos"] == sizing.replace(pmos, name="pass_p_pmos")
    default = sizing.default()
    sources = sizing.discriminator(default.spec, sizing.Report())
    finger_um, count = sizing.split(pmos.width_um - sizing.PASS_STEP_UM, sizing.PASS_FINGER_UM)
    narrower = sizing.Size("trial", "pmos", finger_um, 0.13, count)
    nmos = found["pass_n"]
    missed = []
    for name in sizing.corner_names():
        vdd = sizing.corner_of(name).vdd
        node = sizing.stage_point(default.stage, name, default.current, default.spec.a)[0]["in"]
        room = (vdd - sizing.vdsat(sizing.lookup("pmos", name, sources["a_source"], default.spec.a, 0.3))
                - sizing.vdsat(sizing.lookup("pmos", name, sources["a_source_cascode"], default.spec.a, 0.3))
                - sizing.MARGIN_V - node)
        drop = sizing.pass_drop(name, node, nmos, narrower, default.spec.a)
        if drop is None or drop > room:
            missed.append(name)
    assert missed


def test_pass_drop_grows_as_either_half_shrinks_and_fails_past_half_a_volt():
    nmos = sizing.Size("n", "nmos", 4.0, 0.13, 1)
    wide, narrow = sizing.Size("p", "pmos", 2.5, 0.13, 4), sizing.Size("p", "pmos", 2.5, 0.13, 2)
    assert sizing.pass_drop("ss_cold", 0.57, nmos, narrow, 20e-6) > sizing.pass_drop("ss_cold", 0.57, nmos, wide, 20e-6)
    assert sizing.pass_drop("tt", 0.47, sizing.replace(nmos, finger_um=1.0), wide, 20e-6) > \
        sizing.pass_drop("tt", 0.47, nmos, wide, 20e-6)
    assert sizing.pass_drop("ss_cold", 0.57, nmos, sizing.Size("p", "pmos", 0.3, 0.13, 1), 1e-3) is None


def test_sizing_branch_switch_drop_agrees_with_an_operating_point_at_ss_cold(tmp_path):
    found, _ = branch_report()
    default = sizing.default()
    corner = kit.corner("ss_cold")
    node = sizing.stage_point(default.stage, "ss_cold", default.current, default.spec.a)[0]["in"]
    predicted = sizing.pass_drop("ss_cold", node, found["pass_n"], found["pass_n_pmos"], default.spec.a)
    nmos, pmos = (Device(name, kind, "high", gate, "low", bulk, size.finger_um, size.length_um, size.fingers)
                  for name, kind, gate, bulk, size in (("n", "nmos", "vdd", "0", found["pass_n"]),
                                                       ("p", "pmos", "0", "vdd", found["pass_n_pmos"])))
    deck = tmp_path / "drop.sp"
    deck.write_text("\n".join(["* branch switch drop", *kit.model_lines(corner), f".temp {corner.temp:g}",
                               f"vsupply vdd 0 {corner.vdd:g}", f"vlow low 0 {node:.4f}", "isource 0 high 20u",
                               nmos.card(), pmos.card(), ".control", "op", "print v(high) - v(low)", ".endc", ".end", ""]))
    text = kit.ngspice(deck, tmp_path / "run")
    simulated = float(re.search(r"v\(high\) - v\(low\) = (\S+)", text).group(1))
    assert 1 / 1.5 <= simulated / predicted <= 1.5


# SECOND CALCULATION
def crossover_and_margin(loop):
    match = autozero_study.predicted_loop([line for line in loop.splitlines() if line.startswith("autozero tt:")][0])
    return float(match[1]) * 1e9, float(match[2])


def test_sizing_crossover_and_margin_of_the_cell_agree_with_the_loop_gain_run_at_tt():
    default = sizing.default()
    report = sizing.Report()
    sizing.discriminator_loop(default.spec, default.second["current"], report)
    predicted, margin = crossover_and_margin(report.text())
    sink = default.second["current"] * (default.second["offset"] + 16) / default.second["units"]
    found = autozero_study.simulated(kit.corner("tt"), kit.ROOT / "build" / "test_autozero", sink=sink)
    simulated = found["unity_hz"] * 2 * 3.141592653589793
    assert 1 / 1.5 <= simulated / predicted <= 1.5
    assert abs(found["phase_margin_deg"] - margin) <= 10


def test_sizing_injection_agrees_with_the_transient_at_tt_within_a_factor_of_2():
    predicted = discriminator_loop_result()["injection"]
    found = autozero_study.settled(kit.corner("tt"), kit.ROOT / "build" / "test_autozero")
    assert found["injection_na"] > 0
    assert 0.5 <= found["injection_na"] * 1e-9 / predicted <= 2.0


def discriminator_loop_result():
    default = sizing.default()
    return sizing.discriminator_loop(default.spec, default.second["current"], sizing.Report())


@pytest.mark.xfail(strict=True, reason="tests/misses.md: stage 2's output adds more than the sizing counts near the "
                   "crossover")
def test_sizing_crossover_with_stage_2_agrees_with_the_loop_gain_run_at_tt():
    predicted, margin = crossover_and_margin(discriminator.sized()[1].text())
    found = autozero_study.simulated(kit.corner("tt"), kit.ROOT / "build" / "test_autozero")
    simulated = found["unity_hz"] * 2 * 3.141592653589793
    assert 1 / 1.5 <= simulated / predicted <= 1.5
    assert abs(found["phase_margin_deg"] - margin) <= 10


@pytest.mark.xfail(strict=True, reason="tests/misses.md: the supply table's auto-zero section keeps the first plan's 200 nA")
def test_supply_table_auto_zero_section_takes_the_50_na_budget():
    hold = [line for line in sizing.default().report.text().splitlines() if line.startswith("autozero hold")]
    assert hold and "/ 0.05 uA" in hold[0]


# OFFSET STUDY
OFFSET_RUN = "bisection_na = 2.34e+01\noffset_na = 2.1e+01\nhysteresis_na = 2.0\n"


def test_offset_parse_reads_every_figure():
    assert offset_study.parse(OFFSET_RUN) == {"bisection_na": 23.4, "offset_na": 21.0, "hysteresis_na": 2.0}


@pytest.mark.parametrize("text", [OFFSET_RUN.replace("offset_na = 2.1e+01\n", ""),
                                  OFFSET_RUN.replace("hysteresis_na = 2.0", "hysteresis_na = x"), ""])
def test_offset_parse_refuses_a_missing_or_garbled_figure(text):
    with pytest.raises(kit.KitError):
        offset_study.parse(text)


def test_spread_is_three_sigma_about_the_mean_in_either_order():
    for values in ([10.0, 20.0, 30.0], [30.0, 10.0, 20.0]):
        found = offset_study.spread(values)
        assert found["mean"] == pytest.approx(20.0) and found["three_sigma"] == pytest.approx(30.0)
        assert found["least"] == 10.0 and found["greatest"] == 30.0
    with pytest.raises(kit.KitError):
        offset_study.spread([5.0])


def test_offset_deck_draws_a_sample_only_with_a_seed():
    corner = kit.corner("tt")
    drawn = offset_study.deck(corner, 7, "* title\n.param vdd=1.2\n")
    assert ".option seed=7" in drawn and "mos_tt_mismatch" in drawn
    nominal = offset_study.deck(corner, None, "* title\n.param vdd=1.2\n")
    assert "seed" not in nominal and "mos_tt_mismatch" not in nominal


def test_a_failed_sample_is_kept_as_its_error(monkeypatch):
    def failing(corner, seed, run):
        raise kit.KitError("Timestep too small")
    monkeypatch.setattr(offset_study, "simulated", failing)
    assert offset_study.attempted(kit.corner("tt"), 3) == {"error": "Timestep too small"}
