CPU time
========

Every ngspice run uses one thread, so the wall time of a run is its CPU time. The figures below
come from ``.ci/run`` on a clean clone, whose ``signoff run signoff/tsuru_buffer.toml -j 8`` ran on
an 8-core machine. Each run's time is taken from the times at which its deck and its log were
written. Eight runs shared the machine, so a run alone is somewhat faster.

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
     - 231
     - 50
   * - split
     - far-bit
     - 40
     - 175
     - 5.9
   * - access
     - far-bit
     - 5
     - 30
     - 6.6
   * - reset
     - whole
     - 1
     - 16
     - 16
   * - function
     - whole
     - 1
     - 12
     - 12
   * - power
     - whole
     - 1
     - 12
     - 12
   * - fault (function with the planted fault)
     - whole
     - 1
     - 11
     - 11
   * - replica_ratio, delay_line
     - blocks
     - 10
     - 4
     - 0.7
   * - snm, leakage
     - cells
     - 151
     - 1
     - under 0.1
   * - Total
     -
     -
     - 492
     - 50

The whole run took 491 CPU minutes (user time of ``.ci/run``) and 87 minutes of wall time.
The plan's budget is 240 CPU minutes, with no run over 30 minutes. We are about twice over it.

What was trimmed
----------------

* Cells that no bench accesses are lumped bitline and wordline loads. The whole top keeps row 63
  and the March rows at select 3 of every bit, and the far-bit top keeps row 63 of bit 7. This
  took the far-bit top from about 2,160 to 1,570 MOS devices and the whole top from about 3,220
  to 2,870, stimulus and output flip-flops included.
* Each bit's data register sits in the top beside its write driver, so the far-bit top carries
  one register in place of eight.
* The largest time step is 100 ps instead of 20 ps. An access run at tt gave 2.139 ns with 20 ps
  and 2.142 ns with 100 ps, at about 60 % of the CPU time. A 400 ps step moved the calibrated
  code by one step and was not used.
* The macro-level decks save only the vectors that their measures and wave dumps read. A March
  run that kept every node grew to 3.9 GB and was ended by the out-of-memory killer when more
  runs shared the machine. With the saved vectors alone, a whole-top run stays at 2.0 GB.

What dominates
--------------

SKY130's device models are subcircuits with many parameters, and ngspice's subcircuit and
parameter expansion grows faster than linearly with the number of devices. In a far-bit run of
2,160 devices it took 90 s to 105 s before the first time step. The control block alone holds
about 720 devices, most of them in the kit's flip-flops and wide buffers. The March bench
simulates 1,052 ns on the whole top and is the longest run.

The open item stands in ``signoff/pending`` as ``cpu_budget``.
