import argparse
import json
import sys
from pathlib import Path

from georelax import split, sweep
from georelax.characterise import CharacteriseError
from georelax.leakage import TIE_FLOOR
from georelax.sweep import RETENTION_EDGES, ROLES, TITLES, SweepError

GENERATOR = "python -m georelax.study"
MECHANISMS = {"channel": "channel current", "gidl": "GIDL", "gisl": "GISL", "junction": "junction leakage",
              "gate": "gate current", "substrate": "substrate current"}
MODES = {"deep": "deep sleep", "retention1": "retention 1", "retention0": "retention 0"}
HOLDING = ("retention1", "retention0")

# why the modes differ, by what carries deep sleep
MODE_WHY = {
    ("pulldown_p", "gisl"): "This current flows only while SLP holds the gate of the pull-down pfet at VDD. Retention 1 "
                            "takes SLP low and is free of it, while retention 0 keeps SLP high.",
    ("pulldown_p", "junction"): "The full supply reverse-biases this junction in every mode, so the three modes lie "
                                "close together.",
}
EDGES = {"retention1": "the retention-1 fall", "retention0": "the retention-0 rise"}

# what lies behind a part that sets a floor, by device and mechanism
WHY = {
    ("pulldown_p", "gisl"): "The pull-down pfet holds its gate at VDD over the VGND side of its channel in "
                            "deep sleep. Its GISL follows the model bin rather than the width, and a second "
                            "finger adds the GISL of a second device.",
    ("pulldown_p", "junction"): "The diffusion of the pull-down pfet at VGND is p+ in the nwell at VPWR, "
                                "reverse-biased by the full supply, and it shrinks with the width.",
    ("pullup_n", "junction"): "The diffusion of the pull-up nfet at VPWR is n+ in the substrate at VGND, "
                              "reverse-biased by the full supply, and the device is already at its least width.",
    ("pullup_p", "channel"): "The pull-up pfet is on in retention 1, so its channel part is the current that "
                             "it passes on to the gate core, whose own leakage lies behind it.",
    ("logic pfet", "junction"): "The junctions of the logic pfets lie in the nwell at VPWR, and no sleep "
                                "device sizes them.",
}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no sweep report (run make sweep)")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: does not parse: {error}")
    for key in ("commit", "dirty", "cores", "workers", "seconds", "sessions", "grids", "corners", "cells"):
        if key not in report:
            raise SweepError(f"{path}: lacks {key}")
    if not report["cells"]:
        raise SweepError(f"{path}: holds no cell")
    for stem, cell in report["cells"].items():
        for key in ("name", "kit", "kit_results", "step_ns", "present", "points", "variants", "bins"):
            if key not in cell:
                raise SweepError(f"{path}: {stem} lacks {key}")
        if not any(record["stage"] == "present" for record in cell["variants"]):
            raise SweepError(f"{path}: {stem} has no variant at the present sizes")
    return report


def kit_averages(cell):
    """The kit gate's averages, read again from its own sessions."""
    return {corner: sweep.kit_average(path) for corner, path in cell["kit_results"].items()}


def meets_at(record, kit, step_ns, corner):
    """Deep sleep and retention 1 at or below the kit gate's average at this corner, every state
    settled and both retention edges past their far thresholds within the step time."""
    if not sweep.usable(record, kit):
        return False
    found = record["figures"][corner]
    if any(found["leakage"][mode]["unsettled"] for mode in found["leakage"]):
        return False
    if any(found["edges"][f"{mode}_{out}"]["far_ns"] > step_ns for mode, out in sweep.RETENTION_EDGES.items()):
        return False
    return all(found["leakage"][mode]["average"] <= kit[corner] for mode in sweep.TARGET_MODES)


def floor(records, kit, mode, corner):
    """The usable variant with the least average in the mode at the corner, the first of equal ones."""
    usable = [r for r in records if sweep.usable(r, kit)]
    if not usable:
        return None
    return min(enumerate(usable), key=lambda item: (item[1]["figures"][corner]["leakage"][mode]["average"],
                                                   item[0]))[1]


def reason(parts, count=2):
    """Explanations of the largest parts, each once."""
    found = []
    for label, mechanism, _ in parts[:count]:
        role = next((r for r in ROLES if label == f"the {TITLES[r]}"), None)
        text = WHY.get((role or f"logic {label.split()[0]}", mechanism))
        if text and text not in found:
            found.append(text)
    return found


def role_of(device):
    nets = device["nets"]
    kind = "p" if "pfet" in device["model"] else "n"
    for role, (row, gate, rail) in ROLES.items():
        if row == kind and nets["g"] == gate and rail in (nets["d"], nets["s"]):
            return role
    return None


def worst_state(results_path, mode):
    """A variant's session, and the index and vector of the mode's worst held state by the leakage
    report's rule, with whether the vectors tie (the largest is then taken)."""
    path = Path(results_path)
    if not path.is_file():
        raise SweepError(f"{path}: no session results")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: does not parse: {error}")
    index, entry, tie = split.worst(results, mode)
    vector = " ".join(f"{pin}={level}" for pin, level in sorted(entry["levels"].items())
                      if pin not in ("SLP", "SLPB"))
    return results, index, vector, tie


def mechanisms(results_path, mode):
    """Shares of the supply power of the mode's worst held state by device and mechanism, largest
    first, with the sleep devices by their role and the fingers of one device together."""
    path = Path(results_path)
    results, index, _, _ = worst_state(path, mode)
    parts = split.Split(results, index)
    found = {}
    for (name, mechanism), value in parts.power_parts().items():
        device = parts.parts[name][0]
        role = role_of(device)
        label = f"the {TITLES[role]}" if role else split.describe(device)
        found[(label, mechanism)] = found.get((label, mechanism), 0.0) + value
    total = sum(found.values())
    if total <= 0:
        raise SweepError(f"{path}: no supply power in the worst state of {mode}")
    ordered = sorted(found.items(), key=lambda item: (-item[1], item[0]))
    return [(label, mechanism, value / total) for (label, mechanism), value in ordered]


def size(record, role):
    width, fingers = record["widths"][role], record["fingers"][role]
    return f"{width / 1000:.3f}" if fingers == 1 else f"{width / 1000:.3f} ({fingers} x {width / fingers / 1000:.3f})"


def key(record):
    return " / ".join(f"{record['widths'][role] / 1000:.3f}" for role in ROLES)


def swept(record):
    if record["stage"] == "present":
        return "present"
    if record["stage"] == "single":
        return TITLES[record["changed"][0]]
    left = [role for role in ROLES if role not in record["changed"]]
    return "all bests" if not left else "bests but the " + " and ".join(TITLES[role] for role in left)


def pw(value):
    return f"{value * 1e12:#.3g}".rstrip(".")


def ordered(cell):
    """The present sizes, then one device at a time by width, then the combinations."""
    roles = list(ROLES)

    def rank(item):
        index, record = item
        if record["stage"] == "single":
            role = record["changed"][0]
            return (1, roles.index(role), record["widths"][role], index)
        return (0 if record["stage"] == "present" else 2, 0, 0, index)
    return [record for _, record in sorted(enumerate(cell["variants"]), key=rank)]


def leakage_table(cell, kit, corners):
    head = ["swept", *[TITLES[role] + " (um)" for role in ROLES], "area (um2)"]
    for corner in corners:
        head += [f"deep avg {corner}", f"deep worst {corner}", f"ret 1 {corner}", f"ret 0 {corner}"]
    head += ["target met at"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for record in ordered(cell):
        row = [swept(record), *[size(record, role) for role in ROLES],
               f"{record['area_um2']:.3f}" if record["area_um2"] else ""]
        if sweep.usable(record, kit):
            for corner in corners:
                leakage = record["figures"][corner]["leakage"]
                marks = {mode: "*" if leakage[mode]["unsettled"] else "" for mode in leakage}
                row += [pw(leakage["deep"]["average"]) + marks["deep"], pw(leakage["deep"]["worst"]),
                        pw(leakage["retention1"]["average"]) + marks["retention1"],
                        pw(leakage["retention0"]["average"]) + marks["retention0"]]
            met = [corner for corner in corners if meets_at(record, kit, cell["step_ns"], corner)]
            row.append(", ".join(met) or "neither")
        else:
            row += [""] * (4 * len(corners)) + [record["error"] or "incomplete"]
        lines.append("| " + " | ".join(row) + " |")
    return lines


def edge_table(cell, kit, corners):
    head = ["widths (um)"]
    for corner in corners:
        head += [f"ret 1 fall {corner}", f"ret 0 rise {corner}", f"active {corner}"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for record in ordered(cell):
        if not sweep.usable(record, kit):
            continue
        row = [key(record)]
        for corner in corners:
            edges = record["figures"][corner]["edges"]
            for name in ("retention1_fall", "retention0_rise"):
                edge = edges[name]
                row.append(f"{edge['delay_ns']:.3g} / {edge['slew_ns']:.3g} / {edge['far_ns']:.3g}")
            row.append(f"{edges['active']['delay_ns'] * 1000:.1f}")
        lines.append("| " + " | ".join(row) + " |")
    return lines


def share_text(parts, count=2, least=0.05):
    """The largest part, and the next ones down to a twentieth of the supply power."""
    shown = [part for index, part in enumerate(parts[:count]) if index == 0 or part[2] >= least]
    return " and ".join(f"{MECHANISMS[mechanism]} of {label} ({share:.0%})" for label, mechanism, share in shown)


def floor_table(cell, kit, corners, chosen):
    """For each corner and target mode, the least average of any variant and what carries the worst
    state of the mode there, and the same for the variant recommended."""
    head = ["corner", "mode", "variant", "average (pW)", "worst state", "largest parts of the worst state"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    present = next(r for r in cell["variants"] if r["stage"] == "present")
    for corner in corners:
        for mode in sweep.TARGET_MODES:
            least = floor(cell["variants"], kit, mode, corner)
            shown = [("present", present), ("least", least)]
            if chosen is not None:
                shown.append(("recommended", chosen))
            for label, record in shown:
                if record is None or not sweep.usable(record, kit):
                    continue
                average = record["figures"][corner]["leakage"][mode]["average"]
                parts = mechanisms(record["results"][corner], mode)
                lines.append(f"| {corner} | {MODES[mode]} | {label}, {key(record)} | {pw(average)} | "
                             f"{state_text(record['results'][corner], mode)} | {share_text(parts)} |")
    return lines


def state_text(results_path, mode):
    _, _, vector, tie = worst_state(results_path, mode)
    return f"{vector} (tied)" if tie else vector


def recommendation(cell, kit):
    return sweep.choose(cell["variants"], kit, cell["step_ns"])


def checked_variant(cell, kit):
    """The variant of the plain-deck check: the recommendation, or the narrowest pull-down pfet
    where the recommendation keeps the present sizes."""
    record = recommendation(cell, kit)
    if record is None or record["stage"] == "present":
        singles = [r for r in cell["variants"] if r["changed"] == ["pulldown_p"] and sweep.usable(r, kit)]
        if not singles:
            raise SweepError(f"{cell['name']}: no pull-down pfet variant to check")
        record = min(singles, key=lambda r: r["widths"]["pulldown_p"])
    return record


def load_check(path, report):
    """The record of tests/check_sweep.py, which must be of the variant that this run checks."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no record of the plain-deck check (run make sweep)")
    try:
        check = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SweepError(f"{path}: does not parse: {error}")
    cell = report["cells"].get(check.get("cell") if isinstance(check, dict) else None)
    if cell is None:
        raise SweepError(f"{path}: names no cell of the sweep")
    record = checked_variant(cell, kit_averages(cell))
    if check.get("variant") != record["name"]:
        raise SweepError(f"{path}: checks {check.get('variant')}, and this run checks {record['name']}")
    for corner in report["corners"]:
        figures = check.get("corners", {}).get(corner)
        if not figures or "plain" not in figures or "swept" not in figures:
            raise SweepError(f"{path}: no figures at {corner}")
        if figures["swept"] != record["figures"][corner]["leakage"]["deep"]["average"]:
            raise SweepError(f"{path}: the sweep figure at {corner} is not that of this run")
    return check


def drawn(stem, cell, folder):
    """The variant of the run at the sizes that the cell's source holds now."""
    path = Path(folder) / f"{stem}.cell"
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    rows, _ = sweep.read_rows(path.read_text())
    widths = sweep.present_widths(rows)
    for record in cell["variants"]:
        if record["widths"] == widths:
            return record
    raise SweepError(f"{path}: no variant of the run has the drawn sizes "
                     + " / ".join(f"{widths[role] / 1000:.3f}" for role in ROLES))


# the sleep mode of a block

def mode_figures(records, kit, corner):
    """Mean leakage of each mode over the drawn gates at the corner, the slowest retention edge of
    each retention mode, and whether it passes within every gate's step time."""
    for record in records:
        if not sweep.usable(record["variant"], kit[record["stem"]]):
            raise SweepError(f"{record['name']}: the drawn sizes have no figures ({record['variant']['error']})")
        leakage = record["variant"]["figures"][corner]["leakage"]
        for mode in MODES:
            if leakage[mode]["unsettled"]:
                raise SweepError(f"{record['name']} at {corner}: {MODES[mode]} has unsettled states at the drawn "
                                 "sizes")
    means = {mode: sum(r["variant"]["figures"][corner]["leakage"][mode]["average"] for r in records) / len(records)
             for mode in MODES}
    edges, passes = {}, {}
    for mode, out in RETENTION_EDGES.items():
        times = [(r["variant"]["figures"][corner]["edges"][f"{mode}_{out}"]["far_ns"], r["step_ns"]) for r in records]
        edges[mode] = max(time for time, _ in times)
        passes[mode] = all(time <= step for time, step in times)
    return means, edges, passes


def sleep_mode(means, edges, passes):
    """The retention mode that holds the state at the least mean leakage among those whose edges
    pass within the step time. Modes within the tie floor of the least go to the faster edge."""
    eligible = [mode for mode in HOLDING if passes[mode]]
    if not eligible:
        return None
    least = min(means[mode] for mode in eligible)
    tied = [mode for mode in eligible if means[mode] <= least * (1 + TIE_FLOOR)]
    return min(tied, key=lambda mode: (edges[mode], HOLDING.index(mode)))


def holding_cost(means, mode):
    """What holding the state costs over deep sleep, in W a gate; None where the retention mode is
    within the tie floor of deep sleep or below it."""
    cost = means[mode] - means["deep"]
    return cost if cost > TIE_FLOOR * means["deep"] else None


def carrier(drawn_records, corner, mode):
    """The device and mechanism with the largest share of the worst state, summed over the drawn
    gates; of equal ones, the first by name."""
    shares = {}
    for record in drawn_records:
        for label, mechanism, share in mechanisms(record["variant"]["results"][corner], mode):
            shares[(label, mechanism)] = shares.get((label, mechanism), 0.0) + share
    return min(shares.items(), key=lambda item: (-item[1], item[0]))[0]


def sleep_mode_section(report, drawn_records, kits, corners):
    out = ["## Sleep mode", "",
           "A block switches every sleep gate between modes with its SLP and SLPB nets, so it sleeps in one mode. "
           "Deep sleep loses the state, because every output is left to leakage, while retention 1 and "
           "retention 0 keep the logic function, so a block that must hold its state sleeps in a retention "
           "mode. An input change during retention reaches the output through the retention edge of the mode, "
           "which must pass its far threshold within the step time. The figures below are those of the sizes "
           "drawn now, which are read from the cell sources when this page is written, and each is the mean "
           "over the vectors of the mode.", ""]
    head = ["cell", "drawn sizes (um)", "corner", "mode", "average (pW)", "worst state", "edge past the far threshold (ns)",
            "largest parts of the worst state"]
    out += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for record in drawn_records:
        variant = record["variant"]
        for corner in corners:
            for mode in MODES:
                edge = ""
                if mode in RETENTION_EDGES:
                    edge = f"{variant['figures'][corner]['edges'][f'{mode}_{RETENTION_EDGES[mode]}']['far_ns']:.3g}"
                parts = mechanisms(variant["results"][corner], mode)
                out.append(f"| `{record['name']}` | {key(variant)} | {corner} | {MODES[mode]} | "
                           f"{pw(variant['figures'][corner]['leakage'][mode]['average'])} | "
                           f"{state_text(variant['results'][corner], mode)} | {edge} | {share_text(parts)} |")
    out += ["", "The mode for a block is the retention mode with the least mean over the drawn gates whose "
            "slowest edge passes within the step time, and of two modes within 1% of each other the one with "
            "the faster edge. Holding the state costs the difference between that mode and deep sleep, and "
            "nothing where the retention mode is within 1% of deep sleep or below it.", ""]
    head = ["corner", *[f"{MODES[mode]} (pW a gate)" for mode in MODES],
            *[f"slowest {EDGES[mode].removeprefix('the ')} (ns)" for mode in HOLDING], "mode to use",
            "cost of holding state (pW a gate)"]
    out += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    text = []
    for corner in corners:
        means, edges, passes = mode_figures(drawn_records, kits, corner)
        chosen = sleep_mode(means, edges, passes)
        row = [corner, *[pw(means[mode]) for mode in MODES],
               *[f"{edges[mode]:.3g}" + ("" if passes[mode] else " (late)") for mode in HOLDING]]
        if chosen is None:
            out.append("| " + " | ".join(row + ["deep sleep, and no state is held", ""]) + " |")
            text.append(f"At {corner} no retention mode passes its edges within the step time, so a block can "
                        "only sleep in deep sleep and loses its state.")
            continue
        cost = holding_cost(means, chosen)
        other = next(mode for mode in HOLDING if mode != chosen)
        if cost is None:
            out.append("| " + " | ".join(row + [MODES[chosen], "none"]) + " |")
            sentence = (f"At {corner} {MODES[chosen]} draws {pw(means[chosen])} pW a gate against "
                        f"{pw(means['deep'])} pW in deep sleep, so a block sleeps in {MODES[chosen]} and keeps its "
                        f"state, and deep sleep saves nothing.")
        else:
            out.append("| " + " | ".join(row + [f"{MODES[chosen]} to hold the state, deep sleep otherwise",
                                                pw(cost)]) + " |")
            sentence = (f"At {corner} {MODES[chosen]} draws {pw(means[chosen])} pW a gate against "
                        f"{pw(means['deep'])} pW in deep sleep, so a block that must keep its state sleeps in "
                        f"{MODES[chosen]} at {pw(cost)} pW a gate more ({means[chosen] / means['deep']:.2g} times "
                        f"deep sleep), and a block that may lose it sleeps in deep sleep.")
        label, mechanism = carrier(drawn_records, corner, "deep")
        sentence += f" Deep sleep at {corner} is carried mostly by {MECHANISMS[mechanism]} of {label}."
        role = next((r for r in ROLES if label == f"the {TITLES[r]}"), None)
        if (role, mechanism) in MODE_WHY:
            sentence += " " + MODE_WHY[(role, mechanism)]
        sentence += (f" {MODES[other].capitalize()} draws {pw(means[other])} pW a gate"
                     + ("" if passes[other] else f", and {EDGES[other]} passes its far threshold only after "
                        f"{edges[other]:.3g} ns") + f". {EDGES[chosen].capitalize()} passes its far threshold "
                     f"within {edges[chosen]:.3g} ns in every drawn gate, inside the step time of "
                     f"{min(r['step_ns'] for r in drawn_records):g} ns.")
        text.append(sentence)
    for paragraph in text:
        out += ["", paragraph]
    return out + [""]


def points_table(report):
    head = ["cell", "device", "present (um)", "points (um)"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for stem, cell in report["cells"].items():
        for role in ROLES:
            run = sorted({r["widths"][role] for r in cell["variants"]
                          if r["stage"] == "single" and r["changed"] == [role]} | {cell["present"][role]})
            lines.append(f"| `{cell['name']}` | {TITLES[role]} | {cell['present'][role] / 1000:g} | "
                         + ", ".join(f"{width / 1000:g}" for width in run) + " |")
    return lines


def write(report, check, cells="cells"):
    corners = report["corners"]
    commit = report["commit"] + (" with local changes" if report["dirty"] else "")
    slews, loads = report["grids"]["active"]
    retention_slews, retention_loads = report["grids"]["retention"]
    first = next(iter(report["cells"].values()))
    out = ["# Sizing study of the LPSR sleep devices", "",
           "Each LPSR gate holds four sleep devices: the pull-up pfet (gate SLP) and the pull-up nfet (gate "
           "SLPB) between VPWR and VP, and the pull-down pfet (gate SLP) and the pull-down nfet (gate SLPB) "
           "between VG and VGND. Their widths were swept on the extracted template A cells, and every "
           "variant was judged against the kit's gate of the same function on the same bench. This page is "
           f"written by `{GENERATOR}` from the run of `make sweep` at commit {commit}, which ran "
           f"{report['sessions']} characterisation sessions in {report['seconds']:.0f} s "
           f"({report['seconds'] / 60:.0f} min) on {report['cores']} cores, with {report['workers']} workers "
           "and one ngspice thread each. The time is that of `python -m georelax.sweep` alone, from its start "
           "to its report.", ""]

    out += ["## Variants", "",
            "A variant is the committed source with the widths of the sleep devices replaced, and the present "
            "sizes are those of the sources at the commit of the run. "
            "`python -m georelax.sweep` writes the source and its schematic under `build/sweep/CELL/VARIANT`, "
            "draws the cell with the retargeter, extracts it with `signoff extract` and a configuration of "
            "its own in the same folder, checks the width of each sleep device in the extracted netlist, and "
            "runs one session of `georelax.characterise` per corner on that netlist. The held leakage states "
            "are those of `make characterise`. The arc grid is narrowed to one point: an input slew of "
            f"{slews[0]:g} ns into {loads[0] * 1000:g} fF in active mode (the middle point of the Liberty grid), "
            f"and {retention_slews[0]:g} ns into {retention_loads[0] * 1000:g} fF in the retention modes (the "
            "load of the retention bench). The time past the far threshold is that of the probe edge, which "
            "runs at the same point, counts from the input's 50% point and is resolved to 1 ns. The active "
            "delay is the longest over the active arcs and both edges.", "",
            "Each device runs from its least width (0.42 um, and 0.36 um for the special nfet of the pull-up) "
            f"to {report['spread']:g} times its present width, and to two fingers at most. The width bins at l = 0.15 um are read from the "
            "model files that the kit's combined library includes for each corner, and they are the same at "
            "both corners:", ""]
    out += ["| model | bins (um) |", "|---|---|"]
    for model, bins in sorted(first["bins"].items()):
        out.append(f"| `{model}` | " + ", ".join(f"{low / 1000:g} to {high / 1000:g}" for low, high in bins
                                                   if low < 3000) + " |")
    out += ["",
            "A bin holds its lower edge. A device wider than the diffusion window of its row (1.00 um for a "
            "pfet and 0.65 um for an nfet in template A) is drawn as two fingers of half the width, and its "
            "bin is that of a finger. The points of a device are its present width and both ends of every run "
            "of widths that share a finger count, a model and a bin, so every bin edge and every change of "
            "finger count in the range has a point on each side. An nfet under 0.42 um is a "
            "`special_nfet_01v8`, and two-finger nfets keep at least 0.42 um a finger. A sleep device that "
            "shares its diffusion with gates of another width gets a diffusion of its own, which adds a "
            "column and can add a site.", ""]
    unsimulable = [r for cell in report["cells"].values() for r in cell["variants"]
                   if (r["error"] or "").startswith("not simulable")]
    if unsimulable:
        details = sorted({r["error"].split(": ", 1)[1] for r in unsimulable})
        out += ["Magic names the model of each extracted device, and ngspice stops on a model that has no bin "
                "at the device's width. In this run Magic gave " + "; ".join(f"`{d.split()[0]}`" + d[len(d.split()[0]):]
                                                                           for d in details)
                + ". Such a variant stays in the tables as not simulable, and the width one grid step nearer "
                "the present one runs in its place.", ""]
    out += points_table(report)
    out += ["",
            "One device is swept at a time with the other three at their present widths. The best width of "
            "each device other than its present one is then taken by the rule of the recommendation below, "
            "and the bests are combined: all four together, and every set of three, so a cell has at most "
            "five combinations.", ""]
    checked = report["cells"][check["cell"]]
    record = checked_variant(checked, kit_averages(checked))
    plain = " and ".join(f"{check['corners'][corner]['plain'] * 1e12:.4g}" for corner in corners)
    swept = " and ".join(f"{check['corners'][corner]['swept'] * 1e12:.4g}" for corner in corners)
    out += ["After the sweep, `make sweep` runs `tests/check_sweep.py`. It holds four instances of one "
            f"variant of `{checked['name']}`, one for each input vector, in deep sleep for 1 s in a plain deck "
            "written apart from the characteriser, and their mean supply power must equal the sweep's "
            "deep-sleep average within 2% at both corners. The variant is the recommendation, or the narrowest "
            "pull-down pfet where the recommendation keeps the present sizes. In this run it was "
            f"{key(record)}, and the plain deck gave {plain} pW at {' and '.join(corners)} against the "
            f"sweep's {swept} pW.", ""]
    out += ["| cell | kit gate | present | single-device variants | combinations | variants |",
            "|---|---|---|---|---|---|"]
    for stem, cell in report["cells"].items():
        counts = {stage: sum(r["stage"] == stage for r in cell["variants"]) for stage in ("present", "single", "combination")}
        out.append(f"| `{cell['name']}` | `{cell['kit']}` | {counts['present']} | {counts['single']} | "
                   f"{counts['combination']} | {len(cell['variants'])} |")

    out += ["", "## Target", "",
            "A variant meets the target at a corner when its average leakage in deep sleep and in retention "
            "1 is at or below the kit gate's average over its vectors at that corner, every held state "
            "has settled, and the retention-1 fall and the retention-0 rise pass their far thresholds (40 and "
            "60% of VDD) within the step time of the cell in `signoff/georelax_a.toml`. The kit averages come "
            "from the sessions of `make characterise`:", ""]
    out += ["| kit gate | " + " | ".join(f"average at {corner} (pW)" for corner in corners) + " | step time |",
            "|---|" + "---|" * len(corners) + "---|"]
    kits = {}
    for stem, cell in report["cells"].items():
        kits[stem] = kit_averages(cell)
        out.append(f"| `{cell['kit']}` | " + " | ".join(pw(kits[stem][c]) for c in corners) +
                   f" | {cell['step_ns']:g} ns |")
    out += ["",
            "The variant recommended is the one with the least excess, which is the largest ratio of a target "
            "figure to the kit average over both modes and corners, among the variants that have settled and "
            "whose retention edges pass within the step time at both corners. Variants within 1% of the least "
            "excess are tied, those of them within 1% of the shortest active delay are tied again, and the "
            "least sum of the four ratios wins, then the smaller area.", ""]

    chosen = {}
    for stem, cell in report["cells"].items():
        kit = kits[stem]
        chosen[stem] = recommendation(cell, kit)
        out += [f"## `{cell['name']}`", "",
                "Leakage in pW: the average over the vectors of each mode, and the worst vector in deep sleep. "
                "An unsettled state is marked with an asterisk.", ""]
        out += leakage_table(cell, kit, corners)
        out += ["", "Retention edges as delay / slew / time past the far threshold in ns, and the active "
                "delay in ps. The widths are those of the pull-up pfet, pull-up nfet, pull-down pfet and "
                "pull-down nfet.", ""]
        out += edge_table(cell, kit, corners)
        out += ["", "### Floor", "",
                "For each corner and target mode, the table gives the present sizes, the variant with the least "
                "average and the variant recommended, with the two largest parts of the supply power in the "
                "worst held state of the mode, from `georelax.split`.", ""]
        out += floor_table(cell, kit, corners, chosen[stem])
        out += [""] + floor_text(cell, kit, corners) + [""]

    out += ["## Recommendation", ""]
    head = ["cell", *[TITLES[role] + " (um)" for role in ROLES], "area (um2)",
            *[f"deep / retention 1 at {corner} (pW)" for corner in corners], "target met at"]
    out += ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for stem, cell in report["cells"].items():
        record, kit = chosen[stem], kits[stem]
        if record is None:
            out.append(f"| `{cell['name']}` | " + " | ".join([""] * (len(head) - 2)) + " | no variant passes its edges |")
            continue
        row = [f"`{cell['name']}`", *[size(record, role) for role in ROLES], f"{record['area_um2']:.3f}"]
        for corner in corners:
            leakage = record["figures"][corner]["leakage"]
            row.append(f"{pw(leakage['deep']['average'])} / {pw(leakage['retention1']['average'])}")
        met = [corner for corner in corners if meets_at(record, kit, cell["step_ns"], corner)]
        row.append(", ".join(met) or "neither")
        out.append("| " + " | ".join(row) + " |")
    drawn_records = [{"stem": stem, "name": cell["name"], "step_ns": cell["step_ns"],
                      "variant": drawn(stem, cell, cells)} for stem, cell in report["cells"].items()]
    out += [""] + recommendation_text(report, chosen, kits, corners, drawn_records)
    out += [""] + sleep_mode_section(report, drawn_records, kits, corners)
    out += ["", "## Retention swing", "", SWING]
    return "\n".join(out).rstrip("\n") + "\n"


def floor_text(cell, kit, corners):
    """What carries deep sleep at its floor at each corner."""
    present = next(r for r in cell["variants"] if r["stage"] == "present")
    lines = []
    for corner in corners:
        least = floor(cell["variants"], kit, "deep", corner)
        if least is None:
            continue
        average = least["figures"][corner]["leakage"]["deep"]["average"]
        before = present["figures"][corner]["leakage"]["deep"]["average"]
        parts = mechanisms(least["results"][corner], "deep")
        verdict = "below" if average <= kit[corner] else f"{average / kit[corner]:.1f} times"
        lines.append(f"At {corner} the least deep-sleep average of any variant is {pw(average)} pW "
                     f"({key(least)}), {relation(average, before)} the present {pw(before)} pW and "
                     f"{verdict} the kit gate's {pw(kit[corner])} pW. Its worst state is carried by "
                     f"{share_text(parts)}.")
        lines += reason(parts)
        least = floor(cell["variants"], kit, "retention1", corner)
        average = least["figures"][corner]["leakage"]["retention1"]["average"]
        if average > kit[corner]:
            parts = mechanisms(least["results"][corner], "retention1")
            lines.append(f"In retention 1 the least average at {corner} is {pw(average)} pW ({key(least)}), "
                         f"carried by {share_text(parts)}.")
            lines += [text for text in reason(parts) if text not in lines]
    return [" ".join(lines)] if lines else []


def relation(value, before):
    drop = 1 - value / before
    return f"{drop:.0%} below" if drop >= TIE_FLOOR else "within 1% of"


# the swing stated to signoff, and why it is not the settled level
SWING = ("A retention edge passes the far slew threshold within the times above, but then approaches its "
         "settled level on subthreshold current alone, at about 0.04 VDD per tenfold of time, and "
         "reaches it only after milliseconds. A low output reached 0.30 VDD about 14 us after the input at tt, "
         "and a high output 0.70 VDD about 16 us after it at ss, in the template A runs of commit f2273fb. A "
         "step time of that length is out of proportion to every other arc, so each template states the level "
         "reached at a stated time, with a margin to the worst gate and corner: template A a low of at most 0.37 "
         "VDD and a high of at least 0.61 VDD 1 us after the input edge, and template B 0.35 and 0.65 VDD within "
         "5 us (doc/characterisation.md, Retention swing). A block that reads an LPSR output in retention must "
         "allow that time at the tt and ss corners; on slow silicon below 100 C the level comes later.")


# why a recommendation of the sweep is not drawn; the figures are those of signoff's runs on template A
WITHDRAWN = ("A pull-down pfet of 0.55 um, the recommendation of the earlier runs, was drawn in the NAND2 "
             "and NOR2 at commit 51c4393 and in the inverter at c9f06cf, and taken back. With it, signoff's "
             "arcs check on template A failed every retention-1 fall slew at ss into the larger loads, with the "
             "Liberty 5.6 to 11.6% slower than signoff's ngspice run (119.2 against 107.5 ns for the NAND2 at "
             "80 ps into 6 fF). The Liberty figure was repeated within 0.1% by four runs of that point with "
             "time steps down to 20 ps. The narrow pfet brings the output through 40% of VDD in its "
             "subthreshold tail, where the output moves 16 mV in about 30 ns, so 3 mV of threshold moves the "
             "slew by 5%. A table entry that sensitive cannot be held to 5%, so the sizes drawn before the sweep "
             "stay, and the saving of about 5% in deep sleep is given up.")


def recommendation_text(report, chosen, kits, corners, drawn_records):
    lines = []
    for stem, cell in report["cells"].items():
        record = chosen[stem]
        now = next(r["variant"] for r in drawn_records if r["stem"] == stem)
        if record is None:
            lines.append(f"The sizes of `{cell['name']}` drawn now are {key(now)}.")
            continue
        met = [corner for corner in corners if meets_at(record, kits[stem], cell["step_ns"], corner)]
        present = next(r for r in cell["variants"] if r["stage"] == "present")
        change = ", ".join(f"the {TITLES[role]} from {present['widths'][role] / 1000:g} to "
                           f"{record['widths'][role] / 1000:g} um" for role in ROLES
                           if record["widths"][role] != present["widths"][role]) or "no device"
        meeting = [r for r in cell["variants"] if all(meets_at(r, kits[stem], cell["step_ns"], c) for c in corners)]
        if len(met) == len(corners):
            verdict = "meets the target at every corner"
        elif met:
            verdict = f"meets the target only at {', '.join(met)}"
        else:
            verdict = "meets the target at neither corner"
        if not meeting:
            verdict += ", as no variant of the sweep does at both"
        lines.append(f"For `{cell['name']}` the recommendation changes {change}, and {verdict}.")
        if now["widths"] == record["widths"]:
            lines.append("Its sizes are drawn now.")
        else:
            lines.append(f"The sizes drawn now are {key(now)}.")
    out = [" ".join(lines)] if lines else []
    if any(chosen[r["stem"]] and r["variant"]["widths"] != chosen[r["stem"]]["widths"] for r in drawn_records):
        out += ["", WITHDRAWN]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--sweep", default="build/sweep/sweep.json")
    parser.add_argument("--check", default="build/sweep/plain_deck.json", help="record of tests/check_sweep.py")
    parser.add_argument("--cells", default="cells", help="folder of the cell sources, for the sizes drawn now")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        report = load(args.sweep)
        text = write(report, load_check(args.check, report), args.cells)
    except (SweepError, CharacteriseError, OSError, KeyError, ValueError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
