"""Block results shared by the benches of one sign-off run, keyed by everything they depend on.

The model, loop and fallback benches fit the model to the ring sweep and the detector run
of their own corner. The ring and pdmux benches of that corner make the same runs, on the
same subcircuits, header and bench code, so the first bench to need a result makes it and
the others read it. The key is a hash of the bench sources, the corner's header and
environment, the decks and the text of every subcircuit that the decks reach, so a patched
block, another corner or a mismatch sample never reads another's result. Entries live in
the sign-off run's own folder, which every run empties first; outside a sign-off run
(no 'spec' folder above SIGNOFF_DIR) nothing is shared.
"""
import fcntl
import hashlib
import json
import os
import sys
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_SEED")


class SharedError(Exception):
    pass


# NETLIST
def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SharedError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_cell(line):
    """The subcircuit an X line instantiates: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word]
    if not words:
        raise SharedError(f"instance line names no subcircuit: {line}")
    return words[-1].lower()


def subcircuits(text):
    """Maps each subcircuit's name to its lines, and returns the lines outside any subcircuit."""
    blocks, outside, current = {}, [], None
    for line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            if current is not None:
                raise SharedError(f"subcircuit {current} has no .ends before {line}")
            words = line.split()
            if len(words) < 2:
                raise SharedError(f"'{line}' names no subcircuit")
            current = words[1].lower()
            if current in blocks:
                raise SharedError(f"subcircuit {current} is defined twice")
            blocks[current] = [line]
        elif lower.startswith(".ends"):
            if current is None:
                raise SharedError(".ends outside a subcircuit")
            blocks[current].append(line)
            current = None
        elif current is not None:
            blocks[current].append(line)
        else:
            outside.append(line)
    if current is not None:
        raise SharedError(f"subcircuit {current} has no .ends")
    return blocks, outside


def reached_text(netlist_text, decks):
    """The netlist's lines outside subcircuits and every subcircuit the decks reach, in order.

    A cell that the netlist does not define (a kit device) is left to the header."""
    blocks, outside = subcircuits(netlist_text)
    pending = [instance_cell(line) for deck in decks for line in logical_lines(deck) if line[0] in "xX"]
    reached = set()
    while pending:
        cell = pending.pop()
        if cell in reached or cell not in blocks:
            continue
        reached.add(cell)
        pending += [instance_cell(line) for line in blocks[cell][1:-1] if line[0] in "xX"]
    return "\n".join(outside + [line for cell in sorted(reached) for line in blocks[cell]])


# KEY
def project_sources():
    """The project's Python files loaded in this process, the running script among them."""
    paths = set()
    for module in list(sys.modules.values()):
        name = getattr(module, "__file__", None)
        if name:
            path = Path(name).resolve()
            if path.suffix == ".py" and ROOT in path.parents:
                paths.add(path)
    return sorted(paths)


def key(kind, header_text, netlist_text, decks, extra=()):
    """The hash of a result: bench sources, header, environment, decks and the cells they reach."""
    digest = hashlib.sha256()

    def add(label, text):
        digest.update(f"{label}\0{len(text)}\0".encode())
        digest.update(text.encode())

    add("kind", kind)
    for path in project_sources():
        add(str(path.relative_to(ROOT)), path.read_text())
    add("header", header_text)
    for name in ENVIRONMENT:
        add(name, os.environ.get(name, ""))
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in ENVIRONMENT and name not in (
                "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            add(name, os.environ[name])
    for index, deck in enumerate(decks):
        add(f"deck{index}", deck)
    add("cells", reached_text(netlist_text, decks))
    for index, text in enumerate(extra):
        add(f"extra{index}", str(text))
    return digest.hexdigest()[:24]


# STORE
def store_folder(run_dir):
    """The sign-off run's folder for shared results: beside the 'spec' folder above run_dir."""
    for parent in Path(run_dir).resolve().parents:
        if parent.name == "spec":
            return parent.parent / "shared_results"
    return None


@contextmanager
def entry(run_dir, kind, digest):
    """Yields (stored, save): stored is the saved result or None; save(result) keeps a new one.

    The entry is locked while it is made, so a bench that needs it at the same time waits
    and then reads it rather than making it twice."""
    folder = store_folder(run_dir)
    if folder is None:
        yield None, lambda result: None
        return
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{kind}-{digest}.json"
    with open(folder / f"{kind}-{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = None
        if path.is_file():
            try:
                stored = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise SharedError(f"{path} can't be read: {error}") from None

        def save(result):
            made = dict(result, made_in=str(Path(run_dir).resolve()))
            part = path.with_suffix(".part")
            part.write_text(json.dumps(made))
            part.replace(path)

        yield stored, save
