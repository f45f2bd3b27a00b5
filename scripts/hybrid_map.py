#!/usr/bin/env python3
"""Choose each cell's threshold flavour so that no cell develops less split than the all-lvt array's worst."""

import argparse
import concurrent.futures
import csv
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts import gmid  # noqa: E402

ROWS, COLUMNS = 64, 32
FLAVOURS = ("svt", "lvtpg", "lvt")
LETTERS = {"svt": "s", "lvtpg": "p", "lvt": "l"}
REFERENCE = "lvt"
LEAKAGE_CORNER = "ff_hot"
TABLES = ROOT / "tables" / "map"
MAP = ROOT / "array" / "flavour_map.txt"
LEAKAGE_DECK = ROOT / "benches" / "leakage.sp"
RUNS = ROOT / "build" / "map"
CELLS = ("bitcell_svt", "bitcell_lvtpg", "bitcell_lvt", "wordline_driver", "wl_segment", "bl_segment", "precharge")

# sensed node apart from the bitline wire: 63 idle pass-gate drains, open mux leg, data line and
# sense-amplifier input, so that the whole node is about 45 fF at wire_c = 1
NODE_CAP_FF = 32.0

# strobe window, as the all-lvt worst split it gives; the calibrated strobe lands inside it
STROBE_SPLIT_MV = (100.0, 300.0)

# stimulus, ns
RAMP = 1.0
EDGE = 0.1
RAMP_PRECHARGE_OFF = 1.5
WRITE_START, WORDLINE_OFF, WRITE_OFF = 2.0, 3.0, 3.5
PRECHARGE_ON, PRECHARGE_OFF = 4.0, 6.5
READ_START = 7.0
READ_LENGTH = {"tt": 3.0, "ss_cold": 5.0, "ff_hot": 3.0, "sf_cold": 5.0, "fs_hot": 4.0}
GRID = 0.01
LEAKAGE_WINDOW = 2.0


class MapError(Exception):
    pass


# SWEEP DECK
def pwl(points):
    return "PWL(" + " ".join(f"{time}n {value}" for time, value in points) + ")"


def leakage_cells():
    """Each flavour in both states, wordline low and bitlines held at VDD, with its own supplies.

    The cells are written by their own wordline pulse during the supply ramp, so no .ic is needed.
    Returns the netlist lines and the control lines that print leak_FLAVOUR_pa and saving_pct.
    """
    lines = [
        f"Vwl_leak wl_leak 0 {pwl([(0, 0), (RAMP, '{vdd}'), (WORDLINE_OFF, '{vdd}'), (WORDLINE_OFF + EDGE, 0)])}",
    ]
    control = []
    for flavour in FLAVOURS:
        for state in (0, 1):
            name = f"{flavour}{state}"
            low, high = ("bl", "blb") if state == 0 else ("blb", "bl")
            written = [(0, 0), (RAMP, "{vdd}"), (WRITE_START, "{vdd}"), (WRITE_START + EDGE, 0),
                       (WRITE_OFF, 0), (WRITE_OFF + EDGE, "{vdd}")]
            lines += [
                f"Vsup_{name} sup_{name} 0 {pwl([(0, 0), (RAMP, '{vdd}')])}",
                f"V{low}_{name} {low}_{name} 0 {pwl(written)}",
                f"V{high}_{name} {high}_{name} 0 {pwl([(0, 0), (RAMP, '{vdd}')])}",
                f"Xleak_{name} bl_{name} blb_{name} wl_leak sup_{name} 0 bitcell_{flavour}",
            ]
            control.append(f"let leak_{name} = -(i(vsup_{name}) + i(vbl_{name}) + i(vblb_{name}))")
    return lines, control


def leakage_measures(end):
    """Control lines that average each cell's current over the last part of the run."""
    lines = []
    for flavour in FLAVOURS:
        for state in (0, 1):
            lines.append(f"meas tran leak_{flavour}{state}_a avg leak_{flavour}{state} "
                         f"from={end - LEAKAGE_WINDOW}n to={end}n")
        lines.append(f"let leak_{flavour}_pa = 0.5e12 * (leak_{flavour}0_a + leak_{flavour}1_a)")
    return lines


def sweep_deck(corner):
    end = READ_START + READ_LENGTH[corner["name"]]
    lines = [f"hybrid map sweep at {corner['name']}", gmid.model_header(corner)]
    lines += [f".include {ROOT / 'cells' / cell}.spice" for cell in CELLS]

    # SUPPLY AND CONTROLS
    # The wordline is high from the ramp on, and every cell is written q = 0 by the bitline
    # pull-down once precharge is off. The bitlines are then precharged again and released
    # before the read wordline.
    lines += [
        "",
        f"Vdd vdd 0 {pwl([(0, 0), (RAMP, '{vdd}')])}",
        f"Vpa pa_source 0 {pwl([(0, 0), (RAMP, '{vdd}'), (WORDLINE_OFF, '{vdd}'), (WORDLINE_OFF + EDGE, 0), (READ_START, 0), (READ_START + EDGE, '{vdd}')])}",
        "Rpa pa_source pa 1k",
        "Rpb vdd pb 1k",
        f"Vwrite write_source 0 {pwl([(0, 0), (WRITE_START, 0), (WRITE_START + EDGE, '{vdd}'), (WRITE_OFF, '{vdd}'), (WRITE_OFF + EDGE, 0)])}",
        "Rwrite write_source write 1k",
        f"Vpre pre_source 0 {pwl([(0, 0), (RAMP_PRECHARGE_OFF, 0), (RAMP_PRECHARGE_OFF + EDGE, '{vdd}'), (PRECHARGE_ON, '{vdd}'), (PRECHARGE_ON + EDGE, 0), (PRECHARGE_OFF, 0), (PRECHARGE_OFF + EDGE, '{vdd}')])}",
        "Rpre pre_source pre_n 100",
        "",
    ]

    # WORDLINES AND CELLS
    for flavour in FLAVOURS:
        lines.append(f"Xdriver_{flavour} pa pb wl_{flavour}_d vdd 0 wordline_driver")
        previous = f"wl_{flavour}_d"
        for column in range(COLUMNS):
            cell = f"{flavour}_{column}"
            lines += [
                f"Xwl_{cell} {previous} wl_{cell} 0 wl_segment",
                f"Xcell_{cell} bl_{cell} blb_{cell} wl_{cell} vdd 0 bitcell_{flavour}",
                f"Xbl_{cell} sense_{cell} bl_{cell} 0 bl_segment pitches={ROWS}",
                f"Xblb_{cell} senseb_{cell} blb_{cell} 0 bl_segment pitches={ROWS}",
                f"Cnode_{cell} sense_{cell} 0 {{{NODE_CAP_FF}f*wire_c}}",
                f"Cnodeb_{cell} senseb_{cell} 0 {{{NODE_CAP_FF}f*wire_c}}",
                f"Xpre_{cell} sense_{cell} senseb_{cell} pre_n vdd precharge",
                f"Xwrite_{cell} sense_{cell} write 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 "
                "ad=0.29 as=0.29 pd=2.58 ps=2.58",
            ]
            previous = f"wl_{cell}"
        lines.append("")

    # LEAKAGE CELLS
    leak_lines, leak_control = leakage_cells()
    lines += leak_lines

    waves = [f"v({node}_{flavour}_{column})" for node in ("wl", "sense", "senseb")
             for flavour in FLAVOURS for column in range(COLUMNS)]
    currents = [f"i(v{side}_{flavour}{state})" for flavour in FLAVOURS for state in (0, 1) for side in ("sup", "bl", "blb")]
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7 abstol=1e-15",
        "save v(pa) " + " ".join(waves + currents),
        f"tran 5p {end}n",
    ]
    lines += leak_control + leakage_measures(end)
    lines += [
        "echo " + " ".join(f"leak_{flavour}_pa=$&leak_{flavour}_pa" for flavour in FLAVOURS) + " > leakage.txt",
        "linearize",
        "wrdata waves.txt v(pa) " + " ".join(waves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# SWEEP RESULTS
def crossing(time, wave, level):
    """First time at which wave rises through level, linearly interpolated."""
    above = wave >= level
    index = np.argmax(above)
    if not above[index]:
        return math.nan
    if index == 0:
        return time[0]
    t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sweep_corner(corner):
    return read_sweep(gmid.run_ngspice(sweep_deck(corner), RUNS / corner["name"]), corner)


def read_sweep(folder, corner):
    """Wordline arrivals, splits on the time grid and cell leakage from one sweep run."""
    data = gmid.read_wrdata(folder / "waves.txt")
    time = data["time"] * 1e9
    vdd = corner["vdd"]
    read = time >= READ_START
    start = crossing(time[read], data["v(pa)"][read], vdd / 2)
    if math.isnan(start) or start < READ_START:
        raise MapError(f"{corner['name']}: the read wordline input never rose")

    grid = np.arange(0.0, READ_LENGTH[corner["name"]] - EDGE, GRID)
    rows = []
    for flavour in FLAVOURS:
        for column in range(COLUMNS):
            arrival = crossing(time[read], data[f"v(wl_{flavour}_{column})"][read], vdd / 2) - start
            if math.isnan(arrival):
                raise MapError(f"{corner['name']}: wordline of {flavour} never reached column {column}")
            split = data[f"v(senseb_{flavour}_{column})"] - data[f"v(sense_{flavour}_{column})"]
            rows.append((flavour, column, arrival, 1000 * np.interp(grid + start, time, split)))

    leakage = {}
    for item in (folder / "leakage.txt").read_text().split():
        name, value = item.split("=")
        leakage[name.removeprefix("leak_").removesuffix("_pa")] = float(value)
    if sorted(leakage) != sorted(FLAVOURS) or not all(value > 0 for value in leakage.values()):
        raise MapError(f"{corner['name']}: leakage measures incomplete or not positive: {leakage}")
    return grid, rows, leakage


def write_split_table(path, grid, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by scripts/hybrid_map.py sweep; split in mV at each time in ns after the wordline input\n")
        writer = csv.writer(handle)
        writer.writerow(["flavour", "column", "wl_arrival_ns"] + [f"{time:.3f}" for time in grid])
        for flavour, column, arrival, split in rows:
            writer.writerow([flavour, column, f"{arrival:.4f}"] + [f"{value:.2f}" for value in split])


def write_leakage_table(path, leakage):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by scripts/hybrid_map.py sweep; cell leakage in pA, mean of both states\n")
        writer = csv.writer(handle)
        writer.writerow(["flavour", "leak_pa"])
        for flavour, value in leakage.items():
            writer.writerow([flavour, f"{value:.3f}"])


def sweep(names):
    corners = gmid.corners()
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise MapError(f"unknown corner {unknown}; known {sorted(corners)}")
    TABLES.mkdir(parents=True, exist_ok=True)

    # two runs at a time, one ngspice thread each
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(names or corners, pool.map(lambda name: sweep_corner(corners[name]), names or corners)))
    for name, (grid, rows, leakage) in results.items():
        write_split_table(TABLES / f"split_{name}.csv", grid, rows)
        write_leakage_table(TABLES / f"leakage_{name}.csv", leakage)
        print(f"{name}: tables/map/split_{name}.csv, leakage in pA {leakage}")


# TABLES
def read_split_table(path):
    """Return (times, {(flavour, column): (arrival, splits)}) from one corner's table."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MapError(f"{path}: no such table; run the sweep first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = list(csv.reader(lines))
    if not reader or reader[0][:3] != ["flavour", "column", "wl_arrival_ns"] or len(reader[0]) < 4:
        raise MapError(f"{path}: header must start with flavour,column,wl_arrival_ns and list times")
    try:
        times = np.array([float(value) for value in reader[0][3:]])
        table = {}
        for row in reader[1:]:
            if len(row) != len(reader[0]):
                raise MapError(f"{path}: row {row[:2]} has {len(row)} fields, header has {len(reader[0])}")
            flavour, column = row[0], int(row[1])
            if flavour not in FLAVOURS or not 0 <= column < COLUMNS:
                raise MapError(f"{path}: unknown flavour or column in {row[:2]}")
            if (flavour, column) in table:
                raise MapError(f"{path}: {flavour} column {column} appears twice")
            values = np.array([float(value) for value in row[3:]])
            if not np.all(np.isfinite(values)):
                raise MapError(f"{path}: non-finite split for {flavour} column {column}")
            table[flavour, column] = (float(row[2]), values)
    except ValueError as error:
        raise MapError(f"{path}: {error}") from None
    if np.any(np.diff(times) <= 0):
        raise MapError(f"{path}: times are not rising")
    present = {flavour for flavour, _ in table}
    if REFERENCE not in present:
        raise MapError(f"{path}: no {REFERENCE} rows")
    for flavour in present:
        lacking = [column for column in range(COLUMNS) if (flavour, column) not in table]
        if lacking:
            raise MapError(f"{path}: {flavour} lacks columns {lacking[:4]}")
    return times, table


def read_leakage_table(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MapError(f"{path}: no such table; run the sweep first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = list(csv.reader(lines))
    if not reader or reader[0] != ["flavour", "leak_pa"]:
        raise MapError(f"{path}: header must be flavour,leak_pa")
    leakage = {}
    try:
        for flavour, value in reader[1:]:
            if flavour not in FLAVOURS:
                raise MapError(f"{path}: unknown flavour {flavour}")
            leakage[flavour] = float(value)
    except ValueError as error:
        raise MapError(f"{path}: {error}") from None
    if not all(value > 0 for value in leakage.values()):
        raise MapError(f"{path}: leakage must be positive")
    return leakage


# CHOICE
def strobe_points(times, reference):
    """Indices of the times at which the reference split lies in the strobe window."""
    low, high = STROBE_SPLIT_MV
    inside = np.flatnonzero((reference >= low) & (reference <= high))
    if len(inside) < 2:
        raise MapError(f"the worst {REFERENCE} split never spans {low} to {high} mV; lengthen the sweep")
    return inside


def dominated(splits, leakage):
    """Flavours that leak more at every corner and develop less split everywhere than another one."""
    present = sorted({flavour for table in splits.values() for flavour, _ in table[1]}, key=FLAVOURS.index)
    dropped = set()
    for worse in present:
        for better in present:
            if worse == better or better in dropped:
                continue
            leaks_more = all(leakage[corner][worse] >= leakage[corner][better] for corner in splits)
            slower = all(
                np.all(table[(worse, column)][1] <= table[(better, column)][1])
                for _, table in splits.values() for column in range(COLUMNS)
            )
            if leaks_more and slower:
                dropped.add(worse)
                break
    return dropped


def choose_columns(splits, leakage):
    """The least leaky qualifying flavour of each column; splits maps corner to (times, table)."""
    if LEAKAGE_CORNER not in leakage:
        raise MapError(f"no leakage at {LEAKAGE_CORNER}")
    if set(splits) - set(leakage):
        raise MapError(f"no leakage for corners {sorted(set(splits) - set(leakage))}")
    sets = {corner: {flavour for flavour, _ in table} for corner, (_, table) in splits.items()}
    present = set.union(*sets.values())
    if any(flavours != present for flavours in sets.values()):
        raise MapError(f"the corners hold different flavours: {sets}")
    lacking = [(corner, flavour) for corner in splits for flavour in present if flavour not in leakage[corner]]
    if lacking:
        raise MapError(f"no leakage for {lacking}")
    dropped = dominated(splits, leakage)
    candidates = sorted(present - dropped - {REFERENCE}, key=lambda flavour: leakage[LEAKAGE_CORNER][flavour])

    window = {}
    for corner, (times, table) in splits.items():
        window[corner] = strobe_points(times, table[(REFERENCE, COLUMNS - 1)][1])

    columns = []
    for column in range(COLUMNS):
        chosen = REFERENCE
        for flavour in candidates:
            if leakage[LEAKAGE_CORNER][flavour] >= leakage[LEAKAGE_CORNER][REFERENCE]:
                continue
            if all(
                np.all(table[(flavour, column)][1][window[corner]] >= table[(REFERENCE, COLUMNS - 1)][1][window[corner]])
                for corner, (_, table) in splits.items()
            ):
                chosen = flavour
                break
        columns.append(chosen)
    return columns, dropped


def write_map(path, columns):
    row = "".join(LETTERS[flavour] for flavour in columns)
    text = ["# generated by scripts/hybrid_map.py choose; row 0 first, column 0 first"] + [row] * ROWS
    pathlib.Path(path).write_text("\n".join(text) + "\n")


def write_leakage_deck(path, counts):
    """The leakage testbench with the map's counts typed in."""
    leak_lines, leak_control = leakage_cells()
    end = WRITE_OFF + 6.0
    total = ROWS * COLUMNS
    lines = [
        "* leakage of the hybrid array against all-lvt, generated by scripts/hybrid_map.py choose",
        "",
        "* MAP COUNTS",
    ]
    lines += [f".csparam count_{flavour}={counts[flavour]}" for flavour in FLAVOURS]
    lines += ["", "* CELLS"] + leak_lines
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "option abstol=1e-15",
        f"tran 5p {end}n",
    ]
    lines += leak_control + leakage_measures(end)
    lines += [
        "let array_pa = " + " + ".join(f"count_{flavour} * leak_{flavour}_pa" for flavour in FLAVOURS),
        f"let reference_pa = {total} * leak_lvt_pa",
        "let saving_pct = 100 * (1 - array_pa / reference_pa)",
    ]
    lines += [f"echo leak_{flavour}_pa = $&leak_{flavour}_pa" for flavour in FLAVOURS]
    lines += [
        "let array_na = array_pa / 1000",
        "echo array_na = $&array_na",
        "echo saving_pct = $&saving_pct",
        ".endc",
        ".end",
    ]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def load_tables(folder, corners):
    splits = {corner: read_split_table(folder / f"split_{corner}.csv") for corner in corners}
    leakage = {corner: read_leakage_table(folder / f"leakage_{corner}.csv") for corner in corners}
    return splits, leakage


def choose(corner_names=None):
    splits, leakage = load_tables(TABLES, corner_names or list(gmid.corners()))
    columns, dropped = choose_columns(splits, leakage)
    write_map(MAP, columns)
    counts = {flavour: ROWS * columns.count(flavour) for flavour in FLAVOURS}
    write_leakage_deck(LEAKAGE_DECK, counts)
    print("map:", "".join(LETTERS[flavour] for flavour in columns), "dropped:", sorted(dropped) or "none")
    print("columns:", {flavour: columns.count(flavour) for flavour in FLAVOURS})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("sweep", "choose"))
    parser.add_argument("corners", nargs="*", help="default: every locked corner")
    arguments = parser.parse_args()
    try:
        if arguments.step == "sweep":
            sweep(arguments.corners)
        else:
            choose(arguments.corners)
    except (MapError, RuntimeError, OSError) as error:
        sys.exit(f"hybrid_map.py: {error}")


if __name__ == "__main__":
    main()
