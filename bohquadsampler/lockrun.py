import argparse
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from .rawfile import RawFileError, read, vector

ROOT = Path(__file__).resolve().parents[1]
REF_PERIOD = 6.4e-9
REF_EDGE = 100e-12
KIT = "ihp-sg13g2"
OPTIONAL_INCLUDES = ["spice/coil_pair.spice", "spice/serin_load.spice", "spice/wires.spice"]
PORTS = ("vdd vss ref_in ref_en i_p i_n q_p q_n vtune ref_clk div_clk comp_hi comp_lo "
         "bank0 bank1 bank2 bank3 trim0 trim1 bias_en vco_en cp_en preset").split()
VERILOG_A_MODELS = ("qvco_behav", "div_behav")
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"no such command|unable to open|could not find|unknown model|unknown subckt|"
                        r"too (few|many) parameters for subcircuit|undefined parameter", re.I | re.M)


class LockBenchError(Exception):
    pass


@dataclass
class Setting:
    top: Path
    workdir: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    kind: str
    environment: dict


def options(argv=None):
    parser = argparse.ArgumentParser(description="closed-loop lock run in ngspice", fromfile_prefix_chars="@")
    parser.add_argument("--top", default="spice/pll_analog.spice")
    parser.add_argument("--code", type=int, default=8, help="bank code, 0 to 15")
    parser.add_argument("--trim", type=int, default=2, help="pump trim code, 0 to 3")
    parser.add_argument("--vtune", type=float, help="preset Vtune in volts (default 0.5 VDD)")
    parser.add_argument("--ic", default="", help="more initial conditions, node=value,...")
    parser.add_argument("--error-ps", type=float, default=150.0)
    parser.add_argument("--cycles", type=int, default=62)
    parser.add_argument("--tstep", type=float, default=2.5e-12)
    parser.add_argument("--release", type=float, default=10e-9, help="time at which vco_en rises")
    parser.add_argument("--workdir", help="run folder (default build/runs/lock, or $SIGNOFF_DIR)")
    parser.add_argument("--plot", help="PNG of Vtune and the PFD error")
    args = parser.parse_args(argv)
    if not 0 <= args.code <= 15:
        parser.error("--code must be 0 to 15")
    if not 0 <= args.trim <= 3:
        parser.error("--trim must be 0 to 3")
    if not 10 <= args.cycles <= 125:
        parser.error("--cycles must be 10 to 125")
    if args.error_ps <= 0 or args.error_ps >= 0.4 * REF_PERIOD * 1e12:
        parser.error("--error-ps must be positive and well inside a reference period")
    return args


def _kit_spiceinit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech/ngspice/.spiceinit")


def _models_dir():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech/ngspice/models")


def _stdcells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def setting(args):
    signoff = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("HEADER", "NETLIST", "DIR", "CORNER", "VDD")}
    top = (ROOT / args.top).resolve()
    if not top.is_file():
        raise LockBenchError(f"top file {top} does not exist")
    environment = dict(os.environ, PDK=KIT)

    if any(signoff.values()):
        missing = [name for name in ("HEADER", "NETLIST", "DIR") if not signoff[name]]
        if missing:
            raise LockBenchError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set beside the other SIGNOFF_ variables")
        header, netlist = Path(signoff["HEADER"]).resolve(), Path(signoff["NETLIST"]).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise LockBenchError(f"{path} does not exist")
        workdir = Path(args.workdir or signoff["DIR"]).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        # magic's ext2spice heads every extracted cell with this line
        kind = "extracted" if "ngspice file created from" in netlist.read_text().lower() else "schematic"
        return Setting(top, workdir, header, netlist, signoff["CORNER"] or "unnamed",
                       float(signoff["VDD"] or 1.2), kind, environment)

    workdir = Path(args.workdir or ROOT / "build/runs/lock").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    models = _models_dir()
    header = workdir / "header.spice"
    header.write_text("\n".join([
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        ".option seed=1",
        ".temp 27",
        ".param vdd=1.2 coil_q=11",
    ]) + "\n")
    cells = sorted((ROOT / "build/netlists").glob("*.spice"))
    if not cells:
        raise LockBenchError("build/netlists holds no netlist; run make netlists first")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in cells))
    shutil.copy(_kit_spiceinit(), workdir / ".spiceinit")
    return Setting(top, workdir, header, netlist, "tt", 1.2, "schematic", environment)


def _loaded_elsewhere(setting, word):
    texts = [setting.header.read_text()]
    for folder in (setting.workdir, os.environ.get("SPICE_USERINIT_DIR")):
        if folder and Path(folder, ".spiceinit").is_file():
            texts.append(Path(folder, ".spiceinit").read_text())
    return any(re.search(rf"^\s*(pre_)?osdi\b.*{word}", text, re.M | re.I) for text in texts)


def _ngspice(setting, deck, name):
    path = setting.workdir / f"{name}.sp"
    path.write_text(deck)
    log = setting.workdir / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.workdir, env=setting.environment,
                              stdout=stream, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    found = LOG_ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise LockBenchError(f"ngspice run {name} failed ({reason}); see {log}")
    return seconds


def check_osdi(setting):
    # Signoff's command benches load the kit's models through SPICE_USERINIT_DIR, which a .spiceinit in the
    # run folder would override, so a probe decides whether one is needed.
    if _loaded_elsewhere(setting, "psp103"):
        return
    probe = "\n".join([
        "* probe for the kit's device models",
        f".include {setting.header}",
        "vd d 0 0.6",
        "xm d d 0 0 sg13_lv_nmos w=1u l=0.13u",
        ".control",
        "set num_threads=1",
        "op",
        "print v(d)",
        ".endc",
        ".end",
    ]) + "\n"
    try:
        _ngspice(setting, probe, "probe")
    except LockBenchError:
        shutil.copy(_kit_spiceinit(), setting.workdir / ".spiceinit")
        _ngspice(setting, probe, "probe")


def _include_once(path, already):
    text = already.lower()
    if str(path).lower() in text or f"/{path.name.lower()}" in text:
        return []
    return [f".include {path}"]


def _initial_conditions(args, vtune):
    pairs = [("vtune", vtune), ("xpll.xlpf.zero", vtune)]
    for item in filter(None, (part.strip() for part in args.ic.split(","))):
        node, equals, value = item.partition("=")
        if not equals:
            raise LockBenchError(f"initial condition {item!r} is not node=value")
        pairs.append((node.strip().lower(), float(value)))
    conditions = {}
    for node, value in pairs:
        # a port of the top is the outer net of the same name
        words = node.split(".")
        if len(words) == 2 and words[0] == "xpll" and words[1] in PORTS:
            node = words[1]
        conditions[node] = value
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in conditions.items())


def deck(args, setting, ref_first, stop, name):
    vdd = setting.vdd
    vtune = args.vtune if args.vtune is not None else 0.5 * vdd
    already = setting.header.read_text() + setting.netlist.read_text()
    includes = [f".include {setting.header}", f".include {setting.netlist}"]
    includes += _include_once(_stdcells(), already)
    loads = []
    if (ROOT / "spice/serin_load.spice").is_file():
        loads += ["xload_i vdd vss i_p i_n serin_load", "xload_q vdd vss q_p q_n serin_load"]
    else:
        loads += ["* spice/serin_load.spice is not written yet, so each output pin carries 20 fF"]
        loads += [f"c_{pin} {pin} vss 20f" for pin in ("i_p", "i_n", "q_p", "q_n")]
    for relative in OPTIONAL_INCLUDES:
        if (ROOT / relative).is_file():
            includes += _include_once(ROOT / relative, already)
    includes.append(f".include {setting.top}")

    preload = []
    top_text = setting.top.read_text()
    for model in VERILOG_A_MODELS:
        if re.search(rf"\b{model}\b", top_text) and not _loaded_elsewhere(setting, model):
            osdi = ROOT / "build/va" / f"{model}.osdi"
            if not osdi.is_file():
                raise LockBenchError(f"{osdi} does not exist; run make va first")
            preload.append(f"pre_osdi {osdi}")

    levels = {f"bank{bit}": (args.code >> bit) & 1 for bit in range(4)}
    levels |= {f"trim{bit}": (args.trim >> bit) & 1 for bit in range(2)}
    levels |= {"bias_en": 1, "cp_en": 1, "preset": 0, "ref_en": 1}
    delay = ref_first - REF_EDGE / 2
    release = args.release
    lines = [f"* lock bench {name}, {setting.top.name} at {setting.corner}", *includes, "",
             "xpll " + " ".join(PORTS) + " pll_analog", "",
             "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
             f"vref ref_source 0 pulse(0 {{vdd}} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
             f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e})",
             "rref ref_source ref_in 50",
             "cref ref_in vss 0.3p", ""]
    lines += [f"v{pin} {pin} 0 {{{level}*vdd}}" for pin, level in levels.items()]
    lines += [f"vvco_en vco_en 0 pwl(0 0 {release:.6e} 0 {release + REF_EDGE:.6e} {{vdd}})", "", *loads, "",
              _initial_conditions(args, vtune), ".options method=trap",
              f".tran {args.tstep:.4e} {stop:.6e} 0 {args.tstep:.4e}", "",
              ".control", *preload, "set num_threads=1", "save v(ref_clk) v(div_clk) v(vtune)", "run",
              f"write {name}.raw v(ref_clk) v(div_clk) v(vtune)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _load(setting, name, stop):
    path = setting.workdir / f"{name}.raw"
    data = read(path)
    time = vector(data, "time", path).real
    if time[-1] < 0.999 * stop:
        raise LockBenchError(f"{path} ends at {time[-1]:.4e} s, before {stop:.4e} s")
    return time, {node: vector(data, node, path).real for node in ("ref_clk", "div_clk", "vtune")}


def prerun(args, setting):
    # The reference waits a whole period after the release, so the divider's first edge and the buffer's delay
    # are both read from one short run.
    ref_first = args.release + REF_PERIOD
    stop = ref_first + 2e-9
    seconds = _ngspice(setting, deck(args, setting, ref_first, stop, "prerun"), "prerun")
    time, waves = _load(setting, "prerun", stop)
    level = setting.vdd / 2
    div_edges = measure.crossings(time, waves["div_clk"], level, "rise", start=args.release)
    ref_edges = measure.crossings(time, waves["ref_clk"], level, "rise")
    if len(div_edges) == 0 or div_edges[0] >= ref_first:
        raise LockBenchError("div_clk gave no rising edge within a reference period of the release")
    if len(ref_edges) == 0:
        raise LockBenchError("ref_clk gave no rising edge in the pre-run")
    early = measure.crossings(time, waves["div_clk"], level, "rise", stop=args.release)
    if len(early):
        raise LockBenchError(f"div_clk rose at {early[0]:.4e} s, before the release of reset")
    return div_edges[0], ref_edges[0] - ref_first, seconds


def main_run(args, setting, first_div, ref_delay):
    compare = first_div - args.error_ps * 1e-12
    ref_first = compare - ref_delay
    if ref_first - REF_EDGE / 2 <= 0:
        raise LockBenchError("the first reference edge would fall before time zero")
    stop = compare + (args.cycles + 0.25) * REF_PERIOD
    seconds = _ngspice(setting, deck(args, setting, ref_first, stop, "lock"), "lock")
    time, waves = _load(setting, "lock", stop)
    level = setting.vdd / 2

    ref_edges = measure.crossings(time, waves["ref_clk"], level, "rise")
    div_edges = measure.crossings(time, waves["div_clk"], level, "rise", start=args.release)
    if len(ref_edges) == 0 or len(div_edges) == 0:
        raise LockBenchError("no edges on ref_clk or div_clk in the main run")
    if div_edges[0] < ref_edges[0] - 0.5 * REF_PERIOD:
        raise LockBenchError(f"div_clk rose at {div_edges[0]:.4e} s, with no reference edge to compare")
    times, errors = measure.pfd_errors(time, waves["ref_clk"], waves["div_clk"], level, start=args.release)
    if len(times) < args.cycles + 1:
        raise LockBenchError(f"{len(times)} reference edges in the main run, expected {args.cycles + 1}")
    return time, waves, times, errors, seconds


def plot(path, setting, time, waves, times, errors):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=80)
    step = max(1, len(time) // 4000)
    upper.plot(time[::step] * 1e9, waves["vtune"][::step], lw=0.8)
    upper.set_ylabel("Vtune (V)")
    lower.plot(times * 1e9, errors * 1e12, "o-", ms=2.5, lw=0.8)
    lower.axhline(0, color="gray", lw=0.5)
    lower.set_ylabel("PFD error (ps)")
    lower.set_xlabel("time (ns)")
    behavioural = any(re.search(rf"\b{model}\b", setting.top.read_text()) for model in VERILOG_A_MODELS)
    kind = f"Verilog-A oscillator and dividers, {setting.kind} elsewhere" if behavioural else setting.kind
    figure.suptitle(f"{setting.top.name}, {setting.corner}, {kind}", fontsize=10)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def run(argv=None):
    args = options(argv)
    bench = setting(args)
    check_osdi(bench)
    first_div, ref_delay, pre_seconds = prerun(args, bench)
    print(f"pre-run: first div_clk edge at {first_div * 1e9:.4f} ns, ref_in to ref_clk delay "
          f"{ref_delay * 1e12:.1f} ps, {pre_seconds:.1f} CPU seconds")

    time, waves, times, errors, seconds = main_run(args, bench, first_div, ref_delay)
    tail = np.abs(errors[-10:]) * 1e12
    lock_error, where = measure.worst(dict(zip((times[-10:] * 1e9).round(3), tail)))
    print(f"main run: {len(times)} comparisons, last ten worst at {where} ns, final Vtune "
          f"{waves['vtune'][-1]:.4f} V, {seconds:.1f} CPU seconds")
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.2f}")
    print(f"lock_error_ps = {lock_error:.2f}")

    if args.plot:
        plot(ROOT / args.plot, bench, time, waves, times, errors)
    return 0


def main(argv=None):
    try:
        return run(argv)
    except (LockBenchError, RawFileError, measure.MeasureError) as error:
        print(f"lock bench failed: {error}")
        return 1
