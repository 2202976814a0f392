# ============================================================================
#  balance.py  --  cross-pair capacitance balance from the bench log
# ============================================================================

import math
import re
import sys
from pathlib import Path

from runlog import LogError, log_path

NETS     = ("op", "on")
NET_LINE = re.compile(r"^\s*(\w+)_(op|on)_ff\s*=(.*)$", re.IGNORECASE)


class BalanceError(LogError):
    pass

# ----------------------------------------------------------------------------
#  Log
# ----------------------------------------------------------------------------


def read_log(path):
    if not path.is_file():
        raise BalanceError(f"no bench log at {path}: the deck did not run there")
    return path.read_text(errors="replace")

# ----------------------------------------------------------------------------
#  Tiles
# ----------------------------------------------------------------------------


def capacitance(tile, net, text):
    try:
        value = float(text)
    except ValueError:
        raise BalanceError(f"{tile} {net.upper()} reads {text!r}, which is not a number") from None
    if not math.isfinite(value):
        raise BalanceError(f"{tile} {net.upper()} reads {text!r}, which is not a finite number")
    if value <= 0:
        raise BalanceError(f"{tile} {net.upper()} reads {value:g} fF, which is not positive: "
                           f"the layout has lost that net")
    return value


def read_tiles(text, path):
    tiles = {}
    for line in text.splitlines():
        match = NET_LINE.match(line)
        if not match:
            continue
        tile, net = match[1].lower(), match[2].lower()
        nets = tiles.setdefault(tile, {})
        if net in nets:
            raise BalanceError(f"{tile} {net.upper()} is printed twice: two instances share one name")
        nets[net] = capacitance(tile, net, match[3].strip())

    if not tiles:
        raise BalanceError(f"{path} holds no tile: no line NAME_op_ff = or NAME_on_ff = was printed")
    for tile, nets in tiles.items():
        if missing := [net.upper() for net in NETS if net not in nets]:
            raise BalanceError(f"{tile} lacks its {' and '.join(missing)} net: both nets of a pair must be printed")
    return tiles

# ----------------------------------------------------------------------------
#  Figure
# ----------------------------------------------------------------------------


def main(arguments):
    try:
        path = log_path(arguments)
        tiles = read_tiles(read_log(path), path)
    except LogError as error:
        sys.exit(f"balance: {error}")

    worst = max(abs(nets["op"] - nets["on"]) for nets in tiles.values())
    print(f"dcap_ff = {worst:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
