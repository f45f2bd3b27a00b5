import pathlib
import shutil

import pytest

from scripts import flow_bench

CASE = pathlib.Path(__file__).parent / "cases" / "flow"
CLEAN = CASE / "clean"


def clean_files(**changes):
    files = {
        "slack_log": CLEAN / "slack.log",
        "route_metrics_path": CLEAN / "5_2_route.json",
        "drc_report_path": CLEAN / "5_route_drc.rpt",
        "final_sdc": CLEAN / "6_final.sdc",
    }
    files.update(changes)
    return files


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def slack_text(slow_setup, fast_setup, slow_hold, fast_hold):
    return (f"slack slow setup {slow_setup:.4f}\nslack slow hold {slow_hold:.4f}\n"
            f"slack fast setup {fast_setup:.4f}\nslack fast hold {fast_hold:.4f}\n")


# KNOWN ANSWERS
def test_clean_run():
    assert flow_bench.figures(**clean_files()) == {
        "setup_slack_ns": 0.1486, "hold_slack_ns": 0.1164, "route_violations": 0}


def test_negative_slack():
    result = flow_bench.figures(**clean_files(slack_log=CASE / "negative" / "slack.log"))
    assert result["setup_slack_ns"] == -0.2310
    assert result["hold_slack_ns"] == -0.0150


def test_route_violations():
    result = flow_bench.figures(**clean_files(route_metrics_path=CASE / "violations" / "5_2_route.json",
                                              drc_report_path=CASE / "violations" / "5_route_drc.rpt"))
    assert result["route_violations"] == 2


def test_folder_layout(tmp_path):
    for part, name in (("logs", "5_2_route.json"), ("reports", "5_route_drc.rpt"),
                       ("results", "6_final.sdc")):
        folder = tmp_path / part / flow_bench.STAGE
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CLEAN / name, folder / name)
    shutil.copy(CLEAN / "slack.log", tmp_path / "slack.log")
    assert flow_bench.folder_figures(tmp_path)["hold_slack_ns"] == 0.1164


# WORST CORNER
@pytest.mark.parametrize("slow, fast", [(-0.25, 0.5), (0.5, -0.25), (0.75, 1.5), (1.5, 0.75)])
def test_worst_setup_of_both_corners(tmp_path, slow, fast):
    log = write(tmp_path, "slack.log", slack_text(slow, fast, 0.3, 0.4))
    result = flow_bench.figures(**clean_files(slack_log=log))
    assert result["setup_slack_ns"] == min(slow, fast)


@pytest.mark.parametrize("slow, fast", [(-0.125, 0.25), (0.25, -0.125), (0.5, 1.0), (1.0, 0.5)])
def test_worst_hold_of_both_corners(tmp_path, slow, fast):
    log = write(tmp_path, "slack.log", slack_text(2.0, 3.0, slow, fast))
    result = flow_bench.figures(**clean_files(slack_log=log))
    assert result["hold_slack_ns"] == min(slow, fast)


# MISSING FILES
@pytest.mark.parametrize("name", ["slack_log", "route_metrics_path", "drc_report_path", "final_sdc"])
def test_missing_file(tmp_path, name):
    with pytest.raises(flow_bench.BenchError, match="^no "):
        flow_bench.figures(**clean_files(**{name: tmp_path / "absent"}))


# GARBLED INPUTS
@pytest.mark.parametrize("old, new, message", [
    ("slack fast hold 0.1164", "slack fast hold 0.1164 ns", "unreadable"),
    ("slack fast hold 0.1164", "slack fast hold nan", "unreadable"),
    ("slack fast hold 0.1164", "slack fast hold", "unreadable"),
    ("slack fast hold 0.1164\n", "", "no hold slack for corner fast"),
    ("slack slow setup 0.1486", "slack typical setup 0.1486", "unknown corner"),
    ("slack slow hold 0.1695", "slack slow hold 0.1695\nslack slow hold 0.1695", "two hold slacks"),
    ("slack fast setup 3.2065", "slack fast setup 1000000000000000019884624838656.0000", "nothing is constrained"),
])
def test_garbled_slack_log(tmp_path, old, new, message):
    text = (CLEAN / "slack.log").read_text()
    assert old in text
    log = write(tmp_path, "slack.log", text.replace(old, new))
    with pytest.raises(flow_bench.BenchError, match=message):
        flow_bench.figures(**clean_files(slack_log=log))


@pytest.mark.parametrize("text, message", [
    ('{"detailedroute__route__drc_errors": 0', "not JSON"),
    ('{"detailedroute__route__drc_errors__iter:0": 125}', "no numeric 'detailedroute__route__drc_errors'"),
    ('{"detailedroute__route__drc_errors": "0"}', "no numeric 'detailedroute__route__drc_errors'"),
    ('{"detailedroute__route__drc_errors": 1.5}', "not a count"),
    ('{"detailedroute__route__drc_errors": -1}', "not a count"),
    ("[0, 125]", "no metrics object"),
])
def test_garbled_route_metrics(tmp_path, text, message):
    metrics = write(tmp_path, "5_2_route.json", text)
    with pytest.raises(flow_bench.BenchError, match=message):
        flow_bench.figures(**clean_files(route_metrics_path=metrics))


def test_route_count_without_report_lines(tmp_path):
    with pytest.raises(flow_bench.BenchError, match="counted 2 violations but its report lists 0"):
        flow_bench.figures(**clean_files(route_metrics_path=CASE / "violations" / "5_2_route.json"))


def test_route_report_truncated(tmp_path):
    text = (CASE / "violations" / "5_route_drc.rpt").read_text()
    report = write(tmp_path, "5_route_drc.rpt", text.rsplit("\tbbox", 1)[0])
    with pytest.raises(flow_bench.BenchError, match="without a box"):
        flow_bench.figures(**clean_files(route_metrics_path=CASE / "violations" / "5_2_route.json",
                                         drc_report_path=report))


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -early 0.9500\n", ""),
    ("-late 1.0500", "-late 1.0300"),
    ("-early 0.9500", "-early 0.9700"),
])
def test_derate_not_in_final_sdc(tmp_path, old, new):
    text = (CLEAN / "6_final.sdc").read_text()
    assert old in text
    sdc = write(tmp_path, "6_final.sdc", text.replace(old, new))
    with pytest.raises(flow_bench.BenchError, match="derate"):
        flow_bench.figures(**clean_files(final_sdc=sdc))


# FAILED FLOW
def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    script = write(tmp_path, "run.sh", "echo 'synthesis failed' >&2\nexit 3\n")
    monkeypatch.setattr(flow_bench, "RUN_SCRIPT", script)
    assert flow_bench.main([str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "the flow failed (3)" in captured.err


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert flow_bench.main([]) == 2
    assert capsys.readouterr().out == ""
