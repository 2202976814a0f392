# ============================================================================
#  dc_methods.py  --  the amplifier's DC methods tried, side by side
# ============================================================================
# Run outside CI through benches/amplifier/methods.toml. Each method solves
# the same bench circuit, and its figures say whether ngspice reached a true
# operating point (no stepping failure, no transient operating point, no
# error) and where OUT landed. The record is Amplifier DC method, section 2.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import operating  # noqa: E402

AIDS = ("Raid1 xdut.xn xdut.mn 1g ac=1e30 noisy=0\n"
        "Raid2 xdut.mn out 1g ac=1e30 noisy=0\n"
        "Raid3 xdut.xp xdut.mp 1g ac=1e30 noisy=0\n"
        "Raid4 xdut.mp vref 1g ac=1e30 noisy=0\n")

REPORT = "op\nlet out_offset_mv = (v(out) - v(vref)) * 1e3\nprint out_offset_mv"


def circuit(vdd, rst="0"):
    return (f"Vdd   vdd  0    dc {vdd}\n"
            f"Vref  vref 0    dc {vdd / 2}\n"
            f"Iref  vdd  iref dc 250n\n"
            f"Vrst  rst  0    dc {rst}\n"
            f"Vinp  inp  vref dc 0\n"
            f"Vinn  inn  vref dc 0\n"
            f"Cload out  0    5p\n"
            f"{AIDS}"
            f"Xdut inp inn out vref iref rst vdd 0 amplifier\n")


def attempt(name, action):
    """Figures of one method: 1 and OUT's offset when it solved, 0 and the reason when not."""
    try:
        offset = action()
    except operating.SolveError as reason:
        print(f"* {name}: {reason}")
        print(f"{name}_solved = 0")
        return
    print(f"{name}_solved = 1")
    print(f"{name}_out_offset_mv = {offset:.6g}")


# ----------------------------------------------------------------------------
#  Methods
# ----------------------------------------------------------------------------


def aid_alone(corner):
    """The whole netlist with the aids, one op."""
    text = operating.deck_text("aid alone", corner, corner.netlist.resolve(), circuit(corner.vdd), REPORT)
    return operating.figures(operating.run_deck(corner.folder, "aid_alone", text))["out_offset_mv"]


def reset_start(corner):
    """The solution with RST high, then RST low and a second op."""
    control = f"op\nalter vrst dc = 0\n{REPORT}"
    text = operating.deck_text("reset start", corner, corner.netlist.resolve(), circuit(corner.vdd, rst=corner.vdd),
                               control)
    return operating.figures(operating.run_deck(corner.folder, "reset_start", text))["out_offset_mv"]


def bare_alone(corner):
    """The netlist without capacitors, one op at the corner's temperature."""
    text, _ = operating.without_capacitors(corner.netlist.read_text())
    bare = Path(corner.folder) / "bare_alone.spice"
    bare.write_text(text)
    deck = operating.deck_text("bare alone", corner, bare.name, circuit(corner.vdd), REPORT)
    return operating.figures(operating.run_deck(corner.folder, "bare_alone", deck))["out_offset_mv"]


def two_steps(corner):
    """operating.py's method, with the whole netlist's offset from step B."""
    nodes = operating.solve(corner, circuit(corner.vdd), name="two_steps")
    log = operating.analyse(corner, circuit(corner.vdd), nodes, REPORT, name="two_steps")
    return operating.figures(log)["out_offset_mv"]


METHODS = [("aid_alone", aid_alone), ("reset_start", reset_start), ("bare_alone", bare_alone),
           ("two_steps", two_steps)]


def main():
    try:
        corner = operating.Corner.from_environment()
    except operating.SolveError as reason:
        print(f"dc_methods: {reason}", file=sys.stderr)
        return 2
    for name, action in METHODS:
        attempt(name, lambda: action(corner))
    return 0


if __name__ == "__main__":
    sys.exit(main())
