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
          +--------+ +------------------------------------+      |  2.9x load|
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

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Read access, clock to dout, farthest cell | at most 6 ns | 3.43 ns | ss_cold | met |
| Read access at typical (stretch) | at most 3 ns | 2.21 ns | tt | met |
| Bitline split at sense enable, 8 mismatch samples | at least 100 mV | 166 mV | ss_cold | met |
| Read SNM, svt cell, mean minus 3 sigma at 1.62 V | at least 50 mV | 224 mV | ff_hot | met |
| Read SNM, lvtpg cell | at least 50 mV | 213 mV | ff_hot | met |
| Read SNM, lvt cell | at least 50 mV | 213 mV | ff_hot | met |
| Array leakage below the all-lvt array | at least 15 % | 57.7 % | ff_hot | met |
| Write and read back at typical | at least 32 bits | 48 of 48 | tt | met |
| March C- over eight addresses | 320 bits | 320 of 320 | every corner | met |
| Calibration cycles (stretch) | at most 48 | 17 | every corner | met |
| Average power, 100 MHz, alternating read and write | at most 0.8 mW | 0.907 mW | tt | missed |
| Model access error | at most 15 % | | | model not built |
| Calibration logic bench failures | 0 | 0 | logic | met |
| Detector thresholds checked | at least 16 | 17 | logic | met |
| Calibration logic slack and routing | | | | flow not built |
| Replica to array sensed-node capacitance (own) | at least 1.5 | 2.43 | ff_hot | met |
| Replica wordline after the farthest array wordline (own) | at least 0 ps | 20.7 ps | ff_hot | met |
| Smallest delay-line step (own) | above 0 ps | 8.0 ps | ff_hot | met |
| Wrong wordlines, function bench (own) | 0 | 0 | tt | met |
| Data kept over a reset in mid-write (own) | 32 bits | 32 of 32 | tt | met |

All figures are from the whole `signoff run` of `.ci/run` on a clean clone, on the schematic, with
the kit's models, junction areas and estimated wire loads. Its verdict is SIGNOFF OPEN: every row
that is not met stands in `signoff/pending`. The
calibrated code lies between 9 (ff_hot, sf_cold) and 14 (fs_hot) without mismatch, and from 7 to
15 over the 40 mismatch samples of the split bench. One fs_hot sample first fired at code 15, which
leaves no guard step, and raised cal_fail. The delay line needs more range at the top end, which is
an open item (`delay_range`).

The open rows, with their measured figures and reasons, are in `signoff/pending`.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 100 MHz clock; an access starts on its rising edge and is self-timed from there |
| rst_n | in | asynchronous reset, active low; starts a calibration, and never writes the array (the benches hold it low over two clock edges) |
| ce, we | in | chip enable and write enable, sampled on the rising edge |
| addr[7:0] | in | addr[7:2] row, addr[1:0] column select |
| din[7:0] | in | write data |
| dout[7:0] | out | read data, held until the next read |
| ready | out | calibration done; accesses are ignored while it is low |
| cal_fail | out | the detector fired at code 0 or never; the code is then held at 15 |
| trim[3:0] | out | the calibrated sense-enable code |
| vdd, vss | supply | 1.62 V to 1.98 V |

## Operation

An access starts on the rising clock edge. The input registers capture the address, data and write
enable, precharge is released, and then the wordline enable rises. A timing wordline, which copies
the row path, starts the delay line at once, while the array and replica wordlines wait for a copy
of the sense-enable buffers. The starved delay stage therefore times the bitline development alone.
Sense enable fires the eight sense amplifiers in a read cycle only, through a read gate. A write
holds its wordline to the longest tap of the delay line, so write time does not follow the code.

At reset release the calibration logic enables the detector's divider and binary-searches the
smallest code at which the replica bitline falls 5.5 % of vdd, two cycles a trial, then adds one
guard step, raises ready and switches the divider off. The address, data and write-enable registers
have no reset, so an access that is running when rst_n falls finishes, and the data is kept.

## Layout rules for the cell

The cell layout is not drawn yet. The footprint must keep at least 0.36 um between the pass-gate and
pull-down gates on the shared diffusion, so that the lvt implant edge of an lvtpg cell can lie
between them with 0.18 um to each gate. Every flavour, and abutted pairs of different flavours, must
pass DRC and LVS before the array is sized from that footprint.

## Repository

| Folder | Contents |
|---|---|
| cells | one hand-written SPICE subcircuit a block, sizes with their reasons |
| rtl | calibration logic (cal_fsm.sv) |
| array | flavour map and the two tops, generated by scripts/hybrid_map.py and scripts/gen_tops.py |
| benches | ngspice testbenches; the macro-level ones and their .expect files are generated by scripts/gen_benches.py |
| tables | gm/ID tables of the three device types at the five corners, generated by scripts/gmid.py |
| scripts | generators, the hybrid map and the measurements that the benches' post steps run |
| signoff | configuration, the specification's locked limits and the pending list |
| tests | pytest tests of the scripts, with cases in tests/cases and planted faults in tests/faults |
| doc | design review table, CPU-time table and notes on design failures |

## Tools

The project needs ngspice (with d_cosim), Icarus Verilog, Python 3 with NumPy and pytest, the
SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command. `signoff run` judges every row of
`signoff/tsuru_buffer.toml` and its last line is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```
make demo     # typical write and read on the whole macro, then what was written and read
make test     # pytest, then signoff run on every configuration in signoff/ (what CI runs)
make benches  # regenerate the macro-level testbenches
```
