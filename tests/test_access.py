"""Router access to Metal1 pins"""

import importlib.util
import os

import klayout.db as db
import pytest

from layout.access import AccessError, check_pin_access, via_sites
from layout.template import RowCell, TemplateError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def generator(cell):
    path = os.path.join(ROOT, "cells", cell, f"{cell}.py")
    spec = importlib.util.spec_from_file_location(cell, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("cell", ["npg_dly_1", "npg_or8_1", "fk_or8_1", "dlyhf4_1"])
def test_every_signal_pin_holds_a_via(cell):
    row = generator(cell).build()
    sites = check_pin_access(row)
    print(f"{cell}: " + ", ".join(f"{net} at {places[0]}" for net, places in sites.items()))
    assert set(sites) == set(row.pins) - {"VDD", "VSS"}


def probe(left, bottom, right, top):
    row = RowCell("probe_cell", 1.44)
    row.pin("A", left, bottom, right, top, "input")
    return row


def test_exact_landing_across_accepted():
    assert check_pin_access(probe(335, 1575, 625, 1785)) == {"A": [(480, 1680)]}


def test_exact_landing_along_accepted():
    assert check_pin_access(probe(375, 1535, 585, 1825)) == {"A": [(480, 1680)]}


@pytest.mark.parametrize("box", [(340, 1575, 625, 1785), (335, 1575, 625, 1780), (375, 1540, 585, 1825), (380, 1535, 585, 1825)])
def test_landing_one_grid_step_short_refused(box):
    with pytest.raises(AccessError, match="holds no Via1"):
        check_pin_access(probe(*box))


def test_landing_off_the_tracks_refused():
    with pytest.raises(AccessError, match="holds no Via1"):
        check_pin_access(probe(600, 1535, 890, 1825))


def test_two_boxes_make_one_landing():
    assert via_sites([db.Box(335, 1575, 480, 1785), db.Box(480, 1575, 625, 1785)]) == [(480, 1680)]


def test_cell_without_signal_pins_refused():
    with pytest.raises(AccessError, match="no signal pins"):
        check_pin_access(RowCell("probe_cell", 0.96))


def test_garbled_input_refused():
    with pytest.raises(AccessError, match="not a row cell"):
        check_pin_access(object())
    with pytest.raises(AccessError, match="not a box"):
        via_sites([(335, 1575, 625, 1785)])



def blocked_probe(left, bottom, right, top):
    row = probe(335, 1575, 625, 1785)
    row.box("Metal2", left, bottom, right, top)
    return row


@pytest.mark.parametrize("box", [(0, 1985, 1440, 2185), (785, 1000, 985, 2400)])
def test_metal2_within_space_of_both_landings_refused(box):
    with pytest.raises(AccessError, match="clear of Metal2"):
        check_pin_access(blocked_probe(*box))


@pytest.mark.parametrize("box", [(0, 1990, 1440, 2190), (790, 1000, 990, 2400)])
def test_metal2_at_space_of_one_landing_accepted(box):
    assert check_pin_access(blocked_probe(*box)) == {"A": [(480, 1680)]}


def test_metal2_over_the_landing_refused():
    with pytest.raises(AccessError, match="clear of Metal2"):
        check_pin_access(blocked_probe(380, 1580, 580, 1780))


def test_garbled_metal2_refused():
    with pytest.raises(AccessError, match="Metal2 shape"):
        via_sites([db.Box(335, 1575, 625, 1785)], [(0, 1985, 1440, 2185)])
    row = probe(335, 1575, 625, 1785)
    row.cell.shapes(row.layers["Metal2"]).insert(db.Polygon(db.Box(0, 1985, 1440, 2185)))
    with pytest.raises(AccessError, match="Metal2 shape"):
        check_pin_access(row)


@pytest.mark.parametrize("width, length", [(395, 450), (1205, 450), (1200, 125), (1200, 605)])
def test_a_keeper_just_past_the_drawn_range_is_refused(width, length, monkeypatch):
    module = generator("fk_or8_1")
    monkeypatch.setattr(module, "KEEPER_W", width)
    monkeypatch.setattr(module, "KEEPER_L", length)
    with pytest.raises(TemplateError, match="outside the range"):
        module.build()


@pytest.mark.parametrize("width, length", [(400, 130), (1200, 600)])
def test_a_keeper_at_the_ends_of_the_range_is_drawn(width, length, monkeypatch):
    module = generator("fk_or8_1")
    monkeypatch.setattr(module, "KEEPER_W", width)
    monkeypatch.setattr(module, "KEEPER_L", length)
    assert module.build().sites == 15
