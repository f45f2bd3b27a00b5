import pathlib
import re

import pytest

from scripts import fsm_bench

CASE = pathlib.Path(__file__).parent / "cases" / "fsm"


def normal_text():
    return (CASE / "normal.log").read_text()


# CAPTURED LOGS
def test_normal_log():
    assert fsm_bench.read_log(CASE / "normal.log") == {"failures": 0, "thresholds_checked": 17}


def test_log_with_failures():
    assert fsm_bench.read_log(CASE / "failures.log") == {"failures": 2, "thresholds_checked": 17}


def test_more_failures_than_listed():
    text = normal_text().replace("failures = 0", "failures = 31")
    text = "FAIL threshold 3 at 95.000 ns: divider off at the launch\n" * 20 + text
    assert fsm_bench.parse(text)["failures"] == 31


def test_garbled_log():
    with pytest.raises(fsm_bench.BenchError, match="thresholds_checked"):
        fsm_bench.read_log(CASE / "garbled.log")


def test_missing_log(tmp_path):
    with pytest.raises(fsm_bench.BenchError, match="no bench log"):
        fsm_bench.read_log(tmp_path / "fsm_bench.log")


# DAMAGED OUTPUT
@pytest.mark.parametrize("old, new, message", [
    ("failures = 0\n", "failures = 0\nfailures = 0\n", "one 'failures = N'"),
    ("thresholds_checked = 17", "thresholds_checked = 1.7e1", "not a count"),
    ("failures = 0", "failures = -1", "not a count"),
    ("failures = 0", "failures =", "one 'failures = N'"),
    ("$finish called", "exit", "did not reach"),
    ("failures = 0", "failures = 2", "no FAIL line"),
])
def test_damaged_output(old, new, message):
    text = normal_text()
    assert old in text
    with pytest.raises(fsm_bench.BenchError, match=re.escape(message)):
        fsm_bench.parse(text.replace(old, new))


def test_fail_lines_without_count():
    text = "FAIL threshold 4 at 95.000 ns: clear asserted without a trial\n" + normal_text()
    with pytest.raises(fsm_bench.BenchError, match="1 FAIL lines but failures = 0"):
        fsm_bench.parse(text)


# SIMULATOR ERRORS
def test_compile_error(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(;\nendmodule\n")
    with pytest.raises(fsm_bench.BenchError, match="iverilog failed"):
        fsm_bench.run_bench(tmp_path / "run", [source])


def test_simulation_error(tmp_path):
    source = tmp_path / "dies.sv"
    source.write_text('module dies;\n  initial begin\n    $display("failures = 0");\n'
                      '    $display("thresholds_checked = 17");\n    $fatal(1, "stopped");\n'
                      '  end\nendmodule\n')
    with pytest.raises(fsm_bench.BenchError, match="vvp failed"):
        fsm_bench.run_bench(tmp_path / "run", [source])


def test_prints_two_figures(tmp_path, capsys):
    assert fsm_bench.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["failures", "thresholds_checked"]
    assert all(re.fullmatch(r"\w+ = \d+", line) for line in lines)
