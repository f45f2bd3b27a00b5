CPU time
========

Every ngspice run uses one thread, so the wall time of a run is its CPU time when the machine is
not oversubscribed. The figures below are from ``.ci/run`` on a clean clone of the landed design
(the lumped idle pass gates as the cell's device repeated with m), with an empty home directory on
an 8-core machine that ran nothing else, on 2026-12-26. Each run's time is taken from the times at
which its deck and its last file were written.

.. list-table::
   :header-rows: 1

   * - Bench
     - Top
     - Runs
     - CPU minutes
     - Longest run (minutes)
   * - march
     - whole
     - 5
     - 117
     - 25.2 (sf_cold)
   * - split
     - far-bit, extracted slice
     - 40
     - 92
     - 2.6 (ss_cold)
   * - model
     - blocks, then the model and the far-bit top
     - 5
     - 16
     - 3.4 (sf_cold)
   * - reset
     - whole
     - 2
     - 14.5
     - 7.4 (ss_cold)
   * - access
     - far-bit, extracted slice
     - 5
     - 13
     - 2.9 (ss_cold)
   * - power
     - whole
     - 1
     - 5.2
     - 5.2
   * - function
     - whole
     - 1
     - 5.1
     - 5.1
   * - flow
     - calibration logic, OpenROAD
     - 1
     - 1.8 of wall time
     - 1.8
   * - snm, leakage, replica_ratio, delay_line, timing_wordline, fsm
     - blocks
     - 167
     - about 4
     - 0.2

The whole ``.ci/run`` took 44 min 30 s of wall time and 283 CPU minutes, against 45 minutes asked
for, and its longest run, March at sf_cold, 25.2 minutes against 30. Of the wall time, signoff's
spec check of ``signoff/tsuru_buffer.toml`` took 2316 s, its fault runs (the function bench, the
model bench and the logic bench again, each with its planted fault) 283 s, and
``signoff/tsuru_core.toml`` (DRC, LVS, extraction and the drawn rows) about a minute. Both
configurations gave SIGNOFF PASS.

The margin is thin. Two earlier ``.ci/run`` runs of the design before the model and the flow came
in took 55 and 63 minutes on the same kind of machine, with March at 30.3 and 34.5 minutes and a
split run at about 3.5 minutes, against 25.2 and 2.6 here, so the machine's speed alone moves a
whole run by 15 % or more. The spec check starts the access and split runs first, in the order of
the locked rows, so the five March runs start about 13 minutes in and set the end of the check.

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

Each option was first tried on a copy of that March deck at tt, run by ngspice directly, then on
the access bench and the split bench with its eight samples at ss_cold through ``signoff sim``,
against the same benches without it. The direct copies did not read signoff's ngspice init file
(compatibility mode hsa among others), so their CPU times compare the option together with that
difference. The ss_cold runs compare the option alone.

.. list-table::
   :header-rows: 1

   * - Option
     - March CPU at tt
     - Figures
   * - none (``signoff sim``)
     - 1624 s
     - code 5; access 4.363 ns and split 130.7 to 238.6 mV at ss_cold
   * - ``set xtrtol=2`` (direct copy)
     - 1274 s (-22 %)
     - code 6 at tt in place of 5; not run further
   * - ``.option bypass=1`` (direct copy, then ``signoff sim`` at ss_cold)
     - 1134 s (-30 %)
     - code 5 at tt and every March bit alike, but at ss_cold the access bench calibrates at 8 in
       place of 7 (4.388 ns), and two of the eight split samples one code lower, so the worst split
       falls to 124.7 mV (-4.6 %)

A code that moves by one step moves the split by 5 % or more, so bypass does not keep every figure
within 1 %, and neither option is used. Both change how closely the detector's threshold crossing
is resolved, and the calibration sits on that crossing.

The calibration is most of a far-bit run. A direct copy of the March deck stopped at the first access
(190 ns of the 991 ns) took 274 s, against 1624 s for the whole run, so a whole-top run costs about the same CPU for each nanosecond
simulated, idle or not, and the split bench spends 185 of its 231 ns in reset and calibration.

What is left
------------

A second ``.ci/run`` on a clean clone of the same design, with only the Makefile's time notices
and document text changed, took 46 min 23 s, over the 45 minutes. The item stays open in
``signoff/pending`` as ``cpu_budget``. March alone is about 25 minutes and cannot start before the
split runs have taken their cores.
