"""Row template and device helpers"""

import os

import klayout.db as db
import pytest

from layout.devices import Inverter, contact_rows, draw_inverter_chain
from layout.template import HEIGHT, LAYERS, RowCell, TemplateError


def layer_boxes(row, name):
    return [shape.box for shape in row.cell.shapes(row.layers[name]).each()]


def test_whole_sites_accepted():
    row = RowCell("probe_cell", 4.32)
    assert row.sites == 9
    assert layer_boxes(row, "prBoundary") == [db.Box(0, 0, 4320, HEIGHT)]


@pytest.mark.parametrize("width", [4.325, 4.795, 0.47])
def test_width_just_off_a_site_refused(width):
    with pytest.raises(TemplateError, match="whole number"):
        RowCell("probe_cell", width)


@pytest.mark.parametrize("width", [0, -0.48])
def test_empty_width_refused(width):
    with pytest.raises(TemplateError, match="positive"):
        RowCell("probe_cell", width)


@pytest.mark.parametrize("name", ["", "two words", "9lives", None])
def test_bad_name_refused(name):
    with pytest.raises(TemplateError, match="identifier"):
        RowCell(name, 0.96)


def test_rails_and_ties_span_the_cell():
    row = RowCell("probe_cell", 1.44)
    rails = layer_boxes(row, "Metal1")
    assert db.Box(0, -220, 1440, 220) in rails
    assert db.Box(0, 3560, 1440, 4000) in rails
    ties = layer_boxes(row, "Activ")
    assert db.Box(0, -150, 1440, 150) in ties
    assert db.Box(0, 3630, 1440, 3930) in ties
    assert len(layer_boxes(row, "Cont")) == 2 * row.sites


def test_off_grid_and_empty_boxes_refused():
    row = RowCell("probe_cell", 0.96)
    with pytest.raises(TemplateError, match="grid"):
        row.box("Metal1", 0, 0, 162, 300)
    with pytest.raises(TemplateError, match="empty"):
        row.box("Metal1", 300, 0, 300, 300)


def test_pin_direction_checked():
    row = RowCell("probe_cell", 0.96)
    with pytest.raises(TemplateError, match="direction"):
        row.pin("A", 100, 1500, 400, 1800, "sideways")


def test_failed_build_writes_nothing(tmp_path):
    target = tmp_path / "gds" / "probe_cell.gds"

    def generate(width):
        row = RowCell("probe_cell", width)
        row.write(str(target))

    with pytest.raises(TemplateError):
        generate(1.0)
    assert not target.exists()
    generate(0.96)
    assert target.exists()


def test_contact_rows_limit():
    assert len(contact_rows(0, 300)) == 1
    with pytest.raises(TemplateError, match="too narrow"):
        contact_rows(0, 295)
    assert len(contact_rows(0, 740)) == 2
    assert len(contact_rows(0, 1120)) == 3


def test_stage_past_the_edge_refused():
    pair = [Inverter(420, 640), Inverter(420, 640)]
    draw_inverter_chain(RowCell("probe_cell", 2.40), pair, left=465)
    draw_inverter_chain(RowCell("probe_cell", 2.40), pair, left=105)
    for left in (470, 100):
        with pytest.raises(TemplateError, match="edge margin"):
            draw_inverter_chain(RowCell("probe_cell", 2.40), pair, left=left)


def test_stage_too_wide_refused():
    row = RowCell("probe_cell", 1.44)
    draw_inverter_chain(row, [Inverter(950, 1360)], left=200)
    with pytest.raises(TemplateError, match="does not fit"):
        draw_inverter_chain(RowCell("probe_cell", 1.44), [Inverter(955, 640)], left=200)
    with pytest.raises(TemplateError, match="does not fit"):
        draw_inverter_chain(RowCell("probe_cell", 1.44), [Inverter(420, 1365)], left=200)


def test_layers_are_the_kit_numbers():
    assert LAYERS["Metal1"] == (8, 0)
    assert LAYERS["Metal1.pin"] == (8, 2)
    assert LAYERS["Metal1.text"] == (8, 25)
    assert LAYERS["prBoundary"] == (189, 4)
