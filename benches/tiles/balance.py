# ============================================================================
#  balance.py  --  pair capacitance balance from the bench log
# ============================================================================

import math
import re
import sys

from runlog import LogError, log_path

NET_LINE = re.compile(r"^\s*(\w+)_(op|on|ga|gb)_ff\s*=(.*)$", re.IGNORECASE)

# the two nets of each kind of pair, and the figure of their difference
KINDS = {
    "cross-pair": {"nets": ("op", "on"), "figure": "dcap_ff"},
    "diff-pair":  {"nets": ("ga", "gb"), "figure": "gate_dcap_ff"},
}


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


def pair_kind(tile, nets):
    kinds = [kind for kind, entry in KINDS.items() if set(nets) & set(entry["nets"])]
    if len(kinds) > 1:
        raise BalanceError(f"{tile} prints the nets of both a cross pair and a diff pair: "
                           f"{', '.join(net.upper() for net in sorted(nets))}")
    kind = kinds[0]
    if missing := [net.upper() for net in KINDS[kind]["nets"] if net not in nets]:
        raise BalanceError(f"{tile} lacks its {' and '.join(missing)} net: both nets of a {kind} tile must be printed")
    return kind


def read_tiles(text, path):
    """Nets of each tile, grouped by the kind of pair."""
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
        raise BalanceError(f"{path} holds no tile: no line NAME_op_ff =, NAME_on_ff =, NAME_ga_ff = or "
                           f"NAME_gb_ff = was printed")
    grouped = {kind: {} for kind in KINDS}
    for tile, nets in tiles.items():
        grouped[pair_kind(tile, nets)][tile] = nets

    # The deck measures both kinds, so a kind with no tile is a lost instance.
    for kind, found in grouped.items():
        if not found:
            names = " or ".join(f"NAME_{net}_ff =" for net in KINDS[kind]["nets"])
            raise BalanceError(f"{path} holds no {kind} tile: no line {names} was printed")
    return grouped

# ----------------------------------------------------------------------------
#  Figure
# ----------------------------------------------------------------------------


def main(arguments):
    try:
        path = log_path(arguments)
        tiles = read_tiles(read_log(path), path)
    except LogError as error:
        sys.exit(f"balance: {error}")

    for kind, found in tiles.items():
        first, second = KINDS[kind]["nets"]
        worst = max(abs(nets[first] - nets[second]) for nets in found.values())
        print(f"{KINDS[kind]['figure']} = {worst:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
