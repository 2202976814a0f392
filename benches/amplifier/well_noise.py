# ============================================================================
#  well_noise.py  --  well followers' noise at the amplifier's inputs
# ============================================================================
# Outside CI, through make amplifier-well-noise. Each follower's output noise
# comes from the well bench's circuit alone. Its way to the inputs is the
# transfer from a source in series with that well, in a copy of the
# amplifier's netlist, to OUT over the gain of 100, with the dc bench's
# sources and aids. Both ride on one frequency sweep.

import argparse
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import dc         # noqa: E402
import junctions  # noqa: E402
import operating  # noqa: E402
import release    # noqa: E402
import well       # noqa: E402

START_HZ   = 1.0
STOP_HZ    = 1e3
PER_DECADE = 20
GAIN       = 100.0              # C_IN over C_FB
AGREE      = 0.02               # own integral against ngspice's onoise_total


class NoiseError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Netlist with the series sources
# ----------------------------------------------------------------------------


def source_name(well_net):
    return f"vnoise_{well_net.lower()}"


def with_well_sources(text):
    """The netlist with a 0 V source between each well follower's output and its well
    in .subckt amplifier."""
    lines, inside, found = [], False, 0
    for line in operating.joined_lines(text):
        words = line.split()
        if words[:2] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "amplifier"
        elif inside and words and words[0][0] in "Xx" and words[-1].lower() == "pr_well":
            if [word.upper() for word in words[4:6]] != ["WP", "WN"]:
                raise NoiseError(f"the pr_well instance does not drive WP and WN: {line}")
            found += 1
            lines.append(" ".join(words[:4] + ["WP_FOLLOWER", "WN_FOLLOWER"] + words[6:]))
            lines += [f"{source_name(net)} {net} {net}_FOLLOWER dc 0 ac 0" for net in ("WP", "WN")]
            continue
        lines.append(line)
    if found != 1:
        raise NoiseError(f"the amplifier holds {found} pr_well instances, not one")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
#  Spectra
# ----------------------------------------------------------------------------


def real_columns(path, wanted):
    """Frequencies and the named columns of an ASCII raw file of a noise run."""
    path = Path(path)
    if not path.exists():
        raise NoiseError(f"{path} does not exist: the deck wrote no noise result")
    try:
        names, rows = operating.raw_table(path, "real")
    except operating.SolveError as reason:
        raise NoiseError(str(reason)) from None
    if names[0] != "frequency":
        raise NoiseError(f"{path}: the first variable is {names[0]}, not frequency")
    if missing := [name for name in wanted if name not in names]:
        raise NoiseError(f"{path} lacks {', '.join(missing)}")
    return [row[0] for row in rows], {name: [row[names.index(name)] for row in rows] for name in wanted}


def integral(frequencies, density):
    """Trapezoid sum of a power density over frequency."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise NoiseError(f"{len(frequencies)} frequencies and {len(density)} densities make no band")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise NoiseError("the frequencies do not rise")
    if any(not math.isfinite(value) or value < 0 for value in density):
        raise NoiseError("a power density is negative or not finite")
    return sum((f1 - f0) * (d0 + d1) / 2 for f0, f1, d0, d1 in zip(frequencies, frequencies[1:], density, density[1:]))


BAND = f"dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}"


def follower_noise(corner, text):
    """Output noise density in V2/Hz of each follower, and ngspice's total in V."""
    circuit = well.circuits(text)["follower"]
    nodes = operating.solve(corner, circuit, name="noise_a")

    # ngspice's noise needs an AC value on its input source, here VREF. Each
    # noise run adds a plot of densities and then one of totals.
    lines = ["op", "set filetype=ascii", "alter vref acmag=1"]
    for index, (_, net) in enumerate(well.SIDES.values()):
        lower = net.lower()
        lines += [f"noise v({lower}) vref {BAND}", f"let total_{lower} = onoise_total", f"print total_{lower}",
                  f"setplot noise{2 * index + 1}", f"write noise_{lower}.raw onoise_spectrum"]
    log = operating.analyse(corner, circuit, nodes, "\n".join(lines), name="noise_follower")
    found = operating.figures(log)
    spectra = {}
    for _, net in well.SIDES.values():
        lower = net.lower()
        frequencies, data = real_columns(Path(corner.folder) / f"noise_{lower}.raw", ("onoise_spectrum",))
        total = found.get(f"total_{lower}")
        if total is None or not math.isfinite(total):
            raise NoiseError(f"noise_follower.log prints no total_{lower}")
        spectra[net] = (frequencies, [density ** 2 for density in data["onoise_spectrum"]], total)
    return spectra


def transfers(corner, text):
    """Transfer from each well's series source to OUT over GAIN, complex, on the sweep."""
    copy = Path(corner.folder) / "amplifier_wells.spice"
    copy.write_text(with_well_sources(text))
    sourced = replace(corner, netlist=copy)
    circuit = dc.CIRCUIT + dc.VREF_AID
    nodes = operating.solve(sourced, circuit, name="transfer_a")
    lines = ["op", "set filetype=ascii"]
    for _, net in well.SIDES.values():
        element = f"v.xdut.{source_name(net)}"
        lines += [f"alter {element} acmag=1", f"ac {BAND}", f"write transfer_{net.lower()}.raw v(out)",
                  f"alter {element} acmag=0"]
    operating.analyse(sourced, circuit, nodes, "\n".join(lines), name="transfer")
    result = {}
    for _, net in well.SIDES.values():
        frequencies, data = well.columns(Path(corner.folder) / f"transfer_{net.lower()}.raw", ("v(out)",))
        result[net] = (frequencies, [value / GAIN for value in data["v(out)"]])
    return result


def checked_total(net, frequencies, density, reported):
    """rms noise in V of one follower over the band, which must agree with ngspice's total."""
    own = math.sqrt(integral(frequencies, density))
    if not reported > 0 or abs(own / reported - 1) > AGREE:
        raise NoiseError(f"{net}: the spectrum sums to {own * 1e6:.4g} uVrms where ngspice reports "
                         f"{reported * 1e6:.4g} uVrms")
    return own


def contribution(spectrum, transfer):
    """Input-referred power in V2 of one follower over the band, and the transfer at its start."""
    frequencies, density, _ = spectrum
    at, gains = transfer
    if len(at) != len(frequencies) or any(abs(a - b) > 1e-6 * b for a, b in zip(at, frequencies)):
        raise NoiseError("the noise and transfer sweeps do not share their frequencies")
    return integral(frequencies, [abs(gain) ** 2 * power for gain, power in zip(gains, density)]), abs(gains[0])


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/amplifier/well_noise.py")
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "spice" / "amplifier.spice")
    args = parser.parse_args(argv)
    try:
        corner = release.corner_of(args.corner, args.folder, args.netlist)
        text = corner.netlist.read_text()
        spectra = follower_noise(corner, text)
        paths = transfers(corner, text)
        figures, total = [], 0.0
        for _, net in well.SIDES.values():
            own = checked_total(net, *spectra[net])
            power, start = contribution(spectra[net], paths[net])
            total += power
            lower = net.lower()
            figures += [(f"follower_{lower}_uvrms", own * 1e6), (f"transfer_{lower}_1hz", start),
                        (f"input_{lower}_uvrms", math.sqrt(power) * 1e6)]
        figures.append(("input_wells_uvrms", math.sqrt(total) * 1e6))
    except (operating.SolveError, junctions.JunctionError, well.BenchError, dc.BenchError, release.ReleaseError,
            NoiseError, OSError) as error:
        print(f"well_noise: {error}", file=sys.stderr)
        return 1
    for name, number in figures:
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
