#!/usr/bin/env python3
"""Adds the junctions of the isolated p-wells to the merged extraction of the core, as capacitors.

Magic extracts an isolated p-well as a net of its own and the nBuLay and its ring as another, but no device
between them, and the sign-off LVS cannot compare the kit's isolbox, so neither the schematic nor the
extraction can hold one. The junction's capacitance is taken from the kit's isolbox model (the capacitance
diode of dpwdnw in diodes.lib) at one reverse bias and written as a fixed capacitor between the two nets,
so that the loop sees it on vtune.
"""
import argparse
import sys
from pathlib import Path

# dincaparea_mod of the kit's isolbox: per um2 of p-well and per um of its edge, the edge less 3 um
CJ = 967.2e-18
CJSW = 436e-18
MJ = 0.3436
MJSW = 0.3234
VJ = 0.7312
PHP = 0.7036
EDGE_OFFSET = 3.0


class WellError(Exception):
    pass


def capacitance(area, perimeter, bias):
    if area <= 0 or perimeter <= EDGE_OFFSET or bias < 0:
        raise WellError(f"no junction for an area of {area} um2, an edge of {perimeter} um and {bias} V")
    return (CJ * area / (1 + bias / VJ) ** MJ
            + CJSW * (perimeter - EDGE_OFFSET) / (1 + bias / PHP) ** MJSW)


def wells(text):
    found = []
    for number_of_line, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise WellError(f"line {number_of_line}: expected two nets, an area and a perimeter")
        try:
            found.append((words[0], words[1], float(words[2]), float(words[3])))
        except ValueError:
            raise WellError(f"line {number_of_line}: cannot read {line!r}") from None
    if not found:
        raise WellError("no well listed")
    return found


def add(netlist, listed, bias):
    lines = netlist.splitlines()
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise WellError(f"the netlist has {len(ends)} .ends lines")
    added = [f"Cwell{index} {well} {ring} {capacitance(area, perimeter, bias):.6g}"
             for index, (well, ring, area, perimeter) in enumerate(listed)]
    note = f"* isolated p-well junctions at {bias:g} V, added by layout/well_junctions.py"
    return "\n".join(lines[:ends[0]] + [note] + added + lines[ends[0]:]) + "\n", added


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wells")
    parser.add_argument("netlist")
    parser.add_argument("output")
    # vdd less vtune at the middle of the window at tt
    parser.add_argument("--bias", type=float, default=0.6)
    arguments = parser.parse_args(argv)
    try:
        listed = wells(Path(arguments.wells).read_text())
        text, added = add(Path(arguments.netlist).read_text(), listed, arguments.bias)
    except (WellError, OSError) as error:
        print(f"well_junctions: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    total = sum(float(line.split()[3]) for line in added)
    print(f"{len(added)} isolated wells, {total * 1e15:.0f} fF of junction at {arguments.bias:g} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
