import pathlib
import shutil

import pytest

from scripts import check_run

CASE = pathlib.Path(__file__).parent / "cases" / "run"
VDD = 1.8


def pulse(ns, start, stop):
    return VDD if start <= ns < stop else 0.0


def write_waves(folder, wl0=((211.0, 213.5),), wl63=((201.0, 203.5),), code0_change=110.3):
    rows = []
    for k in range(0, 2301, 2):
        ns = k * 0.1
        values = [
            pulse(ns, 200.8, 203) + pulse(ns, 210.8, 213),
            pulse(ns, 120.8, 123) + pulse(ns, 140.8, 143),
            VDD if ns >= code0_change else 0.0,
            0.0,
            VDD if ns >= 130.3 else 0.0,
            0.0,
            sum(pulse(ns, a, b) for a, b in wl0),
            sum(pulse(ns, a, b) for a, b in wl63),
        ]
        rows.append(" ".join(f"{ns * 1e-9:.6e} {v:.6e}" for v in values))
    (folder / "waves.txt").write_text("\n".join(rows) + "\n")


@pytest.fixture
def run(tmp_path):
    shutil.copy(CASE / "run.log", tmp_path / "run.log")
    write_waves(tmp_path)
    return tmp_path


def figures(folder, bench="function", expect=CASE / "bench.expect"):
    return check_run.figures(expect, folder, bench, VDD)


def test_known_run(run):
    out = figures(run)
    assert out["bits_checked"] == 4
    assert out["bits_ok"] == 3  # bit 1 of the second read is 1 where 0 is expected
    assert out["bits_wrong"] == 1
    assert out["trim"] == 5
    assert out["cal_cycles"] == 16
    assert out["wordline_errors"] == 0
    assert out["trials"] == 2 and out["trial_code_changes"] == 0


def test_calibration_failure_counts_no_bits(run):
    log = run / "run.log"
    log.write_text(log.read_text().replace("cal_fail_v          =  1.2e-03", "cal_fail_v          =  1.79e+00"))
    out = figures(run)
    assert out["bits_ok"] == 0 and out["bits_wrong"] == 4


def test_not_ready_counts_no_bits(run):
    log = run / "run.log"
    log.write_text(log.read_text().replace("ready_v             =  1.79e+00", "ready_v             =  1.0e-02"))
    out = figures(run)
    assert out["bits_ok"] == 0 and out["bits_wrong"] == 4


def test_wrong_bits_counted(run):
    log = run / "run.log"
    log.write_text(log.read_text().replace("s0_0                =  2.0e-03", "s0_0                =  1.79e+00"))
    out = figures(run)
    assert out["bits_ok"] == 2 and out["bits_wrong"] == 2


def test_wrong_wordline_and_idle_wordline(run):
    write_waves(run, wl0=((201.0, 203.5), (211.0, 213.5)))
    assert figures(run)["wordline_errors"] == 1
    write_waves(run, wl63=((201.0, 209.5),))
    assert figures(run)["wordline_errors"] == 1
    write_waves(run, wl63=((150.0, 151.0), (201.0, 203.5)))
    assert figures(run)["wordline_errors"] == 1


def test_addressed_wordline_that_never_rises(run):
    write_waves(run, wl63=())
    assert figures(run)["wordline_errors"] == 1
    write_waves(run, wl0=(), wl63=())
    assert figures(run)["wordline_errors"] == 2


def test_code_moving_before_a_trial(run):
    write_waves(run, code0_change=118.0)
    assert figures(run)["trial_code_changes"] == 1
    write_waves(run, code0_change=123.5)
    assert figures(run)["trial_code_changes"] == 0


@pytest.mark.parametrize("change, moved", [
    (112.0, 0),   # a full period before the rise at 120.8 ns
    (116.0, 1),   # inside the half cycle before it
    (121.6, 0),   # after the rise, before the replica wordline enable falls
])
def test_code_window_is_the_half_cycle_before_the_rise(run, change, moved):
    write_waves(run, code0_change=change)
    out = figures(run)
    assert out["trials"] == 2 and out["trial_code_changes"] == moved


def test_access_takes_the_slower_read_in_either_order(run):
    assert figures(run, "access")["t_access_ns"] == pytest.approx(2.6)
    log = run / "run.log"
    text = log.read_text().replace("td0                 =  2.0215e-07", "td0                 =  2.0335e-07")
    log.write_text(text)
    assert figures(run, "access")["t_access_ns"] == pytest.approx(3.3)


def split_mv(folder, **levels):
    """The short split bench's figure, with some measures of the log set to new levels."""
    log = folder / "run.log"
    lines = []
    for line in log.read_text().splitlines():
        name = line.split("=")[0].strip()
        lines.append(f"{name:<20}=  {levels[name]}" if name in levels else line)
    log.write_text("\n".join(lines) + "\n")
    return figures(folder, "split", CASE / "split.expect")["split_mv"]


def test_split_takes_the_smaller_read_in_either_order(run):
    assert split_mv(run) == pytest.approx(120.0)
    log = run / "run.log"
    log.write_text(log.read_text().replace("dn0                 =  1.55e+00", "dn0                 =  1.62e+00"))
    assert split_mv(run) == pytest.approx(80.0)


def test_split_of_the_wrong_sign_is_negative(run):
    # the read of 1 sees the true data line 150 mV below the complement
    assert split_mv(run, dp0=1.55, dn0=1.70) == pytest.approx(-150.0)


def test_split_of_the_wrong_sign_in_the_read_of_0(run):
    assert split_mv(run, dp1=1.64, dn1=1.52) == pytest.approx(-120.0)


def test_split_needs_every_read(run):
    log = run / "run.log"
    log.write_text(log.read_text().replace("dn1                 =  1.64e+00\n", ""))
    with pytest.raises(check_run.RunError, match="do not match 2 reads"):
        figures(run, "split", CASE / "split.expect")
    with pytest.raises(check_run.RunError, match="one bit"):
        figures(run, "split")


def test_power_sign_and_scale(run):
    assert figures(run, "power")["avg_mw"] == pytest.approx(0.45)


def test_missing_sample_reads_as_wrong(run):
    log = run / "run.log"
    log.write_text(log.read_text().replace("s0_1                =  1.79e+00\n", ""))
    out = figures(run)
    assert out["bits_ok"] == 2 and out["bits_wrong"] == 2


def test_missing_waves_fail(run):
    (run / "waves.txt").unlink()
    with pytest.raises(OSError):
        figures(run)


def test_garbled_waves_fail(run):
    (run / "waves.txt").write_text("0 1 2\nx y z\n")
    with pytest.raises(check_run.RunError):
        figures(run)


@pytest.mark.parametrize("damaged", ["zz read 3", "0x01 rd 3", "0x01"])
def test_garbled_expect_fails(run, tmp_path, damaged):
    bad = tmp_path / "bad.expect"
    bad.write_text((CASE / "bench.expect").read_text().replace("check 1 225.000 0x01 read 3", f"check 1 225.000 {damaged}"))
    with pytest.raises(check_run.RunError, match="can't read"):
        figures(run, expect=bad)


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        check_run.main(["function", str(CASE / "bench.expect")])
    assert "check_run" in str(stop.value)


def test_idle_cycle_allows_no_wordline(run, tmp_path_factory):
    expect = tmp_path_factory.mktemp("expect") / "idle.expect"
    expect.write_text((CASE / "bench.expect").read_text() + "access 220.000 -1\n")
    assert figures(run, expect=expect)["wordline_errors"] == 0
    write_waves(run, wl0=((211.0, 213.5), (221.0, 222.0)))
    assert figures(run, expect=expect)["wordline_errors"] == 1
