"""Tests of the logic bench runner."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "logic"))
import run  # noqa: E402


def test_reads_a_figure_among_progress_lines():
    print("reading a figure among progress lines")
    text = "sweep: 0 failures\nfurther failures are counted\nfailures = 12\n$finish called\n"
    assert run.read_figure(text, "failures") == 12


def test_reads_each_figure_by_its_name_in_both_orders():
    first = "failures = 3\nunknown_after_reset = 5\n"
    second = "unknown_after_reset = 5\nfailures = 3\n"
    for text in (first, second):
        assert run.read_figure(text, "failures") == 3
        assert run.read_figure(text, "unknown_after_reset") == 5


@pytest.mark.parametrize("text", ["", "sweep: 0 failures\n", "failures: 0\n", "unknown_after_reset = 0\n"])
def test_missing_figure_fails(text):
    with pytest.raises(run.BenchError):
        run.read_figure(text, "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = 1.5", "failures = -1", "failures =",
                                  "failures = 0 so far", "failures_total = 0"])
def test_garbled_figure_fails(line):
    with pytest.raises(run.BenchError):
        run.read_figure(line + "\n", "failures")


def test_repeated_figure_fails():
    with pytest.raises(run.BenchError):
        run.read_figure("failures = 0\nfailures = 0\n", "failures")


def test_runs_a_bench_and_reads_its_figure(tmp_path):
    print("compiling and running a bench that prints two failures")
    source = CASES / "logic_prints_figure.sv"
    assert run.run_bench("logic_prints_figure", [source], tmp_path, "failures") == 2
    assert (tmp_path / "logic_prints_figure.log").read_text().count("failures = 2") == 1


@pytest.mark.parametrize("top", ["logic_fatal", "logic_silent", "logic_syntax_error"])
def test_broken_bench_fails(tmp_path, top):
    with pytest.raises(run.BenchError):
        run.run_bench(top, [CASES / f"{top}.sv"], tmp_path, "failures")


def test_missing_source_fails(tmp_path):
    with pytest.raises(run.BenchError):
        run.run_bench("logic_prints_figure", [CASES / "absent.sv"], tmp_path, "failures")
