import klayout.db as db
import pytest

from sokbern.cells import ring_check, th_stage_layout
from sokbern.cells.layout import ACTIV, GATPOLY, METAL1, PSD, Canvas, tie_ring

NAME = "guarded"
INNER = db.Box(-1000, -1000, 4000, 2200)
LAYERS = {"Activ": ACTIV, "pSD": PSD, "Metal1": METAL1}


# DRAWING
def device(canvas, left, bottom):
    """Two gate fingers across one Activ strip."""
    canvas.box(ACTIV, left, bottom, left + 1200, bottom + 800)
    for x in (left + 300, left + 750):
        canvas.box(GATPOLY, x, bottom - 180, x + 150, bottom + 980)


def cut(canvas, layers, box):
    for layer in layers:
        shapes = canvas.shapes(layer)
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)


def guarded(inner=INNER):
    canvas = Canvas(NAME)
    device(canvas, 0, 0)
    device(canvas, 1800, 600)
    tie_ring(canvas, inner, PSD)
    return canvas


def written(canvas, tmp_path, name="cell.gds"):
    path = tmp_path / name
    canvas.write(path)
    return path


def verdict(path, name=NAME):
    return ring_check.judge(path, name)


def right_side(inner=INNER):
    """A 0.4 um slice across the ring's right side."""
    return db.Box(inner.right - 100, 400, inner.right + 500, 800)


# NORMAL OPERATION
def test_intact_ring_passes(tmp_path, capsys):
    path = written(guarded(), tmp_path)
    result = verdict(path)
    assert result.passed and result.gates == 4
    assert ring_check.main([str(path), NAME]) == 0
    assert "PASS" in capsys.readouterr().out


def test_built_th_stage_passes(tmp_path):
    path = th_stage_layout.build(tmp_path / "th_stage.gds")
    result = verdict(path, "th_stage")
    assert result.passed, result.faults
    assert result.gates > 10


# FAULTS
@pytest.mark.parametrize("layers", [["Activ"], ["pSD"], ["Metal1"], ["Activ", "pSD", "Metal1"]],
                         ids=["activ", "psd", "metal1", "all"])
def test_ring_with_one_gap_fails(tmp_path, capsys, layers):
    canvas = guarded()
    cut(canvas, [LAYERS[name] for name in layers], right_side())
    path = written(canvas, tmp_path)
    result = verdict(path)
    assert not result.passed
    assert "open" in result.faults[0]
    assert ring_check.main([str(path), NAME]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_poly_across_the_ring_opens_it(tmp_path):
    canvas = guarded()
    side = right_side()
    canvas.box(GATPOLY, side.left, side.bottom, side.right, side.bottom + 150)
    assert not verdict(written(canvas, tmp_path)).passed


def test_device_outside_the_ring_fails(tmp_path):
    canvas = guarded()
    device(canvas, INNER.right + 1000, 0)
    result = verdict(written(canvas, tmp_path))
    assert not result.passed
    assert "2 of 6 gates lie outside" in result.faults[0]


def test_device_in_a_subcell_outside_the_ring_fails(tmp_path):
    canvas = guarded()
    child = canvas.layout.create_cell("child")
    child.shapes(canvas.layout.layer(*ACTIV)).insert(db.Box(0, 0, 1200, 800))
    child.shapes(canvas.layout.layer(*GATPOLY)).insert(db.Box(500, -180, 650, 980))
    canvas.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(INNER.left - 3000, 0)))
    result = verdict(written(canvas, tmp_path))
    assert not result.passed and result.gates == 5


def test_two_rings_fail(tmp_path):
    canvas = guarded()
    far = INNER.moved(INNER.width() + 2000, 0)
    device(canvas, far.left + 500, far.bottom + 500)
    tie_ring(canvas, far, PSD)
    result = verdict(written(canvas, tmp_path))
    assert not result.passed and "2 separate loops" in result.faults[0]


# NESTED RINGS
OUTER = INNER.enlarged(3000, 3000)


def nested():
    """The guarded cell inside a second ring, with one more device between the two."""
    canvas = guarded()
    device(canvas, INNER.left - 2200, 0)
    tie_ring(canvas, OUTER, PSD)
    return canvas


def test_ring_inside_a_ring_passes(tmp_path, capsys):
    path = written(nested(), tmp_path)
    result = verdict(path)
    assert result.passed and result.gates == 6 and result.inner == 1
    assert ring_check.main([str(path), NAME]) == 0
    assert "with 1 closed ring inside it" in capsys.readouterr().out


def test_gap_in_the_outer_of_two_rings_fails(tmp_path):
    canvas = nested()
    cut(canvas, [ACTIV], db.Box(OUTER.right - 100, 400, OUTER.right + 500, 800))
    result = verdict(written(canvas, tmp_path))
    assert not result.passed and "2 of 6 gates lie outside" in result.faults[0]


def test_gap_in_the_inner_of_two_rings_passes(tmp_path):
    canvas = nested()
    cut(canvas, [ACTIV], right_side())
    result = verdict(written(canvas, tmp_path))
    assert result.passed and result.inner == 0


def test_crossbar_in_the_inner_of_two_rings_fails(tmp_path):
    canvas = nested()
    for layer in (ACTIV, PSD, METAL1):
        canvas.box(layer, 1300, INNER.bottom - 100, 1700, INNER.top + 100)
    result = verdict(written(canvas, tmp_path))
    assert not result.passed and "2 holes" in result.faults[0]


def test_ring_with_a_crossbar_fails(tmp_path):
    canvas = guarded()
    for layer in (ACTIV, PSD, METAL1):
        canvas.box(layer, 1300, INNER.bottom - 100, 1700, INNER.top + 100)
    result = verdict(written(canvas, tmp_path))
    assert not result.passed and "2 holes" in result.faults[0]


def test_cell_without_gates_fails(tmp_path):
    canvas = Canvas(NAME)
    tie_ring(canvas, INNER, PSD)
    result = verdict(written(canvas, tmp_path))
    assert not result.passed and "no GatPoly over Activ" in result.faults[0]


# INPUTS
def test_missing_file_fails(tmp_path, capsys):
    with pytest.raises(ring_check.RingError, match="no layout file"):
        verdict(tmp_path / "absent.gds")
    assert ring_check.main([str(tmp_path / "absent.gds"), NAME]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(ring_check.RingError, match="can't be read"):
        verdict(path)


def test_missing_cell_fails(tmp_path):
    path = written(guarded(), tmp_path)
    with pytest.raises(ring_check.RingError, match="no cell other"):
        verdict(path, "other")
    assert ring_check.main([str(path), "other"]) == 1


@pytest.mark.parametrize("name", LAYERS)
def test_missing_ring_layer_fails(tmp_path, name):
    canvas = guarded()
    canvas.shapes(LAYERS[name]).clear()
    path = written(canvas, tmp_path)
    with pytest.raises(ring_check.RingError, match=f"has no {name}"):
        verdict(path)
    assert ring_check.main([str(path), NAME]) == 1
