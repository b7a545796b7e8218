#!/usr/bin/env python3
"""Logic bench of pll_ctrl: Icarus cases against the plant, Verilator lint and a Yosys synthesis."""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = [ROOT / "tests/logic/plant.sv", ROOT / "tests/logic/tb_pll_ctrl.sv"]
CORNERS = ("tt", "slow", "fast")
TABLES = {corner: ROOT / f"tests/cases/plant_tuning_{corner}.mem" for corner in CORNERS}
LOOPS = {corner: ROOT / f"tests/cases/plant_loop_{corner}.mem" for corner in CORNERS}
TOP = "pll_ctrl"
CASES = [
    "cold_m40", "cold_27", "cold_125", "drift", "ref_lost", "hold_search",
    "hold_lock", "hold_lock_spaced", "no_solution", "dead_pump", "pump_recovery", "wrong_rate", "ref_en",
    "registers", "reset",
]
# the pulse check's threshold at the fast and slow Liberty corners: the delay line's rising delay from the kit's
# tables (0.36, 0.80 ns), and that delay less the falling delay to the check's D pin on the routed block of the
# flow bench (0.27, 0.62 ns)
LINE_CORNERS = {"0p27": "0.27ns", "0p36": "0.36ns", "0p62": "0.62ns", "0p80": "0.80ns"}
LINE_CASES = ["cold_27", "drift", "ref_lost", "dead_pump"]
DELAY_CELLS = ("sg13g2_dlygate4sd3_1", "sg13g2_dlygate4sd1_1")
CASE_LINE = re.compile(r"^case (\S+): (pass|fail) \((\d+) checks, (\d+) failed, [\d.]+ us\)$")
UNKNOWN_LINE = re.compile(r"^unknown_outputs = (\d+)\s*$")


class BenchError(RuntimeError):
    pass


def parse_case(text, name):
    """Return (passed, checks, failed) from the one result line of a case."""
    results = [m for m in map(CASE_LINE.match, text.splitlines()) if m]
    if len(results) != 1:
        raise BenchError(f"case {name}: {len(results)} result lines in its output")
    found, verdict, checks, failed = results[0].groups()
    if found != name:
        raise BenchError(f"case {name}: the result line names {found}")
    checks, failed = int(checks), int(failed)
    if checks == 0 or failed > checks or (verdict == "pass") != (failed == 0):
        raise BenchError(f"case {name}: inconsistent result line {results[0].group(0)!r}")
    return verdict == "pass", checks, failed


def parse_unknown(text):
    values = [int(m.group(1)) for m in map(UNKNOWN_LINE.match, text.splitlines()) if m]
    if len(values) != 1:
        raise BenchError(f"reset case: {len(values)} unknown_outputs lines")
    return values[0]


def worst(known, value):
    return value if known is None else max(known, value)


def report_case(text, corner, label, passed, checks, failed):
    for line in text.splitlines():
        if line.startswith(("check failed", "figure:")):
            print(f"  {corner} {label}: {line}")
    print(f"case {corner} {label}: {'pass' if passed else 'fail'} ({checks} checks, {failed} failed)")


def lint_messages(text, returncode):
    """Verilator warnings and errors; an exit without any message is a crash."""
    count = sum(1 for line in text.splitlines() if re.match(r"^%(Warning|Error)(-[A-Z0-9_]+)?:", line)
                and not line.startswith("%Error: Exiting due to"))
    if returncode != 0 and count == 0:
        raise BenchError(f"verilator exited {returncode} with no message")
    return count


def synthesis_errors(text, returncode):
    """Yosys errors and problems found by check; an exit without an error line is a crash."""
    errors = sum(1 for line in text.splitlines() if line.startswith("ERROR:"))
    if returncode != 0 and errors == 0:
        raise BenchError(f"yosys exited {returncode} with no error line")
    problems = [int(m.group(1)) for m in re.finditer(r"Found and reported (\d+) problems", text)]
    if returncode == 0 and not problems:
        raise BenchError("yosys log holds no check result")
    return errors + sum(problems)


def synthesis_cells(text):
    counts = re.findall(r"^\s+(\d+) cells\s*$", text, re.M)
    if not counts:
        raise BenchError("yosys log holds no cell count")
    return int(counts[-1])


def run(command, log, cwd):
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode < 0:
        raise BenchError(f"{command[0]} was killed by signal {-done.returncode}")
    return done.returncode, done.stdout + done.stderr


def kit_cells(workdir):
    """Copy the kit's models of the delay cells that the netlist instantiates."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
    try:
        text = kit.read_text()
    except OSError as error:
        raise BenchError(f"no standard-cell models at {kit}") from error
    models = []
    for cell in DELAY_CELLS:
        found = re.search(rf"^module {cell}\b.*?^endmodule", text, re.S | re.M)
        if not found:
            raise BenchError(f"{kit} has no model of {cell}")
        models.append(found.group(0))
    path = workdir / "kit_cells.v"
    path.write_text("`timescale 1ns / 10ps\n" + "\n\n".join(models) + "\n")
    return path


def liberty():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    path = kit / "sg13g2_stdcell_typ_1p20V_25C.lib"
    if not path.is_file():
        raise BenchError(f"no standard-cell Liberty at {path}")
    return path


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/runs/logic"))
    workdir.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "verilator", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for table in [*TABLES.values(), *LOOPS.values()]:
        if not table.is_file():
            raise BenchError(f"no plant table {table}")

    failures = 0

    # lint
    code, text = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, RTL)],
                     workdir / "lint.log", workdir)
    messages = lint_messages(text, code)
    print(f"lint: {messages} messages")
    failures += messages

    # synthesis, with the kit's cells read as black boxes for the delay line
    script = (f"read_liberty -lib {liberty()}; read_slang -D SYNTHESIS --top {TOP} "
              + " ".join(map(str, RTL)) + f"; synth -top {TOP}; check; stat; write_verilog -noattr gates.v")
    code, text = run(["yosys", "-p", script], workdir / "synth.log", workdir)
    errors = synthesis_errors(text, code)
    print(f"synthesis: {errors} errors")
    failures += errors
    if errors == 0:
        print(f"synth_cells = {synthesis_cells(text)}")

    # simulation
    images = {"": []}
    images.update({f"_delay_{label}": [f"-DPULSE_DELAY={delay}"] for label, delay in LINE_CORNERS.items()})
    for suffix, defines in images.items():
        code, text = run(["iverilog", "-g2012", *defines, "-o", f"tb{suffix}.vvp", "-s", "tb_pll_ctrl",
                          *map(str, BENCH), *map(str, RTL)], workdir / f"iverilog{suffix}.log", workdir)
        if code != 0:
            raise BenchError(f"iverilog exited {code}, see {workdir / f'iverilog{suffix}.log'}")
    if errors == 0:
        code, text = run(["iverilog", "-g2012", "-DGATE_LEVEL", "-o", "gates.vvp", "-s", "tb_pll_ctrl",
                          *map(str, BENCH), "gates.v", str(kit_cells(workdir))],
                         workdir / "iverilog_gates.log", workdir)
        if code != 0:
            raise BenchError(f"iverilog exited {code} on the netlist, see {workdir / 'iverilog_gates.log'}")

    # every case against the plant table of each corner
    runs = [("", name) for name in CASES] + [(s, name) for s in images if s for name in LINE_CASES]
    unknown = None
    cases = 0
    misses = []
    for corner, table in TABLES.items():
        loop = LOOPS[corner]
        print(f"table {corner}: {table.relative_to(ROOT)}, {loop.relative_to(ROOT)}")
        table_failures = 0
        for suffix, name in runs:
            label = name + suffix
            code, text = run(["vvp", "-n", f"tb{suffix}.vvp", f"+case={name}", f"+table={table}", f"+loop={loop}"],
                             workdir / f"case_{corner}_{label}.log", workdir)
            if code != 0:
                raise BenchError(f"case {label} on the {corner} table: vvp exited {code}")
            passed, checks, failed = parse_case(text, name)
            report_case(text, corner, label, passed, checks, failed)
            table_failures += failed
            cases += 1
            if not passed:
                misses.append(f"{label} ({corner})")
            if name == "reset":
                unknown = worst(unknown, parse_unknown(text))

        # reset case again on the synthesised netlist, where unknowns can differ from the RTL
        if errors == 0:
            code, text = run(["vvp", "-n", "gates.vvp", "+case=reset", f"+table={table}", f"+loop={loop}"],
                             workdir / f"case_{corner}_reset_gates.log", workdir)
            if code != 0:
                raise BenchError(f"case reset on the netlist and the {corner} table: vvp exited {code}")
            passed, checks, failed = parse_case(text, "reset")
            report_case(text, corner, "reset_gates", passed, checks, failed)
            table_failures += failed
            cases += 1
            if not passed:
                misses.append(f"reset_gates ({corner})")
            unknown = worst(unknown, parse_unknown(text))
        print(f"failures_{corner} = {table_failures}")
        failures += table_failures

    for miss in misses:
        print(f"miss: case {miss} failed")
    print(f"misses = {len(misses)}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
