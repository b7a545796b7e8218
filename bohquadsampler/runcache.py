"""A memo of ngspice runs, shared by the benches and planted faults of one sign-off run.

Several benches run the same deck at the same corner: the lock, cycles and pump benches each take the Kvco pair at
the lock point, and a planted fault's copy of a bench repeats every deck that the fault does not reach. A run's key
is its deck, everything that the deck includes, and the cells of the netlist that the deck reaches. Under the key
are kept the run's exit code and every file that it wrote in its folder, its log among them. A later deck with the
same key gets those files back in its own folder, and ngspice does not run.

That stands only because ngspice repeats a run exactly from the same input: every deck of the project runs
single-threaded, the kit draws mismatch from the header's seed, and no deck of the project uses trnoise, whose
draws change from run to run (a deck that names it is never kept). The CI runs of 1642d04 and d1f0f6d printed the
same figures to their last digit wherever the decks were the same. Cells that the deck does not reach are left out
of the key, since ngspice expands a subcircuit only where it is instantiated. Files under PDK_ROOT, the kit's
compiled models and the ngspice binary are keyed by path, size and time, as they do not change under a run; the
project's own files and compiled models by their content. The kept files are what the deck writes into a folder
without them; a deck that sets appendwrite is neither served nor kept where one of the files it writes was already
in its folder, since it would then write that file's earlier content too.

The memo is used only where BOHQ_RUN_CACHE names its folder. make check empties its folder, inside build/, before
sign-off starts, so every check starts without one, and the tests never use one. A run served from the memo leaves
NAME.cached in its folder, naming the folder that ran it, and says so on stderr.
"""

import contextlib
import fcntl
import hashlib
import json
import os
import re
import shutil
import sys
from pathlib import Path

VERSION = "runcache 1"
VARIABLE = "BOHQ_RUN_CACHE"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", re.I | re.M)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)
OSDI = re.compile(r"^\s*(?:pre_)?osdi\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))", re.I | re.M)
VARIABLE_IN_PATH = re.compile(r"\$(\w+)")
TOKEN = re.compile(r"[^\s=(),{}']+")
UNREPEATABLE = re.compile(r"\btrnoise\s*\(", re.I)
APPENDS = re.compile(r"^\s*set\s+appendwrite\b", re.I | re.M)


def folder(environment):
    where = environment.get(VARIABLE)
    return Path(where) if where else None


def _digest(data):
    return hashlib.sha256(data if isinstance(data, bytes) else data.encode()).hexdigest()


def _stat(path):
    try:
        info = Path(path).stat()
    except OSError:
        return f"{path} missing"
    return f"{path} {info.st_size} {info.st_mtime_ns}"


def _tokens(text):
    return {word.lower() for word in TOKEN.findall(text)}


def _split(text):
    # the netlist's own lines outside every subcircuit, and its subcircuits in file order, comments dropped
    top, blocks, name, body = [], [], None, []
    for line in text.splitlines():
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if name is None:
            found = SUBCKT.match(line)
            if found:
                name, body = found.group(1).lower(), [line]
            else:
                top.append(line)
        else:
            body.append(line)
            if ENDS.match(line):
                blocks.append((name, "\n".join(body)))
                name, body = None, []
    if name is not None:
        blocks.append((name, "\n".join(body)))
    return top, blocks


def reached(text, others):
    """The netlist's text cut to its lines outside subcircuits and the subcircuits that the run reaches: from the
    lines outside subcircuits of the deck and every file it includes (others, with the netlist's own), through the
    subcircuits of all of them."""
    top, blocks = _split(text)
    roots = list(top)
    bodies = {}
    for name, body in blocks:
        bodies.setdefault(name, []).append(body)
    for other in others:
        other_top, other_blocks = _split(other)
        roots += other_top
        for name, body in other_blocks:
            bodies.setdefault(name, []).append(body)
    own = {name for name, _ in blocks}
    wanted = set()
    frontier = _tokens("\n".join(roots)) & set(bodies)
    while frontier:
        name = frontier.pop()
        wanted.add(name)
        for body in bodies[name]:
            frontier |= (_tokens(body) & set(bodies)) - wanted
    return "\n".join(top + [body for name, body in blocks if name in wanted & own])


class _Texts:
    def __init__(self, workdir, root, kit):
        self.workdir, self.root, self.kit = Path(workdir), Path(root), Path(kit)
        self.files = []

    def normal(self, text):
        return text.replace(str(self.workdir), "<DIR>").replace(str(self.root), "<ROOT>")

    def walk(self, text, base=None, depth=0):
        # ngspice looks for a relative path beside the file that includes it, then in its own folder
        for found in INCLUDE.finditer(text):
            raw = next(group for group in found.groups()[1:] if group)
            path = Path(raw)
            if not path.is_absolute():
                path = next((where / raw for where in (base, self.workdir) if where and (where / raw).is_file()),
                            self.workdir / raw)
            if any(path == seen for seen, _ in self.files):
                continue
            if self.kit in path.parents or not path.is_file():
                self.files.append((path, None))
                continue
            content = path.read_text(errors="replace")
            self.files.append((path, content))
            if depth < 8:
                self.walk(content, path.parent, depth + 1)


def key(deck_text, workdir, netlist, root, environment, name=""):
    """The key of a run, or None for a deck that ngspice would not repeat exactly. The run's name is part of it,
    since its log and notes are named after it."""
    found = parts(deck_text, workdir, netlist, root, environment, name)
    return None if found is None else _digest("\n".join(found))


def parts(deck_text, workdir, netlist, root, environment, name=""):
    """What the key is made of, a line for each input."""
    if UNREPEATABLE.search(deck_text):
        return None
    kit = Path(environment.get("PDK_ROOT", "/opt/pdk"))
    texts = _Texts(workdir, root, kit)
    texts.walk(deck_text)
    netlist = Path(netlist).resolve()
    others = [deck_text] + [content for path, content in texts.files
                            if content is not None and path.resolve() != netlist]
    if any(UNREPEATABLE.search(other) for other in others):
        return None

    parts = [VERSION, f"name {name}", texts.normal(deck_text)]
    for path, content in texts.files:
        if content is None:
            parts.append(f"fixed {texts.normal(_stat(path))}")
        elif path.resolve() == netlist:
            parts.append(f"cells {texts.normal(str(path))} {_digest(texts.normal(reached(content, others)))}")
        else:
            parts.append(f"file {texts.normal(str(path))} {_digest(texts.normal(content))}")

    # what ngspice reads besides the deck: its start files, the models that they load, and its own binary
    starts = [Path(workdir) / ".spiceinit"]
    for variable in ("SPICE_USERINIT_DIR", "HOME"):
        if environment.get(variable):
            starts.append(Path(environment[variable]) / ".spiceinit")
    loaded = [deck_text] + [content for _, content in texts.files if content is not None]
    for start in starts:
        if start.is_file():
            content = start.read_text(errors="replace")
            parts.append(f"start {start.parent == Path(workdir)} {_digest(texts.normal(content))}")
            loaded.append(content)
    # compiled models: the kit's by path, size and time, the project's own by their content
    for text in loaded:
        for found in OSDI.finditer(text):
            model = next(group for group in found.groups() if group)
            model = Path(VARIABLE_IN_PATH.sub(lambda word: environment.get(word.group(1), word.group(0)), model))
            if kit in model.parents or not model.is_file():
                parts.append(f"model {_stat(model)}")
            else:
                parts.append(f"model {texts.normal(str(model))} {_digest(model.read_bytes())}")
    parts.append(f"ngspice {_stat(shutil.which('ngspice', path=environment.get('PATH')) or 'ngspice')}")
    parts += [f"env {name}={environment[name]}" for name in sorted(environment)
              if name.startswith(("SPICE", "NGSPICE", "PDK")) and name != "SPICE_USERINIT_DIR"]
    return parts


def _snapshot(workdir):
    stamps = {}
    for path in Path(workdir).iterdir():
        if path.is_file():
            info = path.stat()
            stamps[path.name] = (info.st_mtime_ns, info.st_size)
    return stamps


class Entry:
    def __init__(self, store, code, workdir, name):
        self.path = store / code[:2] / code
        self.workdir, self.name = Path(workdir), name
        self.before = None

    def restore(self, appends=False):
        manifest = self.path / "manifest.json"
        if not manifest.is_file():
            return None
        record = json.loads(manifest.read_text())
        # the kept files are what the deck writes into a folder without them, so a deck that appends runs itself
        # where one of them is already there
        if appends and any((self.workdir / name).exists() for name in record["files"] if name not in self._own()):
            return None
        for name in record["files"]:
            shutil.copyfile(self.path / "files" / name, self.workdir / name)
        (self.workdir / f"{self.name}.cached").write_text(
            f"{self.name} served from the run in {record['origin']}, which took {record['cpu_s']:.1f} CPU seconds;"
            " ngspice did not run here\n")
        print(f"run cache: {self.name} served from {record['origin']}", file=sys.stderr, flush=True)
        return record["returncode"]

    def _own(self):
        return {f"{self.name}.log", f"{self.name}.err"}

    def begin(self):
        (self.workdir / f"{self.name}.cached").unlink(missing_ok=True)
        self.before = _snapshot(self.workdir)

    def keep(self, returncode, cpu_s, appends=False):
        after = _snapshot(self.workdir)
        written = sorted(name for name, stamp in after.items()
                         if self.before.get(name) != stamp and name != f"{self.name}.sp")
        # A deck that appends to a file which was already there wrote what the folder held before as well, and the
        # key does not hold that, so such a run is not kept. Its log and notes are truncated, never appended to.
        if appends and any(name in self.before and name not in self._own() for name in written):
            return
        staging = self.path.parent / f".{self.path.name}.{os.getpid()}"
        shutil.rmtree(staging, ignore_errors=True)
        (staging / "files").mkdir(parents=True)
        for name in written:
            shutil.copyfile(self.workdir / name, staging / "files" / name)
        (staging / "manifest.json").write_text(json.dumps(
            {"returncode": returncode, "files": written, "origin": str(self.workdir), "cpu_s": cpu_s}))
        shutil.rmtree(self.path, ignore_errors=True)
        os.rename(staging, self.path)


@contextlib.contextmanager
def entry(setting, deck_text, name, root):
    """The memo's entry for a run, held locked so that a second bench with the same deck waits for the first."""
    store = folder(setting.environment)
    code = key(deck_text, setting.workdir, setting.netlist, root, setting.environment, name) if store else None
    if code is None:
        yield None
        return
    (store / code[:2]).mkdir(parents=True, exist_ok=True)
    with open(store / code[:2] / f"{code}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield Entry(store, code, setting.workdir, name)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
