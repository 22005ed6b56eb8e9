"""Specification corners and their model cards"""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "comparator.limits.toml"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def corners(path=LIMITS):
    """The corners of a limits file, in its order."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CornerError(f"no limits file at {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "nom"), entry.get("cap", "nom")))
        except (KeyError, TypeError, ValueError) as error:
            raise CornerError(f"{path}: corner {entry.get('name', '?')} is incomplete ({error})") from None
    if not found:
        raise CornerError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS):
    for each in corners(path):
        if each.name == name:
            return each
    raise CornerError(f"no corner {name!r} in {path}")


def models(corner, pdk_root=None, mismatch=False):
    """Model cards of the combined sky130 library for a corner, with its passive corner swapped in, and
    with the mismatch models of the same section where asked."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    library = root / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise CornerError(f"no model library at {library}")
    text = library.read_text()
    section = corner.process + ("_mm" if mismatch else "")
    match = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise CornerError(f"the model library has no section {section!r}")
    lines = []
    for line in match.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".include"):
            lines.append(f".include {library.parent / words[1]}")
        elif line.startswith("."):
            lines.append(line)

    # The kit pairs its passive corners only with typical devices, so swap the passive files by name
    passive = {"nom": ("nom", "typical"), "high": ("high", "high"), "low": ("low", "low")}
    if corner.res not in passive or corner.cap not in passive:
        raise CornerError(f"corner {corner.name}: res {corner.res!r} and cap {corner.cap!r} must be nom, high or low")
    cards = "\n".join(lines)
    if corner.res != "nom" or corner.cap != "nom":
        cards = cards.replace("parameters_res_nom", f"parameters_res_{passive[corner.res][0]}")
        cards = cards.replace("parameters_cap_nom", f"parameters_cap_{passive[corner.cap][0]}")
        cards = cards.replace("res_typical__cap_typical",
                              f"res_{passive[corner.res][1]}__cap_{passive[corner.cap][1]}")
    return cards


def header(corner, pdk_root=None, seed=None):
    """Models, temperature and supply of a corner. A seed draws one mismatch sample."""
    lines = [models(corner, pdk_root, mismatch=seed is not None)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    return "\n".join(lines) + "\n"
