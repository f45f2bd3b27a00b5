#!/usr/bin/env python3
"""Print what the typical function bench wrote and what the macro read back, from its run folder."""

import pathlib
import sys

from check_run import RunError, read_expect, read_log
from gen_benches import BENCHES


def report(expect, folder, vdd=1.8):
    settings, checks, _ = read_expect(expect)
    values = read_log(pathlib.Path(folder) / "run.log")
    lines = []
    for name in ("ready_v", "cal_fail_v"):
        if name not in values:
            raise RunError(f"no {name} in the log")
    trim = sum((values.get(f"trim{i}_v", 0) > vdd / 2) << i for i in range(4))
    lines.append(f"calibration: ready={int(values['ready_v'] > vdd / 2)} "
                 f"cal_fail={int(values['cal_fail_v'] > vdd / 2)} trim={trim}")
    reads = iter(checks)
    for kind, address, data, *rest in BENCHES["function"]["ops"]:
        if kind == "W":
            lines.append(f"write {address:3d} <- {data:#04x}")
            continue
        number, _, expected, _ = next(reads)
        got = 0
        for bit in settings["bits"]:
            name = f"s{number}_{bit}"
            if name not in values:
                raise RunError(f"no sample {name} in the log")
            got |= (values[name] > vdd / 2) << bit
        verb = "read " if kind == "R" else "write"
        what = "read" if kind == "R" else f"wrote {data:#04x}, dout held"
        mark = "ok" if got == expected else "WRONG"
        lines.append(f"{verb} {address:3d} -> {got:#04x} ({what}, expected {expected:#04x}) {mark}")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: demo.py EXPECT_FILE RUN_FOLDER")
    try:
        for line in report(*argv):
            print(line)
    except (OSError, RunError, ValueError) as error:
        sys.exit(f"demo: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
