Crossing runs
=============

Tsuru-buffer is signed off at five locked corners: tt, ss_cold, ff_hot, sf_cold and fs_hot. The
specification's ranges (1.62 V to 1.98 V, -40 C to 105 C) also allow combinations that none of them
covers, such as slow devices at 105 C or fast devices at -40 C. The sense-enable delay line is
starved by lvt stacks like the far cell's read stack, so that a code calibrated at one end of the
range still leaves enough split at the other. The crossing runs check both claims. Each block's
shortest bench runs once at every crossing, and a code calibrated at one temperature is read at the
other. The runs are outside CI and are started with ``make crossings``.

Crossing corners
----------------

The crossings of supply and temperature at ss and ff keep their process's own passives, as ss_cold
and ff_hot do. Four more set the passives against the transistors: slow NMOS (ss_cold and sf_cold)
gets light wires and fast NMOS (ff_hot and fs_hot) gets heavy ones, because the cells and the
starving stacks are NMOS. Slow gates with light wires bring the timing wordline early against the
launch chain, and fast gates with heavy wires bring it late.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - res, cap
     - wire_c
     - Purpose
   * - ss_hot
     - ss
     - 1.62
     - 105
     - high
     - 1.19
     - slow devices hot at low supply, where logic speeds up while the lvt cell slows
   * - ss_hot_high_vdd
     - ss
     - 1.98
     - 105
     - high
     - 1.19
     - calibration end of a carried code
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 105
     - low
     - 0.81
     - fast and hot at low supply
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
     - 0.81
     - fast devices cold at high supply
   * - ss_cold_low_rc
     - ss
     - 1.62
     - -40
     - low
     - 0.81
     - ss_cold with light wires
   * - sf_cold_low_rc
     - sf
     - 1.62
     - -40
     - low
     - 0.81
     - sf_cold with light wires
   * - fs_hot_high_rc
     - fs
     - 1.62
     - 105
     - high
     - 1.19
     - fs_hot with heavy wires
   * - ff_hot_high_rc
     - ff
     - 1.98
     - 105
     - high
     - 1.19
     - ff_hot with heavy wires

How the runs are made
---------------------

``scripts/crossings.py`` writes a scratch configuration under ``build/crossings/``. It is a copy of
the project's configuration whose include points at a copy of the locked limits with the eight
corners above added. The copy is never locked and CI never reads it. Every run is one ``signoff sim`` of one
bench at one corner, on two cores, so the rows of the configuration are judged at that corner with
their own limits. Four runs go at once, the March runs first, and a carried read starts when the
split run that calibrates its code has ended. The split bench runs its 8 mismatch samples and the SNM bench its 30 samples at
1.62 V. The March bench runs without mismatch. The journal of a run (start, end, exit status and a
digest of ``cells``, ``array``, ``rtl``, ``benches`` and ``layout``) and every figure go to
``build/crossings/runs/summary.md``.

The benches run at these corners:

* ``delay_line`` at all eight crossings
* ``split`` at all eight crossings, and at ss_cold for the carried code
* ``march`` at every crossing but ss_hot_high_vdd
* ``far_write`` at ss_cold_low_rc and ff_hot_high_rc, judged by a row of the scratch configuration
  that no far-cell bit reads back wrong
* ``replica_ratio`` and ``snm`` at sf_cold_low_rc and fs_hot_high_rc

Carried code
------------

A code is carried by a bench-only top, ``tsuru_far_bit_held``, which the script types out from the
far-bit top. The calibration logic's instance is replaced by sources that hold ``code0`` to ``code3``
at the carried code and ``ready`` high. ``clear`` is held high and ``div_en`` and ``rep_go`` low, as
after a calibration, so the detector sits idle. The deck is a copy of the split bench whose accesses
start 130 ns earlier, because there is no calibration to wait for. Each sample holds the code that
the same sample found in the calibration run. Both runs use the same seed and therefore the same
mismatch draw. The deck sets the code with ``alterparam`` and ``reset``, which keep the draw. The
post step fails the run when the trim outputs do not read back the held code.

Every carry keeps the process and the passives of its calibration, because one die moves only in
supply and temperature. All carries are at ss, the corner with the least split. We calibrate at
105 C (1.62 V and 1.98 V) and read at -40 C, 1.62 V, and we calibrate at -40 C, 1.62 V and read at
105 C, 1.62 V.

The method was checked by carrying the ss_cold code back to ss_cold. A sample's carried split
differed from its calibrated split by 0.0 mV to 8.0 mV (4.6 mV for the worst sample, 229.1 mV
against 224.5 mV). An earlier run of the design before the launch chain's change found 0.3 mV to
11.5 mV. We did not find the cause of the larger differences. Runs of one deck are repeatable, and
the held code reached the delay line in every sample. The carried figures below are therefore good
to about 8 to 12 mV.

Results
-------

The figures come from two sets of runs, each run one ``signoff sim`` of one bench at one crossing
on a clean clone, judged by the locked limits. The far-bit runs (split, carried reads and
``far_write``) simulate the sense slice and the replica load extracted from layout by Magic, and
every other block from its schematic. ``signoff`` reports their rows as met on the schematic,
because the top still holds schematic blocks. The March runs (whole top), ``delay_line``,
``replica_ratio`` and ``snm`` are on the schematic alone.

The runs of the design with the write tap's change (design digest 2305ddb262 over ``cells``,
``array``, ``rtl``, ``benches`` and ``layout``) were started on 2026-12-27 with
``scripts/crossings.py run --only``, in groups, beside ``.ci/run`` and at a lower priority than
it. A first start of the March runs was ended: three were stopped to free memory for ``.ci/run``,
and four ran past signoff's limit of 120 minutes a run while ``.ci/run`` held the cores. The March
runs below were started again at 09:14, when ``.ci/run`` was ending. The run column gives each
run's start.

.. list-table::
   :header-rows: 1
   :widths: 12 16 38 16 8 10

   * - Bench
     - Corner
     - Figure
     - Limit
     - Met
     - Run
   * - march
     - ss_hot
     - 320 of 320 bits; code 8; ready after 15 cycles; 0 wrong wordlines
     - 320 bits
     - yes
     - 09:14
   * - march
     - sf_cold_low_rc
     - 320 of 320 bits; code 6; ready after 15 cycles; 0 wrong wordlines
     - 320 bits
     - yes
     - 09:14
   * - march
     - ss_cold_low_rc
     - 320 of 320 bits; code 10; ready after 15 cycles; 0 wrong wordlines
     - 320 bits
     - yes
     - 09:14
   * - march
     - ff_hot_high_rc
     - 320 of 320 bits; code 5; ready after 15 cycles; 0 wrong wordlines
     - 320 bits
     - yes
     - 09:14
   * - far_write
     - ss_cold_low_rc
     - 5 of 5 far-cell bits right; code 11; column-31 write wordline 1.45 V to 1.46 V, above half supply for 454 ps to 465 ps
     - 0 bits wrong
     - yes
     - 09:00
   * - far_write
     - ff_hot_high_rc
     - 5 of 5 far-cell bits right; code 5; column-31 write wordline 1.61 V, above half supply for 442 ps to 446 ps
     - 0 bits wrong
     - yes
     - 09:00
   * - delay_line
     - ss_hot
     - smallest step 31.9 ps; code 0 at 218 ps, code 15 at 742 ps
     - at least 2 ps
     - yes
     - 08:50
   * - delay_line
     - ss_hot_high_vdd
     - smallest step 26.4 ps; code 0 at 155 ps, code 15 at 608 ps
     - at least 2 ps
     - yes
     - 08:51
   * - delay_line
     - ff_hot_low_vdd
     - smallest step 20.4 ps; code 0 at 132 ps, code 15 at 496 ps
     - at least 2 ps
     - yes
     - 08:51
   * - delay_line
     - ff_cold
     - smallest step 15.6 ps; code 0 at 88 ps, code 15 at 364 ps
     - at least 2 ps
     - yes
     - 08:52
   * - delay_line
     - ss_cold_low_rc
     - smallest step 30.5 ps; code 0 at 203 ps, code 15 at 708 ps
     - at least 2 ps
     - yes
     - 08:52
   * - delay_line
     - sf_cold_low_rc
     - smallest step 23.0 ps; code 0 at 156 ps, code 15 at 574 ps
     - at least 2 ps
     - yes
     - 08:53
   * - delay_line
     - fs_hot_high_rc
     - smallest step 25.7 ps; code 0 at 175 ps, code 15 at 610 ps
     - at least 2 ps
     - yes
     - 08:53
   * - delay_line
     - ff_hot_high_rc
     - smallest step 18.5 ps; code 0 at 102 ps, code 15 at 437 ps
     - at least 2 ps
     - yes
     - 08:53
   * - split
     - ss_cold_low_rc
     - least split 143.8 mV (sample 6); codes 8 to 15
     - at least 100 mV
     - yes
     - 08:54
   * - split
     - ff_hot_high_rc
     - least split 223.7 mV (sample 3); codes 3 to 8
     - at least 100 mV
     - yes
     - 09:22
   * - split
     - ff_hot_low_vdd
     - least split 178.7 mV (sample 3); codes 7 to 13
     - at least 100 mV
     - yes
     - 09:37
   * - split
     - ff_cold
     - least split 238.8 mV (sample 3); codes 5 to 9
     - at least 100 mV
     - yes
     - 09:58
   * - split
     - sf_cold_low_rc
     - least split 178.6 mV (sample 3); codes 5 to 10
     - at least 100 mV
     - yes
     - 10:02
   * - split
     - fs_hot_high_rc
     - least split 146.7 mV (sample 6); codes 5 to 14
     - at least 100 mV
     - yes
     - 10:02

The runs of the design before the write tap's change (design digest 1ef9888740) are one run of
``make crossings`` on a clean clone, started on 2026-12-26 at 06:25 and ended at 07:20. They were
not repeated on the design with the change. For a read or a calibration, that change adds only the
input of one buf_1 to the launch chain's last stage; in the runs compared it moved a calibrated
code by one step or none (note on the write wordline with light wires). Their figures, with each
run's start on 2026-12-26, are:

.. list-table::
   :header-rows: 1
   :widths: 12 16 38 16 8 10

   * - Bench
     - Corner
     - Figure
     - Limit
     - Met
     - Run
   * - march
     - ff_hot_low_vdd
     - 320 of 320 bits; code 8; ready after 15 cycles; 0 wrong wordlines
     - 320 bits
     - yes
     - 06:25
   * - march
     - ff_cold
     - 320 of 320 bits; code 6; ready after 15 cycles; 0 wrong wordlines
     - 320 bits
     - yes
     - 06:25
   * - march
     - fs_hot_high_rc
     - 320 of 320 bits; code 9; ready after 15 cycles; 0 wrong wordlines
     - 320 bits
     - yes
     - 06:47
   * - replica_ratio
     - sf_cold_low_rc
     - load ratio 1.578; replica wordline 28.2 ps after the array's
     - 1.5 to 1.6; at least 0 ps
     - yes
     - 07:07
   * - replica_ratio
     - fs_hot_high_rc
     - load ratio 1.551; replica wordline 34.6 ps after the array's
     - 1.5 to 1.6; at least 0 ps
     - yes
     - 07:07
   * - snm
     - sf_cold_low_rc
     - mean minus 3 sigma: svt 241.7 mV, lvtpg 229.1 mV, lvt 243.7 mV
     - at least 50 mV
     - yes
     - 07:07
   * - snm
     - fs_hot_high_rc
     - mean minus 3 sigma: svt 306.1 mV, lvtpg 286.4 mV, lvt 321.6 mV
     - at least 50 mV
     - yes
     - 07:07
   * - split
     - ss_cold
     - least split 224.5 mV (sample 3); codes 7 to 11
     - at least 100 mV
     - yes
     - 06:49
   * - split
     - ss_hot
     - least split 199.3 mV (sample 3); codes 6 to 10
     - at least 100 mV
     - yes
     - 06:51
   * - split
     - ss_hot_high_vdd
     - least split 216.6 mV (sample 3); codes 4 to 8
     - at least 100 mV
     - yes
     - 06:53
   * - carried read
     - ss_cold to ss_cold
     - least split 229.1 mV (sample 3); 16 of 16 bits right
     - at least 100 mV
     - yes
     - 07:00
   * - carried read
     - ss_hot to ss_cold
     - least split 175.5 mV (sample 3); 16 of 16 bits right
     - at least 100 mV
     - yes
     - 07:01
   * - carried read
     - ss_hot_high_vdd to ss_cold
     - least split 107.1 mV (sample 3); 16 of 16 bits right
     - at least 100 mV
     - yes
     - 07:03
   * - carried read
     - ss_cold to ss_hot
     - least split 237.7 mV (sample 3); 16 of 16 bits right
     - at least 100 mV
     - yes
     - 07:04

Every run in both tables ended with exit status 0, no calibration failed at any crossing, and every
split run, far-cell write run and carried read read its bits right in every sample. Each run's
folder under the runs folder is named after its bench and corner (``split.ss_hot``,
``carry_ss_hot_to_ss_cold``).

The carried splits by sample of the design before the write tap's change, in mV, with the code
found at the calibration corner:

.. list-table::
   :header-rows: 1

   * - Sample
     - ss_hot code
     - ss_hot to ss_cold
     - ss_hot_high_vdd code
     - ss_hot_high_vdd to ss_cold
     - ss_cold code
     - ss_cold to ss_hot
   * - 1
     - 9
     - 345.7
     - 7
     - 285.8
     - 9
     - 327.8
   * - 2
     - 10
     - 312.2
     - 8
     - 229.9
     - 11
     - 325.1
   * - 3
     - 6
     - 175.5
     - 4
     - 107.1
     - 7
     - 237.7
   * - 4
     - 8
     - 235.0
     - 6
     - 174.8
     - 8
     - 243.2
   * - 5
     - 9
     - 306.8
     - 6
     - 206.6
     - 9
     - 312.6
   * - 6
     - 8
     - 290.6
     - 7
     - 259.5
     - 8
     - 265.6
   * - 7
     - 9
     - 320.6
     - 8
     - 299.5
     - 9
     - 322.0
   * - 8
     - 8
     - 266.0
     - 6
     - 189.4
     - 8
     - 241.1

Findings
--------

**The far cell is written when the wires are fast against the gates.** With slow devices, 1.62 V,
-40 C and low res and cap, the write wordline of the far cell (row 63, column 31) peaks at 1.45 V to
1.46 V and stays above half supply for 454 ps to 465 ps, and every far-cell bit reads back right.
With fast devices, 1.98 V, 105 C and high res and cap it peaks at 1.61 V for 442 ps to 446 ps. The
write tap starts at the later of the timing wordline's arrival and one gate after the launch
chain's end (note on the write wordline with light wires). The own row ``far_write_low_rc`` of
``signoff/tsuru_crossing.toml`` keeps the first case in CI, and the March runs at ss_cold_low_rc and
ff_hot_high_rc read all 320 bits.

**Spare codes.** The calibrated codes of the current design at the crossings run from 3
(ff_hot_high_rc) to 15 (ss_cold_low_rc). The sample that calibrates highest at every corner (sample
2 of the default draw) took code 15, the top of the range, at ss_cold_low_rc, after a first firing
at 14, and kept 332.9 mV of split; the other samples there took 8 to 13. It took 14 at
fs_hot_high_rc. Light wires bring the timing wordline, and so the delay line's start, early against
the slow row path: the codes there are 8 to 15 against 5 to 13 at ss_cold in the sign-off run. The
same sample took code 15 at fs_hot in the sign-off run, and ``signoff/pending`` keeps the two spare
codes at each end open.

**A hot calibration at high supply costs half the split when read cold.** In the runs of the design
before the write tap's change, calibrated at ss,
1.98 V, 105 C and read at ss, 1.62 V, -40 C, the least split is 107.1 mV (sample 3, code 4),
against 216.6 mV where it was calibrated. This is the largest drop of the carries. It is 7.1 mV
above the limit, inside the method's band of 8 to 12 mV, so this carry is met but not with a margin
that the method can resolve. The code found at the hot, high-supply end is two to three steps below
the one that ss_cold finds for the same sample (4 against 7 for sample 3), and each step is worth
35 to 55 mV of split at ss_cold. The design before the launch chain's change, with another mismatch
draw because its netlist differed, kept 134.8 mV here. The datasheet asks for a recalibration
(a pulse of ``rst_n``) after a change of supply and temperature of this size.

**A replica pulse at power-up.** In the runs of the design before the write tap's change, 1 of the
56 calibrated split runs counts six trials in place of five, and 3 of the 32 carried reads count
one. In the split runs of the current design every sample counts five. The extra pulse of the
replica wordline enable comes a few ns after the supply starts, before the first clock edge. The
control registers have no reset, so at power-up they can hold an access with the trial register
high. The pulse ends long before reset is released, and calibration then runs its five trials as
usual. The trial-code check (``trial_code_stable``) stayed at 0 in every run.

**Cycle recovery.** Before the launch chain's change, an access at code 12 or more at ss_cold left
sense enable high past the next clock edge (see the note on cycle recovery at high codes). The
launch chain now clears with ``start``, and the model bench's back-to-back trials, whose path
resets through every code from 1 to 15 with an access in the next cycle, lost no edge at the five
sign-off corners. The highest code at any crossing is 15 (ss_cold_low_rc, sample 2), and that
sample's writes and reads in the split bench came back right; every carried code read at ss_cold
is 11 or less; every March run, with an access every cycle, read all 320 bits. Back-to-back
accesses at codes above those of the March runs have not been run at the crossings.

What was not run
----------------

* Carries at tt, ff, sf and fs, a carry from 1.98 V, -40 C to 105 C, 1.62 V, and carried reads at
  1.98 V.
* The March bench at ss_hot_high_vdd, and ``replica_ratio`` and ``snm`` at the ss and ff crossings.
* The access, function, reset, power and leakage benches at any crossing.
* The March runs with mismatch, and any bench with more samples than its row asks for.
* Extracted cells beyond the sense slice and the replica load. The March runs are schematic only.
* On the current design: the carried reads, the split runs at ss_cold, ss_hot and ss_hot_high_vdd,
  ``replica_ratio`` and ``snm``, the March runs at ff_hot_low_vdd, ff_cold and fs_hot_high_rc,
  and ``far_write`` at any crossing but ss_cold_low_rc and ff_hot_high_rc. Their figures above are
  of the design before the write tap's change.
* A second run of any crossing. Each figure is from one run.
