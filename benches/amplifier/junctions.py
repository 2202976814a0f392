# ============================================================================
#  junctions.py  --  junction leakage of the hv units from the kit's card
# ============================================================================
# The budget evaluates the JUNCAP2 diode of PSP 103 as the kit's Verilog-A
# source writes it (JUNCAP200_macrodefs.include and JUNCAP200_InitModel.include,
# version 200.5.0), with the parameters of the hv model card at the corner's
# temperature. Junction areas and perimeters are those that the kit's
# sg13_hv_nmos and sg13_hv_pmos subcircuits compute from w, l and ng when the
# netlist gives no as, ad, ps or pd, which is the case for the schematic.

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

# physical constants of PSP 103
KBOL     = 1.3806505e-23
QELE     = 1.6021918e-19
HBAR     = 1.05457168e-34
MELE     = 9.1093826e-31
EPSSI    = 8.8541878176e-12 * 11.8
KELVIN   = 273.15
SQRTPI   = 1.77245385090551603
LEN      = 1.0e-6
WEN      = 1.0e-6

# constants of JUNCAP2
MINTEMP  = -250.0
VBILOW   = 0.05
GRADE_A  = 2.0
EPSCH    = 0.1
DVBI     = 0.05
EPSAV    = 1.0e-6
VBRMAX   = 1.0e3
VMAXBIG  = 1.0e8
AERFC    = 0.29214664
SE05     = 2.3025850929940458e2
KE05     = 1.0e-100

CARD     = "sg13g2_moshv_parm.lib"
CORNERS  = "cornerMOShv.lib"
MODELS   = {"sg13_hv_nmos": ("sg13g2_hv_nmos_psp", +1), "sg13_hv_pmos": ("sg13g2_hv_pmos_psp", -1)}

# subcircuit defaults of both hv devices in sg13g2_moshv_mod.lib
Z1       = 0.34e-6
Z2       = 0.38e-6
WMIN     = 0.15e-6

PARTS    = ("bot", "sti", "gat")
PER_PART = ("cjor", "vbir", "p", "phig", "idsatr", "csrh", "ctat", "mefftat", "cbbt", "fbbtr", "stfbbt",
            "vbr", "pbr")
SINGLE   = ("trj", "imax", "frev", "xjunsti", "xjungat", "swjuncap", "swjunexp", "swjunasym", "swgeo",
            "swigate", "iginvlw", "igovw", "igovdw", "wot", "wvaro", "wvarl", "wvarw", "dta")
WANTED   = SINGLE + tuple(f"{name}{part}" for name in PER_PART for part in PARTS)

LIB_LINE = re.compile(r"^\s*\.lib\s+(\S*" + re.escape(CORNERS) + r")\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PARAM    = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
ENTRY    = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


class JunctionError(Exception):
    """A card, corner or netlist from which no budget can be made."""


# ----------------------------------------------------------------------------
#  Card and corner
# ----------------------------------------------------------------------------


def corner_section(header):
    """Path of the hv corner library and the section named in a bench header."""
    found = LIB_LINE.findall(header)
    if len(found) != 1:
        raise JunctionError(f"the header names {len(found)} sections of {CORNERS}, not one")
    return Path(found[0][0]), found[0][1]


def corner_params(text, section):
    """The .param values of one .LIB section of the corner library."""
    match = re.search(rf"^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise JunctionError(f"{CORNERS} holds no section {section}")
    values = {}
    for name, raw in PARAM.findall(match[1]):
        try:
            values[name.lower()] = float(raw)
        except ValueError:
            raise JunctionError(f"{CORNERS} section {section}: {name} = {raw} is not a number") from None
    return values


def evaluate(expression, names):
    """A card value: a number, or + - * / of numbers and corner parameters."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise JunctionError(f"the card's value {expression!r} uses {node.id}, which no corner sets")
            return names[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            number = value(node.operand)
            return -number if isinstance(node.op, ast.USub) else number
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right}
            if isinstance(node.op, ast.Div):
                return left / right
            return operations[type(node.op)]
        raise JunctionError(f"the card's value {expression!r} is not a plain arithmetic expression")
    try:
        tree = ast.parse(expression.strip("'").strip(), mode="eval")
    except SyntaxError:
        raise JunctionError(f"the card's value {expression!r} cannot be read") from None
    return value(tree)


def read_card(text, model, names, sizes=((1e-6, 1e-6),)):
    """The junction parameters of one .model of the hv card, evaluated with the corner's names.

    The gate-current entries may hold l and w, so they are evaluated at each
    (w, l) of sizes."""
    start = re.search(rf"^\.model\s+{re.escape(model)}\s+psp103va\b", text, re.IGNORECASE | re.MULTILINE)
    if not start:
        raise JunctionError(f"{CARD} holds no .model {model} psp103va")
    end = re.search(r"^\.model\b", text[start.end():], re.IGNORECASE | re.MULTILINE)
    body = text[start.end():start.end() + end.start() if end else len(text)]
    entries = {name.lower(): raw for name, raw in ENTRY.findall(body.replace("\n+", " "))}
    if missing := [name for name in WANTED if name not in entries]:
        raise JunctionError(f"{model} in {CARD} gives no {', '.join(missing)}")
    gates = ("iginvlw", "igovw", "igovdw")
    card = {name: evaluate(entries[name], names) for name in WANTED if name not in gates}
    card |= {name: max(abs(evaluate(entries[name], names | {"w": w, "l": l})) for w, l in sizes)
             for name in gates}

    # what the budget leaves out must be absent from the card
    if card["swjuncap"] != 3 or card["swjunexp"] != 0 or card["swjunasym"] != 0 or card["swgeo"] != 1:
        raise JunctionError(f"{model}: the budget reads swjuncap 3, swjunexp 0, swjunasym 0 and swgeo 1 only")
    if card["swigate"] and any(card[name] for name in ("iginvlw", "igovw", "igovdw")):
        raise JunctionError(f"{model} gives gate current, which the budget leaves out")
    return card


def load_cards(header, sizes=((1e-6, 1e-6),)):
    """Junction parameters of both hv devices at the corner that the header names."""
    path, section = corner_section(header)
    try:
        names = corner_params(path.read_text(), section)
        text = (path.parent / CARD).read_text()
    except OSError as error:
        raise JunctionError(f"cannot read the kit's model files: {error}") from None
    names |= {"pre_layout": 1.0, "rfmode": 0.0}
    return {device: Card(read_card(text, model, names, sizes), kind) for device, (model, kind) in MODELS.items()}


# ----------------------------------------------------------------------------
#  JUNCAP2
# ----------------------------------------------------------------------------


def expl(x):
    if abs(x) < SE05:
        return math.exp(x)
    if x < 0:
        return KE05 / p3(-SE05 - x)
    return p3(x - SE05) / KE05


def expl_low(x):
    return math.exp(x) if x > -SE05 else KE05 / p3(-SE05 - x)


def p3(u):
    return 1.0 + u * (1.0 + 0.5 * (u * (1.0 + u / 3.0)))


def hyp2(x, x0, eps):
    return 0.5 * (x + x0 - math.sqrt((x - x0) ** 2 + 4.0 * eps * eps))


@dataclass
class Part:
    """One component of the diode (bottom, STI edge or gate edge) at the device temperature."""

    idsat:     float
    vbi:       float
    vbir:      float
    p:         float
    csrh:      float
    ctat:      float
    cbbt:      float
    ftd:       float
    wdepnulr:  float
    atat:      float
    btatpart:  float
    fbbt:      float
    vbr:       float
    pbr:       float
    fstop:     float
    slope:     float


class Card:
    """The junction parameters of one hv device and its channel type (+1 n, -1 p)."""

    def __init__(self, values, kind):
        self.values = values
        self.kind   = kind

    def parts(self, temp_c):
        v = self.values
        tkr = KELVIN + max(v["trj"], MINTEMP)
        tkd = max(temp_c + KELVIN + v["dta"], KELVIN + MINTEMP)
        auxt = tkd / tkr
        phitr, phitd = KBOL / QELE * tkr, KBOL / QELE * tkd
        alphaav = 1.0 - 1.0 / min(max(v["frev"], 10.0), 1e10)
        parts = {}
        for part in PARTS:
            phig = v[f"phig{part}"]
            phigr = phig - 7.02e-4 * tkr * tkr / (1108.0 + tkr)
            phigd = phig - 7.02e-4 * tkd * tkd / (1108.0 + tkd)
            ftd = auxt ** 1.5 * math.exp(0.5 * (phigr / phitr - phigd / phitd))
            vbir = max(v[f"vbir{part}"], VBILOW)
            ubi = vbir * auxt - 2.0 * phitd * math.log(ftd)
            cjor = max(v[f"cjor{part}"], 1e-12 if part == "bot" else 1e-18)
            depth = 1.0 if part == "bot" else max(v[f"xjun{part}"], 1e-9)
            delta_e = max(0.5 * phigd, phitd)
            pbr = max(v[f"pbr{part}"], 0.1)
            vbr = max(v[f"vbr{part}"], 0.1)
            fstop = 1.0 / (1.0 - alphaav ** pbr)
            parts[part] = Part(
                idsat    = max(v[f"idsatr{part}"], 0.0) * ftd * ftd,
                vbi      = ubi + phitd * math.log(1.0 + math.exp((VBILOW - ubi) / phitd)),
                vbir     = vbir,
                p        = min(max(v[f"p{part}"], 0.05), 0.95),
                csrh     = max(v[f"csrh{part}"], 0.0),
                ctat     = max(v[f"ctat{part}"], 0.0),
                cbbt     = max(v[f"cbbt{part}"], 0.0),
                ftd      = ftd,
                wdepnulr = depth * EPSSI / cjor,
                atat     = delta_e / phitd,
                btatpart = math.sqrt(32.0 * max(v[f"mefftat{part}"], 0.01) * MELE * QELE * delta_e ** 3) / (3.0 * HBAR),
                fbbt     = max(v[f"fbbtr{part}"] * (1.0 + v[f"stfbbt{part}"] * (tkd - tkr)), 0.0),
                vbr      = vbr,
                pbr      = pbr,
                fstop    = fstop,
                slope    = -(fstop * fstop * alphaav ** (pbr - 1.0)) * pbr / vbr,
            )
        return parts, phitd, phitr, alphaav

    def current(self, volts, temp_c, area, sti, gate):
        """Diode current in A from anode to cathode of one finger's junction of
        area m2, STI edge m and gate edge m, at volts from anode to cathode."""
        parts, phitd, phitr, alphaav = self.parts(temp_c)
        lengths = {"bot": area, "sti": sti, "gat": gate}
        imax = max(self.values["imax"], 1e-12)

        # instance set-up
        vmax = min(phitd * math.log(imax / (parts[part].idsat * lengths[part]) + 1.0)
                   if parts[part].idsat * lengths[part] > 0 else VMAXBIG for part in PARTS)
        exp_vmax = expl(vmax / phitd)
        vbi2 = {part: parts[part].vbi for part in PARTS}
        p2 = {part: parts[part].p for part in PARTS}
        vbir2 = {part: parts[part].vbir for part in PARTS}
        for part in PARTS:
            if lengths[part] == 0.0:
                others = [other for other in PARTS if other != part]
                vbi2[part] = sum(parts[other].vbi for other in others)
                p2[part] = 0.9 * min(parts[other].p for other in others)
                vbir2[part] = sum(parts[other].vbir for other in others)
        vbimin = min(vbi2.values())
        vch = vbimin * EPSCH
        vfmin = vbimin * (1.0 - GRADE_A ** (-1.0 / max(p2.values())))
        vbbtlim = min(vbir2.values()) - DVBI
        if not any(lengths.values()):
            return 0.0

        # voltage-dependent terms
        if volts < vmax:
            zinv = expl(0.5 * volts / phitd)
            idmult = zinv * zinv
        else:
            idmult = (1.0 + (volts - vmax) / phitd) * exp_vmax
            zinv = math.sqrt(idmult)
        idmult -= 1.0
        z = 1.0 / zinv
        if volts > 0.0:
            two_psistar = 2.0 * phitd * math.log(2.0 + z + math.sqrt((z + 1.0) * (z + 3.0)))
        else:
            root = math.sqrt((1.0 + zinv) * (1.0 + 3.0 * zinv))
            two_psistar = -volts + 2.0 * phitd * math.log(2.0 * zinv + 1.0 + root)
        vjsrh = hyp2(volts, vbimin - two_psistar, phitd)
        vbbt = hyp2(volts, vbbtlim, phitr)
        vav = hyp2(volts, 0.0, EPSAV)
        total = 0.0
        for part in PARTS:
            if lengths[part]:
                total += lengths[part] * component(parts[part], volts, idmult, zinv, two_psistar, vjsrh, vbbt, vav,
                                                   alphaav)
        return total


def component(part, volts, idmult, zinv, two_psistar, vjsrh, vbbt, vav, alphaav):
    """Current density of one component, as the juncapfunction macro."""
    ideal = part.idsat * idmult
    srh = tat = bbt = 0.0
    one_minus_p = 1.0 - part.p
    if part.csrh or part.ctat:
        vbi_minus = part.vbi - vjsrh
        step = 1.0 - math.sqrt(1.0 - two_psistar / vbi_minus)
        dw = 0.0 if part.p == 0.5 else (step * step * math.log(step) / (1.0 - step) + step) * (1.0 - 2.0 * part.p)
        wsrh = step + dw
        wdep = part.wdepnulr * (vbi_minus / part.vbir) ** part.p
        asrh = part.ftd * ((zinv - 1.0) * wdep)
        srh = part.csrh * asrh * wsrh
    if part.ctat:
        btat = part.btatpart * (wdep * one_minus_p / vbi_minus)
        ratio = 2.0 / 3.0 * part.atat / btat
        before = ratio * ratio
        umax = math.sqrt(before * before / (before * before + 1.0))
        root = math.sqrt(abs(umax))
        power = umax * root
        wgamma = (1.0 + btat * power) ** (-part.p / one_minus_p)
        wtat = wsrh * wgamma / (wsrh + wgamma)
        ktat = math.sqrt(0.375 * (btat / root))
        ltat = 2.0 * (ratio * root) - umax
        mtat = part.atat * ratio * root - part.atat * umax + 0.5 * (btat * power)
        gammamax = SQRTPI * 0.5 * (part.atat * erfc_exp((ltat - 1.0) * ktat, mtat) / ktat)
        tat = part.ctat * (asrh * gammamax * wtat)
    if part.cbbt:
        fmaxr = (part.vbir - vbbt) / part.wdepnulr / ((part.vbir - vbbt) / part.vbir) ** part.p / one_minus_p
        bbt = part.cbbt * (volts * fmaxr * fmaxr * expl(-part.fbbt / fmaxr))
    if part.vbr > VBRMAX:
        breakdown = 1.0
    elif vav > -alphaav * part.vbr:
        breakdown = 1.0 / (1.0 - abs(vav / part.vbr) ** part.pbr)
    else:
        breakdown = part.fstop + (vav + alphaav * part.vbr) * part.slope
    return (ideal + srh + tat + bbt) * breakdown


def erfc_exp(y, m):
    """erfc(y) exp(m), the approximation of calcerfcexpmtat."""
    perfc = SQRTPI * AERFC
    berfc = (-5.0 * AERFC + 6.0 - perfc ** -2.0) / 3.0
    cerfc = 1.0 - AERFC - berfc
    terfc = 1.0 / (1.0 + perfc * abs(y))
    positive = (AERFC * terfc + berfc * terfc ** 2 + cerfc * terfc ** 3) * expl_low(-y * y + m)
    return positive if y > 0.0 else 2.0 * expl_low(m) - positive


# ----------------------------------------------------------------------------
#  Devices of the netlist
# ----------------------------------------------------------------------------


@dataclass
class Device:
    name:   str
    model:  str
    nets:   tuple           # drain, gate, source, bulk
    w:      float           # m
    l:      float           # m
    ng:     int
    m:      float

    def geometry(self, card):
        """Bottom area, STI edge and gate edge of one finger's junction, and the count of fingers."""
        per = max(self.w / self.ng, WMIN)
        if self.ng % 2:
            area = per * (Z1 + (self.ng - 1) / 2 * Z2)
            perimeter = 2 * (per * ((self.ng - 1) / 2 + 1) + Z1 + (self.ng - 1) / 2 * Z2)
        else:
            raise JunctionError(f"{self.name}: ng = {self.ng}; the budget holds the odd-finger geometry only")
        v = card.values
        width = self.w / self.ng
        wod = v["wvaro"] * (1.0 + v["wvarl"] * LEN / self.l) * (1.0 + v["wvarw"] * WEN / width)
        edge = max(width + wod - 2.0 * v["wot"], 1e-9)
        return area / self.ng, max(perimeter / self.ng - edge, 0.0), edge, self.m * self.ng


UNIT    = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "": 1.0}
SIZE    = re.compile(r"^([0-9.eE+-]+?)(u|n|p)?$")
KEYWORD = re.compile(r"^(\w+)=(\S+)$")


def number(text, line):
    match = SIZE.match(text)
    if not match:
        raise JunctionError(f"{text!r} is not a size in: {line}")
    try:
        return float(match[1]) * UNIT[match[2] or ""]
    except ValueError:
        raise JunctionError(f"{text!r} is not a size in: {line}") from None


def subckt_devices(text, name):
    """The hv transistors of one .subckt of a netlist."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    try:
        start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\s", line, re.I))
    except StopIteration:
        raise JunctionError(f"the netlist holds no .subckt {name}") from None
    devices = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return devices
        if line.lower().startswith(".subckt"):
            break
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6 or words[5] not in MODELS:
            continue
        keys = {}
        for word in words[6:]:
            match = KEYWORD.match(word)
            if not match:
                raise JunctionError(f"{word!r} is no key=value in: {line}")
            keys[match[1].lower()] = match[2]
        if {"as", "ad", "ps", "pd"} & set(keys):
            raise JunctionError(f"{words[0]} gives its own junction geometry, which the budget does not read: {line}")
        if not {"w", "l"} <= set(keys):
            raise JunctionError(f"{words[0]} gives no w and l: {line}")
        try:
            fingers, count = int(keys.get("ng", "1")), float(keys.get("m", "1"))
        except ValueError:
            raise JunctionError(f"{words[0]} gives an unreadable ng or m: {line}") from None
        devices.append(Device(words[0], words[5], tuple(net.upper() for net in words[1:5]),
                              number(keys["w"], line), number(keys["l"], line), fingers, count))
    raise JunctionError(f".subckt {name} has no .ends")


# ----------------------------------------------------------------------------
#  Budget
# ----------------------------------------------------------------------------


def budget(devices, cards, volts, temp_c, nodes):
    """Current in A leaving each of nodes through the junctions of devices.

    volts maps every net of the devices to its voltage. A junction whose two
    ends lie on the same net carries nothing and is skipped."""
    leaving = {node: 0.0 for node in nodes}
    for device in devices:
        card = cards[device.model]
        area, sti, gate, count = device.geometry(card)
        drain, _, source, bulk = device.nets
        for terminal in (drain, source):
            if terminal == bulk or not ({terminal, bulk} & set(nodes)):
                continue
            try:
                diffusion, well = volts[terminal], volts[bulk]
            except KeyError as missing:
                raise JunctionError(f"{device.name}: no voltage for net {missing}") from None

            # anode is the p side
            anode, cathode = (well, diffusion) if card.kind > 0 else (diffusion, well)
            current = count * card.current(anode - cathode, temp_c, area, sti, gate)
            flow = -current if card.kind > 0 else current
            if terminal in leaving:
                leaving[terminal] += flow
            if bulk in leaving:
                leaving[bulk] -= flow
    return leaving
