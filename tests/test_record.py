import os
import sys
import types

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import record  # noqa: E402
import sim  # noqa: E402
from fake_run import HEADER, kit, run, write  # noqa: E402


def sums_of(corner, place):
    return record.corner_sums(place(corner))


# PATHS
def test_normalised_labels_whole_folders_only():
    places = [("/tmp/run/spec/x", "<run>"), ("/opt/pdk", "<kit>")]
    text = (".lib /opt/pdk/models/a.lib tt\n.include '/tmp/run/spec/x/h.spice'\n.include /opt/pdkx/b.lib\n"
            "/tmp/run/spec/x")
    assert record.normalised(text, places) == (".lib <kit>/models/a.lib tt\n.include '<run>/h.spice'\n"
                                               ".include /opt/pdkx/b.lib\n<run>")


def test_run_places_take_the_run_tree_but_never_the_project_or_the_kit(tmp_path, place, monkeypatch):
    corner = place(run(str(tmp_path), "sweep"))
    places = dict(record.run_places(corner))
    assert places[str(tmp_path / "sweep")] == record.RUN_LABEL
    assert places[corner.folder] == record.RUN_LABEL
    assert places[str(tmp_path / "kit")] == record.KIT_LABEL
    assert places[sim.ROOT] == record.PROJECT_LABEL
    lengths = [len(folder) for folder, _ in record.run_places(corner)]
    assert lengths == sorted(lengths, reverse=True)
    inside = types.SimpleNamespace(folder=os.path.join(sim.ROOT, "x", "spec"), header=corner.header,
                                   netlist=corner.netlist)
    monkeypatch.setenv("SPICE_USERINIT_DIR", os.path.join(sim.ROOT, "y"))
    assert dict(record.run_places(inside))[sim.ROOT] == record.PROJECT_LABEL


# HEADER, MODELS AND SIMULATOR
def test_header_text_writes_out_its_includes_from_labels(tmp_path, place):
    corner = place(run(str(tmp_path), "sweep"))
    text = record.header_text(corner.header, record.run_places(corner))
    assert text.splitlines() == [
        "* ss", ".lib <kit>/models/cornerMOS.lib mos_ss", ".lib '<kit>/models/cornerHBT.lib' hbt_typ",
        ".include <kit>/models/bondpad.lib", ".subckt bondpad PAD", ".ends bondpad",
        ".include <run>/extra.lib", ".param extra = 1", ".temp 125"]


def test_model_files_follow_each_section_and_include_once(tmp_path, place):
    corner = place(run(str(tmp_path), "sweep"))
    models = str(tmp_path / "kit" / "models")
    assert record.model_files(corner.header) == [os.path.join(models, name) for name in (
        "cornerMOS.lib", "mos_mod.lib", "mos_parm.lib", "mos_slow.lib", "cornerHBT.lib", "hbt_mod.lib",
        "bondpad.lib")] + [os.path.join(corner.folder, "extra.lib")]
    typical = place(run(str(tmp_path), "typ", process="tt", temp=27, corner_name="typ"))
    assert os.path.join(models, "mos_slow.lib") not in record.model_files(typical.header)


def test_two_runs_of_a_corner_agree_and_another_corner_does_not(tmp_path, place):
    sweep = sums_of(run(str(tmp_path), "sweep"), place)
    ci = sums_of(run(str(tmp_path), "tally-lock"), place)
    assert ci == sweep and set(sweep) == set(record.CORNER_SUMS)
    warm = sums_of(run(str(tmp_path), "warm", temp=27), place)
    assert [name for name in sweep if warm[name] != sweep[name]] == ["header"]
    typical = sums_of(run(str(tmp_path), "typical", process="tt"), place)
    assert [name for name in sweep if typical[name] != sweep[name]] == ["header", "models"]


def test_a_changed_model_file_or_compiled_model_moves_its_sum(tmp_path, place):
    corner = run(str(tmp_path), "sweep")
    before = sums_of(corner, place)
    write(str(tmp_path / "kit" / "models" / "mos_parm.lib"), ".param vth0 = 0.41\n")
    moved = sums_of(corner, place)
    assert [name for name in before if moved[name] != before[name]] == ["models"]
    write(str(tmp_path / "kit" / "osdi" / "r3_cmc.osdi"), "r3\0other")
    assert [name for name in before if sums_of(corner, place)[name] != moved[name]] == ["simulator"]


def test_missing_model_file_section_include_or_start_up_fails(tmp_path, place, monkeypatch):
    corner = run(str(tmp_path), "sweep")
    place(corner)
    os.remove(str(tmp_path / "kit" / "models" / "mos_slow.lib"))
    with pytest.raises(sim.SimulationError, match="mos_slow"):
        record.corner_sums(corner)
    kit(str(tmp_path / "kit"))
    write(corner.header, HEADER.format(corner="ss", kit=tmp_path / "kit", process="sf", run=corner.folder, temp=125))
    with pytest.raises(sim.SimulationError, match="mos_sf"):
        record.corner_sums(corner)
    write(corner.header, "* ss\n.include nowhere.lib\n")
    with pytest.raises(sim.SimulationError, match="nowhere"):
        record.corner_sums(corner)
    write(corner.header, "* ss\n.include header.spice\n")
    with pytest.raises(sim.SimulationError, match="includes itself"):
        record.header_text(corner.header, [])
    corner = run(str(tmp_path), "other")
    monkeypatch.delenv("SPICE_USERINIT_DIR")
    with pytest.raises(sim.SimulationError, match="SPICE_USERINIT_DIR"):
        record.corner_sums(corner)
    place(corner)
    write(os.path.join(corner.startup, ".spiceinit"), "set num_threads=1\n")
    with pytest.raises(sim.SimulationError, match="no compiled model"):
        record.corner_sums(corner)


def test_references_read_lib_include_and_quotes_but_not_section_heads():
    text = ".LIB mos_tt\n.lib \"a.lib\" tt\n.INC 'c.lib'\n* .include d.lib\n.include e.lib\n.endl\n"
    assert record.references(text) == [("lib", "a.lib", "tt"), ("include", "c.lib", None), ("include", "e.lib", None)]


# CONSTANTS
def test_constants_text_known_answer_sorted_and_plumbing_left_out():
    module = types.ModuleType("bench_x")
    module.__dict__.update(STEP=0.5, OFFSETS=(0.0, 0.5), PICK="fewest", TABLE={"b": 1, "a": [2, 3]},
                           NAMES={"y", "x"}, NOTHING=None, RECORD="/somewhere/record.md", RECORD_NOTE="# note",
                           SUMS_HEAD="| a | b |", helper=len, lower=3, Mixed=4, math=os)
    assert record.constants_text(module, "x") == ("x.NAMES = {'x', 'y'}\nx.NOTHING = None\nx.OFFSETS = (0.0, 0.5)\n"
                                                  "x.PICK = 'fewest'\nx.STEP = 0.5\n"
                                                  "x.TABLE = {'b': 1, 'a': [2, 3]}\n")
    assert record.constants_text(module, "x", leave_out=("NAMES", "TABLE")) == (
        "x.NOTHING = None\nx.OFFSETS = (0.0, 0.5)\nx.PICK = 'fewest'\nx.STEP = 0.5\n")
    assert record.constants_text(module, "x", names=("STEP",)) == "x.STEP = 0.5\n"


def test_constants_text_tells_a_changed_value_or_order():
    module = types.ModuleType("bench_x")
    module.OFFSETS = (0.0, 0.5)
    before = record.constants_text(module, "x")
    for value in ((0.5, 0.0), (0.0, 0.5, 1.0), [0.0, 0.5], (0.0, 0.25)):
        module.OFFSETS = value
        assert record.constants_text(module, "x") != before


def test_constants_text_of_two_modules_is_one_sorted_list():
    bench, decks = types.ModuleType("bench_x"), types.ModuleType("decks_x")
    bench.__dict__.update(STEP=0.5, T_REF=5e-9, deck_step=1)
    decks.__dict__.update(T_REF=5e-9, JUMP=1e-9, RECORD_FILES=("a",))
    assert record.constants_text((bench, decks), "x") == "x.JUMP = 1e-09\nx.STEP = 0.5\nx.T_REF = 5e-09\n"
    assert record.constants_text((decks, bench), "x") == record.constants_text((bench, decks), "x")
    assert record.constants_text((bench, decks), "x", names=("JUMP",)) == "x.JUMP = 1e-09\n"
    decks.T_REF = 4e-9
    with pytest.raises(sim.SimulationError, match="T_REF differs"):
        record.constants_text((bench, decks), "x")


def test_constants_text_of_an_unknown_type_or_a_missing_name_fails():
    module = types.ModuleType("bench_x")
    module.WHEN = object()
    with pytest.raises(sim.SimulationError, match="WHEN"):
        record.constants_text(module, "x")
    with pytest.raises(sim.SimulationError, match="GONE"):
        record.constants_text(module, "x", names=("GONE",))
