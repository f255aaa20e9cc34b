import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from georelax import build, characterise, compact, draw, grid, leakage, netlist, symbolic, template as template_module
from georelax.characterise import SLEW_HIGH, SLEW_LOW, CharacteriseError
from georelax.leakage import TIE_FLOOR
from georelax.rules import RuleError

GENERATOR = "python -m georelax.sweep"
KIT_PREFIX = "sky130_fd_sc_hd__"

# row, gate net and rail of each sleep device
ROLES = {
    "pullup_p": ("p", "SLP", "VPWR"),
    "pullup_n": ("n", "SLPB", "VPWR"),
    "pulldown_p": ("p", "SLP", "VGND"),
    "pulldown_n": ("n", "SLPB", "VGND"),
}
TITLES = {"pullup_p": "pull-up pfet", "pullup_n": "pull-up nfet", "pulldown_p": "pull-down pfet",
          "pulldown_n": "pull-down nfet"}
SPREAD = 1.5

# the Liberty's middle active point, and the retention edges into the 5 fF of the retention bench
GRIDS = {"active": ((0.08,), (0.006,)), "retention": ((0.08,), (0.005,))}

# the edges that the step time bounds: the output's direction in each retention mode
RETENTION_EDGES = {"retention1": "fall", "retention0": "rise"}
TARGET_MODES = ("deep", "retention1")

# failures of a variant that are results of its sizes rather than faults of the run
RESULTS = ("edge", "not simulable")


class SweepError(Exception):
    pass


# bins of the kit's models

def lib_files(corner, root=None):
    """Every file that the combined library's section for the corner includes, in order."""
    root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    library = root / "sky130.lib.spice"
    if not library.is_file():
        raise SweepError(f"{library}: no combined model library")
    section = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl", library.read_text(), re.M | re.S)
    if not section:
        raise SweepError(f"{library}: no section {corner}")
    found, waiting = [], [(library.parent, line) for line in section.group(1).splitlines()]
    while waiting:
        folder, line = waiting.pop(0)
        match = re.match(r'^\.include\s+"?([^"\s]+)"?', line.strip(), re.I)
        if not match:
            continue
        path = (folder / match.group(1)).resolve()
        if path in found:
            continue
        if not path.is_file():
            raise SweepError(f"{path}: included by the {corner} models and missing")
        found.append(path)
        waiting[:0] = [(path.parent, text) for text in path.read_text(errors="replace").splitlines()
                       if text.lstrip()[:8].lower() == ".include"]
    return found


def read_bins(text, model, length_nm):
    """Width bins (wmin, wmax in nm) at the given length of the subcircuit model in text, or None
    where text does not define it."""
    body = re.search(rf"^\.subckt\s+{re.escape(model)}\s.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        return None
    device = re.search(r"^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body.group(0), re.M | re.I)
    if not device:
        raise SweepError(f"{model}: its subcircuit holds no transistor")
    base = device.group(1)
    bins = set()
    for match in re.finditer(rf"^\.model\s+{re.escape(base)}\.\d+\s+\w+\s*$(.*?)(?=^\.|\Z)", text,
                             re.M | re.S | re.I):
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*([0-9.eE+-]+)", match.group(1), re.I))
        if len(limits) != 4:
            raise SweepError(f"{base}: a bin without its four limits")
        lmin, lmax, wmin, wmax = (round(float(limits[k]) * 1e9) for k in ("lmin", "lmax", "wmin", "wmax"))
        if lmin <= length_nm < lmax:
            bins.add((wmin, wmax))
    if not bins:
        raise SweepError(f"{model}: no bin of {base} holds l = {length_nm / 1000:g} um")
    return sorted(bins)


def model_bins(model, corners, length_nm, root=None):
    """The bins of one model, which must be the same in the files of every corner."""
    found = {}
    for corner in corners:
        for path in lib_files(corner, root):
            bins = read_bins(path.read_text(errors="replace"), model, length_nm)
            if bins is not None:
                found[corner] = bins
                break
        else:
            raise SweepError(f"{model}: no model file of corner {corner} defines it")
    first = next(iter(found.values()))
    for corner, bins in found.items():
        if bins != first:
            raise SweepError(f"{model}: the bins of {corner} differ from those of {next(iter(found))}")
    return first


def bin_of(width, bins):
    for index, (low, high) in enumerate(bins):
        if low <= width < high:
            return index
    return None


# points of each device

def drawing(total, window, least):
    """Fingers and finger width of a device of this total width, or None where no finger count
    draws it: each finger fits the row's window, is at least the least width and is on the grid."""
    fingers = max(1, math.ceil(total / window))
    width = total // fingers
    if width * fingers != total or width % grid.GRID_NM or width < least or width > window:
        return None
    return fingers, width


def regions(row, low, high, window, least, model_of, bins_of):
    """Runs of drawable totals from low to high whose finger count, model and bin are the same."""
    found, current = [], None
    for total in range(low, high + 1, grid.GRID_NM):
        drawn = drawing(total, window, least)
        # two fingers draw only every other grid step, so a gap does not end a run
        if drawn is None:
            continue
        fingers, width = drawn
        model = model_of(row, width)
        index = bin_of(width, bins_of(model))
        if index is None:
            current = None
            continue
        key = (fingers, model, index)
        if current and current["key"] == key:
            current["last"] = total
        else:
            current = {"key": key, "first": total, "last": total}
            found.append(current)
    return found


def points(row, present, least, window, model_of, bins_of):
    """Both ends of every run, so that each bin edge and each change of finger count in the range
    has a point on either side, and the present width. A device is drawn with two fingers at most."""
    high = min(grid.down(int(present * SPREAD)), 2 * window)
    runs = regions(row, least, high, window, least, model_of, bins_of)
    if not runs:
        raise SweepError(f"no drawable width between {least / 1000:g} and {high / 1000:g} um")
    found = {present}
    for run in runs:
        found.update((run["first"], run["last"]))
    return sorted(found)


# the source of a variant

def word_net(word):
    return word.split("/", 1)[0]


def is_gate(word):
    return symbolic.GATE.match(word) is not None


def read_rows(text):
    """The p and n rows of a source as lists of [word, break before it], and their line numbers."""
    rows, lines = {}, {}
    for number, raw in enumerate(text.splitlines()):
        words = raw.split("#", 1)[0].split()
        if not words or words[0] not in symbolic.ROWS:
            continue
        tokens, broken = [], False
        for word in words[1:]:
            if word == "|":
                broken = True
                continue
            tokens.append([word, broken])
            broken = False
        rows[words[0]], lines[words[0]] = tokens, number
    if set(rows) != set(symbolic.ROWS):
        raise SweepError("the source lacks a p or an n row")
    return rows, lines


def write_rows(text, rows, lines):
    out = text.splitlines()
    for row, tokens in rows.items():
        out[lines[row]] = f"{row}  " + " ".join(("| " if broken else "") + word for word, broken in tokens)
    return "\n".join(out) + "\n"


def find(rows, role):
    """The columns of a device: one, or two fingers of equal width around a shared diffusion."""
    row, gate, rail = ROLES[role]
    tokens = rows[row]
    found = [column for column, (word, _) in enumerate(tokens)
             if is_gate(word) and word_net(word) == gate
             and rail in (tokens[column - 1][0] if column else "", tokens[column + 1][0] if column + 1 < len(tokens) else "")]
    if len(found) == 2:
        first, second = found
        if second != first + 2 or tokens[first + 1][1] or tokens[second][1]:
            raise SweepError(f"two {TITLES[role]}s (gate {gate} beside {rail}) that are not fingers of one device")
        if width_of(tokens[first][0]) != width_of(tokens[second][0]):
            raise SweepError(f"the two fingers of the {TITLES[role]} differ in width")
    elif len(found) != 1:
        raise SweepError(f"{len(found)} {TITLES[role]}s (gate {gate} beside {rail}) where one is needed")
    return found


def width_of(word):
    return grid.nm(float(symbolic.GATE.match(word).group(2)))


def present_widths(rows):
    return {role: sum(width_of(rows[ROLES[role][0]][column][0]) for column in find(rows, role)) for role in ROLES}


def segment(tokens, column):
    first = column
    while first > 0 and tokens[first - 1][0] != "." and not tokens[first][1]:
        first -= 1
    last = column
    while last + 1 < len(tokens) and tokens[last + 1][0] != "." and not tokens[last + 1][1]:
        last += 1
    return first, last


def open_at(tokens, index):
    """A column can be put in at index without cutting a diffusion of this row."""
    return index in (0, len(tokens)) or tokens[index - 1][0] == "." or tokens[index][0] == "."


def insert(rows, row, index, words):
    other = "n" if row == "p" else "p"
    if not open_at(rows[other], index):
        return False
    rows[row][index:index] = [[word, False] for word in words]
    rows[other][index:index] = [[".", False] for _ in words]
    return True


def split(rows, row, at):
    """Give the diffusion at column at a twin beside it and a break between them, so that the
    gates on either side lie in diffusions of their own."""
    word = rows[row][at][0]
    for index in (at, at + 1):
        if insert(rows, row, index, [word]):
            rows[row][at + 1][1] = True
            return
    raise SweepError(f"no room beside column {at} of the {row} row to split diffusion {word}")


def fold(rows, row, column):
    """Draw the device at column as two fingers, adding a gate and a diffusion after its drain or
    before its source."""
    tokens = rows[row]
    source, gate, drain = tokens[column - 1][0], tokens[column][0], tokens[column + 1][0]
    if insert(rows, row, column + 2, [gate, source]):
        return
    broken = tokens[column - 1][1]
    if insert(rows, row, column - 1, [drain, gate]):
        rows[row][column - 1][1], rows[row][column + 1][1] = broken, False
        return
    raise SweepError(f"no room beside columns {column - 1} to {column + 1} of the {row} row for a "
                     f"second finger of {word_net(gate)}")


def unfold(rows, row, columns):
    """Draw a two-finger device as one finger, removing one gate with the outer diffusion beside
    it, on a side where the other row holds empty columns."""
    other = "n" if row == "p" else "p"
    first, second = columns
    for start in (second, first - 1):
        if start < 0 or start + 1 >= len(rows[row]) or any(rows[other][i][0] != "." for i in (start, start + 1)):
            continue
        for name in (row, other):
            broken = rows[name][start][1] or rows[name][start + 1][1]
            del rows[name][start:start + 2]
            if broken and start < len(rows[name]):
                rows[name][start][1] = True
        return
    raise SweepError(f"no empty columns in the other row beside the second finger at column {second} of the {row} row")


def resize(rows, role, total, window):
    row = ROLES[role][0]
    columns = find(rows, role)
    fingers = max(1, math.ceil(total / window))
    if fingers > 2:
        raise SweepError(f"{TITLES[role]} of {total / 1000:g} um needs {fingers} fingers")
    width = total // fingers
    tokens = rows[row]
    if len(columns) == 2:
        # a device that is folded already has a diffusion of its own
        if fingers == 1:
            unfold(rows, row, columns)
    else:
        column = columns[0]
        first, last = segment(tokens, column)
        others = [c for c in range(first, last + 1) if c != column and is_gate(tokens[c][0])]
        if others and (fingers > 1 or width != width_of(tokens[others[0]][0])):
            if any(c > column for c in others):
                split(rows, row, column + 1)
            if any(c < column for c in others):
                split(rows, row, column - 1)
                column += 1
        if fingers == 2:
            fold(rows, row, column)
    for index, (word, _) in enumerate(rows[row]):
        match = symbolic.GATE.match(word)
        if match and match.group(1) == ROLES[role][1] and role_at(rows, row, index) == role:
            rows[row][index][0] = f"{match.group(1)}/{width / 1000:g}{match.group(3)}"


def role_at(rows, row, column):
    tokens = rows[row]
    sides = {tokens[column - 1][0] if column else "", tokens[column + 1][0] if column + 1 < len(tokens) else ""}
    for role, (where, gate, rail) in ROLES.items():
        if where == row and rail in sides and word_net(tokens[column][0]) == gate:
            return role
    return None


def schematic(text, widths, present, window, model_of):
    """The schematic with each sleep device at its width, as one line per finger."""
    lines = text.splitlines()
    for role, total in widths.items():
        if total == present[role]:
            continue
        row, gate, rail = ROLES[role]
        kind = "pfet" if row == "p" else "nfet"
        found = [i for i, line in enumerate(lines)
                 if line[:1] in "xX" and len(line.split()) > 5 and line.split()[2] == gate
                 and rail in (line.split()[1], line.split()[3]) and kind in line.split()[5]]
        if len(found) not in (1, 2):
            raise SweepError(f"the schematic has {len(found)} {TITLES[role]}s where one or two fingers are needed")
        names = [lines[index].split()[0] for index in found]
        words = lines[found[0]].split()
        fingers = max(1, math.ceil(total / window[row]))
        width = total // fingers
        words[5] = model_of(row, width)
        words = [f"w={width / 1000:g}" if word.startswith("w=") else word for word in words]
        if len(names) != fingers:
            names = [names[0]] if fingers == 1 else [f"{names[0]}_{i}" for i in range(fingers)]
        for index in reversed(found):
            del lines[index]
        lines[found[0]:found[0]] = [" ".join([name, *words[1:]]) for name in names]
    return "\n".join(lines) + "\n"


def variant_name(widths):
    return "_".join(f"{widths[role] / 1000:.3f}" for role in ROLES)


# one variant: source, layout, extraction

class Variant:
    def __init__(self, plan, widths, stage, changed):
        self.plan = plan
        self.widths = dict(widths)
        self.stage = stage
        self.changed = list(changed)
        self.name = variant_name(widths)
        self.folder = plan.out / plan.stem / self.name
        self.error = None
        self.area = None
        self.fingers = {role: max(1, math.ceil(w / plan.window[ROLES[role][0]])) for role, w in widths.items()}
        self.results = {}
        self.figures = {}
        self.failures = []

    @property
    def extracted(self):
        return self.folder / "extracted" / f"{self.plan.full_name}.spice"

    def write_source(self):
        plan = self.plan
        rows, lines = read_rows(plan.source_text)
        for role in ROLES:
            if self.widths[role] != plan.present[role]:
                resize(rows, role, self.widths[role], plan.window[ROLES[role][0]])
        self.folder.mkdir(parents=True, exist_ok=True)
        source = self.folder / f"{plan.stem}.cell"
        source.write_text(write_rows(plan.source_text, rows, lines))
        source.with_suffix(".spice").write_text(
            schematic(plan.schematic_text, self.widths, plan.present, plan.window, plan.model_of))
        source.with_suffix(".v").write_text(plan.model_text)
        return source

    def draw(self):
        source = self.write_source()
        _, width, _ = build.build_cell(str(source), self.plan.template, self.folder / "build")
        self.area = width * self.plan.template.row_height / 1e6

    def extract(self):
        plan = self.plan
        config = self.folder / "signoff.toml"
        lines = [f'include = "{plan.include}"', f'name = "sweep-{plan.stem}-{self.name}"', "",
                 "[library]", f'cells = ["{plan.full_name}"]']
        for key, folder in (("layout", "gds"), ("schematic", "schematic")):
            suffix = ".gds" if folder == "gds" else ".spice"
            lines.append(f'{key} = "{self.folder / "build" / folder}/{{cell}}{suffix}"')
        lines += [f'lef = ["{self.folder / "build" / "lef"}/{{cell}}.lef"]',
                  f'verilog = "{self.folder / "build" / "verilog"}/{{cell}}.v"']
        if plan.spice_options:
            lines += ["", "[spice]", f'options = "{plan.spice_options}"']
        config.write_text("\n".join(lines) + "\n")
        try:
            run = subprocess.run(["signoff", "extract", str(config), plan.full_name, "--to",
                                  str(self.folder / "extracted"), "--out", str(self.folder / "signoff"), "-j", "1"],
                                 capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SweepError("signoff is not on PATH")
        if run.returncode != 0 or not self.extracted.is_file():
            raise SweepError(f"signoff extract: {(run.stdout + run.stderr).strip()[-400:]}")
        check_extracted(self.extracted, plan.full_name, self.widths)

    def inward(self):
        """The same variant one grid step per finger nearer the present width."""
        role = self.changed[0]
        step = grid.GRID_NM * self.fingers[role]
        width = self.widths[role] + (step if self.widths[role] < self.plan.present[role] else -step)
        return Variant(self.plan, {**self.widths, role: width}, self.stage, self.changed)

    def record(self):
        return {"name": self.name, "stage": self.stage, "changed": self.changed, "widths": self.widths,
                "fingers": self.fingers, "area_um2": self.area, "error": self.error,
                "results": {corner: str(path) for corner, path in self.results.items()},
                "figures": self.figures}


def check_extracted(path, name, widths):
    """The extracted netlist must hold each sleep device at the width asked for, fingers added."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SweepError(f"{path}: no .subckt {name}")
    totals = dict.fromkeys(ROLES, 0)
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "xX" or not words[5].startswith("sky130_fd_pr__"):
            continue
        width = re.search(r"\bw=([0-9.eE+-]+)", line)
        for role, (row, gate, rail) in ROLES.items():
            kind = "pfet" if row == "p" else "nfet"
            if words[2] == gate and rail in (words[1], words[3]) and kind in words[5]:
                totals[role] += round(float(width.group(1)) * 1000)
    for role, total in totals.items():
        if total != widths[role]:
            raise SweepError(f"{path}: the {TITLES[role]} is {total / 1000:g} um wide, and the variant "
                             f"asks for {widths[role] / 1000:g} um")


def unbinned(path, name, bins_of):
    """Devices of the extracted netlist whose model has no bin at their width. Magic names the
    model, and at 0.415 um it extracts an nfet_01v8, which has no bin under 0.42 um."""
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SweepError(f"{path}: no .subckt {name}")
    found = []
    for line in body.group(1).splitlines():
        words = line.split()
        width = re.search(r"\bw=([0-9.eE+-]+)", line)
        if len(words) < 6 or words[0][0] not in "xX" or not words[5].startswith("sky130_fd_pr__") or not width:
            continue
        nm = round(float(width.group(1)) * 1000)
        if bin_of(nm, bins_of(words[5])) is None:
            found.append(f"{words[5]} of {nm / 1000:g} um, which no bin holds")
    return found


# figures of one session

def leakage_figures(results):
    plan, values = results["plan"], results["values"]
    unsettled = {miss["state"] for miss in results.get("misses", [])}
    modes = {}
    for name, entry in plan.items():
        if not name.startswith("leak.g17."):
            continue
        if name not in values:
            raise SweepError(f"{results['cell']} at {results['corner']}: no value for {name}")
        vector = " ".join(f"{pin}={level}" for pin, level in sorted(entry["levels"].items())
                          if pin not in ("SLP", "SLPB"))
        modes.setdefault(entry["mode"], []).append((vector, values[name], name in unsettled))
    found = {}
    for mode in ("deep", "retention1", "retention0"):
        states = modes.get(mode)
        if not states:
            raise SweepError(f"{results['cell']} at {results['corner']}: no held state in mode {mode}")
        found[mode] = {"average": sum(p for _, p, _ in states) / len(states),
                       "worst": max(p for _, p, _ in states), "worst_vector": worst_vector(results, mode, states),
                       "unsettled": [v for v, _, u in states if u]}
    return found


def worst_vector(results, mode, states):
    """The worst vector by the leakage report's rule, or None where the vectors tie or a state has
    not settled."""
    try:
        held = leakage.states(results, mode)
        chosen = leakage.extreme(held, worst=True)
    except CharacteriseError as error:
        raise SweepError(f"{results['cell']} at {results['corner']}: {error}")
    if chosen is None:
        return None
    return next(states[index][0] for index, state in enumerate(held) if state is chosen)


def grid_index(entry, kind):
    slews, loads = GRIDS[kind]
    if len(slews) != 1 or len(loads) != 1 or list(entry["slews"]) != list(slews) \
            or list(entry["loads"]) != list(loads):
        raise SweepError(f"arc grid {entry['slews']} x {entry['loads']} is not the sweep's one point of {kind}")
    return "0.0"


def edge_figures(results):
    """Delay, slew and the time to pass the far threshold of every edge at the grid's one point.
    The far time is the probe's, which runs at that point, and counts from the input's 50%."""
    plan, values = results["plan"], results["values"]
    edges = []
    for arc, entry in plan.items():
        if not arc.startswith("arc.") or "sense" not in entry:
            continue
        kind = "active" if entry["mode"] == "active" else "retention"
        point = grid_index(entry, kind)
        ramp = entry["slews"][0] / (SLEW_HIGH - SLEW_LOW) * 1e-9
        for direction in ("rise", "fall"):
            out = direction if entry["sense"] == "positive_unate" else ("fall" if direction == "rise" else "rise")
            try:
                window = values[f"{arc}.{direction}.probe"]
                delay = values[f"{arc}.{direction}.{point}.delay"]
                slew = values[f"{arc}.{direction}.{point}.slew"]
            except KeyError as error:
                raise SweepError(f"{results['cell']} at {results['corner']}: no value for {error.args[0]}")
            far = (window - 1e-9) / 3 - ramp / 2
            edges.append({"mode": entry["mode"], "pin": entry["pin"], "output": out, "delay_ns": delay * 1e9,
                          "slew_ns": slew * 1e9, "far_ns": far * 1e9})
    return edges


def slowest(edges):
    """The edge that passes its far threshold last; of equal ones, the larger delay, then the first."""
    if not edges:
        raise SweepError("no edge to compare")
    return max(enumerate(edges), key=lambda item: (item[1]["far_ns"], item[1]["delay_ns"], -item[0]))[1]


def figures(results):
    edges = edge_figures(results)
    found = {"leakage": leakage_figures(results), "edges": {}}
    for mode, out in RETENTION_EDGES.items():
        chosen = [edge for edge in edges if edge["mode"] == mode and edge["output"] == out]
        if not chosen:
            raise SweepError(f"{results['cell']} at {results['corner']}: no {mode} {out} edge")
        found["edges"][f"{mode}_{out}"] = slowest(chosen)
    active = [edge for edge in edges if edge["mode"] == "active"]
    if not active:
        raise SweepError(f"{results['cell']} at {results['corner']}: no active edge")
    found["edges"]["active"] = max(enumerate(active), key=lambda item: (item[1]["delay_ns"], -item[0]))[1]
    return found


# judging a variant against the kit gate

def kit_average(path):
    """Mean held leakage over the kit gate's vectors, from its characterisation session."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no session of the kit gate (run make characterise)")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: does not parse: {error}")
    if results.get("misses"):
        raise SweepError(f"{path}: the kit gate has unsettled states")
    powers = [results["values"][name] for name in results.get("plan", {})
              if name.startswith("leak.g17.") and name in results.get("values", {})]
    planned = [name for name in results.get("plan", {}) if name.startswith("leak.g17.")]
    if not planned or len(powers) != len(planned):
        raise SweepError(f"{path}: a held state of the kit gate has no value")
    return sum(powers) / len(powers)


def ratios(found, kit):
    """Each target figure over the kit gate's average at the same corner."""
    return {(corner, mode): found[corner]["leakage"][mode]["average"] / kit[corner]
            for corner in kit for mode in TARGET_MODES}


def excess(found, kit):
    return max(ratios(found, kit).values())


def edges_within(found, step_ns):
    return all(found[corner]["edges"][f"{mode}_{out}"]["far_ns"] <= step_ns
               for corner in found for mode, out in RETENTION_EDGES.items())


def settled(found):
    return not any(found[corner]["leakage"][mode]["unsettled"] for corner in found for mode in found[corner]["leakage"])


def usable(record, corners):
    return not record.get("error") and set(record.get("figures", {})) == set(corners)


def meets(record, kit, step_ns):
    found = record["figures"]
    return usable(record, kit) and settled(found) and edges_within(found, step_ns) and excess(found, kit) <= 1


def choose(records, kit, step_ns):
    """The variant with the least excess over the kit gate among those that have settled and whose
    retention edges pass within the step time. Variants within the leakage report's 1% of the least
    excess are tied, those of them within 1% of the shortest active delay are tied again, and the
    least sum of the ratios wins, then the smaller area."""
    candidates = [r for r in records if usable(r, kit) and settled(r["figures"]) and edges_within(r["figures"], step_ns)]
    if not candidates:
        return None
    least = min(excess(r["figures"], kit) for r in candidates)
    tied = [r for r in candidates if excess(r["figures"], kit) <= least * (1 + TIE_FLOOR)]
    quickest = min(active_delay(r) for r in tied)
    tied = [r for r in tied if active_delay(r) <= quickest * (1 + TIE_FLOOR)]
    return min(tied, key=lambda r: (sum(ratios(r["figures"], kit).values()), r["area_um2"], r["name"]))


def active_delay(record):
    """The longest active delay over the corners."""
    return max(found["edges"]["active"]["delay_ns"] for found in record["figures"].values())


# the plan of one cell

class Plan:
    def __init__(self, stem, template, config, limits, char, out):
        self.stem = stem
        self.template = template
        self.out = Path(out)
        source = Path("cells") / f"{stem}.cell"
        try:
            self.source_text = source.read_text()
            self.schematic_text = source.with_suffix(".spice").read_text()
            self.model_text = source.with_suffix(".v").read_text()
        except FileNotFoundError as error:
            raise SweepError(f"{error.filename}: missing")
        cell = symbolic.parse_text(self.source_text, str(source))
        self.full_name = f"{template.library}__{cell.name}"
        if stem not in template.cells:
            raise SweepError(f"{stem} is not a cell of template {template.name}")
        rows, _ = read_rows(self.source_text)
        self.present = present_widths(rows)
        rules = template.rules
        self.length = rules.nm("poly.1a")
        self.least_nfet = rules.nm("difftap.2")
        self.window = {"p": template.p_top - template.p_bottom, "n": template.n_top - template.n_bottom}
        # a special nfet may shrink to its own least width, every other device to that of nfet_01v8
        special = rules.nm("difftap.2_sc")
        self.least = {role: special if ROLES[role][0] == "n" and self.present[role] < self.least_nfet
                      else self.least_nfet for role in ROLES}

        data = tomllib.loads(Path(config).read_text())
        self.include = data.get("include")
        self.spice_options = data.get("spice", {}).get("options", "")
        steps = [c.get("step_ns") for c in data.get("cell", []) if c.get("name") == self.full_name]
        if not steps or steps[0] is None:
            raise SweepError(f"{config}: no step_ns in the [[cell]] of {self.full_name}")
        self.step_ns = float(steps[0])
        self.corners = characterise.corners(limits)
        self.kit = KIT_PREFIX + stem.removeprefix("lpsr_") + "_1"
        self.kit_results = {c.name: Path(char) / c.name / self.kit / "results.json" for c in self.corners}
        self.kit_average = {name: kit_average(path) for name, path in self.kit_results.items()}
        self.bins = {}

    def model_of(self, row, width):
        return netlist.model(row, width, self.least_nfet)

    def bins_of(self, model):
        if model not in self.bins:
            self.bins[model] = model_bins(model, [c.process for c in self.corners], self.length)
        return self.bins[model]

    def points(self):
        found = {}
        for role, (row, _, _) in ROLES.items():
            found[role] = points(row, self.present[role], self.least[role], self.window[row], self.model_of,
                                 self.bins_of)
        return found

    def singles(self):
        variants = [Variant(self, self.present, "present", [])]
        for role, widths in self.points().items():
            for width in widths:
                if width != self.present[role]:
                    variants.append(Variant(self, {**self.present, role: width}, "single", [role]))
        return variants

    def best_per_device(self, records):
        """The best width of each device other than its present one."""
        best = {}
        for role in ROLES:
            own = [r for r in records if r["stage"] == "single" and r["changed"] == [role]]
            chosen = choose(own, self.kit_average, self.step_ns)
            if chosen is not None:
                best[role] = chosen["widths"][role]
        return best

    def combinations(self, best, known):
        """Every device's best together, and each set that leaves one of them out."""
        changed = [role for role in ROLES if role in best]
        sets = []
        if len(changed) >= 2:
            sets.append(changed)
        if len(changed) >= 3:
            sets += [[r for r in changed if r != left] for left in changed]
        variants = []
        for roles in sets:
            widths = {**self.present, **{role: best[role] for role in roles}}
            if variant_name(widths) not in known:
                variants.append(Variant(self, widths, "combination", roles))
                known.add(variant_name(widths))
        return variants


# running

def edge_failure(log):
    """The edge whose probe never passed its far threshold, or whose output ended short of it, which
    is a result of the variant; None for any other failure of a session."""
    if not Path(log).is_file():
        return None
    text = Path(log).read_text(errors="replace")
    empty = re.search(r"^RESULT\s+(arc\.\S+\.probe)\s*$", text, re.M)
    if empty:
        return f"{empty.group(1)} does not pass its far threshold within the probe time"
    return None


def prepare(variants, workers):
    for variant in variants:
        try:
            variant.draw()
        except (SweepError, symbolic.CellError, compact.CompactError, draw.DrawError, RuleError,
                template_module.TemplateError) as error:
            variant.error = f"not drawn: {error}"

    def extract(variant):
        try:
            variant.extract()
            missing = unbinned(variant.extracted, variant.plan.full_name, variant.plan.bins_of)
        except SweepError as error:
            variant.error = f"not extracted: {error}"
            return
        if missing:
            variant.error = "not simulable: " + "; ".join(missing)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(extract, [v for v in variants if not v.error]))


def run_variants(variants, workers):
    """Draw, extract and simulate the variants. A single-device variant that extracts to a model
    with no bin at its width is kept as a result, and its neighbour one grid step nearer the
    present width is run in its place."""
    prepare(variants, workers)
    known = {(v.plan.stem, v.name) for v in variants}
    nearer = [v.inward() for v in variants if v.stage == "single" and (v.error or "").startswith("not simulable")]
    nearer = [v for v in nearer if (v.plan.stem, v.name) not in known]
    prepare(nearer, workers)
    variants = variants + nearer

    table = tomllib.loads(Path("cells/functions.toml").read_text())
    jobs = []
    for variant in variants:
        if variant.error:
            continue
        description = characterise.describe(variant.plan.full_name, table)
        for corner in variant.plan.corners:
            folder = variant.folder / "char" / corner.name
            jobs.append((variant, corner, characterise.Session(description, corner, variant.extracted, folder,
                                                                grids=GRIDS)))

    def simulate(job):
        variant, corner, session = job
        try:
            results = session.run()
            variant.results[corner.name] = session.folder / "results.json"
            variant.figures[corner.name] = figures(results)
        except (CharacteriseError, SweepError) as error:
            edge = edge_failure(session.folder / "session.log")
            if edge is None and "does not pass" in str(error):
                edge = str(error)
            variant.failures.append((corner.name, error, edge))

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(simulate, jobs))
    for variant in variants:
        if variant.failures:
            corner, error, edge = min(variant.failures, key=lambda failure: failure[0])
            variant.error = f"edge at {corner}: {edge}" if edge else f"failed at {corner}: {error}"
    return variants, len(jobs)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True)
    except (FileNotFoundError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git: {error}")
    return head.stdout.strip(), bool(status.stdout.strip())


def sweep(stems, template, config, limits, char, out, workers):
    started = time.monotonic()
    head, dirty = commit()
    plans = [Plan(stem, template, config, limits, char, out) for stem in stems]
    report = {"generator": GENERATOR, "commit": head, "dirty": dirty, "cores": len(os.sched_getaffinity(0)),
              "workers": workers, "grids": GRIDS, "spread": SPREAD,
              "corners": [corner.name for corner in plans[0].corners] if plans else [], "cells": {}}
    singles, sessions = run_variants([v for plan in plans for v in plan.singles()], workers)
    records, best, combined = {}, {}, []
    for plan in plans:
        records[plan.stem] = [v.record() for v in singles if v.plan is plan]
        best[plan.stem] = plan.best_per_device(records[plan.stem])
        combined += plan.combinations(best[plan.stem], {r["name"] for r in records[plan.stem]})
    combined, count = run_variants(combined, workers)
    sessions += count
    for plan in plans:
        report["cells"][plan.stem] = {
            "name": plan.full_name, "kit": plan.kit,
            "kit_results": {corner: str(path) for corner, path in plan.kit_results.items()},
            "kit_average": plan.kit_average, "step_ns": plan.step_ns, "present": plan.present,
            "points": plan.points(), "best": best[plan.stem], "window": plan.window, "least": plan.least,
            "bins": plan.bins,
            "variants": records[plan.stem] + [v.record() for v in combined if v.plan is plan]}
    report["sessions"] = sessions
    report["seconds"] = time.monotonic() - started
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--template", default="templates/a.toml")
    parser.add_argument("--config", default="signoff/georelax_a.toml", help="signoff configuration with step_ns")
    parser.add_argument("--limits", default="signoff/georelax_a.limits.toml")
    parser.add_argument("--char", default="build/char", help="sessions of the kit gates")
    parser.add_argument("--out", default="build/sweep")
    parser.add_argument("--workers", type=int)
    parser.add_argument("cells", nargs="+", help="LPSR cell stems, as in cells/NAME.cell")
    args = parser.parse_args(argv)
    cores = len(os.sched_getaffinity(0)) or 1
    workers = min(args.workers or cores, cores)
    try:
        template = template_module.load(args.template)
        report = sweep(args.cells, template, args.config, args.limits, args.char, args.out, workers)
    except (SweepError, CharacteriseError, RuleError, template_module.TemplateError, symbolic.CellError,
            OSError, tomllib.TOMLDecodeError) as error:
        print(f"sweep: error: {error}", file=sys.stderr)
        return 1
    path = Path(args.out) / "sweep.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=1, sort_keys=True))
    failed = []
    for stem, cell in report["cells"].items():
        variants = cell["variants"]
        print(f"{cell['name']}: {len(variants)} variants")
        for record in variants:
            if record["error"]:
                print(f"  {record['name']}: {record['error']}")
                if not record["error"].startswith(RESULTS):
                    failed.append(record["name"])
    print(f"sweep: {report['sessions']} sessions in {report['seconds']:.0f} s on {report['cores']} cores "
          f"({workers} workers), commit {report['commit']}{' with local changes' if report['dirty'] else ''}")
    print(f"wrote {path}")
    if failed:
        print(f"sweep: error: {len(failed)} variants failed for another reason than an edge", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
