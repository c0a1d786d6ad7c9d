"""Supply short trace of the flexcell probe"""

import klayout.db as db
import pytest

from layout.probe_flexcell import ProbeError, trace_short


def supply_cell(path, shorted=False, labels=("vdd", "vss")):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("probe")
    metal1, text = layout.layer(8, 0), layout.layer(8, 25)
    top.shapes(metal1).insert(db.Box(0, 3560, 1440, 4000))
    top.shapes(metal1).insert(db.Box(0, -220, 1440, 220))
    if shorted:
        top.shapes(metal1).insert(db.Box(600, 0, 760, 3780))
    for name, y in zip(labels, (3780, 0)):
        top.shapes(text).insert(db.Text(name, db.Trans(700, y)))
    layout.write(str(path))
    return path


def test_separate_rails_are_no_short(tmp_path):
    assert trace_short(supply_cell(tmp_path / "open.gds"), "probe") is False


def test_joined_rails_are_a_short(tmp_path):
    assert trace_short(supply_cell(tmp_path / "short.gds", shorted=True), "probe") is True


def test_missing_supply_label_fails(tmp_path):
    with pytest.raises(ProbeError, match="label missing"):
        trace_short(supply_cell(tmp_path / "nolabel.gds", labels=("vdd", "gnd")), "probe")
