import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import demo  # noqa: E402
from check_run import RunError, read_expect  # noqa: E402

EXPECT = ROOT / "benches" / "function.expect"
VDD = 1.8


def write_log(folder, flip=None, drop=None):
    """A run log whose samples give the expected bytes, with one bit flipped or one sample left out."""
    settings, checks, _ = read_expect(EXPECT)
    lines = ["ready_v = 1.79", "cal_fail_v = 0.001", "trim0_v = 1.79", "trim1_v = 0.0", "trim2_v = 1.79", "trim3_v = 0.0"]
    for number, _, byte, _ in checks:
        for bit in settings["bits"]:
            name = f"s{number}_{bit}"
            level = bool(byte >> bit & 1) != (name == flip)
            if name != drop:
                lines.append(f"{name} = {VDD if level else 0.0}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_reads_back_what_was_written(tmp_path):
    write_log(tmp_path)
    lines = demo.report(EXPECT, tmp_path)
    assert lines[0] == "calibration: ready=1 cal_fail=0 trim=5"
    assert "write 255 <- 0xa5" in lines
    assert "read  255 -> 0xa5 (read, expected 0xa5) ok" in lines
    assert not any("WRONG" in line for line in lines)


def test_flipped_bit_is_marked(tmp_path):
    write_log(tmp_path, flip="s2_7")
    lines = [line for line in demo.report(EXPECT, tmp_path) if "WRONG" in line]
    assert lines == ["read    3 -> 0xda (read, expected 0x5a) WRONG"]


def test_missing_sample_fails(tmp_path):
    write_log(tmp_path, drop="s4_0")
    with pytest.raises(RunError, match="s4_0"):
        demo.report(EXPECT, tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        demo.report(EXPECT, tmp_path)
