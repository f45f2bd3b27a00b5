tsuru-buffer datasheet
======================

Tsuru-buffer is a 2 kbit single-port SRAM macro on SKY130 (sky130A). It stores 256 words of
8 bits in 64 rows by 32 columns with a 4:1 column mux, and serves as the packet buffer of a
low-power radio SoC that keeps its data between bursts. One access takes one cycle of a 100 MHz
clock. Every cell has the same footprint, and the threshold of its NMOS devices is chosen by its
distance along the wordline, so the array leaks 55.0 % less at ff, 1.98 V, 105 C than an
all-lvt array with the same worst-case access. Sense enable is self-timed and calibrated at reset
against a replica column.

The figures below come from the sign-off run of ``.ci/run`` on a clean clone on 2026-12-26, in
which ``signoff/tsuru_buffer.toml`` and ``signoff/tsuru_core.toml`` both gave SIGNOFF PASS, and from
the standby bench run after it on the same clone. ``signoff run --release`` passed on both
configurations one change earlier, before the idle pass gates of the tops were modelled as the
cell's device repeated. Each figure says whether it is from the schematic, from a run with the
drawn core extracted, or from the real-number model.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - clock of up to 100 MHz, whose rising edge starts an access
   * - rst_n
     - in
     - asynchronous reset, active low, whose release starts a calibration
   * - ce
     - in
     - chip enable, sampled on the rising edge
   * - we
     - in
     - write enable, sampled on the rising edge
   * - addr[7:0]
     - in
     - addr[7:2] row, addr[1:0] column select
   * - din[7:0]
     - in
     - write data, sampled on the rising edge
   * - dout[7:0]
     - out
     - read data, valid one access time after the edge and held until the next read
   * - ready
     - out
     - high once calibration is done, and accesses are ignored while it is low
   * - cal_fail
     - out
     - high when the detector fired at code 0, first fired at code 15, or never fired, and the code
       is then held at 15
   * - trim[3:0]
     - out
     - the calibrated sense-enable code
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V, and ground

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - Supply
     - 1.62 V to 1.98 V
   * - Junction temperature
     - -40 C to 105 C
   * - Clock
     - up to 100 MHz, 50 % duty cycle
   * - Load on each output
     - 12 fF (a capture register's input and its wire), as simulated
   * - Input edges
     - 100 ps from kit buffers (sky130_fd_sc_hd__buf_2, clock buf_8), as simulated

Sign-off covers five corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 105 C),
sf_cold (1.62 V, -40 C) and fs_hot (1.62 V, 105 C), with the kit's resistor and capacitor corners
following the process. The crossings of supply and temperature outside those five, and of the
passives against the transistors, were run once outside sign-off (crossing runs note), and every
bench met its rows there. The far cell's write at ss, 1.62 V, -40 C with low res and cap, where the
wires are fast against the gates, is also an own row of sign-off (``signoff/tsuru_crossing.toml``).

Timing
------

A read and a write each take one clock cycle. The address, data and write enable are captured on
the rising edge, and dout changes one access time later. A write leaves dout as it was.

::

               ____      ____      ____      ____
   clk    ____|    |____|    |____|    |____|    |_____
   ce,we  X_1,1____X_1,0_____X_1,0_____X_0,x_____X______
   addr   X_A______X_A_______X_B_______X_________X______
   din    X_D______X_________X_________X_________X______
           write A  read A    read B    idle
   dout   _________________X_D_______X_mem[B]___________
                        |<>|
                        t_access

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Source
   * - Clock to dout, read (t_access), worst corner
     - 4.71 ns (ss_cold)
     - far-bit top, slice extracted
   * - Clock to dout at tt
     - 2.94 ns
     - far-bit top, slice extracted
   * - Cycle time
     - 10 ns
     - every macro bench
   * - Reset release to ready
     - 15 cycles at every corner
     - schematic, March bench

The benches change every input at the falling clock edge, 5 ns before and after the edge that
captures it. Setup and hold times have not been characterised beyond that, so inputs must be
stable from the falling edge before the capturing edge to the falling edge after it.

Results
-------

Every row of both sign-off configurations, with its worst figure and where it was found, from the
same run. The source column says which netlist gave the figure. The far-bit top (access
and split) holds the extracted sense slice and replica with a schematic decoder and wordline, and
signoff's status calls it schematic because schematic blocks remain. "extracted layout" marks the
drawn cells, slice and replica simulated alone.

.. include:: datasheet_rows.rst

.. image:: plots/access_by_corner.png

.. image:: plots/split_samples.png

Leakage
-------

The array's leakage at ff, 1.98 V, 105 C is 848 nA, against 1884 nA for the same array built
of lvt cells alone, a saving of 55.0 %. Both figures weight one schematic cell of each flavour,
written and then held with its wordline low, by the number of cells in the map. The leakage bench
runs at ff_hot alone, and the model bench repeats the cell runs at every corner for the model's
leakage parameters (plot below). At tt the array leaks 24.5 nA at the simulator's default gmin
(1e-12 S), which sets most of that figure.

.. list-table::
   :header-rows: 1

   * - Columns
     - Flavour
     - Cells
   * - 0 to 5
     - svt (nfet_01v8 throughout)
     - 384
   * - 6 to 24
     - lvtpg (nfet_01v8_lvt pass gates, nfet_01v8 pull-downs)
     - 1216
   * - 25 to 31
     - lvt (nfet_01v8_lvt pass gates and pull-downs)
     - 448

Every row has the same map (``array/flavour_map.txt``, chosen by ``scripts/hybrid_map.py``).

.. image:: plots/leakage_flavours.png

Standby current
---------------

With the clock stopped low, every input held low and rst_n low, the whole macro draws the
currents below from vdd. The standby bench takes them from a transient on the whole top, averaged
over 20 ns to 30 ns, before the top has settled after the supply ramp, so the figures are upper
bounds, the tt figure by several times. It adds the supply current of one schematic cell of each flavour and state
for the 1,984 cells that the top holds only as loads (their bitline leakage is in the top's lumped
pass gates), and one deselected wordline driver for the 59 rows that the top holds without one.

.. list-table::
   :header-rows: 1

   * - Corner
     - Whole macro
     - Top (periphery, 64 cells, lumped pass gates)
     - Wordline drivers outside the top
     - Cells outside the top
   * - tt, 1.8 V, 27 C
     - 0.223 uA
     - 0.175 uA
     - 0.032 uA
     - 0.015 uA
   * - ff_hot, 1.98 V, 105 C
     - 31.6 uA
     - 14.8 uA
     - 16.4 uA
     - 0.45 uA

At ff_hot the periphery sets the standby current. The 64 wordline drivers leak about 18 uA
through their pull-ups and the two predecoders about 7 uA (split by block in the note on lumped
pass gates). The macro has no
low-leakage or power-gated periphery, and retention at a reduced supply is later work.

Energy
------

The average power at 100 MHz with reads and writes alternating is 0.737 mW at tt (power bench,
whole top, schematic), against 0.8 mW allowed. The model's energy an access, summed from its block
runs at each corner, is below. At tt a read takes 6.93 pJ and a write 8.59 pJ, whose mean, 7.76 pJ
a cycle, is 5 % above the power bench's 7.37 pJ.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read (pJ)
     - Write (pJ)
   * - tt
     - 6.93
     - 8.59
   * - ss_cold
     - 5.57
     - 6.86
   * - ff_hot
     - 8.32
     - 10.50
   * - sf_cold
     - 5.14
     - 6.32
   * - fs_hot
     - 5.69
     - 7.35

.. image:: plots/energy_by_corner.png

Calibration
-----------

At the release of rst_n the calibration logic binary-searches the smallest delay code at which the
replica detector fires, in five trials of two cycles each, adds one guard step and raises ready.
The replica column is loaded to 1.5 to 1.6 times the array's sensed node, and its detector trips
5.5 % below vdd, so the array's split at the calibrated code is well above the 100 mV that sensing
needs.

The calibrated codes of the split bench's eight mismatch samples (far-bit top, slice and replica
extracted) are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes
     - Least split over the samples
   * - tt
     - 4 to 9
     - 199 mV
   * - ss_cold
     - 5 to 13
     - 153 mV
   * - ff_hot
     - 5 to 10
     - 219 mV
   * - sf_cold
     - 3 to 8
     - 161 mV
   * - fs_hot
     - 7 to 15
     - 164 mV

No calibration failed. One mismatch sample (sample 2) calibrates to the highest code at every
corner, and at fs_hot it took code 15, the top of the range: with cal_fail low, its detector first
fired at code 14, one guard step below. It kept 318 mV of split. Every other corner and sample keeps
at least two codes spare at each end of the 0 to 15 range. The logic raises ready 15 cycles after
the release of rst_n at every corner.

.. image:: plots/codes_by_corner.png

Layout
------

The sense slice (column 31 with its 64 cells, precharge, one mux leg, data-line precharge, write
driver and sense amplifier) is drawn by ``layout/core.py`` and passes Magic DRC, the kit's KLayout
deck and netgen LVS.

.. image:: slice_layout.png

Known limits
------------

* An access at any code is over within one 10 ns cycle at every sign-off corner: the model bench
  runs a trial at each code back to back, so the path resets through every code from 1 to 15 with
  an access in the next cycle, and counts no lost clock edge (own row ``back_to_back_lost``). At
  ss_cold the reset through code 15 ends about 1.0 ns before the next edge (see the note on cycle
  recovery at high codes). A faster clock than 100 MHz has not been simulated.
* A code calibrated at 1.98 V, 105 C and then read at 1.62 V, -40 C without a new calibration kept
  107.1 mV of split in the weakest of eight samples at ss (crossing runs of the design before the
  write tap's change, far-bit top, slice and replica extracted), 7 % above the 100 mV needed. Pulse
  rst_n to recalibrate after a change of supply and temperature of that size; the accesses wait for
  ready, 15 cycles.
* The calibrated code reached 15, the top of the range, in 1 of the 40 split samples of the sign-off
  run (fs_hot, see Calibration), and in the same sample at ss, 1.62 V, -40 C with low res and cap
  (crossing runs note), but in none of 160 further samples at the sign-off corners (32 a corner,
  seed 101, outside sign-off). A die whose detector fires first at code 15 or never raises cal_fail
  and holds code 15, the longest sense delay.
* Setup and hold times of the inputs have not been characterised (see Timing).
* Retention at a reduced supply is not supported.
* Figures named as the model's come from the real-number model (``rtl/tsuru_buffer_model.sv``),
  whose read access is within 1.07 % of the far-bit top at every corner.
