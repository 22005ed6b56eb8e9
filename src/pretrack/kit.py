"""Process kit"""

import math
import os
from pathlib import Path

GRID_UM = 0.005


class KitError(ValueError):
    pass


class ParameterError(ValueError):
    pass


# Rules for the thick-oxide devices that every primitive uses
DEVICE_LIMITS = {
    "sky130_fd_pr__nfet_g5v0d10v5": {"w": 0.42, "l": 0.5},
    "sky130_fd_pr__pfet_g5v0d10v5": {"w": 0.42, "l": 0.5},
}


def on_grid(value):
    return round(round(value / GRID_UM) * GRID_UM, 3)


def length(name, value, minimum=None):
    """Return value as a length in um, or raise ParameterError."""
    if isinstance(value, bool):
        raise ParameterError(f"{name} must be a length in um, not {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a length in um, not {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise ParameterError(f"{name} must be a positive length in um, not {value!r}")
    if abs(number / GRID_UM - round(number / GRID_UM)) > 1e-6:
        raise ParameterError(f"{name} = {number} um is off the {GRID_UM} um grid")
    if minimum is not None and number < minimum - 1e-9:
        raise ParameterError(f"{name} = {number} um is below the kit minimum of {minimum} um")
    return on_grid(number)


def count(name, value, minimum=1):
    """Return value as a whole number, or raise ParameterError."""
    if isinstance(value, bool) or not isinstance(value, (int, str)):
        if not (isinstance(value, float) and value.is_integer()):
            raise ParameterError(f"{name} must be a whole number, not {value!r}")
    try:
        number = int(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a whole number, not {value!r}") from None
    if number < minimum:
        raise ParameterError(f"{name} = {number} is below the least allowed, {minimum}")
    return number


class Kit:
    """A process kit installed under PDK_ROOT."""

    def __init__(self, name=None, root=None):
        self.name = name or os.environ.get("PDK", "sky130A")
        self.root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.path = self.root / self.name
        if not self.magicrc.is_file():
            raise KitError(f"kit {self.name!r} is not installed: no {self.magicrc}")

    @property
    def magicrc(self):
        return self.path / "libs.tech" / "magic" / f"{self.name}.magicrc"

    @property
    def xschemrc(self):
        return self.path / "libs.tech" / "xschem" / "xschemrc"

    @property
    def models(self):
        return self.path / "libs.tech" / "combined" / "sky130.lib.spice"

    def device(self, model, w, l):
        """Check one device size against the kit's rules."""
        if model not in DEVICE_LIMITS:
            raise KitError(f"device {model!r} is not one the library draws")
        limits = DEVICE_LIMITS[model]
        return length("w", w, limits["w"]), length("l", l, limits["l"])
