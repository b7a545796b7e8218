#!/usr/bin/env python3
"""Turns Magic's flat extraction of the core into the netlist that the benches simulate.

Magic writes one transistor a finger, about a thousand for the core, which makes every loop bench several
times slower than the schematic. Fingers in parallel (same model, length, gate, bulk and the same pair of
source and drain nets) that share one diffusion island are merged into one device with the summed width and
ng set to the finger count, written as the schematic writes it. The island, not the net list alone, sets the
device, because the kit draws its gate-length mismatch once an instance: a device drawn as several matched
units must keep one instance a unit, as its schematic does. The fingers' places are read from Magic's .ext
file beside the SPICE file, and the two files must hold the same transistors. The kit's model computes the junction areas from ng, with the same
contact pitch as the drawn fingers, and keeps its own overlap and fringe terms (pre_layout = 1), since
with pre_layout = 0 it divides the fringe term by ng and a merged device loses most of it. At tt, code 8
and 0.6 V, without the wiring, the merged core ran at 4.975 GHz where the same fingers one by one ran at
4.952 GHz. A transistor whose source and drain are one net is a varactor and keeps the schematic's
rfmode = 1. Resistors, capacitors and the wiring capacitance are kept; capacitors between the same two nets
are summed. Magic also names each resistor's body as a net of its own, tied to no device terminal; the
wiring capacitance on those bodies is left out, since it would float in the simulation.
"""
import argparse
import re
import sys
from collections import Counter, defaultdict
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MergeError(f"cannot read the number {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def net(name):
    return name.replace("#", "").replace("/", "_")


def schematic_ports(path, cell):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise MergeError(f"{path} holds no subcircuit {cell}")


def parameters(words):
    values = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"unexpected word {word!r} among the parameters")
        key, value = word.split("=", 1)
        values[key.lower()] = number(value)
    return values


def fingers(ext_text):
    """Transistors of a flat .ext file, each as (model, l, w, gate, bulk, pair of nets, x, y) in metres."""
    scale = None
    found = []
    for number_of_line, line in enumerate(ext_text.splitlines(), 1):
        words = line.split()
        if words[:1] == ["scale"]:
            # the third figure is the length unit in centimicrons
            scale = float(words[3]) * 1e-8
        if words[:2] != ["device", "msubckt"] or len(words) < 3 or words[2] not in MOS_MODELS:
            continue
        if scale is None:
            raise MergeError(f"ext line {number_of_line}: device before the scale line")
        names = [net(name) for name in re.findall(r'"([^"]*)"', line)]
        sizes = dict(word.split("=", 1) for word in words[7:] if "=" in word and not word.startswith('"'))
        if len(names) != 4 or "l" not in sizes or "w" not in sizes:
            raise MergeError(f"ext line {number_of_line}: cannot read the transistor {line!r}")
        bulk, gate, first, second = names
        found.append((words[2], int(sizes["l"]) * scale, int(sizes["w"]) * scale, gate, bulk,
                      tuple(sorted({first, second})), int(words[3]) * scale, int(words[4]) * scale))
    return found


def units(found):
    """Groups fingers by device and diffusion island: one key, one row, and gates a contacted pitch apart."""
    rows = defaultdict(list)
    for model, length, width, gate, bulk, pair, x, y in found:
        key = (model, round(length * 1e9), gate, bulk, pair)
        rows[key, round(y * 1e9)].append((x, width))
    devices = {}
    for (key, y), row in sorted(rows.items()):
        row.sort()
        # the contacted pitch is l + 0.38 um; islands are at least a diffusion spacing further apart
        step = key[1] * 1e-9 + 0.6e-6
        start = 0
        for index in range(1, len(row) + 1):
            if index == len(row) or row[index][0] - row[index - 1][0] > step:
                island = row[start:index]
                devices[key + (y, round(island[0][0] * 1e9))] = {
                    "w": sum(width for _, width in island), "ng": len(island)}
                start = index
    return devices


def merge(text, ext_text):
    listed = Counter()
    others = []
    wiring = defaultdict(float)
    for number_of_line, line in enumerate(text.splitlines(), 1):
        words = line.split("$", 1)[0].split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0].startswith("+"):
            raise MergeError(f"line {number_of_line}: continuation lines are not read")
        kind = words[0][0].upper()
        if kind == "C":
            if len(words) != 4:
                raise MergeError(f"line {number_of_line}: capacitor with {len(words)} words")
            pair = tuple(sorted((net(words[1]), net(words[2]))))
            if pair[0] != pair[1]:
                wiring[pair] += number(words[3])
            continue
        if kind != "X":
            raise MergeError(f"line {number_of_line}: element {words[0]} is neither X nor C")
        model = next((word for word in words[1:] if "=" not in word and word in MOS_MODELS + ("rppd", "cap_cmim")),
                     None)
        if model is None:
            raise MergeError(f"line {number_of_line}: unknown device in {line!r}")
        at = words.index(model)
        nodes = [net(word) for word in words[1:at]]
        values = parameters(words[at + 1:])
        if model in MOS_MODELS:
            if len(nodes) != 4:
                raise MergeError(f"line {number_of_line}: transistor with {len(nodes)} nodes")
            drain, gate, source, bulk = nodes
            listed[model, round(values["l"] * 1e9), round(values["w"] * 1e9), gate, bulk,
                   tuple(sorted({drain, source}))] += 1
        else:
            others.append((model, nodes, values))
    if not listed:
        raise MergeError("no transistor in the extraction")
    found = fingers(ext_text)
    placed = Counter((model, round(length * 1e9), round(width * 1e9), gate, bulk, pair)
                     for model, length, width, gate, bulk, pair, _, _ in found)
    if placed != listed:
        differ = sorted((placed - listed) + (listed - placed))
        raise MergeError(f"the .ext and SPICE files hold different transistors, first {differ[0]}")
    return units(found), others, wiring


def terminals(devices, others):
    nets = set()
    for model, length, gate, bulk, pair, *_ in devices:
        nets.update((gate, bulk, *pair))
    for _, nodes, _ in others:
        nets.update(nodes)
    return nets


def drop_floating(wiring, connected):
    kept, dropped = {}, 0.0
    for pair, value in wiring.items():
        if all(name in connected for name in pair):
            kept[pair] = value
        else:
            dropped += value
    return kept, dropped


def write(cell, ports, devices, others, wiring, source):
    lines = [f"* {cell}: extracted layout, generated by layout/merge_fingers.py from {source}, do not edit",
             f".subckt {cell} {' '.join(ports)}"]
    for index, ((model, length, gate, bulk, pair, *_), device) in enumerate(sorted(devices.items())):
        drain, source_net = (pair[0], pair[0]) if len(pair) == 1 else pair
        rfmode = " rfmode=1" if len(pair) == 1 else ""
        lines.append(f"XM{index} {drain} {gate} {source_net} {bulk} {model} w={device['w']:.6g} "
                     f"l={length * 1e-9:.6g} ng={device['ng']} m=1{rfmode}")
    for index, (model, nodes, values) in enumerate(others):
        sizes = " ".join(f"{key}={value:.6g}" for key, value in sorted(values.items()))
        extra = " b=0" if model == "rppd" else ""
        lines.append(f"X{model[0].upper()}{index} {' '.join(nodes)} {model} {sizes}{extra}")
    for index, ((first, second), value) in enumerate(sorted(wiring.items())):
        lines.append(f"Cw{index} {first} {second} {value:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extraction")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--ext", help="Magic's .ext file of the extraction (default: beside it)")
    parser.add_argument("--cell", default="qvco_core")
    arguments = parser.parse_args(argv)
    ext = Path(arguments.ext or Path(arguments.extraction).with_suffix(".ext"))
    try:
        ports = schematic_ports(arguments.schematic, arguments.cell)
        devices, others, wiring = merge(Path(arguments.extraction).read_text(), ext.read_text())
        connected = terminals(devices, others)
        wiring, dropped = drop_floating(wiring, connected | set(ports))
        # the coils' centre tap only passes through the block
        missing = [port for port in ports if port != "ctap" and port not in connected]
        if missing:
            raise MergeError(f"ports with nothing on them in the extraction: {', '.join(missing)}")
        text = write(arguments.cell, ports, devices, others, wiring, arguments.extraction)
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(text)
    count = sum(device["ng"] for device in devices.values())
    print(f"{count} fingers into {len(devices)} transistors, {len(others)} other devices, "
          f"{sum(wiring.values()) * 1e15:.0f} fF of wiring in {len(wiring)} capacitors, "
          f"{dropped * 1e15:.1f} fF on resistor bodies left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
