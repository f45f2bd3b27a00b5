CPU time
========

Every ngspice run uses one thread, so the wall time of a run is its CPU time when the machine is
not oversubscribed. The figures below are from ``.ci/run`` on a clean clone of the landed design
(the launch chain's last gate clearing ``start_d``), with an empty home directory on an 8-core
machine that ran nothing else, on 2026-12-26. Each run's time is taken from the times at which its
deck and its last file were written.

Memory sets how many runs may go at once. A March or function run of the whole top holds about
1.75 GB and a far-bit run about 1.2 GB (resident size read with ``ps`` during a run on
2026-12-27), so the spec check's eight runs at once need up to about 14 GB. Seven March runs
and four far-bit runs of the crossing runs, started beside ``.ci/run`` on a machine with 24 GB,
made the kernel end four of its March runs for want of memory.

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
     - 119
     - 25.7 (ss_cold)
   * - split
     - far-bit, extracted slice
     - 40
     - 97
     - 3.0 (ss_cold)
   * - model
     - blocks, then the model and the far-bit top
     - 5
     - 17
     - 4.0 (sf_cold)
   * - access
     - far-bit, extracted slice
     - 5
     - 14.5
     - 3.2 (sf_cold)
   * - reset
     - whole
     - 2
     - 14
     - 7.4 (ss_cold)
   * - power
     - whole
     - 1
     - 5.3
     - 5.3
   * - function
     - whole
     - 1
     - 5.2
     - 5.2
   * - flow
     - calibration logic, OpenROAD
     - 1
     - 1.9 of wall time
     - 1.9
   * - snm, leakage, replica_ratio, delay_line, timing_wordline, fsm
     - blocks
     - 167
     - about 4.5
     - 0.3

The whole ``.ci/run`` took 45 min 46 s of wall time and 279 CPU minutes, against 45 minutes asked
for, and its longest run, March at ss_cold, 25.7 minutes against 30. Of the wall time, signoff's
spec check of ``signoff/tsuru_buffer.toml`` took 2411 s, its fault runs (the function bench, the
model bench and the logic bench again, each with its planted fault) 271 s, and
``signoff/tsuru_core.toml`` (DRC, LVS, extraction and the drawn rows) about a minute. Both
configurations gave SIGNOFF PASS.

Split of the wall time by phase
-------------------------------

.. list-table::
   :header-rows: 1

   * - Phase
     - Minutes from the first run
     - What runs
   * - access and split
     - 0 to 13.4
     - the 45 far-bit runs (112 CPU minutes on 8 cores), with the cell and block benches
   * - March
     - 13.4 to 40.1
     - the five March runs, 21.1 to 25.7 minutes each; function, power, model, flow and reset
       fill the other three cores and are done by 32.6
   * - faults
     - 40.2 to 44.8
     - the function bench with its planted fault (about 4.8 minutes) sets the end
   * - drawn blocks, pytest, set-up
     - about 1.5
     - ``signoff/tsuru_core.toml`` and the tests before signoff

The spec check runs its benches in the order of the rows, the specification's first, so the five
March runs start only when the access and split runs have taken their cores, 13.4 minutes in, and
then set the end of the check. Four clean-clone runs of the last two designs took 44 min 30 s,
46 min 23 s, 45 min 46 s and 49 min 46 s, with March starting 13.2 to 16.5 minutes in. The last, on
the final commit of the landed design, gave the same figures as the run above in 307 CPU minutes
against 279, on the same kind of machine. Two earlier
``.ci/run`` runs, before the model and the flow came in, took 55 and 63 minutes, with March at 30.3
and 34.5 minutes, so the machine's speed alone moves a whole run by 15 % or more.

A run on a slower machine
-------------------------

``.ci/run`` on a clean clone of the design with the write tap's change (two more control gates and
the far-cell write row of ``signoff/tsuru_crossing.toml``), with an empty home directory on an
8-core machine, took 1 h 50 min 50 s of wall time and 669 CPU minutes on 2026-12-27. Signoff's spec
check of ``signoff/tsuru_buffer.toml`` took 5332 s, its fault runs 570 s,
``signoff/tsuru_core.toml`` about 2.6 minutes and ``signoff/tsuru_crossing.toml`` (one far-cell
write run) 583 s. The March runs started 31 minutes in and took 47 to 57 minutes each (ss_cold the
longest), against 21.1 to 25.7 minutes in the run above, so that machine took about 2.2 times as
long a run. Crossing runs went beside it at a lower priority (nice 19 for the first 105 minutes,
then nice 5), so ``.ci/run`` had the cores first; its CPU minutes count its own processes alone.
Every row met the same limits as in the run above, and all three configurations gave SIGNOFF PASS.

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
     - code 6 at tt in place of 5; run again through ``signoff sim`` below
   * - ``.option bypass=1`` (direct copy, then ``signoff sim`` at ss_cold)
     - 1134 s (-30 %)
     - code 5 at tt and every March bit alike, but at ss_cold the access bench calibrates at 8 in
       place of 7 (4.388 ns), and two of the eight split samples one code lower, so the worst split
       falls to 124.7 mV (-4.6 %)

A code that moves by one step moves the split by 5 % or more, so bypass does not keep every figure
within 1 %, and neither option is used. Both change how closely the detector's threshold crossing
is resolved, and the calibration sits on that crossing.

Time-step control, checked over the split samples
--------------------------------------------------

Every macro bench holds XSPICE devices (the vector source, its bridges and the co-simulated
calibration logic), and ngspice then lowers the truncation-error tolerance ``trtol`` from 7 to 1
unless ``set xtrtol`` says otherwise. A split run at tt (sample 3, run alone with ``rusage``) took
4692 accepted and 1526 rejected time points in 231 ns, and 87 of its 119 s were device loading.
The run with ``.option itl4=40`` gave the same points and iterations, so the rejected points are
truncation-error rejections, not failed Newton steps. Each variant below ran the access bench and
the split bench with its eight samples at ss_cold through ``signoff sim``, on a copy of the design
with the launch chain's last gate clearing ``start_d``, one variant after the other on the idle
8-core machine.

.. list-table::
   :header-rows: 1

   * - Variant
     - Wall time of the nine runs
     - Codes of samples 1 to 8
     - Worst split
     - Access
   * - ``trtol`` = 1 (kept)
     - 296 s
     - 9 11 7 8 9 8 9 8
     - 224.5 mV
     - 4.686 ns
   * - ``.option trtol=0.5``
     - 415 s
     - 9 10 7 8 9 8 9 8
     - 226.2 mV
     - 4.651 ns
   * - ``set xtrtol=2``
     - 266 s
     - 11 13 8 9 12 11 10 10
     - 181.5 mV
     - 4.815 ns
   * - ``set xtrtol=7``
     - 167 s
     - 15 15 8 13 8 15 15 15
     - -365.6 mV, four failed calibrations
     - no access measured

Halving ``trtol`` moved one sample by one code and the access by 0.7 %, so the runs at 1 are close
to the converged answer. Doubling it moved every sample by two to four codes and the worst split by
19 %, and 7 breaks the calibration. The tolerance therefore stays at 1. A split run with its
stimulus as PWL sources in place of the vector source and bridges, and one with the eight kit input
buffers removed as well, took the same time points as the bench (4711 and 4716 against 4692), so
the stimulus costs nothing that matters.

The calibration is most of a far-bit run. A direct copy of the March deck stopped at the first access
(190 ns of the 991 ns) took 274 s, against 1624 s for the whole run, so a whole-top run costs about the same CPU for each nanosecond
simulated, idle or not, and the split bench spends 185 of its 231 ns in reset and calibration.

What is left
------------

``cpu_budget`` stays open in ``signoff/pending``. The wall time is the access and split phase
(13.4 minutes), the longest March run (25.7) and the fault runs (4.5). The time-step tests above
found no solver setting that makes the March and split runs cheaper without moving the calibrated
codes, the stimulus costs nothing measurable, and the tops simulate only the cells that the benches
access. A cut large
enough for a margin would need fewer clock cycles in every calibration (fewer reset and settling
cycles in the calibration logic) or fewer transistors in the control, and neither has been made.
