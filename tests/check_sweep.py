import json
import os
import re
import subprocess

import pytest

from conftest import ROOT
from georelax import characterise, study

SWEEP = ROOT / "build" / "sweep" / "sweep.json"
RECORD = ROOT / "build" / "sweep" / "plain_deck.json"

PLAIN_DECK = """plain deck: four LPSR gates held in deep sleep, one for each input vector
.lib "{lib}" {process}
.temp {temp}
.option gmin=1e-17 method=gear
.include "{netlist}"
vpwr VPWR 0 {vdd}
vpb VPB 0 {vdd}
vgnd VGND 0 0
vnb VNB 0 0
vhigh HIGH 0 {vdd}
vslp SLP 0 pwl(0 0 1n 0 1.1n {vdd})
vslpb SLPB 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
{instances}
.control
set num_threads=1
tran 10u {stop} 0 {step}
let power = v(vpwr) * (-i(vpwr)) + v(vpb) * (-i(vpb))
meas tran late find power at={stop}
meas tran early find power at={half}
echo RESULT late $&late
echo RESULT early $&early
.endc
.end
"""


def chosen_variant(report):
    cell = report["cells"]["lpsr_nand2"]
    return cell, study.checked_variant(cell, study.kit_averages(cell))


def test_deep_sleep_of_one_variant_equals_a_plain_deck(tmp_path):
    assert SWEEP.is_file(), "run make sweep first"
    report = json.loads(SWEEP.read_text())
    cell, record = chosen_variant(report)
    netlist = ROOT / "build" / "sweep" / "lpsr_nand2" / record["name"] / "extracted" / f"{cell['name']}.spice"
    text = netlist.read_text()

    # the pull-down pfet of the extracted netlist: a pfet gated by SLP with a terminal on VGND
    widths = [float(re.search(r"\bw=([0-9.]+)", line).group(1)) for line in text.splitlines()
              if line.startswith("X") and "pfet" in line and line.split()[2] == "SLP"
              and "VGND" in (line.split()[1], line.split()[3])]
    assert sum(widths) == pytest.approx(record["widths"]["pulldown_p"] / 1000, abs=1e-6)

    ports = re.search(rf"^\.subckt\s+{cell['name']}\s+(.*)$", text, re.M).group(1).split()
    instances = []
    for a in (0, 1):
        for b in (0, 1):
            nets = {"A": "HIGH" if a else "VGND", "B": "HIGH" if b else "VGND", "Y": f"y{a}{b}"}
            instances.append(f"x{a}{b} {' '.join(nets.get(port, port) for port in ports)} {cell['name']}")
            instances.append(f"c{a}{b} y{a}{b} 0 1f")
    RECORD.unlink(missing_ok=True)
    found = {}
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    for corner in characterise.corners(ROOT / "signoff" / "georelax_a.limits.toml"):
        deck = tmp_path / f"plain_{corner.name}.sp"
        deck.write_text(PLAIN_DECK.format(lib=lib, process=corner.process, temp=corner.temp, vdd=corner.vdd,
                                          netlist=netlist, instances="\n".join(instances), stop=1.0,
                                          half=0.5, step=0.01))
        run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True)
        values = characterise.parse(run.stdout, ["late", "early"])
        plain = values["late"] / 4
        swept = record["figures"][corner.name]["leakage"]["deep"]["average"]
        print(f"{record['name']} at {corner.name}: plain deck {plain * 1e12:.5g} pW, sweep {swept * 1e12:.5g} pW")
        assert characterise.settled(values["late"], values["early"])
        assert swept == pytest.approx(plain, rel=0.02)
        found[corner.name] = {"plain": plain, "swept": swept}

    # the study page quotes these figures, and only after both corners have passed
    RECORD.write_text(json.dumps({"cell": "lpsr_nand2", "variant": record["name"], "corners": found}, indent=1))
