import pytest

import perturb
import robust

DECK = ("* t\nV1 a 0 PULSE(0 1 1n 100p 100p 1n 5n)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 100n\nrusage all\n"
        ".endc\n.end\n")


def note_text(**fields):
    values = dict(change="none", applied="nothing", transient="1", exit="0", cpu_s="75.5", failures="none",
                  stop="none")
    values.update(fields)
    return "".join("%s = %s\n" % item for item in values.items()) + "\n"


def outcome_with(decks, figures=None, ended=True, reason=""):
    outcome = robust.Outcome("refloss", "typ", "baseline")
    outcome.decks, outcome.figures, outcome.ended, outcome.reason = decks, figures or {}, ended, reason
    return outcome


def noted(change="none", cpu=75.5, transient=1, exit=0, failures="none", stop="none"):
    return {"change": change, "applied": "nothing", "transient": transient, "exit": exit, "cpu_s": cpu,
            "failures": failures, "stop": stop}


def test_long_decks_are_transient_and_over_a_cpu_minute_summed_over_their_runs():
    outcome = outcome_with({"bias_low": [noted(cpu=76.8)], "warm_low": [noted(cpu=14.2)],
                            "retried": [noted(cpu=40.0), noted(cpu=30.0)], "ac": [noted(cpu=90.0, transient=0)]})
    assert robust.long_decks(outcome) == {"bias_low": 76.8, "retried": 70.0}


def test_a_deck_that_aborts_or_ran_without_its_change_misses():
    stop = "doAnalyses: TRAN:  Timestep too small; time = 1.666e-06"
    outcome = outcome_with({"a": [noted("edge")], "b": [noted("edge", exit=1, failures="timestep too small",
                                                                stop=stop)],
                            "c": [noted("none")], "e": [noted("edge"), noted("edge", exit=1)]})
    assert robust.deck_end(outcome, "a", "edge") == (True, "ran to its end")
    ended, text = robust.deck_end(outcome, "b", "edge")
    assert not ended and "1.666e-06" in text and "timestep too small" in text
    assert not robust.deck_end(outcome, "c", "edge")[0]
    assert not robust.deck_end(outcome, "e", "edge")[0]
    assert robust.deck_end(outcome, "missing", "edge")[1] == "not run"


@pytest.mark.parametrize("base, moved", [(23.79, 23.95), (23.95, 23.79)])
def test_a_figure_past_its_tolerance_misses_in_both_orders(base, moved):
    rows = robust.judge_figures("refloss", {"bias_low_lost_ns": base}, {"bias_low_lost_ns": moved})
    assert rows[0][4].startswith("moved")
    rows = robust.judge_figures("refloss", {"bias_low_lost_ns": base}, {"bias_low_lost_ns": base + 0.05})
    assert rows[0][4] == ""


@pytest.mark.parametrize("base, moved", [(3.59, 3.50), (3.50, 3.59)])
def test_a_relative_tolerance_misses_in_both_orders(base, moved):
    assert robust.judge_figures("loop", {"settle_bw_mhz": base}, {"settle_bw_mhz": moved})[0][4]
    assert not robust.judge_figures("loop", {"settle_bw_mhz": base}, {"settle_bw_mhz": base * 1.01})[0][4]


def test_counts_are_exact_and_a_figure_without_a_tolerance_or_a_value_misses():
    assert robust.judge_figures("refloss", {"hold_failures": 0}, {"hold_failures": 1})[0][4]
    assert robust.judge_figures("refloss", {"warm_low_cks0_edges": 3}, {"warm_low_cks0_edges": 2})[0][4]
    assert robust.judge_figures("refloss", {"new_figure": 1.0}, {"new_figure": 1.0})[0][4] == "no tolerance"
    assert robust.judge_figures("nobench", {"x_ns": 1.0}, {"x_ns": 1.0})[0][4] == "no tolerance"
    assert "missing" in robust.judge_figures("refloss", {"hold_failures": 0}, {})[0][4]
    assert "missing" in robust.judge_figures("refloss", {}, {"hold_failures": 0})[0][4]


LOCKDET_CI_FIGURES = (
    "as_v_per_rad", "sp_vpp_diff", "held_cm_min_v", "held_cm_max_v", "cks_edge_ps", "cks_skew_ps", "lock_sample_mv",
    "lock_sample_zero_mv", "trip_min_mv", "half_rate_mv", "lock_toggles", "flag_quiet", "count_to_flag",
    "flag_time_us", "refdet_flag_ns", "refdet_high_ns", "ckr_parked_edges", "refdet_false", "as_record_pct",
    "lock_sample_record_pct", "toggles_8p3mhz", "toggles_10mhz", "toggles_12p5mhz", "toggles_20mhz",
    "toggles_8p3mhz_best", "flag_10mhz", "flag_12p5mhz", "flag_20mhz", "flag_8p3mhz")


def test_every_figure_of_the_lockdet_ci_bench_has_a_tolerance():
    assert all(robust.tolerance("lockdet", name) is not None for name in LOCKDET_CI_FIGURES)
    assert all(str(robust.tolerance("lockdet", name)) == "0" for name in LOCKDET_CI_FIGURES
               if name.startswith(("toggles_", "flag_")) and not name.endswith("_us") or name == "count_to_flag")


@pytest.mark.parametrize("base, moved", [(10.30, 8.10), (8.10, 10.30)])
def test_a_lockdet_held_sample_past_its_step_error_misses_in_both_orders(base, moved):
    assert robust.judge_figures("lockdet", {"lock_sample_mv": base}, {"lock_sample_mv": moved})[0][4]
    assert not robust.judge_figures("lockdet", {"lock_sample_mv": base}, {"lock_sample_mv": base - 2.0})[0][4]
    assert robust.judge_figures("lockdet", {"trip_min_mv": base}, {"trip_min_mv": base + 4.3})[0][4]
    assert not robust.judge_figures("lockdet", {"trip_min_mv": base}, {"trip_min_mv": base + 4.0})[0][4]


@pytest.mark.parametrize("base, moved", [(0.782228, 0.782168), (0.782168, 0.782228)])
def test_the_count_deck_flag_time_past_its_step_error_misses_in_both_orders(base, moved):
    assert robust.judge_figures("lockdet", {"flag_time_us": base}, {"flag_time_us": moved})[0][4]
    assert not robust.judge_figures("lockdet", {"flag_time_us": base}, {"flag_time_us": base + 2.8e-5})[0][4]
    assert not robust.judge_figures("lockdet", {"flag_time_us": base}, {"flag_time_us": base - 2.8e-5})[0][4]


def test_bench_figures_from_its_log(tmp_path):
    with pytest.raises(robust.RobustError):
        robust.bench_figures(str(tmp_path))
    log = tmp_path / "command.log"
    log.write_text("warm_low: 14 s CPU\nbench failed: no REF\n")
    with pytest.raises(robust.RobustError):
        robust.bench_figures(str(tmp_path))
    log.write_text("hold_failures = 0\nwarm_low_lost_ns = 23.7887\nwarm_low_lost_ns = 23.8\n")
    with pytest.raises(robust.RobustError):
        robust.bench_figures(str(tmp_path))
    log.write_text("tank: 1.1 V pp\nhold_failures = 0\nwarm_low_lost_ns = 23.7887\n")
    assert robust.bench_figures(str(tmp_path)) == {"hold_failures": 0.0, "warm_low_lost_ns": 23.7887}


def test_signoff_verdict():
    ended, reason, names = robust.signoff_verdict(
        "refloss typ: hold_failures=0, warm_low_lost_ns=23.789\nrow refloss_hold, met\n", "refloss", "typ")
    assert ended and names == {"hold_failures", "warm_low_lost_ns"}
    ended, reason, _ = robust.signoff_verdict(
        "refloss typ: the command of bench refloss exited with 1: bench failed: x; see build/y\n", "refloss", "typ")
    assert not ended and reason == "the command of bench refloss exited with 1: bench failed: x"
    with pytest.raises(robust.RobustError):
        robust.signoff_verdict("refloss ss: hold_failures=0\n", "refloss", "typ")


def test_a_deck_without_its_note_fails(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "deck.sp").write_text(DECK)
    (tmp_path / "a" / perturb.NOTE).write_text(note_text())
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "deck.sp").write_text(DECK)
    (tmp_path / "b" / perturb.NOTE).write_text(note_text())
    assert set(robust.deck_notes(str(tmp_path))) == {"a", "b"}
    (tmp_path / "c").mkdir()
    (tmp_path / "c" / "deck.sp").write_text(DECK)
    with pytest.raises(robust.RobustError):
        robust.deck_notes(str(tmp_path))


def test_the_ci_benches_and_their_corners():
    chosen, left = robust.ci_benches(*robust.read_config(robust.CONFIG))
    chosen = dict(chosen)
    assert chosen["loop"] == ["typ", "ss", "ff"]
    assert chosen["fllacq"] == ["typ"]
    assert chosen["refloss"] == ["typ", "ss", "ff"]
    assert "settle" not in chosen
    assert {name for name, _ in left} == {"logic", "flow", "ldostart"}


def test_the_table_lists_a_miss_plainly():
    base = outcome_with({"bias_low": [noted(cpu=76.8)]}, {"hold_failures": 0, "bias_low_lost_ns": 23.78})
    results = {("refloss", "typ", "baseline"): base}
    for change in perturb.CHANGES:
        moved = {"hold_failures": 0, "bias_low_lost_ns": 23.78 + (0.3 if change == "edge" else 0.0)}
        run = outcome_with({"bias_low": [noted(change)]}, moved)
        results[("refloss", "typ", change)] = run
    text, misses = robust.record_text(results, [("refloss", ["typ"])], [], [4.0, 5.0], "c418e99", 2, False)
    assert misses == ["refloss at typ, edge: bias_low_lost_ns moved +0.3, past 0.1"]
    assert "This is a partial run" in text
    assert "| refloss/bias_low | typ | edge | 75.5 | ran to its end |" in text


def test_every_transient_deck_takes_the_change_and_a_short_one_that_aborts_misses():
    base = outcome_with({"bias_low": [noted(cpu=76.8)], "warm_low": [noted(cpu=14.2)],
                         "ac": [noted(cpu=3.0, transient=0)]}, {"hold_failures": 0})
    assert robust.transient_decks(base) == ["bias_low", "warm_low"]
    results = {("refloss", "typ", "baseline"): base}
    for change in perturb.CHANGES:
        short = noted(change, cpu=14.0, exit=1 if change == "tmax" else 0,
                      failures="timestep too small" if change == "tmax" else "none")
        results[("refloss", "typ", change)] = outcome_with({"bias_low": [noted(change)], "warm_low": [short]},
                                                           {"hold_failures": 0})
    _, misses = robust.record_text(results, [("refloss", ["typ"])], [], [4.0, 5.0], "c418e99", 2, False)
    assert len(misses) == 1 and misses[0].startswith("refloss/warm_low at typ, tmax: aborted (timestep too small")
