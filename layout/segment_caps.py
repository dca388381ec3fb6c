"""Segment net capacitance of the extracted core"""

import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SEGMENTS = 19
BIAS_NETS = ("vbp", "vbc")
OUTPUT_NETS = ("outp", "outn")
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}
VALUE = re.compile(r"^([-+0-9.eE]+)([afpnu]?)$")
PARAMETER = re.compile(r"^(\w+)=([-+0-9.eE]+)(k?)$")


class CapacitanceError(RuntimeError):
    """The netlist can't give every segment net's capacitance."""


def femtofarads(text):
    match = VALUE.match(text.lower())
    if not match:
        raise CapacitanceError(f"capacitor value {text!r} is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def capacitors(netlist):
    """Each capacitor of the netlist as its two nets and its value in fF."""
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise CapacitanceError(f"capacitor line {line!r} has no value")
        yield fields[1], fields[2], femtofarads(fields[3])


def segment_capacitance(netlist):
    """Total capacitance on each segment net, in fF, from every capacitor that touches it."""
    totals = {f"xarray_seg{index}": 0.0 for index in range(SEGMENTS)}
    found = set()
    for first, second, value in capacitors(netlist):
        for net in (first, second):
            if net in totals:
                totals[net] += value
                found.add(net)
    missing = sorted(set(totals) - found, key=lambda net: int(net[10:]))
    if missing:
        raise CapacitanceError(f"no capacitance on {', '.join(missing)}")
    return [totals[f"xarray_seg{index}"] for index in range(SEGMENTS)]


def bias_coupling(netlist):
    """Capacitance between all the segment nets together and each bias net, in fF."""
    segments = {f"xarray_seg{index}" for index in range(SEGMENTS)}
    totals = dict.fromkeys(BIAS_NETS, 0.0)
    seen = set()
    for first, second, value in capacitors(netlist):
        for bias, other in ((first, second), (second, first)):
            if bias in totals:
                seen.add(bias)
                if other in segments:
                    totals[bias] += value
    missing = [net for net in BIAS_NETS if net not in seen]
    if missing:
        raise CapacitanceError(f"no capacitor on {', '.join(missing)}")
    return totals


def device_terminals(netlist):
    """Drain and source of each extracted transistor, with their diffusion area in um2 and perimeter in um."""
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith(("X", "M")):
            continue
        values = {}
        for field in fields[5:]:
            match = PARAMETER.match(field.lower())
            if match:
                values[match.group(1)] = float(match.group(2)) * (1e3 if match.group(3) else 1.0)
        if "ad" not in values or "as" not in values:
            continue
        yield fields[1], values["ad"], values.get("pd", 0.0)
        yield fields[3], values["as"], values.get("ps", 0.0)


def output_load(netlist):
    """Wiring capacitance in fF, transistor terminals, and their diffusion area and perimeter on each output."""
    loads = {net: {"wiring_ff": 0.0, "terminals": 0, "area_um2": 0.0, "perimeter_um": 0.0} for net in OUTPUT_NETS}
    for first, second, value in capacitors(netlist):
        for net in {first, second} & loads.keys():
            loads[net]["wiring_ff"] += value
    for net, area, perimeter in device_terminals(netlist):
        if net in loads:
            loads[net]["terminals"] += 1
            loads[net]["area_um2"] += area
            loads[net]["perimeter_um"] += perimeter
    missing = [net for net in OUTPUT_NETS if not loads[net]["terminals"]]
    if missing:
        raise CapacitanceError(f"no transistor on {', '.join(missing)}")
    return loads


def main():
    parser = argparse.ArgumentParser(description="Print each segment net's extracted capacitance.")
    parser.add_argument("netlist", nargs="?", default=str(ROOT / "build" / "extracted" / "dac_core.spice"))
    args = parser.parse_args()
    path = pathlib.Path(args.netlist)
    if not path.is_file():
        sys.exit(f"segment_caps: {path} is missing; run signoff extract signoff/dac_core.toml dac_core first")
    print(f"segment_caps: reading {path}")
    netlist = path.read_text()
    values = segment_capacitance(netlist)
    for index, value in enumerate(values):
        print(f"seg{index}_ff = {value:.1f}")
    print(f"worst_segment_ff = {max(values):.1f}")

    # Sum the coupling of all segment nets to each bias line
    for net, value in bias_coupling(netlist).items():
        print(f"{net}_coupling_ff = {value:.1f}")

    # Print each output's wiring and the switch diffusion on it
    for net, load in output_load(netlist).items():
        print(f"{net}_wiring_ff = {load['wiring_ff']:.1f}")
        print(f"{net}_terminals = {load['terminals']}")
        print(f"{net}_diffusion_um2 = {load['area_um2']:.2f}")
        print(f"{net}_diffusion_perimeter_um = {load['perimeter_um']:.1f}")


if __name__ == "__main__":
    main()
