import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from sokbern import cli, gmid, headroom, hold_error, kit, noise_map, operating_point, sizing, time_constant
from sokbern.cells import th_stage, th_stage2

CASES = Path(__file__).parent / "cases"
DOC_REPORT = kit.ROOT / "doc" / "sizing_report.txt"


@pytest.fixture(scope="module")
def sized():
    return sizing.default()


# INPUT CHECKS
@pytest.mark.parametrize("b", [2.0001, 1.0, 0.5, 2.5])
def test_b_outside_one_to_two_is_refused(b):
    with pytest.raises(sizing.SpecError, match="B ="):
        sizing.size(sizing.Spec(b=b))


@pytest.mark.parametrize("b", [2.0, 1.4143, 1.93])
def test_b_inside_the_limits_is_taken_without_warning(b):
    assert sizing.check(sizing.Spec(b=b)) == []


@pytest.mark.parametrize("b", [1.4141, 1.0001])
def test_b_below_root_two_is_taken_with_a_warning(b):
    warnings = sizing.check(sizing.Spec(b=b))
    assert len(warnings) == 1 and "sqrt(2)" in warnings[0]


def test_b_at_two_sizes_the_loop(sized):
    edge = sizing.size(sizing.Spec(b=2.0))
    assert edge.second["offset"] > sized.second["offset"]
    assert edge.stage == sized.stage


@pytest.mark.parametrize("field, value", [("a_ua", 0.0), ("a_ua", -20.0), ("fclk_mhz", 0.0), ("fclk_mhz", -10.0),
                                          ("a_ua", math.nan), ("fclk_mhz", math.inf), ("b", "1.93"),
                                          ("settling_pct", 0.0)])
def test_non_positive_or_garbled_numbers_are_refused(field, value):
    with pytest.raises(sizing.SpecError):
        sizing.size(sizing.Spec(**{field: value}))


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        sizing.size(sizing.Spec(kit="nokit"))


def test_missing_table_is_refused_and_leaves_the_default_tables(tmp_path, sized):
    with pytest.raises(gmid.TableError, match="is missing"):
        sizing.size(folder=tmp_path)
    assert sizing.ACTIVE["folder"] == str(gmid.FOLDER)


def test_garbled_table_is_refused(tmp_path):
    shutil.copytree(gmid.FOLDER, tmp_path, dirs_exist_ok=True)
    shutil.copy(CASES / "gmid_garbled" / "nmos_tt.csv", tmp_path / "nmos_tt.csv")
    with pytest.raises(gmid.TableError, match="cannot read a number"):
        sizing.size(folder=tmp_path)


def test_missing_threshold_table_is_refused(tmp_path):
    shutil.copytree(gmid.FOLDER, tmp_path, dirs_exist_ok=True)
    (tmp_path / "body_pmos_ss_cold.csv").unlink()
    with pytest.raises(gmid.TableError, match="threshold table.*--corner ss_cold"):
        sizing.size(folder=tmp_path)


def test_command_refuses_b_above_two_and_warns_below_root_two(tmp_path, capsys):
    assert cli.main(["size", "--b", "2.0001", "--out", str(tmp_path / "refused.txt")]) == 1
    assert "above 2" in capsys.readouterr().err
    assert not (tmp_path / "refused.txt").exists()
    assert cli.main(["size", "--b", "1.4141", "--out", str(tmp_path / "warned.txt")]) == 0
    assert "not ergodic" in capsys.readouterr().err
    assert "warning: B = 1.4141" in (tmp_path / "warned.txt").read_text()


def test_command_refuses_the_made_up_kit(tmp_path, capsys):
    assert cli.main(["size", "--kit", "nokit", "--out", str(tmp_path / "report.txt")]) == 1
    assert "nokit" in capsys.readouterr().err


def test_missing_mismatch_file_fails(monkeypatch, tmp_path):
    sizing.mismatch.cache_clear()
    monkeypatch.setattr(kit, "pdk_root", lambda: tmp_path)
    try:
        with pytest.raises(kit.KitError, match="mismatch"):
            sizing.mismatch()
    finally:
        sizing.mismatch.cache_clear()


# WORST CORNERS
@pytest.fixture(autouse=True)
def fresh_bias():
    """The bias solutions are cached per folder; a test that swaps tables must not see the kit's."""
    sizing.solved_bias.cache_clear()
    yield
    sizing.solved_bias.cache_clear()


def swapped(first, second):
    """The default tables with the tables of two corners of equal supply exchanged, corners kept."""
    found = dict(sizing.tables(str(gmid.FOLDER)))
    found[first], found[second] = ((found[first][0], *found[second][1:]), (found[second][0], *found[first][1:]))
    return found


@pytest.mark.parametrize("device, words", [("memory", "needing most"), ("hold for tau", "least gm")])
@pytest.mark.parametrize("order, corner", [("kit", "ss_hot"), ("swapped", "ss_cold")])
def test_worst_corner_follows_the_tables(monkeypatch, device, words, order, corner):
    """The memory is sized at the corner needing most width, the hold for tau at the corner of least gm; both move
    with the tables when ss_hot and ss_cold trade them."""
    if order == "swapped":
        tables = swapped("ss_hot", "ss_cold")
        monkeypatch.setattr(sizing, "tables", lambda folder=None: tables)
    report = sizing.Report()
    sizing.stage_one(sizing.Spec(), 32e-6, report)
    line = next(each for each in report.lines if each.startswith(f"{device}:"))
    assert f"{words}, {corner}" in line


@pytest.mark.parametrize("corner", ["tt", "sf"])
def test_capacitor_for_injection_follows_the_corner_needing_most(monkeypatch, corner):
    """Three times the switch's charge at one of two corners of equal supply moves the injection's worst corner there."""
    real = sizing.injection

    def heavier(sizes, corner_name, node, gm, capacitance):
        charge, error = real(sizes, corner_name, node, gm, capacitance)
        scale = 3 if corner_name == corner else 1
        return charge * scale, error * scale

    monkeypatch.setattr(sizing, "injection", heavier)
    report = sizing.Report()
    sizing.stage_one(sizing.Spec(), 32e-6, report)
    line = next(each for each in report.lines if each.startswith("capacitor for injection:"))
    assert f"% at {corner} ->" in line


def test_capacitor_is_the_least_length_within_the_injection_budget(sized):
    sizes = dict(sized.stage)
    gains = [sizing.injection_gain(sizes, name, sized.current, sized.spec.a) for name in sizing.corner_names()]
    assert max(gains) <= sizing.INJECTION_GAIN_MAX
    shorter = sizes["capacitor"].length_um - sizing.GRID_UM
    sizes["capacitor"] = sizing.Size("capacitor", "nmos", sizing.CAPACITOR_FINGER_UM, shorter, sizing.CAPACITOR_FINGERS)
    gains = [sizing.injection_gain(sizes, name, sized.current, sized.spec.a) for name in sizing.corner_names()]
    assert max(gains) > sizing.INJECTION_GAIN_MAX


def test_injection_budget_out_of_reach_is_refused(monkeypatch):
    monkeypatch.setattr(sizing, "INJECTION_GAIN_MAX", 0.001)
    with pytest.raises(sizing.SpecError, match="no hold capacitor"):
        sizing.stage_one(sizing.Spec(), 32e-6, sizing.Report())


# SWITCH AGAINST THE SOURCE
def linear_pair(folder, resistance, input_f, node_f, gm):
    """Decay time of the memory gate's error in a transient of the linear pair: a current step into IN, R to the
    gate, gm drawing from IN."""
    deck = folder / "pair.sp"
    deck.write_text(f"""* linear pair
iin 0 in pwl(0 0 1p 10u)
cin in 0 {input_f}
rswitch in mg {resistance}
cnode mg 0 {node_f}
gmemory in 0 mg 0 {gm}
.control
set num_threads=1
tran 5p 40n 0 5p
wrdata {folder / 'pair.txt'} v(mg)
.endc
.end
""")
    kit.ngspice(deck, folder)
    data = np.loadtxt(folder / "pair.txt")
    time, error = data[:, 0], np.abs(data[:, 1] - 10e-6 / gm)
    late = (time > 4e-9) & (error > 1e-9)
    peaks = [index for index in np.flatnonzero(late)[1:-1] if error[index] >= error[index - 1] and error[index] > error[index + 1]]
    chosen = peaks if len(peaks) >= 3 else np.flatnonzero(late)
    slope = np.polyfit(time[chosen], np.log(error[chosen]), 1)[0]
    return -1 / slope


@pytest.mark.parametrize("resistance", [10e3, 1e3])
def test_pair_time_against_a_transient_of_the_linear_pair(tmp_path, resistance):
    """Underdamped at 10 kOhm, where the envelope decays in 2 R C_in C_node / (C_in + C_node), and overdamped at
    1 kOhm, where the slow root sets the tail."""
    predicted = sizing.pair_time(resistance, 100e-15, 1e-12, 1e-3)
    assert predicted == pytest.approx({10e3: 1.818e-9, 1e3: 1.0e-9}[resistance], rel=0.01)
    assert linear_pair(tmp_path, resistance, 100e-15, 1e-12, 1e-3) == pytest.approx(predicted, rel=0.1)


def test_switch_is_the_least_width_whose_pair_settles(sized):
    sizes = dict(sized.stage)
    ceiling = sizing.phase_one_ceiling(sized.spec)
    resistance, node, gm = sizing.switch_pair(sizes, sized.current, sized.spec.a)
    assert sizing.pair_time(resistance, sizing.INPUT_F, node, gm) <= ceiling
    narrower = sizes["switch"].width_um - 2 * sizing.GRID_UM
    sizes["switch"] = sizing.Size("switch", "nmos", narrower, sizes["switch"].length_um, 1)
    resistance, node, gm = sizing.switch_pair(sizes, sized.current, sized.spec.a)
    assert sizing.pair_time(resistance, sizing.INPUT_F, node, gm) > ceiling


@pytest.mark.parametrize("input_f, relation", [(0.0, "equal"), (200e-15, "wider")])
def test_switch_follows_the_capacitance_on_its_input(monkeypatch, sized, input_f, relation):
    monkeypatch.setattr(sizing, "INPUT_F", input_f)
    stage = sizing.stage_one(sizing.Spec(), sized.current, sizing.Report())
    if relation == "equal":
        line = next(each for each in sized.report.lines if each.startswith("switch: "))
        assert f"drawn {stage['switch'].text()}" in line
    else:
        assert stage["switch"].width_um > sized.stage["switch"].width_um
    assert stage["dummy"].width_um == pytest.approx(stage["switch"].width_um / 2)


def test_switch_that_cannot_settle_its_input_is_refused(monkeypatch, sized):
    monkeypatch.setattr(sizing, "INPUT_F", 1e-9)
    with pytest.raises(sizing.SpecError, match="no memory switch"):
        sizing.pair_switch(sizing.Spec(), dict(sized.stage), sized.current, sizing.Report(), 0.0, steps=3)


@pytest.mark.parametrize("values, expected", [({"tt": 1.0, "ss_cold": 2.0}, ("ss_cold", "tt")),
                                              ({"ss_cold": 2.0, "tt": 1.0}, ("ss_cold", "tt"))])
def test_greatest_and_least_in_both_orders(values, expected):
    assert (gmid.greatest(values)[0], gmid.least(values)[0]) == expected


# REPORT
def test_report_names_every_device_with_its_equation(sized):
    text = sized.report.text()
    for name in (*sizing.STAGE_ONE, "ptriode", "autozero_memory", "a_source", "a_sink", "unit", "N", "K"):
        assert any(line.startswith(f"{name}:") and "=" in line for line in text.splitlines()), name
    for section in ("headroom", "settling", "transmission", "injection", "on-resistance", "auto-zero loop",
                    "supply current"):
        assert section in text, section


def test_supply_total_is_held_against_the_row(sized):
    total = sum(value for _, value in sized.supply)
    assert total <= sizing.SUPPLY_LIMIT
    assert f"supply total: {sizing.ua(total)} against" in sized.report.text()


def test_lsb_and_trim_range_of_the_array(sized):
    second = sized.second
    assert 1 / second["units"] <= sizing.LSB_MAX
    assert second["offset"] / second["units"] < 1.88 and (second["offset"] + 31) / second["units"] > 1.98


def test_autozero_loop_has_sixty_degrees_at_every_corner(sized):
    assert min(sized.autozero["margins"].values()) >= sizing.PHASE_MARGIN_MIN


@pytest.mark.xfail(strict=True, reason="tests/misses.md: the table model puts stage 2's memory cascode in sampling "
                   "above its gate's ceiling at ss_cold, where the schematic keeps 0.3 V to spare")
def test_default_sizing_meets_every_check(sized):
    assert sized.report.misses == []


def test_stage_two_misses_only_its_cascode_gate_at_ss_cold(sized):
    assert [each for each in sized.report.misses if not each.startswith("clock split")] == ["stage 2 cell headroom ss_cold"]
    line = next(each for each in sized.report.lines if each.startswith("headroom ss_cold: memory") and "cascode gate" in each)
    assert "cascode gate -" in line
    assert "unit: " in "\n".join(sized.report.lines) and sized.second["chosen"].share >= sizing.GAP_SHARE


def clock_lines(sized, prefix):
    return [each for each in sized.report.lines if each.startswith(prefix)]


def test_clock_split_holds_stage_2_in_phase_2b_at_every_corner(sized):
    lines = [each for each in clock_lines(sized, "phase 2b ") if "stage 2 tau" in each]
    assert len(lines) == len(sizing.corner_names()) and all(each.endswith("[meets]") for each in lines)
    assert not any(each.startswith("clock split phase 2b") for each in sized.report.misses)


@pytest.mark.xfail(strict=True, reason="tests/misses.md: with the sizing's 10 ns decision allowance, phase 1 of 25 ns "
                   "leaves stage 1 a ceiling of 2.03 ns, under its tau of 2.1 to 2.8 ns")
def test_clock_split_holds_stage_1_in_phase_1_with_the_decision_allowance(sized):
    assert not any(each.startswith("clock split phase 1") for each in sized.report.misses)


def test_clock_split_reads_the_clock_file_and_refuses_a_bad_one(sized, tmp_path):
    clock = tmp_path / "clock.inc"
    text = re.sub(r"^\.param phase1=\S+$", ".param phase1=48n", sizing.clocking.CLOCK.read_text(), flags=re.M)
    text = re.sub(r"^\.param phase2a=\S+$", ".param phase2a=47n", text, flags=re.M)
    clock.write_text(text.replace(".param period=100n", ".param period=200n"))
    report = sizing.Report()
    sizing.clock_split(sized.spec, sized.budget, sized.second, report, clock)
    assert "clock split period" in report.misses
    assert "phase 1 ceiling" in "\n".join(report.lines)
    clock.write_text(sizing.clocking.CLOCK.read_text().replace(".param gap=2n", ".param gap=2 n"))
    with pytest.raises(sizing.clocking.ClockError):
        sizing.clock_split(sized.spec, sized.budget, sized.second, sizing.Report(), clock)


def test_the_output_pins_hold_from_the_pin_room_to_vdd_less_it(sized):
    lines = [each for each in sized.report.lines if each.startswith("headroom ") and "PMOS copy" in each]
    assert len(lines) == len(sizing.corner_names())
    assert all(each.endswith("[meets]") and f"PMOS copy to VDD - {sizing.PIN_ROOM:g} V +" in each for each in lines)


def test_tap_is_a_stage_one_copy_and_two_steered_sources(sized):
    # By hand at A = 20 uA and B = 1.93: s (g1/B + g2/B^2) A = 0.8888 uA and s |g2/B| A = 0.1295 uA.
    tap = noise_map.Tap.from_gains(sizing.TAP_G1, sizing.TAP_G2, 1.93, 20e-6, sizing.TAP_SCALE)
    branches = dict(sized.supply)
    expected = sized.current * tap.next + 0.8888e-6 + 0.1295e-6
    line = "output tap, x[n+1] copy with its source and two steered sources"
    assert branches[line] == pytest.approx(expected, abs=1e-10)
    assert branches["MON, s J1"] == pytest.approx(sized.current / 4, rel=1e-12)
    lines = [each for each in sized.report.lines if each.startswith("tap ")]
    assert [each.split(":")[0] for each in lines] == ["tap x[n+1] copy", "tap D[n] source", "tap D[n-1] source"]
    assert lines[1].endswith("-> 0.8888 uA") and lines[2].endswith("-> 0.1295 uA")
    memory = sized.stage["memory"]
    copy = sizing.tap_copy(memory, tap)
    assert f"drawn {copy.text()}" in lines[0]
    assert copy.width_um / memory.width_um == pytest.approx(tap.next, rel=0.01)


@pytest.mark.parametrize("fingers, expected", [(4, (1, 3.8)), (10, (3, 3.45))])
def test_tap_copy_keeps_the_memory_finger_limit(fingers, expected):
    # 4 x 4.6 um x 0.20556 = 3.78 um in one finger; 10 x 5 um x 0.20556 = 10.28 um in three of 3.45 um.
    tap = noise_map.Tap.from_gains(sizing.TAP_G1, sizing.TAP_G2, 1.93, 20e-6, sizing.TAP_SCALE)
    memory = sizing.Size("memory", "nmos", 4.6 if fingers == 4 else 5.0, 0.13, fingers)
    copy = sizing.tap_copy(memory, tap)
    assert (copy.fingers, copy.finger_um) == expected
    assert copy.finger_um <= sizing.FINGER_MAX_UM["memory"] and copy.length_um == memory.length_um


def test_a_failed_check_is_listed_as_a_miss():
    report = sizing.Report()
    report.section("block: part")
    report.check("figure", "1 > 2", False)
    report.check("other", "2 > 1", True)
    assert report.misses == ["block figure"]
    assert "MISSES" in report.text() and "misses: block figure" in report.text()


def test_committed_example_is_the_default_report(sized):
    assert DOC_REPORT.read_text() == sized.report.text()


# SIZES INTO THE CELL
def test_th_stage_takes_every_size_from_the_sizing(sized):
    generated = sizing.cell_sizes(sized)
    for device in th_stage.devices():
        assert (device.finger_um, device.length_um, device.fingers) == tuple(generated[device.name].values())
    assert "Isource VBP VSS 32u" in th_stage.bias_netlist()


def test_given_sizes_still_override_the_sizing():
    assert th_stage.device("memory", {"memory": {"fingers": 2}}).fingers == 2
    assert th_stage.device("memory", {"memory": {"fingers": 2}}).finger_um == sizing.default().stage["memory"].finger_um


# PROOF AGAINST NGSPICE
FIRST_MISSES = {
    "ss_cold": "the memory switch's on-resistance is 0.72 of the prediction; the operating point puts the memory gate "
               "16 mV below the tables' node, which raises the switch's VGS near its threshold",
}


@pytest.mark.parametrize("corner_name", [
    pytest.param(each.name, marks=pytest.mark.xfail(strict=True, reason="tests/misses.md: " + FIRST_MISSES[each.name]))
    if each.name in FIRST_MISSES else each.name for each in kit.corners()])
def test_every_device_within_a_factor_of_1_3_of_its_operating_point(tmp_path, corner_name):
    rows = operating_point.corner_rows(kit.corner(corner_name), tmp_path)
    devices = {row[0] for row in rows}
    assert devices == {device.name for device in th_stage.devices()} | {f"bias.{device.name}" for device in th_stage.bias_devices()}
    outside = [row for row in rows if not row[5]]
    assert not outside, outside


def test_comparison_fails_a_device_outside_the_factor():
    simulated = {"memory": {"ids": 32e-6, "gm": 6.5e-4, "vgs": 0.45, "vds": 0.25, "gds": 1e-5, "cgg": 1e-15,
                            "cgsol": 0.0, "cgdol": 0.0}}
    rows = operating_point.compared({"memory": {"id": 32e-6, "gm": 6.5e-4 * 1.31, "vgs": 0.45}}, simulated)
    assert [row[5] for row in rows] == [True, False, True]
    rows = operating_point.compared({"memory": {"id": 32e-6, "gm": 6.5e-4 / 1.29, "vgs": 0.45}}, simulated)
    assert all(row[5] for row in rows)


def test_an_off_device_carrying_current_fails():
    simulated = {"switch": {"ids": 2e-9, "gm": 0.0, "vgs": 0.7, "vds": 0.0, "gds": 5e-4, "cgg": 0.0,
                            "cgsol": 0.0, "cgdol": 0.0}}
    rows = operating_point.compared({"switch": {"id": 0.0, "gm": 0.0, "vgs": 0.7, "ron": 2e3}}, simulated)
    assert [row[5] for row in rows] == [False, True, True, True]


def test_operating_point_with_a_missing_device_fails():
    text = "device memory\n@n.xcell.xmemory.nsg13_lv_nmos[ids] = 3.2e-05\n"
    with pytest.raises(kit.KitError, match="no full set"):
        operating_point.parse(text)


SECOND_MISSES = {
    "ss_hot": "the memory switch feeds MG's 3.5 nA of leakage into the eight open trim switches, above the 1 nA of "
              "an off device",
    "ss_cold": "source_pass's on-resistance is 1.31 times the prediction; its 0.4 um finger conducts 0.75 of the "
               "2 um table finger's conductance per um",
    "ff_cold": "the four amplifier devices carry 1.31 times J2 W_load / W_source; the 0.45 um load finger carries "
               "1.24 times the source's 2 um fingers per um",
    "sf": "source_pass's on-resistance is 1.33 times the prediction, the narrow finger as at ss_cold",
}


@pytest.mark.parametrize("corner_name", [
    pytest.param(each.name, marks=pytest.mark.xfail(strict=True, reason="tests/misses.md: " + SECOND_MISSES[each.name]))
    if each.name in SECOND_MISSES else each.name for each in kit.corners()])
def test_every_stage2_device_within_a_factor_of_1_3_of_its_operating_point(tmp_path, corner_name):
    rows = operating_point.second_rows(kit.corner(corner_name), tmp_path)
    devices = {row[0] for row in rows}
    assert devices == ({device.name for device in th_stage2.devices()} | {"array.memory", "array.output"}
                       | {f"bias.{name}" for name, _ in operating_point.card_models(th_stage2.bias_netlist())})
    outside = [row for row in rows if not row[5]]
    assert not outside, outside


SIMULATED_MEMORY = {"array.memory": {"ids": 38e-6, "gm": 8.1e-4, "vgs": 0.29, "vds": 0.19, "gds": 1e-6,
                                     "cgg": 2.4e-13, "cgsol": 1e-14, "cgdol": 1e-14}}


@pytest.mark.parametrize("factor, within", [(1.31, False), (1 / 1.31, False), (1.29, True), (1 / 1.29, True)])
def test_stage2_comparison_holds_the_factor_in_both_directions(factor, within):
    rows = operating_point.compared({"array.memory": {"id": 38e-6, "gm": 8.1e-4 * factor, "vgs": 0.29,
                                                      "cgg": 2.6e-13}}, SIMULATED_MEMORY)
    assert [row[5] for row in rows] == [True, within, True, True]


def test_a_gate_predicted_at_zero_volts_is_held_within_a_millivolt():
    simulated = {"hold_switch": {"ids": 0.0, "gm": 0.0, "vgs": 2e-3, "vds": 0.9, "gds": 0.0, "cgg": 0.0,
                                 "cgsol": 0.0, "cgdol": 0.0}}
    rows = operating_point.compared({"hold_switch": {"id": 0.0, "gm": 0.0, "vgs": 0.0}}, simulated)
    assert [row[5] for row in rows] == [True, True, False]
    simulated["hold_switch"]["vgs"] = -0.5e-3
    rows = operating_point.compared({"hold_switch": {"id": 0.0, "gm": 0.0, "vgs": 0.0}}, simulated)
    assert all(row[5] for row in rows)


def test_array_units_fold_into_their_entries():
    unit = dict.fromkeys(operating_point.QUANTITIES, 1.0)
    found = {"array.memory/memory0": unit | {"vgs": 0.2}, "array.memory/memory1": unit | {"ids": 3.0, "vgs": 0.4},
             "array.output/fixed0": unit, "switch": unit}
    entries = operating_point.grouped(found, {"array.output": 2.5})
    assert entries["array.memory"]["ids"] == 4.0 and entries["array.memory"]["vgs"] == pytest.approx(0.3)
    assert entries["array.output"]["gm"] == 2.5 and entries["array.output"]["vds"] == 1.0
    assert entries["switch"] is unit


def test_stage2_operating_point_with_a_missing_unit_fails():
    probes = operating_point.second_probes()
    lines = []
    for name, prefix in probes[:-1]:
        lines += [f"device {name}", *(f"{prefix}[{each}] = 1e-06" for each in operating_point.QUANTITIES)]
    expected = [name for name, _ in probes]
    with pytest.raises(kit.KitError, match=f"no full set of figures for {probes[-1][0]}"):
        operating_point.parse("\n".join(lines), expected)
    lines += [f"device {probes[-1][0]}", *(f"{probes[-1][1]}[{each}] = 1e-06" for each in operating_point.QUANTITIES)]
    assert len(operating_point.parse("\n".join(lines), expected)) == len(probes)
    with pytest.raises(kit.KitError, match="no number"):
        operating_point.parse("\n".join(lines[:-1] + [f"{probes[-1][1]}[cgdol] = 1e-06x"]), expected)


# SECOND CALCULATIONS
def test_time_constant_against_a_transient(tmp_path, sized):
    """The predicted tau at J - A against the 63 % point of a 0.5 uA step at -A, at tt."""
    simulated = time_constant.simulated(kit.corner("tt"), -sized.spec.a_ua, tmp_path)
    ratio = simulated / sized.budget["tau"]["tt"]
    assert 0.75 < ratio < 1.33, ratio


def test_stage2_time_constant_against_a_transient(tmp_path, sized):
    """Stage 2's predicted tau at J2 - A against the 63 % point of a 0.5 uA step at -A on MG, at tt and code 31."""
    simulated = time_constant.second_simulated(kit.corner("tt"), -sized.spec.a_ua, tmp_path)
    ratio = simulated / sized.second["budget"]["tau"]["tt"]
    assert 1 / 1.5 < ratio < 1.5, ratio


def test_stage2_time_constant_deck_probes_the_array_gate_at_every_trim():
    text = time_constant.second_deck(kit.corner("tt"), -20.0)
    assert "find v(xcell.mg) at=4.5n" in text
    cell = next(line for line in text.splitlines() if line.startswith("xcell "))
    assert cell.split()[6:16] == ["vdd"] * 5 + ["0"] * 5


def test_garbled_time_constant_run_fails():
    with pytest.raises(kit.KitError, match="no number"):
        time_constant.parse("tau = 3.0e-09\nbefore = 0.29\nafter = 0.29l\n")
    with pytest.raises(kit.KitError, match="no tau"):
        time_constant.parse("tua = 3.0e-09\nbefore = 0.29\nafter = 0.30\n")


def test_time_constant_run_without_a_step_fails():
    with pytest.raises(kit.KitError):
        time_constant.parse("tau = 1e-9\nbefore = 0.4\nafter = 0.4\n")
    with pytest.raises(kit.KitError):
        time_constant.parse("tau = 1e-9\nbefore = 0.4\n")


def test_injection_against_a_transient(tmp_path, sized):
    """The predicted error without the dummy at the 0 input against the hold-error transient, at ss_hot."""
    report = hold_error.point_report(kit.corner("ss_hot"), tmp_path)
    simulated = report["rows"][0.0]["no_dummy"]
    ratio = simulated / sized.budget["injection"]["ss_hot"][1]
    assert 0.67 < ratio < 1.5, ratio


def test_transmission_against_the_headroom_study(tmp_path, sized):
    """The predicted error at +A from the output conductances against held currents with IN forced, at tt."""
    simulated = headroom.corner_report(kit.corner("tt"), tmp_path)["transmission_pct"][1.0]
    ratio = simulated / sized.budget["transmission"]["tt"][2]
    assert 0.67 < ratio < 1.5, ratio


def test_supply_cap_lowers_j_when_the_table_is_over_the_row():
    """At A = 25 uA, J = A/m would take the table over 250 uA; the cap lowers J and reports m out of its range."""
    capped = sizing.size(sizing.Spec(a_ua=25.0))
    assert capped.current < 25e-6 / sizing.MODULATION
    assert sum(value for _, value in capped.supply) <= sizing.SUPPLY_LIMIT
    assert "specification modulation" in capped.report.misses
    assert any(line.startswith("J: capped") for line in capped.report.lines)
