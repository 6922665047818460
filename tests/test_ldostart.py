import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))

import ldostart  # noqa: E402


def test_rises_interpolate_and_skip_a_start_above_the_level():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.7, 0.1, 0.2, 1.0, 0.0, 1.2]
    assert ldostart.rises(times, values, 0.6) == pytest.approx([2.5, 4.5])


def test_settle_time_is_the_first_point_of_the_last_stay_in_band():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.6, 2.45, 2.49, 2.5]
    assert ldostart.settle_time(times, values, 0.01) == 3.0
    assert ldostart.settle_time(times, [2.5] * 5, 0.01) == 0.0


def test_a_waveform_with_a_short_line_fails(tmp_path):
    path = tmp_path / "start.txt"
    path.write_text("0 0 0 0\n1e-9 2.5 1e-9\n")
    with pytest.raises(ValueError):
        ldostart.read_waveform(str(path))


def test_figures_from_a_waveform(tmp_path, monkeypatch, capsys):
    rows = [(0.0, 0.0, 0.7), (1e-6, 1.0, 0.0), (2e-6, 2.3, 1.2), (3e-6, 2.5, 1.2), (4e-6, 2.5, 1.2)]
    (tmp_path / "start.txt").write_text("".join("%g %g %g %g\n" % (t, v, t, p) for t, v, p in rows))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    ldostart.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["pg_delay_us"]) == pytest.approx(1.5)
    assert printed["pg_rises"] == "1"
    assert float(printed["settle_us"]) == pytest.approx(3.0)
    assert float(printed["settle_after_pg_us"]) == pytest.approx(1.5)
