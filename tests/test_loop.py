import math
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nunquant import loop

ROOT = Path(__file__).resolve().parents[1]
NTF, PUBLISHED = loop.read_table()
RECOMPUTED = {eld: loop.solve(NTF, eld) for eld in loop.ELDS}
# the values that impulse-response matching cannot bring within the bar (loop document, ELD 0 row)
MISSES = {(0.0, "k2"): "5.2 % away; not explained by rounding, resonator order or pulse shape",
          (0.0, "k4"): "3.3 % away; within the range that the NTF's printed digits allow"}


def published_cases():
    cases = []
    for eld, values in sorted(PUBLISHED.items()):
        for name in values:
            reason = MISSES.get((eld, name))
            marks = [pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")] if reason else []
            cases.append(pytest.param(eld, name, id=f"eld{eld:g}-{name}", marks=marks))
    return cases


@pytest.mark.parametrize("eld, name", published_cases())
def test_published_value_within_the_bar(eld, name):
    entry = loop.Entry(eld, name, RECOMPUTED[eld].value(name), PUBLISHED[eld][name])
    assert entry.passes(), f"ELD {eld:g} {name}: {entry.value:.5f} against {entry.published}, {entry.error_percent:.2f} %"


def test_the_table_holds_sixteen_values_and_two_misses():
    entries = loop.compare(RECOMPUTED, PUBLISHED)
    assert len(entries) == 16
    assert {(e.eld, e.name) for e in entries if not e.passes()} == set(MISSES)


@pytest.mark.parametrize("eld", loop.ELDS)
def test_each_row_gives_the_ntf_back(eld):
    b, rest = loop.ntf_denominator(RECOMPUTED[eld], NTF)
    assert b == pytest.approx(NTF.b, abs=1e-8)
    assert rest < 1e-9


def test_the_fast_loop_keeps_the_ideal_poles_and_a_zero_at_minus_a():
    fast = RECOMPUTED[1.5]
    check = loop.check_ntf(fast, NTF)
    assert check.zero == pytest.approx(-fast.a, abs=1e-6)
    assert check.pole_error < 1e-6 and check.clearance > 0.5
    # a wrong a leaves the zero at -a by construction but adds a fifth pole
    with pytest.raises(loop.LoopError, match="has 5 poles, NTF_ideal 4"):
        loop.check_ntf(loop.Coefficients(1.5, fast.k, fast.a * 1.1), NTF)
    with pytest.raises(loop.LoopError, match="has 6 poles, NTF_ideal 4"):
        loop.check_ntf(loop.Coefficients(1.5, (fast.k[0] * 1.02, *fast.k[1:]), fast.a), NTF)
    # at ELD 0 the pole count stays, and a 2 % error in k1 moves the poles; at ELD 0.5 it adds one
    for eld, message in ((0.0, "poles are not those of NTF_ideal"), (0.5, "has 5 poles, NTF_ideal 4")):
        assert loop.check_ntf(RECOMPUTED[eld], NTF).zero is None
        k = RECOMPUTED[eld].k
        with pytest.raises(loop.LoopError, match=message):
            loop.check_ntf(loop.Coefficients(eld, (k[0], k[1] * 1.02, *k[2:])), NTF)
    # by hand, a is the second sample of L(z): b1 less the sum of the zero polynomial's z^-1 terms
    assert fast.a == pytest.approx(NTF.b[1] + 2 * math.cos(NTF.w1) + 2 * math.cos(NTF.w2), rel=1e-9)


def test_just_past_the_bar_fails():
    assert not loop.Entry(0.5, "k1", 1.0201, 1.0).passes()
    assert not loop.Entry(0.5, "k1", 0.9799, 1.0).passes()
    assert loop.Entry(0.5, "k1", 1.0199, 1.0).passes()
    assert not loop.Entry(0.0, "k0", 1e-9, 0.0).passes()


def test_the_larger_error_is_picked_in_either_order():
    small, large = loop.Entry(0.5, "k1", 1.01, 1.0), loop.Entry(1.5, "k3", 0.95, 1.0)
    assert loop.worst([small, large]) is large
    assert loop.worst([large, small]) is large
    with pytest.raises(loop.LoopError):
        loop.worst([])


def test_a_dropped_dac_inversion_is_refused():
    for eld in loop.ELDS:
        with pytest.raises(loop.LoopError, match="negative coefficients"):
            loop.solve(NTF, eld, inversion=1.0)


def test_delays_outside_each_loop_are_refused():
    with pytest.raises(loop.LoopError, match="needs the fast loop"):
        loop.solve(NTF, 1.5, fast_loop=False)
    with pytest.raises(loop.LoopError, match="between 1 and 2"):
        loop.solve(NTF, 0.5, fast_loop=True)
    with pytest.raises(loop.LoopError, match="at least 0"):
        loop.solve(NTF, -0.1)


GOOD = (ROOT / "tests/fixtures/coefficient_table.toml").read_text()


@pytest.mark.parametrize("text, message", [
    ("[ntf\nb = 1", "not a readable TOML table"),
    (GOOD.replace("[ntf]", "[zeros]"), r"no \[ntf\] section"),
    (GOOD.replace("b = [1, -2.634, 2.757, -1.332, 0.248]", "b = [1, -2.634, 2.757, -1.332]"), "five numbers"),
    (GOOD.replace("w2 = 0.109", 'w2 = "0.109"'), "w2 is not a finite number"),
    (GOOD.replace("k4 = 0.031\n", ""), "ELD 0.5 has no k4"),
    (GOOD.replace("eld = 1.5", "eld = 0.5"), "ELD 0.5 is given twice"),
    (GOOD.replace("a = 1.352", "a = 1.352\nb = 2"), "unknown entries b"),
])
def test_a_garbled_table_fails_clearly(tmp_path, text, message):
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(loop.LoopError, match=message):
        loop.read_table(path)


def test_a_missing_table_fails_and_nothing_is_written(tmp_path):
    outputs = [tmp_path / "loop.toml", tmp_path / "loop.md"]
    result = subprocess.run([sys.executable, "-m", "nunquant", "loop", "--table", str(tmp_path / "none.toml"),
                             "--coefficients", str(outputs[0]), "--doc", str(outputs[1])],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2
    assert "no such coefficient table" in result.stderr and "nothing written" in result.stderr
    assert not any(path.exists() for path in outputs)


def test_the_cutter_refuses_a_copy_without_the_table(tmp_path):
    copy = tmp_path / "copy.txt"
    copy.write_text("TABLE II\nsomething else\n")
    result = subprocess.run([sys.executable, "tools/cut_coefficient_table.py", str(copy), str(tmp_path / "out.toml")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "no line 'TABLE I'" in result.stderr
    assert not (tmp_path / "out.toml").exists()


def test_the_committed_step_files_are_current(tmp_path):
    """The coefficients must equal a fresh run; the study figures may move by a grid step between library versions."""
    made, doc = tmp_path / "loop.toml", tmp_path / "loop.md"
    result = subprocess.run([sys.executable, "-m", "nunquant", "loop", "--coefficients", str(made), "--doc", str(doc)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    fresh, committed = tomllib.loads(made.read_text()), tomllib.loads((ROOT / "design/loop.toml").read_text())
    for new, old in zip(fresh["coefficients"], committed["coefficients"], strict=True):
        assert {k: v for k, v in new.items() if k != "residual"} == pytest.approx(
            {k: v for k, v in old.items() if k != "residual"}, abs=1e-7)
    for new, old in zip(fresh["study"]["loop"], committed["study"]["loop"], strict=True):
        assert new["peak_sqnr_db"] == pytest.approx(old["peak_sqnr_db"], abs=1.5)
        assert new["largest_without_overload"] == pytest.approx(old["largest_without_overload"], abs=0.03)
        assert new["largest_bounded"] == pytest.approx(old["largest_bounded"], abs=0.03)
    table = [line for line in doc.read_text().splitlines() if line.startswith("| 0") or line.startswith("| 1.5 |")]
    committed_doc = (ROOT / "doc/loop.md").read_text().splitlines()
    coefficient_rows = [line for line in table if line.count("|") == 7]
    assert coefficient_rows and all(line in committed_doc for line in coefficient_rows)
    assert "ELD 0 k2, ELD 0 k4" in result.stdout


def test_the_paper_figures_are_read_and_a_missing_one_fails(tmp_path):
    figures = loop.read_paper_figures()
    assert set(figures) == {"noise_increase", "stable_amplitude_conventional", "stable_amplitude_fast_loop"}
    path = tmp_path / "table.toml"
    path.write_text(GOOD.replace("stable_amplitude_fast_loop", "stable_fast"))
    with pytest.raises(loop.LoopError, match="has no stable_amplitude_fast_loop"):
        loop.read_paper_figures(path)
    path.write_text(GOOD.split("[figures]")[0])
    with pytest.raises(loop.LoopError, match=r"no \[figures\] section"):
        loop.read_paper_figures(path)


def test_the_rounding_ranges_hold_the_central_values():
    central = RECOMPUTED[0.0].as_dict()
    for name, (low, high) in loop.rounding_range(NTF, 0.0).items():
        assert low < central[name] < high
    b, low, high = loop.published_denominator_range(NTF, 0.0, PUBLISHED[0.0])
    assert all(lo <= value <= hi for lo, value, hi in zip(low, b, high))
    assert low[4] < high[4]
