import argparse
import json
import sys
from pathlib import Path

from georelax import leakage
from georelax.characterise import CharacteriseError, DEVICE_QUANTITIES

GENERATOR = "python -m georelax.split"
BALANCE_LIMIT = 0.02
MECHANISMS = ("channel", "gidl", "gisl", "junction", "gate", "substrate")


def terminal_parts(device, quantity):
    """Current into each terminal of a device, by mechanism, from its BSIM4 quantities. ngspice
    gives a pfet's quantities in the nfet's sense, so every part of a pfet changes sign. The
    channel current is given from the device's own drain, which is the netlist's source where
    vds is negative, while GIDL, GISL and the junctions stay with the netlist's terminals."""
    sign = -1 if "pfet" in device["model"] else 1
    q = {name: quantity(name) for name in DEVICE_QUANTITIES}
    channel = q["id"] if q["vds"] >= 0 else -q["id"]
    substrate = {"d" if q["vds"] >= 0 else "s": q["isub"]}
    parts = {
        "d": {"channel": channel, "gidl": q["igidl"], "junction": -q["ibd"],
              "gate": -(q["igd"] + q["igcd"]), "substrate": substrate.get("d", 0.0)},
        "s": {"channel": -channel, "gisl": q["igisl"], "junction": -q["ibs"],
              "gate": -(q["igs"] + q["igcs"]), "substrate": substrate.get("s", 0.0)},
        "b": {"junction": q["ibd"] + q["ibs"], "gidl": -q["igidl"], "gisl": -q["igisl"],
              "gate": -q["igb"], "substrate": -q["isub"]},
        "g": {"gate": q["igs"] + q["igd"] + q["igb"] + q["igcs"] + q["igcd"]},
    }
    return {terminal: {mechanism: sign * value for mechanism, value in found.items()}
            for terminal, found in parts.items()}


def describe(device):
    kind = "pfet" if "pfet" in device["model"] else "nfet"
    nets = device["nets"]
    return f"{kind} {nets['g']} ({nets['d']}-{nets['s']})"


class Split:
    """The parts of every device at one held state of a session."""

    def __init__(self, results, index):
        self.results = results
        self.index = index
        values = results["values"]
        if not results.get("devices"):
            raise CharacteriseError(f"{results['cell']}: the session lists no devices")
        self.parts = {}
        for device in results["devices"]:
            def quantity(name, device=device):
                found = f"device.{index}.{device['name']}.{name}"
                if found not in values:
                    raise CharacteriseError(f"{results['cell']} at {results['corner']}: no {found}")
                return values[found]
            self.parts[device["name"]] = (device, terminal_parts(device, quantity))

    def supply(self, net):
        name = f"supply.{self.index}.{net}"
        if name not in self.results["values"]:
            raise CharacteriseError(f"{self.results['cell']}: no current of {net} at state {self.index}")
        return self.results["values"][name]

    def at_net(self, net):
        """Current into the devices at every terminal on this net, by device and mechanism."""
        found = {}
        for name, (device, parts) in self.parts.items():
            for terminal, mechanisms in parts.items():
                if device["nets"][terminal] != net:
                    continue
                for mechanism, value in mechanisms.items():
                    found[(name, mechanism)] = found.get((name, mechanism), 0.0) + value
        return found

    def balance(self, net):
        """Sum of the terminal parts on the net, and the supply's own current."""
        return sum(self.at_net(net).values()), self.supply(net)

    def voltage(self, net):
        name = f"voltage.{self.index}.{net}"
        if name not in self.results["values"]:
            raise CharacteriseError(f"{self.results['cell']}: no voltage of {net} at state {self.index}")
        return self.results["values"][name]

    def power_parts(self):
        """Supply power by device and mechanism: each part at a supply terminal times the supply's
        voltage in that state (a header's VIRTPWR is at 0 V while it is off)."""
        found = {}
        for net in self.results["supplies"]:
            voltage = self.voltage(net)
            if not voltage:
                continue
            for (name, mechanism), value in self.at_net(net).items():
                found[(name, mechanism)] = found.get((name, mechanism), 0.0) + voltage * value
        return found

    def naive_sum(self):
        """Every device's channel, GIDL, GISL and junction currents added as magnitudes, as a sum
        over devices counts them: a current through a series path is counted at every device."""
        total = 0.0
        for _, parts in self.parts.values():
            total += abs(parts["d"]["channel"]) + abs(parts["d"]["gidl"]) + abs(parts["s"]["gisl"])
            total += abs(parts["d"]["junction"]) + abs(parts["s"]["junction"])
        return total


def balanced(model, measured, limit=BALANCE_LIMIT):
    return abs(model - measured) <= limit * abs(measured)


def worst(results, mode):
    """The worst held state of the mode by the leakage report's rule, its index, and whether it is
    tied; a tied mode gives its largest state."""
    states = [(name, entry) for name, entry in results["plan"].items()
              if name.startswith("leak.g17.") and entry["mode"] == mode]
    if not states:
        raise CharacteriseError(f"{results['cell']}: no state in mode {mode}")
    found = leakage.states(results, mode)
    chosen = leakage.extreme(found, worst=True)
    if chosen is None:
        name, entry = max(states, key=lambda item: (results["values"][item[0]], item[0]))
        return int(name.rsplit(".", 1)[1]), entry, True
    for (name, entry), state in zip(states, found):
        if state is chosen:
            return int(name.rsplit(".", 1)[1]), entry, False
    raise CharacteriseError(f"{results['cell']}: the worst state of mode {mode} is not in the plan")


def report(paths):
    lines = [f"# generated by {GENERATOR}; the device and mechanism that carry most of the supply power "
             "of each mode's worst held state (the largest where the vectors tie)",
             "cell,corner,mode,vector,tied,power_pw,device,mechanism,share_pct"]
    for path in paths:
        results = json.loads(Path(path).read_text())
        modes = sorted({entry["mode"] or "" for name, entry in results["plan"].items()
                        if name.startswith("leak.g17.")})
        for mode in modes:
            index, entry, tie = worst(results, mode or None)
            split = Split(results, index)
            # parallel fingers of one device (same type, gate and terminals) count as one
            parts = {}
            for (name, mechanism), value in split.power_parts().items():
                label = (describe(split.parts[name][0]), mechanism)
                parts[label] = parts.get(label, 0.0) + value
            total = sum(parts.values())
            (device, mechanism), value = max(parts.items(), key=lambda item: (item[1], item[0]))
            vector = " ".join(f"{pin}={level}" for pin, level in sorted(entry["levels"].items()))
            share = 100 * value / total if total else float("inf")
            lines.append(f"{results['cell']},{results['corner']},{mode or 'only'},{vector},"
                         f"{'yes' if tie else 'no'},{total * 1e12:.4g},{device},{mechanism},{share:.0f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", required=True)
    parser.add_argument("results", nargs="+", help="results.json of the sessions")
    args = parser.parse_args(argv)
    try:
        lines = report(args.results)
    except (CharacteriseError, OSError, KeyError, ValueError) as error:
        print(f"split: error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
