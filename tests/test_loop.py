import dataclasses
import difflib
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from nunquant import loop, loop_step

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


@pytest.fixture(scope="module")
def fresh():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        return loop_step.run()


def changed_lines(made, committed):
    return [line for line in difflib.unified_diff(committed.splitlines(), made.splitlines(), lineterm="", n=0)
            if line[:1] in "+-" and not line.startswith(("+++", "---"))]


def committed_files():
    return (ROOT / "design/loop.toml").read_text(), (ROOT / "doc/loop.md").read_text()


def test_a_fresh_run_gives_the_committed_files_exactly(fresh):
    toml_text, doc_text = committed_files()
    assert changed_lines(loop_step.toml_report(fresh), toml_text) == []
    assert changed_lines(loop_step.doc_report(fresh), doc_text) == []


# other BLAS kernels, numpy without its AVX-512 and AVX2 code and glibc without its FMA variants: the
# rounding of another processor, where this one has those features
ANOTHER_PROCESSOR = {
    "OPENBLAS_CORETYPE": "Prescott",
    "NPY_DISABLE_CPU_FEATURES": "X86_V4 X86_V3 AVX512F AVX512_SKX AVX2 FMA3",
    "GLIBC_TUNABLES": "glibc.cpu.hwcaps=-AVX2,-FMA,-AVX512F,-AVX",
}


def test_the_rounding_of_another_processor_gives_the_same_files(tmp_path):
    made, doc = tmp_path / "loop.toml", tmp_path / "loop.md"
    result = subprocess.run([sys.executable, "-m", "nunquant", "loop", "--coefficients", str(made), "--doc", str(doc)],
                            capture_output=True, text=True, cwd=ROOT, env={**os.environ, **ANOTHER_PROCESSOR})
    assert result.returncode == 0, result.stderr
    assert "ELD 0 k2, ELD 0 k4" in result.stdout
    toml_text, doc_text = committed_files()
    assert changed_lines(made.read_text(), toml_text) == []
    assert changed_lines(doc.read_text(), doc_text) == []


def perturbed(result, factor=1.0, shift=None):
    """The step's result with every residual scaled by factor, and shift = (eld, index, amount) added to one gain."""
    copy = dict(result)
    recomputed = {eld: dataclasses.replace(c, residual=c.residual * factor) for eld, c in result["recomputed"].items()}
    if shift:
        eld, index, amount = shift
        k = list(recomputed[eld].k)
        k[index] += amount
        recomputed[eld] = dataclasses.replace(recomputed[eld], k=tuple(k))
    copy["recomputed"] = recomputed
    copy["entries"] = loop.compare(recomputed, result["published"])
    copy["worst"] = loop.worst(copy["entries"])
    copy["returned"] = {eld: (b, rest * factor) for eld, (b, rest) in result["returned"].items()}
    copy["checks"] = {eld: dataclasses.replace(c, pole_error=c.pole_error * factor) for eld, c in result["checks"].items()}
    copy["ntf_check"] = copy["checks"][1.5]
    return copy


def test_residuals_three_times_larger_leave_both_files_unchanged(fresh):
    copy = perturbed(fresh, factor=3.0)
    loop.check_round_trip(copy["recomputed"], copy["returned"])
    toml_text, doc_text = committed_files()
    assert changed_lines(loop_step.toml_report(copy), toml_text) == []
    assert changed_lines(loop_step.doc_report(copy), doc_text) == []


def test_a_gain_moved_in_its_last_printed_digit_is_found(fresh):
    # 2e-5 on k2 at ELD 0.5 moves the fifth decimal of the document and the eighth of the coefficient file
    copy = perturbed(fresh, shift=(0.5, 2, 2e-5))
    toml_text, doc_text = committed_files()
    toml_changes = changed_lines(loop_step.toml_report(copy), toml_text)
    assert toml_changes == ["-k2 = 0.70516522", "+k2 = 0.70518522"]
    doc_changes = changed_lines(loop_step.doc_report(copy), doc_text)
    assert "+| 0.5 | k2 | 0.70519 | 0.705 | 0.03 | yes |" in doc_changes
    # a change below the file's eighth decimal is not a compared digit
    assert changed_lines(loop_step.toml_report(perturbed(fresh, shift=(0.5, 2, 2e-10))), toml_text) == []


def test_the_round_trip_bound_fails_just_past_it():
    recomputed = {0.0: loop.Coefficients(0.0, RECOMPUTED[0.0].k, None, 0.99e-9)}
    loop.check_round_trip(recomputed, {0.0: (NTF.b, 0.99e-9)})
    with pytest.raises(loop.LoopError, match="match residual 1e-09 is not below"):
        loop.check_round_trip({0.0: dataclasses.replace(recomputed[0.0], residual=1e-9)}, {0.0: (NTF.b, 0.0)})
    with pytest.raises(loop.LoopError, match="term beyond b4 of 1e-09 is not below"):
        loop.check_round_trip(recomputed, {0.0: (NTF.b, 1e-9)})


def test_the_pole_bound_fails_just_past_it():
    # a relative error in k1 moves the ELD 0 poles by about 2.2 times as much
    k = RECOMPUTED[0.0].k
    close = loop.check_ntf(loop.Coefficients(0.0, (k[0], k[1] * (1 + 4e-9), *k[2:])), NTF)
    assert 5e-9 < close.pole_error < loop.POLE_BOUND
    with pytest.raises(loop.LoopError, match="poles are not those of NTF_ideal"):
        loop.check_ntf(loop.Coefficients(0.0, (k[0], k[1] * (1 + 6e-9), *k[2:])), NTF)


def test_bounds_print_as_powers_of_ten():
    assert loop.power_of_ten(1e-9) == "1e-9" and loop.power_of_ten(1e-8) == "1e-8"
    with pytest.raises(loop.LoopError, match="not a power of ten"):
        loop.power_of_ten(3e-9)


def test_the_study_runs_the_written_gains():
    written = RECOMPUTED[1.5].written()
    assert written.a == round(RECOMPUTED[1.5].a, 8)
    assert all(value == round(value, 8) for value in written.k)
    assert written.written() == written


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


def test_the_cosine_series_against_the_maths_library():
    for x in (0.0, NTF.w1, NTF.w2, 1.0, math.pi / 2, 3.0, math.pi):
        assert loop.cosine(x) == pytest.approx(math.cos(x), abs=1e-15)
    for x in (-0.01, math.pi + 0.01):
        with pytest.raises(loop.LoopError, match="takes 0 to pi"):
            loop.cosine(x)


def test_the_row_step_is_at_or_above_every_printed_figure(fresh):
    edge = fresh["edge"]
    assert loop_step.DECISION_AFTER_LOOP_STEP == edge.row_step == 0.250
    figures = [figure for run in edge.runs for figure in (run.distance.volts, run.sample_change)]
    assert [run.amplitude for run in edge.runs] == [0.3, 0.4, 0.5, 0.6, 0.7, 0.8]
    assert edge.covered and loop_step.row_covers(figures)
    assert all(loop_step.DECISION_AFTER_LOOP_STEP >= figure for figure in figures)


def test_a_figure_just_above_the_row_step_fails_the_check():
    assert loop_step.row_covers([0.2401, 0.250])
    assert not loop_step.row_covers([0.2401, 0.2501])
    assert not loop_step.row_covers([0.2501, 0.2401])
    with pytest.raises(ValueError, match="no figures"):
        loop_step.row_covers([])
