# ============================================================================
#  operating.py  --  DC solution of the amplifier benches
# ============================================================================
# ngspice finds no operating point of the amplifier by its own means at every
# corner. Two causes were found (Amplifier DC method, section 2). The kit's
# cap_cmim holds a 55 mOhm resistor in series with its plate, so C_IN puts
# 0.55 mOhm on each OTA input beside gigaohms, and Newton's test never
# settles there. And at ff and -20 C the bias network falls into gmin and
# source stepping and then into a transient operating point, which is no
# solution at all. The benches therefore solve in two steps.
#
#   A  The netlist without its capacitors, which carry no DC current, is
#      solved by a DC sweep of temperature from 27 C to the corner's, each
#      point starting from the last.
#   B  The whole netlist is solved with every node of A as a nodeset, and
#      the bench's own analyses follow.
#
# A run in which ngspice stepped, fell back to a transient operating point or
# printed an error fails, because its figures would belong to no solution.

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

ABSTOL     = 1e-15
GMIN       = 1e-15
START_TEMP = 27.0
SECONDS    = 600

# words of ngspice that mark a run without a true operating point
TROUBLE = re.compile(r"^.*(gmin stepping failed|source stepping failed|Transient op|"
                     r"[Ee]rror|singular matrix|Timestep too small|timestep too small).*$", re.MULTILINE)
STEPPED = re.compile(r"^.*(gmin stepping|source stepping).*$", re.MULTILINE)
FIGURE  = re.compile(r"^(\S+)\s*=\s*(\S+)$", re.MULTILINE)


class SolveError(Exception):
    """A deck that gave no operating point, or a log that cannot be read."""


# ----------------------------------------------------------------------------
#  Corner of the run
# ----------------------------------------------------------------------------


@dataclass
class Corner:
    folder:  Path
    header:  str
    netlist: Path
    temp:    float
    vdd:     float

    @classmethod
    def from_environment(cls, environ=os.environ):
        names = ("DIR", "HEADER", "NETLIST", "TEMP", "VDD")
        places = {name: environ.get(f"SIGNOFF_{name}") for name in names}
        if missing := [f"SIGNOFF_{name}" for name, value in places.items() if not value]:
            raise SolveError(f"{', '.join(missing)} not set: signoff runs this command")
        try:
            temp, vdd = float(places["TEMP"]), float(places["VDD"])
        except ValueError:
            raise SolveError(f"SIGNOFF_TEMP {places['TEMP']!r} or SIGNOFF_VDD {places['VDD']!r} "
                             "is not a number") from None
        return cls(Path(places["DIR"]), Path(places["HEADER"]).read_text(), Path(places["NETLIST"]),
                   temp, vdd)


# ----------------------------------------------------------------------------
#  Netlist without capacitors
# ----------------------------------------------------------------------------


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def without_capacitors(text):
    """The netlist less every capacitor, kit cmim units and plain C elements alike."""
    kept, dropped = [], 0
    for line in joined_lines(text):
        words = line.split()
        if words and words[0][0] in "Cc" and not line.startswith(("*", ".")):
            dropped += 1
            continue
        if words and words[0][0] in "Xx" and any(word.lower() in ("cap_cmim", "cap_rfcmim") for word in words):
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def bare_netlist(corner, name):
    """The corner's netlist without capacitors, written beside the decks of name."""
    text, dropped = without_capacitors(corner.netlist.read_text())
    if not dropped:
        raise SolveError(f"{corner.netlist} holds no capacitor; is it the amplifier's netlist?")
    bare = Path(corner.folder) / f"{name}_bare.spice"
    bare.write_text(text)
    return bare


# ----------------------------------------------------------------------------
#  ngspice
# ----------------------------------------------------------------------------


def run_deck(folder, name, text):
    """Runs one deck in folder and returns its log; any sign of a failed solution raises."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = deck.with_suffix(".log")
    # Line buffering keeps a message on stderr out of a printed number.
    with open(log, "w") as handle:
        try:
            done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                                  stdout=handle, stderr=subprocess.STDOUT, timeout=SECONDS)
        except subprocess.TimeoutExpired:
            raise SolveError(f"ngspice ran past {SECONDS} s on {deck}") from None
    output = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SolveError(f"ngspice stopped with status {done.returncode} on {deck}")
    if trouble := TROUBLE.search(output):
        raise SolveError(f"{log}: {trouble[0].strip()}")
    return output


def figures(text):
    """Every 'name = number' that ngspice printed, as floats."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            continue
    return found


def raw_value(word):
    """One value of an ASCII raw file, real, or complex as 're,im'."""
    if "," in word:
        real, imaginary = (float(part) for part in word.split(","))
        return complex(real, imaginary)
    return float(word)


def raw_table(path, flags=None):
    """Variable names and the rows of values of an ASCII raw file, complex in
    the rows of an AC run. A variable's line may carry entries after its
    type, such as the grid of a noise run's frequency. With flags, 'real' or
    'complex', the file must say so and every value must be of that kind."""
    text = Path(path).read_text()
    if "\nValues:" not in text or "\nVariables:" not in text:
        raise SolveError(f"{path} holds no variables or values")
    if flags and f"\nFlags: {flags}" not in text:
        raise SolveError(f"{path} holds no {flags} variables and values")
    head, values = text.split("\nValues:", 1)
    variables = head.split("\nVariables:", 1)[1]
    names = [name.lower() for name in re.findall(r"^\s*\d+\s+(\S+)\s+\S+.*$", variables, re.MULTILINE)]
    numbers = values.split()
    width = len(names) + 1
    if not names or not numbers or len(numbers) % width:
        raise SolveError(f"{path}: {len(numbers)} values do not fill points of {len(names)} variables")
    rows = []
    for start in range(0, len(numbers), width):
        try:
            rows.append([raw_value(value) for value in numbers[start + 1:start + width]])
        except ValueError:
            raise SolveError(f"{path}: point {start // width} holds a value that is no number") from None
    if flags and any(isinstance(value, complex) != (flags == "complex") for row in rows for value in row):
        raise SolveError(f"{path} holds a value that is no {flags} number")
    return names, rows


def read_raw(path):
    """Node voltages at the last point of an ASCII raw file."""
    names, rows = raw_table(path)
    return dict(zip(names, rows[-1]))


# ----------------------------------------------------------------------------
#  Two-step solution
# ----------------------------------------------------------------------------


def deck_text(title, corner, netlist, circuit, control):
    return (f"* {title}\n{corner.header}\n.include {netlist}\n{circuit}\n"
            f".control\noption abstol={ABSTOL:g} gmin={GMIN:g}\n{control}\n.endc\n.end\n")


def solve(corner, circuit, name="op"):
    """Step A: node voltages of circuit without capacitors, at the corner's temperature.

    circuit holds the bench's sources, aids and the instance of the block. The
    result maps each node, as v(node), to its voltage."""
    folder = Path(corner.folder)
    bare = bare_netlist(corner, name)

    # temperature continuation
    step = 1.0 if corner.temp >= START_TEMP else -1.0
    raw = folder / f"{name}_a.raw"
    control = (f"dc temp {START_TEMP:g} {corner.temp:g} {step:g}\n"
               f"set filetype=ascii\nwrite {raw.name}")
    run_deck(folder, f"{name}_a", deck_text(f"{name}, step A", corner, bare.name, circuit, control))
    nodes = read_raw(raw)
    if abs(nodes.get("temp-sweep", corner.temp) - corner.temp) > 1e-6:
        raise SolveError(f"{raw}: the sweep ended at {nodes['temp-sweep']} C, not at {corner.temp} C")
    return {key: value for key, value in nodes.items() if key.startswith("v(")}


def nodesets(nodes):
    """.nodeset lines for every node of a step A solution but the models' inner nodes."""
    lines = [f".nodeset {key}={value:.12g}" for key, value in sorted(nodes.items()) if "#" not in key]
    return "\n".join(lines)


def analyse(corner, circuit, nodes, control, name="run"):
    """Step B: the whole netlist from the nodesets of step A, then control's analyses."""
    return from_nodesets(corner, name, "step B", corner.netlist.resolve(), circuit, nodes, control)


def from_nodesets(corner, name, title, netlist, circuit, nodes, control):
    """A deck of netlist that starts from the nodes of step A; any stepping fails it."""
    folder = Path(corner.folder)
    output = run_deck(folder, name, deck_text(f"{name}, {title}", corner, netlist,
                                              circuit + "\n" + nodesets(nodes), control))
    if stepped := STEPPED.search(output):
        raise SolveError(f"{folder / name}.log: {stepped[0].strip()} although every node had a nodeset")
    return output


# ----------------------------------------------------------------------------
#  Sweep of a source from a step A solution
# ----------------------------------------------------------------------------


def read_points(path, scale):
    """Every point of an ASCII raw file, as (value of scale, node voltages at that point)."""
    names, rows = raw_table(path)
    if names[0] != scale:
        raise SolveError(f"{path}: the first variable is {names[0]}, not the sweep's {scale}")
    return [(row[0], {name: value for name, value in zip(names[1:], row[1:]) if name.startswith("v(")})
            for row in rows]


def sweep(corner, circuit, nodes, source, stop, step, name="sweep"):
    """Step A continued: a DC sweep of source from 0 to stop, from the nodesets of nodes.

    The netlist is taken without its capacitors, as in solve. Each point starts
    from the last, and the result lists (source value, node voltages) for every
    point from 0 to stop."""
    folder = Path(corner.folder)
    bare = bare_netlist(corner, name)

    # source continuation
    raw = folder / f"{name}.raw"
    control = f"dc {source} 0 {stop:.6g} {step:.6g}\nset filetype=ascii\nwrite {raw.name}"
    from_nodesets(corner, name, "step A sweep", bare.name, circuit, nodes, control)
    points = read_points(raw, "v(v-sweep)")
    if abs(points[-1][0] - stop) > abs(step) / 100:
        raise SolveError(f"{raw}: the sweep ended at {points[-1][0]:g} V, not at {stop:g} V")
    return points


# ----------------------------------------------------------------------------
#  Op without capacitors
# ----------------------------------------------------------------------------


def bare_op(corner, circuit, nodes, control, name="bare_op"):
    """An op of the netlist without capacitors from the nodes of step A as
    nodesets, then control's commands, for what a node voltage does not hold,
    such as a device's operating-point values. Returns the op's vectors and
    the log."""
    folder = Path(corner.folder)
    bare = bare_netlist(corner, name)
    raw = folder / f"{name}.raw"
    commands = f"op\nset filetype=ascii\nwrite {raw.name}\n{control}"
    output = from_nodesets(corner, name, "op without capacitors", bare.name, circuit, nodes, commands)
    return read_raw(raw), output
