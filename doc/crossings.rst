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

The ss and ff crossings keep their process's own passives, as ss_cold and ff_hot do. The sf and fs
crossings swap the usual pairing by the NMOS, because the cells and the starving stacks are NMOS:
slow NMOS gets light wires and fast NMOS gets heavy ones.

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

How the runs are made
---------------------

``scripts/crossings.py`` writes a scratch configuration under ``build/crossings/``. It is a copy of
the project's configuration whose include points at a copy of the locked limits with the six corners
above added. The copy is never locked and CI never reads it. Every run is one ``signoff sim`` of one
bench at one corner, on two cores, so the rows of the configuration are judged at that corner with
their own limits. The split bench runs its 8 mismatch samples and the SNM bench its 30 samples at
1.62 V. The March bench runs without mismatch. The journal of a run (start, end, exit status and a
digest of ``cells``, ``array``, ``rtl``, ``benches`` and ``layout``) and every figure go to
``build/crossings/runs/summary.md``.

The benches run at these corners:

* ``delay_line`` at all six crossings
* ``split`` at all six crossings, and at ss_cold for the carried code
* ``march`` at ss_hot, ff_hot_low_vdd, ff_cold, sf_cold_low_rc and fs_hot_high_rc
* ``replica_ratio`` and ``snm`` at the two crossings with swapped passives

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
differed from its calibrated split by 0.2 mV to 15.6 mV (1.9 mV for the worst sample, 143.0 mV
against 141.2 mV). We did not find the cause of the larger differences. Runs of one deck are
repeatable, and the held code reached the delay line in every sample. The carried figures below are
therefore good to about 16 mV.

Results
-------

All figures come from one run of ``make crossings``, started on 2026-12-25 at 10:01 and run on a
copy of the working tree taken at 10:01 (design digest 0b4af226fe, over ``cells``, ``array``,
``rtl`` and ``benches``). The circuits were being changed
during the day, so a later run can differ. The far-bit runs (split and carried reads) simulate the
sense slice and the replica load extracted from layout by Magic (capacitance only), and every other
block from its schematic. ``signoff`` reports their rows as met on the schematic. The March runs
(whole top), ``delay_line``, ``replica_ratio`` and ``snm`` are on the schematic alone. Limits are the
locked ones, and "plan" marks a requirement of the plan that is not a locked row.

.. list-table::
   :header-rows: 1
   :widths: 12 16 38 16 8 10

   * - Bench
     - Corner
     - Figure
     - Limit
     - Met
     - Run
   * - delay_line
     - ss_hot
     - smallest step 21.6 ps; code 0 at 180 ps, code 15 at 543 ps
     - at least 2 ps
     - yes
     - 11:25
   * - delay_line
     - ss_hot_high_vdd
     - smallest step 16.8 ps; 126 ps to 430 ps
     - at least 2 ps
     - yes
     - 11:25
   * - delay_line
     - ff_hot_low_vdd
     - smallest step 14.3 ps; 114 ps to 366 ps
     - at least 2 ps
     - yes
     - 11:26
   * - delay_line
     - ff_cold
     - smallest step 10.2 ps; 74 ps to 257 ps
     - at least 2 ps
     - yes
     - 11:26
   * - delay_line
     - sf_cold_low_rc
     - smallest step 16.1 ps; 134 ps to 425 ps
     - at least 2 ps
     - yes
     - 11:26
   * - delay_line
     - fs_hot_high_rc
     - smallest step 17.8 ps; 148 ps to 451 ps
     - at least 2 ps
     - yes
     - 11:27
   * - replica_ratio
     - sf_cold_low_rc
     - load ratio 1.544; replica wordline 28.2 ps after the array's
     - 1.5 to 1.6; at least 0 ps
     - yes
     - 11:27
   * - replica_ratio
     - fs_hot_high_rc
     - load ratio 1.527; replica wordline 34.6 ps after the array's
     - 1.5 to 1.6; at least 0 ps
     - yes
     - 11:27
   * - snm
     - sf_cold_low_rc
     - mean minus 3 sigma: svt 241.7 mV, lvtpg 229.1 mV, lvt 243.7 mV
     - at least 50 mV
     - yes
     - 11:28
   * - snm
     - fs_hot_high_rc
     - mean minus 3 sigma: svt 306.1 mV, lvtpg 286.5 mV, lvt 321.6 mV
     - at least 50 mV
     - yes
     - 11:28
   * - split
     - ss_cold
     - least split 143.0 mV (sample 6); codes 10 to 14
     - at least 100 mV
     - yes
     - 10:01
   * - split
     - ss_hot
     - least split 142.4 mV (sample 6); codes 10 to 15
     - at least 100 mV
     - yes
     - 10:30
   * - split
     - ss_hot
     - codes spare above the highest calibrated code: 0 (sample 7 at 15)
     - 2 (plan)
     - no
     - 10:30
   * - split
     - ss_hot_high_vdd
     - least split 213.3 mV (sample 6); codes 10 to 14
     - at least 100 mV
     - yes
     - 10:48
   * - split
     - ff_hot_low_vdd
     - least split 183.3 mV (sample 6); codes 11 to 14
     - at least 100 mV
     - yes
     - 11:28
   * - split
     - ff_cold
     - least split 219.7 mV (sample 6); codes 10 to 12, 3 spare above and 9 below
     - at least 100 mV; 2 spare (plan)
     - yes
     - 11:44
   * - split
     - sf_cold_low_rc
     - least split 152.4 mV (sample 4); codes 11 to 14
     - at least 100 mV
     - yes
     - 12:03
   * - split
     - fs_hot_high_rc
     - least split 166.3 mV (sample 6); codes 11 to 15
     - at least 100 mV
     - yes
     - 12:25
   * - carried read
     - ss_cold to ss_cold
     - least split 141.2 mV (sample 6); 16 of 16 bits right
     - at least 100 mV
     - yes
     - 10:21
   * - carried read
     - ss_hot to ss_cold
     - least split 141.2 mV (sample 6); 16 of 16 bits right
     - at least 100 mV
     - yes
     - 11:03
   * - carried read
     - ss_hot_high_vdd to ss_cold
     - least split 141.2 mV (sample 6); 16 of 16 bits right
     - at least 100 mV
     - yes
     - 11:10
   * - carried read
     - ss_cold to ss_hot
     - least split 141.0 mV (sample 6); 16 of 16 bits right
     - at least 100 mV
     - yes
     - 11:17
MARCH_ROWS

No calibration failed at any crossing, and every split run read its two bits right in every sample.
The run times are the start of each run on 2026-12-25. Each run's folder under
``build/crossings/runs/`` is named after its bench and corner (``split.ss_hot``,
``carry_ss_hot_to_ss_cold``).

The carried splits by sample, in mV, with the code found at the calibration corner:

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
     - 11
     - 235.2
     - 11
     - 235.2
     - 11
     - 217.5
   * - 2
     - 12
     - 192.5
     - 11
     - 155.8
     - 13
     - 229.5
   * - 3
     - 11
     - 195.3
     - 11
     - 195.3
     - 11
     - 200.0
   * - 4
     - 13
     - 199.3
     - 12
     - 191.3
     - 12
     - 166.0
   * - 5
     - 12
     - 200.0
     - 10
     - 150.6
     - 13
     - 211.8
   * - 6
     - 10
     - 141.2
     - 10
     - 141.2
     - 10
     - 141.0
   * - 7
     - 15
     - 213.2
     - 14
     - 192.0
     - 14
     - 199.4
   * - 8
     - 14
     - 213.2
     - 14
     - 213.2
     - 13
     - 201.7

Failures and findings
---------------------

**No spare code at the top of the delay line.** The plan asks for two spare codes at each end at
every corner and at ss, 1.62 V, 105 C. At ss_hot, sample 7 first fires at code 14 and calibrates to
15, and fs_hot_high_rc does the same. No sample raised ``cal_fail``, but a slightly slower die would
fire first at 15 and fail calibration. The bottom of the range is unused. No sample at any crossing
fires below code 9, so nine codes are spare at the bottom. The cause is the offset of the line, not
its span. Its code-0 delay is about nine steps shorter than any sample needs, while the 8 mismatch
samples spread over five codes. More fixed delay in the stage, about four steps, would centre the
codes without changing the step. The delay line was re-centred later, with larger loads and
more fixed delay (see the note on the delay range over corners), and the crossings have not been
run on that design (``crossing_runs`` in ``signoff/pending``).

**A replica pulse at power-up.** 19 of the 56 calibrated split runs, at every crossing and at
ss_cold, count six trials in place of five, and 5 of the 32 carried reads count one. The extra
pulse of the replica wordline enable comes 2 ns to 6 ns after the supply starts, before the first
clock edge. The control registers have no reset, so at power-up they can hold an access with the
trial register high. The pulse ends long before reset is released, and calibration then runs its
five trials as usual. The trial-code check (``trial_code_stable``) stayed at 0 in every run.

**Carried figures to about 16 mV.** See the check above. The smallest carried split, 141.0 mV, is
25 mV clear of that band above the 100 mV limit.

What was not run
----------------

* Carries at tt, ff, sf and fs, a carry from 1.98 V, -40 C to 105 C, 1.62 V, and carried reads at
  1.98 V.
* The March bench at ss_hot_high_vdd, and ``replica_ratio`` and ``snm`` at the ss and ff crossings.
* The access, function, reset, power and leakage benches at any crossing.
* The March runs with mismatch, and any bench with more samples than its row asks for.
* Extracted cells beyond the sense slice and the replica load. The March runs are schematic only.
* A second run of any crossing. Each figure is from one run.
