"""Model and netlist lines of the bench tests"""

import os
from pathlib import Path

from ensign_poles.spice.runner import SpiceError

DESIGN = Path(__file__).parent.parent / "designs" / "holdamp" / "sky130"


def kit_header(corner: str = "tt", temp: float = 27) -> list[str]:
    """The kit's models at a corner, the temperature, and the committed amplifier with its bench parameters."""
    if not os.environ.get("PDK_ROOT"):
        raise SpiceError("PDK_ROOT is not set, so the sky130 models cannot be loaded")
    library = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    for path in (library, DESIGN / "bias.spice", DESIGN / "holdamp.spice"):
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
    return [f".lib {library} {corner}", f".temp {temp:g}", f".include {DESIGN / 'bias.spice'}",
            f".include {DESIGN / 'holdamp.spice'}"]
