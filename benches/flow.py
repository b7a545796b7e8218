#!/usr/bin/env python3
"""Stock OpenROAD flow of pll_ctrl on ihp-sg13g2, then the routed design timed at each Liberty corner alone."""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "pll_ctrl.sdc"
CORNER_SCRIPT = FLOW / "corner_timing.tcl"
CORNERS = ("slow", "fast")
SECTIONS = ("setup", "hold", "register_input_setup", "register_output_setup",
            "register_input_hold", "register_output_hold")
ROUTE_KEY = "detailedroute__route__drc_errors"
CELL_KEY = "finish__design__instance__count__stdcell"
AREA_KEY = "finish__design__instance__area__stdcell"
POWER_KEY = "finish__power__total"
WORST_LINE = re.compile(r"^worst slack (?:max |min )?(\S+)\s*$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class BenchError(RuntimeError):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"{what}: {text!r} is not a number") from error
    if value != value or value in (float("inf"), float("-inf")):
        raise BenchError(f"{what}: {text!r} is not a finite number")
    return value


def split_sections(text):
    """Map each '== name' header of the corner script's output to the lines below it."""
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections:
                raise BenchError(f"section {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    if "end" not in sections:
        raise BenchError("the timing report stops before its end")
    return sections


def parse_corner(text):
    """Worst setup and hold slack and the register port's slacks, in ns, from one corner's report."""
    # a warning here means a constraint or a net that was not read as written
    for line in text.splitlines():
        if line.startswith(("[ERROR", "Error", "[WARNING")):
            raise BenchError(f"timing run: {line}")
    sections = split_sections(text)
    figures = {}
    for name in SECTIONS:
        if name not in sections:
            raise BenchError(f"no {name} section in the timing report")
        lines = sections[name]
        if name in ("setup", "hold"):
            values = [m.group(1) for m in map(WORST_LINE.match, lines) if m]
            if len(values) != 1:
                raise BenchError(f"{name}: {len(values)} worst slack lines")
        else:
            values = [m.group(1) for m in map(SLACK_LINE.match, lines) if m]
            if not values:
                raise BenchError(f"{name}: no path")
        figures[name] = min(number(value, name) for value in values)
    return figures


def worst(corners):
    """The smallest value of each figure over the corners."""
    if not corners:
        raise BenchError("no corner was timed")
    names = set.intersection(*(set(figures) for figures in corners.values()))
    return {name: min(figures[name] for figures in corners.values()) for name in sorted(names)}


def metric(text, key, what):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{what}: not JSON ({error})") from error
    if not isinstance(metrics, dict) or key not in metrics:
        raise BenchError(f"{what}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BenchError(f"{what}: {key} is {value!r}")
    return value


def route_violations(text):
    value = metric(text, ROUTE_KEY, "route metrics")
    if value != int(value) or value < 0:
        raise BenchError(f"route metrics: {value} violations")
    return int(value)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"missing report {path}") from error


def run(command, log, environment, cwd):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited {done.returncode}, see {log}")


def flow_variable(name, environment, cwd):
    done = subprocess.run(["make", "--no-print-directory", "-f", environment["FLOW_MAKEFILE"],
                           f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={environment['WORK_HOME']}", f"print-{name}"],
                          cwd=cwd, env=environment, capture_output=True, text=True)
    found = re.search(rf"^{name}: (.+)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise BenchError(f"the flow does not give {name}")
    return found.group(1).split()


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/runs/flow")).resolve()
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise BenchError(f"no flow at {flow_home}")

    # a fresh run from the RTL every time
    work_home = workdir / "orfs"
    shutil.rmtree(work_home, ignore_errors=True)
    work_home.mkdir(parents=True)
    # yosys-abc can hang on a long TMPDIR when TERM is unset, as it is in CI
    environment = dict(os.environ, FLOW_HOME=flow_home, FLOW_MAKEFILE=str(makefile),
                       WORK_HOME=str(work_home), TMPDIR="/tmp")

    # flow
    run(["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}"],
        workdir / "flow.log", environment, workdir)
    base = "ihp-sg13g2/pll_ctrl/base"
    results = work_home / "results" / base
    logs = work_home / "logs" / base
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise BenchError(f"missing result {path}")
    violations = route_violations(read(logs / "5_2_route.json"))
    report = read(logs / "6_report.json")
    cells = int(metric(report, CELL_KEY, "final metrics"))
    area = metric(report, AREA_KEY, "final metrics")
    # the flow's own power report, at its default switching activity and not at the logic's workload
    power = metric(report, POWER_KEY, "final metrics")

    # each corner alone
    corners = {}
    for corner in CORNERS:
        liberty = flow_variable(f"{corner.upper()}_LIB_FILES", environment, workdir)
        if len(liberty) != 1:
            raise BenchError(f"{corner}: expected one Liberty file, got {liberty}")
        log = workdir / f"timing_{corner}.log"
        corner_environment = dict(environment, CORNER_LIBERTY=liberty[0], FINAL_ODB=str(odb),
                                  FINAL_SPEF=str(spef), PLL_CTRL_SDC=str(SDC))
        run(["openroad", "-no_splash", "-no_init", "-exit", str(CORNER_SCRIPT)], log, corner_environment, workdir)
        corners[corner] = parse_corner(read(log))
    figures = worst(corners)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    for suffix, values in [("", figures)] + [(f"_{corner}", corners[corner]) for corner in CORNERS]:
        print(f"setup_slack{suffix}_ns = {values['setup']:.4f}")
        print(f"hold_slack{suffix}_ns = {values['hold']:.4f}")
        print(f"register_setup_slack{suffix}_ns = "
              f"{min(values['register_input_setup'], values['register_output_setup']):.4f}")
        print(f"register_hold_slack{suffix}_ns = "
              f"{min(values['register_input_hold'], values['register_output_hold']):.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
