# tsuru-buffer

Tsuru-buffer is a 2 kbit single-port SRAM macro on SKY130 (sky130A), the packet buffer of a
low-power radio SoC. It stores 256 words of 8 bits in 64 rows by 32 columns with a 4:1 column mux,
and runs from 1.62 V to 1.98 V and from -40 C to 105 C on a 100 MHz clock.

Its main figure is array leakage at ff, 1.98 V, 105 C. Every cell has one footprint and a
pfet_01v8 pull-up, and only the NMOS threshold changes from cell to cell. Far cells, which see the
wordline last, use lvt pass gates and pull-downs. Near cells have time to spare, and we spend it on
svt devices or on lvt pass gates alone, which leak far less. A self-timed sense enable is set by a
replica column and a trimmed delay line that a small state machine calibrates at reset.

```
                     wordlines (li1, unstrapped)             far column
          +--------+ ---------------------------------------> |  +-----------+
 addr --> | pre-   | +------------------------------------+   |  | replica   |
          | decoder| |  64 x 32 hybrid 6T array           |   |  | column    |
          | and    | |  svt | lvtpg | lvt cells by map    |   |  | (4 lvt    |
          | drivers| |                                    |   |  |  cells,   |
          +--------+ +------------------------------------+      |  1.5x load|
                     | precharge, dl precharge            |      +-----+-----+
                     | 4:1 mux legs, write drivers        |            | rbl
                     | 8 StrongARM sense amps, dout latch |      +-----v-----+
                     +-----------------+------------------+      | detector  |
                                       | sae          strobe     | (copy of  |
 clk, ce, we ---> control ---> delay line (4-bit code) -------->| sense amp)|
 din[7:0]            ^               ^                           +-----+-----+
 rst_n ---> cal_fsm -+---------------+ code[3:0]       fire            |
            (SystemVerilog)  <-------------------------------------------+
 dout[7:0], ready, cal_fail, trim[3:0] out
```

## Results

| Row | Limit | Worst figure | Where | Status | Run |
|---|---|---|---|---|---|
| Read access, clock to dout, farthest cell | at most 6 ns | 4.71 ns | ss_cold | met | A |
| Read access at typical (stretch) | at most 3 ns | 2.94 ns | tt | met | A |
| Bitline split at sense enable, 8 mismatch samples a corner | at least 100 mV | 153 mV | ss_cold, sample 6 | met | A |
| Read SNM, svt cell, mean minus 3 sigma at 1.62 V | at least 50 mV | 224 mV (235 mV extracted) | ff_hot | met | A, B |
| Read SNM, lvtpg cell | at least 50 mV | 213 mV (221 mV extracted) | ff_hot | met | A, B |
| Read SNM, lvt cell | at least 50 mV | 213 mV (213 mV extracted) | ff_hot | met | A, B |
| Array leakage below the all-lvt array | at least 15 % | 55.0 % | ff_hot | met | A |
| Write and read back at typical | at least 32 bits | 48 of 48 | tt | met | A |
| March C- over eight addresses | 320 bits | 320 of 320 | every corner | met | A |
| Calibration cycles (stretch) | at most 48 | 15 | every corner | met | A |
| Average power, 100 MHz, alternating read and write | at most 0.8 mW | 0.737 mW | tt | met | A |
| Model access error | at most 15 % | 1.07 % | ss_cold | met | A |
| Read access of the model (own) | at most 6 ns | 4.67 ns | ss_cold | met | A |
| Calibration logic bench failures | 0 | 0 | logic | met | A |
| Detector thresholds checked | at least 16 | 17 | logic | met | A |
| Calibration logic setup slack, slow and fast corners, 5 % derate | at least 0 ns | 0.149 ns | slow | met | A |
| Calibration logic hold slack | at least 0 ns | 0.116 ns | fast | met | A |
| Calibration logic routing violations | 0 | 0 | | met | A |
| Replica to array sensed-node capacitance (own) | 1.5 to 1.6 | 1.539 to 1.576 | ff_hot, sf_cold | met | A |
| The same, slice and replica extracted (own) | 1.5 to 1.6 | 1.551 to 1.581 | ff_hot, sf_cold | met | B |
| Replica wordline after the farthest array wordline (own) | at least 0 ps | 21.7 ps | ff_hot | met | A |
| Smallest delay-line step (own) | at least 2 ps | 18.5 ps | ff_hot | met | A |
| Timing wordline rise against the full row path (own) | -10 to 10 ps | -6.6 to 6.4 ps | ff_hot, sf_cold | met | A |
| Timing wordline fall against the full row path (own) | at least -20 ps | -3.4 ps | tt | met | A |
| Timing wordline energy over the full row path's (own) | at most 0.333 | 0.305 | fs_hot | met | A |
| Wrong wordlines, function bench (own) | 0 | 0 | tt | met | A |
| Wrong wordlines, March bench (own) | 0 | 0 | every corner | met | A |
| Calibration trials whose code moved before the replica wordline (own) | 0 | 0 | every corner | met | A |
| Checked bits read back wrong, function bench (own) | 0 | 0 | tt | met | A |
| Data kept over a reset in mid-write (own) | 32 bits | 32 of 32 | tt, ss_cold | met | A |
| Failed calibrations, access and March benches (own) | 0 | 0 | every corner | met | A |
| Failed calibrations, split bench (own) | 0 | 0 | every corner, 8 samples each | met | A |
| Failed calibrations, power bench (own) | 0 | 0 | tt | met | A |
| Clock edges that started no access, a trial at every code, reads and a write back to back (own) | 0 | 0 | every corner | met | A |
| Read SNM of the extracted cells, split time and reads of the extracted slice (own) | | 213 mV, 0.215 ns, 2 of 2 | ff_hot, fs_hot | met | B |
| Far-cell bits read back wrong, ss, 1.62 V, -40 C, low res and cap (own) | 0 | 0 | ss_cold_low_rc | met | C |

The runs:

- A. `.ci/run` on a clean clone of the landed design on 2026-12-27, SIGNOFF PASS (1 h 50 min 50 s
  of wall time on 8 cores, doc/cpu_time.rst), `signoff/tsuru_buffer.toml`. The far-bit top (access
  and split) simulates column 31 and bit 7's periphery as the extracted slice and the replica's
  cell array extracted, with the decoder and wordline schematic. The model bench compares the
  model with that top at each corner (access error 0.65 % at tt, 1.07 % at ss_cold, 0.26 % at
  ff_hot, 0.07 % at sf_cold, 0.99 % at fs_hot). The flow bench routes the calibration logic on
  sky130hd and times it with the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty.
  The other benches are schematic.
- B. The same `.ci/run`, `signoff/tsuru_core.toml` (SIGNOFF PASS): the extracted cells, slice and
  replica.
- C. The same `.ci/run`, `signoff/tsuru_crossing.toml` (SIGNOFF PASS): the far-cell write bench on
  the far-bit top, slice and replica extracted, at ss, 1.62 V, -40 C with low res and cap and
  wire_c 0.81. Code 11; the far cell's write wordline peaked at 1.45 V to 1.46 V and was above half
  supply for 454 ps to 465 ps in its four writes.

`signoff run --release` last ran on 2026-12-26, on the design before the write tap's change, and
passed; it has not been run on this design.

The datasheet (`doc/datasheet.rst`) gives every row of both runs with its source, the standby
current, the energy an access, the leakage of each flavour and the calibrated codes, with plots
made by `scripts/datasheet.py` from the same runs (`make datasheet`).

The calibrated code lies between 3 and 15 over the split samples of run A: 4 to 9 at tt, 5 to 13
at ss_cold, 5 to 10 at ff_hot, 3 to 8 at sf_cold and 7 to 15 at fs_hot. One sample calibrates
highest at every corner and took code 15, the top of the range, at fs_hot (its detector first fired
at 14, and no calibration failed); every other corner and sample keeps at least two codes spare at
each end. The path resets within a cycle at every code, with
an access in the next cycle (own row `back_to_back_lost`). The open rows, with their measured figures and reasons, are
in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 100 MHz clock; an access starts on its rising edge and is self-timed from there |
| rst_n | in | asynchronous reset, active low; starts a calibration, and never writes the array (the benches hold it low over two clock edges) |
| ce | in | chip enable, sampled on the rising edge |
| we | in | write enable, sampled on the rising edge |
| addr[7:0] | in | addr[7:2] row, addr[1:0] column select |
| din[7:0] | in | write data |
| dout[7:0] | out | read data, held until the next read |
| ready | out | calibration done; accesses are ignored while it is low |
| cal_fail | out | high when the detector fired at code 0, first fired at code 15, or never fired; the code is then held at 15 |
| trim[3:0] | out | the calibrated sense-enable code |
| vdd | supply | 1.62 V to 1.98 V |
| vss | supply | ground |

## Operation

An access starts on the rising clock edge. The input registers capture the address, data and write
enable, precharge is released, and then the wordline enable rises. A timing wordline, a scaled copy
of the row path, starts the delay line at once, while the array and replica wordlines wait for a
launch chain. In reads and calibration trials the delay line's output closes the array and replica
wordlines, so bitline development runs from the far cell's wordline arriving to that kill. Sense
enable follows the kill through four delay gates, so it comes as the far end of the wordline falls
(4 ps after it at tt) and the bitlines have stopped where the split is sensed. When the access
ends, the launch chain's last gate clears with `start`, so the timing wordline, the delay line and
sense enable reset at once and an access at any code is over before the next edge. Sense enable
fires the eight sense amplifiers in a read cycle only, through a read gate. A write closes its
wordline at the delay line's write tap, a starved stage with a fixed load that starts once the
timing wordline has arrived and one gate has passed after the launch chain's end. Write time
therefore follows neither the code nor the speed of the wires against the gates, and write enable
ends with the access, before precharge.

The replica column's four lvt cells discharge a node that copies each part of the array's sensed
node (bitline wire, idle drains, precharge, mux legs, data line and sense-amplifier input) 6.12
times, which is 1.53 times a cell.

At reset release the calibration logic enables the detector's divider and binary-searches the
smallest code at which the replica bitline falls 5.5 % of vdd in five trials of two cycles each,
then adds one guard step, raises ready and switches the divider off, 15 cycles after the release.
The address, data and write-enable registers have no reset, so an access that is running when
rst_n falls finishes, and the data is kept.

## Real-number model

`rtl/tsuru_buffer_model.sv` is a SystemVerilog model of the macro for an SoC's own simulation. It
has the macro's ports, stores and returns data, and holds the real calibration logic (cal_fsm),
driven by equations for the replica and detector. Its read access is one delay a stage of the
self-timed path:

```
t_access = t_clock + t_precharge + t_timing_wl + t_delay(code) + t_sense_en + t_sense + t_output
t_delay(code) = t_delay0 + code[0] t_code1 + code[1] t_code2 + code[2] t_code4 + code[3] t_code8
```

A calibration trial fires when the replica bitline has been open long enough before the strobe,
that is when t_timing_wl + t_delay(code) + t_strobe - t_launch - t_replica_wl reaches t_trip, and
the logic then keeps the first firing code plus one guard step. The cell current sets the model's
bitline split, and energy a read and a write and the cells' leakage (weighted by the flavour map)
are figures of the model too. The parameters at each sign-off corner are in
`rtl/tsuru_buffer_corners.svh` (for example `` tsuru_buffer_model `TSURU_MODEL_SS_COLD u_buffer (...) ``).
That file is generated by `scripts/model_params.py` from the model bench's runs.

The model bench (`scripts/model_bench.py`, bench `model`) measures every parameter on the blocks
at the corner through signoff's header and netlist: the control, timing wordline, delay line and
replica path with a trial at each code and a read and a write, the sense slice (extracted) with its
output latch, and single cells for the read current and leakage. It then runs the model in Icarus
Verilog and the far-bit top (slice and replica extracted, decoder and wordline schematic) with the
delay code held at the model's calibrated code, and prints `model.access_error_pct`. Figures that
come from the model are named so in the results and the datasheet.

## Layout

The core is drawn by one gdstk script, `layout/core.py` (`make gds` writes build/gds). The three
cell flavours share one footprint of 2.75 um along the wordline by 3.235 um along the bitline,
under logic rules, with an li1 wordline, a met1 bitline pair and the taps inside the cell. The lvt
implant covers the lvt devices alone, and any lvt and non-lvt gates on one diffusion are 0.415 um
apart (Magic's lvtn.3b, checked on a two-gate strip that fails at 0.410 um). Each flavour and a
mixed 2 x 2 block pass Magic DRC, the kit's KLayout deck and netgen LVS in
`signoff/tsuru_core.toml`.

The sense slice holds column 31 with its 64 lvt cells (48 of them with the wordline tied low),
its precharge, one mux leg, the data-line precharge, the write driver and the sense amplifier,
whose input pair is a cross-coupled quad. The replica's cell array is drawn from the same cell
with the idle cells strapped to the rails. Its periphery is drawn by the code that places the
slice's, as six copies of the open mux leg, data-line precharge, write driver and data line, with
five sense amplifiers held in reset (the detector is the sixth sense input). Both replica cells are
signed off on netlists in which the parallel devices are merged (`layout/merge.py`). The wire loads of the schematic tops (`bl_segment` and
`wl_segment`) use the drawn lengths and the capacitance extracted from the cell inside a block.

![sense slice](doc/slice_layout.png)

## Set-up

Two commands set up and check a fresh machine, from the repository's root. `make demo` takes about
ten minutes (403 s with an empty home directory on a shared 8-core machine, schematic at tt).
`make test` takes about 45 minutes on eight cores, nearly all of it in `signoff run` (44 min 30 s
and 46 min 23 s of wall time for two runs of `.ci/run` on clean clones of the design before the
launch chain's change, 45 min 46 s and 49 min 46 s for two of the design as landed, and up to an
hour on a slower machine).

```
make demo     # calibrate, write and read back at tt on the whole macro, then print every access
make test     # install pytest, NumPy and gdstk where missing, run pytest, then signoff run (what CI runs)
```

`make demo` compiles the calibration logic with Icarus Verilog and runs the function bench at tt
with `signoff sim`. signoff prints the bench's figures and the two rows it judges (bits written and
read back, accesses with a wrong wordline). The demo then prints the calibration result (ready,
cal_fail and the trim code) and one line an operation: each word written, and each word read back
with the word expected and `ok` or `WRONG`.

`make test` installs pytest, NumPy and gdstk into the user's site with `python3 -m pip install --user`
when either can't be imported. This works with an empty home directory. A Python that its
distribution manages refuses a user install, so pip is then asked again with
`--break-system-packages`, which still writes to the user's site alone.

## Tools

The project needs ngspice (with d_cosim), Icarus Verilog, Magic, netgen, KLayout, Python 3 with
NumPy, pytest and gdstk, the SKY130 kit under `$PDK_ROOT`, the OpenROAD flow scripts under
`$FLOW_HOME` (the machine's own, in /opt/orfs/flow), and `signoff`, the sign-off command.
`.ci/run` installs the programs with apt where they are missing. `make datasheet` also needs
matplotlib, which it installs into the user's site when missing. `signoff run` judges every row of
`signoff/tsuru_buffer.toml`, `signoff/tsuru_core.toml` and `signoff/tsuru_crossing.toml`, and its
last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in `signoff/pending`. The three configurations share their netlists and simulator
settings through `signoff/tsuru_shared.toml`, which is not a configuration of its own.
`signoff/tsuru_crossing.toml` holds one corner beyond the five locked ones (ss, 1.62 V, -40 C with
the kit's low resistor and capacitor corners and light wires) and the far cell's write and read
back there.

```
make pytest   # the pytest tests alone, in seconds
make benches  # regenerate the macro-level testbenches, their vector tables and expect files
make flow     # the calibration logic through the OpenROAD flow (sky130hd), then its slack and routing violations
make datasheet RUN=build/signoff/tsuru_buffer CORE=build/signoff/tsuru_core  # after a signoff run: standby bench, rows table and plots
make crossings  # each block's shortest bench at the crossings of supply and temperature, about an hour on 8 cores
```

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, sizes with their reasons |
| rtl | calibration logic (cal_fsm.sv), the real-number model and its parameters at each corner |
| flow | OpenROAD flow settings, constraints and run script of the calibration logic |
| array | flavour map and the two tops, generated by scripts/hybrid_map.py and scripts/gen_tops.py |
| benches | ngspice testbenches; the macro-level ones, their input vector tables (.vec) and .expect files are generated by scripts/gen_benches.py |
| tables | gm/ID tables of the three device types at the five corners, generated by scripts/gmid.py |
| scripts | generators, the hybrid map and the measurements that the benches' post steps run |
| signoff | configuration, the specification's locked limits and the pending list |
| tests | pytest tests of the scripts, with cases in tests/cases and planted faults in tests/faults |
| layout | the gdstk script of the cell, the sense slice and the replica's cell array and periphery, and the merge of parallel devices |
| doc | datasheet with its plots (generated by scripts/datasheet.py), design review table, CPU-time table, crossing runs and notes on design failures |

Each macro-level bench reads its inputs (rst_n, ce, we, addr and din) from a vector table, one
line for each time at which they change, with the operation written above it. The deck finds the
table as `$ROOT/benches/NAME.vec`, which signoff resolves to the project's root, and feeds it
through an XSPICE d_source and a dac_bridge with 100 ps ramps into the kit buffers that drive the
macro. The clock is a pulse source. Each output carries 12 fF for a capture register's input and
its wire, and dout is sampled 0.3 ns before the clock edge that would capture it.

## Simulated tops

The macro-level benches run one of two tops, which scripts/gen_tops.py types out from the flavour
map. Both hold the complete periphery of the bits they simulate, the predecoders, the replica path,
the delay line, the control and the calibration logic (co-simulated through d_cosim).

| Top | Simulated cells | Driven wordlines | Benches |
|---|---|---|---|
| tsuru_whole | row 63 in all 32 columns, and rows 0, 1, 32 and 62 at select 3 of every bit (columns 3, 7 and so on to 31), 64 cells | rows 0, 1, 32, 62 and 63 | function, reset, march, power |
| tsuru_far_bit | row 63 in columns 28 to 30, and column 31 with bit 7's periphery as the extracted sense slice; the replica's cell array extracted | row 63 | access, split |

Every other cell position of a schematic column is a load. The idle cells of a column are lumped
into one off pass gate of each flavour on each bitline (the cell's own device repeated with m, so
that it leaks as the cells do), and a driven wordline carries the pass-gate
gates of the positions without a cell. Rows without a driver present only their input load to the
predecoders. In the far-bit top column 31 is the extracted slice, so all of its 64 cells are
simulated as drawn, while the decoder and the wordline stay schematic. signoff's tables label
those runs schematic, because the top still holds schematic blocks. The far-bit top simulates bit 7 alone, and the other seven bits are gate loads on
the shared nets (precharge, column selects, write enable and sense enable).
