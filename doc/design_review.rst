Design review
=============

The plan of tsuru-buffer was reviewed before any circuit was drawn, by hand calculation on the
specification, the plan and the locked limits. A second round read the revised plan for cases the
first one missed. Every finding below showed a concrete failing case. None of them eased a limit.

The table keeps each finding, the fix that went into the circuit or the logic, and the test or run
that covers it. Where that test is not built yet, the finding is on the pending list
(``signoff/pending``) under the key given in the last column.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A write leaves a data line at 0 V. The next read on another column of the same bit pulls the
       high bitline down by about 440 mV through the read leg, and the sense amplifier reads the
       wrong value.
     - high
     - ``dl_precharge`` restores both data lines during the precharge window.
     - Function bench reads row 63 column 3 after writing opposite data to row 63 column 2
       (``write_read_typical``). March C- at every corner (``march_cminus``).
   * - 2
     - A bare StrongARM detector resets before the calibration logic samples it, so every trial
       sees the reset level and calibration ends at code 0 or in ``cal_fail``.
     - high
     - ``detector_latch``, a copy of ``dout_latch``, holds the decision and is cleared before each
       trial. Firing at code 0 raises ``cal_fail``.
     - Calibration bench cases "fires at code 0" and "never fires" (``calibration_bench_failures``).
       March and split benches print trim and ``cal_fail``, and count no bits when ``cal_fail`` is
       high or ``ready`` never rises.
   * - 3
     - With one trial a cycle, each trial measures the previous code and calibration settles one
       step low.
     - high
     - Two cycles a trial, the code set in the first. Every ``d_cosim`` and bridge delay is set to
       100 ps.
     - March bench counts trials whose code moved in the half cycle before the replica wordline
       (own row ``trial_code_stable``).
   * - 4
     - Calibrated cold, a resistor-biased delay line shortens when hot while the cell slows, and the
       split falls to about 75 mV.
     - high
     - The delay line is a single stage starved by lvt stacks like the far cell's read stack, with
       binary-weighted switched loads. Pulsing ``rst_n`` recalibrates and keeps the data.
     - Crossing runs (``make crossings``, ``doc/crossings.rst``) calibrate at ss_cold and read at
       ss_hot: least split 237.7 mV over eight samples.
   * - 5
     - Logic speeds up hot at ss while the lvt cell slows, so the needed code saturates at 15 with
       no guard step at ss, 1.62 V, 105 C.
     - medium
     - The tracking delay line of finding 4. Two spare codes are required at ss, 1.62 V, 105 C and
       at ff, 1.98 V, -40 C.
     - Crossing runs of ``delay_line``, split and March at ss_hot and ff_cold: calibrated codes 5 to
       9 there, at least four spare at each end.
   * - 6
     - The replica path skipped the gated predecoder stage and its load counted the bitline only,
       so the real load ratio was about 1.2.
     - high
     - ``replica_wordline`` copies the row path from the enable, predecoder stage included.
       ``replica_column`` carries a mux leg, a data-line copy and a sense-amplifier input.
     - ``replica_ratio`` bench prints both sensed-node capacitances and wordline arrivals (own rows
       ``replica_load_ratio`` and ``replica_wordline_lag``). ``drawn_ratio`` measures the ratio on
       the extracted slice and replica (see finding 15).
   * - 7
     - Active-high predecode into NAND2 and two inverters gives an active-low wordline.
     - high
     - NAND2 and one inverter in ``wordline_driver`` and ``replica_wordline``.
     - Function and March benches count accesses with other than one wordline high and idle windows
       with any (own rows ``wordline_one_hot_typical`` and ``wordline_one_hot``).
   * - 8
     - Sense enable fires during writes and the sense amplifiers resolve to the write data, so dout
       changes on a write.
     - high
     - Sense enable reaches the array only in read cycles, through a read gate after the split,
       and the detector branch repeats that gate.
     - Function bench reads A, writes other data in the next cycle and checks that dout still
       holds A (``write_read_typical``).
   * - 9
     - The CPU time of the planned benches was about twice the budget.
     - high
     - Whole-macro top with five driven rows and the others reduced to decoder load. Access and
       split on a far-bit top. Cells that no bench accesses are lumped loads, and each bit's data
       register sits in the top beside its write driver, so the far-bit top carries one.
     - CPU-time table in ``doc/cpu_time.rst`` from a whole ``.ci/run``: 44 min 30 s, 46 min 23 s,
       45 min 46 s and 49 min 46 s of wall time on eight cores in four clean-clone runs, against 45
       (``cpu_budget``).

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - A code calibrated at 105 C fires the sense amplifiers early at -40 C, because the fixed
       logic and wire part of the path from ``wl_en`` hardly changes with temperature while the
       starved part does. At ss, 1.62 V the split falls to about 73 mV after mismatch. Each locked
       row calibrates at its own corner and the only planned crossing goes the safe way.
     - high
     - A timing wordline leaves at once and starts the delay line, while the array and replica
       wordlines wait for a copy of the sense-enable buffers and read gate. The starved stage then
       times the bitline alone.
     - Crossing runs that calibrate at 105 C (1.62 V and 1.98 V) and read at -40 C, 1.62 V: least
       split 175.5 mV and 107.1 mV over eight samples, the second 7.1 mV above the limit and inside the
       method's band of 8 to 12 mV (``doc/crossings.rst``).
   * - 11
     - An lvtpg cell needs an implant edge between pass gate and pull-down, 0.18 um from each gate.
       A compact all-lvt cell can pass every check and still be unable to become lvtpg by implant
       alone, which would lose most of the leakage saving.
     - high
     - The footprint keeps at least 0.36 um between the pass-gate and pull-down gates on the
       shared diffusion, so all three flavours can be drawn from it.
     - DRC and LVS of each flavour and of a mixed 2 x 2 block (see finding 14).
   * - 12
     - A reset in mid-write that cleared the address registers would move the open wordline to
       row 0 while the bitlines are still driven.
     - high
     - The address, data and write-enable registers have no reset. An access that has started
       finishes, and ``rst_n`` only blocks new ones until calibration is done again.
     - Reset bench: writes rows 0, 32 and 63, pulses ``rst_n`` while the write to row 63 column 3
       runs, waits for the second calibration and reads all four words back, with no wordline
       allowed during the idle cycles (own row ``reset_keeps_data``).
   * - 13
     - The bitline split is signed off on the schematic. A drawn bitline heavier than estimated,
       with a replica load that is not, lowers the load ratio and the split while the schematic
       row still passes.
     - high
     - The split row must run on the extracted slice at every corner with mismatch, and the
       replica bitline load must be drawn and extracted too.
     - The access and split benches run the far-bit top with column 31 and bit 7's periphery as the
       extracted slice and the replica's cell array extracted, at every corner, the split with
       eight samples.

Third round
-----------

The third round read the revised plan for the corners, the layout and the model, with the first
circuit's measured figures, and the lvtn rule in the installed Magic technology file.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - Magic holds an lvt device 0.36 um from any other device (lvtn.3a) and 0.415 um from a
       non-lvt gate edge across its source and drain (lvtn.3b). A footprint with 0.36 um between
       pass gate and pull-down fails in every lvtpg cell and at every flavour edge.
     - high
     - 0.415 um between any lvt and non-lvt gate on one diffusion, inside the cell and across its
       edges. A two-gate strip in Magic fails at 0.410 um and passes at 0.415 um. The pitch, the
       li1 and met1 lengths and the map come from the drawn cell.
     - Magic DRC, the kit's KLayout deck and netgen LVS of each flavour and of a mixed 2 x 2 block
       in ``signoff/tsuru_core.toml``, with a planted fault (lvt implant over the lvtpg pull-downs)
       that LVS catches.
   * - 15
     - The replica's load was mostly wire, which follows wire_c, while the array's node is mostly
       junction. The ratio moved from 2.87 at tt to 2.43 at ff_hot.
     - high
     - The replica copies each part of the array's sensed node 6.12 times with the same devices at
       the same bias, 1.53 times a cell, and its cell array is drawn from the array's cell.
     - ``replica_ratio`` prints each part's ratio and the total at every corner (own row
       ``replica_load_ratio``, 1.5 to 1.6). ``drawn_ratio`` measures it on the extracted slice and
       the extracted replica, cell array and periphery (row ``replica_load_ratio_drawn``, 1.551 to
       1.581 over the five corners, see ``doc/failures/replica-drawn-ratio.md``).
   * - 16
     - With the replica at 1.5 times, a 25 mV guard step leaves about 88 mV at 3 sigma at ss_cold.
     - high
     - The unit step is larger (21.4 to 25.9 ps at tt on the delay_line bench, against 9.3 to 11.8 ps
       in the first circuit), and one guard step is added.
     - Split bench at every corner with eight samples on the extracted slice (``bitline_split``),
       with ``split_cal_fail`` so that a sample that fails calibration fails its corner.
   * - 17
     - A replica load drawn from the cell needs hundreds of cells, which would double the far-bit
       top's devices.
     - high
     - The idle replica cells are strapped to the rails, and the extracted netlist merges their
       parallel devices (``layout/merge.py``) into one line with ``m``.
     - The CPU-time table of the CI run, with the extracted slice and replica in
       (``doc/cpu_time.rst``).
   * - 18
     - A model that sums only the wordline, delay line, sense amplifier and latch misses half of the
       access.
     - high
     - One parameter for each stage of the self-timed path, each from its own block run: clock
       buffer and access register, pre_n and start, timing wordline, delay line at the calibrated
       code, sense-enable delay gates and read gate, sense amplifier, latch and output. The sum at
       the model's code was checked against the far-bit top with that code held before the rest of
       the model was built (0.2 % at tt).
     - Model bench at every corner (``model.access_error_pct``, row ``model_access_error``), and
       the own row ``model_read_access`` at ss_cold.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 30 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - With slow gates and light wires the write tap followed the early timing wordline, and 2 of
       5 far-cell bits read wrong.
     - high
     - The write tap waits one gate past the launch chain too.
     - Own row ``far_write_low_rc``.
