#!/usr/bin/env python3
"""Parameters of the real-number model from block runs, and its read access against the transistors."""

import os
import pathlib
import re
import subprocess
import sys

import numpy

try:
    from scripts import crossings
except ImportError:
    import crossings

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "array" / "tsuru_far_bit.spice"
MAP = ROOT / "array" / "flavour_map.txt"
MODEL = ROOT / "rtl" / "tsuru_buffer_model.sv"
FSM = ROOT / "rtl" / "cal_fsm.sv"
MODEL_BENCH = ROOT / "tests" / "model" / "tb_model_read.sv"
CELL_FILES = ["detector.spice", "replica_wordline.spice", "timing_wordline.spice", "replica_column.spice"]

PERIOD = 10.0          # ns
FIRST_EDGE = 20.0      # ns, after the supply ramp
READ_CODE = 8          # the delay code of the path run's read and write cycles
DQ_LOAD_FF = 12        # a capture register's input and its wire, as in the macro benches

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class BenchError(Exception):
    pass


# WAVEFORMS
def read_table(path, names):
    """{name: (times, values)} from wrdata, which writes a time column before each vector."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform table at {path}")
    times, columns = [], {name: [] for name in names}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != 2 * len(names):
            raise BenchError(f"{path}:{number}: {len(row)} columns, expected {2 * len(names)}")
        times.append(row[0])
        for k, name in enumerate(names):
            columns[name].append(row[2 * k + 1])
    if len(times) < 2:
        raise BenchError(f"{path}: no waveform")
    return {name: (times, values) for name, values in columns.items()}


def crossing(wave, level, edge, after, before=None):
    """First time after 'after' that the wave crosses level on the given edge, interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge}")
    times, values = wave
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        if before is not None and times[k - 1] > before:
            break
        low, high = values[k - 1], values[k]
        crossed = low < level <= high if edge == "rise" else low > level >= high
        if crossed:
            return times[k - 1] + (level - low) / (high - low) * (times[k] - times[k - 1])
    return None


def delay(wave_from, edge_from, wave_to, edge_to, level, after, before):
    """Delay between a crossing of one wave and the next crossing of another, within a window."""
    start = crossing(wave_from, level, edge_from, after, before)
    if start is None:
        raise BenchError(f"no {edge_from} between {after * 1e9:.2f} and {before * 1e9:.2f} ns")
    end = crossing(wave_to, level, edge_to, start, before)
    if end is None:
        raise BenchError(f"no {edge_to} after the {edge_from} at {start * 1e9:.3f} ns")
    return end - start


def value_at(wave, time):
    times, values = wave
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"{time * 1e9:.2f} ns is outside the run")
    for k in range(1, len(times)):
        if times[k] >= time:
            span = times[k] - times[k - 1]
            share = 0.0 if span == 0 else (time - times[k - 1]) / span
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def charge(wave, start, stop):
    """Integral of a current wave from start to stop, trapezoids."""
    times, values = wave
    if start < times[0] or stop > times[-1] or stop <= start:
        raise BenchError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns is outside the run")
    total = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        v_left, v_right = value_at(wave, left), value_at(wave, right)
        total += 0.5 * (v_left + v_right) * (right - left)
    return total


def edge_ns(k):
    return FIRST_EDGE + PERIOD * k


def pwl(points):
    return "PWL(" + " ".join(f"{t:.4g}n {v}" for t, v in points) + ")"


def level_source(name, node, windows, vdd="{vdd}", ramp=0.1):
    """A source that is high inside each (start, stop) window in ns, with ramps, and low elsewhere."""
    merged = []
    for start, stop in sorted(windows):
        if merged and start <= merged[-1][1] + ramp:
            merged[-1] = (merged[-1][0], max(stop, merged[-1][1]))
        else:
            merged.append((start, stop))
    points = [(0, 0)]
    for start, stop in merged:
        points += [(start, 0), (start + ramp, vdd), (stop, vdd), (stop + ramp, 0)]
    return f"V{name} {node} 0 {pwl(points)}"


def map_counts(path=MAP):
    counts = {"s": 0, "p": 0, "l": 0}
    rows = [line.strip() for line in pathlib.Path(path).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    if len(rows) != 64 or any(len(row) != 32 for row in rows):
        raise BenchError(f"{path}: expected 64 rows of 32 cells")
    for row in rows:
        for flavour in row:
            if flavour not in counts:
                raise BenchError(f"{path}: unknown flavour {flavour!r}")
            counts[flavour] += 1
    return counts


# PATH RUN
# A trial at every code, then a read, a write and a read with the code at READ_CODE. The detector
# latch is cleared across each launch edge and sampled just before the next one, as the
# calibration logic samples it. The trials run back to back, one a cycle, and each code is set half
# a cycle before its edge, so a trial's path resets through the next trial's code: the run shows
# that the reset at every code from 1 to 15 ends before the next edge. After one idle cycle the
# read, the write and the read run one a cycle too.
TRIAL_CODES = list(range(16))
TRIAL_EDGES = [1 + k for k in range(len(TRIAL_CODES))]
READ_EDGES = [TRIAL_EDGES[-1] + 2, TRIAL_EDGES[-1] + 4]
WRITE_EDGE = TRIAL_EDGES[-1] + 3
PATH_NODES = ["clk", "xctl.act", "start", "twl", "sae_raw", "sae", "rwl_en", "rwl", "strobe", "rbl",
              "xdet.tap", "fire", "i_macro"]


def code_windows(bit):
    windows = []
    for code, k in zip(TRIAL_CODES, TRIAL_EDGES):
        if code >> bit & 1:
            windows.append((edge_ns(k) - 5, edge_ns(k) + 5))
    if READ_CODE >> bit & 1:
        windows.append((edge_ns(READ_EDGES[0]) - 5, edge_ns(READ_EDGES[-1]) + 5))
    return windows


def path_deck(header, netlist):
    top = TOP.read_text()
    loads = [line for line in top.splitlines()
             if re.match(r"^(Xpre_low|Xwpl\d|XLpl\d[np]|Xpc\d+|XL\w+) ", line)]
    if not any(line.startswith("Xpre_low ") for line in loads) or not any(line.startswith("XLprep ") for line in loads):
        raise BenchError(f"{TOP}: the predecoder or the unsimulated loads are missing")
    trials = [(edge_ns(k) - 5, edge_ns(k) + 5) for k in TRIAL_EDGES]
    accesses = [(edge_ns(k) - 5, edge_ns(k) + 5) for k in READ_EDGES + [WRITE_EDGE]]
    clear_low = [(edge_ns(k) + 0.3, edge_ns(k) + PERIOD - 0.3) for k in TRIAL_EDGES]
    clear_points = [(0, 0), (1.9, 0), (2.0, "{vdd}")]
    for start, stop in clear_low:
        clear_points += [(start, "{vdd}"), (start + 0.1, 0), (stop, 0), (stop + 0.1, "{vdd}")]
    stop = edge_ns(READ_EDGES[-1]) + PERIOD
    lines = [
        "tsuru-buffer model bench: control, timing wordline, delay line and replica path",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / 'cells' / name}" for name in CELL_FILES),
        "",
        "* SUPPLIES",
        "Vmacro vdd 0 PWL(0 0 2n {vdd})",
        "Vbench vdrv 0 PWL(0 0 2n {vdd})",
        "",
        "* STIMULUS THROUGH KIT BUFFERS",
        f"Vclk clk_s 0 PULSE(0 {{vdd}} {FIRST_EDGE - 0.05}n 0.1n 0.1n 4.9n {PERIOD}n)",
        "Xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_8",
        level_source("rep_go", "rep_go_s", trials),
        level_source("ce", "ce_s", accesses),
        level_source("we", "we_s", [(edge_ns(WRITE_EDGE) - 5, edge_ns(WRITE_EDGE) + 5)]),
        level_source("ready", "ready_s", [(edge_ns(READ_EDGES[0]) - 6, stop)]),
        "Vaddr addr_s 0 PWL(0 0 2n {vdd})",
        "Vdiv div_s 0 PWL(0 0 2n {vdd})",
        f"Vclear clear_s 0 {pwl(clear_points)}",
        *(level_source(f"code{bit}", f"code{bit}_s", code_windows(bit)) for bit in range(4)),
        *(f"Xb{net} {net}_s 0 0 vdrv vdrv {net} sky130_fd_sc_hd__buf_2"
          for net in ["rep_go", "ce", "we", "ready", "addr", "div", "clear", "code0", "code1", "code2", "code3"]),
        "",
        "* BLOCKS",
        "Xctl clk ce we addr addr addr addr addr addr addr addr ready rep_go sae_raw write_end",
        "+ ra2 ra3 ra4 ra5 ra6 ra7 ckb start wl_en_arr rwl_en pre_n",
        "+ rsel_n0 rsel_n1 rsel_n2 rsel_n3 wsel0 wsel1 wsel2 wsel3 wen sae strobe twl tw_en write_start vdd vss control",
        "Xtwl tw_en twl vdd vss timing_wordline",
        "Xdelay twl write_start code0 code1 code2 code3 sae_raw write_end vdd vss delay_line",
        "Vss vss 0 0",
        "",
        "* REPLICA PATH",
        "Xrwl rwl_en rwl vdd vss replica_wordline",
        "Xrload rwl rbl vdd vss replica_load",
        "Xrpre rbl pre_n vdd replica_precharge",
        "Xrmux rbl rdl vdd vss replica_mux_legs",
        "Xrdl rdl rdl_s pre_n vdd vss replica_data_line",
        "Xrsi rdl_s vdd vss replica_sense_input",
        "Xdet rbl strobe clear div fire vdd vss detector",
        "",
        "* LOADS",
        "* the far-bit top's predecoder, precharge and unsimulated gates, and the slice's gates",
        *loads,
        "Xpc31 vdd vdd pre_n vdd precharge",
        "Xdp7 vdd vdd pre_n vdd dl_precharge",
        "Xsa7 vdd vdd sae sa_p sa_n vdd vss sense_amp",
        "Xrd7 ckb vss vss vss vdd vdd wd7 sky130_fd_sc_hd__dfxtp_1",
        "",
        "* the macro benches' d_source holds trtol at 1, so this run is held to the same accuracy",
        ".option trtol=1",
        f".tran 200p {stop}n",
        ".control",
        "run",
        "let i_macro = -i(vmacro)",
        "wrdata path.tab " + " ".join(f"v({node})" if node != "i_macro" else node for node in PATH_NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def lost_accesses(waves, vdd):
    """Clock edges of the path run that started no access: act never rose in that cycle."""
    lost = 0
    for k in TRIAL_EDGES + READ_EDGES + [WRITE_EDGE]:
        start, stop = (edge_ns(k) - 1) * 1e-9, (edge_ns(k) + PERIOD - 0.5) * 1e-9
        value_at(waves["xctl.act"], stop)  # a run that ends early fails here
        lost += crossing(waves["xctl.act"], vdd / 2, "rise", start, stop) is None
    return lost


def path_figures(waves, vdd):
    half = vdd / 2
    ns = 1e-9
    delays, windows, fires = [], [], []
    rows = {"clock": [], "precharge": [], "timing_wl": [], "launch": [], "replica_wl": [], "strobe": []}
    for code, k in zip(TRIAL_CODES, TRIAL_EDGES):
        start, stop = (edge_ns(k) - 1) * ns, (edge_ns(k) + PERIOD - 0.5) * ns
        rows["clock"].append(delay(waves["clk"], "rise", waves["xctl.act"], "rise", half, start, stop))
        rows["precharge"].append(delay(waves["xctl.act"], "rise", waves["start"], "rise", half, start, stop))
        rows["timing_wl"].append(delay(waves["start"], "rise", waves["twl"], "rise", half, start, stop))
        delays.append(delay(waves["twl"], "rise", waves["sae_raw"], "rise", half, start, stop))
        rows["launch"].append(delay(waves["start"], "rise", waves["rwl_en"], "rise", half, start, stop))
        rows["strobe"].append(delay(waves["sae_raw"], "rise", waves["strobe"], "rise", half, start, stop))
        fires.append(value_at(waves["fire"], stop) > half)
        # the replica wordline opens fully only where the kill comes late enough
        opened = crossing(waves["rwl"], half, "rise", start, stop)
        if opened is not None:
            rows["replica_wl"].append(opened - crossing(waves["rwl_en"], half, "rise", start, stop))

    # REPLICA
    # Its kill and its bitline reaching the divider tap, in the longest trial
    k = TRIAL_EDGES[-1]
    start, stop = (edge_ns(k) - 1) * ns, (edge_ns(k) + PERIOD - 0.5) * ns
    kill = delay(waves["sae_raw"], "rise", waves["rwl"], "fall", half, start, stop)
    opened = crossing(waves["rwl"], half, "rise", start, stop)
    tap = value_at(waves["xdet.tap"], (edge_ns(k) + 0.5) * ns)
    tripped = crossing(waves["rbl"], tap, "fall", opened, stop)
    if tripped is None:
        raise BenchError("the replica bitline never reached the divider tap in the longest trial")

    read = []
    for k in READ_EDGES:
        start, stop = (edge_ns(k) - 1) * ns, (edge_ns(k) + PERIOD - 0.5) * ns
        read.append(delay(waves["sae_raw"], "rise", waves["sae"], "rise", half, start, stop))

    energy = {}
    for name, k in (("read", READ_EDGES[0]), ("write", WRITE_EDGE)):
        energy[name] = vdd * charge(waves["i_macro"], (edge_ns(k) - 0.5) * ns, (edge_ns(k) + PERIOD - 0.5) * ns)

    mean = lambda values: sum(values) / len(values)
    figures = {
        "t_clock_ns": mean(rows["clock"]) / ns,
        "t_precharge_ns": mean(rows["precharge"]) / ns,
        "t_timing_wl_ns": mean(rows["timing_wl"]) / ns,
        **delay_weights([value / ns for value in delays]),
        "delays_ns": [value / ns for value in delays],
        "t_sense_en_ns": max(read) / ns,
        "t_launch_ns": mean(rows["launch"]) / ns,
        "t_replica_wl_ns": mean(rows["replica_wl"]) / ns,
        "t_kill_ns": kill / ns,
        "t_strobe_ns": mean(rows["strobe"]) / ns,
        "t_bitline_trip_ns": (tripped - opened) / ns,
        "block_threshold": first_firing(fires),
        "e_path_read_pj": energy["read"] * 1e12,
        "e_path_write_pj": energy["write"] * 1e12,
    }
    figures["t_trip_ns"] = trip_window(figures, fires)
    return figures


def delay_weights(delays_ns):
    """Delay at code 0 and the weight of each code bit, least squares over the 16 codes."""
    if len(delays_ns) != 16:
        raise BenchError(f"{len(delays_ns)} delays, expected one a code")
    rows = [[1.0] + [float(code >> bit & 1) for bit in range(4)] for code in range(16)]
    solution = numpy.linalg.lstsq(numpy.array(rows), numpy.array(delays_ns), rcond=None)[0]
    names = ["t_delay_ns", "t_code1_ns", "t_code2_ns", "t_code4_ns", "t_code8_ns"]
    return {name: float(value) for name, value in zip(names, solution)}


def first_firing(fires):
    """Smallest code that fired, 16 for none; a code that fires below one that does not is an error."""
    first = next((code for code, fired in enumerate(fires) if fired), len(fires))
    if not all(fires[first:]):
        raise BenchError(f"the detector fired at codes {[c for c, f in enumerate(fires) if f]}, not from one code up")
    return first


def trip_window(figures, fires):
    """Detector window at which the trial fires, halfway between the last code that did not fire and
    the first that did; half a step beyond the range where every code or none fired."""
    first = first_firing(fires)
    window = [detector_window_ns(figures, code) for code in range(16)]
    if first == 0:
        return window[0] - 0.5 * (window[1] - window[0])
    if first == 16:
        return window[15] + 0.5 * (window[15] - window[14])
    return 0.5 * (window[first - 1] + window[first])


def delay_fit_error_ps(path):
    """Largest gap between the binary-weighted delay and the measured one over the 16 codes."""
    return 1e3 * max(abs(delay_line_ns(path, code) - measured) for code, measured in enumerate(path["delays_ns"]))


# CELL RUN
def cell_deck(header, netlist):
    lines = [
        "tsuru-buffer model bench: read current of the far cell and leakage of each flavour",
        f".include {header}",
        f".include {netlist}",
        "",
        "* each cell is written through its bitline, then leaks with its wordline low;",
        "* the read cell opens its wordline again from 5 ns",
        "Vwl_leak wl_leak 0 PWL(0 0 1n {vdd} 3n {vdd} 3.1n 0)",
        "Vwl_read wl_read 0 PWL(0 0 1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd})",
    ]
    for flavour in ("svt", "lvtpg", "lvt"):
        for side in (0, 1):
            low, high = ("bl", "blb") if side == 0 else ("blb", "bl")
            cell = f"{flavour}{side}"
            lines += [
                f"Vsup_{cell} sup_{cell} 0 PWL(0 0 1n {{vdd}})",
                f"V{low}_{cell} {low}_{cell} 0 PWL(0 0 1n {{vdd}} 2n {{vdd}} 2.1n 0 3.5n 0 3.6n {{vdd}})",
                f"V{high}_{cell} {high}_{cell} 0 PWL(0 0 1n {{vdd}})",
                f"X{cell} bl_{cell} blb_{cell} wl_leak sup_{cell} 0 bitcell_{flavour}",
            ]
    lines += [
        "Vsup_read sup_read 0 PWL(0 0 1n {vdd})",
        "Vbl_read bl_read 0 PWL(0 0 1n {vdd} 2n {vdd} 2.1n 0 3.5n 0 3.6n {vdd})",
        "Vblb_read blb_read 0 PWL(0 0 1n {vdd})",
        "Xread bl_read blb_read wl_read sup_read 0 bitcell_lvt",
        "",
        ".tran 5p 9.5n",
        ".control",
        "option abstol=1e-15",
        "run",
    ]
    for flavour in ("svt", "lvtpg", "lvt"):
        for side in (0, 1):
            cell = f"{flavour}{side}"
            lines.append(f"let current_{cell} = -(i(vsup_{cell}) + i(vbl_{cell}) + i(vblb_{cell}))")
            lines.append(f"meas tran leak_{cell} avg current_{cell} from=7.5n to=9.5n")
    lines += [
        "let current_read = -i(vbl_read)",
        "meas tran read_current avg current_read from=8n to=9.5n",
        *(f"print leak_{flavour}{side}" for flavour in ("svt", "lvtpg", "lvt") for side in (0, 1)),
        "print read_current",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def printed_values(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                pass
    return values


def cell_figures(log_text):
    values = printed_values(log_text)
    needed = [f"leak_{flavour}{side}" for flavour in ("svt", "lvtpg", "lvt") for side in (0, 1)] + ["read_current"]
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"cell run: no {', '.join(missing)}")
    figures = {f"i_leak_{flavour}_pa": 0.5e12 * (values[f"leak_{flavour}0"] + values[f"leak_{flavour}1"])
               for flavour in ("svt", "lvtpg", "lvt")}
    figures["i_cell_ua"] = 1e6 * values["read_current"]
    if figures["i_cell_ua"] <= 0:
        raise BenchError(f"cell run: read current {figures['i_cell_ua']:.3g} uA is not positive")
    return figures


# SLICE RUN
# A write of 0, a read, a write of 1 and a read on column 31's far cell. The wordline stays open
# for the development time of the path run and sense enable follows its fall as in the macro.
SLICE_NODES = ["wl63", "sae", "bl", "blb", "dl", "dlb", "outp", "outn", "q", "i_slice"]
SLICE_ACCESSES = [(10, True, 1), (20, False, 1), (30, True, 0), (40, False, 0), (50, True, 1), (60, False, 1)]


def slice_deck(header, netlist, development_ns, sense_gap_ns):
    def access(edge, write, data):
        return dict(edge=edge, write=write, data=data)
    accesses = [access(edge, write, data) for edge, write, data in SLICE_ACCESSES]
    wordline, sense, precharge_off, select_read, select_write, wen, din = [], [], [], [], [], [], []
    for item in accesses:
        edge = item["edge"]
        precharge_off.append((edge, edge + 4.5))
        if item["write"]:
            wordline.append((edge + 0.3, edge + 2.3))
            select_write.append((edge + 0.2, edge + 2.4))
            wen.append((edge + 0.2, edge + 2.4))
            if item["data"]:
                din.append((edge - 1, edge + 3))
        else:
            fall = edge + 0.3 + development_ns
            wordline.append((edge + 0.3, fall))
            sense.append((fall + max(sense_gap_ns, 0.0), fall + max(sense_gap_ns, 0.0) + 2.0))
            select_read.append((edge - 0.5, edge + 4.5))
    rsel_points = [(0, 0), (1.0, "{vdd}")]
    for start, stop in select_read:
        rsel_points += [(start, "{vdd}"), (start + 0.1, 0), (stop, 0), (stop + 0.1, "{vdd}")]
    lines = [
        "tsuru-buffer model bench: sense slice, sense amplifier and output latch",
        f".include {header}",
        f".include {netlist}",
        "",
        "* SUPPLIES",
        "Vslice vdd 0 PWL(0 0 1n {vdd})",
        "Vbench vdrv 0 PWL(0 0 1n {vdd})",
        "Vss vss 0 0",
        "",
        "* STIMULUS THROUGH KIT BUFFERS",
        level_source("wl", "wl_s", wordline),
        level_source("sae", "sae_s", sense),
        level_source("pre", "pre_s", precharge_off),
        f"Vrsel rsel_s 0 {pwl(rsel_points)}",
        level_source("wsel", "wsel_s", select_write),
        level_source("wen", "wen_s", wen),
        level_source("din", "din_s", din),
        "Xbwl wl_s 0 0 vdrv vdrv wl63 sky130_fd_sc_hd__buf_2",
        "Xbsae sae_s 0 0 vdrv vdrv sae sky130_fd_sc_hd__buf_8",
        "Xbpre pre_s 0 0 vdrv vdrv pre_n sky130_fd_sc_hd__buf_4",
        "Xbrsel rsel_s 0 0 vdrv vdrv rsel_n sky130_fd_sc_hd__buf_2",
        "Xbwsel wsel_s 0 0 vdrv vdrv wsel sky130_fd_sc_hd__buf_2",
        "Xbwen wen_s 0 0 vdrv vdrv wen sky130_fd_sc_hd__buf_4",
        "Xbdin din_s 0 0 vdrv vdrv din sky130_fd_sc_hd__buf_2",
        "",
        "* SLICE, WITH THE OTHER THREE COLUMNS' LEGS ON ITS DATA LINE",
        "Xslice vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss wl63",
        "+ pre_n rsel_n wsel din wen sae outp outn bl blb dl dlb vdd vss sense_slice",
        *(f"Xmx{column} vdd vdd dl dlb vdd vss vdd vss mux_leg" for column in (28, 29, 30)),
        "Xdo outp outn q vdd vss dout_latch",
        f"Cq q 0 {DQ_LOAD_FF}f",
        "",
        ".tran 100p 70n",
        ".control",
        "run",
        "let i_slice = -i(vslice)",
        "wrdata slice.tab " + " ".join(f"v({node})" if node != "i_slice" else node for node in SLICE_NODES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slice_figures(waves, vdd, i_cell_ua):
    half = vdd / 2
    ns = 1e-9
    sense, output, splits, drops, slopes = [], [], [], [], []
    reads = [(edge, data) for edge, write, data in SLICE_ACCESSES if not write]
    for number, (edge, data) in enumerate(reads):
        start, stop = (edge - 0.5) * ns, (edge + 9.5) * ns
        opened = crossing(waves["wl63"], half, "rise", start, stop)
        closed = crossing(waves["wl63"], half, "fall", start, stop)
        fired = crossing(waves["sae"], half, "rise", start, stop)
        if None in (opened, closed, fired):
            raise BenchError(f"slice run: no wordline or sense enable in the read at {edge} ns")
        # the side that falls holds the data read; a 1 pulls outn down and sets q
        falling, output_name = ("outn", "q") if data else ("outp", "q")
        resolved = crossing(waves[falling], half, "fall", fired, stop)
        if resolved is None:
            raise BenchError(f"slice run: {falling} never fell after sense enable in the read at {edge} ns")
        if (value_at(waves["q"], stop) > half) != bool(data):
            raise BenchError(f"slice run: q did not read {data} at {edge} ns")
        sense.append(resolved - fired)
        # q changes only where the word read differs from the one before; the first read may not
        if number > 0 and data != reads[number - 1][1]:
            edge_q = "rise" if data else "fall"
            settled = crossing(waves[output_name], half, edge_q, resolved, stop)
            if settled is None:
                raise BenchError(f"slice run: q never moved to {data} at {edge} ns")
            output.append(settled - resolved)
        split = value_at(waves["dl"], fired) - value_at(waves["dlb"], fired)
        splits.append(split if data else -split)
        drop = value_at(waves["bl"], fired) - value_at(waves["blb"], fired)
        drops.append(drop if data else -drop)
        # the falling bitline's slope over the middle of the wordline pulse
        line = waves["blb"] if data else waves["bl"]
        early, late = opened + 0.25 * (closed - opened), opened + 0.75 * (closed - opened)
        slopes.append((value_at(line, early) - value_at(line, late)) / (late - early))
    if min(splits) <= 0:
        raise BenchError(f"slice run: a data-line split of the wrong sign ({min(splits) * 1e3:.1f} mV)")
    slope = sum(slopes) / len(slopes)
    if slope <= 0:
        raise BenchError("slice run: the bitline did not fall while the wordline was open")
    energy_read = vdd * charge(waves["i_slice"], 39.5 * ns, 49.5 * ns)
    energy_write = vdd * charge(waves["i_slice"], 29.5 * ns, 39.5 * ns)
    return {
        "t_sense_ns": max(sense) / ns,
        "t_output_ns": max(output) / ns,
        "slice_split_mv": 1e3 * min(splits),
        "slice_bitline_mv": 1e3 * min(drops),
        "c_sensed_ff": 1e15 * i_cell_ua * 1e-6 / slope,
        "e_slice_read_pj": 1e12 * energy_read,
        "e_slice_write_pj": 1e12 * energy_write,
    }


# TRANSISTOR REFERENCE
# The far-bit top with the delay code held at the model's calibrated code: a write of 0, a read,
# a write of 1, a read, a write of 0 and a read of word 255, back to back. Bit 7 is simulated.
REFERENCE_ACCESSES = [("idle", 0), ("write", 0), ("read", 0), ("write", 1), ("read", 1), ("write", 0), ("read", 0)]


def reference_deck(header, netlist, top_file, code):
    ce = [(edge_ns(k) - 5, edge_ns(k) + 5) for k, (kind, _) in enumerate(REFERENCE_ACCESSES) if kind != "idle"]
    we = [(edge_ns(k) - 5, edge_ns(k) + 5) for k, (kind, _) in enumerate(REFERENCE_ACCESSES) if kind == "write"]
    din = [(edge_ns(k) - 5, edge_ns(k) + 5) for k, (kind, data) in enumerate(REFERENCE_ACCESSES)
           if kind == "write" and data]
    stop = edge_ns(len(REFERENCE_ACCESSES)) + 1
    addr = " ".join(f"addr{bit}" for bit in range(8))
    lines = [
        "tsuru-buffer model bench: read access of the far-bit top with the code held",
        f".include {header}",
        f".include {netlist}",
        *(f".include {ROOT / 'cells' / name}" for name in CELL_FILES),
        f".include {top_file}",
        "",
        "Vmacro vdd 0 PWL(0 0 2n {vdd})",
        "Vbench vdrv 0 PWL(0 0 2n {vdd})",
        f"Vclk clk_s 0 PULSE(0 {{vdd}} {FIRST_EDGE - 0.05}n 0.1n 0.1n 4.9n {PERIOD}n)",
        "Xbclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_8",
        "Vrst rst_s 0 PWL(0 0 2n {vdd})",
        "Vaddr addr_s 0 PWL(0 0 2n {vdd})",
        level_source("ce", "ce_s", ce),
        level_source("we", "we_s", we),
        level_source("din", "din_s", din),
        "Xbrst rst_s 0 0 vdrv vdrv rst_n sky130_fd_sc_hd__buf_2",
        "Xbce ce_s 0 0 vdrv vdrv ce sky130_fd_sc_hd__buf_2",
        "Xbwe we_s 0 0 vdrv vdrv we sky130_fd_sc_hd__buf_2",
        "Xbdin din_s 0 0 vdrv vdrv din7 sky130_fd_sc_hd__buf_2",
        *(f"Xbaddr{bit} addr_s 0 0 vdrv vdrv addr{bit} sky130_fd_sc_hd__buf_2" for bit in range(8)),
        f"Xdut clk rst_n ce we {addr} din7 dout7 ready cal_fail trim0 trim1 trim2 trim3 vdd 0 tsuru_far_bit_held",
        f"Cq7 dout7 0 {DQ_LOAD_FF}f",
        "",
        "* the access bench's d_source holds trtol at 1, so this run is held to the same accuracy",
        ".option trtol=1",
        f".tran 200p {stop}n",
        ".control",
        "run",
        "wrdata reference.tab v(clk) v(dout7) v(trim0) v(trim1) v(trim2) v(trim3)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference_figures(waves, vdd, code):
    half = vdd / 2
    ns = 1e-9
    held = sum((value_at(waves[f"trim{bit}"], edge_ns(0) * ns) > half) << bit for bit in range(4))
    if held != code:
        raise BenchError(f"reference run: trim reads {held}, the held code is {code}")
    accesses = []
    previous = None
    for k, (kind, data) in enumerate(REFERENCE_ACCESSES):
        if kind != "read":
            continue
        start, stop = edge_ns(k) * ns - 0.5 * ns, (edge_ns(k) + PERIOD - 0.3) * ns
        read = value_at(waves["dout7"], stop) > half
        if read != bool(data):
            raise BenchError(f"reference run: the read at {edge_ns(k):.0f} ns gave {int(read)}, expected {data}")
        if previous is not None and previous != data:
            edge = "rise" if data else "fall"
            accesses.append(delay(waves["clk"], "rise", waves["dout7"], edge, half, start, stop))
        previous = data
    if not accesses:
        raise BenchError("reference run: no read changed dout")
    return max(accesses) / ns


# MODEL RUN
PARAMETERS = [
    ("T_CLOCK_NS", "t_clock_ns"), ("T_PRECHARGE_NS", "t_precharge_ns"), ("T_TIMING_WL_NS", "t_timing_wl_ns"),
    ("T_DELAY_NS", "t_delay_ns"), ("T_CODE1_NS", "t_code1_ns"), ("T_CODE2_NS", "t_code2_ns"),
    ("T_CODE4_NS", "t_code4_ns"), ("T_CODE8_NS", "t_code8_ns"), ("T_SENSE_EN_NS", "t_sense_en_ns"),
    ("T_SENSE_NS", "t_sense_ns"), ("T_OUTPUT_NS", "t_output_ns"), ("T_LAUNCH_NS", "t_launch_ns"),
    ("T_REPLICA_WL_NS", "t_replica_wl_ns"), ("T_KILL_NS", "t_kill_ns"), ("T_TRIP_NS", "t_trip_ns"),
    ("T_STROBE_NS", "t_strobe_ns"), ("VDD", "vdd"), ("I_CELL_UA", "i_cell_ua"), ("C_SENSED_FF", "c_sensed_ff"),
    ("E_READ_PJ", "e_read_pj"), ("E_WRITE_PJ", "e_write_pj"), ("I_LEAK_SVT_PA", "i_leak_svt_pa"),
    ("I_LEAK_LVTPG_PA", "i_leak_lvtpg_pa"), ("I_LEAK_LVT_PA", "i_leak_lvt_pa"),
]


def parameter_text(figures, counts):
    """Parameter overrides of the model, as an SV parameter list."""
    items = [f".{name}({figures[key]:.6g})" for name, key in PARAMETERS]
    items += [f".N_SVT({counts['s']})", f".N_LVTPG({counts['p']})", f".N_LVT({counts['l']})"]
    return "#(\n  " + ",\n  ".join(items) + "\n)"


def run_model(folder, figures, counts):
    folder = pathlib.Path(folder)
    (folder / "model_parameters.svh").write_text(
        "// generated by scripts/model_bench.py from this corner's block runs\n"
        f"`define TSURU_MODEL_PARAMETERS {parameter_text(figures, counts).replace(chr(10), ' ')}\n")
    image = folder / "model_read.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(image),
                            str(FSM), str(MODEL), str(MODEL_BENCH)], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "model_read.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "$finish called" not in run.stdout + run.stderr:
        raise BenchError(f"the model run failed, see {folder / 'model_read.log'}")
    values = printed_values(run.stdout)
    for name in ("model_access_ns", "model_code", "model_cal_fail", "model_errors", "model_ready_cycles"):
        if name not in values:
            raise BenchError(f"the model run printed no {name}")
    if values["model_errors"] != 0:
        raise BenchError(f"the model read back {values['model_errors']:.0f} wrong words")
    return values


# NGSPICE
def ngspice(folder, name, text):
    folder = pathlib.Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, HOME=str(folder))
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                                env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|Timestep too small", text, re.M):
        tail = "\n".join(text.strip().splitlines()[-8:])
        raise BenchError(f"ngspice failed on {deck}:\n{tail}")
    return text


def corner_vdd():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is {text!r}, not a voltage") from None


def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model_bench: {missing} is not set; signoff runs this bench", file=sys.stderr)
        return 2
    try:
        vdd = corner_vdd()
        counts = map_counts()

        # BLOCKS
        waves = read_path(folder, header, netlist)
        lost = lost_accesses(waves, vdd)
        if lost:
            raise BenchError(f"{lost} clock edges of the path run started no access (lost_accesses = {lost})")
        path = path_figures(waves, vdd)
        ngspice_text = ngspice(folder, "cell", cell_deck(header, netlist))
        cell = cell_figures(ngspice_text)
        figures = dict(path, **cell, vdd=vdd)

        # development at the code that the model's calibration will find, for the slice run
        threshold = model_threshold(figures)
        code = 15 if threshold < 1 or threshold > 14 else threshold + 1
        development = development_ns(figures, code)
        ngspice(folder, "slice", slice_deck(header, netlist, development,
                                            figures["t_sense_en_ns"] - figures["t_kill_ns"]))
        figures.update(slice_figures(read_table(folder / "slice.tab", SLICE_NODES), vdd, figures["i_cell_ua"]))

        # ENERGY AND LEAKAGE
        # Each of the eight bits has the slice's read or write, and its three unselected columns
        # discharge their bitlines in a read as the selected one does.
        bitline_pj = 1e-3 * figures["c_sensed_ff"] * vdd * figures["slice_split_mv"] * 1e-3
        figures["e_read_pj"] = figures["e_path_read_pj"] + 8 * figures["e_slice_read_pj"] + 24 * bitline_pj
        figures["e_write_pj"] = figures["e_path_write_pj"] + 8 * figures["e_slice_write_pj"] + 24 * bitline_pj
        leakage_na = 1e-3 * (counts["s"] * figures["i_leak_svt_pa"] + counts["p"] * figures["i_leak_lvtpg_pa"]
                             + counts["l"] * figures["i_leak_lvt_pa"])

        # MODEL AGAINST THE TRANSISTORS
        model = run_model(folder, figures, counts)
        if int(model["model_code"]) != code:
            raise BenchError(f"the model calibrated to {model['model_code']:.0f}, its threshold gives {code}")
        top_file = folder / "tsuru_far_bit_held.spice"
        held = crossings.held_top_text(TOP.read_text())
        if held.count(".param held_code=-1\n") != 1:
            raise BenchError("the held top has no held_code parameter")
        top_file.write_text(held.replace(".param held_code=-1\n", f".param held_code={code}\n"))
        ngspice(folder, "reference", reference_deck(header, netlist, top_file.name, code))
        transistor_ns = reference_figures(read_table(folder / "reference.tab",
                                                     ["clk", "dout7", "trim0", "trim1", "trim2", "trim3"]), vdd, code)
    except (BenchError, crossings.CrossingError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    error_pct = 100 * abs(model["model_access_ns"] - transistor_ns) / transistor_ns
    printed = {
        "access_error_pct": error_pct,
        "lost_accesses": lost,
        "access_ns": model["model_access_ns"],
        "access_transistor_ns": transistor_ns,
        "code": code,
        "threshold": threshold,
        "cal_cycles": model["model_ready_cycles"],
        "split_mv": split_mv(figures, code),
        "slice_split_mv": figures["slice_split_mv"],
        "slice_bitline_mv": figures["slice_bitline_mv"],
        "block_threshold": figures["block_threshold"],
        "t_bitline_trip_ns": figures["t_bitline_trip_ns"],
        "delay_fit_error_ps": delay_fit_error_ps(figures),
        "energy_read_pj": figures["e_read_pj"],
        "energy_write_pj": figures["e_write_pj"],
        "leakage_na": leakage_na,
        **{key: figures[key] for _, key in PARAMETERS if key != "vdd" and not key.startswith("e_")},
    }
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


def read_path(folder, header, netlist):
    ngspice(folder, "path", path_deck(header, netlist))
    return read_table(pathlib.Path(folder) / "path.tab", PATH_NODES)


# MODEL EQUATIONS
# The same equations as rtl/tsuru_buffer_model.sv, so that the slice run can be given the
# development time of the code that the model will find.
def delay_line_ns(figures, code):
    return figures["t_delay_ns"] + sum(figures[f"t_code{1 << bit}_ns"] for bit in range(4) if code >> bit & 1)


def development_ns(figures, code):
    return (figures["t_timing_wl_ns"] + delay_line_ns(figures, code) + figures["t_kill_ns"]
            - figures["t_launch_ns"] - figures["t_replica_wl_ns"])


def detector_window_ns(figures, code):
    return (figures["t_timing_wl_ns"] + delay_line_ns(figures, code) + figures["t_strobe_ns"]
            - figures["t_launch_ns"] - figures["t_replica_wl_ns"])


def model_threshold(figures):
    return next((code for code in range(16) if detector_window_ns(figures, code) >= figures["t_trip_ns"]), 16)


def split_mv(figures, code):
    return 1e3 * figures["i_cell_ua"] * development_ns(figures, code) / figures["c_sensed_ff"]


if __name__ == "__main__":
    sys.exit(main())
