#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "cal_fsm.sv", ROOT / "tests" / "fsm" / "tb_cal_fsm.sv"]
FIGURES = ("failures", "thresholds_checked")


class BenchError(Exception):
    pass


def parse(text):
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\S*)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one '{name} = N' line in the bench output, found {len(found)}")
        if not found[0].isdigit():
            raise BenchError(f"'{name} = {found[0]}' is not a count")
        figures[name] = int(found[0])

    if "$finish called" not in text:
        raise BenchError("the bench did not reach $finish")

    # The bench lists at most 20 failures, so fewer lines than the count is normal
    listed = len(re.findall(r"^FAIL ", text, re.MULTILINE))
    if listed > figures["failures"]:
        raise BenchError(f"{listed} FAIL lines but failures = {figures['failures']}")
    if figures["failures"] > 0 and listed == 0:
        raise BenchError(f"failures = {figures['failures']} but no FAIL line")
    return figures


def read_log(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no bench log at {path}")
    return parse(path.read_text(errors="replace"))


def run_bench(folder, sources=SOURCES):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_cal_fsm.vvp"
    log = folder / "fsm_bench.log"

    # COMPILE
    # Sources are named from the project root so that the log carries no absolute path
    names = [os.path.relpath(source, ROOT) for source in sources]
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(image.resolve())] + names,
                                 cwd=ROOT, capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed ({compile_run.returncode}):\n{compile_run.stderr.strip()}")

    # SIMULATE
    simulation = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    log.write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        tail = "\n".join((simulation.stdout + simulation.stderr).strip().splitlines()[-5:])
        raise BenchError(f"vvp failed ({simulation.returncode}), see {log}:\n{tail}")

    return read_log(log)


def main(arguments):
    if len(arguments) > 1:
        print("usage: fsm_bench.py [FOLDER]", file=sys.stderr)
        return 2
    if arguments:
        folder = pathlib.Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="fsm_bench_"))

    try:
        figures = run_bench(folder)
    except (BenchError, OSError) as error:
        print(f"fsm_bench: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
