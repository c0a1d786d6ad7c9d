"""Process corners"""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    models: str  # section of cornerMOSlv.lib
    vdd: float  # V
    temp: float  # C
    library: str


CORNERS = {corner.name: corner for corner in (
    Corner("tt", "mos_tt", 1.20, 25, "feedforward_domino_tt_1p20V_25C"),
    Corner("ss", "mos_ss", 1.08, 125, "feedforward_domino_ss_1p08V_125C"),
    Corner("ff", "mos_ff", 1.32, -40, "feedforward_domino_ff_1p32V_m40C"),
)}
