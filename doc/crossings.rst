Corner crossings and mismatch
=============================

The sign-off corners move process, supply, temperature and the passives together. ss_cold is
slow, low supply, cold and high RC, and ff_hot is fast, high supply, hot and low RC. The
specification's ranges (1.71 to 1.89 V, -20 to 85 C) also allow the crossings in between, and the
kit's resistors and capacitors can sit at the other end from the transistors. We run the shortest
bench of each block once at each crossing, and the convert bench with mismatch at tt. Neither run
is part of CI. Both configurations are in ``crossings/``.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA, VDDD
     - Temperature
     - Resistors and capacitors
   * - ss_cold_1v89
     - ss
     - 1.89 V
     - -20 C
     - high
   * - ss_hot_1v71
     - ss
     - 1.71 V
     - 85 C
     - high
   * - ff_hot_1v71
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ff_cold_1v89
     - ff
     - 1.89 V
     - -20 C
     - low
   * - ss_cold_rc_low
     - ss
     - 1.71 V
     - -20 C
     - low
   * - ff_hot_rc_high
     - ff
     - 1.89 V
     - 85 C
     - high

The first four cross supply and temperature and keep the passives with the process, as the
sign-off corners do. The last two set the passives against the transistors.

Benches and rows
----------------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Rows
   * - bias
     - bias_wake
     - bias_wake: settle_ns at most 60 ns
   * - rampnet
     - rampnet_lock
     - lock_shift: x_shift_mv at least -0.59 mV
   * - cmp
     - stability, offset
     - az_stability: phase_margin_deg at least 60 deg. The offsets without mismatch are printed
       only.
   * - sh
     - sh_track
     - track_error: track_error_lsb at most 0.1 LSB. The S_in resistance is printed only.
   * - column
     - function
     - function: raw_error_lsb at most 8 LSB. s1_margin: s1_margin_ns at least 3 ns.

Row names and limits are those of ``signoff/rajramp_column.toml``, and both configurations list the
same cells with the same layout keys. When a block gets a layout key there, it must get the same
key here.

Rerunning
---------

Each command runs two ngspice processes at a time, or JOBS of them (``make crossings JOBS=4``).

.. code-block:: sh

   make crossings   # signoff run crossings/crossings.toml -j 2 --out build/crossings
   make mismatch    # signoff sim crossings/mismatch.toml convert --corner tt -j 2 --out build/mismatch

``make crossings`` prints ``build/crossings/spec/values.csv``, one line a row and corner, which is
the table below. ``make mismatch`` prints the code error of each seed. The convert post script
writes the conversion table of each seed to ``build/mismatch/spec/convert/tt_sample_N/post.log``.
Seed N is ``.option seed=N``.

Results at the crossings
------------------------

``make crossings JOBS=4`` on 2026-12-23, 7 min 33 s on four cores, after S3 and S4 were widened to
W = 8: rampnet and cmp extracted from their layouts, sh and bias as schematics. Every row is met at
every crossing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_1v89
     - ss_hot_1v71
     - ff_hot_1v71
     - ff_cold_1v89
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - function (LSB)
     - at most 8
     - 1
     - 2
     - 1
     - 0
     - 1
     - 1
   * - s1_margin (ns)
     - at least 3
     - 4.82
     - 4.74
     - 4.84
     - 4.88
     - 4.78
     - 4.86
   * - lock_shift (mV)
     - at least -0.59
     - 0.212
     - 0.044
     - 0.062
     - 0.174
     - 0.227
     - 0.070
   * - az_stability (deg)
     - at least 60
     - 91.7
     - 84.9
     - 93.6
     - 98.1
     - 73.2
     - 99.0
   * - bias_wake (ns)
     - at most 60
     - 45.0
     - 52.0
     - 47.9
     - 42.0
     - 48.8
     - 50.2
   * - track_error (LSB)
     - at most 0.1
     - 0.073
     - 0.077
     - 0.048
     - 0.047
     - 0.053
     - 0.072
   * - offset_diff (mV)
     - printed
     - -0.0039
     - -0.0014
     - -0.0001
     - -0.0038
     - -0.0040
     - 0.0002
   * - cmp1_offset (mV)
     - printed
     - 0.052
     - 0.030
     - 0.261
     - 0.419
     - 0.129
     - 0.350
   * - cmp2_offset (mV)
     - printed
     - 0.056
     - 0.031
     - 0.261
     - 0.423
     - 0.133
     - 0.350
   * - s_in_resistance (kohm)
     - printed
     - 3.80
     - 11.54
     - 4.41
     - 1.95
     - 29.46
     - 2.11

Every block works at every crossing. The codes of the function bench read within 2 LSB of
floor(x); before S3 and S4 were widened they read 1 to 7 LSB high, because the bottom plates were
still settling when the lock froze X1 (see the design failure notes). The phase margin of the auto-zero loop is lowest
at ss_cold_rc_low (73.2 deg), where the comparator's triode load has its least gate drive. The
offset figures are without mismatch: both comparators trip within 5 uV of each other.

The plate tracking error is highest with the MIM capacitors at their high corner, because the
column must return more charge to the plates through its 20 kohm. With 30 clocks of tracking it
stays within 0.1 LSB at every crossing. At 28 clocks an earlier run gave 0.112 to 0.121 LSB at the
three crossings with high capacitors.

The S_in resistance exceeds the 2 kohm budget of the plan at every crossing but ff_cold_1v89. At
0.8 V the PMOS has 0.8 V of gate drive and the NMOS has VDDA less 0.8 V, both near their
thresholds, so the resistance rises steeply at low supply (29 kohm at 1.71 V and -20 C, 3.8 kohm
at 1.89 V). It adds about 0.015 LSB to the tracking error.

Earlier runs of ``make crossings`` on 2026-12-22, on earlier versions of the comparator, missed rows:

- bias_wake at five crossings (67 to 76 ns), with a comparator whose third stage was an exact copy
  of its second.
- s1_margin (-5 ns at the cold crossings) in a run where the function bench counted the falls of
  LOCK's complement from the start of the run, which with LOCK high through reset paired each
  conversion with the lock of the one before. The bench now looks for each lock after its own hold.
- track_error at the three crossings with high capacitors, with 28 clocks of tracking.


Mismatch at tt
--------------

``make mismatch JOBS=4`` on 2026-12-23, 31 min 18 s on four cores while a CI run shared the
machine, on the same netlists as the crossings above (S3 and S4 at W = 8, rampnet and cmp
extracted). Every seed holds the 1.5 LSB code error.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code error (LSB)
     - Valid after hold (clocks)
     - Worst raw error (LSB)
   * - 1
     - 0.426
     - 66.00
     - 1
   * - 2
     - 0.580
     - 66.00
     - 1
   * - 3
     - 0.426
     - 66.00
     - 1
   * - 4
     - 0.580
     - 66.00
     - 1
   * - 5
     - 0.978
     - 66.00
     - 1

Earlier runs gave 0.43 to 0.68 LSB on 2026-12-23 before S3 and S4 were widened (raw errors of 3
and 4 LSB), and 0.43 to 0.70 LSB on 2026-12-22 on schematic blocks and an earlier comparator.
