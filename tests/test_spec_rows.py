"""Specification rows read through the configuration's include"""

import pytest

from char import spec
from char.spec import SpecError


def test_rows_of_the_configuration_and_its_locked_limits():
    rows = spec.rows()
    print(f"{len(rows)} rows")

    # one row of each file
    assert rows["tau_tt"]["min"] == 115 and rows["fk_equal_delay"]["corners"] == ["tt"]


def test_an_included_file_is_read_from_the_root(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nmin = 1\n')
    (tmp_path / "config.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "b"\nmax = 2\n')
    assert spec.rows(tmp_path / "config.toml", tmp_path) == {"a": {"name": "a", "min": 1}, "b": {"name": "b", "max": 2}}


@pytest.mark.parametrize("config, limits, words", [
    ('include = "limits.toml"\n', None, "missing"),
    ('include = "limits.toml"\n', '[[spec]]\nname = "a"\nmin = \n', "limits.toml"),
    ('include = 3\n', None, "include must name files"),
    ('include = "limits.toml"\n[[spec]]\nname = "a"\n', '[[spec]]\nname = "a"\n', "written twice"),
    ('[[spec]]\nmin = 1\n', None, "no name"),
    ('include = "config.toml"\n', None, "included twice"),
])
def test_a_missing_garbled_or_doubled_input_fails(tmp_path, config, limits, words):
    (tmp_path / "config.toml").write_text(config)
    if limits is not None:
        (tmp_path / "limits.toml").write_text(limits)
    with pytest.raises(SpecError, match=words):
        spec.rows(tmp_path / "config.toml", tmp_path)
