"""The real-number model's code sweep."""

import math
from pathlib import Path

from . import icarus

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = (ROOT / "rtl" / "thermometer_decoder.sv", ROOT / "model" / "nooktrim_idac_model.sv")
CODES = 256


def model_currents(params_path, corner, trim, temp, folder):
    """Current out of outp in A at each code 0 to 255, from benches/model_codes.sv."""
    plusargs = [f"+params={Path(params_path).resolve()}", f"+corner={corner}", f"+trim={int(trim)}",
                f"+temp={float(temp)!r}"]
    values = icarus.run([*MODEL_SOURCES, ROOT / "benches" / "model_codes.sv"], "model_codes", folder, plusargs,
                        figures=("codes",))
    if values["codes"] != CODES:
        raise icarus.SimulationError(f"model_codes printed codes = {values['codes']:g}, not {CODES}")
    currents = []
    for code in range(CODES):
        current = values.get(f"code_{code:03d}")
        if current is None or not math.isfinite(current):
            raise icarus.SimulationError(f"model_codes printed no finite code_{code:03d}")
        currents.append(current)
    return currents
