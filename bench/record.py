"""Sweep records: markdown files of one section a corner, written by a bench's sweep and read back by its CI run."""

import hashlib
import os
import subprocess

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
