from collections import Counter
from dataclasses import replace

import klayout.db as db
import pytest

from sokbern import sizing
from sokbern.cells import array, array_layout
from sokbern.cells.layout import ACTIV, GATPOLY, METAL1, METAL1_TEXT, Canvas, LayoutError

BITS = array.BITS


@pytest.fixture(scope="module")
def second():
    return sizing.default().second


@pytest.fixture(scope="module", params=BITS, ids=[f"{bits}_bits" for bits in BITS])
def drawn(request, tmp_path_factory):
    bits = request.param
    path = tmp_path_factory.mktemp("array") / f"{array.name(bits)}.gds"
    text = array_layout.build(bits, path)
    return bits, path, text


def cards(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# NETLIST
@pytest.mark.parametrize("bits", BITS)
def test_device_counts_per_group(bits, second):
    plan = array.plan(bits)
    found = array.floorplan(plan)
    counts = Counter(device.label for device in array.devices(bits))
    s = second["trim_series"]
    assert counts["memory"] == second["units"]
    assert counts["fixed"] == plan.fixed
    for bit in range(bits):
        assert counts[f"trim {bit}"] == 2 ** bit * s * s
        assert counts[f"switch {bit}"] == second["trim_switch"].fingers
        assert counts[f"pulldown {bit}"] == second["trim_pulldown"].fingers
    active = second["units"] + plan.fixed + (2 ** bits - 1) * s * s
    assert counts["dummy"] == len(found.slots) - active
    edge = {(row, column) for row in range(found.rows) for column in range(found.columns)
            if row in (0, found.rows - 1) or column in (0, found.columns - 1)}
    assert {place for place, slot in found.slots.items() if slot.device.group == "dummy"} == edge
    assert counts["dummy"] == 2 * (found.rows + found.columns) - 4


# FLOORPLAN
@pytest.mark.parametrize("length", [1, 12, 13])
def test_a_half_row_keeps_one_dummy_at_the_edge(length):
    assert array.half_row(13, ("fixed", length)) == ["dummy"] + [None] * (14 - length) + ["fixed"] * length


def test_an_empty_half_row_keeps_only_its_edge_dummy():
    assert array.half_row(13, None) == ["dummy"] + [None] * 14


def test_an_odd_group_lengthens_only_a_run_shorter_than_the_reach(second):
    """101 memory units leave 50 a side and one over. At a reach of 25 both memory half rows are full and the grid
    is refused; at 26 one run grows to 26 beside the spine and keeps the edge dummy and one empty slot outside it."""
    plan = array.plan(5, dict(second) | {"units": 101})
    assert array.arrangement(plan, 25) is None
    core, _ = array.arrangement(plan, 26)
    m = 26 + 2
    halves = [row[:m] for row in core] + [list(reversed(row[m + 1:])) for row in core]
    lengths = sorted(half.count("memory") for half in halves if half[m - 1] == "memory")
    assert lengths == [25, 25, 25, 26]
    grown = next(half for half in halves if half.count("memory") == 26)
    assert grown == ["dummy", None] + ["memory"] * 26
    assert all(row[0] == row[-1] == "dummy" and "dummy" not in row[1:-1] for row in core)


@pytest.mark.parametrize("series", array.SERIES)
@pytest.mark.parametrize("units", [99, 100, 101])
def test_dummies_stand_only_at_the_edge_for_every_trim_form(second, series, units):
    found = array.floorplan(array.plan(4, dict(second) | {"units": units, "trim_series": series}))
    for (row, column), slot in found.slots.items():
        at_edge = row in (0, found.rows - 1) or column in (0, found.columns - 1)
        assert (slot.device.group == "dummy") == at_edge, (row, column)


@pytest.mark.parametrize("bits", BITS)
def test_every_row_run_has_one_gate_net(bits):
    found = array.floorplan(array.plan(bits))
    for row in range(found.rows):
        for first, last in array_layout.runs(found, row):
            assert len({found.device(row, column).gate for column in range(first, last + 1)}) == 1


@pytest.mark.parametrize("bits", BITS)
def test_cards_are_one_finger_each_with_no_multiplier(bits):
    text = array.netlist(bits)
    assert "m=" not in text.lower()
    names = [words[0] for words in cards(text)]
    assert len(names) == len(set(names))
    for words in cards(text):
        values = dict(word.split("=") for word in words if "=" in word)
        assert set(values) == {"w", "l", "ng"} and values["ng"] == "1"
        assert float(values["w"].rstrip("u")) <= 10.0


@pytest.mark.parametrize("bits", BITS)
def test_ports_in_order(bits):
    first = array.netlist(bits).splitlines()[0].split()
    assert first[:2] == [".subckt", f"b_array_{bits}"]
    assert first[2:] == ["MG", "MD", "OD", *(f"TRIM{i}" for i in range(bits)), *(f"TRIMB{i}" for i in range(bits)), "VSS"]


def test_trim_units_are_chains_on_their_bit_gate(second):
    s = second["trim_series"]
    trims = [device for device in array.devices(3) if device.group == "trim"]
    tops = [device for device in trims if device.drain == "OD"]
    bottoms = [device for device in trims if device.source == "VSS"]
    assert len(tops) == len(bottoms) == 7 * s
    assert all(device.gate == f"GB{device.bit}" for device in trims)
    switches = [device for device in array.devices(3) if device.group in ("switch", "pulldown")]
    assert {(device.group, device.drain, device.gate, device.source) for device in switches} == \
        {(group, f"GB{bit}", gate, source) for bit in range(3)
         for group, gate, source in (("switch", f"TRIM{bit}", "MG"), ("pulldown", f"TRIMB{bit}", "VSS"))}


@pytest.mark.parametrize("bits", BITS)
def test_middle_code_gives_the_default_b(bits):
    found = sizing.default()
    plan = array.plan(bits)
    assert abs(plan.b_at(plan.middle) - found.spec.b) <= found.gain / (2 * plan.units) + 1e-12
    if bits == 5:
        assert plan.fixed == found.second["offset"]


# LAYOUT
def test_top_cell_and_every_port_labelled_on_metal(drawn):
    bits, path, _ = drawn
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == [array.name(bits)]
    top = layout.top_cell()
    metal = db.Region(top.begin_shapes_rec(layout.layer(*METAL1)))
    found = {}
    for text in db.Texts(top.shapes(layout.layer(*METAL1_TEXT))).each():
        spot = db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))
        found[text.string] = not metal.interacting(spot).is_empty()
    assert found == {port: True for port in array.ports(bits)}


def test_group_centroids_share_the_array_centre(drawn):
    bits, _, text = drawn
    rows = [line.split("|")[1:-1] for line in text.splitlines() if line.startswith("| ") and "group" not in line]
    offsets = {label.strip(): (float(x), float(y)) for label, _, x, y in rows}
    assert set(offsets) == {"memory", "fixed", *(f"trim {bit}" for bit in range(bits))}
    assert all(abs(x) <= 0.05 and abs(y) <= 0.05 for x, y in offsets.values()), offsets


def test_gates_stand_where_the_floorplan_puts_them():
    drawn = array_layout.draw(3)
    canvas = drawn.canvas
    gates = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*ACTIV))) & \
        db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*GATPOLY)))
    units = {(box.center().x, box.center().y) for box in (gate.bbox() for gate in gates.each())}
    assert set(drawn.places.values()) <= units
    assert len(drawn.places) == len(drawn.floorplan.slots)


# STRIPS
def one_row(contents):
    """A floorplan of one row from a string: d a dummy, F a fixed unit, . an empty slot."""
    plan = array.plan(2)
    nets = {"d": ("VSS", "VSS", "VSS", "dummy"), "F": ("OD", "MG", "VSS", "fixed")}
    slots = {(0, column): array.Slot(0, column, array.unit_device(plan, f"{kind}{column}", *nets[kind]))
             for column, kind in enumerate(contents) if kind != "."}
    return array.Floorplan(plan, 1, len(contents), slots, frozenset(), 4)


def drawn_row(contents):
    found = one_row(contents)
    unit = array_layout.Unit(500, 750)
    canvas = Canvas("row")
    tiler = array_layout.Tiler(found, unit, canvas, 0)
    tiler.draw_row(tiler.rows[0])
    return tiler, canvas


def test_a_source_strip_crosses_empty_slots_to_the_edge_dummy():
    tiler, canvas = drawn_row("d.....F...d")
    unit = tiler.unit
    y = unit.levels["source"]
    strip = db.Region(db.Box(tiler.xs[6] + unit.contacts[0], y - 10, tiler.head_x(10, "outer right"), y + 10))
    metal = db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*METAL1)))
    assert (strip - metal).is_empty()


def test_a_head_in_the_way_stops_the_source_strip():
    with pytest.raises(LayoutError, match="VSS strip at columns 6 to 6 reaches no edge"):
        drawn_row("d.....F.F.d")


def test_a_run_without_its_edge_dummy_is_refused():
    with pytest.raises(LayoutError, match="VSS strip at columns 6 to 6 reaches no edge"):
        drawn_row("d.....F....")
    with pytest.raises(LayoutError, match="dummy run at columns 3 to 3 reaches no edge"):
        drawn_row("...d..F...d")


# EXTRACTED WIRING
EXTRACTED = """* b_array_2, extracted by Magic
.subckt b_array_2 MG MD OD TRIM0 TRIM1 TRIMB0 TRIMB1 VSS
X0 OD MG VSS VSS sg13_lv_nmos w=0.6u l=0.75u
C0 MG VSS 2e-15
C1 MD MG 0.5f
C2 gb1 MG 1.5e-15
C3 gb1 VSS 1e-15
.ends b_array_2
"""


def test_wiring_sums_every_card_of_a_net(tmp_path):
    (tmp_path / "b_array_2.spice").write_text(EXTRACTED)
    found = array.wiring(2, tmp_path)
    assert found["MG"] == pytest.approx(4e-15)
    assert found["GB1"] == pytest.approx(2.5e-15)
    assert found["MD"] == pytest.approx(0.5e-15)
    assert found["VSS"] == pytest.approx(3e-15)


def test_wiring_refuses_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(array.ArrayError, match="no extracted netlist"):
        array.wiring(2, tmp_path)
    (tmp_path / "b_array_2.spice").write_text(EXTRACTED.replace("0.5f", "half"))
    with pytest.raises(array.ArrayError, match="line 5"):
        array.wiring(2, tmp_path)
    (tmp_path / "b_array_2.spice").write_text(EXTRACTED.replace(".ends b_array_2\n", ""))
    with pytest.raises(array.ArrayError, match="whole subcircuit"):
        array.wiring(2, tmp_path)
    (tmp_path / "b_array_2.spice").write_text(EXTRACTED.replace("extracted by Magic", "written by hand"))
    with pytest.raises(array.ArrayError, match="not signoff's extraction"):
        array.wiring(2, tmp_path)


# REFUSALS
def unit_of(second, **fields):
    return dict(second) | {"unit": replace(second["unit"], **fields)}


@pytest.mark.parametrize("bits", [1, 6, 2.5, "4"])
def test_bit_counts_outside_two_to_five_are_refused(bits):
    with pytest.raises(array.ArrayError, match="bits"):
        array.netlist(bits)


@pytest.mark.parametrize("fields, words", [
    ({"finger_um": 0.3}, "unit finger"),
    ({"finger_um": 1.2}, "unit finger"),
    ({"length_um": 0.1}, "unit length"),
    ({"length_um": 2.5}, "unit length"),
    ({"length_um": 0.752}, "grid"),
    ({"fingers": 2}, "one finger"),
])
def test_units_outside_the_range_are_refused(second, fields, words):
    with pytest.raises(array.ArrayError, match=words):
        array.netlist(5, unit_of(second, **fields))
    with pytest.raises(array.ArrayError, match=words):
        array_layout.draw(5, unit_of(second, **fields))


@pytest.mark.parametrize("series", [0, 4])
def test_series_outside_one_to_three_is_refused(second, series):
    with pytest.raises(array.ArrayError, match="trim_series"):
        array.netlist(4, dict(second) | {"trim_series": series})


def test_command_line_says_what_is_wrong(tmp_path, capsys):
    assert array.main(["netlist", "6", str(tmp_path / "b_array_6.spice")]) == 1
    assert "bits = 6" in capsys.readouterr().err
    assert not (tmp_path / "b_array_6.spice").exists()
