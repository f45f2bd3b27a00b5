#!/usr/bin/env python3
"""Type out the macro-level testbenches, their input vector tables and expected reads from operation lists."""

import argparse
import pathlib
import re

PERIOD = 10.0      # ns, 100 MHz
FIRST_EDGE = 20.0  # ns, first rising clock edge
RESET_EDGES = 2    # rising edges with rst_n low
# The co-simulated logic only sees rst_n when it changes, so a reset that is low from time zero and
# released before the first edge never reaches it. Reset is therefore held over two clock edges.
CAL_CYCLES = 17    # edges left to calibration before the first access (it takes 15)
EDGE = 0.1         # ns, stimulus rise and fall
VECTORS = "benches" # folder of the vector tables under $ROOT
STEP = "200p"      # largest time step; edges are resolved by the truncation error control
SETUP = 0.3        # ns, dout sampled this long before the capturing edge, a kit register's setup at ss
PARENTS = ["cells/cal_fsm_cosim.spice", "cells/detector.spice", "cells/replica_wordline.spice", "cells/timing_wordline.spice",
           "cells/replica_column.spice"]

FAR, NEAR = 255, 3                                # row 63 select 3, row 0 select 3
ROW32 = 131                                       # row 32 select 3
RESET_AT = 0.8                                    # ns after the edge, with the write wordline high
RESET_WIDTH = 2.0
MARCH_ADDRESSES = [3, 7, 131, 251, 252, 253, 254, 255]
DRIVEN_ROWS = {"whole": (0, 1, 32, 62, 63), "far_bit": (63,)}


def march_cminus(addresses):
    zero, one = 0x00, 0xFF
    up, down = addresses, addresses[::-1]
    ops = [("W", a, zero) for a in up]
    for order, (read, write) in ((up, (zero, one)), (up, (one, zero)), (down, (zero, one)), (down, (one, zero))):
        for a in order:
            ops += [("R", a, read), ("W", a, write)]
    return ops + [("R", a, zero) for a in up]


# Each operation is (kind, address, data): W writes data, R expects data, H expects that dout
# still holds data after the write in the same cycle.
BENCHES = {
    "function": dict(top="whole", bits=range(8), ops=[
        ("W", FAR, 0xA5), ("W", NEAR, 0x5A), ("R", FAR, 0xA5),
        ("W", FAR - 1, 0x5A), ("R", FAR, 0xA5),          # read after opposite data on the same bits
        ("R", NEAR, 0x5A), ("WH", FAR, 0x0F, 0x5A),        # a write leaves dout alone
        ("R", FAR, 0x0F), ("R", FAR - 1, 0x5A)]),
    "reset": dict(top="whole", bits=range(8), ops=[
        ("W", NEAR, 0x5A), ("W", FAR - 1, 0x3C), ("W", ROW32, 0xC3),
        ("WX", FAR, 0xA5),                                # rst_n pulses low while this write runs
        *[("N", 0, 0)] * CAL_CYCLES,
        ("R", NEAR, 0x5A), ("R", FAR - 1, 0x3C), ("R", ROW32, 0xC3), ("R", FAR, 0xA5)]),
    "march": dict(top="whole", bits=range(8), ops=march_cminus(MARCH_ADDRESSES)),
    "power": dict(top="whole", bits=range(8), ops=[("W", FAR, 0x00), ("R", FAR, 0x00)] + [
        op for k in range(4) for op in (("W", FAR, 0xFF if k % 2 == 0 else 0x00), ("R", FAR, 0xFF if k % 2 == 0 else 0x00))]),
    "access": dict(top="far_bit", bits=[7], ops=[("W", FAR, 0x00), ("R", FAR, 0x00), ("W", FAR, 0xFF), ("R", FAR, 0xFF),
                                                 ("W", FAR, 0x00), ("R", FAR, 0x00)]),
    "split": dict(top="far_bit", bits=[7], ops=[("W", FAR, 0x00), ("R", FAR, 0x00), ("W", FAR, 0xFF), ("R", FAR, 0xFF)]),
    # every write flips the cell it writes, and column 30 is written between reads of column 31
    "far_write": dict(top="far_bit", bits=[7], ops=[("W", FAR, 0xFF), ("R", FAR, 0xFF), ("W", FAR, 0x00), ("R", FAR, 0x00),
                                                    ("W", FAR - 1, 0xFF), ("R", FAR - 1, 0xFF), ("R", FAR, 0x00),
                                                    ("W", FAR, 0xFF), ("R", FAR, 0xFF)]),
}


def edge(cycle):
    return FIRST_EDGE + cycle * PERIOD


def level(bit):
    return "1s" if bit else "0s"


class Plan:
    def __init__(self, name, top, bits, ops):
        self.name, self.top, self.bits, self.ops = name, top, list(bits), ops
        self.first = CAL_CYCLES
        self.end = edge(self.first + len(ops)) + 1.0      # the last sample and the last wordline window end at this edge

    def columns(self):
        """Inputs in the vector table's order, buses most significant bit first."""
        return ["rst_n", "ce", "we", *(f"addr{i}" for i in reversed(range(8))), *(f"din{bit}" for bit in reversed(self.bits))]

    def events(self):
        """(time in ns, {input: level}, note) in time order, from an all-low start."""
        found = [(0.0, {name: 0 for name in self.columns()}, "reset asserted"),
                 (edge(RESET_EDGES - 1) + PERIOD / 2, {"rst_n": 1}, "reset released")]
        for index, (kind, address, data, *rest) in enumerate(self.ops):
            write = kind.startswith("W")
            levels = {"ce": int(kind != "N"), "we": int(write)}
            levels.update({f"addr{i}": address >> i & 1 for i in range(8)})
            levels.update({f"din{bit}": data >> bit & 1 if write else 0 for bit in self.bits})
            found.append((edge(self.first + index) - PERIOD / 2, levels, describe(kind, address, data, rest)))
            if kind == "WX":
                low = edge(self.first + index) + RESET_AT
                found += [(low, {"rst_n": 0}, "reset pulse"), (low + RESET_WIDTH, {"rst_n": 1}, "reset released")]
        idle = {name: 0 for name in self.columns() if name != "rst_n"}
        found.append((edge(self.first + len(self.ops)) - PERIOD / 2, idle, "idle"))
        return sorted(found, key=lambda event: event[0])

    def vectors(self):
        """The d_source table: one line from each time on, with a note above it."""
        columns = self.columns()
        din = [name for name in columns if name.startswith("din")]
        out = [f"* generated by scripts/gen_benches.py; {self.name} bench inputs, read by d_source",
               "* each line holds from its time on; 1s and 0s are a strong high and low", "*",
               "* time      rst_n ce we  " + "addr[7:0]".ljust(24) + (f"din[{din[0][3:]}:{din[-1][3:]}]" if len(din) > 1 else din[0])]
        state = {}
        for time, levels, note in self.events():
            state.update(levels)
            bits = [level(state[name]) for name in columns]
            out += [f"* {note}", f"{time:9.3f}n  {bits[0]}    {bits[1]} {bits[2]}  " + " ".join(bits[3:11]) + "  " + " ".join(bits[11:])]
        return "\n".join(out) + "\n"

    def checks(self):
        """(sample time, expected byte, label): dout is sampled a setup time before the next edge."""
        found = []
        for index, (kind, address, data, *rest) in enumerate(self.ops):
            when = edge(self.first + index + 1) - SETUP
            if kind == "R":
                found.append((when, data, f"read {address}"))
            elif kind == "WH":
                found.append((when, rest[0], f"hold over write {address}"))
        return found

    def deck(self):
        ports = ["clk", "rst_n", "ce", "we", *(f"addr{i}" for i in range(8)), *(f"din{bit}" for bit in self.bits)]
        inputs = len(ports)
        ports += [f"dout{b}" for b in self.bits] + ["ready", "cal_fail", "trim0", "trim1", "trim2", "trim3", "vdd", "0"]
        columns = self.columns()
        out = [f"tsuru-buffer {self.name} testbench, {self.top.replace('_', '-')} top",
               "* generated by scripts/gen_benches.py", f".include $ROOT/array/tsuru_{self.top}.spice"]
        out += [f".include $ROOT/{path}" for path in PARENTS]
        out += ["", "* SUPPLIES",
                "* the macro has its own supply so its current excludes the stimulus buffers",
                "Vmacro vdd 0 PWL(0 0 2n {vdd})",
                "Vbench vdrv 0 PWL(0 0 2n {vdd})", "",
                "* STIMULUS THROUGH KIT BUFFERS",
                f"Vclk clk_s 0 PULSE(0 {{vdd}} {FIRST_EDGE - EDGE / 2}n {EDGE}n {EDGE}n {PERIOD / 2 - EDGE}n {PERIOD}n)",
                "Avectors [" + " ".join(f"{name}_d" for name in columns) + "] vectors",
                f'.model vectors d_source(input_file="$ROOT/{VECTORS}/{self.name}.vec")',
                "* the bridge's ramps are set, because its default is 1 ns",
                "Abridge [" + " ".join(f"{name}_d" for name in columns) + "]",
                "+ [" + " ".join(f"{name}_s" for name in columns) + "] bridge",
                f".model bridge dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise={EDGE * 1000:g}p t_fall={EDGE * 1000:g}p)"]
        for port in ports[:inputs]:
            size = 8 if port == "clk" else 2
            out.append(f"Xb{port} {port}_s 0 0 vdrv vdrv {port} sky130_fd_sc_hd__buf_{size}")
        out += ["", "* MACRO", "Xdut " + " ".join(ports) + f" tsuru_{self.top}", "", "* OUTPUT LOADS",
                "* a capture register's input and its wire; dout is sampled where the register would take it"]
        for b in self.bits:
            out += [f"Cq{b} dout{b} 0 12f"]
        measures, waves = self.measures()
        out += ["", "* ANALYSIS", f".tran {STEP} {self.end:.1f}n", *measures]
        # A whole-top run that keeps every node grows to about 4 GB, so only what is measured is kept
        out.append(".save " + " ".join(saved(measures + waves)))
        out += [".control", "set num_threads=1", "run", "wrdata waves.txt " + " ".join(waves), "quit", ".endc", ".end"]
        return "\n".join(out) + "\n"

    def measures(self):
        resume = max((index + 1 for index, op in enumerate(self.ops) if op[0] == "N"), default=0)
        first = edge(self.first + resume) - 1.0                # after the last recalibration
        lines = [f"meas tran cal_fail_v find v(cal_fail) at={first}n",
                 f"meas tran ready_v find v(ready) at={first}n",
                 *(f"meas tran trim{i}_v find v(trim{i}) at={first}n" for i in range(4)),
                 "meas tran t_ready when v(ready)=0.5*vdd rise=1"]
        for number, (when, _, _) in enumerate(self.checks()):
            lines += [f"meas tran s{number}_{b} find v(dout{b}) at={when}n" for b in self.bits]
        for number, index in enumerate(i for i, op in enumerate(self.ops) if op[0] == "R"):
            t_edge = edge(self.first + index)
            window = f"from={t_edge - 1}n to={t_edge + PERIOD}n"
            if self.name == "access" and number:
                direction = "rise" if self.ops[index][2] else "fall"
                lines += [f"meas tran tc{number} when v(clk)=0.5*vdd rise=1 {window}",
                          f"meas tran td{number} when v(dout7)=0.5*vdd {direction}=1 {window}"]
            if self.name == "split":
                at = f"when v(xdut.sae)=0.5*vdd rise=1 {window}"
                lines += [f"meas tran dp{number} find v(xdut.dl7_s) {at}", f"meas tran dn{number} find v(xdut.dlb7_s) {at}"]
        if self.name == "far_write":
            # the far cell's wordline in each write: its peak and its time above half supply
            for number, index in enumerate(i for i, op in enumerate(self.ops) if op[0] == "W"):
                t_edge = edge(self.first + index)
                window = f"from={t_edge}n to={t_edge + PERIOD / 2}n"
                lines += [f"meas tran wl_peak{number} max v(xdut.wl63_31) {window}",
                          f"meas tran wl_up{number} when v(xdut.wl63_31)=0.5*vdd rise=1 {window}",
                          f"meas tran wl_down{number} when v(xdut.wl63_31)=0.5*vdd fall=1 {window}"]
        if self.name == "power":
            lines.append(f"meas tran i_avg avg i(vmacro) from={edge(self.first + 2)}n to={edge(self.first + len(self.ops))}n")
        waves = ["v(xdut.start)", "v(xdut.rwl_en)", *(f"v(xdut.code{i})" for i in range(4))]
        waves += [f"v(xdut.wl{row}_d)" for row in (DRIVEN_ROWS[self.top])]
        return [".meas" + line[4:].replace("0.5*vdd", "'0.5*vdd'") for line in lines], waves


def describe(kind, address, data, rest):
    if kind == "N":
        return "idle"
    if kind == "R":
        return f"read {address}, expect {data:#04x}"
    note = f"write {data:#04x} to {address}"
    if kind == "WH":
        return note + f", dout holds {rest[0]:#04x}"
    return note + ", reset pulsed in mid-write" if kind == "WX" else note


def saved(lines):
    """The vectors that measures and wave dumps read, each once and in order of use."""
    found = []
    for vector in re.findall(r"[vi]\([\w.]+\)", " ".join(lines)):
        if vector not in found:
            found.append(vector)
    return found


def expected(plan):
    lines = [f"# generated by scripts/gen_benches.py; sample, time_ns, expected byte, bits, label"]
    lines.append(f"bits {' '.join(map(str, plan.bits))}")
    lines.append(f"first_edge_ns {edge(plan.first):.3f}")
    lines.append(f"reset_edge_ns {edge(RESET_EDGES):.3f}")
    lines.append(f"period_ns {PERIOD:.3f}")
    lines.append(f"rows {' '.join(map(str, DRIVEN_ROWS[plan.top]))}")
    for number, (when, data, label) in enumerate(plan.checks()):
        lines.append(f"check {number} {when:.3f} {data:#04x} {label}")
    for index, (kind, address, *_) in enumerate(plan.ops):
        row = -1 if kind == "N" else address >> 2          # an idle cycle, no wordline may rise
        lines.append(f"access {edge(plan.first + index):.3f} {row}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="benches")
    args = parser.parse_args(argv)
    for name, settings in BENCHES.items():
        plan = Plan(name, **settings)
        folder = pathlib.Path(args.out)
        (folder / f"{name}.sp").write_text(plan.deck())
        (folder / f"{name}.vec").write_text(plan.vectors())
        (folder / f"{name}.expect").write_text(expected(plan))


if __name__ == "__main__":
    main()
