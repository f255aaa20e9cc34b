import argparse
import json
import sys
import tomllib
from pathlib import Path

from georelax import characterise
from georelax.characterise import CharacteriseError, DELAY_POINT, SLEW_HIGH, SLEW_LOW, describe
from georelax.symbolic import GROUND, NWELL, POWER, PWELL, RAILS_AND_WELLS

GENERATOR = "python -m georelax.liberty"
SUPPLY_TYPES = {POWER: "primary_power", GROUND: "primary_ground", NWELL: "nwell", PWELL: "pwell"}

# file suffix of each view; the full file is the one signoff judges
VIEWS = {"full": "", "active": "_active", "mapping": "_mapping"}
SLEEP_PINS = ("SLP", "SLPB")


def number(value):
    return f"{value:.6g}"


def row(values):
    return '"' + ", ".join(number(v) for v in values) + '"'


def condition(levels):
    return " & ".join(name if value else f"!{name}" for name, value in sorted(levels.items()))


def active(mode):
    return mode in (None, "active")


def library_name(library, corner):
    return f"{library}__{corner.name}_{int(corner.temp):03d}C_{corner.vdd:.2f}".replace(".", "v")


class Cell:
    """Tables of one cell at one corner, from its session results."""

    def __init__(self, results, description, area, view="full"):
        if view not in VIEWS:
            raise CharacteriseError(f"no view {view!r}")
        self.view = view
        self.results = results
        self.values = results["values"]
        self.plan = results["plan"]
        self.vdd = results["vdd"]
        self.description = description
        self.area = area

    def value(self, name):
        if name not in self.values:
            raise CharacteriseError(f"{self.description.name}: the session has no {name}")
        return self.values[name]

    def leakage(self, levels):
        """Leakage power in W of the held state with these levels."""
        for name, entry in self.plan.items():
            if name.startswith("leak.g17.") and entry["levels"] == levels:
                return self.value(name)
        raise CharacteriseError(f"{self.description.name}: no leakage state for {levels}")

    def levels(self, levels):
        """Levels as the view states them; the mapping view has no sleep pins."""
        if self.view == "mapping":
            return {name: value for name, value in levels.items() if name not in SLEEP_PINS}
        return levels

    def arcs(self):
        found = [(name, entry) for name, entry in self.plan.items() if name.startswith("arc.")]
        if self.view == "full":
            return found
        return [(name, entry) for name, entry in found if active(entry["mode"])]

    def leakage_states(self):
        """Held states with a number; an unsettled state has none, so it has no group."""
        unsettled = {miss["state"] for miss in self.results.get("misses", [])}
        found = [(name, entry) for name, entry in self.plan.items()
                 if name.startswith("leak.g17.") and name not in unsettled]
        if self.view == "full":
            return found
        return [(name, entry) for name, entry in found if active(entry["mode"])]

    def leakage_groups(self):
        lines = []
        states = self.leakage_states()
        for name, entry in states:
            when = condition(self.levels(entry["levels"]))
            lines += ["    leakage_power () {"] + ([f'      when : "{when}";'] if when else [])
            lines += [f"      value : {number(self.value(name) * 1e9)};", "    }"]
        # a cell whose every state is unsettled states no leakage at all
        if not states:
            return lines, None
        average = sum(self.value(name) for name, _ in states) / len(states)
        return lines, average

    def table(self, arc, direction, figure, scale):
        entry = self.plan[arc]
        rows = []
        for i in range(len(entry["slews"])):
            rows.append([self.value(f"{arc}.{direction}.{i}.{j}.{figure}") * scale
                         for j in range(len(entry["loads"]))])
        return rows

    def energy(self, arc, direction, out):
        """Internal energy in pJ: supply energy less leakage over the window, and less the load's
        C V^2 where the supply charges it."""
        entry = self.plan[arc]
        pin = entry["pin"]
        before = {**entry["side"], pin: 0 if direction == "rise" else 1}
        after = {**entry["side"], pin: 1 if direction == "rise" else 0}
        leak = (self.leakage(before) + self.leakage(after)) / 2
        rows = []
        for i in range(len(entry["slews"])):
            values = []
            for j, load in enumerate(entry["loads"]):
                base = f"{arc}.{direction}.{i}.{j}"
                energy = self.value(f"{base}.energy") - leak * self.value(f"{base}.span")
                if out == "rise":
                    energy -= load * 1e-12 * self.vdd ** 2
                values.append(energy * 1e12)
            rows.append(values)
        return rows

    def capacitance(self, pin):
        """Input charge over swing in pF, by direction, averaged over every point that moves it."""
        found = {"rise": [], "fall": []}
        for name, entry in self.plan.items():
            if name.startswith("arc.") and entry["pin"] == pin and entry["mode"] == "active":
                for direction in found:
                    for i in range(len(entry["slews"])):
                        for j in range(len(entry["loads"])):
                            found[direction].append(self.value(f"{name}.{direction}.{i}.{j}.charge"))
            if name.startswith("cap.") and entry["pin"] == pin:
                found[name.rsplit(".", 1)[1]].append(self.value(name))
        if not found["rise"] or not found["fall"]:
            raise CharacteriseError(f"{self.description.name}: no charge measured on pin {pin}")
        return {d: sum(v) / len(v) / self.vdd * 1e12 for d, v in found.items()}

    def lines(self):
        description = self.description
        power = description.power
        lines = [f'  cell ("{description.name}") {{', f"    area : {number(self.area)};"]
        leakage, average = self.leakage_groups()
        if average is not None:
            lines += [f"    cell_leakage_power : {number(average * 1e9)};"]
        # in the active mode a keeper NAND2 looks like an LPSR NAND2 and the always-on buffer
        # like a plain buffer, so mapping and resizing must not pick them; the header has no logic
        if self.view != "full" and (description.sleep == "keeper" or description.power != "VPWR"
                                    or description.switch):
            lines.append("    dont_use : true;")
        if description.power != "VPWR":
            lines.append('    always_on : "true";')
        if description.switch:
            lines.append('    switch_cell_type : "coarse_grain";')
        lines += leakage
        supplies = list(RAILS_AND_WELLS)
        for supply in supplies:
            lines += [f'    pg_pin ("{supply}") {{', f'      pg_type : "{SUPPLY_TYPES[supply]}";',
                      f'      voltage_name : "{supply}";']
            if supply in (NWELL, PWELL):
                lines.append('      physical_connection : "device_layer";')
            if supply == "VPWR" and description.switch:
                lines.append('      direction : "input";')
            lines.append("    }")
        if description.power != "VPWR":
            lines += [f'    pg_pin ("{power}") {{', '      pg_type : "backup_power";',
                      f'      voltage_name : "{power}";', "    }"]
        if description.virtual:
            lines += [f'    pg_pin ("{description.virtual}") {{', '      pg_type : "internal_power";',
                      f'      voltage_name : "{description.virtual}";', '      direction : "output";',
                      f'      switch_function : "{description.switch}";', '      pg_function : "VPWR";',
                      "    }"]
        pins = description.inputs + description.controls + ([description.switch] if description.switch else [])
        if self.view == "mapping":
            pins = [pin for pin in pins if pin not in SLEEP_PINS]
        for pin in pins:
            capacitance = self.capacitance(pin)
            lines += [f'    pin ("{pin}") {{', '      direction : "input";',
                      f"      capacitance : {number((capacitance['rise'] + capacitance['fall']) / 2)};",
                      f"      rise_capacitance : {number(capacitance['rise'])};",
                      f"      fall_capacitance : {number(capacitance['fall'])};",
                      f'      related_power_pin : "{power}";', '      related_ground_pin : "VGND";']
            if pin == description.switch:
                lines.append('      switch_pin : true;')
            lines.append("    }")
        if description.output:
            lines += self.output_lines()
        lines.append("  }")
        return lines

    def output_lines(self):
        description = self.description
        arcs = self.arcs()
        lines = []
        # constant outputs of a tie cell: a function and no arc
        for pin, function in sorted(description.constants.items()):
            lines += [f'    pin ("{pin}") {{', '      direction : "output";', f'      function : "{function}";',
                      f'      related_power_pin : "{description.power}";', '      related_ground_pin : "VGND";',
                      "    }"]
        lines += [f'    pin ("{description.output}") {{', '      direction : "output";',
                  f'      function : "{description.function}";',
                  f'      related_power_pin : "{description.power}";', '      related_ground_pin : "VGND";']
        if arcs:
            lines.append(f"      max_capacitance : {number(max(max(entry['loads']) for _, entry in arcs))};")
        if description.sleep == "lpsr" and self.view != "mapping":
            lines.append('      x_function : "SLP & !SLPB";')
        if description.sleep == "keeper" and self.view != "mapping":
            lines.append('      x_function : "SLP | !SLPB";')
        if description.power != "VPWR":
            lines.append(f'      power_down_function : "!{description.power} | VGND";')
        for name, entry in arcs:
            grid = f"grid_{len(entry['slews'])}x{len(entry['loads'])}"
            when = condition(self.levels(entry["side"]))
            sense = entry["sense"]
            out_of = {"rise": "rise" if sense == "positive_unate" else "fall",
                      "fall": "fall" if sense == "positive_unate" else "rise"}
            by_output = {out_of[direction]: direction for direction in ("rise", "fall")}
            lines += ["      timing () {", f'        related_pin : "{entry["pin"]}";',
                      f'        timing_sense : "{sense}";', '        timing_type : "combinational";']
            if when:
                lines += [f'        when : "{when}";', f'        sdf_cond : "{when}";']
            for table, figure, edge in (("cell_rise", "delay", "rise"), ("rise_transition", "slew", "rise"),
                                        ("cell_fall", "delay", "fall"), ("fall_transition", "slew", "fall")):
                lines += self.table_lines(table, grid, self.table(name, by_output[edge], figure, 1e9), "        ")
            lines.append("      }")
            lines += ["      internal_power () {", f'        related_pin : "{entry["pin"]}";']
            if when:
                lines.append(f'        when : "{when}";')
            for table, edge in (("rise_power", "rise"), ("fall_power", "fall")):
                lines += self.table_lines(table, f"energy_{grid}",
                                          self.energy(name, by_output[edge], edge), "        ")
            lines.append("      }")
        lines.append("    }")
        return lines

    @staticmethod
    def table_lines(table, template, rows, indent):
        lines = [f'{indent}{table} ("{template}") {{', f"{indent}  values ( \\"]
        lines += [f"{indent}    {row(values)}{', ' if k < len(rows) - 1 else ''}\\" for k, values in enumerate(rows)]
        lines[-1] = lines[-1].rstrip("\\").rstrip()
        lines += [f"{indent}  );", f"{indent}}}"]
        return lines


def header(name, corner, cells, generator):
    grids = set()
    for cell in cells:
        for _, entry in cell.arcs():
            grids.add((tuple(entry["slews"]), tuple(entry["loads"])))
    lines = [f"/* generated by {generator}; do not edit */", f'library ("{name}") {{',
             '  technology ("cmos");', '  delay_model : "table_lookup";', '  time_unit : "1ns";',
             '  voltage_unit : "1V";', '  current_unit : "1mA";', '  leakage_power_unit : "1nW";',
             '  pulling_resistance_unit : "1kohm";', '  capacitive_load_unit (1, "pf");',
             f"  nom_process : 1;", f"  nom_voltage : {number(corner.vdd)};",
             f"  nom_temperature : {number(corner.temp)};",
             f'  default_operating_conditions : "{corner.name}";',
             f'  operating_conditions ("{corner.name}") {{', "    process : 1;",
             f"    voltage : {number(corner.vdd)};", f"    temperature : {number(corner.temp)};", "  }",
             f"  input_threshold_pct_rise : {DELAY_POINT * 100:g};",
             f"  input_threshold_pct_fall : {DELAY_POINT * 100:g};",
             f"  output_threshold_pct_rise : {DELAY_POINT * 100:g};",
             f"  output_threshold_pct_fall : {DELAY_POINT * 100:g};",
             f"  slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g};",
             f"  slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g};",
             f"  slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
             f"  slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
             "  slew_derate_from_library : 1;", "  default_max_transition : 2.5;",
             "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
             "  default_inout_pin_cap : 0;", "  default_fanout_load : 1;",
             "  default_cell_leakage_power : 0;", "  default_leakage_power_density : 0;"]
    for supply in (POWER, NWELL, "KAPWR", "VIRTPWR"):
        lines.append(f"  voltage_map ({supply}, {number(corner.vdd)});")
    for supply in (GROUND, PWELL):
        lines.append(f"  voltage_map ({supply}, 0);")
    for slews, loads in sorted(grids):
        grid = f"grid_{len(slews)}x{len(loads)}"
        for kind, template in (("lu_table_template", grid), ("power_lut_template", f"energy_{grid}")):
            lines += [f'  {kind} ("{template}") {{', '    variable_1 : "input_net_transition";'
                      if kind == "lu_table_template" else '    variable_1 : "input_transition_time";',
                      '    variable_2 : "total_output_net_capacitance";',
                      f"    index_1 ({row(slews)});", f"    index_2 ({row(loads)});", "  }"]
    return lines


def write(library, corner, results, areas, out, generator=GENERATOR, view="full"):
    table = tomllib.loads(Path("cells/functions.toml").read_text())
    cells = [Cell(result, describe(result["cell"], table), areas[result["cell"]], view) for result in results]
    name = library_name(library, corner) + VIEWS[view]
    lines = header(name, corner, cells, generator)
    for cell in cells:
        lines += cell.lines()
    lines += ["}", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))
    return name


def areas_from_lef(paths):
    found = {}
    for path in paths:
        text = Path(path).read_text()
        macro = text.split("MACRO ", 1)[1].split()[0]
        size = text.split("SIZE ", 1)[1].split()
        found[macro] = float(size[0]) * float(size[2])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--library", required=True)
    parser.add_argument("--limits", required=True)
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--lef", nargs="+", required=True)
    parser.add_argument("--out", required=True, help="folder for LIB__CORNER.lib")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        areas = areas_from_lef(args.lef)
        for corner in characterise.corners(args.limits):
            results = []
            for cell in args.cells:
                path = Path(args.char) / corner.name / cell / "results.json"
                if not path.is_file():
                    raise CharacteriseError(f"{path}: no session results")
                results.append(json.loads(path.read_text()))
            for view, suffix in VIEWS.items():
                name = library_name(args.library, corner) + suffix
                write(args.library, corner, results, areas, Path(args.out) / f"{name}.lib",
                      f"{GENERATOR} --library {args.library}", view)
                print(f"wrote {Path(args.out) / (name + '.lib')}")
    except (CharacteriseError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"liberty: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
