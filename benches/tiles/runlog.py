# ============================================================================
#  runlog.py  --  where a post script finds its bench log
# ============================================================================

import math
import os
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")


class LogError(Exception):
    pass


def log_path(arguments):
    """The log named on the command line, or run.log of signoff's run folder."""
    if arguments:
        return Path(arguments[0])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogError("give the bench log as the argument, or set SIGNOFF_DIR to its run folder")
    return Path(folder) / "run.log"


def read_text(path, what):
    if not path.is_file():
        raise LogError(f"no {what} at {path}")
    return path.read_text(errors="replace")


def read_figures(text, path, wanted):
    """The wanted figures that a deck printed, each once, each a positive finite number."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        name, raw = match[1].lower(), match[2].strip()
        if name in values:
            raise LogError(f"{name} is printed twice in {path}")
        try:
            value = float(raw)
        except ValueError:
            raise LogError(f"{name} reads {raw!r}, which is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise LogError(f"{name} reads {raw!r}, which is not a positive finite number")
        values[name] = value
    missing = [name for name in wanted if name not in values]
    if missing:
        raise LogError(f"{path} lacks {', '.join(missing)}: the deck did not print every figure")
    return values
