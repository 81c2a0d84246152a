from collections import Counter
from dataclasses import replace

import klayout.db as db
import pytest

from sokbern.cells import th_stage, th_stage_layout
from sokbern.cells.layout import (ACTIV, CONT, GATPOLY, GRID, METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, NWELL, PSD,
                            VIA1, LayoutError)

EXTREMES = {
    "provisional": None,
    "largest": {name: {"finger_um": 10.0, "length_um": 2.0, "fingers": 12} for name in (d.name for d in th_stage.DEVICES)},
    "smallest": {name: {"finger_um": 0.5, "length_um": 0.13, "fingers": 1} for name in (d.name for d in th_stage.DEVICES)},
    "odd_grid": {name: {"finger_um": 0.455, "length_um": 0.135, "fingers": 3} for name in (d.name for d in th_stage.DEVICES)},
}


@pytest.fixture(scope="module", params=EXTREMES, ids=list(EXTREMES))
def drawn(request):
    sizes = EXTREMES[request.param]
    return th_stage_layout.draw(sizes), th_stage.devices(sizes)


def region(canvas, layer):
    return db.Region(canvas.cell.begin_shapes_rec(canvas.layout.layer(*layer)))


def gates(canvas):
    return region(canvas, ACTIV) & region(canvas, GATPOLY)


def finger_size(gate, activ):
    """W and L of one gate, whichever way it lies: its sides on the Activ's edge are L long."""
    length = next((db.Region(gate).edges() & activ.edges()).each()).length()
    return gate.area() // length, length


# LABELS
def test_built_file_labels_every_port_on_its_metal(tmp_path):
    path = th_stage_layout.build(tmp_path / "th_stage.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("th_stage")
    assert top is not None and len(layout.top_cells()) == 1
    found = {}
    for text_layer, metal in ((METAL1_TEXT, METAL1), (METAL2_TEXT, METAL2)):
        metal_region = db.Region(top.begin_shapes_rec(layout.layer(*metal)))
        for text in db.Texts(top.shapes(layout.layer(*text_layer))).each():
            on_metal = not metal_region.interacting(db.Region(db.Box(text.position(), text.position()).enlarged(1, 1))).is_empty()
            found[text.string] = found.get(text.string, False) or on_metal
    assert found == {port: True for port in th_stage.PORTS}


# DEVICES
def test_fingers_and_devices_match_the_netlist(drawn):
    canvas, devices = drawn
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


def test_everything_on_the_grid(drawn):
    canvas, _ = drawn
    for index in canvas.layout.layer_indexes():
        for shape in canvas.cell.shapes(index).each():
            points = [shape.text_pos] if shape.is_text() else list(shape.polygon.each_point_hull())
            assert all(point.x % GRID == 0 and point.y % GRID == 0 for point in points)


# GUARD RINGS
def closed_loop(ring):
    merged = ring.merged()
    assert merged.count() == 1, "the ring is not one piece"
    holes = merged.holes()
    assert holes.count() == 1, "the ring is not one closed loop"
    return holes


def test_substrate_ring_is_closed_around_every_device(drawn):
    canvas, _ = drawn
    activ, nwell = region(canvas, ACTIV), region(canvas, NWELL)
    ring = (activ & region(canvas, PSD)) - nwell - activ.interacting(gates(canvas))
    inside = closed_loop(ring)
    assert (activ.interacting(gates(canvas)) - inside).is_empty()
    assert (nwell - inside).is_empty()
    assert not (region(canvas, CONT) & ring).is_empty()


def test_well_ring_is_closed_around_every_pmos(drawn):
    canvas, devices = drawn
    activ, nwell = region(canvas, ACTIV), region(canvas, NWELL)
    ring = (activ & nwell) - region(canvas, PSD)
    inside = closed_loop(ring)
    pmos = (activ & region(canvas, PSD) & nwell).interacting(gates(canvas))
    assert pmos.count() == sum(device.kind == "pmos" for device in devices)
    assert (pmos - inside).is_empty()
    assert not (region(canvas, CONT) & ring).is_empty()


# CONNECTIVITY
def traced(canvas):
    """KLayout's netlist of the drawing, its layers, and its nets named by the routed tracks and rings."""
    layout = canvas.layout
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, canvas.cell, []))
    layers = {layer: tracer.make_layer(layout.layer(*layer), f"layer{layer[0]}_{layer[1]}")
              for layer in (ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, PSD, NWELL)}
    activ, poly, cont, metal1, via1, metal2, implant, nwell = layers.values()
    body = tracer.make_layer("body")
    parts = {"pgate": activ & poly & implant & nwell, "ngate": (activ & poly) - implant - nwell,
             "pdiff": (activ - poly) & implant & nwell, "ndiff": (activ - poly) - implant - nwell,
             "ntap": (activ & nwell) - implant, "ptap": (activ & implant) - nwell}
    for name, part in parts.items():
        tracer.register(part, name)
    tracer.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"), {"SD": parts["pdiff"], "G": parts["pgate"], "P": poly, "W": nwell})
    tracer.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"), {"SD": parts["ndiff"], "G": parts["ngate"], "P": poly, "W": body})
    conductors = [poly, metal1, metal2, nwell, *(parts[name] for name in ("pdiff", "ndiff", "ntap", "ptap"))]
    for each in conductors + [cont, via1]:
        tracer.connect(each)
    for each in (poly, metal1, *(parts[name] for name in ("pdiff", "ndiff", "ntap", "ptap"))):
        tracer.connect(cont, each)
    tracer.connect(via1, metal1)
    tracer.connect(via1, metal2)
    tracer.connect(nwell, parts["ntap"])
    tracer.connect_global(parts["ptap"], "substrate")
    tracer.connect_global(body, "substrate")
    tracer.extract_netlist()
    names = {tracer.probe_net(metal1, db.Point(*place)).cluster_id: net for net, place in canvas.nets.items()}
    assert len(names) == len(canvas.nets), "two labelled nets are shorted"
    return tracer, layers, names


def extracted(canvas):
    """Transistors per finger as KLayout extracts them, with nets named by the routed tracks and rings."""
    tracer, _, names = traced(canvas)
    circuit = next(tracer.netlist().each_circuit_top_down())
    fingers = []
    for device in circuit.each_device():
        net = {terminal: names.get(device.net_for_terminal(index).cluster_id, "?") for index, terminal in enumerate("SGDB")}
        fingers.append((device.device_class().name, frozenset((net["S"], net["D"])), net["G"], net["B"],
                        round(device.parameter("W") * 1000), round(device.parameter("L") * 1000)))
    return Counter(fingers)


def test_drawn_devices_are_wired_as_the_netlist(drawn):
    canvas, devices = drawn
    wanted = Counter()
    for device in devices:
        wanted[(device.kind, frozenset((device.source, device.drain)), device.gate, device.bulk,
                round(device.finger_um * 1000), round(device.length_um * 1000))] += device.fingers
    assert extracted(canvas) == wanted


# HELD GATE
HELD = "mg"
CLOCK_CLEARANCE = 500


def metal_of_nets(canvas):
    """Each named net's Metal1 and Metal2, as traced in the drawing."""
    tracer, layers, _ = traced(canvas)
    metal = {}
    for net, place in canvas.nets.items():
        found = tracer.probe_net(layers[METAL1], db.Point(*place))
        metal[net] = {layer: tracer.shapes_of_net(found, layers[layer], True) for layer in (METAL1, METAL2)}
    return metal


def clock_breaches(metal, net=HELD, clearance=CLOCK_CLEARANCE):
    """Clock shapes within clearance of the net on the same metal."""
    found = db.Region()
    for layer in (METAL1, METAL2):
        near = metal[net][layer].sized(clearance)
        for clock in th_stage_layout.CLOCKS:
            found += metal[clock][layer] & near
    return found


def test_held_gate_is_local_and_clear_of_clock_wires(drawn):
    canvas, _ = drawn
    metal = metal_of_nets(canvas)
    assert not metal[HELD][METAL1].is_empty()
    assert metal[HELD][METAL2].is_empty(), "the held gate reaches Metal2"
    assert clock_breaches(metal).is_empty()


def test_clock_wire_moved_near_the_held_gate_is_caught():
    metal = metal_of_nets(th_stage_layout.draw())
    moved = {net: {layer: region.dup() for layer, region in layers.items()} for net, layers in metal.items()}
    top = max(metal[HELD][METAL1].edges().each(), key=lambda edge: min(edge.p1.y, edge.p2.y))
    strap = next(metal["SEB"][METAL1].each())
    shift = db.Vector(min(top.p1.x, top.p2.x) - strap.bbox().left, top.p1.y + CLOCK_CLEARANCE // 2 - strap.bbox().bottom)
    moved["SEB"][METAL1] -= db.Region(strap)
    moved["SEB"][METAL1] += db.Region(strap.moved(shift))
    assert clock_breaches(metal).is_empty()
    assert not clock_breaches(moved).is_empty()


# REGULATED CASCODE
def test_local_nets_stay_under_the_channel_and_clear_of_clock_wires(drawn):
    canvas, _ = drawn
    metal = metal_of_nets(canvas)
    channel = min(canvas.nets[port][1] for port in th_stage.PORTS if port not in ("VDD", "VSS")) - th_stage_layout.TRACK // 2
    for net in ("mg", "md", "cg"):
        assert (metal[net][METAL1] + metal[net][METAL2]).bbox().top < channel, f"{net} reaches the channel"
        assert clock_breaches(metal, net).is_empty(), f"a clock runs near {net}"


# SUPPLIES
def rewired(name, **nets):
    return tuple(replace(device, **nets) if device.name == name else device for device in th_stage.DEVICES)


@pytest.mark.parametrize("name, nets, words", [
    ("memory", {"drain": "VSS"}, "memory: only a source"),
    ("amplifier", {"drain": "VSS"}, "amplifier: only a source"),
    ("switch", {"gate": "VSS"}, "switch: only a source"),
    ("output_p", {"source": "VSS"}, "output_p: only a source"),
    ("capacitor", {"drain": "mg"}, "capacitor: the hold capacitor"),
    ("capacitor", {"gate": "VSS"}, "capacitor: the hold capacitor"),
])
def test_supplies_are_refused_off_a_source_but_on_the_hold_capacitor(monkeypatch, name, nets, words):
    monkeypatch.setattr(th_stage, "DEVICES", rewired(name, **nets))
    with pytest.raises(LayoutError, match=words):
        th_stage_layout.draw()


# SIZES
@pytest.mark.parametrize("sizes, words", [
    ({"memory": {"finger_um": 0}}, "memory"),
    ({"memory": {"length_um": -0.13}}, "memory"),
    ({"switch": {"fingers": 0}}, "switch"),
    ({"switch": {"fingers": 2.5}}, "switch"),
    ({"dummy": {"finger_um": 0.2}}, "dummy: finger_um"),
    ({"output": {"length_um": 0.1301}}, "grid"),
    ({"memory": {"width_um": 2.0}}, "width_um"),
    ({"nonesuch": {"fingers": 2}}, "nonesuch"),
])
def test_garbled_sizes_are_refused(sizes, words):
    with pytest.raises(LayoutError, match=words):
        th_stage_layout.draw(sizes)
