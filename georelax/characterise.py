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

# a probe edge, before the grid, must pass the far slew threshold within this time
PROBE_NS = {"active": 20.0, "retention1": 4000.0, "retention0": 4000.0}
TIME_LIMIT = 3600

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

    def __init__(self, description, corner, netlist, folder):
        self.description = description
        self.corner = corner
        self.netlist = Path(netlist)
        self.folder = Path(folder)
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
        known = {"VPWR", "VGND", "VPB", "VNB", "KAPWR", "VIRTPWR"}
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
            level = 0 if supply in ("VGND", "VNB") else vdd
            lines.append(f"v_{supply.lower()} {supply} 0 {level}")
        for pin in pins:
            lines.append(f"v_{pin.lower()} {pin} 0 pwl(0 {{{pin}_0}} {{t1}} {{{pin}_0}} "
                         f"{{t1+ramp}} {{{pin}_1}})")
        if description.output:
            lines.append(f"c_load {description.output} 0 {{cl}}")
        lines.append(f"x_dut {' '.join(ports)} {description.name}")
        self.pins, self.supply_names = pins, supplies
        lines += [".control", "set noaskquit", "set num_threads=1"]
        lines += self.leakage_commands(GMIN, "g17")
        lines += [f"option gmin={GMIN_CHECK}"] + self.leakage_commands(GMIN_CHECK, "g18")
        lines += [f"option gmin={GMIN}"]
        lines += self.capacitance_commands()
        lines += self.arc_commands()
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def power_expression(self):
        positive = [s for s in self.supply_names if s not in ("VGND", "VNB")]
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

    def leakage_commands(self, gmin, tag):
        description = self.description
        commands = []
        for index, (mode, levels) in enumerate(vectors(description)):
            name = key("leak", tag, index)
            self.plan[name] = {"mode": mode, "levels": levels}
            commands += self.set_levels(levels) + ["reset"]
            if description.virtual:
                # an open switch drives a grounded domain, a closed one a domain at VDD
                virtual = self.corner.vdd * (1 - levels[description.switch])
                commands.append(f"alter v_{description.virtual.lower()} dc={virtual:g}")
            commands += ["op", f"let power = {self.power_expression()}"]
            commands += self.result(name, "power")
            if description.output:
                commands += [f"let level = v({description.output.lower()})"]
                commands += self.result(key("level", tag, index), "level")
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
                if description.virtual:
                    commands.append(f"alter v_{description.virtual.lower()} dc={self.corner.vdd:g}")
                commands += ["tran 1p 3n", f"meas tran q_pin integ i(v_{pin.lower()}) from=1n to=3n",
                             "let charge = abs(q_pin)"]
                commands += self.result(name, "charge")
        return commands

    def arc_commands(self):
        description, corner = self.description, self.corner
        commands = []
        vdd = corner.vdd
        for mode, pin, side, sense in arcs(description):
            slews = ACTIVE_SLEWS if mode == "active" else RETENTION_SLEWS
            loads = ACTIVE_LOADS if mode == "active" else RETENTION_LOADS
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
                             f"tran {probe / 4000:g}n {1 + ramp + probe:g}n",
                             f"meas tran probe_far when v({description.output.lower()})={far * vdd:g} "
                             f"{out}=1 td=1n",
                             "let window = (probe_far - 1e-9) * 3 + 1e-9",
                             "set window = \"$&window\""]
                commands += self.result(key(arc, direction, "probe"), "window")
                for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
                    ramp = slew / (SLEW_HIGH - SLEW_LOW)
                    name = key(arc, direction, i, j)
                    commands += [f"alterparam ramp={ramp:g}n", f"alterparam cl={load:g}p", "reset",
                                 f"let stop = 1e-9 + {ramp:g}e-9 + $window",
                                 "let step = stop / 4000",
                                 "set stop = \"$&stop\"", "set step = \"$&step\"",
                                 "tran $step $stop"]
                    output = description.output.lower()
                    start = 1.0
                    commands += [
                        f"meas tran o50 when v({output})={DELAY_POINT * vdd:g} {out}=1 td={start:g}n",
                        f"meas tran o40 when v({output})={SLEW_LOW * vdd:g} {out}=1 td={start:g}n",
                        f"meas tran o60 when v({output})={SLEW_HIGH * vdd:g} {out}=1 td={start:g}n",
                        f"let delay = o50 - {start:g}e-9 - {ramp / 2:g}e-9",
                        "let slew = abs(o60 - o40)",
                        f"let final = v({output})[length(v({output})) - 1]",
                    ]
                    for supply in self.supply_names:
                        if supply in ("VGND", "VNB"):
                            continue
                        commands += [f"meas tran q_{supply.lower()} integ i(v_{supply.lower()}) from={start:g}n to=$stop"]
                    energy = " + ".join(f"{vdd:g} * (-q_{s.lower()})" for s in self.supply_names
                                        if s not in ("VGND", "VNB"))
                    commands += [f"let energy = {energy}",
                                 f"meas tran q_in integ i(v_{pin.lower()}) from={start:g}n to=$stop",
                                 "let charge = abs(q_in)", "let span = $stop - 1e-9"]
                    for figure in ("delay", "slew", "energy", "charge", "span", "final"):
                        commands += self.result(key(name, figure), figure)
                    self.edges[name] = out
        return commands

    # run
    def run(self, time_limit=TIME_LIMIT):
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "session.sp"
        deck.write_text(self.deck())
        log = self.folder / "session.log"
        try:
            with log.open("w") as handle:
                completed = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                           stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                           timeout=time_limit, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise CharacteriseError("ngspice is not on PATH")
        except subprocess.TimeoutExpired:
            raise CharacteriseError(f"{self.description.name} at {self.corner.name}: ngspice ran past "
                                    f"{time_limit} s, see {log}")
        values = parse(log.read_text(errors="replace"), self.keys, f"{log}")
        if completed.returncode != 0:
            raise CharacteriseError(f"{log}: ngspice exited with {completed.returncode}")
        for name, out in self.edges.items():
            passed(values[f"{name}.final"], self.corner.vdd, out, f"{self.description.name} {name}")
        results = {"cell": self.description.name, "corner": self.corner.name, "vdd": self.corner.vdd,
                   "plan": self.plan, "values": values}
        (self.folder / "results.json").write_text(json.dumps(results, indent=1, sort_keys=True))
        return results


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m georelax.characterise")
    parser.add_argument("--limits", required=True, help="locked limits file with the corners")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--out", default="build/char")
    parser.add_argument("--workers", type=int)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        results = run_all(args.cells, args.limits, args.extracted, args.out, args.workers)
    except (CharacteriseError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"{result['cell']} at {result['corner']}: {len(result['values'])} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
