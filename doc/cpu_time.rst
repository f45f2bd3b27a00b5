CPU time
========

Every ngspice run uses one thread, so the wall time of a run is its CPU time when the machine is
not oversubscribed. Each figure below is taken from the times at which a run's deck and its log
were written. The runs shared an 8-core machine with other work, at a load of 9 to 16, so each
figure is an upper bound and a run alone is faster.

.. list-table::
   :header-rows: 1

   * - Bench
     - Top
     - Runs
     - CPU minutes
     - Longest run (minutes)
     - Run
   * - march
     - whole
     - 2 (sf_cold, ss_cold)
     - 91
     - 46
     - ``signoff sim march`` at two corners, design of step 6 in the power note
   * - split
     - far-bit, extracted slice
     - 35 of 40
     - 184
     - 9.7
     - ``.ci/run`` on a clean clone of the design as landed, stopped at the end of the session
   * - access
     - far-bit, extracted slice
     - 5
     - 56
     - 11.7
     - the same ``.ci/run``
   * - reset
     - whole
     - 1
     - 17
     - 17
     - ``signoff sim reset`` at tt, design of step 6
   * - function
     - whole
     - 1
     - 14
     - 14
     - ``signoff sim function`` at tt, design of step 6
   * - power
     - whole
     - 1
     - 8.7
     - 8.7
     - ``signoff sim power`` at tt, design as landed

The first circuit's whole CI took 491 CPU minutes and 87 minutes of wall time. This design has
not been through a whole ``.ci/run`` yet. From the table, the five March runs come to about 230
CPU minutes, the 40 split runs to about 210, and the whole run to about 560, so the whole CI
takes about 70 to 80 minutes on 8 cores against the 45 minutes asked for, and the March run
about 46 minutes against 30.

What was cut
------------

* ``.option klu`` and a largest step of 200 ps in place of SPARSE 1.3 and 100 ps. On the access
  bench at tt this took one run from 6 min 50 s to 2 min 27 s together with the shorter
  calibration below, with the same code and 1 % more access time (2.206 ns against 2.228 ns).
  That check was made at tt alone, not at ss_cold or over the split samples.
* Calibration takes 15 cycles in place of 17 with the five-trial search, and the benches leave 17
  cycles to it in place of 22.
* Each wide kit buffer in the control (clkbuf_8, buf_16, buf_8, buf_4) is one sized device a
  polarity and stage, with the kit cell's summed widths.
* The replica's closed mux legs, data-line copy, precharge and sense inputs are single devices
  of the summed width, and the drawn replica cell array is simulated from a netlist in which its
  parallel devices are merged.

What grew
---------

* The drawn bitline carries 3.6 times the estimated wire capacitance and the drawn data line
  about 5 times, so edges are slower and take more time points.
* The split and access benches now simulate the extracted slice, whose 64 cells and wiring are
  simulated as drawn, where the schematic top had one lumped device a bitline. A split run went
  from about 4 to 5.5 minutes.

Capture of dout
---------------

The macro benches sample dout itself 0.3 ns before the edge that would capture it, a kit
register's setup time at ss, with 12 fF of register input and wire on each output. The eight kit
flip-flops that used to capture dout in the bench (192 devices) are gone, and each run ends 1 ns
after its last sample in place of a cycle and 2 ns later. The March run at tt
(``signoff sim march --corner tt``, schematic, on a machine at a load of about 8) took 1624 s of
CPU with every March row met (320 of 320 bits, code 5).

Solver options tried and not kept
---------------------------------

Each option was tried on a copy of that March deck at tt, then on the access bench and the split
bench with its eight samples at ss_cold, against the same decks without it.

.. list-table::
   :header-rows: 1

   * - Option
     - March CPU at tt
     - Figures
   * - none (the deck as committed)
     - 1624 s
     - code 5; access 4.363 ns and split 130.7 to 238.6 mV at ss_cold
   * - ``set xtrtol=2``
     - 1274 s (-22 %)
     - code 6 at tt in place of 5; not run further
   * - ``.option bypass=1``
     - 1134 s (-30 %)
     - code 5 at tt and every March bit alike, but at ss_cold the access bench calibrates at 8 in
       place of 7 (4.388 ns), and two of the eight split samples one code lower, so the worst split
       falls to 124.7 mV (-4.6 %)

A code that moves by one step moves the split by 5 % or more, so neither option keeps every figure
within 1 % and neither is used. Both change how closely the detector's threshold crossing is
resolved, and the calibration sits on that crossing.

The calibration is most of a far-bit run. A March deck stopped at the first access (190 ns of the
991 ns) took 274 s of the 1624 s, so a whole-top run costs about the same CPU for each nanosecond
simulated, idle or not, and the split bench spends 185 of its 231 ns in reset and calibration.

What is left
------------

The open item stands in ``signoff/pending`` as ``cpu_budget``.
