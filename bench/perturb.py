"""Small equivalent changes to an ngspice deck for make robust, and the note of each run beside its deck.

make robust names a change in TALLY_ROBUST_CHANGE and the decks that take it in TALLY_ROBUST_DECKS (folders
relative to SIGNOFF_DIR, separated by os.pathsep). sim.run_here then applies the change to a listed deck, runs it and
appends a note to robust.txt in the deck's folder: the change applied (or none), what it did, ngspice's exit code
and the CPU seconds of that ngspice process (its rusage, user and system). The note takes the rusage because the
"Total analysis time" of ngspice's own log is elapsed time in this build, which other work on the machine inflates.
With no change named nothing is applied and no note is written. The changes are these, each applied to the deck's own text:
  reltol  reltol 5 % tighter: every option line of the deck's control block that sets reltol gets 0.95 of its value,
          and a last .options line sets 0.95 of the value that the netlist's own .options lines leave (the last one
          in the deck or a project file it includes, else the start-up file's, else ngspice's default of 1e-3).
  tmax    the step limit 5 % shorter: every .tran line and control-block tran command gets 0.95 of its maximum step,
          or of ngspice's default where it gives none (its tstep, or (tstop - tstart)/50 where that is smaller).
  edge    the whole stimulus 1 fs later: every independent source with a PULSE, PWL, SIN or EXP waveform is delayed
          by exactly 1 fs (PULSE and SIN their delay, EXP both delays, PWL its td=), and every behavioural source's
          `time` becomes time - 1 fs. The deck's first source edge therefore comes 1 fs later, and every interval
          between two edges, every level and every slope is kept; the circuit holds its operating point 1 fs longer.
          A project file that the deck includes and that holds such a source (a stand-in's carrier) is written into
          the deck in place of its .include line, delayed the same way.
A deck that a change can't be applied to exactly fails: a waveform, option or timed element in a form not handled
here, or a value that is not a number.
"""

import os
import re

CHANGES = ("reltol", "tmax", "edge")
BASELINE = "none"
SCALE = 0.95
SHIFT = 1e-15
DEFAULT_RELTOL = 1e-3
CHANGE_VARIABLE = "TALLY_ROBUST_CHANGE"
DECKS_VARIABLE = "TALLY_ROBUST_DECKS"
NOTE = "robust.txt"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
WAVEFORM = re.compile(r"\b(pulse|pwl|sin|exp|sffm|am|trnoise|trrandom)\s*\(", re.IGNORECASE)
RELTOL = re.compile(r"\breltol\s*=\s*([^\s,]+)", re.IGNORECASE)
TIME_WORD = re.compile(r"\btime\b", re.IGNORECASE)
TD_WORD = re.compile(r"\btd\s*=\s*([^\s)]+)", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?(\s+\S+)?", re.IGNORECASE)
TIMED_MODELS = re.compile(r"^\s*\.model\s+\S+\s+(d_osc|d_source|d_pulse|d_pwm|sine|triangle|square|oneshot)\b",
                          re.IGNORECASE)
# Where a waveform's delay sits among its arguments (from 0), and the fewest arguments that fix every one before it.
DELAY_ARGUMENT = {"pulse": (2, 2), "sin": (3, 3), "exp": (2, 2)}


class ChangeError(RuntimeError):
    pass


def number(word):
    """A SPICE number with its scale suffix; anything else fails."""
    match = SPICE_NUMBER.match(word.strip())
    if not match:
        raise ChangeError("%r is not a number" % word)
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def text_of(value):
    return "%.12g" % value


ARGUMENT = re.compile(r"\{[^}]*\}|[^\s,]+")


def later(word):
    """A delay argument SHIFT later: a number in place, a {expression} as one more expression."""
    if word.startswith("{") and word.endswith("}"):
        return "{(%s)+%s}" % (word[1:-1].strip(), text_of(SHIFT))
    return text_of(number(word) + SHIFT)


def level(word):
    """A waveform level as a number, or an {expression} as its text."""
    return word if word.startswith("{") else number(word)


# STATEMENTS
class Statement:
    """One statement of a deck: its physical lines (a first line and its + continuations), split into code and
    inline comment, and whether it lies in a control block."""

    def __init__(self, lines, first, control):
        self.lines, self.first, self.control = lines, first, control
        self.count = 1
        while first + self.count < len(lines) and lines[first + self.count].startswith("+"):
            self.count += 1
        self.codes, self.comments = [], []
        for line in lines[first:first + self.count]:
            cut = line.find(";")
            cut = len(line) if cut < 0 else cut
            self.codes.append(line[:cut])
            self.comments.append(line[cut:])

    def code(self):
        """The code joined over its lines, each continuation's + kept, so that positions map back to lines."""
        return "\n".join(self.codes)

    def masked(self):
        """code() with each continuation's + as a space, for reading words."""
        return self.code().replace("\n+", "\n ")

    def words(self):
        return self.masked().split()

    def write(self, code):
        parts = code.split("\n")
        if len(parts) != self.count:
            raise ChangeError("a change moved a line break")
        for k, part in enumerate(parts):
            self.lines[self.first + k] = part + self.comments[k]


def statements(lines):
    """Every statement of a deck's lines after the title, none of them comments or blank."""
    found, k, control = [], 1, False
    while k < len(lines):
        line = lines[k]
        stripped = line.strip()
        if not stripped or stripped.startswith("*") or line.startswith("+"):
            k += 1
            continue
        statement = Statement(lines, k, control)
        head = stripped.split()[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        else:
            found.append(statement)
        k += statement.count
    return found


def head(statement):
    words = statement.words()
    return words[0].lower() if words else ""


# INCLUDED PROJECT FILES
def included(line, folder):
    """The absolute path that an .include or .lib line reads (a .lib with one word opens a section), or None."""
    match = INCLUDE.match(line)
    if not match or (match.group(1).lower() == "lib" and not match.group(3)):
        return None
    path = match.group(2)
    candidates = [path] if os.path.isabs(path) else [os.path.join(folder, path), os.path.join(ROOT, path)]
    return os.path.abspath(next((p for p in candidates if os.path.exists(p)), candidates[-1]))


def project_includes(text, folder, seen=None):
    """(path, lines) of every project file that the deck includes, in the order ngspice reads them, recursively;
    each file's lines start with a comment naming it, in place of a title. Files outside the project (the kit's
    models) are not read; a project file that can't be read fails."""
    seen = set() if seen is None else seen
    found = []
    for line in text.splitlines()[1:]:
        path = included(line, folder)
        if path is None or not path.startswith(ROOT + os.sep) or path in seen:
            continue
        seen.add(path)
        try:
            with open(path, errors="replace") as handle:
                body = ["* " + path] + handle.read().splitlines()
        except OSError as error:
            raise ChangeError("included file %s can't be read (%s)" % (path, error.strerror))
        found.append((path, body))
        found += project_includes("\n".join(body), os.path.dirname(path), seen)
    return found


# RELTOL
def startup_reltol():
    """reltol from the start-up file that signoff hands ngspice, or None."""
    folder = os.environ.get("SPICE_USERINIT_DIR")
    path = os.path.join(folder, ".spiceinit") if folder else None
    if not path or not os.path.isfile(path):
        return None
    with open(path, errors="replace") as handle:
        values = [number(m.group(1)) for line in handle if line.strip().lower().startswith(("option", ".option"))
                  for m in RELTOL.finditer(line)]
    return values[-1] if values else None


def netlist_reltol(lines, files):
    """The reltol that the netlist's .options lines leave and where it came from (the deck, an included file); a
    reltol anywhere else in the deck or those files fails."""
    value, source = None, None
    for name, body in [("the deck", lines)] + [(path, body) for path, body in files]:
        for statement in statements(body):
            code = statement.masked()
            if not RELTOL.search(code):
                continue
            word = head(statement)
            if name != "the deck" and statement.control:
                raise ChangeError("reltol is set in a control block of %s, which can't be changed there" % name)
            if word in (".options", ".option", ".opt") and not statement.control:
                for match in RELTOL.finditer(code):
                    value, source = number(match.group(1)), name
            elif not (statement.control and word in ("option", "options")):
                raise ChangeError("reltol in a statement not handled: %r" % code.strip()[:60])
    return value, source


def change_reltol(text, folder):
    lines = text.splitlines()
    value, source = netlist_reltol(lines, project_includes(text, folder))
    if value is None:
        value = startup_reltol()
        source = "the start-up file" if value is not None else None
    if value is None:
        value, source = DEFAULT_RELTOL, "ngspice's default"
    notes = []
    for statement in statements(lines):
        if statement.control and head(statement) in ("option", "options") and RELTOL.search(statement.masked()):
            code = statement.code()
            for match in reversed(list(RELTOL.finditer(statement.masked()))):
                old = number(match.group(1))
                code = code[:match.start(1)] + text_of(old * SCALE) + code[match.end(1):]
                notes.append("control-block reltol %s to %s" % (text_of(old), text_of(old * SCALE)))
            statement.write(code)
    line = ".options reltol=%s" % text_of(value * SCALE)
    ends = [k for k, text_line in enumerate(lines) if text_line.strip().lower() == ".end"]
    lines.insert(ends[-1] if ends else len(lines), line)
    notes.insert(0, "reltol %s (%s) to %s, a last '%s'" % (text_of(value), source, text_of(value * SCALE), line))
    return lines, "; ".join(notes)


# STEP LIMIT
def change_tmax(text, folder):
    lines = text.splitlines()
    limitless = "nostepsizelimit" in text.lower()
    notes = []
    for statement in statements(lines):
        word = head(statement)
        if not ((word == ".tran" and not statement.control) or (word == "tran" and statement.control)):
            continue
        masked = statement.masked()
        spans = [m.span() for m in re.finditer(r"\S+", masked)][1:]
        values = []
        for start, end in spans:
            try:
                values.append(number(masked[start:end]))
            except ChangeError:
                if masked[start:end].lower() != "uic":
                    raise ChangeError("tran field %r is not a number" % masked[start:end])
                break
        if not 2 <= len(values) <= 4:
            raise ChangeError("a tran with %d numbers: %r" % (len(values), masked.strip()[:60]))
        step, stop = values[0], values[1]
        begin = values[2] if len(values) > 2 else 0.0
        code = statement.code()
        if len(values) == 4:
            old, how = values[3], "given"
            start, end = spans[3]
            code = code[:start] + text_of(old * SCALE) + code[end:]
        else:
            whole = (stop - begin) / 50.0
            old = whole if limitless else min(step, whole)
            how = "ngspice's default"
            after = spans[len(values) - 1][1]
            added = (" 0" if len(values) == 2 else "") + " " + text_of(old * SCALE)
            code = code[:after] + added + code[after:]
        statement.write(code)
        notes.append("%s maximum step %s (%s) to %s" % (word, text_of(old), how, text_of(old * SCALE)))
    if not notes:
        raise ChangeError("no transient analysis to change")
    return lines, "; ".join(notes)


# STIMULUS 1 FS LATER
def closing(code, opening):
    """Index of the ) that closes the ( at opening."""
    depth = 0
    for k in range(opening, len(code)):
        if code[k] == "(":
            depth += 1
        elif code[k] == ")":
            depth -= 1
            if depth == 0:
                return k
    raise ChangeError("unclosed waveform: %r" % code.strip()[:60])


def delay_source(statement):
    """Delay one independent source's waveform by SHIFT; returns a note, or None for a source without one."""
    masked = statement.masked()
    found = list(WAVEFORM.finditer(masked))
    if not found:
        return None
    if len(found) > 1:
        raise ChangeError("two waveforms in one source: %r" % masked.strip()[:60])
    kind = found[0].group(1).lower()
    opening = found[0].end() - 1
    end = closing(masked, opening)
    code = statement.code()
    name = masked.split()[0]
    if kind == "pwl":
        levels = [level(word) for word in ARGUMENT.findall(masked[opening + 1:end])[1::2]]
        if len(set(levels)) <= 1:
            return None
        tail = masked[end + 1:]
        match = TD_WORD.search(tail)
        if match:
            start, stop = end + 1 + match.start(1), end + 1 + match.end(1)
            code = code[:start] + later(masked[start:stop]) + code[stop:]
            note = "%s PWL td %s to %s" % (name, masked[start:stop], later(masked[start:stop]))
        else:
            code = code[:end + 1] + " td=" + text_of(SHIFT) + code[end + 1:]
            note = "%s PWL td=%s" % (name, text_of(SHIFT))
        statement.write(code)
        return note
    if kind not in DELAY_ARGUMENT:
        raise ChangeError("a %s source has no delay to move: %s" % (kind.upper(), name))
    spans = [(opening + 1 + m.start(), opening + 1 + m.end()) for m in ARGUMENT.finditer(masked[opening + 1:end])]
    position, least = DELAY_ARGUMENT[kind]
    if len(spans) < least:
        raise ChangeError("%s: %s with %d arguments, too few to place a delay" % (name, kind.upper(), len(spans)))
    moved = [position] + ([4] if kind == "exp" and len(spans) > 4 else [])
    notes = []
    for index in sorted(moved, reverse=True):
        if index < len(spans):
            start, stop = spans[index]
            code = code[:start] + later(masked[start:stop]) + code[stop:]
            notes.append("delay %s to %s" % (masked[start:stop], later(masked[start:stop])))
        else:
            after = spans[-1][1]
            code = code[:after] + " " + text_of(SHIFT) + code[after:]
            notes.append("delay %s added" % text_of(SHIFT))
    statement.write(code)
    return "%s %s %s" % (name, kind.upper(), ", ".join(reversed(notes)))


def timed_statement(statement):
    """What in a statement follows the clock without being an independent source's waveform: 'behavioural' for a
    B, E or G source that reads time, 'other' for any other element or model that does, else None."""
    masked = statement.masked()
    word = head(statement)
    if statement.control or not word:
        return None
    if TIMED_MODELS.match(masked):
        return "other"
    if word.startswith(".") or not TIME_WORD.search(masked):
        return None
    return "behavioural" if word[0] in "beg" else "other"


def delay_statements(lines, label):
    """Delay every timed statement of lines (outside control blocks) by SHIFT, in place; the notes of what moved."""
    notes = []
    for statement in statements(lines):
        if statement.control:
            continue
        word = head(statement)
        timed = timed_statement(statement)
        if timed == "other":
            raise ChangeError("%s: a timed element not handled: %r" % (label, statement.masked().strip()[:60]))
        if timed == "behavioural":
            code = statement.code()
            for match in reversed(list(TIME_WORD.finditer(statement.masked()))):
                code = code[:match.start()] + "(time-%s)" % text_of(SHIFT) + code[match.end():]
            statement.write(code)
            notes.append("%s time - %s" % (statement.masked().split()[0], text_of(SHIFT)))
        elif word[:1] in "vi":
            note = delay_source(statement)
            if note:
                notes.append(note)
    return notes


def change_edge(text, folder):
    """A project file that the deck includes and that holds a timed statement is written into the deck in place of
    its .include line, delayed the same way, since the file itself can't be changed."""
    lines = text.splitlines()
    notes = delay_statements(lines, "the deck")
    inlined = {}
    for path, body in project_includes(text, folder):
        changed = list(body)
        found = delay_statements(changed, path)
        if found:
            if any(included(line, os.path.dirname(path)) for line in changed[1:]):
                raise ChangeError("%s holds a timed source and includes another file" % path)
            inlined[path] = (changed[1:], found)
    for path, (body, found) in inlined.items():
        places = [k for k, line in enumerate(lines) if included(line, folder) == path]
        if len(places) != 1:
            raise ChangeError("%s holds a timed source but is not included once by the deck itself" % path)
        lines[places[0]:places[0] + 1] = ["* %s, written in with its timed sources %s later" % (
            os.path.relpath(path, ROOT), text_of(SHIFT))] + body
        notes.append("%s written in: %s" % (os.path.relpath(path, ROOT), "; ".join(found)))
    if not notes:
        raise ChangeError("no source edge to move")
    return lines, "every timed source %s later: %s" % (text_of(SHIFT), "; ".join(notes))


APPLY = {"reltol": change_reltol, "tmax": change_tmax, "edge": change_edge}


def apply(change, text, folder):
    """(the changed deck text, a note of what was changed); a change that can't be made exactly fails."""
    if change not in APPLY:
        raise ChangeError("no change %r (%s)" % (change, ", ".join(CHANGES)))
    lines, note = APPLY[change](text, folder)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else ""), note


def is_transient(text):
    return any((head(s) == ".tran" and not s.control) or (head(s) == "tran" and s.control)
               for s in statements(text.splitlines()))


# THE HOOK IN sim.run_here
class Run:
    """One deck's run under make robust: its change (or none) and the note beside it."""

    def __init__(self, folder, change, listed):
        self.folder, self.change = folder, change if listed else BASELINE
        self.applied = "nothing"

    def apply(self, text):
        self.transient = is_transient(text)
        if self.change == BASELINE:
            return text
        try:
            text, self.applied = apply(self.change, text, self.folder)
        except ChangeError as error:
            self.write("change = %s\napplied = failed: %s\n" % (self.change, error))
            raise
        return text

    def note(self, code, cpu, output, failures):
        """Note one ngspice run: its exit code, CPU seconds, the failure texts that failures() finds in its log
        and the log's first line with one of them."""
        found = failures(output)
        stop = next((line.strip() for line in output.splitlines() if any(t in line.lower() for t in found)), "")
        self.write("change = %s\napplied = %s\ntransient = %d\nexit = %d\ncpu_s = %.3f\nfailures = %s\n"
                   "stop = %s\n" % (self.change, self.applied, self.transient, code, cpu, ", ".join(found) or "none",
                                    stop[:200] or "none"))

    def write(self, text):
        with open(os.path.join(self.folder, NOTE), "a") as handle:
            handle.write(text + "\n")


def from_environment(folder):
    """The Run that make robust names for a deck in folder, or None when no change is named."""
    change = os.environ.get(CHANGE_VARIABLE)
    if not change:
        return None
    if change != BASELINE and change not in CHANGES:
        raise ChangeError("%s=%s names no change (%s)" % (CHANGE_VARIABLE, change, ", ".join(CHANGES)))
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise ChangeError("%s is set outside signoff (no SIGNOFF_DIR)" % CHANGE_VARIABLE)
    listed = [d for d in os.environ.get(DECKS_VARIABLE, "").split(os.pathsep) if d]
    return Run(folder, change, deck_name(folder, run) in listed)


def deck_name(folder, run):
    """A deck's name in make robust: its folder relative to the bench's run folder."""
    return os.path.relpath(os.path.abspath(folder), os.path.abspath(run))


FIELDS = ("change", "applied", "transient", "exit", "cpu_s", "failures", "stop")


def read_note(path):
    """The runs noted in a robust.txt, as dicts of its fields; a missing, empty or garbled note fails. A change that
    could not be applied is noted with its change and applied fields alone."""
    if not os.path.isfile(path):
        raise ChangeError("no run note %s" % path)
    with open(path, errors="replace") as handle:
        blocks = [b for b in handle.read().split("\n\n") if b.strip()]
    if not blocks:
        raise ChangeError("empty run note %s" % path)
    runs = []
    for block in blocks:
        fields = {}
        for line in block.strip().splitlines():
            key, sep, value = line.partition(" = ")
            if not sep or key not in FIELDS or key in fields:
                raise ChangeError("%s: garbled line %r" % (path, line[:60]))
            fields[key] = value
        if set(fields) == {"change", "applied"} and fields["applied"].startswith("failed: "):
            runs.append(fields)
            continue
        if set(fields) != set(FIELDS):
            raise ChangeError("%s: a run noted without %s" % (path, ", ".join(sorted(set(FIELDS) - set(fields)))))
        try:
            fields["exit"], fields["transient"] = int(fields["exit"]), int(fields["transient"])
            fields["cpu_s"] = float(fields["cpu_s"])
        except ValueError:
            raise ChangeError("%s: garbled exit, transient or cpu_s" % path)
        if not fields["cpu_s"] >= 0 or fields["transient"] not in (0, 1):
            raise ChangeError("%s: garbled cpu_s or transient" % path)
        if fields["change"] != BASELINE and fields["change"] not in CHANGES:
            raise ChangeError("%s: change %r" % (path, fields["change"]))
        runs.append(fields)
    return runs
