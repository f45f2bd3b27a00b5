#!/usr/bin/env python3
"""Data-line split time and read decisions of the sense slice, from what benches/slice_read.sp writes."""

import os
import sys

import numpy as np

COLUMNS = ("v(vdd)", "v(wl63)", "v(sae)", "v(dl)", "v(dlb)", "v(outp)", "v(outn)")
SPLIT = 0.1        # volts of data-line split that the time is taken at
READS = (0, 1)     # the bench writes 0 then 1, and reads each back after its write


class WaveError(Exception):
    pass


def read_waves(path):
    """Return a dict of columns, time first, from a single-scale wrdata table with vector names."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such file; did the deck run?")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines:
        raise WaveError(f"{path}: empty")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if header[0] != "time" or missing:
        raise WaveError(f"{path}: header {header} lacks time or {missing}")
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 100:
        raise WaveError(f"{path}: expected at least 100 rows of {len(header)} numbers")
    if not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise WaveError(f"{path}: non-finite value or time not rising")
    return {name: table[:, header.index(name)] for name in ("time",) + COLUMNS}


def crossings(time, signal, level, rising):
    """Times at which the signal crosses the level in one direction, linearly interpolated."""
    above = signal >= level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    result = []
    for index in edges:
        t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
        result.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return result


def measure(waves):
    """Return (t_split_ns, bits_ok). Raises WaveError when a read never splits the right way."""
    time = waves["time"]
    half = 0.5 * waves["v(vdd)"][-1]
    rises = crossings(time, waves["v(wl63)"], half, True)
    falls = crossings(time, waves["v(wl63)"], half, False)
    sae_falls = crossings(time, waves["v(sae)"], half, False)
    if len(rises) != 2 * len(READS) or len(falls) != 2 * len(READS) or len(sae_falls) != len(READS):
        raise WaveError(f"expected {2 * len(READS)} wordline pulses and {len(READS)} sense enables, "
                        f"found {len(rises)} rises, {len(falls)} falls, {len(sae_falls)} sense enables")

    times, bits_ok = [], 0
    for read, value in enumerate(READS):
        start, stop = rises[2 * read + 1], falls[2 * read + 1]
        split = waves["v(dl)"] - waves["v(dlb)"]
        if value == 0:
            split = -split
        reached = [t for t in crossings(time, split, SPLIT, True) if start <= t <= stop]
        if not reached:
            raise WaveError(f"read {read} of a {value}: the data lines never split {1000 * SPLIT:.0f} mV "
                            f"the right way while the wordline was high")
        times.append(reached[0] - start)

        sample = sae_falls[read] - 50e-12
        outp = np.interp(sample, time, waves["v(outp)"])
        outn = np.interp(sample, time, waves["v(outn)"])
        decided = 1 if outp - outn > half else 0 if outn - outp > half else None
        bits_ok += decided == value
    return 1e9 * max(times), bits_ok


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("slice_read.py: SIGNOFF_DIR is not set")
    try:
        t_split_ns, bits_ok = measure(read_waves(os.path.join(folder, "slice_read.txt")))
    except WaveError as error:
        sys.exit(f"slice_read.py: {error}")
    print(f"t_split_ns = {t_split_ns:.4f}")
    print(f"bits_ok = {bits_ok}")


if __name__ == "__main__":
    main()
