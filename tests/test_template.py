"""Template numbers that the generators write."""

import klayout.db as db
import pytest

from aster_keeper import library
from aster_keeper.layout import template as tp
from aster_keeper.layout.columns import DBU, _nm
from aster_keeper.technology import LAYERS


def region(layout, cell, key):
    index = layout.find_layer(*LAYERS[key])
    assert index is not None, f"{key} is not drawn"
    return db.Region(cell.shapes(index))


def box(x0, y0, x1, y1):
    return db.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU))


@pytest.fixture(scope="module", params=list(library.CELLS))
def built(request):
    module = library.generator(request.param)
    print(f"drawing {request.param}")
    layout = module.build()
    return module, layout, layout.cell(request.param)


def test_width_on_site_grid(built):
    module, layout, cell = built
    width = region(layout, cell, "prBoundary").bbox().width() * DBU
    assert abs(width - module.WIDTH) < 1e-9
    assert tp.check_width(width) == round(module.WIDTH / tp.SITE)


def test_boundary_equals_outline(built):
    module, layout, cell = built
    outline = box(0, 0, module.WIDTH, tp.HEIGHT)
    assert region(layout, cell, "prBoundary").bbox() == outline
    # only rails, ties, wells and implants may pass the outline
    for key in ("GatPoly", "Via1", "Metal2"):
        assert (region(layout, cell, key) - db.Region(outline)).is_empty(), key


def test_rails(built):
    module, layout, cell = built
    metal1 = region(layout, cell, "Metal1")
    for y in (0.0, tp.ROW, tp.HEIGHT):
        rail = db.Region(box(0, y - tp.RAIL_WIDTH / 2, module.WIDTH, y + tp.RAIL_WIDTH / 2))
        assert (rail - metal1).is_empty(), f"no full rail at y = {y}"
        wider = db.Region(box(0, y - tp.RAIL_WIDTH / 2 - 0.005, module.WIDTH, y + tp.RAIL_WIDTH / 2 + 0.005))
        assert not (wider - metal1).is_empty(), f"the rail at y = {y} is wider than {tp.RAIL_WIDTH} um"


def test_wells_and_implants(built):
    module, layout, cell = built
    nwell = region(layout, cell, "NWell").merged()
    assert nwell.count() == 1
    assert nwell.bbox() == box(-0.24, 1.75, module.WIDTH + 0.24, 5.81)
    psd = region(layout, cell, "pSD").merged()
    for y0, y1 in ((-0.18, 0.18), (1.76, 3.60), (3.96, 5.80), (7.38, 7.74)):
        assert (db.Region(box(-0.07, y0, module.WIDTH + 0.07, y1)) - psd).is_empty(), (y0, y1)


def test_pins_on_metal1(built):
    module, layout, cell = built
    metal1 = region(layout, cell, "Metal1")
    pins = region(layout, cell, "Metal1.pin")
    assert (pins - metal1).is_empty()
    texts = layout.find_layer(*LAYERS["Metal1.text"])
    names = {shape.text.string for shape in cell.shapes(texts).each(db.Shapes.STexts)}
    assert names == set(module.DIRECTIONS) | {"VDD", "VSS"}


def test_signal_pins_reach_two_via_positions(built):
    """Each signal pin holds two Via1 positions on the cell's Metal1 and Metal2 tracks, free of Metal2."""
    module, layout, cell = built
    texts = layout.find_layer(*LAYERS["Metal1.text"])
    pins = region(layout, cell, "Metal1.pin")
    metal2 = region(layout, cell, "Metal2")
    for shape in cell.shapes(texts).each(db.Shapes.STexts):
        if shape.text.string in ("VDD", "VSS"):
            continue
        pin = [p for p in pins.each() if p.bbox().contains(db.Point(shape.text.x, shape.text.y))]
        assert pin, shape.text.string
        positions = 0
        for i in range(1, round(module.WIDTH / tp.METAL2_TRACK_PITCH)):
            for j in range(1, round(tp.HEIGHT / tp.METAL1_TRACK_PITCH)):
                x, y = i * tp.METAL2_TRACK_PITCH, j * tp.METAL1_TRACK_PITCH
                for half_x, half_y in ((0.105, 0.145), (0.145, 0.105)):
                    access = db.Region(box(x - half_x, y - half_y, x + half_x, y + half_y))
                    if (access - db.Region(pin[0])).is_empty() and (access & metal2).is_empty():
                        positions += 1
                        break
        print(f"{shape.text.string}: {positions} via positions")
        assert positions >= 2, shape.text.string


@pytest.mark.parametrize("width, sites", [(0.48, 1), (4.80, 10)])
def test_width_accepted(width, sites):
    assert tp.check_width(width) == sites


@pytest.mark.parametrize("width", [4.805, 4.795, 0.0, 0.24])
def test_width_off_site_grid_fails(width):
    with pytest.raises(tp.TemplateError, match="multiple of the 0.48 um site"):
        tp.check_width(width)


def test_coordinate_grid():
    assert _nm(0.075) == 75
    with pytest.raises(tp.TemplateError, match="off the 5 nm grid"):
        _nm(0.0725)
