"""Command-bench decks"""

import os
import re
import shutil
from pathlib import Path

from .tool import ToolError, run_logged

# lines of an ngspice log that make its results worthless
_ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                    r"no such command|is not a valid|undefined parameter|unable to open|could not find|"
                    r"unknown subckt|too (few|many) parameters|measure.*failed", re.I)
_INCLUDE = re.compile(r"""^\s*\.(include|inc)\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)
_KIT_LIBRARY = re.compile(r"^\s*\.lib\s", re.I)


class DeckError(RuntimeError):
    pass


def signoff_inputs():
    """The header, the netlist and the run folder that signoff gives a command bench."""
    found = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise DeckError(f"{name} is not set")
        path = Path(value).resolve()
        if not path.exists():
            raise DeckError(f"{name} names {path}, which does not exist")
        found.append(path)
    return tuple(found)


ROOT = Path(__file__).resolve().parent.parent.parent
_ROOT_NAME = re.compile(r"\$ROOT\b|\$\{ROOT\}")
_COSIM_LIBRARY = re.compile(r'(?im)^\.model\s.*\bd_cosim\b.*\bsimulation\s*=\s*"([^"]+\.so)"')


def project_lines(path, root=ROOT, parents=()):
    """The lines of a project deck with $ROOT filled in and its project includes read in, as signoff reads a deck."""
    path = Path(path).resolve()
    if path in parents:
        raise DeckError(f"{path} includes itself")
    try:
        text = _ROOT_NAME.sub(str(root), path.read_text())
    except OSError as error:
        raise DeckError(f"can't read {path}: {error}") from None
    lines = []
    for line in text.split("\n"):
        found = _INCLUDE.match(line)
        if found and not Path(found[2]).is_absolute():
            target = (path.parent / found[2]).resolve()
            if not target.is_file():
                raise DeckError(f"{path} includes {found[2]}, which does not exist")
            lines += [f"* from {target.relative_to(root) if target.is_relative_to(root) else target}",
                      *project_lines(target, root, (*parents, path))[1:]]
        else:
            lines.append(line)
    return lines


def check_cosim(text):
    """Fail early on a co-simulation library that was never built."""
    for library in _COSIM_LIBRARY.findall(text):
        if not Path(library).is_file():
            raise DeckError(f"the co-simulation library {library} does not exist: run make rtl")
    return text


def command_deck(source, header, netlist, path, params=None, root=ROOT):
    """Write a bench deck as a runnable deck for this corner.

    The deck's title is kept, the corner's header and the listed cells' netlist come first, its project
    includes are read in with $ROOT filled, a kit .lib line is dropped (the header loads the corner's
    models), a co-simulation library must exist, and params replace the values of
    matching .param lines.
    """
    source = Path(source)
    lines = project_lines(source, root)
    if not lines or not lines[0].startswith("*"):
        raise DeckError(f"{source} has no title line")
    body = [line for line in lines[1:] if not _KIT_LIBRARY.match(line)]

    # set the chosen parameters
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\s+(?:.*\s)?){re.escape(name)}\s*=\s*\S+", re.I)
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise DeckError(f"{source} has {len(hits)} .param lines for {name}, not one")
        body[hits[0]] = pattern.sub(lambda match: f"{match[1]}{name}={value}", body[hits[0]])

    for name in (header, netlist):
        if any(character.isspace() for character in str(name)):
            raise DeckError(f"ngspice can't include a path with a space: {name}")
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *body])
    check_cosim(text)
    Path(path).write_text(text + ("" if text.endswith("\n") else "\n"))
    return Path(path)


def run(deck, log, progress=None, prefix="step:"):
    """Run a deck in batch ngspice, write its output to log and pass lines starting with prefix to progress."""
    deck, log = Path(deck), Path(log)

    def show(line):
        if progress and line.startswith(prefix):
            progress(line.rstrip())

    # line-buffer ngspice's output, which a pipe would hold back until the run ends
    command = ["ngspice", "-b", deck.name]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-oL", *command]
    try:
        text = run_logged(command, log, cwd=deck.parent, on_line=show)
    except (ToolError, OSError) as error:
        raise DeckError(f"{deck.name}: {error}") from None
    problems = [line.strip() for line in text.split("\n") if _ERROR.search(line)]
    if problems:
        raise DeckError(f"{deck.name}: {'; '.join(problems[:3])}; see {log}")
    if "Doing analysis at TEMP" not in text and "Initial Transient Solution" not in text:
        raise DeckError(f"{deck.name} ran no analysis; see {log}")
    return log
