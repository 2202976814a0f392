# ============================================================================
#  swing.py  --  swing, overload and start-up transients of the amplifier
# ============================================================================
# Outside CI (Amplifier transients). Each run copies the netlist with a 0 V
# source between each follower's output pin and its well, to read the
# follower's current. The copy is a bench file in the run folder, never the
# product.

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "blocks" / "amplifier"))

import dc         # noqa: E402
import junctions  # noqa: E402
import operating  # noqa: E402
import release    # noqa: E402
import schematic  # noqa: E402

BAND        = 1e-3              # V, the inputs' criterion in every study
START       = 1000.0            # s, the burst or step begins, 1000 s after RST falls
BEFORE      = 10.0              # s, the level before the burst is the mean over this window
PERIODS     = 10
PER_PERIOD  = 100               # straight pieces of each period of the sine
FREQUENCIES = (1.0, 100.0)      # Hz
OVERLOAD    = 10e-3             # s, length of the overload step
EDGE        = 0.1e-3            # s, rise and fall of the overload step
EDGE_PIECES = 100               # straight pieces of each edge, as release.FALLING
DRIVE       = 2.0               # the step asks OUT for this many times its distance to the rail
RECOVERY    = 2000.0            # s, run after the overload step
RAMP        = 1e-3              # s, VDD, VREF and IREF from zero
RAMP_PIECES = 100
FALL_AT     = 10.0              # s, RST falls in the start-up run
SETTLED     = 1e-3              # V, bias nodes against the held solution when RST falls

# OTA swing limits, ota bench (signoff run signoff/amplifier.toml) at 6eb8e58
SWING = {"slow_hot": {"up": 0.537, "down": 0.792}, "fast_cold": {"up": 0.728, "down": 1.159}}

# Integration rules (doc/amplifier_transients.rst, section 6). The
# trapezoidal rule, release.py's, rings on the followers' branch currents by
# up to 1.7 pA from one step to the next while the amplifier rests, where
# gear reads the well's leakage alone, so the swing and overload runs take
# gear. The start-up ran only with gear of order 1, backward Euler, and its
# release run takes the same rule.
METHODS = {"swing": "method=gear", "overload": "method=gear", "startup": "method=gear maxord=1", "rules": ""}

# the integration rules that the rules study compares on release's transient
RULES = {"trap": "method=trap", "gear": "method=gear", "euler": "method=gear maxord=1"}

FOLLOWED = ("WP", "WN")
PROBES   = {well: f"i(v.xdut.vfol_{well.lower()})" for well in FOLLOWED}
INPUTS   = ("v(xdut.xp)", "v(xdut.xn)")
SAVED    = INPUTS + ("v(xdut.mp)", "v(xdut.mn)", "v(xdut.wp)", "v(xdut.wn)", "v(out)", "v(vref)", "v(inp)",
                     "v(inn)") + tuple(PROBES.values())
BIAS     = ("v(iref)", "v(xdut.gpr)", "v(xdut.rstb)", "v(xdut.xbias.grep)", "v(xdut.xbias.pd1)",
            "v(xdut.xbias.nd2)", "v(xdut.xota.vbp)", "v(xdut.xota.vbpc)", "v(xdut.xota.vbnc)",
            "v(xdut.xota.vcp)", "v(xdut.xwell.vbw)")

# the sources of release's bench that this one replaces
SOURCES  = {name: re.search(rf"^{name} .*\n", release.RELEASE, re.MULTILINE)
            for name in ("Vdd", "Vref", "Iref", "Vinp", "Vinn")}


class SwingError(Exception):
    pass


# ----------------------------------------------------------------------------
#  Bench netlist
# ----------------------------------------------------------------------------


def split_wells(text):
    """The netlist with a 0 V source from each well follower's output pin to its
    well, so that the follower's current is the source's branch current, positive
    when the follower sources into the well."""
    ports = [port for port, _ in schematic.SHEETS["pr_well"]["ports"]]
    places = {well: ports.index(well) + 1 for well in FOLLOWED}
    inside, found, kept = False, 0, []
    for line in operating.joined_lines(text):
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = words[1].lower() == "amplifier" if len(words) > 1 else False
        elif inside and words and words[0][0] in "Xx" and words[-1].lower() == "pr_well":
            if len(words) != len(ports) + 2 or any(words[place].upper() != well for well, place in places.items()):
                raise SwingError(f"the pr_well instance does not take {' and '.join(FOLLOWED)} as pins "
                                 f"{' and '.join(str(place) for place in places.values())}: {line}")
            for well, place in places.items():
                words[place] = f"{well}_FOL"
            kept.append(" ".join(words))
            kept += [f"Vfol_{well.lower()} {well}_FOL {well} 0" for well in FOLLOWED]
            found += 1
            continue
        kept.append(line)
    if found != 1:
        raise SwingError(f"the amplifier holds {found} pr_well instances, not one")
    return "\n".join(kept) + "\n"


def gain():
    """Midband gain from the device table, C_IN over C_FB."""
    counts = {name: count for name, _, count, _ in schematic.amplifier_devices()}
    return counts["CIN2"] / counts["CFB1"]


def tail_current():
    """Tail current of one follower, from IREF and the mirror ratios."""
    _, branches = dc.hand_current(schematic.ota_devices() + schematic.bias_devices() + schematic.well_devices())
    if branches["tp"] != branches["tn"]:
        raise SwingError(f"the followers' tails differ, {branches['tp']:g} and {branches['tn']:g} A")
    return branches["tp"]


# ----------------------------------------------------------------------------
#  Waveforms
# ----------------------------------------------------------------------------


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value}" for time, value in points) + ")"


def offset(volts):
    """A PWL value of VDD/2 plus volts."""
    return f"{{vdd/2{volts:+.9e}}}"


def sine(amplitude, frequency, start=START, periods=PERIODS, pieces=PER_PERIOD):
    """Points of amplitude sin(2 pi f (t - start)) for periods, in straight pieces,
    zero before start. Each corner is a breakpoint, which holds the step to
    a piece while the run's longest step is release.MAX_STEP."""
    points = [(0.0, 0.0), (start, 0.0)]
    for index in range(1, periods * pieces + 1):
        points.append((start + index / (pieces * frequency), amplitude * math.sin(2 * math.pi * index / pieces)))
    return points


def step(amplitude, start=START, length=OVERLOAD, edge=EDGE, pieces=EDGE_PIECES):
    """Points of a step of amplitude from start for length, each edge in pieces
    straight pieces."""
    rise = [(start + edge * index / pieces, amplitude * index / pieces) for index in range(pieces + 1)]
    fall = [(start + length + edge * index / pieces, amplitude * (1 - index / pieces)) for index in range(pieces + 1)]
    return [(0.0, 0.0)] + rise + fall


def drive(plus, minus):
    """release's bench with INP and INN at VDD/2 plus each list of (time, volts)."""
    circuit = release.RELEASE
    for name, points in (("Vinp", plus), ("Vinn", minus)):
        line = SOURCES[name]
        if line is None:
            raise SwingError(f"release.RELEASE holds no {name} line")
        node = line[0].split()[1]
        circuit = circuit.replace(line[0], f"{name} {node} 0 " + pwl([(t, offset(v)) for t, v in points]) + "\n")
    return circuit


def ramp(value, length=RAMP, pieces=RAMP_PIECES):
    """A PWL from zero to value in straight pieces; value is a SPICE expression."""
    return [(0.0, "0")] + [(length * index / pieces, f"{{{value}*{index / pieces:.4f}}}")
                           for index in range(1, pieces + 1)]


def falling(at):
    """release.FALLING's points with the fall moved to begin at at, and before it
    the ramp of VDD, so that RST sits on VDD until it falls."""
    words = release.FALLING.split("pwl(", 1)[1].rstrip(")\n").split()
    points = [(float(time) + at - release.EDGE, value) for time, value in zip(words[2::2], words[3::2])]
    if points[0][0] <= RAMP:
        raise SwingError(f"RST would fall at {points[0][0]:g} s, inside the ramp of {RAMP:g} s")
    return ramp("vdd") + points


def startup_circuit(at=FALL_AT):
    """release's bench with VDD, VREF, IREF, INP and INN ramping from zero and RST
    on VDD until it falls at at."""
    circuit = release.RELEASE
    targets = {"Vdd": "vdd", "Vref": "vdd/2", "Iref": f"{dc.IREF:g}", "Vinp": "vdd/2", "Vinn": "vdd/2"}
    for name, target in targets.items():
        line = SOURCES[name]
        if line is None:
            raise SwingError(f"release.RELEASE holds no {name} line")
        words = line[0].split()
        circuit = circuit.replace(line[0], f"{' '.join(words[:3])} {pwl(ramp(target))}\n")
    return circuit + "Vrst  rst  0    " + pwl(falling(at)) + "\n"


# ----------------------------------------------------------------------------
#  Readings
# ----------------------------------------------------------------------------


def value(point, key):
    if key not in point:
        raise SwingError(f"the run saved no {key}")
    number = point[key]
    if not math.isfinite(number):
        raise SwingError(f"{key} reads {number} at {point.get('time')} s")
    return number


def times(points):
    stamps = [value(point, "time") for point in points]
    if any(later < earlier for earlier, later in zip(stamps, stamps[1:])):
        raise SwingError("the run's times do not rise")
    return stamps


def interpolated(points, key, time):
    """key at time, straight between the points on either side."""
    stamps = times(points)
    if not stamps or time < stamps[0] or time > stamps[-1]:
        raise SwingError(f"the run holds no point around {time:g} s")
    for index in range(1, len(points)):
        if stamps[index] >= time:
            t0, t1 = stamps[index - 1], stamps[index]
            v0, v1 = value(points[index - 1], key), value(points[index], key)
            return v1 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return value(points[0], key)


def mean(points, keys, start, stop):
    """Time-weighted mean over start to stop of the mean of keys, straight between
    points and at the window's two ends."""
    if not stop > start:
        raise SwingError(f"the window {start:g} to {stop:g} s is empty")
    if isinstance(keys, str):
        keys = (keys,)
    stamps = times(points)

    def level(index):
        return sum(value(points[index], key) for key in keys) / len(keys)

    series = [(start, sum(interpolated(points, key, start) for key in keys) / len(keys))]
    series += [(stamp, level(index)) for index, stamp in enumerate(stamps) if start < stamp < stop]
    series.append((stop, sum(interpolated(points, key, stop) for key in keys) / len(keys)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(series, series[1:]))
    return area / (stop - start)


def level_shift(points, keys, before, after):
    """Mean of keys over the window after less their mean over the window before."""
    return mean(points, keys, *after) - mean(points, keys, *before)


def peaks(points, key, start, stop):
    """(least, its time, greatest, its time) of key over the points from start to
    stop; the first of equal values wins."""
    inside = [point for point in points if start <= value(point, "time") <= stop]
    if not inside:
        raise SwingError(f"the run holds no point from {start:g} to {stop:g} s")
    low = min(inside, key=lambda point: value(point, key))
    high = max(inside, key=lambda point: value(point, key))
    return value(low, key), low["time"], value(high, key), high["time"]


def amplitude(points, key, start, stop):
    """Half the peak-to-peak of key from start to stop."""
    low, _, high, _ = peaks(points, key, start, stop)
    return (high - low) / 2


def returned_at(points, key, level, band, after):
    """First time at or after after from which key stays within band of level to
    the end of the run, or None when the last point lies outside."""
    inside = [point for point in points if value(point, "time") >= after]
    if not inside:
        raise SwingError(f"the run holds no point at or after {after:g} s")
    found = None
    for point in inside:
        if abs(value(point, key) - level) < band:
            if found is None:
                found = point["time"]
        else:
            found = None
    return found


def worst(shifts):
    """Name and value of the shift farthest from zero; the first wins a tie."""
    if not shifts:
        raise SwingError("no shift to pick the worst of")
    name = max(shifts, key=lambda key: abs(shifts[key]))
    return name, shifts[name]


def last_step(points, key, earlier, later):
    """key at later less key at earlier, each the point at or just before it."""
    try:
        return value(release.at(points, later), key) - value(release.at(points, earlier), key)
    except release.ReleaseError as reason:
        raise SwingError(str(reason)) from None


# ----------------------------------------------------------------------------
#  Hand figure of the diffusions in a well
# ----------------------------------------------------------------------------


def diffusions(devices, net, well):
    """(device, terminal) of every p+ diffusion on net in well."""
    found = []
    for device in devices:
        drain, _, source, bulk = device.nets
        if bulk != well:
            continue
        found += [(device, terminal) for terminal, name in (("drain", drain), ("source", source)) if name == net]
    return found


def forward_current(devices, card, net, well, volts, temp):
    """Current in A from net into well through its p+ diffusions at volts of net over the well."""
    found = diffusions(devices, net, well)
    if not found:
        raise SwingError(f"no p+ diffusion lies on {net} in {well}")
    total = 0.0
    for device, _ in found:
        area, sti, gate, count = device.geometry(card)
        total += count * card.current(volts, temp, area, sti, gate)
    return total


# ----------------------------------------------------------------------------
#  Runs
# ----------------------------------------------------------------------------


@dataclass
class Bench:
    corner:  operating.Corner
    held:    dict                   # RST-high solution, v(node) to volts
    devices: list
    card:    object                 # junction card of the hv PMOS at the corner


def bench(name, folder, netlist, study):
    """The corner in folder with the bench netlist and the study's integration rule,
    and release's RST-high solution."""
    corner = release.corner_of(name, folder, netlist)
    text = corner.netlist.read_text()
    copy = corner.folder / "bench.spice"
    copy.write_text(split_wells(release.ideal_capacitors(text)))
    rule = f".option {METHODS[study]}\n" if METHODS[study] else ""
    corner = replace(corner, netlist=copy.resolve(), header=corner.header + rule)
    (corner.folder / "header.spice").write_text(corner.header)
    held = operating.solve(corner, release.RELEASE + release.HELD + release.WELLS, name="held")
    devices = junctions.subckt_devices(text, "amplifier")
    cards = junctions.load_cards(corner.header, {(device.w, device.l) for device in devices})
    return Bench(corner, held, devices, cards["sg13_hv_pmos"])


def transient(setup, circuit, stop, name, saved=SAVED, max_step=release.MAX_STEP, held=True):
    """A run of circuit with the wells' diodes to stop, from the RST-high solution's
    nodesets or, without held, from the op of the sources at time zero."""
    raw = f"{name}.raw"
    control = (f"option gmin={release.GMIN:g}\nsave {' '.join(saved)}\n"
               f"tran {max_step / 10:g} {stop:.12g} 0 {max_step:g}\nset filetype=ascii\nwrite {raw}")
    if held:
        operating.analyse(setup.corner, circuit + release.WELLS, setup.held, control, name=name)
    else:
        corner = setup.corner
        operating.run_deck(corner.folder, name, operating.deck_text(f"{name}, from zero", corner, corner.netlist,
                                                                    circuit + release.WELLS, control))
    points = release.read_points(Path(setup.corner.folder) / raw)
    if abs(points[-1]["time"] - stop) > 1e-9 * stop:
        raise SwingError(f"{name} ended at {points[-1]['time']} s, not at {stop:g} s")
    return points


def follower_figures(points, start, stop):
    """Peak current each follower sinks and sources from start to stop, in A, and
    when, in s after start; a follower that never sinks reads a negative sink."""
    figures = {}
    for well, probe in PROBES.items():
        low, low_time, high, high_time = peaks(points, probe, start, stop)
        figures[f"{well.lower()}_sink_a"] = -low
        figures[f"{well.lower()}_sink_at_s"] = low_time - start
        figures[f"{well.lower()}_source_a"] = high
        figures[f"{well.lower()}_source_at_s"] = high_time - start
    return figures


def short(key):
    """xp of v(xdut.xp), out of v(out)."""
    return key[2:-1].split(".")[-1]


def hand_figures(setup, points, start, stop):
    """Greatest forward voltage of the OUT-side and XN-side diffusions of WN from
    start to stop, the hand current of each pair there, and WN's follower current
    at that point."""
    figures = {}
    for side, net in (("out", "v(out)"), ("xn", "v(xdut.xn)")):
        forward = [{"time": value(point, "time"), "forward": value(point, net) - value(point, "v(xdut.wn)")}
                   for point in points]
        _, _, volts, at = peaks(forward, "forward", start, stop)
        figures[f"{side}_forward_v"] = volts
        figures[f"{side}_forward_at_s"] = at - start
        figures[f"{side}_hand_a"] = forward_current(setup.devices, setup.card, short(net).upper(), "WN", volts,
                                                    setup.corner.temp)
        figures[f"{side}_wn_current_a"] = value(release.at(points, at), PROBES["WN"])
    return figures


def burst_figures(points, target, start, stop, period):
    """OUT's amplitude and peaks over the last period of a burst from start to stop,
    and the DC levels' shifts from the BEFORE s before start to that period."""
    before, last = (start - BEFORE, start), (stop - period, stop)
    vref = value(points[-1], "v(vref)")
    low, _, high, _ = peaks(points, "v(out)", *last)
    track = [{"time": value(point, "time"), "track": abs(value(point, "v(xdut.wn)") - value(point, "v(xdut.mn)"))}
             for point in points]
    figures = {
        "target_v":         target,
        "amplitude_v":      amplitude(points, "v(out)", *last),
        "out_high_v":       high - vref,
        "out_low_v":        low - vref,
        "input_shift_v":    level_shift(points, INPUTS, before, last),
        "xp_shift_v":       level_shift(points, "v(xdut.xp)", before, last),
        "xn_shift_v":       level_shift(points, "v(xdut.xn)", before, last),
        "out_shift_v":      level_shift(points, "v(out)", before, last),
        "out_before_v":     mean(points, "v(out)", *before) - vref,
        "wn_track_v":       peaks(track, "track", start, stop)[2],
        "wn_rest_a":        value(release.at(points, before[0]), PROBES["WN"]),
    }
    figures["amplitude_ratio"] = figures["amplitude_v"] / target
    return figures | follower_figures(points, start, stop)


def swing_case(setup, target, frequency, name):
    """One burst of the sine with OUT's amplitude at target, and its figures."""
    burst = sine(target / gain() / 2, frequency)
    period = 1 / frequency
    stop = START + PERIODS * period
    points = transient(setup, drive_pair(burst), stop, name)
    return burst_figures(points, target, START, stop, period) | hand_figures(setup, points, START, stop)


def recovery_figures(points, sign, start, end, vdd):
    """How far OUT went from start to end, and whether and when after end each
    input came back within BAND of its mean over the BEFORE s before start."""
    before = (start - BEFORE, start)
    vref = value(points[-1], "v(vref)")
    low, _, high, _ = peaks(points, "v(out)", start, end)
    figures = {"out_reached_v": (high if sign > 0 else low) - vref,
               "rail_gap_v": vdd - high if sign > 0 else low}
    back = []
    for key in INPUTS:
        level = mean(points, key, *before)
        at = returned_at(points, key, level, BAND, end)
        low, _, high, _ = peaks(points, key, start, value(points[-1], "time"))
        figures[f"{short(key)}_excursion_v"] = max(high - level, low - level, key=abs)
        figures[f"{short(key)}_returned_s"] = math.nan if at is None else at - end
        figures[f"{short(key)}_end_v"] = value(points[-1], key) - level
        back.append(at)
    figures["returned"] = 1 if all(at is not None for at in back) else 0
    figures["returned_s"] = max(back) - end if figures["returned"] else math.nan
    figures["out_end_v"] = value(points[-1], "v(out)") - mean(points, "v(out)", *before)
    return figures | follower_figures(points, start, value(points[-1], "time"))


def overload_case(setup, sign, name, drive=DRIVE):
    """One step that asks OUT for drive times its distance to a rail, and the
    inputs' return."""
    pulse = step(sign * drive * setup.corner.vdd / 2 / gain() / 2)
    points = transient(setup, drive_pair(pulse), START + RECOVERY, name)
    return recovery_figures(points, sign, START, START + OVERLOAD + EDGE, setup.corner.vdd)


def drive_pair(points):
    """The bench with INP at VDD/2 plus points and INN at VDD/2 less them."""
    return drive(points, [(t, -v) for t, v in points])


def settle_figures(points, reference, held, fall_at, bias=BIAS):
    """The start-up run's bias against the held solution when RST falls at fall_at,
    and its inputs' last step and end against the release run's."""
    if missing := [key for key in bias + INPUTS if key not in held]:
        raise SwingError(f"the held solution holds no {', '.join(missing)}")
    at_fall = release.at(points, fall_at)
    bias_key, bias_moved = worst({key: value(at_fall, key) - held[key] for key in bias + INPUTS})
    figures = {"bias_worst": bias_key, "bias_moved_v": bias_moved}
    earlier, stop = release.SAMPLES[-2], release.STOP
    for run, trace, started in (("", points, fall_at), ("release_", reference, 0.0)):
        end = release.at(trace, started + stop)
        if abs(end["time"] - (started + stop)) > 1e-6 * stop:
            raise SwingError(f"the {'release' if run else 'start-up'} run ends at {end['time']} s, "
                             f"not at {started + stop:g} s")
        for key in INPUTS + ("v(out)",):
            figures[f"{short(key)}_{run}final_v"] = value(end, key) - value(end, "v(vref)")
        for key in INPUTS:
            figures[f"{short(key)}_{run}last_step_v"] = last_step(trace, key, started + earlier, started + stop)
    for key in INPUTS:
        figures[f"{short(key)}_against_release_v"] = (figures[f"{short(key)}_final_v"]
                                                      - figures[f"{short(key)}_release_final_v"])
    return figures


def startup_case(setup, name):
    """The start-up run and the release run from the held solution."""
    points = transient(setup, startup_circuit(), FALL_AT + release.STOP, name, saved=SAVED + BIAS, held=False)
    reference = release.release(setup.corner, True, f"{name}_release")
    return settle_figures(points, reference, setup.held, FALL_AT)


def rules_figures(points):
    """The inputs' and OUT's end, the inputs' last step and their move from START,
    and the spread of WN's follower current over the last step."""
    earlier, stop = release.SAMPLES[-2], release.STOP
    figures = {}
    for key in INPUTS + ("v(out)",):
        figures[f"{short(key)}_final_v"] = value(points[-1], key) - value(points[-1], "v(vref)")
    for key in INPUTS:
        figures[f"{short(key)}_last_step_v"] = last_step(points, key, earlier, stop)
        figures[f"{short(key)}_start_less_end_v"] = -last_step(points, key, START, stop)
    low, _, high, _ = peaks(points, PROBES["WN"], earlier, stop)
    figures["wn_least_a"], figures["wn_greatest_a"] = low, high
    return figures


def rules_case(setup, rule, name):
    """release's transient, 3000 s after RST falls, under one integration rule."""
    corner = replace(setup.corner, header=setup.corner.header + f".option {RULES[rule]}\n")
    points = transient(replace(setup, corner=corner), release.RELEASE + release.FALLING, release.STOP, name)
    return rules_figures(points)


# ----------------------------------------------------------------------------
#  Criteria
# ----------------------------------------------------------------------------


def swing_verdicts(figures, tail):
    shift = figures["input_shift_v"]
    sink = max(figures["wp_sink_a"], figures["wn_sink_a"])
    return {"input_shift": abs(shift) < BAND, "sink_under_tail": sink < tail}


def overload_verdicts(figures):
    return {"inputs_returned": figures["returned"] == 1}


def startup_verdicts(figures):
    settle = max(abs(figures[f"{key}_last_step_v"]) for key in ("xp", "xn"))
    against = max(abs(figures[f"{key}_against_release_v"]) for key in ("xp", "xn"))
    return {"bias_settled": abs(figures["bias_moved_v"]) < SETTLED, "inputs_settled": settle < BAND,
            "final_against_release": against < BAND}


# ----------------------------------------------------------------------------
#  Command line
# ----------------------------------------------------------------------------


def cases(study, corner, drive=DRIVE):
    """(name, function of the bench) of each run of a study at a corner."""
    if study == "swing":
        if corner not in SWING:
            raise SwingError(f"no OTA swing limit of corner {corner}; SWING holds {', '.join(SWING)}")
        return [(f"swing_{side}_{frequency:g}hz",
                 lambda setup, side=side, frequency=frequency, name=None:
                 swing_case(setup, SWING[corner][side], frequency, name))
                for side in ("up", "down") for frequency in FREQUENCIES]
    if study == "overload":
        return [(f"overload_{rail}", lambda setup, sign=sign, name=None: overload_case(setup, sign, name, drive))
                for rail, sign in (("vdd", 1), ("vss", -1))]
    if study == "rules":
        return [(f"rules_{rule}", lambda setup, rule=rule, name=None: rules_case(setup, rule, name))
                for rule in RULES]
    return [("startup", lambda setup, name=None: startup_case(setup, name))]


def printed(number):
    if isinstance(number, str):
        return number
    return f"{number:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/amplifier/swing.py")
    parser.add_argument("study", choices=("swing", "overload", "startup", "rules"))
    parser.add_argument("folder", type=Path, help="run folder")
    parser.add_argument("--corner", default=None, help="slow_hot for swing and overload, slow_cold for startup")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build" / "spice" / "amplifier.spice")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice runs side by side")
    parser.add_argument("--drive", type=float, default=DRIVE,
                        help="overload: the step asks OUT for this many times its distance to the rail")
    args = parser.parse_args(argv)
    corner = args.corner or ("slow_cold" if args.study == "startup" else "slow_hot")
    try:
        runs = cases(args.study, corner, args.drive)
        setup = bench(corner, args.folder, args.netlist, args.study)
        tail = tail_current()
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            futures = {name: pool.submit(run, setup, name=name) for name, run in runs}
            results = {name: future.result() for name, future in futures.items()}
    except (operating.SolveError, release.ReleaseError, junctions.JunctionError, dc.BenchError, SwingError,
            OSError) as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1

    rule = METHODS[args.study] or "rules " + ", ".join(RULES.values())
    drive = f", drive {args.drive:g}" if args.study == "overload" else ""
    print(f"* {args.study} at {corner}, {rule}{drive}, gain {gain():g}, follower tail {tail * 1e6:g} uA")
    failed = []
    for name, figures in results.items():
        for key, number in figures.items():
            print(f"{name}.{key} = {printed(number)}")
        if args.study == "swing":
            verdicts = swing_verdicts(figures, tail)
            print(f"{name}.sink_over_tail = {max(figures['wp_sink_a'], figures['wn_sink_a']) / tail:.6g}")
        elif args.study == "overload":
            verdicts = overload_verdicts(figures)
        elif args.study == "startup":
            verdicts = startup_verdicts(figures)
        else:
            verdicts = {}
        for criterion, ok in verdicts.items():
            print(f"{name}.{criterion} = {'PASS' if ok else 'FAIL'}")
            if not ok:
                failed.append(f"{name}.{criterion}")
    print(f"* {len(failed)} criteria failed" + (f": {', '.join(failed)}" if failed else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
