from collections import Counter
from dataclasses import replace

import klayout.db as db
import pytest

from sokbern.cells import array, array_layout, ring_check, th_stage2, th_stage2_layout, th_stage_layout
from sokbern.cells.layout import (ACTIV, CONT, GATPOLY, GRID, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, METAL3, NWELL,
                                  PSD, VIA1, VIA2, Canvas, LayoutError, Riser)

NAME = th_stage2_layout.NAME
ARRAY = th_stage2.ARRAY
METAL3_TEXT = th_stage2_layout.METAL3_TEXT
NAMES = [device.name for device in th_stage2.DEVICES]
EXTREMES = {
    "provisional": None,
    "smallest": {name: {"finger_um": 0.5, "length_um": 0.13, "fingers": 1} for name in NAMES},
    "odd_grid": {name: {"finger_um": 0.455, "length_um": 0.135, "fingers": 3} for name in NAMES},
    "long": {name: {"finger_um": 2.0, "length_um": 1.0, "fingers": 4} for name in NAMES},
}
CLOCK_CLEARANCE = 500


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = th_stage2_layout.build(tmp_path_factory.mktemp("th_stage2") / "th_stage2.gds")
    layout = db.Layout()
    layout.read(str(path))
    return path, layout


@pytest.fixture(scope="module", params=EXTREMES, ids=list(EXTREMES))
def drawn(request):
    sizes = EXTREMES[request.param]
    canvas = th_stage2_layout.draw(sizes)
    return canvas, th_stage2.devices(sizes), traced(canvas)


def own(canvas, layer):
    """The top cell's own shapes on a layer, the array left out."""
    return db.Region(canvas.cell.shapes(canvas.layout.layer(*layer)))


def gates(canvas):
    return own(canvas, ACTIV) & own(canvas, GATPOLY)


def finger_size(gate, activ):
    """W and L of one gate, whichever way it lies: its sides on the Activ's edge are L long."""
    length = next((db.Region(gate).edges() & activ.edges()).each()).length()
    return gate.area() // length, length


# CONNECTIVITY
def traced(canvas):
    """KLayout's netlist of the whole drawing, the array included, and each named net of the cell."""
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
        found = tracer.probe_net(layers[METAL1], db.Point(*place)) or tracer.probe_net(layers[METAL3], db.Point(*place))
        assert found is not None and found.circuit().name == NAME, f"{net} is probed on no net of the cell"
        names[found.cluster_id] = net
    assert len(names) == len(canvas.nets), "two named nets are shorted"
    return tracer, layers, names


def periphery_fingers(tracer, names):
    circuit = next(circuit for circuit in tracer.netlist().each_circuit() if circuit.name == NAME)
    fingers = []
    for device in circuit.each_device():
        net = {terminal: names.get(device.net_for_terminal(index).cluster_id, "?") for index, terminal in enumerate("SGDB")}
        fingers.append((device.device_class().name, frozenset((net["S"], net["D"])), net["G"], net["B"],
                        round(device.parameter("W") * 1000), round(device.parameter("L") * 1000)))
    return Counter(fingers)


def metal_of_nets(canvas, tracing):
    """Each named net's metal in the top cell, the array's part of it left out."""
    tracer, layers, names = tracing
    circuit = next(circuit for circuit in tracer.netlist().each_circuit() if circuit.name == NAME)
    metal = {}
    for net in circuit.each_net():
        if net.cluster_id in names:
            metal[names[net.cluster_id]] = {layer: tracer.shapes_of_net(net, layers[layer], False)
                                            for layer in (METAL1, METAL2, METAL3)}
    return metal


# FILE
def test_built_file_holds_the_array_drawn_by_the_tiler(built):
    _, layout = built
    assert [cell.name for cell in layout.top_cells()] == [NAME]
    top, child = layout.cell(NAME), layout.cell(ARRAY)
    assert child is not None and [layout.cell(index).name for index in top.each_child_cell()] == [ARRAY]
    assert sum(1 for _ in top.each_inst()) == 1
    tiled = array_layout.draw(th_stage2.BITS).canvas
    for index in tiled.layout.layer_indexes():
        info = tiled.layout.get_info(index)
        mine = layout.find_layer(info)
        assert mine is not None, f"the array lost layer {info}"
        assert (db.Region(child.shapes(mine)) ^ db.Region(tiled.cell.shapes(index))).is_empty(), f"the array differs on {info}"


def test_built_file_labels_every_port_on_its_metal(built):
    _, layout = built
    top = layout.cell(NAME)
    found = {}
    for text_layer, metal in ((METAL1_TEXT, METAL1), (METAL2_TEXT, METAL2), (METAL3_TEXT, METAL3)):
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(*metal)))
        for text in db.Texts(top.shapes(index)).each():
            on_metal = not metal_region.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))).is_empty()
            found[text.string] = found.get(text.string, False) or on_metal
    assert found == {port: True for port in th_stage2.PORTS}


def test_built_file_passes_the_ring_check(built):
    path, _ = built
    verdict = ring_check.judge(path, NAME)
    assert verdict.passed, verdict.faults
    assert verdict.inner == 1
    assert verdict.gates == len(array.devices(th_stage2.BITS)) + sum(device.fingers for device in th_stage2.devices())


# DEVICES
def test_fingers_and_devices_match_the_netlist(drawn):
    canvas, devices, _ = drawn
    pmos_area = own(canvas, PSD) & own(canvas, NWELL)
    for kind, inside in (("pmos", True), ("nmos", False)):
        fingers = gates(canvas).inside(pmos_area) if inside else gates(canvas).outside(pmos_area)
        wanted = [device for device in devices if device.kind == kind]
        sizes = Counter()
        for device in wanted:
            sizes[round(device.finger_um * 1000), round(device.length_um * 1000)] += device.fingers
        assert Counter(finger_size(gate, own(canvas, ACTIV)) for gate in fingers.each()) == sizes
        strips = own(canvas, ACTIV).interacting(fingers)
        assert sorted(strip.count() for strip in (fingers & db.Region(each) for each in strips.each())) == sorted(d.fingers for d in wanted)


def test_array_holds_every_device_of_its_netlist(drawn):
    canvas, _, _ = drawn
    child = canvas.layout.cell(ARRAY)
    region = {layer: db.Region(child.begin_shapes_rec(canvas.layout.layer(*layer))) for layer in (ACTIV, GATPOLY)}
    assert (region[ACTIV] & region[GATPOLY]).count() == len(array.devices(th_stage2.BITS))


def test_everything_on_the_grid(drawn):
    canvas, _, _ = drawn
    for index in canvas.layout.layer_indexes():
        for shape in canvas.cell.shapes(index).each():
            points = [shape.text_pos] if shape.is_text() else list(shape.polygon.each_point_hull())
            assert all(point.x % GRID == 0 and point.y % GRID == 0 for point in points)


def test_drawn_devices_are_wired_as_the_netlist(drawn):
    _, devices, (tracer, _, names) = drawn
    wanted = Counter()
    for device in devices:
        wanted[(device.kind, frozenset((device.source, device.drain)), device.gate, device.bulk,
                round(device.finger_um * 1000), round(device.length_um * 1000))] += device.fingers
    # KLayout names the substrate's net after the global it joins, which the probe of VSS finds.
    assert periphery_fingers(tracer, names) == wanted


def test_array_pins_land_on_the_nets_that_the_netlist_gives_them(drawn):
    canvas, _, (tracer, layers, names) = drawn
    child = canvas.layout.cell(ARRAY)
    placed = next(canvas.cell.each_inst()).cplx_trans
    reached = {}
    for text in db.Texts(child.shapes(canvas.layout.layer(*METAL1_TEXT))).each():
        found = tracer.probe_net(layers[METAL1], placed * text.position())
        reached[text.string] = names.get(found.cluster_id) if found and found.circuit().name == NAME else None
    assert reached == dict(zip(array.ports(th_stage2.BITS), th_stage2.ARRAY_NETS))


# MEMORY GATE
HELD = "MG"
SWITCHING = sorted(th_stage2_layout.CLOCKS) + [port for port in th_stage2.PORTS if port.startswith("TRIM")]


def breaches(metal, net=HELD, clearance=CLOCK_CLEARANCE):
    """Switching shapes within clearance of the net on the same metal."""
    found = db.Region()
    for layer in (METAL1, METAL2, METAL3):
        near = metal[net][layer].sized(clearance)
        for clock in SWITCHING:
            found += metal[clock][layer] & near
    return found


def test_memory_gate_is_short_and_clear_of_switching_wires(drawn):
    canvas, _, tracing = drawn
    metal = metal_of_nets(canvas, tracing)
    assert metal[HELD][METAL3].is_empty(), "the memory gate reaches Metal3 outside the array"
    wire = metal[HELD][METAL2]
    assert wire.count() == 1, "the memory gate takes more than one Metal2 wire to the array"
    box = wire.bbox()
    assert box.width() < 5000 and box.height() <= 200
    assert breaches(metal).is_empty()


def test_switching_wire_moved_near_the_memory_gate_is_caught(drawn):
    canvas, _, tracing = drawn
    metal = metal_of_nets(canvas, tracing)
    moved = {net: {layer: region.dup() for layer, region in layers.items()} for net, layers in metal.items()}
    wire = metal[HELD][METAL2].bbox()
    strap = next(metal["SE"][METAL2].each())
    shift = db.Vector(wire.left - strap.bbox().left, wire.top + CLOCK_CLEARANCE // 2 - strap.bbox().bottom)
    moved["SE"][METAL2] -= db.Region(strap)
    moved["SE"][METAL2] += db.Region(strap.moved(shift))
    assert breaches(metal).is_empty()
    assert not breaches(moved).is_empty()


def test_local_nets_stay_out_of_the_channel(drawn):
    canvas, _, tracing = drawn
    metal = metal_of_nets(canvas, tracing)
    channel = max(canvas.nets[port][0] for port in ("IN", "SE", "VBP")) + th_stage_layout.TRACK // 2
    for net in th_stage2_layout.LOCAL:
        assert (metal[net][METAL1] + metal[net][METAL2]).bbox().left > channel, f"{net} reaches the channel"
        assert breaches(metal, net).is_empty(), f"a switching wire runs near {net}"


def test_quiet_nets_stay_clear_of_switching_wires(drawn):
    canvas, _, tracing = drawn
    metal = metal_of_nets(canvas, tracing)
    for net in sorted(th_stage2_layout.QUIET | {"MD"}):
        assert breaches(metal, net).is_empty(), f"a switching wire runs within 0.5 um of {net}"


def test_switching_wire_moved_near_a_quiet_net_is_caught(drawn):
    canvas, _, tracing = drawn
    metal = metal_of_nets(canvas, tracing)
    moved = {net: {layer: region.dup() for layer, region in layers.items()} for net, layers in metal.items()}
    track = max(metal["node"][METAL1].each(), key=lambda polygon: polygon.bbox().height())
    moved["HOLDB"][METAL1] += db.Region(track.moved(db.Vector(track.bbox().width() + CLOCK_CLEARANCE - 5, 0)))
    assert breaches(metal, "node").is_empty()
    assert not breaches(moved, "node").is_empty()


# LEVEL SHIFT
def test_level_shift_stands_in_a_well_of_its_own_on_IN(drawn):
    canvas, devices, (tracer, layers, names) = drawn
    wells = list(own(canvas, NWELL).merged().each())
    found = {}
    for well in wells:
        net = tracer.probe_net(layers[NWELL], well.bbox().center())
        found[names.get(net.cluster_id)] = well
    assert sorted(found) == ["IN", "VDD"]
    shift = next(device for device in devices if device.name == th_stage2_layout.SHIFT)
    assert gates(canvas).inside(db.Region(found["IN"])).count() == shift.fingers
    apart = db.Region(found["IN"]).separation_check(db.Region(found["VDD"]), th_stage2_layout.WELL_SPACE)
    assert apart.is_empty(), "the two wells stand closer than NW.b1 allows"


def test_level_shift_gate_reaches_the_ring_in_one_metal2_wire(drawn):
    canvas, _, tracing = drawn
    metal = metal_of_nets(canvas, tracing)
    ring = metal["VSS"][METAL2]
    assert ring.count() == 1, "the gate on VSS takes more than one Metal2 wire"
    channel = min(canvas.nets[port][0] for port in ("IN", "SE", "VBP")) - th_stage_layout.TRACK // 2
    assert ring.bbox().height() == 200 and ring.bbox().left < channel, "the gate on VSS stops short of the ring"


@pytest.mark.parametrize("gap, refused", [(210, False), (205, True)])
def test_gate_on_vss_near_other_metal2_is_refused(gap, refused):
    canvas = Canvas("probe")
    canvas.box(METAL2, 1000, 100 + gap, 1200, 600 + gap)
    # The quarter turn takes the riser's foot at (0, -3000) to (3000, 0), and the wire runs left to the ring.
    riser = Riser("VSS", 0, -3000)
    outer = db.Box(0, -5000, 10000, 5000)
    if refused:
        with pytest.raises(LayoutError, match="too near other Metal2"):
            th_stage2_layout.ground_gates(canvas, [riser], outer, db.Trans.R90)
    else:
        wire, = th_stage2_layout.ground_gates(canvas, [riser], outer, db.Trans.R90)
        assert (wire.left, wire.bottom, wire.right, wire.top) == (5, -100, 3000, 100)


def test_every_port_drives_a_device_or_the_array():
    used = {net for device in th_stage2.devices() for net in (device.drain, device.gate, device.source, device.bulk)}
    assert set(th_stage2.PORTS) <= used | set(th_stage2.ARRAY_NETS)


# REFUSALS
def rewired(name, **nets):
    return tuple(replace(device, **nets) if device.name == name else device for device in th_stage2.DEVICES)


@pytest.mark.parametrize("name, nets, words", [
    ("switch", {"source": "IN"}, "memory gate"),
    ("memory_cascode", {"source": "OD"}, "memory_cascode must stand on the array's MD"),
    ("output_amplifier", {"drain": "cg"}, "must drive output_cascode's gate"),
    ("amplifier", {"drain": "VSS"}, "amplifier: only a source"),
    ("source_off", {"source": "VSS"}, "source_off: only a source"),
    ("source", {"kind": "nmos", "bulk": "VSS"}, "source: the floorplan holds a pmos"),
    ("source_pass", {"kind": "pmos", "bulk": "VDD"}, "source_pass: the floorplan holds a nmos"),
    ("hold_cascode", {"gate": "ocg"}, "hold_cascode must share the memory cascode's source and gate"),
    ("hold_cascode", {"source": "OD"}, "hold_cascode must share the memory cascode's source and gate"),
    ("level_shift", {"bulk": "VDD"}, "level_shift: its well must be on its own source"),
    ("level_shift", {"source": "VDD", "bulk": "VDD"}, "level_shift: its well must be on its own source"),
    ("level_shift", {"gate": "VDD"}, "level_shift: only its gate may be on a supply"),
    ("level_shift", {"drain": "hd"}, "level_shift must feed the node"),
])
def test_wrong_topology_is_refused(monkeypatch, name, nets, words):
    monkeypatch.setattr(th_stage2, "DEVICES", rewired(name, **nets))
    with pytest.raises(LayoutError, match=words):
        th_stage2_layout.draw()


@pytest.mark.parametrize("sizes, words", [
    ({"switch": {"finger_um": 0.2}}, "switch: finger_um"),
    ({"switch": {"finger_um": 0.3999}}, "switch: finger_um"),
    ({"memory_cascode": {"finger_um": 10.5}}, "memory_cascode"),
    ({"dummy": {"length_um": 0.1301}}, "grid"),
    ({"source": {"fingers": 0}}, "source"),
    ({"amplifier": {"fingers": 2.5}}, "amplifier"),
    ({"nonesuch": {"fingers": 2}}, "nonesuch"),
])
def test_garbled_sizes_are_refused(sizes, words):
    with pytest.raises(LayoutError, match=words):
        th_stage2_layout.draw(sizes)


def test_row_longer_than_the_array_is_refused():
    sizes = {"memory_cascode": {"finger_um": 2.0, "length_um": 2.0, "fingers": 30}}
    with pytest.raises(LayoutError, match="beyond the array's left ring"):
        th_stage2_layout.draw(sizes)


# EXTRACTED WIRING
EXTRACTED = """* th_stage2, extracted by Magic
.subckt th_stage2 IN OUT SE SEB HOLDB VBP VBPC VDD VSS
X0 node cg MD VSS sg13_lv_nmos w=5u l=0.13u
C0 MG VSS 2e-15
C1 IN MG 0.5f
C2 MD node 1.5e-15
C3 OD VSS 1e-15
C4 node IN 0.25f
.ends th_stage2
"""


def test_wiring_sums_every_card_of_a_net(tmp_path):
    (tmp_path / "th_stage2.spice").write_text(EXTRACTED)
    found = th_stage2_layout.wiring(tmp_path)
    assert found["MG"] == pytest.approx(2.5e-15)
    assert found["IN"] == pytest.approx(0.75e-15)
    assert found["NODE"] == pytest.approx(1.75e-15)
    assert found["MD"] == pytest.approx(1.5e-15)
    assert found["OD"] == pytest.approx(1e-15)


def test_wiring_refuses_a_missing_or_garbled_netlist(tmp_path):
    with pytest.raises(LayoutError, match="no extracted netlist"):
        th_stage2_layout.wiring(tmp_path)
    (tmp_path / "th_stage2.spice").write_text(EXTRACTED.replace("0.5f", "half"))
    with pytest.raises(LayoutError, match="line 5"):
        th_stage2_layout.wiring(tmp_path)
    (tmp_path / "th_stage2.spice").write_text(EXTRACTED.replace("* th_stage2,", "* th_stage,"))
    with pytest.raises(LayoutError, match="not signoff's extraction"):
        th_stage2_layout.wiring(tmp_path)
