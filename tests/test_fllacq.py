import os
import sys
import types

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import fllacq  # noqa: E402
import record  # noqa: E402
import sim  # noqa: E402
import top  # noqa: E402
from fake_run import run  # noqa: E402

CORNER = types.SimpleNamespace(name="typ", vdd=1.2, vddh=3.3, folder="/nowhere", header="/nowhere/h",
                               netlist="/nowhere/n")
LINEAR = (6.4e9, 160e6, 0.0, 0.0)
NETLIST = "".join(".subckt %s A B\nC1 A B 1f   \n.ends %s\n" % (name, name) for name in fllacq.COVERED)
DECKS = {"acquisition": "deck one\n", "fit": "deck two\n", "vcodiv": "stand-in\n", "constants": "fllacq.X = 1\n"}
CORNER_SUMS = {name: record.sha256(name) for name in record.CORNER_SUMS}


# FIT
def test_cubic_fit_known_cubic():
    coefficients = (6.39e9, 160e6, -10e6, -70e6)
    freqs = [fllacq.frequency(coefficients, vi) for vi in fllacq.GRID]
    assert fllacq.cubic_fit(freqs) == pytest.approx(coefficients, rel=1e-9, abs=1.0)


def test_cubic_fit_falling_short_or_not_finite_fails():
    freqs = [fllacq.frequency(LINEAR, vi) for vi in fllacq.GRID]
    with pytest.raises(sim.SimulationError):
        fllacq.cubic_fit(freqs[::-1])
    with pytest.raises(sim.SimulationError):
        fllacq.cubic_fit(freqs[:2] + [freqs[1]] + freqs[3:])
    with pytest.raises(sim.SimulationError):
        fllacq.cubic_fit(freqs[:4])
    with pytest.raises(sim.SimulationError):
        fllacq.cubic_fit(freqs[:4] + [float("nan")])


def test_vi_for_and_slope_on_a_line():
    assert fllacq.vi_for(LINEAR, 6.4e9) == pytest.approx(1.25, abs=1e-9)
    assert fllacq.vi_for(LINEAR, 6.4e9 - 40e6) == pytest.approx(1.0, abs=1e-9)
    assert fllacq.slope_at_target(LINEAR) == pytest.approx(160e6, rel=1e-6)
    with pytest.raises(sim.SimulationError):
        fllacq.vi_for(LINEAR, 6.4e9 + 200e6)


# RUNS
def test_trace_difference_known_offset_and_tail():
    times = [k * 1e-9 for k in range(6001)]
    vi = [1.25] * len(times)
    stepped = [1.25 + (0.01 if t < 2e-6 else 0.001) for t in times]
    whole, tail = fllacq.trace_difference((times, vi), (times, stepped), LINEAR, 5e-6)
    assert whole == pytest.approx(1.6e6, rel=1e-6)
    assert tail == pytest.approx(0.16e6, rel=1e-6)
    assert fllacq.trace_difference((times, stepped), (times, vi), LINEAR, 5e-6) == pytest.approx((whole, tail))


def test_trace_difference_interpolates_the_second_run():
    times = [k * 1e-9 for k in range(6001)]
    coarse = times[::10]
    ramp = [1.0 + 0.1 * t / 6e-6 for t in times]
    assert fllacq.trace_difference((times, ramp), (coarse, ramp[::10]), LINEAR, 5e-6)[0] < 1.0


def test_trace_difference_short_garbled_or_out_of_range_fails():
    times = [k * 1e-9 for k in range(6001)]
    vi = [1.25] * len(times)
    with pytest.raises(sim.SimulationError):
        fllacq.trace_difference((times, vi), (times[:3000], vi[:3000]), LINEAR, 5e-6)
    with pytest.raises(sim.SimulationError):
        fllacq.trace_difference((times, vi), (times, vi[:-1]), LINEAR, 5e-6)
    with pytest.raises(sim.SimulationError):
        fllacq.trace_difference((times, vi), (times, vi[:-1] + [float("nan")]), LINEAR, 5e-6)
    with pytest.raises(sim.SimulationError):
        fllacq.trace_difference((times, vi), (times[::-1], vi), LINEAR, 5e-6)
    with pytest.raises(sim.SimulationError):
        fllacq.trace_difference((times, vi), (times, vi), LINEAR, 7e-6)
    with pytest.raises(sim.SimulationError):
        fllacq.trace_difference(([], []), (times, vi), LINEAR, 5e-6)


def test_run_statistics_known_log_and_missing_or_garbled_fail():
    log = ("Transient iterations = 38404\nTransient timepoints = 8087\nTotal analysis time (seconds) = 27.078\n"
           "Transient iterations for the last time point = 0\n")
    assert fllacq.run_statistics(log) == (pytest.approx(27.078), 38404)
    with pytest.raises(sim.SimulationError):
        fllacq.run_statistics("Transient iterations = 38404\n")
    with pytest.raises(sim.SimulationError):
        fllacq.run_statistics("Total analysis time (seconds) = 27.078\n")
    with pytest.raises(sim.SimulationError):
        fllacq.run_statistics(log.replace("= 38404", "= many"))
    with pytest.raises(sim.SimulationError):
        fllacq.run_statistics(log.replace("= 38404", "= 0"))


def test_run_met_at_both_limits():
    assert fllacq.run_met(3.2e-6, 0.003e6)
    assert fllacq.run_met(3.2e-6, -0.9e6)
    assert not fllacq.run_met(5.0e-6, 0.0)
    assert not fllacq.run_met(3.2e-6, -1.0e6)


def test_slower_side_later_settle_then_larger_error_in_both_orders():
    assert fllacq.slower_side({"above": (2.956e-6, 0.0007e6), "below": (3.164e-6, 0.0029e6)}) == "below"
    assert fllacq.slower_side({"above": (3.164e-6, 0.0029e6), "below": (2.956e-6, 0.0007e6)}) == "above"
    assert fllacq.slower_side({"above": (3.0e-6, -0.002e6), "below": (3.0e-6, 0.001e6)}) == "above"
    assert fllacq.slower_side({"above": (3.0e-6, 0.001e6), "below": (3.0e-6, -0.002e6)}) == "below"
    with pytest.raises(sim.SimulationError):
        fllacq.slower_side({"below": (3.0e-6, 0.0)})


def test_acquisition_deck_follows_its_settings():
    deck = fllacq.acquisition_deck(CORNER, LINEAR, 1.0)
    assert ".tran 1n 6.0u 0 %dp" % fllacq.STEP_PS in deck
    assert ".options method=trap xmu=0.45 trtol=%g\n" % fllacq.TRTOL in deck
    other = fllacq.acquisition_deck(CORNER, LINEAR, 1.0, (150, 7))
    assert ".tran 1n 6.0u 0 150p" in other and "trtol=7\n" in other


# SWEEP RECORD
def test_subckt_text_with_repeats_known_every_definition_and_trailing_blanks():
    assert record.subckt_text(NETLIST, "pfd", repeats=True) == ".subckt pfd A B\nC1 A B 1f\n.ends pfd\n"
    twice = NETLIST + ".SUBCKT coil_pi A B\nL1 A B 1n\n.ends\n"
    assert record.subckt_text(twice, "coil_pi", repeats=True) == (".subckt coil_pi A B\nC1 A B 1f\n.ends coil_pi\n"
                                                                ".SUBCKT coil_pi A B\nL1 A B 1n\n.ends\n")
    with pytest.raises(sim.SimulationError):
        record.subckt_text(twice, "coil_pi")


def test_subckt_text_with_repeats_missing_or_unended_fails():
    with pytest.raises(sim.SimulationError):
        record.subckt_text(NETLIST, "refdet", repeats=True)
    with pytest.raises(sim.SimulationError):
        record.subckt_text(".subckt pfd A B\nC1 A B 1f\n.subckt lpf A\n.ends lpf\n", "pfd", repeats=True)
    with pytest.raises(sim.SimulationError):
        record.subckt_text(".subckt pfd A B\nC1 A B 1f\n", "pfd", repeats=True)


def test_netlist_sums_follow_one_block_and_each_deck():
    sums = fllacq.netlist_sums(NETLIST, DECKS)
    assert set(sums) == set(fllacq.COVERED) | set(fllacq.DECKS)
    for name in ("lpf", "vco"):
        moved = fllacq.netlist_sums(NETLIST.replace(".subckt %s A B\nC1 A B 1f" % name,
                                                    ".subckt %s A B\nC1 A B 2f" % name), DECKS)
        assert [key for key in sums if sums[key] != moved[key]] == [name]
        with pytest.raises(sim.SimulationError, match="%s no longer match" % name):
            fllacq.check_sums(sums, moved, "typ")
    for name in fllacq.DECKS:
        other = fllacq.netlist_sums(NETLIST, dict(DECKS, **{name: "other\n"}))
        assert [key for key in sums if sums[key] != other[key]] == [name]


def test_check_sums_pass_on_a_match_and_name_what_differs():
    sums = fllacq.netlist_sums(NETLIST, DECKS)
    fllacq.check_sums(dict(sums), sums, "typ")
    with pytest.raises(sim.SimulationError, match="pfd no longer match"):
        fllacq.check_sums(dict(sums, pfd="0" * 64), sums, "typ")
    short = dict(sums)
    del short["vcodiv"]
    with pytest.raises(sim.SimulationError, match="vcodiv"):
        fllacq.check_sums(short, sums, "typ")


def test_deck_code_has_no_include_and_follows_the_step(monkeypatch):
    decks = fllacq.deck_code(CORNER, 3)
    assert set(decks) == set(fllacq.DECKS)
    assert all(".include" not in text.lower() for text in decks.values())
    assert decks["fit"].count("vco band 3") == len(fllacq.GRID)
    assert fllacq.deck_code(CORNER, 3) == decks
    assert fllacq.deck_code(CORNER, 2)["fit"] != decks["fit"]
    for name, changed in (("STEP_PS", fllacq.STEP_PS + 50), ("TRTOL", fllacq.TRTOL + 1)):
        with monkeypatch.context() as patch:
            patch.setattr(fllacq, name, changed)
            assert fllacq.deck_code(CORNER, 3)["acquisition"] != decks["acquisition"]


@pytest.mark.parametrize("module, name, value", [
    ("fllacq", "OFFSET_HZ", 40e6),
    ("fllacq", "BAND_HZ", 2e6),
    ("fllacq", "SETTLE_LIMIT_S", 6e-6),
    ("fllacq", "MEAN_US", 0.5),
    ("fllacq", "REFERENCE", (100, 10)),
    ("fllacq", "SIDES", (("below", -1), ("above", 1))),
    ("fllacq", "GRID", [0.5, 0.9, 1.25, 1.6, 2.0]),
    ("vco", "VI_HIGH", 1.9),
])
def test_a_changed_sweep_constant_fails_the_check(monkeypatch, module, name, value):
    netlist = fllacq.netlist_sums(NETLIST, DECKS)
    before = dict(netlist, constants=record.sha256(fllacq.deck_code(CORNER, 3)["constants"]))
    monkeypatch.setattr({"fllacq": fllacq, "vco": top}[module], name, value)
    after = dict(netlist, constants=record.sha256(fllacq.deck_code(CORNER, 3)["constants"]))
    assert [key for key in before if before[key] != after[key]] == ["constants"]
    with pytest.raises(sim.SimulationError, match="constants no longer match"):
        fllacq.check_sums(before, after, "typ")


def test_constants_leave_out_the_record_and_the_solver_order(monkeypatch):
    before = fllacq.deck_code(CORNER, 3)["constants"]
    assert "fllacq.OFFSET_HZ = 50000000.0\n" in before and "vco.VI_LOW = 0.5\n" in before
    assert "RECORD" not in before and "_HEAD" not in before and "SETTINGS_ORDER" not in before
    monkeypatch.setattr(fllacq, "RECORD_NOTE", "# another note")
    monkeypatch.setitem(top.SETTINGS_ORDER, "typ", ("sparse",))
    assert fllacq.deck_code(CORNER, 3)["constants"] == before


def section(runs=None, ci_side=("below", 3.164), corner_name="typ", sums=None):
    sums = sums or dict(fllacq.netlist_sums(NETLIST, DECKS), **CORNER_SUMS)
    bench, reference = fllacq.bench_settings(), fllacq.REFERENCE
    if runs is None:
        runs = [("above", "bench", bench, 1.6436, 2.956e-6, 0.0007e6, 300.0, 390000),
                ("above", "reference", reference, 1.6436, 2.956e-6, 0.0007e6, 340.0, 430000),
                ("below", "bench", bench, 0.9937, 3.164e-6, 0.0029e6, 310.0, 395000),
                ("below", "reference", reference, 0.9937, 3.164e-6, 0.0029e6, 350.0, 435000)]
    moved = {"above": (0.0, 0.0, 0.1e6, 0.001e6), "below": (-0.02e-6, 0.0001e6, 0.3e6, 0.002e6)}
    freqs = [6.2941e9, 6.3345e9, 6.3884e9, 6.4498e9, 6.4765e9]
    return sums, fllacq.render_section(corner_name, "a" * 40, [], sums, 3, freqs, 162.68e6, runs, moved, ci_side)


BENCH_DECK = " | bench | %d | %g |" % fllacq.bench_settings()


def test_record_round_trip_known_answer(tmp_path):
    path = str(tmp_path / "record.md")
    sums, lines = section()
    fllacq.write_record(path, "typ", lines)
    record = fllacq.read_record(path, "typ")
    assert record == {"sums": sums, "band": 3, "side": "below"}
    text = open(path).read()
    assert text.startswith("# Helper-loop acquisition sweep\n")
    assert "| below" + BENCH_DECK + " 0.9937 | 3.164 | 0.0029 | 310 | 395000 | met |" in text
    assert "| below | reference | %d | %g | 0.9937 | 3.164 | 0.0029 | 350 | 435000 | met |" % fllacq.REFERENCE in text
    assert "| below | -0.020 | +0.0001 | 0.300 | 0.0020 |" in text
    assert "Run on commit " + "a" * 40 in text


def test_record_keeps_other_corners_in_order(tmp_path):
    path = str(tmp_path / "record.md")
    fllacq.write_record(path, "ss", section(corner_name="ss")[1])
    fllacq.write_record(path, "typ", section()[1])
    fllacq.write_record(path, "typ", section()[1])
    text = open(path).read()
    assert text.index("## typ") < text.index("## ss")
    assert text.count("## typ") == 1


def test_record_missing_file_or_corner_fails(tmp_path):
    with pytest.raises(sim.SimulationError):
        fllacq.read_record(str(tmp_path / "none.md"), "typ")
    path = str(tmp_path / "record.md")
    fllacq.write_record(path, "typ", section()[1])
    with pytest.raises(sim.SimulationError):
        fllacq.read_record(path, "ff")


def test_record_with_a_failed_or_missed_run_fails(tmp_path):
    bench, reference = fllacq.bench_settings(), fllacq.REFERENCE
    path = str(tmp_path / "record.md")
    failed = [("above", "bench", bench, 1.6436, "ngspice failed in acquire_above | timestep too small"),
              ("below", "bench", bench, 0.9937, 3.164e-6, 0.0029e6, 310.0, 395000)]
    fllacq.write_record(path, "typ", section(failed, None)[1])
    assert "| above" + BENCH_DECK + " 1.6436 | failed: ngspice failed in acquire_above / timestep too small |" in open(
        path).read()
    with pytest.raises(sim.SimulationError, match="from above missed"):
        fllacq.read_record(path, "typ")
    missed = [("above", "bench", bench, 1.6436, 5.2e-6, 0.0007e6, 300.0, 390000),
              ("below", "bench", bench, 0.9937, 3.164e-6, 0.0029e6, 310.0, 395000)]
    fllacq.write_record(path, "typ", section(missed, ("above", 5.2))[1])
    with pytest.raises(sim.SimulationError, match="from above missed"):
        fllacq.read_record(path, "typ")
    reference_missed = [("above", "bench", bench, 1.6436, 2.9e-6, 0.0007e6, 300.0, 390000),
                        ("above", "reference", reference, 1.6436, 5.2e-6, 0.0007e6, 300.0, 390000),
                        ("below", "bench", bench, 0.9937, 3.164e-6, 0.0029e6, 310.0, 395000)]
    fllacq.write_record(path, "typ", section(reference_missed)[1])
    assert fllacq.read_record(path, "typ")["side"] == "below"


@pytest.mark.parametrize("old, new", [
    ("| lpf | ", "| lpf | 0"),
    ("| lpf | ", "| lpf | xyz"),
    ("| lpf | ", "| pfd | "),
    ("| vcodiv | ", "| stand-in | "),
    ("| 3 | 6.2941", "| 9 | 6.2941"),
    ("| 3 | 6.2941", "| three | 6.2941"),
    ("| below" + BENCH_DECK, "| below | bench | 175 | 7 |"),
    ("| below" + BENCH_DECK, "| below | mine" + BENCH_DECK[8:]),
    ("| below" + BENCH_DECK, "| under" + BENCH_DECK),
    ("| below" + BENCH_DECK + " 0.9937 | 3.164 |", "| below" + BENCH_DECK + " 0.9937 | soon |"),
    ("| below" + BENCH_DECK + " 0.9937 | 3.164 | 0.0029 | 310 | 395000 | met |\n", ""),
    ("| above" + BENCH_DECK + " 1.6436 | 2.956 |", "| above" + BENCH_DECK + " 1.6436 | 5.956 |"),
    ("| above" + BENCH_DECK + " 1.6436 | 2.956 | 0.0007 | 300 | 390000 | met |\n",
     "| above" + BENCH_DECK + " 1.6436 | 2.956 | 0.0007 | 300 | 390000 | met |\n| above" + BENCH_DECK +
     " 1.6436 | 2.956 | 0.0007 | 300 | 390000 | met |\n"),
    ("| below | 3.164 |", "| above | 2.956 |"),
    ("| below | 3.164 |", "| sideways | 3.164 |"),
    ("| below | 3.164 |\n", ""),
    (fllacq.CI_HEAD + "\n|---|---|", fllacq.CI_HEAD),
    (fllacq.SUMS_HEAD, "| netlist | checksum |"),
    ("| constants | ", "| constant | "),
    ("| header | ", "| header | 1"),
    ("| models | ", "| models | 0"),
    ("| simulator | ", "| ngspice | "),
])
def test_record_garbled_section_fails(tmp_path, old, new):
    path = str(tmp_path / "record.md")
    fllacq.write_record(path, "typ", section()[1])
    text = open(path).read()
    assert old in text
    with open(path, "w") as handle:
        handle.write(text.replace(old, new, 1))
    with pytest.raises(sim.SimulationError):
        fllacq.read_record(path, "typ")


def test_the_committed_record_reads():
    record = fllacq.read_record(fllacq.RECORD, "typ")
    assert record["side"] in dict(fllacq.SIDES)
    assert 0 <= record["band"] < 8


# THE CHECK ON A RUN
def test_check_passes_an_unchanged_run_in_another_folder_and_fails_each_change(tmp_path, place, monkeypatch):
    path = str(tmp_path / "record.md")
    sweep = place(run(str(tmp_path), "fllacq-sweep-typ", "tt", 27, "typ", NETLIST))
    sums = fllacq.current_sums(sweep, 3)
    assert set(sums) == set(fllacq.COVERED + fllacq.DECKS + record.CORNER_SUMS)
    fllacq.write_record(path, "typ", section(sums=sums)[1])
    recorded = fllacq.read_record(path, "typ")
    assert recorded["band"] == 3
    ci = place(run(str(tmp_path), "tally-lock", "tt", 27, "typ", NETLIST))
    fllacq.check_sums(recorded["sums"], fllacq.current_sums(ci, 3), "typ")

    hot = place(run(str(tmp_path), "hot", "tt", 125, "typ", NETLIST))
    with pytest.raises(sim.SimulationError, match="header no longer match"):
        fllacq.check_sums(recorded["sums"], fllacq.current_sums(hot, 3), "typ")
    oscillator = NETLIST.replace(".subckt vco A B\nC1 A B 1f", ".subckt vco A B\nC1 A B 1.1f")
    with pytest.raises(sim.SimulationError, match="vco no longer match"):
        fllacq.check_sums(recorded["sums"], fllacq.current_sums(place(run(str(tmp_path), "vco", "tt", 27, "typ",
                                                                           oscillator)), 3), "typ")
    monkeypatch.setattr(fllacq, "OFFSET_HZ", 40e6)
    with pytest.raises(sim.SimulationError, match="constants no longer match"):
        fllacq.check_sums(recorded["sums"], fllacq.current_sums(ci, 3), "typ")
