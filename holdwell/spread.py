# -----------------------------------------------------------------------------
# spread.py    Mismatch spreads of the model from shifted devices
# -----------------------------------------------------------------------------

import ast
import math
import operator
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from holdwell import model, tone
from holdwell.model import PATHS, ModelError
from holdwell.sampling import (CLOCK, PATH, SamplingError, crossings,
                               logic_threshold, reset_release, rising_edges)
from holdwell.spectrum import analyse

# ---- kit mismatch, sg13_hv devices and cap_cmim ------------------------------------------
# Threshold sigma is A / sqrt(W L) with W L in um2; length sigma is absolute.
# A length error moves a switch's channel charge by dL / L, which is counted as
# the threshold shift that moves it as far, Vov dL / L, and a gate's delay by
# the shift Vov dL / (2 L) of square-law current.
VT_AREA   = {"nmos": 7.0e-3, "pmos": 4.5e-3}    # V um
LENGTH    = 3e-9                                # m
CAP_AREA  = 0.01                                # relative, um
VT_NOMINAL = 0.7                                # V, hv devices with some body effect
CHANNEL   = 0.8                                 # V, top plates and input in track
CH_UNITS  = 4
CH_SIDE   = 12.86                               # um

RESET_SAMPLES = 2
END_READING   = 0.99
SLOT_PERIODS  = 2


def gate_shift(flavour, width, length, vdd):
    """Kit sigma of a logic device as a gate shift (V), width and length in um.
    The length error counts as the gate shift that moves the square-law current
    at full overdrive as far, (vdd - VT) dL / (2 L). Fingers of one instance
    share one draw, so width is that of the whole instance."""
    threshold = VT_AREA[flavour] / math.sqrt(width * length)
    current = (vdd - VT_NOMINAL) * LENGTH / (2.0 * length * 1e-6)
    return math.hypot(threshold, current)


@dataclass(frozen=True)
class Kind:
    """Matched devices of one path's positive side, found in the netlist.
    Nets are named as in path A; path B's have _b for _a and the B plates."""
    name:     str
    model:    str             # nmos or pmos
    gate:     str             # gate net
    terminals: tuple          # drain and source nets, either order
    width:    float           # um
    length:   float           # um
    count:    int             # instances per side
    level:    float           # V, channel potential when the charge leaves
    sides:    int = 2         # 2: one set a side; 1: one set a path
    path:     str = "A"       # the path whose devices are shifted

    def net(self, name):
        if self.path == "A":
            return name
        if name == "topap":
            return "topbp"
        if name.startswith("xpatha_"):
            return "xpathb_" + name[len("xpatha_"):]
        if name.endswith("_a"):
            return name[:-2] + "_b"
        return name

    @property
    def gate_net(self):
        return self.net(self.gate)

    @property
    def terminal_nets(self):
        return tuple(self.net(name) for name in self.terminals)

    @property
    def scale(self):
        """From the shift of the whole kind to one device set's sigma."""
        return math.sqrt(self.sides / self.count)

    def sigma(self, vdd):
        threshold = VT_AREA[self.model] / math.sqrt(self.width * self.length)
        if self.model == "nmos":
            overdrive = vdd - self.level - VT_NOMINAL
        else:
            overdrive = self.level - VT_NOMINAL
        overdrive = max(overdrive, 0.05)
        charge = overdrive * LENGTH / (self.length * 1e-6)
        return math.hypot(threshold, charge)


KINDS = (
    Kind("tg_n",    "nmos", "tg_a",   ("inp", "topap"),          8.0, 0.45, 12, CHANNEL),
    Kind("tg_p",    "pmos", "tgb_a",  ("inp", "topap"),          8.0, 0.40, 5,  CHANNEL),
    Kind("dummy_n", "nmos", "tgb_a",  ("topap", "topap"),        8.0, 0.45, 6,  CHANNEL),
    Kind("dummy_p", "pmos", "tg_a",   ("topap", "topap"),        4.0, 0.40, 5,  CHANNEL),
    Kind("m7_n",    "nmos", "aux_a",  ("topap", "xpatha_auxp"),  4.0, 0.45, 2,  CHANNEL),
    Kind("m7_p",    "pmos", "auxb_a", ("topap", "xpatha_auxp"),  4.0, 0.40, 2,  CHANNEL),
    Kind("m0",      "nmos", "cut_a",  ("xpatha_botp", "xpatha_botn"), 5.0, 0.45, 4, 0.0, sides=1),
    Kind("mux",     "nmos", "mux_a",  ("topap", "gp"),           5.0, 0.45, 2,  CHANNEL),
)
# Three kinds are shifted on path B, each in the same slot as one on path A:
# path B samples one period after path A, so such a slot reads one kind on
# each path. The two paths are drawn alike, so a kind's effect on B stands for
# its effect on A. The mux switch stays on path A in the last slot: its gate
# steps couple into the buffer gates, which the other path drives while they
# happen, so path B's readings of that slot and the one before it are not used.
# Seven slots in place of ten. Each slot is (kind on A, kind on B or None).
SLOTS = ("nominal",
         ("tg_n", "m7_n"), ("tg_p", "m7_p"), ("dummy_n", "m0"),
         ("dummy_p", None), ("mux", None),
         "nominal")


def on_path_b(slots):
    return tuple(slot[1] for slot in slots if isinstance(slot, tuple) and slot[1])


def placed(slots):
    return [name for slot in slots if isinstance(slot, tuple) for name in slot if name]


ON_PATH_B = on_path_b(SLOTS)
KINDS = tuple(replace(kind, path="B") if kind.name in ON_PATH_B else kind for kind in KINDS)
if sorted(placed(SLOTS)) != sorted(kind.name for kind in KINDS):
    raise ValueError("spread: every kind needs exactly one slot")


def slot_of(kind, slots=SLOTS):
    for index, slot in enumerate(slots):
        if isinstance(slot, tuple) and kind.name in slot:
            return index
    raise ModelError(f"spread: {kind.name} has no slot")

# Sampling edge of path A: each stage's input, its active device for the falling
# cut edge, and that device's size (um).
EDGE_STAGES = (
    ("xdut.xclkgen.sample_n_a",          "pmos", 4.0, 0.40),    # xcutoff pull-up
    ("xdut.xclkgen.xphases_a.cutoff",    "nmos", 2.0, 0.45),    # xcut1 pull-down
    ("xdut.xclkgen.xphases_a.cut1",      "pmos", 8.0, 0.40),    # xcut2 pull-up
    ("xdut.xclkgen.xphases_a.cut2",      "nmos", 8.0, 0.45),    # xcut3 pull-down, two fingers
)


# -----------------------------------------------------------------------------
# Phase drivers
# -----------------------------------------------------------------------------

PHASES          = "holdwell_phases"
CLOCK_GENERATOR = "holdwell_clkgen"
PHASE_INSTANCES = {"A": "xphases_a", "B": "xphases_b"}


@dataclass(frozen=True)
class Driver:
    """One device of a stage of holdwell_phases, the one that switches on the
    sampling edge, shifted in its own path's copy of the subcircuit."""
    name:     str
    instance: str             # cell instance in holdwell_phases
    device:   str             # device in that instance's cell
    model:    str             # nmos or pmos
    path:     str = "A"
    width:    float = 0.0     # um, read from the netlist
    length:   float = 0.0     # um
    count:    int = 1         # instances in parallel with the same nodes

    @property
    def scale(self):
        """One instance is shifted by its own sigma, and the stage's
        instances draw apart."""
        return math.sqrt(self.count)

    def sigma(self, vdd):
        if not (self.width > 0 and self.length > 0):
            raise ModelError(f"spread: no size read from the netlist for {self.name}")
        return gate_shift(self.model, self.width, self.length, vdd)


# Stages of the present holdwell_clkgen, with the device that switches on the
# sampling edge. The tgb chain takes two stages from tgoff, the tg chain three
# from tgoff through tgon. The last stages of aux and auxb are not shifted: in
# a run with them they moved the gain by 5.1 and 1.5 ppm and the cut edge by
# 0.006 and 0.012 ps, against 47 ppm and 0.40 ps of the largest shares, and
# within the 6 ppm and 0.02 ps that the two nominal slots moved.
DRIVERS = (
    # cut falls
    Driver("steer_n",   "xsteer",   "xna",  "nmos"),
    Driver("cutoff_p",  "xcutoff",  "xpa",  "pmos"),
    Driver("cut1_n",    "xcut1",    "xn",   "nmos"),
    Driver("cut2_p",    "xcut2",    "xp",   "pmos"),
    Driver("cut3_n",    "xcut3",    "xn",   "nmos"),
    # tg falls
    Driver("gap1_n",    "xgap1",    "xn",   "nmos"),
    Driver("tgoff_p",   "xtgoff",   "xp",   "pmos"),
    Driver("tgon_n",    "xtgona",   "xn",   "nmos", count=4),
    Driver("tg1_p",     "xtg1a",    "xp",   "pmos", count=4),
    Driver("tg2_n",     "xtg2a",    "xn",   "nmos", count=4),
    # tgb rises
    Driver("tgb1_n",    "xtgb1a",   "xn",   "nmos", count=4),
    Driver("tgb2_p",    "xtgb2a",   "xp",   "pmos", count=4),
)

# Slots of the level runs, paired as in SLOTS. A driver shifted on one path
# leaves the other path's sample alone, because that path's edges and held
# value come from its own copy of the chains. The held swing still settles for
# some 100 ns after the reset samples (2.8e-4 low on path A in the first slot
# after them, which the zero-input deck does not see), so three settle slots
# come before the first nominal one and are not read.
# Of the kinds, TG NMOS, dummy NMOS and M0 are shifted, whose shares (38, 12
# and 47 ppm) stood clear of the 6 ppm that the nominal slots moved. The rest
# (M7 NMOS and PMOS, TG PMOS, dummy PMOS) moved the gain by 6.4 ppm and less,
# and all together the per-path gain sigma by 0.4 %. The mux switch was not
# tried at the level deck's tolerance, because it needs two slots without a
# path B partner.
LEVEL_SLOTS = ("settle", "settle", "settle", "nominal",
               ("steer_n", "cutoff_p"), ("cut1_n", "cut2_p"), ("cut3_n", "gap1_n"),
               ("tgoff_p", "tgon_n"), ("tg1_p", "tg2_n"), ("tgb1_n", "tgb2_p"),
               ("tg_n", "m0"), ("dummy_n", None),
               "nominal")

LEVEL_KINDS   = tuple(replace(kind, path="B" if kind.name in on_path_b(LEVEL_SLOTS) else "A")
                      for kind in KINDS if kind.name in placed(LEVEL_SLOTS))
LEVEL_DRIVERS = tuple(replace(driver, path="B" if driver.name in on_path_b(LEVEL_SLOTS) else "A")
                      for driver in DRIVERS)
LEVEL_ENTRIES = LEVEL_KINDS + LEVEL_DRIVERS
if sorted(placed(LEVEL_SLOTS)) != sorted(entry.name for entry in LEVEL_ENTRIES):
    raise ValueError("spread: every driver and level kind needs exactly one slot")


# -----------------------------------------------------------------------------
# Netlist with shift sources
# -----------------------------------------------------------------------------

DEVICE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_(nmos|pmos)\b(.*)$",
                    re.IGNORECASE)


def shifted_netlist(text, kinds=KINDS, drivers=()):
    """Each kind's gates behind a source of its own, set by .param shift_NAME
    and the slot times on_NAME and off_NAME. With drivers, each path also has
    a copy of holdwell_phases of its own, in which each of its drivers' devices
    has such a source."""
    text = _shift_kinds(text, kinds)
    if drivers:
        text = _shift_drivers(text, drivers)
    return text


def _source(name, gate):
    return (f"vshift_{name} {gate}_{name} {gate} "
            f"pwl(0 0 {{on_{name}}} 0 {{on_{name}+1n}} {{shift_{name}}} "
            f"{{off_{name}}} {{shift_{name}}} {{off_{name}+1n}} 0)")


def _shift_kinds(text, kinds):
    lines = text.splitlines()
    found = {kind.name: 0 for kind in kinds}
    sources = {}
    out = []
    subckt = None
    for line in lines:
        header = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if header:
            subckt = header.group(1)
        match = DEVICE.match(line)
        if match and subckt in ("holdwell_core", "holdwell_mux"):
            name, drain, gate, source, bulk, flavour, rest = match.groups()
            for kind in kinds:
                if (flavour.lower() == kind.model and gate == kind.gate_net
                        and sorted((drain, source)) == sorted(kind.terminal_nets)):
                    gate = f"{kind.gate_net}_{kind.name}"
                    found[kind.name] += 1
                    sources.setdefault(subckt, []).append(kind)
                    line = f"{name} {drain} {gate} {source} {bulk} sg13_hv_{flavour}{rest}"
                    break
        if re.match(r"^\.ends\b", line, re.IGNORECASE) and subckt in sources:
            for kind in dict.fromkeys(sources[subckt]):
                out.append(_source(kind.name, kind.gate_net))
            subckt = None
        out.append(line)
    wrong = {name: count for name, count in found.items()
             if count != next(kind.count for kind in kinds if kind.name == name)}
    if wrong:
        listing = ", ".join(f"{name} {count}" for name, count in wrong.items())
        raise ModelError(f"spread: instance counts in the netlist differ from the plan ({listing})")
    return "\n".join(out) + "\n"


# ---- statements and subcircuits ---------------------------------------------------------
INLINE           = re.compile(r"(^|\s)[$;].*$")
ASSIGNMENT       = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}=]+)")
FIRST_ASSIGNMENT = re.compile(r"(\w+\s*=|\bparams:)", re.IGNORECASE)


@dataclass(frozen=True)
class Statement:
    first: int          # index of its first line
    last:  int          # index of its last continuation line
    text:  str          # continuations joined, inline comments cut

    @property
    def words(self):
        """Names and nodes ahead of the first parameter."""
        match = FIRST_ASSIGNMENT.search(self.text)
        return (self.text[:match.start()] if match else self.text).split()

    @property
    def parameters(self):
        match = FIRST_ASSIGNMENT.search(self.text)
        tail = self.text[match.start():] if match else ""
        return {name.lower(): value for name, value in ASSIGNMENT.findall(tail)}


def statements(lines):
    """The statements of a netlist, comment lines left out."""
    out = []
    for index, line in enumerate(lines):
        code = INLINE.sub("", line).strip()
        if not code or code.startswith("*"):
            continue
        if code.startswith("+") and out:
            out[-1] = Statement(out[-1].first, index, f"{out[-1].text} {code[1:].strip()}")
        else:
            out.append(Statement(index, index, code))
    return out


def subcircuits(found):
    """Statements of each subcircuit by its lower-case name, .subckt and .ends
    included, and the statements outside every subcircuit under None."""
    blocks, name = {None: []}, None
    for statement in found:
        words = statement.text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            name = words[1].lower()
            blocks[name] = [statement]
        elif keyword == ".ends" and name is not None:
            blocks[name].append(statement)
            name = None
        else:
            blocks[name].append(statement)
    return blocks


# ---- values -------------------------------------------------------------------------------
TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<unit>meg|[fpnumkg])?"
                   r"(?![\w.])|(?P<name>[a-z_]\w*)|(?P<symbol>[-+*/()]))", re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, scope):
    """A netlist value, a number with its scale letter or an {expression} of
    numbers and names of scope, as a float."""
    expression = text.strip()
    if expression.startswith("{") and expression.endswith("}"):
        expression = expression[1:-1]
    python, position = [], 0
    while position < len(expression.rstrip()):
        match = TOKEN.match(expression, position)
        if not match or match.end() == position:
            raise ModelError(f"spread: cannot read the value {text!r}")
        position = match.end()
        if match.group("number"):
            unit = (match.group("unit") or "").lower()
            python.append(repr(float(match.group("number")) * tone.SCALE[unit]))
        elif match.group("name"):
            name = match.group("name").lower()
            if name not in scope:
                raise ModelError(f"spread: {name} in the value {text!r} is not a known parameter")
            python.append(repr(scope[name]))
        else:
            python.append(match.group("symbol"))
    try:
        return float(_arithmetic(ast.parse(" ".join(python), mode="eval").body))
    except (SyntaxError, ValueError, ZeroDivisionError):
        raise ModelError(f"spread: cannot read the value {text!r}") from None


def _arithmetic(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_arithmetic(node.operand))
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_arithmetic(node.left), _arithmetic(node.right))
    raise ValueError(node)


def _parameters(found, scope=None):
    """Values of the .param statements among found, in order, over scope."""
    scope = dict(scope or {})
    for statement in found:
        if statement.text.split()[0].lower() == ".param":
            for name, value in ASSIGNMENT.findall(statement.text):
                scope[name.lower()] = evaluate(value, scope)
    return scope


# ---- driver devices -----------------------------------------------------------------------
@dataclass(frozen=True)
class Device:
    """One device of a cell instance written out."""
    name:  str          # instance name, then the cell's name of the device
    own:   str          # the cell's name of the device, lower case
    nodes: tuple        # drain, gate, source, bulk
    model: str          # nmos or pmos
    sizes: dict         # numeric values of w, l, ng and the rest

    @property
    def gate(self):
        return self.nodes[1]

    def line(self, gate):
        drain, _, source, bulk = self.nodes
        values = " ".join(f"{key}={value:.12g}" for key, value in self.sizes.items())
        return f"{self.name} {drain} {gate} {source} {bulk} sg13_hv_{self.model} {values}"


@dataclass(frozen=True)
class Expansion:
    """One cell instance of holdwell_phases as its devices."""
    statement: Statement
    devices:   tuple

    def device(self, own):
        return next((device for device in self.devices if device.own == own.lower()), None)


def _cell(blocks, name, instance):
    block = blocks.get(name.lower())
    if block is None:
        raise ModelError(f"spread: cell {name} of {instance} is not in the netlist")
    devices = []
    for statement in block[1:-1]:
        match = DEVICE.match(statement.text)
        if not match:
            raise ModelError(f"spread: cell {name} holds {statement.text!r}, "
                             f"which cannot be written out as devices")
        devices.append(match.groups())
    return block[0].words[2:], block[0].parameters, devices


def _expand(statement, blocks, scope):
    """The instance's devices, with its nodes and numeric sizes."""
    words = statement.words
    name, nodes, cell = words[0], words[1:-1], words[-1]
    ports, defaults, devices = _cell(blocks, cell, name)
    if len(nodes) != len(ports):
        raise ModelError(f"spread: {name} has {len(nodes)} nodes, cell {cell} has {len(ports)}")
    values = {key: evaluate(value, {}) for key, value in defaults.items()}
    for key, value in statement.parameters.items():
        if key not in values:
            raise ModelError(f"spread: {name} sets {key}, which cell {cell} does not take")
        values[key] = evaluate(value, scope)

    # nets inside the cell take the instance's name in front
    nets = dict(zip(ports, nodes))
    out = []
    for own, drain, gate, source, bulk, flavour, rest in devices:
        mapped = tuple(nets.get(net, net if net == "0" else f"{name}_{net}")
                       for net in (drain, gate, source, bulk))
        sizes = {key.lower(): evaluate(value, values) for key, value in ASSIGNMENT.findall(rest)}
        out.append(Device(f"{name}_{own}", own.lower(), mapped, flavour.lower(), sizes))
    return Expansion(statement, tuple(out))


def _driver_devices(lines, drivers):
    """Each driver with its device's size, and each instance that holds a
    driver, written out."""
    blocks = subcircuits(statements(lines))
    if PHASES not in blocks:
        raise ModelError(f"spread: no subcircuit {PHASES} in the netlist")
    phases = blocks[PHASES]
    scope = _parameters(phases[1:-1], _parameters(blocks[None]))
    instances = {statement.words[0].lower(): statement for statement in phases[1:-1]}
    expansions, sized = {}, []
    for driver in drivers:
        key = driver.instance.lower()
        if key not in instances:
            raise ModelError(f"spread: instance {driver.instance} of {driver.name} is not in "
                             f"{PHASES} of the netlist")
        statement = instances[key]
        parallel = [other for other in instances.values()
                    if other.words[1:] == statement.words[1:]
                    and other.parameters == statement.parameters]
        if len(parallel) != driver.count:
            raise ModelError(f"spread: {driver.instance} of {driver.name} has {len(parallel)} "
                             f"instances in parallel, the driver table has {driver.count}")
        if key not in expansions:
            expansions[key] = _expand(statement, blocks, scope)
        device = expansions[key].device(driver.device)
        if device is None:
            raise ModelError(f"spread: the cell of {driver.instance} has no device "
                             f"{driver.device} for {driver.name}")
        if device.model != driver.model:
            raise ModelError(f"spread: {driver.instance} device {driver.device} is "
                             f"{device.model}, the driver table has {driver.model} for {driver.name}")
        if "w" not in device.sizes or "l" not in device.sizes:
            raise ModelError(f"spread: {driver.instance} device {driver.device} has no w and l")
        sized.append(replace(driver, width=device.sizes["w"] * 1e6,
                             length=device.sizes["l"] * 1e6))
    return tuple(sized), expansions, blocks


def driver_sizes(text, drivers=LEVEL_DRIVERS):
    """The drivers with the width and length of their devices in the netlist."""
    sized, _, _ = _driver_devices(text.splitlines(), drivers)
    return sized


def _splice(lines, start, stop, replaced):
    """Lines start to stop, each statement of replaced by its new lines."""
    out, index = [], start
    while index < stop:
        if index in replaced:
            last, new = replaced[index]
            out += new
            index = last + 1
        else:
            out.append(lines[index])
            index += 1
    return out


def _phases_copy(lines, phases, expansions, drivers, path):
    name = f"{PHASES}_{path.lower()}"
    header, ends = phases[0], phases[-1]
    mine = [driver for driver in drivers if driver.path == path]
    replaced = {}
    for key in dict.fromkeys(driver.instance.lower() for driver in mine):
        expansion = expansions[key]
        chosen = {driver.device.lower(): driver for driver in mine
                  if driver.instance.lower() == key}
        new = [device.line(f"{device.gate}_{chosen[device.own].name}" if device.own in chosen
                           else device.gate) for device in expansion.devices]
        replaced[expansion.statement.first] = (expansion.statement.last, new)
    parameters = "".join(f" {key}={value}" for key, value in header.parameters.items())
    body = _splice(lines, header.last + 1, ends.first, replaced)
    sources = [_source(driver.name, expansions[driver.instance.lower()].device(driver.device).gate)
               for driver in mine]
    return [f".subckt {name} {' '.join(header.words[2:])}{parameters}", *body, *sources,
            f".ends {name}"]


def _shift_drivers(text, drivers):
    lines = text.splitlines()
    sized, expansions, blocks = _driver_devices(lines, drivers)
    phases = blocks[PHASES]
    copies = []
    for path in PHASE_INSTANCES:
        copies += ["", *_phases_copy(lines, phases, expansions, sized, path)]

    # each phases instance of the clock generator onto its path's copy
    clock = blocks.get(CLOCK_GENERATOR)
    if clock is None:
        raise ModelError(f"spread: no subcircuit {CLOCK_GENERATOR} in the netlist")
    instances = {statement.words[0].lower(): statement for statement in clock[1:-1]}
    replaced = {}
    for path, instance in PHASE_INSTANCES.items():
        statement = instances.get(instance)
        if statement is None or statement.words[-1].lower() != PHASES:
            raise ModelError(f"spread: no instance {instance} of {PHASES} in "
                             f"{CLOCK_GENERATOR} of the netlist")
        parameters = "".join(f" {key}={value}" for key, value in statement.parameters.items())
        words = [*statement.words[:-1], f"{PHASES}_{path.lower()}"]
        replaced[statement.first] = (statement.last, [" ".join(words) + parameters])

    after = phases[-1].last + 1
    out = (_splice(lines, 0, after, replaced) + copies
           + _splice(lines, after, len(lines), replaced))
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Timing and input of the spread decks
# -----------------------------------------------------------------------------

SOURCE = re.compile(r"^\s*(vsigp|vsign)\s+\S+\s+0\s+dc\s+(\S+)\s*$", re.IGNORECASE)
POLARITIES = (1, -1)


@dataclass(frozen=True)
class Bench:
    """Clock, reset and input of the spread deck."""
    period:  float      # s
    delay:   float      # s, first clock edge
    release: float      # s, reset released
    common:  float      # V, input common mode of both sides


@dataclass(frozen=True)
class LevelBench(Bench):
    """The level deck, whose differential input is plus in one run and
    minus in the other."""
    plus:    float = 0.0    # V
    minus:   float = 0.0    # V


def _deck_values(root, deck):
    decks, pending = [], [deck]
    while pending:
        name = pending.pop(0)
        decks.append(name)
        for line in (root / name).read_text().splitlines():
            match = tone.INCLUDE.match(line)
            if match and match.group(1) != tone.BLOCKS:
                pending.append(match.group(1))
    values = tone.deck_parameters(*decks, root=root)
    missing = [name for name in ("period", "delay", "release") if name not in values]
    if missing:
        raise ModelError(f"{deck}: no numeric .param {', '.join(missing)}")
    sources = {}
    for name in decks:
        for line in (root / name).read_text().splitlines():
            match = SOURCE.match(line)
            if match:
                sources[match.group(1).lower()] = (match.group(2), name)
    if set(sources) != {"vsigp", "vsign"}:
        raise ModelError(f"{deck}: no dc sources vsigp and vsign on the input")
    return values, sources


def read_bench(root=None, deck=None):
    """Bench values from the spread deck and the files it includes, leaving
    out the cell files, which signoff replaces."""
    root = tone.ROOT if root is None else Path(root)
    deck = tone.SPREAD if deck is None else deck
    values, sources = _deck_values(root, deck)
    levels = {source: _level(text, values, name) for source, (text, name) in sources.items()}
    if levels["vsigp"] != levels["vsign"]:
        raise ModelError(f"{deck}: input is not zero (vsigp {levels['vsigp']} V, "
                         f"vsign {levels['vsign']} V)")
    return Bench(period=values["period"], delay=values["delay"],
                 release=values["release"], common=levels["vsigp"])


def _level(text, values, deck):
    name = text.strip("{}")
    if text.startswith("{") and name in values:
        return values[name]
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{deck}: input level {text!r} is not a number") from None


def read_level_bench(root=None, deck=None):
    """Bench values of the level deck, whose sources follow .param polarity,
    which the command sets to 1 and -1."""
    root = tone.ROOT if root is None else Path(root)
    deck = tone.SPREAD_LEVEL if deck is None else deck
    values, sources = _deck_values(root, deck)
    inputs, commons = [], []
    for polarity in POLARITIES:
        scope = {**values, "polarity": float(polarity)}
        try:
            levels = {source: evaluate(text, scope) for source, (text, _) in sources.items()}
        except ModelError as error:
            raise ModelError(f"{deck}: {error}") from None
        inputs.append(levels["vsigp"] - levels["vsign"])
        commons.append(0.5 * (levels["vsigp"] + levels["vsign"]))
    plus, minus = inputs
    if not plus > 0 > minus:
        raise ModelError(f"{deck}: the input is not positive at polarity 1 and negative at "
                         f"polarity -1 ({plus:+.4g} V and {minus:+.4g} V)")
    if not math.isclose(commons[0], commons[1], abs_tol=1e-9):
        raise ModelError(f"{deck}: the input common mode follows the polarity")
    return LevelBench(period=values["period"], delay=values["delay"], release=values["release"],
                      common=commons[0], plus=plus, minus=minus)


def slot_windows(bench, kinds=KINDS, slots=SLOTS):
    """Sampling edge and shift window of each kind. Each kind is shifted
    around its path's sample of its slot, from the middle of the track
    before it to the middle of the next one. Path B's sample comes one
    period after path A's."""
    period = bench.period
    first = math.ceil((bench.release - bench.delay) / period) + RESET_SAMPLES
    windows = {}
    for kind in kinds:
        edge = bench.delay + (first + SLOT_PERIODS * slot_of(kind, slots) + (kind.path == "B")) * period
        windows[kind.name] = (edge, edge - period / 2, edge + 1.5 * period)
    stop = bench.delay + (first + SLOT_PERIODS * len(slots) + 1) * period
    return windows, stop


def slot_parameters(vdd, bench, kinds=KINDS, slots=SLOTS):
    windows, stop = slot_windows(bench, kinds, slots)
    lines = []
    for kind in kinds:
        _, on, off = windows[kind.name]
        lines.append(f".param shift_{kind.name} = {kind.sigma(vdd):.6g}")
        lines.append(f".param on_{kind.name} = {on:.6g}")
        lines.append(f".param off_{kind.name} = {off:.6g}")
    lines.append(f".param stop = {stop:.6g}")
    return "\n".join(lines) + "\n"


def check_windows(starts, period, bench, kinds=KINDS, slots=SLOTS):
    """Every shifted reading must fall inside its kind's window, from the
    sampling edge to the end reading, and no nominal sampling edge inside any."""
    windows, _ = slot_windows(bench, kinds, slots)
    for kind in kinds:
        sampled = starts[slot_of(kind, slots)] + (kind.path == "B") * period
        reading = sampled + END_READING * period
        _, on, off = windows[kind.name]
        if not on < sampled < reading < off:
            raise SamplingError(
                f"spread record: {kind.name} is read from {sampled * 1e9:.3f} to "
                f"{reading * 1e9:.3f} ns, outside its shift from {on * 1e9:.3f} to "
                f"{off * 1e9:.3f} ns (deck timing and record disagree)")
    for index, slot in enumerate(slots):
        if slot != "nominal":
            continue
        for lag in (0, 1):
            sampled = starts[index] + lag * period
            for name, (_, on, off) in windows.items():
                if on < sampled < off:
                    raise SamplingError(
                        f"spread record: nominal slot {index} is read from "
                        f"{sampled * 1e9:.3f} ns, inside the shift of {name} "
                        f"(deck timing and record disagree)")


# -----------------------------------------------------------------------------
# Effects of the shifts
# -----------------------------------------------------------------------------

OUTPUTS   = ("v(voutp)", "v(voutn)")
TOPS      = ("v(xdut.topap)", "v(xdut.topan)")
CUT       = "v(xdut.cut_a)"
CUT_LEVEL = 0.7
SPREAD_COLUMNS = (CLOCK, "v(rst_n)", PATH, *OUTPUTS, *TOPS, CUT,
                  *(f"v({stage})" for stage, *_ in EDGE_STAGES))


@dataclass(frozen=True)
class Spreads:
    """One-sigma spreads of each path, summed in quadrature over the kinds."""
    offset:        float            # V, per path
    delay:         float            # s, per path
    gain:          float            # relative, per path
    offsets:       dict             # V, each kind's share of the offset sigma
    delays:        dict             # s, each stage's share of the delay sigma
    resolution:    float            # V, change between the two nominal slots, larger path
    gains:         dict = field(default_factory=dict)    # relative, each share of the gain sigma


def slot_samples(record, vdd, slots=SLOTS):
    """Clock edge of each slot, the period, and the held output of path A at
    the end of each slot's first period and of path B at the end of its second."""
    time = record.time
    threshold = logic_threshold(record, vdd)
    release = reset_release(record, threshold)
    edges = rising_edges(time, record[CLOCK], threshold)
    edges = edges[edges > release][RESET_SAMPLES:]
    need = SLOT_PERIODS * len(slots) + 1
    if len(edges) < need:
        raise SamplingError(f"spread record has {len(edges)} edges, {need} needed")
    period = float(np.median(np.diff(edges)))
    starts = edges[0:SLOT_PERIODS * len(slots):SLOT_PERIODS]
    readings, ends = {}, {}
    for path, lag in (("A", 0), ("B", 1)):
        ends[path] = starts + (lag + END_READING) * period
        names = np.where(np.interp(ends[path], time, record[PATH]) >= threshold, "B", "A")
        if np.any(names != path):
            raise SamplingError(f"spread record: a slot's reading {lag + 1} is not path {path}")
        readings[path] = (np.interp(ends[path], time, record[OUTPUTS[0]])
                          - np.interp(ends[path], time, record[OUTPUTS[1]]))
    return readings, starts, period, ends


def slot_readings(record, vdd):
    """Held output of each path in each slot, and the top plates' common mode."""
    readings, starts, period, ends = slot_samples(record, vdd)
    time = record.time
    common = 0.5 * (np.interp(ends["A"], time, record[TOPS[0]])
                    + np.interp(ends["A"], time, record[TOPS[1]]))
    return readings, float(np.mean(common)), starts, period


def edge_slopes(record, starts, vdd):
    """Slope of each sampling-edge stage's input where it crosses mid-supply,
    at the first nominal slot."""
    time = record.time
    slopes = []
    for stage, *_ in EDGE_STAGES:
        wave = record[f"v({stage})"]
        times = np.concatenate([crossings(time, wave, vdd / 2, rising=True),
                                crossings(time, wave, vdd / 2, rising=False)])
        near = times[np.abs(times - starts[0]) < 1e-9]
        if len(near) == 0:
            raise SamplingError(f"spread record: {stage} does not switch at the sampling edge")
        when = near[np.argmin(np.abs(near - starts[0]))]
        slope = np.gradient(wave, time)
        slopes.append(abs(float(np.interp(when, time, slope))))
    cut = record[CUT]
    falls = crossings(time, cut, CUT_LEVEL, rising=False)
    falls = falls[np.abs(falls - starts[0]) < 1e-9]
    if len(falls) == 0:
        raise SamplingError("spread record: cut_a does not fall at the sampling edge")
    cut_slope = abs(float(np.interp(falls[0], time, np.gradient(cut, time))))
    return slopes, cut_slope


def spreads(record, vdd, bench, parameters):
    """Spreads at the hold node, where the model adds them, from the held
    output of the spread record."""
    readings, top_common, starts, period = slot_readings(record, vdd)
    check_windows(starts, period, bench)
    nominal = [index for index, slot in enumerate(SLOTS) if slot == "nominal"]
    reference = {path: float(np.mean(values[nominal])) for path, values in readings.items()}

    # A hold-node shift reaches the output through the mux sharing and the
    # buffer, so each reading is divided by both before the sum.
    offsets = {}
    for kind in KINDS:
        effect = readings[kind.path][slot_of(kind)] - reference[kind.path]
        through = parameters.buffer.gain * (1.0 - parameters.path(kind.path).k)
        offsets[kind.name] = abs(effect) / through * math.sqrt(kind.sides / kind.count)

    # Ch units: the common-mode pedestal turns into an offset by the ratio of the sides
    unit = CAP_AREA / CH_SIDE
    ratio = unit * math.sqrt(2.0 / CH_UNITS)
    offsets["ch"] = abs(top_common - bench.common) * ratio

    # sampling edge: each stage's input-referred shift over its input slope
    slopes, cut_slope = edge_slopes(record, starts, vdd)
    delays = {}
    for (stage, flavour, width, length), slope in zip(EDGE_STAGES, slopes):
        delays[stage.rsplit(".", 1)[-1]] = gate_shift(flavour, width, length, vdd) / slope
    m0 = next(kind for kind in KINDS if kind.name == "m0")
    delays["m0"] = m0.sigma(vdd) / math.sqrt(m0.count) / cut_slope

    # gain: the sharing coefficient follows the top-plate load of each path
    gain = parameters.a.k * ratio

    return Spreads(
        offset     = math.sqrt(sum(value**2 for value in offsets.values())),
        delay      = math.sqrt(sum(value**2 for value in delays.values())),
        gain       = gain,
        offsets    = offsets,
        delays     = delays,
        resolution = max(abs(values[nominal[-1]] - values[nominal[0]])
                         for values in readings.values()),
    )


# -----------------------------------------------------------------------------
# Gain and cut edge from the level runs
# -----------------------------------------------------------------------------

CUT_B         = "v(xdut.cut_b)"
CUTS          = {"A": CUT, "B": CUT_B}
LEVEL_COLUMNS = (CLOCK, "v(rst_n)", PATH, *OUTPUTS, CUT, CUT_B)
EDGE_WINDOW   = 0.5         # of a period after the clock edge


@dataclass(frozen=True)
class LevelShares:
    """Each shifted device's share of its path's gain and delay sigma."""
    gains:            dict      # relative, every driver and level kind
    delays:           dict      # s, every driver
    gain_resolution:  float     # relative, nominal swing's change between the nominal slots
    delay_resolution: float     # s, nominal cut delay's change, either run


def edge_times(time, wave, threshold, rising=True):
    """Crossings of threshold. Each is read off the cubic of time against
    voltage through the two points either side of it, because a straight line
    between the simulator's points, some 10 ps apart on a cut edge, errs by up
    to a few tenths of a picosecond where the edge bends. Where those four
    points are not monotonic, or the cubic falls outside the crossed step, the
    line is kept."""
    wave = np.asarray(wave, dtype=float)
    if rising:
        index = np.flatnonzero((wave[:-1] < threshold) & (wave[1:] >= threshold))
    else:
        index = np.flatnonzero((wave[:-1] >= threshold) & (wave[1:] < threshold))
    out = np.empty(len(index))
    for position, step in enumerate(index):
        fraction = (threshold - wave[step]) / (wave[step + 1] - wave[step])
        out[position] = time[step] + fraction * (time[step + 1] - time[step])
        if step < 1 or step + 3 > len(wave):
            continue
        volts, times = wave[step - 1:step + 3], time[step - 1:step + 3]
        changes = np.diff(volts)
        if not (np.all(changes > 0) or np.all(changes < 0)):
            continue
        cubic = 0.0
        for j in range(4):
            others = [m for m in range(4) if m != j]
            weight = np.prod([(threshold - volts[m]) / (volts[j] - volts[m]) for m in others])
            cubic += weight * (times[j] - time[step])
        if 0.0 <= cubic <= time[step + 1] - time[step]:
            out[position] = time[step] + cubic
    return out


def cut_delays(record, starts, period, vdd):
    """Time from each slot's clock edge of each path to that path's cut
    falling through mid-supply."""
    time = record.time
    threshold = logic_threshold(record, vdd)
    clock = edge_times(time, record[CLOCK], threshold, rising=True)
    delays = {}
    for path, lag in (("A", 0), ("B", 1)):
        falls = edge_times(time, record[CUTS[path]], threshold, rising=False)
        values = []
        for start in starts + lag * period:
            edge = clock[np.argmin(np.abs(clock - start))]
            after = falls[(falls > edge) & (falls < edge + EDGE_WINDOW * period)]
            if len(after) == 0:
                raise SamplingError(f"spread level record: {CUTS[path]} does not fall within "
                                    f"half a period of the clock edge at {edge * 1e9:.3f} ns")
            values.append(after[0] - edge)
        delays[path] = np.array(values)
    return delays


def level_shares(plus, minus, vdd, bench, parameters, entries=LEVEL_ENTRIES, slots=LEVEL_SLOTS):
    """Gain and delay shares from the records of the level runs, the held
    swing from plus to minus referred to the hold node as the offsets are.
    Each slot is read against the nominal slots, interpolated to its time."""
    runs = []
    for record in (plus, minus):
        readings, starts, period, _ = slot_samples(record, vdd, slots)
        check_windows(starts, period, bench, entries, slots)
        runs.append((readings, cut_delays(record, starts, period, vdd)))
    nominal = [index for index, slot in enumerate(slots) if slot == "nominal"]

    swings, through = {}, {}
    for path in PATHS:
        swings[path] = runs[0][0][path] - runs[1][0][path]
        if not np.all(swings[path][nominal] > 0):
            raise SamplingError(f"spread level records: path {path} does not hold a higher "
                                f"output at the plus input than at the minus one")
        sampling = parameters.path(path)
        through[path] = (parameters.buffer.gain * (1.0 - sampling.k) * sampling.gain
                         * (bench.plus - bench.minus))
        if not through[path] > 0:
            raise ModelError(f"spread: path {path} has no positive gain to the output")

    gains, delays = {}, {}
    for entry in entries:
        index = slot_of(entry, slots)
        moved = _against_nominal(swings[entry.path], index, nominal)
        gains[entry.name] = abs(moved) / through[entry.path] * entry.scale
        if isinstance(entry, Driver):
            moved = [_against_nominal(cuts[entry.path], index, nominal) for _, cuts in runs]
            delays[entry.name] = abs(float(np.mean(moved))) * entry.scale

    return LevelShares(
        gains            = gains,
        delays           = delays,
        gain_resolution  = max(abs(float(swings[path][nominal[-1]] - swings[path][nominal[0]]))
                               / through[path] for path in PATHS),
        delay_resolution = max(abs(float(cuts[path][nominal[-1]] - cuts[path][nominal[0]]))
                               for _, cuts in runs for path in PATHS),
    )


def _against_nominal(values, index, nominal):
    return float(values[index] - np.interp(index, nominal, values[nominal]))


def measured(spreads, shares):
    """The spreads with gain and delay summed over the measured shares: the
    level runs' devices and the hold capacitors for the gain, the drivers and
    M0 for the delay."""
    gains = {**shares.gains, "ch": spreads.gain}
    delays = {**shares.delays, "m0": spreads.delays["m0"]}
    return replace(spreads,
                   gain   = math.sqrt(sum(value**2 for value in gains.values())),
                   delay  = math.sqrt(sum(value**2 for value in delays.values())),
                   gains  = gains,
                   delays = delays)


# -----------------------------------------------------------------------------
# Seeds of the model
# -----------------------------------------------------------------------------

def seeds(parameters, tone, spread, count, samples, cycles, seed):
    """SNDR and image of count mismatch draws of the model."""
    generator = np.random.default_rng(seed)
    sndr, image, offset = [], [], []
    for number in range(count):
        draws = generator.normal(size=(2, 3))
        paths = []
        for path, (z_offset, z_delay, z_gain) in zip((parameters.a, parameters.b), draws):
            paths.append(replace(path,
                                 offset=path.offset + spread.offset * z_offset,
                                 delay=path.delay + spread.delay * z_delay,
                                 gain=path.gain * (1.0 + spread.gain * z_gain)))
        drawn = replace(parameters, a=paths[0], b=paths[1])
        output = model.run(drawn, tone, samples, seed=seed + number + 1)
        spectrum = analyse(output, cycles)
        sndr.append(spectrum.sndr_db)
        image.append(10 ** (spectrum.image_dbc / 20))
        offset.append(model.dc_output(drawn, "A") - model.dc_output(drawn, "B"))
    image = np.array(image)
    return {
        "sndr_worst_db":    float(np.min(sndr)),
        "image_3sigma_dbc": 20 * math.log10(float(np.mean(image) + 3 * np.std(image))),
        "offset_mean_mv":   1e3 * float(np.mean(offset)),
        "offset_sigma_mv":  1e3 * float(np.std(offset)),
    }
