"""Bench log reading"""

import math
import os
import re
from pathlib import Path

# Figure names such as tail_error_pct must not count, and ngspice can glue an
# Error to the end of a number, so a lookbehind stands in for \b.
ERROR = re.compile(r"(?<![a-z_])error", re.I)
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def number(word, line, error):
    """word as a finite number, or error (an exception class) with the line."""
    try:
        value = float(word)
    except ValueError:
        value = None
    if value is not None and not math.isfinite(value):
        raise error(f"{word!r} is not finite in {line!r}")
    if value is None or not NUMBER.match(word):
        raise error(f"{word!r} is not a number in {line!r}")
    return value


def read(path, error):
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise error(f"no log at {path}") from None
    except OSError as failure:
        raise error(f"cannot read {path}: {failure.strerror}") from None
    if not text.strip():
        raise error(f"{path} is empty")
    return text


def log_path(argv, program, error):
    """The log named on the command line, or run.log in SIGNOFF_DIR."""
    if len(argv) > 1:
        raise error(f"usage: python3 -m pretrack.{program} [run.log]")
    if argv:
        return Path(argv[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise error("SIGNOFF_DIR is not set and no log was given")
    return Path(folder) / "run.log"
