import os
import stat
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import sim  # noqa: E402

# A stand-in for ngspice: counts its runs in $FAKE_COUNT, writes a result, and fails when the deck asks it to.
FAKE = """#!/bin/sh
echo run >> "$FAKE_COUNT"
if grep -q FAIL "$2"; then echo "Error on line 3"; exit 1; fi
echo "x = 1.5"
"""


def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE)
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", "%s:%s" % (tools, os.environ["PATH"]))
    monkeypatch.setenv("FAKE_COUNT", str(tmp_path / "count"))
    return lambda: len((tmp_path / "count").read_text().split()) if (tmp_path / "count").exists() else 0


def sign_off_place(tmp_path, monkeypatch):
    """A bench's run folder laid out as signoff lays it out."""
    folder = tmp_path / "out" / "spec" / "model" / "ss"
    folder.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def test_every_deck_runs_in_its_own_folder(monkeypatch, tmp_path):
    runs = fake_ngspice(tmp_path, monkeypatch)
    folder = sign_off_place(tmp_path, monkeypatch)
    for name in ("one", "two"):
        assert sim.run_deck(str(folder / name), "* deck\nR1 a 0 1\n.end\n") == {"x": 1.5}
        assert (folder / name / "deck.sp").read_text() == "* deck\nR1 a 0 1\n.end\n"
    assert runs() == 2
    assert sorted(os.listdir(tmp_path / "out")) == ["spec"]


def test_a_failed_run_fails_every_time(monkeypatch, tmp_path):
    runs = fake_ngspice(tmp_path, monkeypatch)
    folder = sign_off_place(tmp_path, monkeypatch)
    for name in ("op_0", "op_again"):
        with pytest.raises(sim.SimulationError, match="exit 1"):
            sim.run_deck(str(folder / name), "* deck\n* FAIL\nR1 a 0 1\n.end\n")
    assert runs() == 2
