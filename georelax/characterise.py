import argparse
import itertools
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from georelax.symbolic import GROUND, PWELL, RAILS_AND_WELLS

GMIN = 1e-17
GMIN_CHECK = 1e-18
SLEW_LOW, SLEW_HIGH, DELAY_POINT = 0.4, 0.6, 0.5

# input slew between 40 and 60% of VDD in ns, and output load in pF
ACTIVE_SLEWS = (0.01, 0.03, 0.08, 0.2, 0.5)
ACTIVE_LOADS = (0.0005, 0.002, 0.006, 0.015, 0.04)
RETENTION_SLEWS = (0.01, 0.08, 0.5)
RETENTION_LOADS = (0.0005, 0.002, 0.006)

# SLP, SLPB in each mode
MODES = {"active": (0, 1), "retention1": (0, 0), "retention0": (1, 1), "deep": (1, 0)}
ARC_MODES = {"lpsr": ("active", "retention1", "retention0"), "keeper": ("active",), None: ("active",)}

# largest step of each transient of an arc, as a share of its length: the probe, and the window,
# edge run and far run of a grid point
PROBE_STEPS = 4000
WINDOW_STEPS = 1000
EDGE_STEPS = 2000
FAR_STEPS = 4000

# a probe edge, before the grid, must pass the far slew threshold within this time
PROBE_NS = {"active": 20.0, "retention1": 4000.0, "retention0": 4000.0}

# retention swing of the LPSR gates: the slow edge of every retention arc (a falling output in
# retention 1, a rising one in retention 0), from the opposite output, into the largest load of
# the retention grid, sampled at these times after the input's 50% point
SWING_SLEW = 0.08
SWING_LOAD = 0.006
SWING_NS = (10, 30, 100, 300, 1000, 3000, 10000, 30000, 100000, 1000000, 30000000)
SWING_EDGES = {"retention1": "fall", "retention0": "rise"}

# held states: the mode is entered from active mode, and the operating point starts from the
# node voltages at the end of the entry (and, as a check, a tenth of the way through it)
ENTRY_S = 0.03
EARLY_S = 0.003
SETTLE_LIMIT = 0.01

# one state of each cell is also run as a long transient, which must have settled and agree
# with the operating point
CHECK_S = 10.0
CHECK_AGREEMENT = 0.05

# BSIM4 instance quantities of every device at a held state, for the leakage split
DEVICE_QUANTITIES = ("id", "vds", "ibd", "ibs", "igidl", "igisl", "igs", "igd", "igb", "igcs", "igcd", "isub")

# what ngspice prints when Newton fails from the start point and it falls back to another method,
# and any error of a control line: a failed measure or let leaves the vector of the run before
FALLBACK = re.compile(r"gmin stepping|source stepping|transient op|singular matrix|timestep too small|"
                      r"iteration limit|simulation\(s\) aborted|no convergence|^\s*error\b", re.I)

KIT_PREFIX = "sky130_fd_sc_hd__"


class CharacteriseError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Description:
    name: str
    base: str
    output: str = ""
    function: str = ""
    inputs: list = field(default_factory=list)
    sleep: str = None
    power: str = "VPWR"
    switch: str = ""
    virtual: str = ""
    check: dict = None
    constants: dict = field(default_factory=dict)

    @property
    def controls(self):
        return ["SLP", "SLPB"] if self.sleep else []

    @property
    def leakage_modes(self):
        return list(MODES) if self.sleep else [None]

    def arc_modes(self):
        return ARC_MODES[self.sleep] if self.output else ()


def evaluate(function, values):
    """Value of a Liberty-style function (! & | and parentheses) for a dict of 0/1 values."""
    expression = function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression)) - {"not", "and", "or"}
    missing = names - set(values)
    if missing:
        raise CharacteriseError(f"function {function!r} names {sorted(missing)}, which have no value")
    return int(bool(eval(expression, {"__builtins__": {}}, {name: bool(values[name]) for name in names})))


def describe(name, table):
    base = name.split("__", 1)[1] if "__" in name and not name.startswith(KIT_PREFIX) else name
    entry = table.get(base)
    if entry is None:
        raise CharacteriseError(f"cells/functions.toml has no entry for {base}")
    return Description(name=name, base=base, **entry)


def mode_levels(description, mode):
    if mode is None or not description.sleep:
        return {}
    slp, slpb = MODES[mode]
    return {"SLP": slp, "SLPB": slpb}


def vectors(description):
    """Every input vector in every mode, as (mode, {pin: level})."""
    found = []
    for mode in description.leakage_modes:
        for values in itertools.product((0, 1), repeat=len(description.inputs)):
            levels = dict(zip(description.inputs, values))
            levels.update(mode_levels(description, mode))
            found.append((mode, levels))
    if description.switch:
        found = [(None, {description.switch: level}) for level in (0, 1)]
    return found


def arcs(description):
    """(mode, pin, side levels, sense) for every input that can move the output."""
    found = []
    for mode in description.arc_modes():
        for pin in description.inputs:
            others = [p for p in description.inputs if p != pin]
            for values in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, values))
                side.update(mode_levels(description, mode))
                low = evaluate(description.function, {**side, pin: 0})
                high = evaluate(description.function, {**side, pin: 1})
                if low != high:
                    found.append((mode, pin, side, "positive_unate" if high else "negative_unate"))
    return found


def key(*parts):
    return ".".join(str(part) for part in parts)


class Session:
    """One ngspice run of one cell at one corner; every figure of the cell comes from it."""

    def __init__(self, description, corner, netlist, folder, grids=None):
        self.description = description
        self.corner = corner
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        # a study may run narrower arc grids ({"active" or "retention": (slews, loads)})
        self.grids = grids or {}
        self.keys = []
        self.plan = {}
        self.edges = {}

    # netlist
    def ports(self):
        if not self.netlist.is_file():
            raise CharacteriseError(f"{self.netlist}: no extracted netlist (run signoff extract)")
        match = re.search(rf"^\.subckt\s+{re.escape(self.description.name)}\s+(.*)$",
                          self.netlist.read_text(), re.M | re.I)
        if not match:
            raise CharacteriseError(f"{self.netlist}: no .subckt {self.description.name}")
        return match.group(1).split()

    def supplies(self, ports):
        known = {*RAILS_AND_WELLS, "KAPWR", "VIRTPWR"}
        return [p for p in ports if p in known]

    def inputs(self, ports):
        description = self.description
        pins = description.inputs + description.controls + ([description.switch] if description.switch else [])
        for pin in pins:
            if pin not in ports:
                raise CharacteriseError(f"{self.netlist}: {description.name} has no port {pin}")
        return pins

    # deck
    def deck(self):
        description, corner = self.description, self.corner
        ports = self.ports()
        pins = self.inputs(ports)
        supplies = self.supplies(ports)
        vdd = corner.vdd
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
        lines = [f"{description.name} at {corner.name}: leakage, levels and arcs",
                 f'.lib "{root}" {corner.process}', f".temp {corner.temp}", f".option gmin={GMIN}",
                 f'.include "{self.netlist.resolve()}"',
                 ".param ramp=0.1n t1=1n cl=1f " + " ".join(f"{p}_0=0 {p}_1=0" for p in pins)]
        for supply in supplies:
            level = 0 if supply in (GROUND, PWELL) else vdd
            lines.append(f"v_{supply.lower()} {supply} 0 {level}")
        for pin in pins:
            lines.append(f"v_{pin.lower()} {pin} 0 pwl(0 {{{pin}_0}} {{t1}} {{{pin}_0}} "
                         f"{{t1+ramp}} {{{pin}_1}})")
        if description.output:
            lines.append(f"c_load {description.output} 0 {{cl}}")
        lines.append(f"x_dut {' '.join(ports)} {description.name}")
        self.pins, self.supply_names = pins, supplies
        self.nodes = self.free_nodes(ports)
        if self.nodes:
            lines.append(".param " + " ".join(f"hold_{i}=0" for i in range(len(self.nodes))))
            lines.append(".nodeset " + " ".join(f"v({node})={{hold_{i}}}" for i, node in enumerate(self.nodes)))
        lines += [".control", "set noaskquit", "set num_threads=1"]
        lines += self.leakage_commands()
        lines += self.check_commands()
        lines += self.capacitance_commands()
        lines += self.arc_commands()
        lines += self.swing_commands()
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def power_expression(self):
        positive = [s for s in self.supply_names if s not in (GROUND, PWELL)]
        return " + ".join(f"v({s.lower()}) * (-i(v_{s.lower()}))" for s in positive) or "0"

    def set_levels(self, levels, after=None):
        after = after or levels
        vdd = self.corner.vdd
        commands = []
        for pin in self.pins:
            commands.append(f"alterparam {pin}_0={vdd * levels.get(pin, 0):g}")
            commands.append(f"alterparam {pin}_1={vdd * after.get(pin, levels.get(pin, 0)):g}")
        return commands

    def result(self, name, vector):
        self.keys.append(name)
        return [f"echo RESULT {name} $&{vector}"]

    def free_nodes(self, ports):
        """Nodes that no source drives: the output and every internal node of the netlist."""
        text = self.netlist.read_text()
        body = re.search(rf"^\.subckt\s+{re.escape(self.description.name)}\b.*?$(.*?)^\.ends",
                         text, re.M | re.I | re.S)
        if not body:
            raise CharacteriseError(f"{self.netlist}: no .ends for {self.description.name}")
        internal = []
        for line in body.group(1).splitlines():
            words = line.split()
            if not words or words[0][0].lower() not in "xmrc":
                continue
            count = {"x": 4, "m": 4, "r": 2, "c": 2}[words[0][0].lower()]
            for node in words[1:1 + count]:
                if node not in ports and node not in internal:
                    internal.append(node)
        found = [self.description.output.lower()] if self.description.output else []
        return found + [f"x_dut.{node.lower()}" for node in internal]

    def devices(self):
        """Every transistor of the netlist: name, model and drain, gate, source and bulk nets."""
        text = self.netlist.read_text()
        body = re.search(rf"^\.subckt\s+{re.escape(self.description.name)}\b.*?$(.*?)^\.ends",
                         text, re.M | re.I | re.S)
        found = []
        for line in body.group(1).splitlines():
            words = line.split()
            if len(words) > 5 and words[0][0] in "xX" and words[5].startswith("sky130_fd_pr__"):
                found.append({"name": words[0].lower(), "model": words[5].lower(),
                              "nets": dict(zip(("d", "g", "s", "b"), words[1:5]))})
        return found

    def device_commands(self, index):
        """The quantities of every device and the current of every supply at the state just solved."""
        commands = []
        for device in self.devices():
            where = f"@m.x_dut.{device['name']}.m{device['model']}"
            for quantity in DEVICE_QUANTITIES:
                commands += [f"let part = {where}[{quantity}]"]
                commands += self.result(key("device", index, device["name"], quantity), "part")
        for supply in self.supply_names:
            commands += [f"let part = -i(v_{supply.lower()})"]
            commands += self.result(key("supply", index, supply), "part")
            commands += [f"let part = v({supply.lower()})"]
            commands += self.result(key("voltage", index, supply), "part")
        return commands

    def entry_levels(self, mode, levels):
        """Levels at the start of the entry: the vector in active mode."""
        if mode is None:
            return levels
        return {**levels, **mode_levels(self.description, "active")}

    def hold(self, at=None):
        """Commands that set every node's nodeset to its value at the end of the transient, or at
        time at."""
        commands = []
        for i, node in enumerate(self.nodes):
            if at is None:
                commands += [f"let held = v({node})[length(v({node})) - 1]"]
            else:
                commands += [f"meas tran held find v({node}) at={at:g}"]
            commands += [f"alterparam hold_{i}=$&held"]
        return commands

    def entry(self, mode, levels, stop):
        """The state entered from active mode: inputs first, then SLP and SLPB at t1."""
        commands = self.set_levels(self.entry_levels(mode, levels), levels)
        # reset restores the deck's options, so every option of a run follows it
        commands += ["alterparam ramp=0.1n", "alterparam cl=1f", "alterparam t1=1n", "reset",
                     "option method=gear"]
        commands += self.virtual_supply(levels)
        commands += [f"tran 1n {stop:g} 0 {stop / 50:g}"]
        return commands

    def virtual_supply(self, levels):
        description = self.description
        if not description.virtual:
            return []
        # an open switch drives a grounded domain, a closed one a domain at VDD
        virtual = self.corner.vdd * (1 - levels[description.switch])
        return [f"alter v_{description.virtual.lower()} dc={virtual:g}"]

    def operating_point(self, name, levels, gmin=GMIN):
        commands = self.set_levels(levels) + ["reset", f"option gmin={gmin:g}"] + self.virtual_supply(levels)
        commands += [f"echo STATE {name}", "op", f"let power = {self.power_expression()}"]
        return commands + self.result(name, "power")

    def leakage_commands(self):
        """Every vector in every mode, held: entered from active mode in a transient, then solved
        from the node voltages that the entry leaves, at both gmin values, and again from the
        voltages a tenth of the way through the entry to show that the state has settled."""
        description = self.description
        commands = []
        for index, (mode, levels) in enumerate(vectors(description)):
            name = key("leak", "g17", index)
            self.plan[name] = {"mode": mode, "levels": levels}
            commands += self.entry(mode, levels, ENTRY_S)
            early = []
            for i, node in enumerate(self.nodes):
                # a vector made by let lives in the plot of this transient and is gone once the
                # operating points below open their own plots, so the value is kept as a variable
                early += [f"meas tran held find v({node}) at={EARLY_S:g}", f'set early_{i} = "$&held"']
            commands += early + self.hold()
            commands += self.operating_point(name, levels)
            if description.output:
                commands += [f"let level = v({description.output.lower()})"]
                commands += self.result(key("level", "g17", index), "level")
            commands += self.device_commands(index)
            commands += self.operating_point(key("leak", "g18", index), levels, GMIN_CHECK)
            for i, node in enumerate(self.nodes):
                commands += [f"alterparam hold_{i}=$early_{i}"]
            commands += self.operating_point(key("leak", "early", index), levels)
        return commands

    def check_commands(self):
        """The cell's check state as a long transient from its entry: its power at the end and
        half way, against the operating point of the same state."""
        description = self.description
        # a cell without inputs (a tie cell) has one state, named by an empty check
        if description.check is None or (not description.check and description.inputs):
            raise CharacteriseError(f"cells/functions.toml: {description.base} names no check state")
        wanted = {pin: int(level) for pin, level in description.check.items()}
        for index, (mode, levels) in enumerate(vectors(description)):
            if levels == wanted:
                break
        else:
            raise CharacteriseError(f"{description.base}: the check state {wanted} is no vector of the cell")
        self.plan["check"] = {"mode": mode, "levels": levels, "state": key("leak", "g17", index),
                              "stop": CHECK_S}
        commands = self.entry(mode, levels, CHECK_S)
        commands += [f"let power = {self.power_expression()}"]
        for name, at in (("end", CHECK_S), ("half", CHECK_S / 2)):
            commands += [f"meas tran check_{name} find power at={at:g}"]
            commands += self.result(key("check", name), f"check_{name}")
        return commands

    def capacitance_commands(self):
        """Charge over swing of the pins that no arc moves: sleep controls and switch gates."""
        description = self.description
        pins = description.controls + ([description.switch] if description.switch else [])
        base = {pin: 1 for pin in description.inputs}
        base.update(mode_levels(description, "active") if description.sleep else {})
        commands = []
        for pin in pins:
            for direction in ("rise", "fall"):
                levels = {**base, pin: 0 if direction == "rise" else 1}
                after = {**base, pin: 1 if direction == "rise" else 0}
                name = key("cap", pin, direction)
                self.plan[name] = {"pin": pin, "levels": levels, "after": after}
                commands += self.set_levels(levels, after)
                commands += ["alterparam ramp=0.1n", "alterparam cl=1f", "alterparam t1=1n", "reset"]
                commands += self.virtual_supply({description.switch: 0} if description.switch else {})
                commands += ["tran 1p 3n", f"meas tran q_pin integ i(v_{pin.lower()}) from=1n to=3n",
                             "let charge = abs(q_pin)"]
                commands += self.result(name, "charge")
        return commands

    def arc_commands(self):
        description, corner = self.description, self.corner
        commands = []
        vdd = corner.vdd
        for mode, pin, side, sense in arcs(description):
            kind = "active" if mode == "active" else "retention"
            library = (ACTIVE_SLEWS, ACTIVE_LOADS) if kind == "active" else (RETENTION_SLEWS, RETENTION_LOADS)
            slews, loads = self.grids.get(kind, library)
            arc = key("arc", mode, pin, "".join(f"{p}{v}" for p, v in sorted(side.items())))
            self.plan[arc] = {"mode": mode, "pin": pin, "side": side, "sense": sense,
                              "slews": slews, "loads": loads}
            probe = PROBE_NS[mode]
            for direction in ("rise", "fall"):
                out = direction if sense == "positive_unate" else ("fall" if direction == "rise" else "rise")
                levels = {**side, pin: 0 if direction == "rise" else 1}
                after = {**side, pin: 1 if direction == "rise" else 0}
                far = SLEW_HIGH if out == "rise" else SLEW_LOW
                # probe at the slowest slew and largest load; its far crossing sizes the window
                ramp = slews[-1] / (SLEW_HIGH - SLEW_LOW)
                commands += self.set_levels(levels, after)
                commands += [f"alterparam ramp={ramp:g}n", f"alterparam cl={loads[-1]:g}p",
                             "alterparam t1=1n", "reset",
                             f"tran {probe / PROBE_STEPS:g}n {1 + ramp + probe:g}n",
                             f"meas tran probe_far when v({description.output.lower()})={far * vdd:g} "
                             f"{out}=1 td=1n",
                             "let window = (probe_far - 1e-9) * 3 + 1e-9",
                             "set window = \"$&window\""]
                commands += self.result(key(arc, direction, "probe"), "window")
                for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
                    name = key(arc, direction, i, j)
                    commands += self.point_commands(name, pin, out, slew, load)
        return commands

    def point_commands(self, name, pin, out, slew, load):
        """One grid point: the window gives the final level and the sizes of shorter runs with finer
        steps, which time the crossings. Energy and input charge are integrated in the last of those
        runs up to its end, and in the window after it."""
        vdd = self.corner.vdd
        output = self.description.output.lower()
        ramp = slew / (SLEW_HIGH - SLEW_LOW)
        corner = f"{1 + ramp:g}e-9"
        near, far = (SLEW_LOW, SLEW_HIGH) if out == "rise" else (SLEW_HIGH, SLEW_LOW)
        positive = [s.lower() for s in self.supply_names if s not in (GROUND, PWELL)]
        charges = {f"q_{s}": f"i(v_{s})" for s in positive}
        charges["q_in"] = f"i(v_{pin.lower()})"

        def crossing(vector, level):
            return f"meas tran {vector} when v({output})={level * vdd:g} {out}=1 td=1n"

        # window
        commands = [f"alterparam ramp={ramp:g}n", f"alterparam cl={load:g}p", "reset",
                    f"let stop = {corner} + $window"]
        commands += run_length("stop", "step", corner, WINDOW_STEPS)
        commands += ["tran $step $stop", crossing("window_mid", DELAY_POINT), crossing("window_far", far),
                     f"let final = v({output})[length(v({output})) - 1]", "let span = $stop - 1e-9"]
        for figure in ("span", "final"):
            commands += self.result(key(name, figure), figure)

        # runs sized by the window's crossings and cut at the window; the far crossing shares the
        # edge run where it lies in its first two thirds
        commands += ["let edge = 1e-9 + 3 * (window_mid - 1e-9)",
                     "let edge = edge * (edge le $stop) + $stop * (edge gt $stop)",
                     "let far = 1e-9 + 3 * (window_far - 1e-9)",
                     "let far = far * (far le $stop) + $stop * (far gt $stop)",
                     "let shared = (window_far - 1e-9) le 2 * (window_mid - 1e-9)",
                     'set shared = "$&shared"']
        commands += run_length("edge", "edge_step", corner, EDGE_STEPS)
        commands += run_length("far", "far_step", corner, FAR_STEPS)

        # the window's charges after the last of those runs
        commands += ["let head = $shared * $edge + (1 - $shared) * $far",
                     "let head = head * (head le $stop) + $stop * (head gt $stop)", 'set head = "$&head"',
                     "let tail = $head lt $stop", 'set tail = "$&tail"']
        for charge, current in charges.items():
            commands += [f"let {charge}_tail = 0", "if $tail",
                         f"meas tran {charge}_tail integ {current} from=$head to=$stop", "end",
                         f'set {charge}_tail = "$&{charge}_tail"']

        # edge run, and the far run where it is needed, from the same start as the window
        commands += ["reset", "tran $edge_step $edge",
                     crossing("o_near", near), crossing("o_mid", DELAY_POINT),
                     f"let delay = o_mid - 1e-9 - {ramp / 2:g}e-9", 'set near = "$&o_near"']
        commands += self.result(key(name, "delay"), "delay")
        heads = [f"meas tran {charge} integ {current} from=1n to=$head" for charge, current in charges.items()]
        commands += ["if $shared", crossing("o_far", far), *heads,
                     "else", "reset", "tran $far_step $far", crossing("o_far", far), *heads, "end",
                     "let slew = abs(o_far - $near)"]
        commands += [f"let {charge} = {charge} + (${charge}_tail)" for charge in charges]
        commands += ["let energy = " + " + ".join(f"{vdd:g} * (-q_{s})" for s in positive),
                     "let charge = abs(q_in)"]
        for figure in ("slew", "energy", "charge"):
            commands += self.result(key(name, figure), figure)
        self.edges[name] = out
        return commands

    def swing_commands(self):
        """The output after the slow edge of every retention arc, at the times of SWING_NS."""
        description = self.description
        if description.sleep != "lpsr":
            return []
        commands = []
        output = description.output.lower()
        ramp = SWING_SLEW / (SLEW_HIGH - SLEW_LOW)
        middle = 1 + ramp / 2
        stop = middle + SWING_NS[-1]
        for mode, pin, side, sense in arcs(description):
            if mode not in SWING_EDGES:
                continue
            out = SWING_EDGES[mode]
            direction = out if sense == "positive_unate" else ("fall" if out == "rise" else "rise")
            levels = {**side, pin: 0 if direction == "rise" else 1}
            after = {**side, pin: 1 if direction == "rise" else 0}
            name = key("swing", mode, pin, "".join(f"{p}{v}" for p, v in sorted(side.items())))
            self.plan[name] = {"mode": mode, "pin": pin, "side": side, "edge": out, "after": after,
                               "slew": SWING_SLEW, "load": SWING_LOAD, "times_ns": list(SWING_NS)}
            # times in seconds, because ngspice reads 3e+07n as no number; Gear integration, as
            # in the entries, so that steps of milliseconds stay stable on the floating nodes
            commands += self.set_levels(levels, after)
            commands += [f"alterparam ramp={ramp:g}n", f"alterparam cl={SWING_LOAD:g}p", "alterparam t1=1n",
                         "reset", "option method=gear", f"tran {stop * 1e-9 / 4000:g} {stop * 1e-9:g}"]
            for index, at in enumerate(SWING_NS):
                commands += [f"meas tran sample find v({output}) at={(middle + at) * 1e-9:g}"]
                commands += self.result(key(name, index), "sample")
        return commands

    # run
    def run(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "session.sp"
        deck.write_text(self.deck())
        log = self.folder / "session.log"
        # -o keeps ngspice's notes in order with the echoed results, which fallback() relies on
        try:
            completed = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=self.folder,
                                       stdout=subprocess.DEVNULL, stderr=subprocess.PIPE,
                                       stdin=subprocess.DEVNULL, text=True,
                                       env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise CharacteriseError("ngspice is not on PATH")
        if not log.is_file():
            raise CharacteriseError(f"{self.description.name} at {self.corner.name}: ngspice wrote no "
                                    f"log ({completed.stderr.strip()[-200:]})")
        text = log.read_text(errors="replace")
        unreached = fallback(text, f"{log}")
        values = parse(text, self.keys, f"{log}")
        if completed.returncode != 0:
            raise CharacteriseError(f"{log}: ngspice exited with {completed.returncode}")
        for name, out in self.edges.items():
            passed(values[f"{name}.final"], self.corner.vdd, out, f"{self.description.name} {name}")
        results = {"cell": self.description.name, "corner": self.corner.name, "vdd": self.corner.vdd,
                   "plan": self.plan, "values": values, "devices": self.devices(),
                   "supplies": self.supply_names, "unreached": unreached}
        results["misses"] = held_misses(results)
        (self.folder / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
        return results


def run_length(length, step, corner, steps):
    """Commands that set the variables length and step of a run from the vector length: a step of
    a steps-th of it, and a stop a whole number of steps after the input's last corner.
    Where ngspice takes its largest step from that corner on, its last step before the stop then
    falls half a step short of it. A stop a rounding error beyond such a step leaves a step of
    about 1e-22 s, which fails to converge and aborts the run as "timestep too small"."""
    return [f"let {step} = {length} / {steps}", f'set {step} = "$&{step}"',
            f"let {length} = {corner} + ceil(({length} - {corner}) / ${step}) * ${step}",
            f'set {length} = "$&{length}"']


def label(mode, levels):
    """A state's name in pending rows: mode and vector, such as deep/A1B0SLP1SLPB0."""
    return f"{mode or 'only'}/" + "".join(f"{pin}{level}" for pin, level in sorted(levels.items()))


def settled(late, early):
    return abs(late - early) <= SETTLE_LIMIT * abs(late)


def agrees(point, transient):
    return abs(point - transient) <= CHECK_AGREEMENT * abs(transient)


def held_misses(results):
    """States that may not be reported as numbers: an operating point that moves when it starts
    from earlier in the entry, and a check state whose long transient is still drifting or does
    not agree with its operating point."""
    plan, values = results["plan"], results["values"]
    unreached = set(results.get("unreached", []))
    misses = []
    for name, entry in plan.items():
        if not name.startswith("leak.g17."):
            continue
        early = values[name.replace("g17", "early")]
        if name.replace("g17", "early") in unreached:
            misses.append({"state": name, "label": label(entry["mode"], entry["levels"]),
                           "reason": "unsettled: from the voltages a tenth of the way into the entry the "
                                     "operating point is reached only by a fallback"})
        elif not settled(values[name], early):
            misses.append({"state": name, "label": label(entry["mode"], entry["levels"]),
                           "reason": f"unsettled: {values[name]:.4g} W from the end of the entry, "
                                     f"{early:.4g} W from a tenth of the way"})
    check = plan.get("check")
    if check:
        end, half = values["check.end"], values["check.half"]
        point = values[check["state"]]
        where = label(check["mode"], check["levels"])
        if not settled(end, half):
            misses.append({"state": check["state"], "label": where,
                           "reason": f"unsettled: the long transient moves from {half:.4g} to {end:.4g} W "
                                     f"in its second half"})
        elif not agrees(point, end):
            misses.append({"state": check["state"], "label": where,
                           "reason": f"the operating point gives {point:.4g} W and the long transient "
                                     f"{end:.4g} W"})
    return misses


def fallback(text, where="ngspice output"):
    """An operating point that Newton did not reach from its start point is no answer, even where
    ngspice goes on and prints one, and an error leaves a stale figure; the state or figure before
    the note is named. The early solve of a held state is a check of the state: where it needs a
    fallback, the state is returned as not shown settled, and the session goes on."""
    last, state, unreached = "the start of the session", None, []
    for line in text.splitlines():
        if line.startswith(("STATE ", "RESULT ")) and len(line.split()) > 1:
            last = line.split()[1]
            state = last if line.startswith("STATE ") else None
        elif FALLBACK.search(line):
            if state and state.startswith("leak.early.") and not line.strip().lower().startswith("error"):
                if state not in unreached:
                    unreached.append(state)
                continue
            raise CharacteriseError(f"{where}: after {last}: {line.strip()}")
    return unreached


def passed(final, vdd, direction, where):
    """An edge counts only if the output ends beyond both slew thresholds; one that ends on or
    short of the far threshold has no slew."""
    if direction == "rise" and final > SLEW_HIGH * vdd:
        return
    if direction == "fall" and final < SLEW_LOW * vdd:
        return
    threshold = SLEW_HIGH if direction == "rise" else SLEW_LOW
    raise CharacteriseError(f"{where}: the output ends at {final / vdd:.3f} of VDD and does not pass "
                            f"{threshold:.0%} on its {direction}")


RESULT = re.compile(r"^RESULT\s+(\S+)\s+(\S+)\s*$")


def parse(text, keys, where="ngspice output"):
    """Every planned figure, as a float; a missing, repeated or garbled one fails."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("RESULT"):
            continue
        if len(line.split()) == 2:
            raise CharacteriseError(f"{where}: {line.split()[1]} is empty, because a measure failed")
        match = RESULT.match(line)
        if not match:
            raise CharacteriseError(f"{where}: cannot read {line!r}")
        name, raw = match.groups()
        try:
            number = float(raw)
        except ValueError:
            raise CharacteriseError(f"{where}: {name} is {raw!r}, not a number, because a measure failed")
        if name in values:
            raise CharacteriseError(f"{where}: {name} is given twice")
        values[name] = number
    missing = [name for name in keys if name not in values]
    if missing:
        raise CharacteriseError(f"{where}: no value for {missing[0]} ({len(missing)} missing)")
    return values


def corners(limits):
    data = tomllib.loads(Path(limits).read_text())
    return [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in data["corner"]]


def run_all(names, limits, extracted, out, workers=None):
    table = tomllib.loads(Path("cells/functions.toml").read_text())
    sessions = []
    for corner in corners(limits):
        for name in names:
            description = describe(name, table)
            sessions.append(Session(description, corner, Path(extracted) / f"{name}.spice",
                                    Path(out) / corner.name / name))
    # the cores this process may run on, which taskset narrows and os.cpu_count does not see
    workers = workers or len(os.sched_getaffinity(0)) or 1
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(session.run) for session in sessions]
        return [future.result() for future in futures]


def pending_keys(path):
    if not Path(path).is_file():
        raise CharacteriseError(f"{path}: no pending list")
    return {line.split()[0] for line in Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")}


def unlisted(results, pending):
    """Held-state misses that no row of the pending list names."""
    found = []
    for result in results:
        for miss in result.get("misses", []):
            row = f"georelax:held:{result['cell']}/{result['corner']}/{miss['label']}"
            if row not in pending:
                found.append(f"{row}  {miss['reason']}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m georelax.characterise")
    parser.add_argument("--limits", required=True, help="locked limits file with the corners")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--workers", type=int)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        pending = pending_keys(args.pending)
        results = run_all(args.cells, args.limits, args.extracted, args.out, args.workers)
    except (CharacteriseError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{result['cell']} at {result['corner']}: {len(result['values'])} figures")
    missing = unlisted(results, pending)
    for line in missing:
        print(f"characterise: error: held state not met and not pending: {line}", file=sys.stderr)
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
