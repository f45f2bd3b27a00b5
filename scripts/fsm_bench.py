#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = (ROOT / "rtl" / "cal_fsm.sv", ROOT / "rtl" / "tsuru_buffer_model.sv")
INCLUDES = (ROOT / "rtl",)
FIGURES = ("failures", "thresholds_checked")

# Corner index of the testbenches, and the delay line's codes
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
CODES = 16
TRIPS = "detector_trips.svh"

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
FAIL_LINE = re.compile(r"FAIL .+ at \d+\.\d+ ns: .+")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    sources: tuple  # from the project root, the top last
    figures: tuple


WINDOWS = Bench("windows", ("tests/fsm/tb_model_windows.sv",), ())
MODEL = Bench("model", ("tests/fsm/cal_model_case.sv", "tests/fsm/tb_cal_model.sv"),
              ("failures", "thresholds_checked"))
RESET = Bench("reset", ("tests/fsm/tb_cal_reset.sv",), ("failures", "resets_checked"))


# LOGS
def finish_line(bench):
    return re.compile(rf"{re.escape(bench.sources[-1])}:\d+: \$finish called at \d+ \(1ps\)")


def check_finish(text, bench):
    found = [line for line in text.splitlines() if finish_line(bench).fullmatch(line)]
    if len(found) != 1:
        raise BenchError(f"{bench.name} bench did not reach $finish once in {bench.sources[-1]}")


def parse(text, bench):
    """The bench's figures, from a log that holds nothing but its FAIL lines, figures and $finish."""
    figures = {}
    for name in bench.figures:
        found = re.findall(rf"^{name} = (\S*)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"expected one '{name} = N' line in the {bench.name} bench output, found {len(found)}")
        if not found[0].isdigit():
            raise BenchError(f"{bench.name} bench: '{name} = {found[0]}' is not a count")
        figures[name] = int(found[0])
    check_finish(text, bench)

    listed = 0
    for line in text.splitlines():
        if FAIL_LINE.fullmatch(line):
            listed += 1
        elif not (re.fullmatch(rf"({'|'.join(bench.figures)}) = \d+", line)
                  or finish_line(bench).fullmatch(line)):
            raise BenchError(f"{bench.name} bench: unexpected line {line!r}")

    # Testbenches list only the first few failures, so fewer lines than the count is normal
    if listed > figures["failures"]:
        raise BenchError(f"{bench.name} bench: {listed} FAIL lines but failures = {figures['failures']}")
    if figures["failures"] > 0 and listed == 0:
        raise BenchError(f"{bench.name} bench: failures = {figures['failures']} but no FAIL line")
    return figures


def parse_windows(text):
    """{corner: detector window in ns at codes 0 to 15} from the windows bench's log."""
    check_finish(text, WINDOWS)
    windows = {corner: [None] * CODES for corner in CORNERS}
    for line in text.splitlines():
        match = re.fullmatch(rf"detector_window (\w+) (\d+) = ({NUMBER})", line)
        if match:
            corner, code, value = match[1], int(match[2]), float(match[3])
            if corner not in windows or code >= CODES:
                raise BenchError(f"windows bench: no corner {corner} or code {code} expected")
            if windows[corner][code] is not None:
                raise BenchError(f"windows bench: window of {corner} at code {code} given twice")
            if not math.isfinite(value):
                raise BenchError(f"windows bench: window of {corner} at code {code} is {value}")
            windows[corner][code] = value
        elif not (re.fullmatch(rf"trip_window \w+ = {NUMBER}, first firing code \d+", line)
                  or finish_line(WINDOWS).fullmatch(line)):
            raise BenchError(f"windows bench: unexpected line {line!r}")
    for corner in CORNERS:
        missing = [code for code, value in enumerate(windows[corner]) if value is None]
        if missing:
            raise BenchError(f"windows bench: no window of {corner} at codes {missing}")
    return windows


def combine(model, reset):
    return {"failures": model["failures"] + reset["failures"],
            "thresholds_checked": model["thresholds_checked"]}


def read_log(path, bench):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no {bench.name} bench log at {path}")
    return parse(path.read_text(errors="replace"), bench)


# TRIP WINDOWS
# A trip window halfway between two codes' windows makes the upper one the first to fire. The ends
# sit half a step beyond codes 0 and 15, for a detector that always or never fires.
def place_trips(windows):
    """{corner: trip window in ns for first firing codes 0 to 15, then never}."""
    trips = {}
    for corner in CORNERS:
        window = windows[corner]
        trips[corner] = ([window[0] - (window[1] - window[0]) / 2]
                         + [(window[code - 1] + window[code]) / 2 for code in range(1, CODES)]
                         + [window[-1] + (window[-1] - window[-2]) / 2])
    return trips


def trips_text(trips):
    lines = ["// written by scripts/fsm_bench.py from the model's detector windows",
             "function automatic real trip_ns(input int corner, input int first);",
             f"  case (corner * {CODES + 1} + first)"]
    for index, corner in enumerate(CORNERS):
        for first, trip in enumerate(trips[corner]):
            lines.append(f"    {index * (CODES + 1) + first}: return {trip:.9e};  // {corner}")
    lines += ["    default: return 0.0;", "  endcase", "endfunction"]
    return "\n".join(lines) + "\n"


# SIMULATION
def simulate(folder, name, sources, includes=INCLUDES):
    """Compile and run one testbench with Icarus, and return its log."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"

    # Sources are named from the project root so that the log carries no absolute path
    names = [os.path.relpath(source, ROOT) for source in sources]
    flags = [f"-I{pathlib.Path(include).resolve()}" for include in includes]
    compile_run = subprocess.run(["iverilog", "-g2012", *flags, "-o", str(image.resolve())] + names,
                                 cwd=ROOT, capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on the {name} bench ({compile_run.returncode}):\n"
                         f"{compile_run.stderr.strip()}")

    simulation = subprocess.run(["vvp", "-n", image.name], cwd=folder, capture_output=True, text=True)
    text = simulation.stdout + simulation.stderr
    log.write_text(text)
    if simulation.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise BenchError(f"vvp failed on the {name} bench ({simulation.returncode}), see {log}:\n{tail}")
    return text


def run_bench(folder, rtl=RTL, includes=INCLUDES):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # WINDOWS AND TRIPS
    windows = parse_windows(simulate(folder, WINDOWS.name, [*rtl, *(ROOT / s for s in WINDOWS.sources)],
                                     includes))
    (folder / TRIPS).write_text(trips_text(place_trips(windows)))

    # MODEL BENCH AND RESET TEST
    model = parse(simulate(folder, MODEL.name, [*rtl, *(ROOT / s for s in MODEL.sources)],
                           [*includes, folder]), MODEL)
    reset = parse(simulate(folder, RESET.name, [*rtl, *(ROOT / s for s in RESET.sources)], includes), RESET)
    return combine(model, reset)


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
