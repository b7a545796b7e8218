import os
import re
import resource
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

from .rawfile import RawFileError, read_plots

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
LIMITS = ROOT / "signoff/bohquadsampler.limits.toml"
SIGNOFF_FIXED = ("HEADER", "NETLIST", "DIR", "CORNER", "PROCESS", "VDD", "TEMP", "SEED", "RES", "CAP", "HBT")
LOG_ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"no such command|unable to open|could not find|unknown model|unknown subckt|"
                        r"too (few|many) parameters for subcircuit|undefined parameter", re.I | re.M)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SpiceError(Exception):
    pass


@dataclass
class Setting:
    workdir: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float
    temp: float
    kind: str
    environment: dict
    process: str = "tt"
    seed: int | None = None
    parameters: dict = field(default_factory=dict)


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_spiceinit():
    return pdk_root() / KIT / "libs.tech/ngspice/.spiceinit"


def models_dir():
    return pdk_root() / KIT / "libs.tech/ngspice/models"


def stdcells():
    return pdk_root() / KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def _number(text, what):
    try:
        return float(text)
    except (TypeError, ValueError):
        raise SpiceError(f"{what} is not a number: {text!r}") from None


def _netlist_kind(netlist):
    # magic's ext2spice heads every extracted cell with this line
    return "extracted" if "ngspice file created from" in netlist.read_text().lower() else "schematic"


def _from_signoff():
    values = {key: os.environ.get(f"SIGNOFF_{key}") for key in SIGNOFF_FIXED}
    missing = [key for key in ("HEADER", "NETLIST", "DIR") if not values[key]]
    if missing:
        raise SpiceError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set beside the other SIGNOFF_ variables")
    header, netlist = Path(values["HEADER"]).resolve(), Path(values["NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"{path} does not exist")

    parameters = {}
    for key, value in os.environ.items():
        if key.startswith("SIGNOFF_") and key[8:] not in SIGNOFF_FIXED:
            try:
                parameters[key[8:].lower()] = float(value)
            except ValueError:
                parameters[key[8:].lower()] = value

    temp = values["TEMP"] or _header_temp(header)
    workdir = Path(values["DIR"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = _number(values["VDD"] or 1.2, "SIGNOFF_VDD")
    return Setting(workdir, header, netlist, values["CORNER"] or "unnamed", vdd,
                   _number(temp, "SIGNOFF_TEMP"), _netlist_kind(netlist), dict(os.environ),
                   values["PROCESS"] or "tt", int(values["SEED"]) if values["SEED"] else None, parameters)


def _header_temp(header):
    found = re.findall(r"^\s*\.temp\s+(\S+)", header.read_text(), re.M | re.I)
    if len(found) != 1:
        raise SpiceError(f"{header} holds {len(found)} .temp lines, expected one")
    return found[0]


def limits_corner(corner):
    data = tomllib.loads(LIMITS.read_text())
    for entry in data.get("corner", []):
        if entry["name"] == corner:
            return entry
    names = ", ".join(entry["name"] for entry in data.get("corner", []))
    raise SpiceError(f"no corner {corner!r} in {LIMITS.name} (found {names})")


def _by_hand(name, corner, seed, workdir):
    entry = limits_corner(corner)
    process = entry.get("process", "tt")
    sections = {"res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"), "hbt": entry.get("hbt", "typ")}
    tail = "_mismatch" if seed is not None else ""
    models = models_dir()
    parameters = {"vdd": entry["vdd"], **entry.get("params", {})}

    workdir = Path(workdir or ROOT / "build/runs" / name).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text("\n".join([
        f"* {corner} by hand",
        f".lib {models}/cornerMOSlv.lib mos_{process}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{process}{tail}",
        f".lib {models}/cornerRES.lib res_{sections['res']}{tail}",
        f".lib {models}/cornerCAP.lib cap_{sections['cap']}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{sections['hbt']}{tail}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {entry['temp']}",
        *(f".param {key}={value}" for key, value in parameters.items()),
        f".include {ROOT / 'spice/coil_pair.spice'}",
    ]) + "\n")

    cells = sorted((ROOT / "build/netlists").glob("*.spice"))
    if not cells:
        raise SpiceError("build/netlists holds no netlist; run make netlists first")
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(path.read_text() + "\n" for path in cells))
    shutil.copy(kit_spiceinit(), workdir / ".spiceinit")
    environment = dict(os.environ, PDK=KIT)
    return Setting(workdir, header, netlist, corner, float(entry["vdd"]), float(entry["temp"]), "schematic",
                   environment, process, seed, {key: value for key, value in parameters.items() if key != "vdd"})


def setting_from_environment(name, corner="tt", seed=None, workdir=None):
    # Under signoff every value comes from its variables and corner, seed and workdir are ignored. Signoff runs
    # corners and samples side by side, each in its own SIGNOFF_DIR, and a folder named by the bench would be
    # shared by them, so their decks and raw files would overwrite or append to each other.
    if os.environ.get("SIGNOFF_HEADER") or os.environ.get("SIGNOFF_NETLIST") or os.environ.get("SIGNOFF_DIR"):
        return _from_signoff()
    return _by_hand(name, corner, seed, workdir)


def at_temperature(setting, temp):
    if temp is None or float(temp) == setting.temp:
        return setting
    text = setting.header.read_text()
    lines = re.findall(r"^\s*\.temp\b.*$", text, re.M | re.I)
    if len(lines) != 1:
        raise SpiceError(f"{setting.header} holds {len(lines)} .temp lines, expected one")
    label = f"{float(temp):g}".replace("-", "m").replace(".", "p")
    header = setting.workdir / f"header_{label}c.spice"
    header.write_text(re.sub(r"^\s*\.temp\b.*$", f".temp {float(temp):g}", text, flags=re.M | re.I))
    return replace(setting, header=header, temp=float(temp))


def without_mismatch(setting):
    text = setting.header.read_text()
    if "_mismatch" not in text:
        return setting
    header = setting.workdir / "header_nominal.spice"
    text = re.sub(r"_mismatch\b", "", text)
    header.write_text(re.sub(r"^\s*\.option\s+seed\s*=.*$", "", text, flags=re.M | re.I))
    return replace(setting, header=header, seed=None)


def _included(text, path):
    text = text.lower()
    return str(path).lower() in text or re.search(rf"^\s*\.include\s+\S*\b{re.escape(path.name.lower())}\b", text, re.M)


def _subcircuits(path):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(), re.M | re.I))


def project_spice_files():
    # the three tops all define pll_analog, so files that share a subcircuit name are left to the caller
    files = sorted((ROOT / "spice").glob("*.spice"))
    names = {path: _subcircuits(path) for path in files}
    return [path for path in files
            if not any(names[path] & names[other] for other in files if other != path)]


def includes(setting, *tops):
    tops = [Path(top) if Path(top).is_absolute() else ROOT / top for top in tops]
    for top in tops:
        if not top.is_file():
            raise SpiceError(f"{top} does not exist")
    already = setting.header.read_text() + setting.netlist.read_text() + "".join(top.read_text() for top in tops)

    lines = [f".include {setting.header}", f".include {setting.netlist}"]
    if not _included(already, stdcells()):
        lines.append(f".include {stdcells()}")
    for path in project_spice_files():
        if path not in tops and not _included(already, path):
            lines.append(f".include {path}")
    lines += [f".include {top}" for top in tops]
    return lines


def _loaded_elsewhere(setting, word):
    texts = [setting.header.read_text()]
    for folder in (setting.workdir, setting.environment.get("SPICE_USERINIT_DIR")):
        if folder and Path(folder, ".spiceinit").is_file():
            texts.append(Path(folder, ".spiceinit").read_text())
    return any(re.search(rf"^\s*(pre_)?osdi\b.*{word}", text, re.M | re.I) for text in texts)


def _ngspice(setting, deck_text, name):
    path = setting.workdir / f"{name}.sp"
    path.write_text(deck_text)
    log = setting.workdir / f"{name}.log"
    notes = setting.workdir / f"{name}.err"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # ngspice's notes on stderr can land inside a printed line of stdout, so the two go to separate files
    with open(log, "w") as stream, open(notes, "w") as errors:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.workdir, env=setting.environment,
                              stdout=stream, stderr=errors)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for text, where in ((log.read_text(errors="replace"), log), (notes.read_text(errors="replace"), notes)):
        found = LOG_ERRORS.search(text)
        if found:
            raise SpiceError(f"ngspice run {name} failed ({found.group(0).strip()}); see {where}")
    if done.returncode != 0:
        raise SpiceError(f"ngspice run {name} failed (exit code {done.returncode}); see {log} and {notes}")
    return seconds


_checked = set()


def check_osdi(setting):
    # Signoff loads the kit's models through SPICE_USERINIT_DIR, which a .spiceinit in the run folder would
    # override, so the kit's file is copied only when a probe shows that nothing else loads them.
    key = (setting.workdir, setting.header)
    if key in _checked or _loaded_elsewhere(setting, "psp103"):
        _checked.add(key)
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
    except SpiceError:
        shutil.copy(kit_spiceinit(), setting.workdir / ".spiceinit")
        _ngspice(setting, probe, "probe")
    _checked.add(key)


def run(setting, deck_text, name):
    check_osdi(setting)
    return _ngspice(setting, deck_text, name)


def log_text(setting, name):
    path = setting.workdir / f"{name}.log"
    if not path.is_file():
        raise SpiceError(f"{path} does not exist")
    return path.read_text(errors="replace")


def figures(text):
    return {name.lower(): float(value) for name, value in FIGURE.findall(text)}


def figure(values, name, where="log"):
    if name.lower() not in values:
        raise SpiceError(f"{where} prints no '{name} = value' line")
    return values[name.lower()]


def vectors(setting, name, plot=None):
    path = setting.workdir / f"{name}.raw"
    try:
        plots = read_plots(path)
    except RawFileError as error:
        raise SpiceError(str(error)) from None
    if plot is None:
        return plots[-1][1]
    for title, data in reversed(plots):
        if plot.lower() in title.lower():
            return data
    raise SpiceError(f"{path}: no plot named {plot!r}")


def all_vectors(setting, name):
    path = setting.workdir / f"{name}.raw"
    try:
        return [data for _, data in read_plots(path)]
    except RawFileError as error:
        raise SpiceError(str(error)) from None
