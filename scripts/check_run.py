#!/usr/bin/env python3
"""Figures of a macro-level run: read-back bits, calibration, wordline and trial-code checks,
access time, split and power, from the run's log and waves against the bench's expect file."""

import math
import os
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    pass


def read_expect(path):
    settings, checks, accesses = {}, [], []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "check":
                if words[4] not in ("read", "hold"):
                    raise ValueError(f"label {words[4]}")
                checks.append((int(words[1]), float(words[2]), int(words[3], 16), words[4]))
            elif words[0] == "access":
                accesses.append((float(words[1]), int(words[2])))
            elif words[0] in ("bits", "rows"):
                settings[words[0]] = [int(word) for word in words[1:]]
            elif words[0] in ("first_edge_ns", "reset_edge_ns", "period_ns"):
                settings[words[0]] = float(words[1])
            else:
                raise ValueError(words[0])
        except (IndexError, ValueError) as error:
            raise RunError(f"{path}:{number}: can't read '{line}' ({error})") from None
    missing = {"bits", "rows", "first_edge_ns", "reset_edge_ns", "period_ns"} - set(settings)
    if missing:
        raise RunError(f"{path}: no {', '.join(sorted(missing))}")
    return settings, checks, accesses


def read_log(path):
    """Measured values by name; a measure that found nothing is absent."""
    values = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def read_waves(path, names):
    """{name: (times, values)} from ngspice's wrdata, which writes a time column before each vector."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise RunError(f"{path}:{number}: not a row of numbers") from None
        if len(numbers) != 2 * len(names):
            raise RunError(f"{path}:{number}: {len(numbers)} columns, expected {2 * len(names)}")
        rows.append(numbers)
    if len(rows) < 2:
        raise RunError(f"{path}: no waveform")
    return {name: ([row[0] for row in rows], [row[2 * k + 1] for row in rows]) for k, name in enumerate(names)}


def high_between(wave, start, stop, threshold):
    times, values = wave
    return any(start <= t <= stop and v > threshold for t, v in zip(times, values))


def crossings(wave, threshold):
    times, values = wave
    found = []
    for k in range(1, len(times)):
        below, above = values[k - 1] < threshold, values[k] < threshold
        if below != above:
            found.append((times[k], "rise" if below else "fall"))
    return found


def bits_ok(checks, values, bits, vdd):
    """Checked bits that read back right; a sample missing from the log reads as wrong."""
    good = 0
    for number, _, byte, _ in checks:
        for bit in bits:
            name = f"s{number}_{bit}"
            good += name in values and (values[name] > vdd / 2) == bool(byte >> bit & 1)
    return good


def wordline_errors(settings, accesses, waves, vdd):
    """Count accesses where a driven wordline other than the addressed one rose, or the addressed one did not,
    and idle windows (calibration included) where any driven wordline was high."""
    period, errors = settings["period_ns"] * 1e-9, 0
    for start, row in accesses:
        t = start * 1e-9
        for driven in settings["rows"]:
            high = high_between(waves[f"wl{driven}"], t + 0.2e-9, t + 0.6 * period, vdd / 2)
            errors += high != (driven == row)
            errors += high_between(waves[f"wl{driven}"], t + 0.85 * period, t + 0.99 * period, vdd / 2)
    calibration_end = settings["first_edge_ns"] * 1e-9
    for driven in settings["rows"]:
        errors += high_between(waves[f"wl{driven}"], settings["reset_edge_ns"] * 1e-9, calibration_end, vdd / 2)
    return errors


def trial_code_changes(waves, period, vdd):
    """Calibration trials whose code moved in the half cycle before the replica wordline enable rose."""
    trials = [t for t, kind in crossings(waves["rwl_en"], vdd / 2) if kind == "rise"]
    moved = 0
    for t in trials:
        moved += any(t - period / 2 <= when <= t for bit in range(4) for when, _ in crossings(waves[f"code{bit}"], vdd / 2))
    return len(trials), moved


def signed_splits(checks, values, bits):
    """Data-line split at sense enable of each read, in volts, signed by the data expected.

    A 1 is read with the true data line above the complement (inp above inn at the sense
    amplifier), so a split of the wrong sign is negative.
    """
    if len(bits) != 1:
        raise RunError(f"the split bench senses one bit, the expect file lists {bits}")
    expected = [byte >> bits[0] & 1 for _, _, byte, kind in checks if kind == "read"]
    names = {name for name in values if re.fullmatch(r"d[pn]\d+", name)}
    if not expected or names != {f"d{side}{n}" for side in "pn" for n in range(len(expected))}:
        raise RunError(f"split measures {sorted(names)} do not match {len(expected)} reads")
    return [(values[f"dp{n}"] - values[f"dn{n}"]) * (1 if bit else -1) for n, bit in enumerate(expected)]


def figures(expect, folder, bench, vdd):
    settings, checks, accesses = read_expect(expect)
    folder = pathlib.Path(folder)
    values = read_log(folder / "run.log")
    names = ["start", "rwl_en", "code0", "code1", "code2", "code3"] + [f"wl{row}" for row in settings["rows"]]
    waves = read_waves(folder / "waves.txt", names)
    out = {}
    for name in ("cal_fail_v", "ready_v", "trim0_v", "trim1_v", "trim2_v", "trim3_v"):
        if name not in values:
            raise RunError(f"no {name} in the log")
    cal_fail = values["cal_fail_v"] > vdd / 2
    ready = values["ready_v"] > vdd / 2
    out["cal_fail"] = int(cal_fail)
    out["ready"] = int(ready)
    out["trim"] = sum((values[f"trim{i}_v"] > vdd / 2) << i for i in range(4))
    if "t_ready" in values:
        out["cal_cycles"] = math.floor((values["t_ready"] * 1e9 - settings["reset_edge_ns"]) / settings["period_ns"]) + 1
    good = bits_ok(checks, values, settings["bits"], vdd) if ready and not cal_fail else 0
    out["bits_checked"] = len(checks) * len(settings["bits"])
    out["bits_ok"] = good
    out["bits_wrong"] = out["bits_checked"] - good
    out["wordline_errors"] = wordline_errors(settings, accesses, waves, vdd)
    out["trials"], out["trial_code_changes"] = trial_code_changes(waves, settings["period_ns"] * 1e-9, vdd)
    if bench == "access":
        pairs = sorted({name[2:] for name in values if re.fullmatch(r"t[cd]\d+", name)})
        delays = [values[f"td{n}"] - values[f"tc{n}"] for n in pairs if f"td{n}" in values and f"tc{n}" in values]
        if len(delays) == len(pairs) and delays:
            out["t_access_ns"] = max(delays) * 1e9
    if bench == "split":
        out["split_mv"] = min(signed_splits(checks, values, settings["bits"])) * 1e3
    if bench == "power":
        if "i_avg" not in values:
            raise RunError("no i_avg in the log")
        out["avg_mw"] = -values["i_avg"] * vdd * 1e3
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: check_run.py BENCH EXPECT_FILE  (reads $SIGNOFF_DIR and $SIGNOFF_VDD)")
    bench, expect = argv
    try:
        folder, vdd = os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"])
        result = figures(expect, folder, bench, vdd)
    except (KeyError, OSError, RunError, ValueError) as error:
        sys.exit(f"check_run: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
