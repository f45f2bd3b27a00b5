import pathlib
import re

import pytest

from scripts import fsm_bench
from scripts.fsm_bench import MODEL, RESET

CASE = pathlib.Path(__file__).parent / "cases" / "fsm"


def text_of(name):
    return (CASE / name).read_text()


# CAPTURED LOGS
# model_failures.log and reset_failures.log come from the calibration logic with the failed
# calibration's bound off by one and with one reset synchronizer stage lost
def test_model_log():
    assert fsm_bench.read_log(CASE / "model.log", MODEL) == {"failures": 0, "thresholds_checked": 17}


def test_model_log_with_failures():
    assert fsm_bench.read_log(CASE / "model_failures.log", MODEL) == {"failures": 75, "thresholds_checked": 17}


def test_reset_log():
    assert fsm_bench.read_log(CASE / "reset.log", RESET) == {"failures": 0, "resets_checked": 37}


def test_reset_log_with_failures():
    assert fsm_bench.read_log(CASE / "reset_failures.log", RESET) == {"failures": 74, "resets_checked": 37}


def test_garbled_log():
    with pytest.raises(fsm_bench.BenchError, match="thresholds_checked"):
        fsm_bench.read_log(CASE / "model_garbled.log", MODEL)


def test_missing_log(tmp_path):
    with pytest.raises(fsm_bench.BenchError, match="no reset bench log"):
        fsm_bench.read_log(tmp_path / "reset.log", RESET)


def test_log_of_the_other_bench():
    with pytest.raises(fsm_bench.BenchError, match="resets_checked"):
        fsm_bench.parse(text_of("model.log"), RESET)
    with pytest.raises(fsm_bench.BenchError, match="thresholds_checked"):
        fsm_bench.parse(text_of("reset.log"), MODEL)


# SUM OF THE TWO BENCHES
@pytest.mark.parametrize("model_failures, reset_failures", [(2, 5), (5, 2), (0, 3), (3, 0)])
def test_failures_sum(model_failures, reset_failures):
    figures = fsm_bench.combine({"failures": model_failures, "thresholds_checked": 12},
                                {"failures": reset_failures, "resets_checked": 37})
    assert figures == {"failures": model_failures + reset_failures, "thresholds_checked": 12}


def test_captured_failures_sum():
    model = fsm_bench.read_log(CASE / "model_failures.log", MODEL)
    reset = fsm_bench.read_log(CASE / "reset_failures.log", RESET)
    assert fsm_bench.combine(model, reset) == {"failures": 149, "thresholds_checked": 17}


# DAMAGED OUTPUT
@pytest.mark.parametrize("bench, log, old, new, message", [
    (MODEL, "model.log", "failures = 0\n", "failures = 0\nfailures = 0\n", "one 'failures = N'"),
    (MODEL, "model.log", "failures = 0\n", "", "one 'failures = N'"),
    (MODEL, "model.log", "thresholds_checked = 17", "thresholds_checked = 1.7e1", "not a count"),
    (MODEL, "model.log", "failures = 0", "failures = -1", "not a count"),
    (MODEL, "model.log", "failures = 0", "failures =", "one 'failures = N'"),
    (MODEL, "model.log", "$finish called", "exit", "did not reach $finish"),
    (MODEL, "model.log", "tests/fsm/tb_cal_model.sv", "tests/fsm/tb_cal_reset.sv", "did not reach $finish"),
    (MODEL, "model.log", "failures = 0", "failures = 2", "no FAIL line"),
    (MODEL, "model.log", "failures = 0", "failures = 0\nWARNING: stray output", "unexpected line"),
    (MODEL, "model_failures.log", "failures = 75", "failures = 14", "15 FAIL lines but failures = 14"),
    (RESET, "reset.log", "resets_checked = 37\n", "", "one 'resets_checked = N'"),
    (RESET, "reset.log", "resets_checked = 37", "resets_checked = 3x", "not a count"),
    (RESET, "reset.log", "failures = 0\n", "failures = 0\nfailures = 0\n", "one 'failures = N'"),
    (RESET, "reset.log", "tests/fsm/tb_cal_reset.sv:", "tests/fsm/tb_cal_reset.sv:9: $finish called at 1 (1ps)\n"
     "tests/fsm/tb_cal_reset.sv:", "did not reach $finish once"),
    (RESET, "reset_failures.log", "failures = 74", "failures = 19", "20 FAIL lines but failures = 19"),
    (RESET, "reset_failures.log", "FAIL reset", "FAIL: reset", "unexpected line"),
])
def test_damaged_output(bench, log, old, new, message):
    text = text_of(log)
    assert old in text
    with pytest.raises(fsm_bench.BenchError, match=re.escape(message)):
        fsm_bench.parse(text.replace(old, new, 1), bench)


def test_listed_failures_up_to_the_count():
    text = text_of("model_failures.log").replace("failures = 75", "failures = 15")
    assert fsm_bench.parse(text, MODEL)["failures"] == 15


# DETECTOR WINDOWS
def test_windows_log():
    windows = fsm_bench.parse_windows(text_of("windows.log"))
    assert list(windows) == list(fsm_bench.CORNERS)
    assert all(len(values) == 16 for values in windows.values())
    assert windows["tt"][0] == pytest.approx(0.16869, abs=1e-9)
    assert windows["fs_hot"][15] == pytest.approx(0.7208221, abs=1e-9)
    assert windows["ss_cold"][8] == pytest.approx(0.626553, abs=1e-9)


@pytest.mark.parametrize("old, new, message", [
    ("detector_window ff_hot 7 = 2.847101000e-01\n", "", "no window of ff_hot at codes [7]"),
    ("detector_window tt 3 = 2.721551000e-01\n", "detector_window tt 3 = 2.721551000e-01\n" * 2, "given twice"),
    ("detector_window sf_cold 2 = 3.381917000e-01", "detector_window sf_cold 2 = nan", "unexpected line"),
    ("detector_window sf_cold 2 = 3.381917000e-01", "detector_window sf_cold 2 = 3.38e-01e", "unexpected line"),
    ("detector_window sf_cold 2 = 3.381917000e-01", "detector_window sf_cold 2 = 1e999", "is inf"),
    ("detector_window tt 0 =", "detector_window nokit 0 =", "no corner nokit"),
    ("detector_window tt 0 =", "detector_window tt 16 =", "no corner tt or code 16"),
    ("$finish called", "exit", "did not reach $finish"),
])
def test_damaged_windows(old, new, message):
    text = text_of("windows.log")
    assert old in text
    with pytest.raises(fsm_bench.BenchError, match=re.escape(message)):
        fsm_bench.parse_windows(text.replace(old, new, 1))


# TRIP WINDOWS
# Unequal steps that shrink with the code, and a second corner with larger ones
def known_windows():
    rising = [0.2 + 0.05 * code - 0.001 * code * code for code in range(16)]
    return {corner: [value * (1 + index) for value in rising]
            for index, corner in enumerate(fsm_bench.CORNERS)}


def test_trips_between_codes():
    trips = fsm_bench.place_trips(known_windows())
    assert trips["tt"][0] == pytest.approx(0.2 - 0.049 / 2)
    assert trips["tt"][1] == pytest.approx((0.2 + 0.249) / 2)
    assert trips["tt"][15] == pytest.approx((0.2 + 0.05 * 14 - 0.196 + 0.2 + 0.05 * 15 - 0.225) / 2)
    assert trips["tt"][16] == pytest.approx(0.725 + 0.021 / 2)
    assert trips["ss_cold"][1] == pytest.approx(0.449)


def test_trips_give_every_first_firing_code():
    windows = known_windows()
    trips = fsm_bench.place_trips(windows)
    for corner in fsm_bench.CORNERS:
        assert len(trips[corner]) == 17
        for first, trip in enumerate(trips[corner]):
            firing = [code for code, window in enumerate(windows[corner]) if window >= trip]
            assert (firing[0] if firing else 16) == first
            assert firing == list(range(first, 16))


def test_trips_text():
    trips = fsm_bench.place_trips(known_windows())
    text = fsm_bench.trips_text(trips)
    cases = re.findall(r"^    (\d+): return (\S+);  // (\w+)$", text, re.MULTILINE)
    assert len(cases) == 85
    for index, value, corner in cases:
        position, first = divmod(int(index), 17)
        assert corner == fsm_bench.CORNERS[position]
        assert float(value) == pytest.approx(trips[corner][first], rel=1e-9)


# SIMULATOR ERRORS
def test_compile_error(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module broken(;\nendmodule\n")
    with pytest.raises(fsm_bench.BenchError, match="iverilog failed on the model bench"):
        fsm_bench.simulate(tmp_path / "run", "model", [source])


def test_simulation_error(tmp_path):
    source = tmp_path / "dies.sv"
    source.write_text('module dies;\n  initial begin\n    $display("failures = 0");\n'
                      '    $display("resets_checked = 37");\n    $fatal(1, "stopped");\n'
                      '  end\nendmodule\n')
    with pytest.raises(fsm_bench.BenchError, match="vvp failed on the reset bench"):
        fsm_bench.simulate(tmp_path / "run", "reset", [source])


def test_missing_source(tmp_path):
    with pytest.raises(fsm_bench.BenchError, match="iverilog failed"):
        fsm_bench.simulate(tmp_path / "run", "model", [tmp_path / "absent.sv"])


def test_prints_two_figures(tmp_path, capsys):
    assert fsm_bench.main([str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["failures", "thresholds_checked"]
    assert all(re.fullmatch(r"\w+ = \d+", line) for line in lines)
    for name in ("windows", "model", "reset"):
        assert (tmp_path / f"{name}.log").is_file()
