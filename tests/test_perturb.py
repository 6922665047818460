import os
import re
import resource
import subprocess
import sys

import pytest

import perturb
import sim


def changed(change, text, folder):
    return perturb.apply(change, text, str(folder))


def run_ngspice(folder, text):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "deck.sp")
    with open(path, "w") as handle:
        handle.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def measured(output, name):
    found = re.findall(r"^%s\s*=\s*(\S+)" % name, output, re.MULTILINE)
    assert found, output[-2000:]
    return float(found[-1])


# RELTOL
def test_reltol_given_in_the_deck(tmp_path):
    text, note = changed("reltol", "* t\n.options method=trap reltol=1e-4\nR1 a 0 1k\n.tran 1p 1n\n.end\n", tmp_path)
    assert text.splitlines()[-2] == ".options reltol=9.5e-05"
    assert text.splitlines()[-1] == ".end"
    assert "1e-04" in note or "0.0001" in note


def test_reltol_default_when_the_deck_gives_none(tmp_path):
    text, note = changed("reltol", "* t\n.options method=trap\nR1 a 0 1k\n.tran 1p 1n\n.end\n", tmp_path)
    assert ".options reltol=0.00095" in text.splitlines()
    assert "ngspice's default" in note


def test_reltol_of_an_included_project_file_and_the_control_block(tmp_path, monkeypatch):
    monkeypatch.setattr(perturb, "ROOT", str(tmp_path))
    (tmp_path / "part.sp").write_text(".options reltol=2e-3\n")
    deck = ("* t\n.include %s\nR1 a 0 1k\n.control\noption reltol=4e-3\ntran 1p 1n\n.endc\n.end\n"
            % (tmp_path / "part.sp"))
    text, note = changed("reltol", deck, tmp_path)
    lines = text.splitlines()
    assert "option reltol=0.0038" in lines
    assert lines[-2] == ".options reltol=0.0019"
    assert str(tmp_path / "part.sp") in note


def test_reltol_from_the_start_up_file(tmp_path, monkeypatch):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\noption reltol=5e-4\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    text, _ = changed("reltol", "* t\nR1 a 0 1k\n.tran 1p 1n\n.end\n", tmp_path)
    assert ".options reltol=0.000475" in text.splitlines()


def test_reltol_in_a_form_not_handled_fails(tmp_path):
    with pytest.raises(perturb.ChangeError):
        changed("reltol", "* t\nR1 a 0 1k\n.control\nset reltol=1e-4\ntran 1p 1n\n.endc\n.end\n", tmp_path)
    with pytest.raises(perturb.ChangeError):
        changed("reltol", "* t\n.options reltol={tol}\nR1 a 0 1k\n.tran 1p 1n\n.end\n", tmp_path)


def test_reltol_reaches_ngspice(tmp_path):
    deck = "* t\n.options reltol=2e-3\nR1 a 0 1k\nV1 a 0 1\n.control\ntran 1n 10n\noption\n.endc\n.end\n"
    output = run_ngspice(str(tmp_path / "run"), changed("reltol", deck, tmp_path)[0])
    assert re.search(r"^reltol\s+\(current\)\s*=\s*0\.0019\s*$", output, re.MULTILINE), output


# STEP LIMIT
@pytest.mark.parametrize("line, expected", [
    (".tran 1p 10n 0 5p", ".tran 1p 10n 0 4.75e-12"),        # given
    (".tran 1p 10n", ".tran 1p 10n 0 9.5e-13"),              # default: tstep, under 10n / 50
    (".tran 1n 10n", ".tran 1n 10n 0 1.9e-10"),              # default: (tstop - tstart) / 50, under tstep
    (".tran 1n 12n 2n", ".tran 1n 12n 2n 1.9e-10"),          # tstart given, no tmax
    (".tran 10n 15u uic", ".tran 10n 15u 0 9.5e-09 uic"),    # uic kept at the end
    (".tran 1p 10n 0 5p ; a comment", ".tran 1p 10n 0 4.75e-12 ; a comment"),
])
def test_step_limit_on_a_dot_tran(tmp_path, line, expected):
    text, _ = changed("tmax", "* t\nR1 a 0 1k\n%s\n.end\n" % line, tmp_path)
    assert text.splitlines()[2] == expected


def test_step_limit_in_the_control_block_and_with_nostepsizelimit(tmp_path):
    text, note = changed("tmax", "* t\nR1 a 0 1k\n.control\ntran 1p 3.3605e-07 0 5e-11\n.endc\n.end\n", tmp_path)
    assert "tran 1p 3.3605e-07 0 4.75e-11" in text.splitlines()
    assert "given" in note
    text, _ = changed("tmax", "* t\nR1 a 0 1k\n.control\nset nostepsizelimit\ntran 1p 10n\n.endc\n.end\n",
                      tmp_path)
    assert "tran 1p 10n 0 1.9e-10" in text.splitlines()


def test_step_limit_without_a_transient_or_on_an_expression_fails(tmp_path):
    with pytest.raises(perturb.ChangeError):
        changed("tmax", "* t\nR1 a 0 1k\n.op\n.end\n", tmp_path)
    with pytest.raises(perturb.ChangeError):
        changed("tmax", "* t\nR1 a 0 1k\n.tran 1p {stop}\n.end\n", tmp_path)


def test_step_limit_reaches_ngspice(tmp_path):
    deck = ("* t\nV1 a 0 SIN(0 1 1e8)\nR1 a b 1k\nC1 b 0 1f\n.control\ntran 1n 100n 0 1n\nrusage all\n.endc\n"
            ".end\n")
    points = []
    for text in (deck, changed("tmax", deck, tmp_path)[0]):
        output = run_ngspice(str(tmp_path / ("run%d" % len(points))), text)
        points.append(measured(output, "Transient timepoints"))
    assert points[1] / points[0] == pytest.approx(1 / 0.95, rel=0.01)


# STIMULUS 1 FS LATER
def test_pulse_sin_and_exp_delays(tmp_path):
    deck = "\n".join([
        "* t",
        "V1 a 0 PULSE(0 1.2 1n 50p 50p 2.4n 5n)",
        "V2 b 0 PULSE(0 1.2)",
        "V3 c 0 SIN(0 0.015 3.7e+07)",
        "V4 d 0 SIN(1.2 0.025 5e7 2n 0 90)",
        "I5 e 0 EXP(0 1m 1n 1n 5n 1n)",
        "V6 f 0 DC 1.2 PULSE(0, 1.2, 1n, 50p)",
        ".tran 1p 10n",
        ".end", ""])
    text, note = changed("edge", deck, tmp_path)
    lines = text.splitlines()
    assert lines[1] == "V1 a 0 PULSE(0 1.2 1.000001e-09 50p 50p 2.4n 5n)"
    assert lines[2] == "V2 b 0 PULSE(0 1.2 1e-15)"
    assert lines[3] == "V3 c 0 SIN(0 0.015 3.7e+07 1e-15)"
    assert lines[4] == "V4 d 0 SIN(1.2 0.025 5e7 2.000001e-09 0 90)"
    assert lines[5] == "I5 e 0 EXP(0 1m 1.000001e-09 1n 5.000001e-09 1n)"
    assert lines[6] == "V6 f 0 DC 1.2 PULSE(0, 1.2, 1.000001e-09, 50p)"
    assert lines[7:] == [".tran 1p 10n", ".end"]
    assert note.count("1e-15") >= 1


def test_pwl_delay_over_continuation_lines_and_comments(tmp_path):
    deck = "\n".join([
        "* t",
        "VREF tone0 0 PWL(0 0 4e-10 -0.4 1e-09 -0.4",
        "+ 1.1e-09 0.4 3.5e-09 0.4) ; REF",
        "V_pg pg_drive 0 PWL(0 1.2)",
        "V_rst rst 0 PWL(0 0 1n 1.2) r=0 td=2n",
        ".tran 1p 10n",
        ".end", ""])
    lines = changed("edge", deck, tmp_path)[0].splitlines()
    assert lines[1] == "VREF tone0 0 PWL(0 0 4e-10 -0.4 1e-09 -0.4"
    assert lines[2] == "+ 1.1e-09 0.4 3.5e-09 0.4) td=1e-15 ; REF"
    assert lines[3] == "V_pg pg_drive 0 PWL(0 1.2)"                  # no edge, left alone
    assert lines[4] == "V_rst rst 0 PWL(0 0 1n 1.2) r=0 td=2.000001e-09"


def test_behavioural_time_and_an_included_stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(perturb, "ROOT", str(tmp_path))
    (tmp_path / "osc.spice").write_text(".subckt osc p\nBp p 0 V = sin(2*pi*1e9*time)\n.ends osc\n")
    (tmp_path / "cells.spice").write_text(".subckt load a\nR1 a 0 1k\n.ends load\n")
    deck = "\n".join([
        "* t",
        ".include %s" % (tmp_path / "cells.spice"),
        ".include %s" % (tmp_path / "osc.spice"),
        "BTP tp 0 V = 1.2 + 0.3 * u(time - 5e-10) * sin(4e10 * (time - 5e-10) + pwl(time, 0, 0, 1, 0))",
        "X1 p osc",
        ".tran 1p 10n",
        ".end", ""])
    lines = changed("edge", deck, tmp_path)[0].splitlines()
    assert lines[1] == ".include %s" % (tmp_path / "cells.spice")
    assert lines[2].startswith("* osc.spice, written in")
    assert lines[3:6] == [".subckt osc p", "Bp p 0 V = sin(2*pi*1e9*(time-1e-15))", ".ends osc"]
    assert lines[6] == ("BTP tp 0 V = 1.2 + 0.3 * u((time-1e-15) - 5e-10) * sin(4e10 * ((time-1e-15) - 5e-10) + "
                        "pwl((time-1e-15), 0, 0, 1, 0))")


@pytest.mark.parametrize("deck", [
    "* t\nV1 a 0 SFFM(0 1 1e9 2 1e6)\n.tran 1p 1n\n.end\n",          # no delay to move
    "* t\nV1 a 0 SIN(0 1)\n.tran 1p 1n\n.end\n",                     # too few arguments to place one
    "* t\nV1 a 0 1.2\nR1 a 0 1k\n.tran 1p 1n\n.end\n",              # no edge at all
    "* t\nR1 a 0 r={1k + time}\n.tran 1p 1n\n.end\n",               # a timed element of another kind
])
def test_edges_that_cannot_be_moved_fail(tmp_path, deck):
    with pytest.raises(perturb.ChangeError):
        changed("edge", deck, tmp_path)


def test_edge_reaches_ngspice_as_one_femtosecond(tmp_path):
    deck = ("* t\n.param late=3n\nV1 a 0 PWL(0 0 1n 0 1.1n 1)\nV2 b 0 PULSE(0 1 2n 100p 100p 1n 5n)\n"
            "V3 c 0 PULSE(0 {2*0.5} {late} 100p 100p 1n 5n)\nR1 a 0 1k\nR2 b 0 1k\nR3 c 0 1k\n.control\ntran 1p 4n\n"
            "meas tran ta when v(a)=0.5 rise=1\nmeas tran tb when v(b)=0.5 rise=1\nmeas tran tc when v(c)=0.5 rise=1\n"
            ".endc\n.end\n")
    text, _ = changed("edge", deck, tmp_path)
    assert "V3 c 0 PULSE(0 {2*0.5} {(late)+1e-15} 100p 100p 1n 5n)" in text.splitlines()
    times = []
    for text in (deck, text):
        output = run_ngspice(str(tmp_path / ("run%d" % len(times))), text)
        times.append([measured(output, name) for name in ("ta", "tb", "tc")])
    for before, after in zip(*times):
        assert after - before == pytest.approx(1e-15, abs=1e-18)


# THE HOOK AND ITS NOTES
DECK = ("* t\nV1 a 0 PULSE(0 1 1n 100p 100p 1n 5n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 100n\nrusage all\n"
        ".endc\n.end\n")


def test_the_hook_changes_listed_decks_alone_and_notes_each_run(tmp_path, monkeypatch):
    run = tmp_path / "spec" / "pump" / "typ"
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv(perturb.CHANGE_VARIABLE, "edge")
    monkeypatch.setenv(perturb.DECKS_VARIABLE, os.pathsep.join(["long", "other/deeper"]))
    for name in ("long", "short"):
        os.makedirs(run / name)
        assert sim.run_here(str(run / name), DECK) == {}
    assert "1.000001e-09" in (run / "long" / "deck.sp").read_text()
    assert (run / "short" / "deck.sp").read_text() == DECK
    long_note, short_note = [perturb.read_note(str(run / name / perturb.NOTE)) for name in ("long", "short")]
    assert [(n["change"], n["exit"], n["transient"], n["failures"]) for n in long_note] == [("edge", 0, 1, "none")]
    assert short_note[0]["change"] == "none" and short_note[0]["applied"] == "nothing"


def test_no_change_named_leaves_the_deck_and_writes_no_note(tmp_path, monkeypatch):
    monkeypatch.delenv(perturb.CHANGE_VARIABLE, raising=False)
    sim.run_here(str(tmp_path), DECK)
    assert (tmp_path / "deck.sp").read_text() == DECK
    assert not (tmp_path / perturb.NOTE).exists()


def test_a_change_that_cannot_be_applied_fails_the_deck_and_is_noted(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(perturb.CHANGE_VARIABLE, "edge")
    monkeypatch.setenv(perturb.DECKS_VARIABLE, ".")
    with pytest.raises(sim.SimulationError):
        sim.run_here(str(tmp_path), "* t\nV1 a 0 1\nR1 a 0 1k\n.tran 1p 1n\n.end\n")
    note = perturb.read_note(str(tmp_path / perturb.NOTE))
    assert note[0]["applied"].startswith("failed: no source edge")
    monkeypatch.setenv(perturb.CHANGE_VARIABLE, "stretch")
    with pytest.raises(sim.SimulationError):
        sim.run_here(str(tmp_path), DECK)


def test_cpu_seconds_are_the_runs_own_not_the_logs_elapsed_time(tmp_path, monkeypatch):
    # A busy process on the same core halves ngspice's share of it, so elapsed and CPU time differ by about 2.
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv(perturb.CHANGE_VARIABLE, "none")
    deck = ("* t\nV1 a 0 SIN(0 1 1e9)\nR1 a b 1k\nC1 b 0 1f\n.control\ntran 1p 300n 0 1p\nrusage all\n.endc\n"
            ".end\n")
    cores = os.sched_getaffinity(0)
    os.sched_setaffinity(0, {min(cores)})
    busy = subprocess.Popen([sys.executable, "-c", "while True: pass"])
    try:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        sim.run_here(str(tmp_path), deck)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    finally:
        busy.kill()
        busy.wait()
        os.sched_setaffinity(0, cores)
    spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    cpu = perturb.read_note(str(tmp_path / perturb.NOTE))[0]["cpu_s"]
    elapsed = measured((tmp_path / "ngspice.log").read_text(), r"Total analysis time \(seconds\)")
    assert cpu == pytest.approx(spent, abs=0.02)
    assert 0.1 < cpu < 0.75 * elapsed


def note_text(**fields):
    values = dict(change="none", applied="nothing", transient="1", exit="0", cpu_s="75.5", failures="none",
                  stop="none")
    values.update(fields)
    return "".join("%s = %s\n" % item for item in values.items()) + "\n"


def test_a_missing_empty_or_garbled_note_fails(tmp_path):
    path = tmp_path / perturb.NOTE
    with pytest.raises(perturb.ChangeError):
        perturb.read_note(str(path))
    for text in ("", "\n\n", note_text(cpu_s="fast"), note_text(exit="0.5"), note_text(change="wider"),
                 note_text().replace("stop = none\n", ""), note_text() + "cpu_s = 1\n", "change none\n"):
        path.write_text(text)
        with pytest.raises(perturb.ChangeError):
            perturb.read_note(str(path))
    path.write_text(note_text() + note_text(cpu_s="2.5"))
    assert [run["cpu_s"] for run in perturb.read_note(str(path))] == [75.5, 2.5]
