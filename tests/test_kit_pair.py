"""Kit OR8 reference delay"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from char import kit_pair, liberty
from char.datasheet import KIT_FOLDER, KIT_LIBRARIES
from char.liberty import LibertyError

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", ""), KIT_FOLDER)


def small_library(first_delays, second_delay=0.2):
    """A library with the two kit cells, one delay for each input of sg13g2_or4_1."""
    def timing(pin, delay):
        return (f'timing () {{ related_pin : "{pin}"; cell_rise (t) {{ values ("{delay}, {delay}", "{delay}, {delay}"); }} '
                f'rise_transition (t) {{ values ("0.05, 0.05", "0.05, 0.05"); }} }}')
    first = " ".join(timing(pin, delay) for pin, delay in zip("ABCD", first_delays))
    second = " ".join(timing(pin, second_delay) for pin in "AB")
    text = f"""library (small) {{
  lu_table_template (t) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1"); index_2 ("0.001, 1"); }}
  cell (sg13g2_or4_1) {{ pin (X) {{ direction : output; {first} }} }}
  cell (sg13g2_or2_1) {{ pin (A) {{ capacitance : 0.002; }} pin (B) {{ capacitance : 0.003; }}
    pin (X) {{ direction : output; {second} }} }}
}}"""
    return liberty.read(text)


@pytest.mark.parametrize("delays, slowest", [((0.1, 0.3, 0.2, 0.1), "B"), ((0.3, 0.1, 0.2, 0.1), "A"),
                                             ((0.1, 0.1, 0.2, 0.4), "D")])
def test_the_slowest_first_input_is_picked(delays, slowest):
    delay, first_pin, _ = kit_pair.pair_delay(small_library(delays), 0.05, 0.01)
    assert first_pin == slowest
    assert delay == pytest.approx(max(delays) + 0.2)


def test_a_missing_cell_or_capacitance_fails():
    library = small_library((0.1, 0.1, 0.1, 0.1))
    library.groups = [group for group in library.groups if "sg13g2_or2_1" not in group.names]
    with pytest.raises(LibertyError):
        kit_pair.pair_delay(library, 0.05, 0.01)
    with pytest.raises(LibertyError):
        kit_pair.pair_delay(liberty.read('library (x) { cell (sg13g2_or4_1) { pin (X) { direction : output; } } }'),
                            0.05, 0.01)


def test_a_load_past_the_kit_table_fails():
    library = kit_pair.read_library(KIT / "lib" / KIT_LIBRARIES["tt"])
    with pytest.raises(LibertyError, match="outside the index"):
        kit_pair.pair_delay(library, 0.06, 0.31)


def test_liberty_pair_delay_matches_a_kit_transient(tmp_path):
    """The tt pair from the kit's tables against ngspice on the kit's own netlists, at 60 ps and 0.1 pF."""
    library = kit_pair.read_library(KIT / "lib" / KIT_LIBRARIES["tt"])
    table, first_pin, second_pin = kit_pair.pair_delay(library, 0.06, 0.1)
    deck = f"""* sg13g2_or4_1 into sg13g2_or2_1 at tt
.lib cornerMOSlv.lib mos_tt
.include {KIT / 'spice/sg13g2_stdcell.spice'}
.temp 25
vdd vdd 0 1.2
vss vss 0 0
vin a 0 pwl(0 0 0.5n 0 0.6n 1.2)
xfirst mid {' '.join('a' if pin == first_pin else '0' for pin in 'ABCD')} vdd vss sg13g2_or4_1
xsecond x {'mid 0' if second_pin == 'A' else '0 mid'} vdd vss sg13g2_or2_1
cx x 0 0.1p
.tran 1p 3n
.meas tran pair trig v(a) val=0.6 rise=1 targ v(x) val=0.6 rise=1
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    shutil.copy(Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/.spiceinit"), tmp_path / ".spiceinit")
    environment = os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment, capture_output=True, text=True,
                            timeout=300)
    found = re.search(r"(?m)^pair\s*=\s*(\S+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout[-2000:] + result.stderr[-2000:]
    simulated = float(found[1]) * 1e9
    print(f"pair through {first_pin} and {second_pin}: tables {table * 1000:.1f} ps, ngspice {simulated * 1000:.1f} ps")

    # The kit's tables come from pre-layout netlists and differ from ngspice by up to about 13%
    assert table == pytest.approx(simulated, rel=0.2)
