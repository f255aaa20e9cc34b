import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from georelax import settings as settings_module
from georelax import template as template_module
from georelax.rules import RuleError

SCRIPT = Path(__file__).resolve().parent / "pin_access.tcl"
ORIENTATIONS = ("R0", "MX", "MY", "R180")
ROWS = {"R0": "R0", "MY": "R0", "MX": "MX", "R180": "MX"}
NEIGHBOUR = "sky130_fd_sc_hd__nand2_1"
TIME_LIMIT = 120

# the bound that OpenROAD-flow-scripts gives the detailed router (DETAILED_ROUTE_END_ITERATION)
ROUTER_ITERATIONS = 64

FINISHED = "[INFO DRT-0166] Complete pin access."
ROUTED = "[INFO DRT-0198] Complete detail routing."
NO_ACCESS = "DRT-0073"
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}

PLACED = re.compile(r"^placed (\S+) (\S+) (\S+) at (\S+) (\S+) (\S+) (\S+)$", re.M)
PINS_WITHOUT_ACCESS = re.compile(r"^#stdCellPinNoAp\s*=\s*(\d+)\s*$", re.M)
ROUTE_RESULT = re.compile(r"^routed (violations|complete|opens) (\S+)(.*)$", re.M)
NO_ACCESS_PIN = re.compile(r"No access point for (\w+)/(\w+)")
DRC_ENTRY = re.compile(r"^\s*violation type: (.*)\n\s*srcs: (.*)\n(?:.*\n)*?"
                       r"\s*bbox = \( *(\S+), *(\S+) *\) - \( *(\S+), *(\S+) *\) on Layer (\S+)", re.M)
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class HarnessError(Exception):
    pass


@dataclass
class Run:
    passed: bool
    reason: str
    log: str = ""
    seconds: float = 0.0

    def message(self, lines=25):
        tail = self.log.splitlines()[-lines:]
        return "\n".join([self.reason] + tail)


@dataclass
class Member:
    name: str
    master: str | None = None
    orientation: str | None = None

    def __str__(self):
        return f"{self.name} ({self.master} {self.orientation})" if self.master else self.name


def platform():
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise HarnessError("FLOW_HOME is not set")
    root = Path(flow) / "platforms" / "sky130hd"
    files = {
        "tech": root / "lef" / "sky130_fd_sc_hd.tlef",
        "kit": root / "lef" / "sky130_fd_sc_hd_merged.lef",
        "tracks": root / "make_tracks.tcl",
    }
    for path in files.values():
        if not path.is_file():
            raise HarnessError(f"platform file {path} is missing")
    return files


def macros(text):
    found = re.findall(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.M | re.S)
    if len(found) != len(re.findall(r"^\s*MACRO\s", text, re.M)):
        raise HarnessError("a MACRO block is not closed by END with its name")
    return dict(found)


def signal_pins(body, allow_none=False):
    blocks = re.findall(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S)
    if len(blocks) != len(re.findall(r"^\s*PIN\s", body, re.M)):
        raise HarnessError("a PIN block is not closed by END with its name")

    pins = []
    for name, block in blocks:
        fields = dict(re.findall(r"^\s*(DIRECTION|USE)\s+(\w+)", block, re.M))
        if "USE" not in fields:
            raise HarnessError(f"pin {name} has no USE")
        if fields["USE"] != "SIGNAL":
            continue
        if fields.get("DIRECTION") not in DIRECTIONS:
            raise HarnessError(f"signal pin {name} has no DIRECTION INPUT, OUTPUT or INOUT")
        if not IDENTIFIER.fullmatch(name):
            raise HarnessError(f"signal pin {name} is not a plain Verilog name")
        pins.append((name, fields["DIRECTION"]))
    if not pins and not allow_none:
        raise HarnessError("no pin with USE SIGNAL")
    return pins


def kit_cell_lef(master, name, path):
    """Write a kit cell's LEF macro under another name, so it can stand in for a project cell."""
    body = macros(platform()["kit"].read_text()).get(master)
    if body is None:
        raise HarnessError(f"kit LEF has no macro {master}")
    body = body.replace(master, name)
    path.write_text(f"VERSION 5.7 ;\nMACRO {name}\n{body}END {name}\nEND LIBRARY\n")
    return path


def three_in_a_row(cell, orientation, neighbour):
    row = ROWS.get(orientation)
    return [Member("left", neighbour, row), Member("dut", cell, orientation), Member("right", neighbour, row)]


def packed_row(cell, orientation, neighbours):
    """n1 cell n2 cell ... nk cell n1, so every neighbour abuts a copy of the cell on either side.
    The neighbours take the row's orientation, which is the cell's own for R0 and MX and the
    flipped one for MY and R180."""
    others = list(neighbours) or [cell]
    row = []
    for index, master in enumerate(others + others[:1], 1):
        if index > 1:
            row.append(Member(f"dut{index - 1}", cell, orientation))
        row.append(Member(f"neighbour{index}", master, ROWS[orientation]))
    return row


def netlist(row, pins, chained=False):
    """pins: signal pins of each master. Chained, the first output of each instance drives the
    first input of the next. Every other pin gets a port of its own."""
    links = {}
    if chained:
        for driver, load in zip(row, row[1:]):
            outputs = [pin for pin, direction in pins[driver.master] if direction == "OUTPUT"]
            inputs = [pin for pin, direction in pins[load.master] if direction == "INPUT"]
            if outputs and inputs:
                net = f"{driver.name}_{outputs[0]}"
                links[driver.name, outputs[0]] = links[load.name, inputs[0]] = net
    ports = [(f"{member.name}_{pin}", direction) for member in row for pin, direction in pins[member.master]
             if (member.name, pin) not in links]

    lines = [f"module pin_access_top ({', '.join(port for port, _ in ports)});"]
    lines += [f"  {DIRECTIONS[direction]} {port};" for port, direction in ports]
    lines += [f"  wire {net};" for net in sorted(set(links.values()))]
    for member in row:
        connections = ", ".join(f".{pin}({links.get((member.name, pin), f'{member.name}_{pin}')})"
                                for pin, _ in pins[member.master])
        lines.append(f"  {member.master} {member.name} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def beside(name, row):
    """Where an instance of the row stands, for a failure message."""
    names = [member.name for member in row]
    if name not in names:
        return ""
    index = names.index(name)
    left = str(row[index - 1]) if index > 0 else "the row's start"
    right = str(row[index + 1]) if index + 1 < len(row) else "the row's end"
    return f"{row[index]} stands between {left} and {right}"


def violations(report, placed, row):
    """First lines of a detailed router DRC report, each with the instances under it."""
    found = []
    for match in DRC_ENTRY.finditer(report):
        kind, sources, x0, y0, x1, y1, layer = match.groups()
        box = tuple(float(value) for value in (x0, y0, x1, y1))
        under = [str(member) for member in row if member.name in placed and
                 overlaps(box, tuple(float(value) for value in placed[member.name][2:]))]
        found.append(f"{kind.strip()} on {layer} at ({x0}, {y0}) ({x1}, {y1}), {sources.strip()}, "
                     f"in {', '.join(under) or 'no cell'}")
    return found


def overlaps(a, b):
    return a[0] <= b[2] and b[0] <= a[2] and a[1] <= b[3] and b[1] <= a[3]


def judge(returncode, log, row, routed=False, report=""):
    lines = log.splitlines()
    no_access = [line for line in lines if NO_ACCESS in line]
    if no_access:
        pin = NO_ACCESS_PIN.search(no_access[0])
        where = beside(pin[1], row) if pin else ""
        return False, no_access[0] + (f"\n{where}" if where else "")
    errors = [line for line in lines if "[ERROR" in line]
    if errors:
        return False, errors[0]
    if returncode != 0:
        return False, f"openroad exited with {returncode}"

    placed = {match[0]: match[1:] for match in PLACED.findall(log)}
    names = [member.name for member in row]
    if sorted(placed) != sorted(names):
        return False, f"log does not show the placed instances {', '.join(names)}"
    for member in row:
        master, orientation = placed[member.name][:2]
        if member.master and (master, orientation) != (member.master, member.orientation):
            return False, (f"{member.name} was placed as {master} {orientation}, "
                           f"not {member.master} {member.orientation}")
    for left, right in zip(row, row[1:]):
        if placed[left.name][4] != placed[right.name][2] or placed[left.name][3] != placed[right.name][3]:
            return False, f"{right.name} is not abutted to {left.name} in one row"

    if FINISHED not in (line.strip() for line in lines):
        return False, f"log has no line '{FINISHED}'"
    counts = PINS_WITHOUT_ACCESS.findall(log)
    if len(counts) != 1:
        return False, "log has no single #stdCellPinNoAp count"
    if int(counts[0]) != 0:
        return False, f"{counts[0]} cell pins have no access point"
    if not routed:
        return True, "pin access finished"

    if ROUTED not in (line.strip() for line in lines):
        return False, f"log has no line '{ROUTED}'"
    results = {}
    for key, count, rest in ROUTE_RESULT.findall(log):
        results.setdefault(key, []).append((count, rest.strip()))
    for key in ("violations", "complete", "opens"):
        if len(results.get(key, [])) != 1 or not results[key][0][0].isdigit():
            return False, f"log has no single 'routed {key}' count"
    count = int(results["violations"][0][0])
    if count:
        found = violations(report, placed, row)
        if not found:
            return False, f"the router left {count} violations, and its DRC report lists none"
        return False, f"the router left {count} violations, first {found[0]}"
    if results["complete"][0][0] != "1":
        return False, "the router left unrouted nets"
    if int(results["opens"][0][0]):
        return False, f"{results['opens'][0][0]} nets are open: {results['opens'][0][1]}"
    return True, "routed"


def one_macro(cell_lef):
    cells = macros(cell_lef.read_text(errors="replace"))
    if len(cells) != 1:
        raise HarnessError(f"{cell_lef.name} holds {len(cells)} macros, not one")
    return next(iter(cells.items()))


def missing(cell_lef, orientation, files):
    """Why a run cannot start, or None."""
    if shutil.which("openroad") is None:
        return "openroad is not on PATH"
    if orientation not in ORIENTATIONS:
        return f"orientation {orientation} is not one of {', '.join(ORIENTATIONS)}"
    for path in [cell_lef] + files:
        if not path.is_file():
            return f"no LEF at {path}" if path.suffix == ".lef" else f"no file at {path}"
    return None


def run_pin_access(cell_lef, orientation, workdir, neighbour=NEIGHBOUR, time_limit=TIME_LIMIT,
                   site="unithd", library=()):
    """Pin access alone on the kit's platform. library: LEF files read after the kit's (a site,
    the neighbour); the neighbour is looked up there first."""
    cell_lef, workdir = Path(cell_lef), Path(workdir)
    library = [Path(path) for path in library]
    if reason := missing(cell_lef, orientation, library):
        return Run(False, reason)

    try:
        files = platform()
        cell, body = one_macro(cell_lef)
        known = macros(files["kit"].read_text())
        for path in library:
            known.update(macros(path.read_text(errors="replace")))
        if neighbour not in known:
            raise HarnessError(f"no LEF read here has macro {neighbour}")
        pins = {cell: signal_pins(body), neighbour: signal_pins(known[neighbour], True)}
    except HarnessError as error:
        return Run(False, f"{cell_lef}: {error}")

    row = three_in_a_row(cell, orientation, neighbour)
    return launch(row, pins, cell_lef, library, workdir, {"PIN_ACCESS_SITE": site}, time_limit)


def run_routed(cell_lef, orientation, workdir, template, platform_config, neighbours=(), library=(),
               iterations=ROUTER_ITERATIONS):
    """The cell packed between its neighbours (packed_row) on a platform of the project, routed
    with every signal pin on a net. template: the table whose settings the platform script reads.
    library: LEF files read after the platform's (the site, the neighbours)."""
    cell_lef, workdir, platform_config = Path(cell_lef), Path(workdir), Path(platform_config)
    library = [Path(path) for path in library]
    if reason := missing(cell_lef, orientation, library + [platform_config]):
        return Run(False, reason)

    try:
        cell, body = one_macro(cell_lef)
        known = {}
        for path in library:
            known.update(macros(path.read_text(errors="replace")))
        known[cell] = body
        for neighbour in neighbours:
            if neighbour not in known:
                raise HarnessError(f"no LEF read here has macro {neighbour}")
        pins = {name: signal_pins(known[name], name != cell) for name in {cell, *neighbours}}
        values = settings_module.settings(template_module.load(template))
    except (HarnessError, RuleError, template_module.TemplateError, settings_module.SettingsError,
            OSError, SystemExit) as error:
        return Run(False, f"{cell_lef}: {error}")

    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "template.tcl").write_text(settings_module.tcl(values))
    environment = {"PIN_ACCESS_PLATFORM": str(platform_config.resolve()),
                   "TEMPLATE_SETTINGS": str((workdir / "template.tcl").resolve()),
                   "PIN_ACCESS_ITERATIONS": str(iterations)}
    row = packed_row(cell, orientation, neighbours)
    # no time limit, because the router is bounded by its iteration count
    return launch(row, pins, cell_lef, library, workdir, environment, None, routed=True)


def launch(row, pins, cell_lef, library, workdir, variables, time_limit, routed=False):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "pin_access.v").write_text(netlist(row, pins, chained=routed))
    report = workdir / "drc.rpt"
    report.unlink(missing_ok=True)
    log_path = workdir / "openroad.log"

    # PIN_ACCESS_* from the caller's shell would change the run
    environment = {key: value for key, value in os.environ.items() if not key.startswith("PIN_ACCESS_")}
    environment.update(variables, PIN_ACCESS_LEF=str(cell_lef.resolve()), PIN_ACCESS_NETLIST="pin_access.v",
                       PIN_ACCESS_ROW=" ".join(f"{member.name} {member.orientation}" for member in row),
                       PIN_ACCESS_LIBRARY=" ".join(str(path.resolve()) for path in library))

    start = time.monotonic()
    try:
        with log_path.open("w") as log_file:
            result = subprocess.run([shutil.which("openroad"), "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                                    cwd=workdir, env=environment, stdin=subprocess.DEVNULL, stdout=log_file,
                                    stderr=subprocess.STDOUT, timeout=time_limit)
    except subprocess.TimeoutExpired:
        log = log_path.read_text(errors="replace")
        return Run(False, f"openroad ran past {time_limit} s", log, time.monotonic() - start)
    except OSError as error:
        return Run(False, f"openroad did not start: {error}", "", time.monotonic() - start)
    seconds = time.monotonic() - start

    log = log_path.read_text(errors="replace")
    drc = report.read_text(errors="replace") if report.is_file() else ""
    passed, reason = judge(result.returncode, log, row, routed, drc)
    return Run(passed, reason, log, seconds)
