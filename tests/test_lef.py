import re
from collections import defaultdict

import klayout.db as db
import pytest

from sokbern.cells import lef, th_stage, th_stage_layout
from sokbern.cells.layout import METAL1, METAL1_TEXT, METAL2, METAL2_TEXT, VIA1, Canvas

METALS = {"Metal1": METAL1, "Metal2": METAL2}


# READING
def nm(word):
    return round(float(word) * 1000)


def shapes_by_layer(body):
    found, layer = defaultdict(db.Region), None
    for line in body.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            found[layer].insert(db.Box(*map(nm, words[1:5])))
        elif words[:1] == ["POLYGON"]:
            numbers = list(map(nm, words[1:-1]))
            found[layer].insert(db.Polygon([db.Point(x, y) for x, y in zip(numbers[::2], numbers[1::2])]))
    return found


def read_lef(path):
    text = path.read_text()
    macro = {"name": re.search(r"^MACRO (\S+)$", text, re.M).group(1),
             "class": re.search(r"^  CLASS (.+) ;$", text, re.M).group(1),
             "size": tuple(map(nm, re.search(r"^  SIZE (\S+) BY (\S+) ;$", text, re.M).groups())),
             "origin": tuple(map(nm, re.search(r"^  ORIGIN (\S+) (\S+) ;$", text, re.M).groups())),
             "pins": {}}
    for name, body in re.findall(r"(?s)^  PIN (\S+)\n(.*?)^  END \1$", text, re.M):
        macro["pins"][name] = {"direction": re.search(r"DIRECTION (\S+) ;", body).group(1),
                               "use": re.search(r"USE (\S+) ;", body).group(1),
                               "shapes": shapes_by_layer(body)}
    obstructions = re.search(r"(?s)^  OBS\n(.*?)^  END$", text, re.M)
    macro["obs"] = shapes_by_layer(obstructions.group(1)) if obstructions else {}
    return macro


def traced_nets(layout, cell):
    """{label: {metal: the metal of the label's net}}, joined through Via1 as signoff's lef check joins them."""
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: tracer.make_layer(layout.layer(*layer), name) for name, layer in METALS.items()}
    via = tracer.make_layer(layout.layer(*VIA1), "Via1")
    for layer in (*layers.values(), via):
        tracer.connect(layer)
    tracer.connect(layers["Metal1"], via)
    tracer.connect(via, layers["Metal2"])
    tracer.extract_netlist()
    found = defaultdict(dict)
    for name, text_layer in (("Metal1", METAL1_TEXT), ("Metal2", METAL2_TEXT)):
        for shape in cell.shapes(layout.layer(*text_layer)).each():
            net = tracer.probe_net(layers[name], shape.text.position())
            if net is not None:
                found[shape.text.string] = {metal: tracer.shapes_of_net(net, layer, True) for metal, layer in layers.items()}
    return found


# TH_STAGE
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    gds = th_stage_layout.build(folder / "th_stage.gds")
    out = lef.write(gds, "th_stage", th_stage.PORTS, folder / "th_stage.lef")
    layout = db.Layout()
    layout.read(str(gds))
    return layout, layout.cell("th_stage"), read_lef(out)


def test_size_is_the_layout_box(built):
    layout, cell, macro = built
    box = cell.bbox()
    assert macro["name"] == "th_stage" and macro["class"] == "BLOCK"
    assert macro["size"] == (box.width(), box.height())
    assert macro["origin"] == (-box.left, -box.bottom)


def test_each_port_has_a_pin_on_its_own_net(built):
    layout, cell, macro = built
    nets = traced_nets(layout, cell)
    assert list(macro["pins"]) == list(th_stage.PORTS)
    for port in th_stage.PORTS:
        pin = macro["pins"][port]
        assert pin["direction"] == "INOUT"
        assert pin["use"] == {"VDD": "POWER", "VSS": "GROUND"}.get(port, "SIGNAL")
        assert pin["shapes"], port
        for layer, region in pin["shapes"].items():
            assert not region.is_empty()
            assert (region - nets[port][layer]).is_empty(), f"{port} is off its net on {layer}"


def test_pins_and_obstructions_cover_all_metal(built):
    layout, cell, macro = built
    for name, layer in METALS.items():
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
        pins = sum((pin["shapes"].get(name, db.Region()) for pin in macro["pins"].values()), db.Region())
        obstructions = macro["obs"].get(name, db.Region())
        assert (drawn ^ (pins + obstructions)).is_empty(), name
        assert (pins & obstructions).is_empty(), name


# SMALL CELLS
def small(tmp_path, labels, name="small", shift=(0, 0)):
    """Two Metal1 strips joined through Via1 to a Metal2 strip, labelled as given."""
    canvas = Canvas(name)
    canvas.box(METAL1, 0, 0, 2000, 300)
    canvas.box(METAL1, 0, 1000, 2000, 1300)
    canvas.box(METAL2, 800, 0, 1100, 1300)
    canvas.via1(950, 150)
    for layer, string, x, y in labels:
        canvas.text(layer, string, x, y)
    canvas.cell.transform(db.Trans(*shift))
    path = tmp_path / f"{name}.gds"
    canvas.write(path)
    return path


def test_pins_follow_each_label_onto_its_metal(tmp_path):
    gds = small(tmp_path, [(METAL1_TEXT, "A", 100, 150), (METAL2_TEXT, "B", 950, 1100), (METAL1_TEXT, "VSS", 100, 1150)])
    macro = read_lef(lef.write(gds, "small", ["A", "B", "VSS"], tmp_path / "small.lef"))
    assert macro["pins"]["A"]["shapes"]["Metal1"].bbox() == db.Box(0, 0, 2000, 300)
    assert macro["pins"]["B"]["shapes"]["Metal2"].bbox() == db.Box(800, 0, 1100, 1300)
    assert macro["pins"]["VSS"]["use"] == "GROUND"
    assert not macro["obs"]


def test_unlabelled_metal_goes_to_obstructions(tmp_path):
    gds = small(tmp_path, [(METAL1_TEXT, "A", 100, 150), (METAL1_TEXT, "inner", 100, 1150)])
    macro = read_lef(lef.write(gds, "small", ["A"], tmp_path / "small.lef"))
    assert list(macro["pins"]) == ["A"]
    assert macro["obs"]["Metal1"].bbox() == db.Box(0, 1000, 2000, 1300)
    assert macro["obs"]["Metal2"].bbox() == db.Box(800, 0, 1100, 1300)


def test_cell_off_the_origin_keeps_its_coordinates(tmp_path):
    gds = small(tmp_path, [(METAL1_TEXT, "A", 100, 150)], shift=(-500, 700))
    macro = read_lef(lef.write(gds, "small", ["A"], tmp_path / "small.lef"))
    assert macro["origin"] == (500, -700) and macro["size"] == (2000, 1300)
    assert macro["pins"]["A"]["shapes"]["Metal1"].bbox() == db.Box(-500, 700, 1500, 1000)


# REFUSALS
def test_label_with_no_metal_under_it_fails(tmp_path, capsys):
    gds = small(tmp_path, [(METAL1_TEXT, "A", 100, 150), (METAL1_TEXT, "B", 100, 600)])
    with pytest.raises(lef.LefError, match="label B .* has no Metal1 under it"):
        lef.abstract(gds, "small", ["A", "B"])
    out = tmp_path / "small.lef"
    with pytest.raises(SystemExit) as stop:
        lef.main([str(gds), "small", "A", "B", "--out", str(out)])
    assert stop.value.code == 1 and not out.exists()
    assert "no Metal1 under it" in capsys.readouterr().err


def test_port_without_a_label_fails(tmp_path):
    gds = small(tmp_path, [(METAL1_TEXT, "A", 100, 150)])
    with pytest.raises(lef.LefError, match="no port label on metal for B"):
        lef.abstract(gds, "small", ["A", "B"])


def test_two_ports_on_one_metal_fail(tmp_path):
    gds = small(tmp_path, [(METAL1_TEXT, "A", 100, 150), (METAL1_TEXT, "B", 1900, 150)])
    with pytest.raises(lef.LefError, match="share one piece of Metal1"):
        lef.abstract(gds, "small", ["A", "B"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no layout file"):
        lef.abstract(tmp_path / "absent.gds", "small", ["A"])
    with pytest.raises(SystemExit) as stop:
        lef.main([str(tmp_path / "absent.gds"), "small", "A", "--out", str(tmp_path / "small.lef")])
    assert stop.value.code == 1


def test_missing_cell_fails(tmp_path):
    gds = small(tmp_path, [(METAL1_TEXT, "A", 100, 150)])
    with pytest.raises(lef.LefError, match="no cell other"):
        lef.abstract(gds, "other", ["A"])
