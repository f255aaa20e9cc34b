import argparse
import json
import sys
from pathlib import Path

from georelax import split, sweep
from georelax.characterise import CharacteriseError
from georelax.sweep import ROLES, TITLES, SweepError

GENERATOR = "python -m georelax.study"
MECHANISMS = {"channel": "channel current", "gidl": "GIDL", "gisl": "GISL", "junction": "junction leakage",
              "gate": "gate current", "substrate": "substrate current"}
MODES = {"deep": "deep sleep", "retention1": "retention 1", "retention0": "retention 0"}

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


def mechanisms(results_path, mode):
    """Shares of the supply power of the mode's worst held state by device and mechanism, largest
    first, with the sleep devices by their role and the fingers of one device together."""
    path = Path(results_path)
    if not path.is_file():
        raise SweepError(f"{path}: no session results")
    results = json.loads(path.read_text())
    index, _, _ = split.worst(results, mode)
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
    head = ["corner", "mode", "variant", "average (pW)", "largest parts of the worst state"]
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
                             f"{share_text(parts)} |")
    return lines


def recommendation(cell, kit):
    return sweep.choose(cell["variants"], kit, cell["step_ns"])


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


def write(report):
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
           f"{report['sessions']} characterisation sessions in {report['seconds']:.0f} s on {report['cores']} "
           f"cores, with {report['workers']} workers and one ngspice thread each.", ""]

    out += ["## Variants", "",
            "A variant is the committed source with the widths of the sleep devices replaced. "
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
            f"to {report['spread']:g} times its present width. The width bins at l = 0.15 um are read from the "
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
    out += ["After the sweep, `make sweep` runs `tests/check_sweep.py`. It holds four instances of the "
            "recommended LPSR NAND2 variant, one for each input vector, in deep sleep for 1 s in a plain deck "
            "written apart from the characteriser, and their mean supply power must equal the sweep's "
            "deep-sleep average within 2% at both corners.", ""]
    out += ["| cell | kit gate | present | single-device variants | combinations | variants |",
            "|---|---|---|---|---|---|"]
    for stem, cell in report["cells"].items():
        counts = {stage: sum(r["stage"] == stage for r in cell["variants"]) for stage in ("present", "single", "combination")}
        out.append(f"| `{cell['name']}` | `{cell['kit']}` | {counts['present']} | {counts['single']} | "
                   f"{counts['combination']} | {len(cell['variants'])} |")

    out += ["", "## Target", "",
            "A variant meets the target at a corner when its average leakage in deep sleep and in retention "
            "1 is at or below the kit gate's average over its four vectors at that corner, every held state "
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
    out += [""] + recommendation_text(report, chosen, kits, corners)
    return "\n".join(out) + "\n"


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
                     f"({key(least)}), {1 - average / before:.0%} below the present {pw(before)} pW and "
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


def recommendation_text(report, chosen, kits, corners):
    lines = []
    for stem, cell in report["cells"].items():
        record = chosen[stem]
        if record is None:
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
    return [" ".join(lines)] if lines else []


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--sweep", default="build/sweep/sweep.json")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        text = write(load(args.sweep))
    except (SweepError, CharacteriseError, OSError, KeyError, ValueError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
