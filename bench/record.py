"""Sweep records: markdown files of one section a corner, written by a bench's sweep and read back by its CI run."""

import hashlib
import os
import re
import subprocess
import types

import sim

CORNER_ORDER = ("typ", "ss", "ff")


def sha256(text):
    return hashlib.sha256(text.encode()).hexdigest()


def subckt_text(netlist, name, repeats=False):
    """Subcircuit `name` of a netlist, its .subckt line to its .ends with each line's trailing blanks cut; with
    repeats every definition of it in order (the top's files may repeat one), else exactly one."""
    lines = netlist.splitlines()
    found, k = [], 0
    while k < len(lines):
        if [w.lower() for w in lines[k].split()[:2]] == [".subckt", name.lower()]:
            for end in range(k + 1, len(lines)):
                words = lines[end].split()
                if words and words[0].lower() == ".subckt":
                    raise sim.SimulationError("netlist: %s has no .ends" % name)
                if words and words[0].lower() == ".ends":
                    found.append("\n".join(line.rstrip() for line in lines[k:end + 1]) + "\n")
                    k = end
                    break
            else:
                raise sim.SimulationError("netlist: %s has no .ends" % name)
        k += 1
    if not found or len(found) > 1 and not repeats:
        raise sim.SimulationError("netlist: %d definitions of %s" % (len(found), name))
    return "".join(found)


def without_includes(text):
    """A deck's text without its .include lines, whose paths name the run's folder."""
    return "".join(line + "\n" for line in text.splitlines() if not line.lower().startswith(".include"))


# CORNER, KIT AND SIMULATOR
# A corner's header names the kit's model files and may name the run's own folder, which differs between a sweep run
# and a CI run of the same corner. Paths are therefore written with these labels before a text is summed, and the
# files they reach are summed by their contents.
CORNER_SUMS = ("header", "models", "simulator")
RUN_LABEL = "<run>"
KIT_LABEL = "<kit>"
PROJECT_LABEL = "<project>"
REFERENCE = re.compile(r"^\s*\.(lib|include|inc)\s+(\S+)(?:\s+(\S+))?", re.IGNORECASE)
STARTUP_MODEL = re.compile(r"^\s*osdi\s+(\S+)", re.IGNORECASE)


def run_places(corner):
    """(folder, label) pairs of the run's folders, the kit and the project, longest first. The run's tree is the
    folder that holds both the bench's run folder and the start-up folder that signoff writes."""
    places = [(sim.ROOT, PROJECT_LABEL)]
    kit = os.environ.get("PDK_ROOT")
    if kit:
        places.append((kit, KIT_LABEL))
    folders = [corner.folder, os.path.dirname(corner.header), os.path.dirname(corner.netlist)]
    startup = os.environ.get("SPICE_USERINIT_DIR")
    if startup:
        folders.append(startup)
        tree = os.path.commonpath([os.path.abspath(corner.folder), os.path.abspath(startup)])
        if not any(os.path.commonpath([tree, os.path.abspath(other)]) == tree for other, _ in places):
            folders.append(tree)
    places += [(folder, RUN_LABEL) for folder in folders]
    labels = {}
    for folder, label in places:
        labels.setdefault(os.path.normpath(os.path.abspath(folder)), label)
    return sorted(labels.items(), key=lambda place: (-len(place[0]), place[0]))


def normalised(text, places):
    """text with every path under one of places written from its label."""
    for folder, label in places:
        text = re.sub(re.escape(folder) + r"(?=[/\s'\")]|$)", label, text, flags=re.MULTILINE)
    return text


def unquoted(word):
    return word[1:-1] if len(word) > 1 and word[0] == word[-1] and word[0] in "'\"" else word


def references(text):
    """(kind, path, section) of each .lib, .include and .inc line that names a file; a .lib line of one word opens a
    section and names none."""
    found = []
    for line in text.splitlines():
        match = REFERENCE.match(line)
        if not match:
            continue
        kind, path, section = match.group(1).lower(), unquoted(match.group(2)), match.group(3)
        if kind == "lib" and section is None:
            continue
        found.append(("include" if kind == "inc" else kind, path, section))
    return found


def read_text(path, where):
    if not os.path.isfile(path):
        raise sim.SimulationError("%s: no file %s" % (where, path))
    with open(path, errors="replace") as handle:
        return handle.read()


def library_section(text, section, path):
    """The lines of a .lib file's section, from its .lib line to its .endl."""
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            inside = True
        elif inside and words and words[0].lower() == ".endl":
            return "\n".join(lines) + "\n"
        elif inside:
            lines.append(line)
    raise sim.SimulationError("%s has no section %s" % (path, section))


def header_text(path, places, within=()):
    """A corner header's text with each file that it includes written out in place, every path from its label."""
    if path in within:
        raise sim.SimulationError("corner header: %s includes itself" % path)
    out = []
    for line in read_text(path, "corner header").splitlines():
        out.append(normalised(line.rstrip(), places))
        match = REFERENCE.match(line)
        if match and match.group(1).lower() in ("include", "inc"):
            included = os.path.normpath(os.path.join(os.path.dirname(path), unquoted(match.group(2))))
            out.append(header_text(included, places, within + (path,)).rstrip("\n"))
    return "\n".join(out) + "\n"


def model_files(path):
    """Every file that a header loads, in the order first reached: each .lib file with what its section includes,
    each included file with what it includes."""
    found, visited = [], set()

    def visit(text, folder):
        for kind, name, section in references(text):
            target = os.path.normpath(os.path.join(folder, name))
            if (target, section) in visited:
                continue
            visited.add((target, section))
            body = read_text(target, "model file")
            if target not in found:
                found.append(target)
            visit(library_section(body, section, target) if kind == "lib" else body, os.path.dirname(target))

    visit(read_text(path, "corner header"), os.path.dirname(path))
    return found


def contents_text(paths, places):
    """One line a file: its path from its label and the sha256 of its bytes."""
    lines = []
    for path in paths:
        if not os.path.isfile(path):
            raise sim.SimulationError("no file %s" % path)
        with open(path, "rb") as handle:
            lines.append("%s %s" % (normalised(path, places), hashlib.sha256(handle.read()).hexdigest()))
    return "".join(line + "\n" for line in lines)


def simulator_text(places):
    """ngspice's version text, signoff's start-up file and the contents of each compiled model it loads."""
    startup = os.environ.get("SPICE_USERINIT_DIR")
    if not startup:
        raise sim.SimulationError("SPICE_USERINIT_DIR unset: no start-up file to record (run through signoff)")
    init = read_text(os.path.join(startup, ".spiceinit"), "start-up file")
    try:
        version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.SubprocessError) as error:
        raise sim.SimulationError("ngspice --version: %s" % error)
    if version.returncode != 0 or "ngspice" not in version.stdout:
        raise sim.SimulationError("ngspice --version gave exit %d and no version" % version.returncode)
    models = [os.path.expandvars(unquoted(match.group(1))) for match in map(STARTUP_MODEL.match, init.splitlines())
              if match]
    if not models:
        raise sim.SimulationError("the start-up file loads no compiled model")
    return version.stdout + normalised(init, places) + contents_text(models, places)


def corner_sums(corner):
    """sha256 of the corner's header read through its includes, of the kit's model files that it loads and of the
    simulator with its start-up file."""
    places = run_places(corner)
    return {"header": sha256(header_text(corner.header, places)),
            "models": sha256(contents_text(model_files(corner.header), places)),
            "simulator": sha256(simulator_text(places))}


# CONSTANTS
def canonical(value, name):
    """A constant's value as text that is the same in every run: sets sorted, containers written out."""
    if value is None or isinstance(value, (bool, int, float, str)):
        return repr(value)
    if isinstance(value, (tuple, list)):
        inner = ", ".join(canonical(item, name) for item in value)
        return "(%s)" % inner if isinstance(value, tuple) else "[%s]" % inner
    if isinstance(value, dict):
        return "{%s}" % ", ".join("%s: %s" % (canonical(key, name), canonical(item, name))
                                  for key, item in value.items())
    if isinstance(value, (set, frozenset)):
        return "{%s}" % ", ".join(sorted(canonical(item, name) for item in value))
    raise sim.SimulationError("constant %s is a %s, which a record cannot sum" % (name, type(value).__name__))


def constants_text(module, label, names=None, leave_out=()):
    """`label.name = value` of a module's constants (names in capitals), or of names alone; a tuple of modules gives
    their constants together, each name once, and fails where two of them give one name different values. The
    record's own plumbing (its path, its note and its table heads, named RECORD* and *_HEAD) is left out, so that
    rewording a note or a head leaves the figures current."""
    modules = module if isinstance(module, tuple) else (module,)
    space = {}
    for one in modules:
        for name, value in vars(one).items():
            if not re.fullmatch(r"[A-Z][A-Z0-9_]*", name):
                continue
            if name in space and space[name] is not value and space[name] != value:
                raise sim.SimulationError("constant %s differs between %s" % (name, ", ".join(
                    one.__name__ for one in modules)))
            space.setdefault(name, value)
    if names is None:
        names = [name for name, value in space.items()
                 if not isinstance(value, (types.ModuleType, type))
                 and not callable(value) and not name.startswith("RECORD") and not name.endswith("_HEAD")
                 and name not in leave_out]
    missing = [name for name in names if name not in space]
    if missing:
        raise sim.SimulationError("%s has no constant %s" % (label, ", ".join(missing)))
    return "".join("%s.%s = %s\n" % (label, name, canonical(space[name], name)) for name in sorted(names))


def table_rows(lines, head, where):
    """The cells of each row of the table under `head`; the table ends at the first line that is not a row."""
    if head not in lines:
        raise sim.SimulationError("%s: no table %s" % (where, head))
    k = lines.index(head) + 1
    if k >= len(lines) or not lines[k].startswith("|---"):
        raise sim.SimulationError("%s: table %s has no rule line" % (where, head))
    rows = []
    for line in lines[k + 1:]:
        if not line.startswith("|"):
            break
        if not line.endswith("|"):
            raise sim.SimulationError("%s: unparsed row %r" % (where, line))
        rows.append([cell.strip() for cell in line[1:-1].split("|")])
    return rows


def split_sections(text):
    """The record's corner sections by name, each as its lines, and the text before the first."""
    sections, current, head = {}, None, []
    for line in text.splitlines():
        if line.startswith("## "):
            current = line[3:].strip()
            if current in sections:
                raise sim.SimulationError("sweep record: corner %s twice" % current)
            sections[current] = [line]
        elif current is None:
            head.append(line)
        else:
            sections[current].append(line)
    return head, sections


def read_section(path, corner_name, bench):
    """One corner's section of `bench`'s record, as its lines; fails, naming the make target, where there is none."""
    if not os.path.isfile(path):
        raise sim.SimulationError("no %s sweep record %s: run make %s-sweep CORNER=%s" % (bench, path, bench,
                                                                                         corner_name))
    with open(path) as handle:
        _, sections = split_sections(handle.read())
    if corner_name not in sections:
        raise sim.SimulationError("the %s sweep record has no %s section: run make %s-sweep CORNER=%s"
                                  % (bench, corner_name, bench, corner_name))
    return sections[corner_name]


def write_section(path, corner_name, section, note):
    """Replaces one corner's section of the record, or adds it, keeping the others in the corners' order."""
    sections = {}
    if os.path.isfile(path):
        with open(path) as handle:
            _, sections = split_sections(handle.read())
    sections[corner_name] = section
    order = [name for name in CORNER_ORDER if name in sections] + sorted(set(sections) - set(CORNER_ORDER))
    text = note
    for name in order:
        body_lines = list(sections[name])
        while body_lines and not body_lines[-1].strip():
            body_lines.pop()
        text += "\n" + "\n".join(body_lines) + "\n"
    with open(path, "w") as handle:
        handle.write(text)


def git_commit(files):
    """HEAD's commit and which of files differ from it; fails where git cannot tell."""
    try:
        commit = subprocess.check_output(["git", "rev-parse", "HEAD"], cwd=sim.ROOT, text=True).strip()
        status = subprocess.check_output(["git", "status", "--porcelain", "--"] + files, cwd=sim.ROOT, text=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise sim.SimulationError("git cannot name the sweep's commit: %s" % error)
    if len(commit) != 40:
        raise sim.SimulationError("git gave %r as the commit" % commit)
    return commit, sorted(line[3:] for line in status.splitlines() if line.strip())


def read_sums(lines, head, names, where):
    """The sha256 table under `head` as a dict; fails on a garbled or repeated row, or where one of names is missing."""
    sums = {}
    for row in table_rows(lines, head, where):
        if len(row) != 2 or len(row[1]) != 64 or any(c not in "0123456789abcdef" for c in row[1]):
            raise sim.SimulationError("%s: garbled sha256 row %s" % (where, row))
        if row[0] in sums:
            raise sim.SimulationError("%s: %s twice" % (where, row[0]))
        sums[row[0]] = row[1]
    missing = [name for name in names if name not in sums]
    if missing:
        raise sim.SimulationError("%s: no sha256 of %s" % (where, ", ".join(missing)))
    return sums


def check_sums(recorded, current, bench, corner_name):
    """Fails, naming them, where the netlists or the deck code no longer match the sweep's record."""
    differ = sorted(name for name in set(recorded) | set(current) if recorded.get(name) != current.get(name))
    if differ:
        raise sim.SimulationError("%s no longer match the %s sweep's record at %s (doc/%s-sweep.md): rerun make "
                                  "%s-sweep CORNER=%s" % (", ".join(differ), bench, corner_name, bench, bench,
                                                          corner_name))
