import os
import stat

import pytest

import sim

NETLIST = """* cells
.param unused_here = 1
.subckt inv a y vdd vss
XP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XN y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends inv
.subckt buf a y vdd vss
X1 a m vdd vss inv
X2 m
+ y vdd vss inv
.ends buf
.subckt other a y
R1 a y 1k
.ends other
"""

# A stand-in for ngspice: counts its runs in $FAKE_COUNT, writes a result and a waveform, and fails when the deck
# asks it to.
FAKE = """#!/bin/sh
echo run >> "$FAKE_COUNT"
if grep -q FAIL "$2"; then echo "Error on line 3"; exit 1; fi
echo "x = 1.5"
echo "0 1" > wave.txt
"""


def bench_place(tmp_path, monkeypatch, out, bench, corner, netlist=NETLIST):
    folder = tmp_path / out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / "header.spice").write_text("* %s\n.temp 27\n" % corner)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    return folder


def deck(folder, body="X1 in out vdd 0 buf\nV1 vdd 0 1.2\n"):
    return "* deck\n.include %s/header.spice\n.include %s/cells.spice\n%s.end\n" % (folder, folder, body)


def test_cache_folder_of_a_run_and_of_a_fault(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out" / "spec" / "model" / "ss"))
    assert sim.cache_folder() == str(tmp_path / "out" / "deckcache")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out" / "faults" / "slip" / "run" / "spec" / "model" / "ss"))
    assert sim.cache_folder() == str(tmp_path / "out" / "deckcache")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere" / "ss"))
    assert sim.cache_folder() is None
    monkeypatch.delenv("SIGNOFF_DIR")
    assert sim.cache_folder() is None


def test_input_follows_the_reached_cells_not_the_folder(monkeypatch, tmp_path):
    first = bench_place(tmp_path, monkeypatch, "a", "model", "ss")
    one = sim.deck_input(str(first / "run"), deck(first))
    second = bench_place(tmp_path, monkeypatch, "b", "loop", "ss", NETLIST.replace("R1 a y 1k", "R1 a y 2k"))
    assert sim.deck_input(str(second / "run"), deck(second)) == one
    third = bench_place(tmp_path, monkeypatch, "c", "loop", "ss", NETLIST.replace("w=0.5u", "w=0.6u"))
    assert sim.deck_input(str(third / "run"), deck(third)) != one
    fourth = bench_place(tmp_path, monkeypatch, "d", "loop", "ss")
    (fourth / "header.spice").write_text("* ss\n.temp 28\n")
    assert sim.deck_input(str(fourth / "run"), deck(fourth)) != one


def test_input_covers_named_files_and_the_folder(monkeypatch, tmp_path):
    folder = bench_place(tmp_path, monkeypatch, "a", "model", "ss")
    data = tmp_path / "stand_in.spice"
    data.write_text("* one\n")
    text = deck(folder, ".include %s\nX1 in out vdd 0 buf\n" % data)
    run = folder / "run"
    run.mkdir()
    before = sim.deck_input(str(run), text)
    data.write_text("* two\n")
    assert sim.deck_input(str(run), text) != before
    changed = sim.deck_input(str(run), text)
    (run / "pwl.txt").write_text("0 0\n")
    assert sim.deck_input(str(run), text) != changed


def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", "%s:%s" % (tools, os.environ["PATH"]))
    monkeypatch.setenv("FAKE_COUNT", str(tmp_path / "count"))
    return lambda: len((tmp_path / "count").read_text().split()) if (tmp_path / "count").exists() else 0


def test_a_second_deck_of_the_same_input_takes_the_first_run(monkeypatch, tmp_path):
    runs = fake_ngspice(tmp_path, monkeypatch)
    model = bench_place(tmp_path, monkeypatch, "out", "model", "ss")
    assert sim.run_deck(str(model / "scan"), deck(model)) == {"x": 1.5}
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out" / "faults" / "slip" / "run" / "spec" / "model" / "ss"))
    fault = tmp_path / "out" / "faults" / "slip" / "run" / "spec" / "model" / "ss"
    fault.mkdir(parents=True)
    (fault / "cells.spice").write_text(NETLIST.replace("R1 a y 1k", "R1 a y 9k"))
    (fault / "header.spice").write_text((model / "header.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(fault / "cells.spice"))
    assert sim.run_deck(str(fault / "scan"), deck(fault)) == {"x": 1.5}
    assert runs() == 1
    assert (fault / "scan" / "wave.txt").read_text() == "0 1\n"
    assert "model/ss/scan" in (fault / "scan" / sim.SHARED_NOTE).read_text()
    assert str(fault) in (fault / "scan" / "deck.sp").read_text()
    (fault / "cells.spice").write_text(NETLIST.replace("w=1u", "w=2u"))
    assert sim.run_deck(str(fault / "scan2"), deck(fault)) == {"x": 1.5}
    assert runs() == 2


def test_a_failed_run_fails_again_when_shared(monkeypatch, tmp_path):
    runs = fake_ngspice(tmp_path, monkeypatch)
    model = bench_place(tmp_path, monkeypatch, "out", "model", "ss")
    for name in ("op_0", "op_again"):
        with pytest.raises(sim.SimulationError, match="exit 1"):
            sim.run_deck(str(model / name), deck(model, "* FAIL\nX1 in out vdd 0 buf\n"))
    assert runs() == 1


def test_outside_signoff_every_deck_runs(monkeypatch, tmp_path):
    runs = fake_ngspice(tmp_path, monkeypatch)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    for name in ("one", "two"):
        assert sim.run_deck(str(tmp_path / name), "* deck\nR1 a 0 1\n.end\n") == {"x": 1.5}
    assert runs() == 2


def test_an_entry_without_its_note_is_made_again(monkeypatch, tmp_path):
    runs = fake_ngspice(tmp_path, monkeypatch)
    model = bench_place(tmp_path, monkeypatch, "out", "model", "ss")
    key = sim.hashlib.sha256(sim.deck_input(str(model / "scan"), deck(model)).encode()).hexdigest()
    half = tmp_path / "out" / "deckcache" / key
    half.mkdir(parents=True)
    (half / "wave.txt").write_text("stale\n")
    assert sim.run_deck(str(model / "scan"), deck(model)) == {"x": 1.5}
    assert runs() == 1 and (half / sim.SHARED_NOTE).exists() and (half / "wave.txt").read_text() == "0 1\n"
