import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent / "pin_access.tcl"
ORIENTATIONS = ("R0", "MX", "MY", "R180")
NEIGHBOUR = "sky130_fd_sc_hd__nand2_1"
TIME_LIMIT = 120

FINISHED = "[INFO DRT-0166] Complete pin access."
NO_ACCESS = "DRT-0073"
DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout"}

PLACED = re.compile(r"^placed (left|dut|right) (\S+) (\S+) at (\S+) (\S+) (\S+) (\S+)$", re.M)
PINS_WITHOUT_ACCESS = re.compile(r"^#stdCellPinNoAp\s*=\s*(\d+)\s*$", re.M)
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


def netlist(cell, pins, neighbour, neighbour_pins):
    instances = [("left", neighbour, neighbour_pins), ("dut", cell, pins), ("right", neighbour, neighbour_pins)]
    ports = [(f"{instance}_{pin}", direction) for instance, _, members in instances for pin, direction in members]

    lines = [f"module pin_access_top ({', '.join(port for port, _ in ports)});"]
    lines += [f"  {DIRECTIONS[direction]} {port};" for port, direction in ports]
    for instance, master, members in instances:
        connections = ", ".join(f".{pin}({instance}_{pin})" for pin, _ in members)
        lines.append(f"  {master} {instance} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def judge(returncode, log, cell, orientation):
    no_access = [line for line in log.splitlines() if NO_ACCESS in line]
    if no_access:
        return False, no_access[0]
    errors = [line for line in log.splitlines() if "[ERROR" in line]
    if errors:
        return False, errors[0]
    if returncode != 0:
        return False, f"openroad exited with {returncode}"

    placed = {match[0]: match[1:] for match in PLACED.findall(log)}
    if set(placed) != {"left", "dut", "right"}:
        return False, "log does not show the three placed instances"
    left, dut, right = (placed[name] for name in ("left", "dut", "right"))
    if dut[:2] != (cell, orientation):
        return False, f"dut was placed as {dut[0]} {dut[1]}, not {cell} {orientation}"
    if left[4] != dut[2] or dut[4] != right[2] or not left[3] == dut[3] == right[3]:
        return False, "dut is not abutted by its neighbours in one row"

    if FINISHED not in (line.strip() for line in log.splitlines()):
        return False, f"log has no line '{FINISHED}'"
    counts = PINS_WITHOUT_ACCESS.findall(log)
    if len(counts) != 1:
        return False, "log has no single #stdCellPinNoAp count"
    if int(counts[0]) != 0:
        return False, f"{counts[0]} cell pins have no access point"
    return True, "pin access finished"


def run_pin_access(cell_lef, orientation, workdir, neighbour=NEIGHBOUR, time_limit=TIME_LIMIT,
                   site="unithd", height=2.72, library=()):
    """library: LEF files read after the kit's (a site, the neighbour); the neighbour is looked up
    there first."""
    cell_lef, workdir = Path(cell_lef), Path(workdir)
    library = [Path(path) for path in library]
    tool = shutil.which("openroad")
    if tool is None:
        return Run(False, "openroad is not on PATH")
    if orientation not in ORIENTATIONS:
        return Run(False, f"orientation {orientation} is not one of {', '.join(ORIENTATIONS)}")
    for path in [cell_lef] + library:
        if not path.is_file():
            return Run(False, f"no LEF at {path}")

    try:
        files = platform()
        cells = macros(cell_lef.read_text(errors="replace"))
        if len(cells) != 1:
            raise HarnessError(f"{cell_lef.name} holds {len(cells)} macros, not one")
        [(cell, body)] = cells.items()
        known = macros(files["kit"].read_text())
        for path in library:
            known.update(macros(path.read_text(errors="replace")))
        if neighbour not in known:
            raise HarnessError(f"no LEF read here has macro {neighbour}")
        text = netlist(cell, signal_pins(body), neighbour, signal_pins(known[neighbour], True))
    except HarnessError as error:
        return Run(False, f"{cell_lef}: {error}")

    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "pin_access.v").write_text(text)
    log_path = workdir / "openroad.log"
    environment = dict(os.environ, PIN_ACCESS_LEF=str(cell_lef.resolve()),
                       PIN_ACCESS_NETLIST="pin_access.v", PIN_ACCESS_ORIENTATION=orientation,
                       PIN_ACCESS_SITE=site, PIN_ACCESS_HEIGHT=str(height),
                       PIN_ACCESS_LIBRARY=" ".join(str(path.resolve()) for path in library))

    start = time.monotonic()
    try:
        with log_path.open("w") as log_file:
            result = subprocess.run([tool, "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=workdir,
                                    env=environment, stdin=subprocess.DEVNULL, stdout=log_file,
                                    stderr=subprocess.STDOUT, timeout=time_limit)
    except subprocess.TimeoutExpired:
        log = log_path.read_text(errors="replace")
        return Run(False, f"openroad ran past {time_limit} s", log, time.monotonic() - start)
    except OSError as error:
        return Run(False, f"openroad did not start: {error}", "", time.monotonic() - start)
    seconds = time.monotonic() - start

    log = log_path.read_text(errors="replace")
    passed, reason = judge(result.returncode, log, cell, orientation)
    return Run(passed, reason, log, seconds)
