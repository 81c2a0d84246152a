from collections import Counter
from dataclasses import replace

import klayout.db as db
import pytest

from sokbern.cells import discriminator, discriminator_layout, ring_check
from sokbern.cells.layout import (ACTIV, CONT, GATPOLY, GRID, METAL1, METAL1_MIN_AREA, METAL1_TEXT, METAL2,
                                  METAL2_MIN_AREA, METAL2_TEXT, METAL3, NWELL, PSD, VIA1, VIA2, LayoutError, pack_tracks)
from sokbern.cells.th_stage_layout import assign_tracks

NAME = discriminator_layout.NAME
NAMES = [device.name for device in discriminator.DEVICES]
EXTREMES = {
    "provisional": None,
    "smallest": {name: {"finger_um": 0.3, "length_um": 0.13, "fingers": 1} for name in NAMES},
    "odd_grid": {name: {"finger_um": 0.455, "length_um": 0.135, "fingers": 3} for name in NAMES},
    "long": {name: {"finger_um": 2.0, "length_um": 1.0, "fingers": 4} for name in NAMES},
}
CLEARANCE = discriminator_layout.QUIET_CLEARANCE


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = discriminator_layout.build(tmp_path_factory.mktemp(NAME) / f"{NAME}.gds")
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


@pytest.fixture(scope="module", params=EXTREMES, ids=list(EXTREMES))
def drawn(request):
    sizes = EXTREMES[request.param]
    canvas = discriminator_layout.draw(sizes)
    return canvas, discriminator.devices(sizes), traced(canvas)


def region(canvas, layer):
    return db.Region(canvas.cell.shapes(canvas.layout.layer(*layer)))


def gates(canvas):
    return region(canvas, ACTIV) & region(canvas, GATPOLY)


def finger_size(gate, activ):
    """W and L of one gate, whichever way it lies: its sides on the Activ's edge are L long."""
    length = next((db.Region(gate).edges() & activ.edges()).each()).length()
    return gate.area() // length, length


# CONNECTIVITY
def traced(canvas):
    """KLayout's netlist of the drawing, its layers, and each named net of the cell."""
    layout = canvas.layout
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, canvas.cell, []))
    layers = {layer: tracer.make_layer(layout.layer(*layer), f"layer{layer[0]}_{layer[1]}")
              for layer in (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3, PSD, NWELL)}
    activ, poly, cont, metal1, via1, metal2, via2, metal3, implant, nwell = layers.values()
    body = tracer.make_layer("body")
    parts = {"pgate": activ & poly & implant & nwell, "ngate": (activ & poly) - implant - nwell,
             "pdiff": (activ - poly) & implant & nwell, "ndiff": (activ - poly) - implant - nwell,
             "ntap": (activ & nwell) - implant, "ptap": (activ & implant) - nwell}
    for name, part in parts.items():
        tracer.register(part, name)
    tracer.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"), {"SD": parts["pdiff"], "G": parts["pgate"], "P": poly, "W": nwell})
    tracer.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"), {"SD": parts["ndiff"], "G": parts["ngate"], "P": poly, "W": body})
    conductors = [poly, metal1, metal2, metal3, nwell, *(parts[name] for name in ("pdiff", "ndiff", "ntap", "ptap"))]
    for each in conductors + [cont, via1, via2]:
        tracer.connect(each)
    for each in (poly, metal1, *(parts[name] for name in ("pdiff", "ndiff", "ntap", "ptap"))):
        tracer.connect(cont, each)
    for lower, via, upper in ((metal1, via1, metal2), (metal2, via2, metal3)):
        tracer.connect(via, lower)
        tracer.connect(via, upper)
    tracer.connect(nwell, parts["ntap"])
    tracer.connect_global(parts["ptap"], "substrate")
    tracer.connect_global(body, "substrate")
    tracer.extract_netlist()
    names = {}
    for net, place in canvas.nets.items():
        found = tracer.probe_net(metal1, db.Point(*place))
        assert found is not None, f"{net} is probed on no net"
        names[found.cluster_id] = net
    assert len(names) == len(canvas.nets), "two named nets are shorted"
    return tracer, layers, names


def circuit(tracer):
    return next(tracer.netlist().each_circuit_top_down())


def metal_of_nets(tracing):
    tracer, layers, names = tracing
    metal = {}
    for net in circuit(tracer).each_net():
        if net.cluster_id in names:
            metal[names[net.cluster_id]] = {layer: tracer.shapes_of_net(net, layers[layer], False)
                                            for layer in (METAL1, METAL2, METAL3)}
    return metal


# FILE
def test_built_file_labels_every_port_on_its_metal(built):
    _, layout = built
    top = layout.cell(NAME)
    assert top is not None and [cell.name for cell in layout.top_cells()] == [NAME]
    found = {}
    for text_layer, metal in ((METAL1_TEXT, METAL1), (METAL2_TEXT, METAL2)):
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(*metal)))
        for text in db.Texts(top.shapes(index)).each():
            on_metal = not metal_region.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))).is_empty()
            found[text.string] = found.get(text.string, False) or on_metal
    assert found == {port: True for port in discriminator.PORTS}


def test_built_file_passes_the_ring_check(built):
    path, _ = built
    verdict = ring_check.judge(path, NAME)
    assert verdict.passed, verdict.faults
    assert verdict.inner == 0
    assert verdict.gates == sum(device.fingers for device in discriminator.devices())


# DEVICES
def test_floorplan_places_every_device_once():
    placed = [name for tier in discriminator_layout.TIERS for _, names in tier for name in names]
    assert sorted(placed) == sorted(NAMES)


def test_fingers_and_devices_match_the_netlist(drawn):
    canvas, devices, _ = drawn
    pmos_area = region(canvas, PSD) & region(canvas, NWELL)
    for kind, inside in (("pmos", True), ("nmos", False)):
        fingers = gates(canvas).inside(pmos_area) if inside else gates(canvas).outside(pmos_area)
        wanted = [device for device in devices if device.kind == kind]
        sizes = Counter()
        for device in wanted:
            sizes[round(device.finger_um * 1000), round(device.length_um * 1000)] += device.fingers
        assert Counter(finger_size(gate, region(canvas, ACTIV)) for gate in fingers.each()) == sizes
        strips = region(canvas, ACTIV).interacting(fingers)
        assert sorted(strip.count() for strip in (fingers & db.Region(each) for each in strips.each())) == sorted(d.fingers for d in wanted)


def test_drawn_devices_are_wired_as_the_netlist(drawn):
    _, devices, (tracer, _, names) = drawn
    wanted = Counter()
    for device in devices:
        wanted[(device.kind, frozenset((device.source, device.drain)), device.gate, device.bulk,
                round(device.finger_um * 1000), round(device.length_um * 1000))] += device.fingers
    fingers = Counter()
    for device in circuit(tracer).each_device():
        net = {terminal: names.get(device.net_for_terminal(index).cluster_id, "?") for index, terminal in enumerate("SGDB")}
        fingers[(device.device_class().name, frozenset((net["S"], net["D"])), net["G"], net["B"],
                 round(device.parameter("W") * 1000), round(device.parameter("L") * 1000))] += 1
    assert fingers == wanted


def test_everything_on_the_grid(drawn):
    canvas, _, _ = drawn
    for index in canvas.layout.layer_indexes():
        for shape in canvas.cell.shapes(index).each():
            points = [shape.text_pos] if shape.is_text() else list(shape.polygon.each_point_hull())
            assert all(point.x % GRID == 0 and point.y % GRID == 0 for point in points)


def test_metal_pieces_hold_their_least_area(drawn):
    canvas, _, _ = drawn
    for layer, least in ((METAL1, METAL1_MIN_AREA), (METAL2, METAL2_MIN_AREA)):
        small = [polygon.bbox() for polygon in region(canvas, layer).merged().each() if polygon.area() < least]
        assert not small, f"{layer} pieces under {least} nm2 at {small[:3]}"


def test_narrow_finger_widens_its_drain_column_only_as_far_as_its_sources_allow():
    assert discriminator_layout.drain_column(400, 130) == 290
    assert discriminator_layout.drain_column(300, 130) == 350
    with pytest.raises(LayoutError, match="too near its sources"):
        discriminator_layout.drain_column(250, 130)


# WELLS
def test_current_switch_stands_in_a_well_of_its_own_on_IN(drawn):
    canvas, devices, (tracer, layers, names) = drawn
    found = {}
    for well in region(canvas, NWELL).merged().each():
        net = tracer.probe_net(layers[NWELL], well.bbox().center())
        found.setdefault(names.get(net.cluster_id), []).append(well)
    assert sorted(found) == ["IN", "VDD"] and len(found["IN"]) == 1 and len(found["VDD"]) == 2
    switch = next(device for device in devices if device.name == "switch_p")
    assert gates(canvas).inside(db.Region(found["IN"][0])).count() == switch.fingers
    apart = db.Region(found["IN"][0]).separation_check(db.Region(found["VDD"]), discriminator_layout.WELL_SPACE)
    assert apart.is_empty(), "the wells stand closer than NW.b1 allows"


def test_the_two_vdd_wells_are_one_net_through_metal3(drawn):
    _, _, tracing = drawn
    metal = metal_of_nets(tracing)
    assert not metal["VDD"][METAL3].is_empty()
    assert all(metal[net][METAL3].is_empty() for net in metal if net != "VDD")


# QUIET NETS
def breaches(metal, net, clearance=CLEARANCE):
    """Switching shapes within clearance of the net on the same metal."""
    found = db.Region()
    for layer in (METAL1, METAL2, METAL3):
        near = metal[net][layer].sized(clearance)
        for switching in discriminator_layout.SWITCHING & set(metal):
            found += metal[switching][layer] & near
    return found


def runs_beside(metal, net, other, clearance=CLEARANCE):
    """The lengths of the net's edges that run within clearance of the other net on the same metal."""
    runs = []
    for layer in (METAL1, METAL2, METAL3):
        pairs = metal[net][layer].separation_check(metal[other][layer], clearance, False, db.Metrics.Projection)
        runs += [pair.first.length() for pair in pairs.each()]
    return runs


@pytest.mark.xfail(strict=True, reason="tests/misses.md: the branch clamps hold AZ gates on IN's own devices")
def test_quiet_nets_stay_clear_of_switching_wires(drawn):
    _, _, tracing = drawn
    metal = metal_of_nets(tracing)
    for net in sorted(discriminator_layout.QUIET):
        assert breaches(metal, net).is_empty(), f"a switching wire runs within 0.5 um of {net}"


def test_switching_wire_moved_near_the_memory_gate_is_caught(drawn):
    _, _, tracing = drawn
    metal = metal_of_nets(tracing)
    moved = {net: {layer: region.dup() for layer, region in layers.items()} for net, layers in metal.items()}
    track = max(metal["pg"][METAL1].each(), key=lambda polygon: polygon.bbox().width())
    moved["n1"][METAL1] += db.Region(track.moved(db.Vector(0, track.bbox().height() + CLEARANCE - 5)))
    assert breaches(metal, "pg").is_empty()
    assert not breaches(moved, "pg").is_empty()


def test_memory_gate_meets_the_input_only_inside_the_auto_zero_switch(drawn):
    _, _, tracing = drawn
    metal = metal_of_nets(tracing)
    assert max(runs_beside(metal, "pg", "IN"), default=0) <= 1000
    moved = {net: {layer: region.dup() for layer, region in layers.items()} for net, layers in metal.items()}
    track = max(metal["pg"][METAL1].each(), key=lambda polygon: polygon.bbox().width())
    moved["IN"][METAL1] += db.Region(track.moved(db.Vector(0, -track.bbox().height() - CLEARANCE + 5)))
    assert max(runs_beside(moved, "pg", "IN")) > 1000


def test_track_packer_opens_a_further_track_when_a_new_one_is_refused():
    spans = {"AZ": (0, 1000), "pg": (0, 1000)}
    chosen = pack_tracks(spans, ["AZ", "pg"], 300, lambda net, index, chosen: net == "pg" and index < 2)
    assert chosen == {"AZ": 0, "pg": 2}


def test_nets_kept_apart_stand_two_tracks_apart_where_they_meet():
    spans = {"pg": (0, 5000), "IN": (1000, 9000), "bp": (20000, 21000)}
    chosen = assign_tracks(spans, set(), set(), discriminator_layout.APART)
    assert abs(chosen["pg"] - chosen["IN"]) >= 2
    assert assign_tracks(spans, set(), set())["IN"] == 1


def test_every_port_drives_a_device():
    used = {net for device in discriminator.devices() for net in (device.drain, device.gate, device.source, device.bulk)}
    assert set(discriminator.PORTS) <= used


# REFUSALS
def rewired(name, **nets):
    return tuple(replace(device, **nets) if device.name == name else device for device in discriminator.DEVICES)


@pytest.mark.parametrize("name, nets, words", [
    ("switch_p", {"bulk": "VDD"}, "switch_p: its well must be on its own source"),
    ("switch_p", {"source": "VDD", "bulk": "VDD"}, "switch_p: its well must be on its own source"),
    ("switch_p", {"gate": "VSS"}, "switch_p: in a well of its own"),
    ("pass_p", {"drain": "VSS"}, "pass_p: only a source"),
    ("memory", {"gate": "VDD"}, "memory: only a source"),
    ("a_source", {"source": "VSS"}, "a_source: only a source"),
    ("input_capacitor", {"drain": "VSS"}, "input_capacitor: only a source"),
    ("input_capacitor", {"gate": "VDD"}, "input_capacitor: only a source"),
    ("pass_p", {"bulk": "bp"}, "pass_p: a nmos body must be on VSS"),
    ("memory", {"kind": "nmos", "bulk": "VSS"}, "memory: the floorplan holds a pmos"),
    ("pass_n", {"kind": "pmos", "bulk": "VDD"}, "pass_n: the floorplan holds a nmos"),
])
def test_wrong_topology_is_refused(monkeypatch, name, nets, words):
    monkeypatch.setattr(discriminator, "DEVICES", rewired(name, **nets))
    with pytest.raises(LayoutError, match=words):
        discriminator_layout.draw()


def test_device_with_no_place_in_the_floorplan_is_refused(monkeypatch):
    extra = replace(discriminator.DEVICES[-1], name="spare")
    monkeypatch.setattr(discriminator, "DEVICES", discriminator.DEVICES + (extra,))
    sizes = {"spare": {"finger_um": 0.5, "length_um": 0.13, "fingers": 1}}
    with pytest.raises(LayoutError, match="spare: the floorplan has no place"):
        discriminator_layout.draw(sizes)


@pytest.mark.parametrize("sizes, words", [
    ({"memory": {"finger_um": 0}}, "memory"),
    ({"memory": {"length_um": -0.35}}, "memory"),
    ({"inverter1_n": {"finger_um": 0.25}}, "inverter1_n: finger_um"),
    ({"inverter1_n": {"finger_um": 0.2999}}, "inverter1_n: finger_um"),
    ({"a_sink_cascode": {"finger_um": 10.5}}, "a_sink_cascode"),
    ({"switch_p": {"length_um": 0.1301}}, "grid"),
    ({"a_source": {"fingers": 0}}, "a_source"),
    ({"memory_cascode": {"fingers": 2.5}}, "memory_cascode"),
    ({"memory": {"fingers": 65}}, "memory: fingers"),
    ({"memory": {"width_um": 2.0}}, "width_um"),
    ({"memory": 7}, "memory"),
    ({"nonesuch": {"fingers": 2}}, "nonesuch"),
])
def test_garbled_or_undrawable_sizes_are_refused(sizes, words):
    with pytest.raises(LayoutError, match=words):
        discriminator_layout.draw(sizes)


def test_track_packer_refused_everywhere_fails_instead_of_searching_for_ever():
    with pytest.raises(LayoutError):
        pack_tracks({"AZ": (0, 1000), "pg": (0, 1000)}, ["AZ", "pg"], 300, lambda net, index, chosen: net == "pg")
